# ridtdc

ridtdc is a time-to-digital converter hard macro on IHP SG13G2, built as the
phase detector of an all-digital PLL. It measures the interval between a
start and a stop edge of 0.5 to 1.5 ns at 100 MS/s with an LSB of at most
24 ps. The quantizer is a 5 by 3 cyclic-coupled ring oscillator (CCRO) whose
multi-phase injection locking gives 30 phase steps per period, below one
gate delay. A gated sense-amplifier bank samples the 15 CCRO nodes at start
and again at stop, a Johnson counter of ring periods is sampled twice at each
edge for coherence, and SystemVerilog conversion logic outputs stop minus
start. The method follows "100–750 MS/s 11-Bit Time-to-Digital Converter
With Cyclic-Coupled Ring Oscillator" (Sections II.A to II.E).

Every analog block is hand-written SPICE on sg13_lv devices. The CCRO core
is drawn by `layout/ccro.py` (`make layout`, picture in section 2 from
`make layout-png`), clean in DRC and LVS, and every bench simulates its
extraction (capacitance only). The other blocks are schematics with
estimated wire loads, and the wiring from the core's edge to the bank is an
estimate until the bank is drawn (`circuits/wire_loads.spice`). The whole
converter, as transistors with its logic in the loop, converts the four
intervals at the four corners of the sign-off, and the real-number model,
given the whole run's node times, period and counter delays with the
comparators' shifts from block runs, agrees with it within 1 LSB (section
2.8). Its agreement with every parameter from block runs is not measured.
The logic passes its own bench and reset test around the model
(section 2.5), and the stock OpenROAD flow hardens it clean and with
positive slack at both corners (section 2.6). The datasheet is
`doc/datasheet.rst`. The model takes the map from taps to word bits from
the bank's own strobes, so a wiring slip in the bank reaches its codes.
The tap comparators' rising and falling decisions still differ by up to
0.31 LSB under mismatch, which misses the sampler_shift row at every
corner. The model's DNL misses by one sample at slow_hot, and at slow_cold
the counter's coherence window (design-review finding D2) is too narrow
in two samples. The trim search chooses a code that the counter-delay
margins do not allow (section 5).

## 1. Block diagram

```
 start ──50Ω──► pulse_gen ── win_s, clk_s ──────────┐
 stop  ──50Ω──►    │      ── win_p, clk_p ─────────┐│
                   └──► tau_delay ── clk_sb, clk_pb┐││
                                                   ▼▼▼
 en ──► ccro (5 × 3) ── 15 nodes ──► sample_bank: 15 start taps + 15 stop taps,
          │                          counter A and B at start and at stop
          │                                    │ 50 static bits
          └── 15 nodes ──► counter_mux ──► johnson_counter ──► count[4:0]
 trim[2:0] ──────────────►  (tap buffers, 8:1 TG tree, re-driver)
                                               ▼
 clk (100 MHz), rst_n, en, start, stop ──► tdc_logic ──► code[8:0], valid
```

The blocks and their files are listed below. The CCRO and the counter path
run from `vddo`, every other analog block from `vdda`, with a common `vssa`.
`vddo`, `vdda` and `vddd` must be connected to one supply, because τ on
`vdda` must track the CCRO and counter on `vddo`. A `vdda` well above
`vddo` at the slow, cold corner lets sample B read the old count, and the
conversion fails by a whole period.

| Block | File | Function |
|---|---|---|
| ccro | `circuits/ccro.spice` | 3 rings of 5 inverters, quarter-strength coupling, reset nmos on every node |
| sampler | `circuits/sampler.spice` | NAND-gated input, StrongARM latch, NAND SR latch |
| sample_bank | `circuits/sample_bank.spice` | 15 taps and 10 counter units for each of start and stop (parent) |
| pulse_gen | `circuits/pulse_gen.spice` | gating window of about 180 ps and sampler clock, for each edge |
| tau_delay | `circuits/tau_delay.spice` | B strobes, chains of the CCRO's inverter, τ ≈ 0.40 T |
| counter_mux | `circuits/counter_mux.spice` | tap buffer on every node, 8:1 tree on trim[2:0], re-driver |
| johnson_counter | `circuits/johnson_counter.spice` | five TSPC flip-flops, cleared while en is low |
| tdc_core | `circuits/tdc_core.spice` | analog top (parent) |
| wire loads | `circuits/wire_loads.spice` | estimated routing capacitance, dropped once a block is drawn |
| tdc_logic | `rtl/tdc_logic.sv` | encoders, counter selection, code and valid |

## 2. Results

Every figure below names the run that made it. In every run the CCRO core
is its extraction and the other blocks are schematics. Corners are typical
(tt, 1.20 V, 25 °C), slow_hot (ss, 1.08 V, 125 °C), slow_cold (ss, 1.08 V,
−40 °C) and fast_cold (ff, 1.32 V, −40 °C).

### 2.1 Whole converter

`signoff sim signoff/ridtdc.toml tdc --corner X -j 1`, one run a corner,
trim code 7 (runs `a5_tdc` for typical, slow_hot and fast_cold and
`a5_tdc_sc` for slow_cold). The power includes the comparators' reference
added for the model. The four intervals are 0.5, 0.833, 1.167 and 1.5 ns.
τc and τ are read from the same run, m = 2 LSB.

| Corner | Codes | Worst error | LSB | τc | τ | τc − m, τ − m − τc | Power |
|---|---|---|---|---|---|---|---|
| typical | 34, 58, 81, 104 | 0.711 LSB | 14.52 ps | 4.54 to 4.88 LSB | 12.52 LSB (0.417 T) | 2.54, 5.64 LSB | 3.22 mW |
| slow_hot | 21, 36, 51, 66 | 0.760 LSB | 22.98 ps | 4.94 to 5.22 LSB | 12.52 LSB (0.417 T) | 2.94, 5.30 LSB | 1.75 mW |
| slow_cold | 23, 38, 53, 69 | 0.437 LSB | 21.83 ps | 6.92 to 8.27 LSB | 12.55 LSB (0.418 T) | 4.92, 2.28 LSB | 1.79 mW |
| fast_cold | 51, 87, 121, 156 | 0.803 LSB | 9.65 ps | 4.66 to 4.95 LSB | 12.58 LSB (0.419 T) | 2.66, 5.63 LSB | 5.76 mW |

Every corner gives four valid codes, and one start and one stop fall
within 0.1 LSB of the A/B switch-over. The window is 183 ps at typical,
291 ps at slow_hot, 295 ps at slow_cold and 118 ps at fast_cold, with the
sampler clock in its middle.

`make tdc-mismatch` (`signoff sim benches/mismatch.toml tdc --corner
slow_cold --samples 4 -j 4`, outside CI, into `build/mismatch`) runs the
whole converter at slow_cold over four fixed-seed mismatch samples, with
its nominal run. The intervals_mismatch row of that configuration (at
most 2 LSB) is met. Each sample's worst interval error and largest model
difference are given below.

| Sample | Codes | Worst error | Model codes | Largest model difference | τ − m − τc |
|---|---|---|---|---|---|
| 1 | 22, 37, 52, 68 | 1.394 LSB | 22, 36, 52, 68 | 1 LSB | 1.16 LSB |
| 2 | 22, 38, 53, 68 | 0.872 LSB | 22, 38, 53, 69 | 1 LSB | 2.37 LSB |
| 3 | 22, 38, 52, 68 | 1.459 LSB | 22, 38, 53, 68 | 1 LSB | 1.60 LSB |
| 4 | 23, 38, 53, 69 | 0.419 LSB | 23, 38, 53, 69 | 0 | 1.28 LSB |

The previous release's run of the same command erred by up to 1.87 LSB,
with the model 2 LSB from the transistors in one sample. Two samples still
err by more than the 1 LSB aimed at. Their codes sit 0.2 to 1.5 LSB low at
every interval, most likely an offset between the start and stop halves
that mismatch brings in, and none is a coherence error, which would be
30 LSB off. τ − m − τc falls to 1.16 LSB in
sample 1, the margin that design-review finding D2 takes up next.

The strobe latencies below run from the start or stop source edge to the
rise of that half's sampler clock (A) and of its τ-delayed copy (B), read
from the waveforms of the same runs. Start and stop agree within 0.6 ps.
They constrain the bank words at the logic's inputs (section 2.6).

| Corner | A strobe | B strobe |
|---|---|---|
| typical | 327 ps | 509 ps |
| slow_hot | 496 ps | 784 ps |
| slow_cold | 497 ps | 771 ps |
| fast_cold | 232 ps | 354 ps |

### 2.2 CCRO core, extracted

The ccro bench of the clean-clone CI run of commit 94de8d4 (section 4),
nominal devices and 8 mismatch samples a corner, with the bank's idle
input load on every node. Taps are timed at the level of
`sampler_reference`, one finger of each CCRO main device with its input
tied to its output, which tracks the inverter's own threshold.

| Corner | LSB (T) | Tap spacing, nominal | Tap spacing, 8 samples | Lock | CCRO power |
|---|---|---|---|---|---|
| typical | 14.53 ps (436 ps) | 0.913 to 1.091 LSB | 0.755 to 1.265 LSB | 0.95 ns | 2.18 mW |
| slow_hot | 22.99 ps (690 ps) | 0.937 to 1.067 LSB | 0.761 to 1.287 LSB | 1.49 ns | 1.10 mW |
| slow_cold | 21.84 ps (655 ps) | 0.933 to 1.073 LSB | 0.728 to 1.314 LSB | 1.41 ns | 1.14 mW |
| fast_cold | 9.65 ps (290 ps) | 0.902 to 1.103 LSB | 0.761 to 1.259 LSB | 0.63 ns | 4.08 mW |

The lsb, tap spacing and lock rows are met at every corner. `make
ccro-mismatch` (32 samples at typical, on the schematic before the core
was drawn) gave a spacing sigma of 0.138 LSB and a worst spacing of 0.573
to 1.497 LSB.

![CCRO core](doc/ccro_layout.png)

The drawn core is 54.3 um by 45.3 um, an array of 7 by 5 stages with the
3 by 5 core inside a ring of dummies. `signoff run signoff/ccro.toml`
ends SIGNOFF PASS: zero DRC errors, an LVS match, the lsb_drawn row and the
planted layout fault caught by LVS.

### 2.3 Tap comparator

Each half gate of a tap comparator is a NAND gate with win whose pmos on
the win side is always on. While the window is closed it parks the sense
net high. While the window is open it pulls against the stack, so a sense
net falls to 60 to 100 mV and the own and partner nets cross at 0.73 V at
slow_hot, 0.82 V at slow_cold, 0.84 V at typical and 0.92 V at fast_cold
(model bench, below), about 0.25 V above the StrongARM input pair's
threshold at slow_cold. Before, they crossed at 0.60 V at both slow
corners, where the pair had under 0.1 V of overdrive ("ridtdc design
failures", entry 39). The devices on the CCRO node are unchanged, and the
ccro bench at slow_hot gave 22.986 ps against 23.005 ps before.

`signoff sim signoff/ridtdc.toml sampler --corner
typical,slow_hot,slow_cold,fast_cold --samples 8 -j 2` (run `a5_sampler`).
The shift is the rising-minus-falling decision instant of one tap
comparator on the ring, in that run's LSB. The sense crossing and the
latch's part of the shift (its decision instant less the sense-net
crossing, rising minus falling) are read at the strobes nearest each
decision, with the latch's kickback on the nets.

| Corner | Shift, 8 samples | Sense crossing at the strobe | Latch rise − fall | Clock to q | Idle input load on a node | Bank power |
|---|---|---|---|---|---|---|
| typical | 0.002 to 0.311 LSB | 0.667 to 0.703 V | −2.6 to 2.7 ps | 105 to 108 ps | 1.43 to 1.48 fF | 261 to 287 µW |
| slow_hot | 0.021 to 0.292 LSB | 0.582 to 0.617 V | −3.9 to 6.1 ps | 171 to 178 ps | 1.38 to 1.42 fF | 194 to 219 µW |
| slow_cold | 0.090 to 0.297 LSB | 0.679 to 0.706 V | −2.3 to 9.4 ps | 190 to 203 ps | 1.39 to 1.43 fF | 165 to 179 µW |
| fast_cold | 0.005 to 0.302 LSB | 0.719 to 0.755 V | −1.8 to 1.5 ps | 68 to 71 ps | 1.48 to 1.53 fF | 335 to 368 µW |

The sampler_shift row (at most 0.25 LSB) is still missed at every corner,
by one or two samples of eight, and stands in `signoff/pending`. Before
this release the worst samples were 0.427, 0.528, 0.649 and 0.357 LSB.
"ridtdc design failures", entries 29 and 42, split the shift into the half
gates, the ring and the latch at typical, slow_hot and slow_cold, and
entry 43 records the wider latch input pair that was tried and taken out.

### 2.4 Counter path

The counter bench of the same CI run runs the CCRO, counter_mux and
johnson_counter with their sampler loads for 104 periods at trim code 7
(`make counter` runs it at all 8 codes). τc runs from the rise of n_r0_s0
to each count bit change, folded into one period; the path is the same
delay before folding.

| Corner | τc | Node to count bits | cnt_clk edge | States in order | Counter path power |
|---|---|---|---|---|---|
| typical | 4.98 to 5.24 LSB | 32.1 to 32.3 LSB | 43.8 ps (0.101 T) | 105 | 569 µW |
| slow_hot | 5.26 to 5.65 LSB | 32.3 to 32.7 LSB | 64.2 ps (0.093 T) | 103 | 282 µW |
| slow_cold | 7.45 to 8.45 LSB | 34.4 to 35.4 LSB | 56.5 ps (0.086 T) | 109 | 296 µW |
| fast_cold | 5.05 to 5.37 LSB | 32.1 to 32.4 LSB | 31.5 ps (0.109 T) | 106 | 1074 µW |

The counter bench reads τc 0.36 to 0.44 LSB later than the whole
converter's run at typical (section 2.1); the margin rows use the latter.
Each code step moves τc by about 2 LSB.

### 2.5 Logic

`signoff sim signoff/ridtdc.toml logic --corner typical` (also `make
logic`) runs the logic's self-checking bench and its reset test in Icarus
(`benches/logic.py`, `benches/logic_bench.sv`, `benches/logic_reset.sv`).
No corner bears on them. The logic runs inside the real-number model with
ideal taps, every tap 1/30 of a 436 ps period and every node high for half
of it. Ideal taps are right for this bench, because the logic sees only the
words, and tap errors belong to the model's own bench.

Every clk period holds a conversion, except where a case drops or doubles
an edge, with the start 0.51 to 4.86 ns after the clk edge. Code and valid
are read 300 ps after every clk edge. The expected code is (φstop −
φstart) mod 300, each strobe's position rounded down to its bin, and no
strobe lies within 0.05 LSB of a bin edge. A
conversion is expected valid when its period holds exactly one start and
one stop, en is high from the clk edge before that period to the edge that
ends it, and rst_n is high from that same first edge until the code is
read. Valid therefore stays low for the first whole clk period after en
rises, and likewise after rst_n rises while the reset synchroniser
releases. A read is wrong when valid differs from its expected value or is
unknown, or when valid is high and the code is wrong or unknown. The
`failures` figure counts wrong reads.

Intervals of 0.5 to 1.5 ns give codes 34 to 103. The other codes come from
intervals of 0 to 4.35 ns with both edges still in one clk period (the
last word settles 9.33 ns after its clk edge), since the logic sees only
words. A start late in the count carries the stop past the counter's step
from 9 to 0, so the code wraps through 300.

The cases and their results are listed below, from the run above on this
release.

| Case | What it checks | Reads | Wrong |
|---|---|---|---|
| power_up | two reads before the first code, the first conversion masked by the reset release, then two valid codes | 5 | 0 |
| missing_start | valid low on exactly the code of a period with a stop alone, right codes on either side | 5 | 0 |
| missing_stop | the same for a period with a start alone | 5 | 0 |
| doubled_stop | the same for a second stop 600 ps after the first | 5 | 0 |
| doubled_start | the same for a second start 300 ps after the first | 5 | 0 |
| enable_low | en low for three periods, falling and rising mid-period | 8 | 0 |
| enable_toggled | en low for 2 ns across one clk edge, three codes masked | 6 | 0 |
| enable_rise_before_edge | en rising 20 ps before a clk edge | 6 | 0 |
| enable_rise_after_edge | en rising 20 ps after a clk edge | 7 | 0 |
| reset_mid_run | rst_n low for 2.7 periods while conversions go on | 7 | 0 |
| switch_over | start and stop 0.2 LSB below and above phases 0 and 15, paired with each other and with mid-half partners, every interval of 0.5 to 1.5 ns, through the counter states | 72 | 0 |
| code_sweep | every code from 0 to 299 once, from a mid-bin start at each of the 300 positions, 147 codes wrapping through 300 | 300 | 0 |

The run printed `failures = 0` over 431 reads and `reset_unknown_outputs =
0` over 24 clk edges, in 1.7 s of wall-clock time on one core.

The reset test starts with the bank words unknown, as the bank's latches
power up, until the model's first strobes settle. Counting clk periods
from 0, a lone stop comes in period 3 and a lone start in period 4, then a
conversion in every period. En and the edges are defined throughout. rst_n falls again
in period 12 for 2.7 periods. Both outputs are checked 1 ps after every
clk edge from the first edge after the first release. Note that the
encoder functions cast to two-state integers, which turn unknown bits into
0, so in this RTL simulation unknown words give a known but meaningless
code while valid is low. A gate-level simulation, which was not run, can
be expected to give an unknown code there, still with valid low.

The planted fault `tests/faults/encoder_pivot_slip.patch` unfolds the far
path's ones count about pivot 7 while its unary code is built about pivot
8, so phases 26 to 2 and 11 to 17 read one LSB low. Applied by hand to a
copy of the tree, it gave `failures = 215`: every case failed, switch_over
with 40 of 72 reads and code_sweep with 160 of 300 reads wrong, each by one
LSB. The sign-off's fault check, run alone, reported it caught by the
logic_bench row. Moving both pivots of the far path from 8 to 7 or to 9
changes no code, because that path is used only where its own count is far
from its ends, so that slip is no fault.

### 2.6 Logic flow

`rtl/tdc_logic.sv` is hardened by the stock OpenROAD flow for
sg13g2_stdcell (`flow/config.mk`, `flow/constraint.sdc`), run on two cores
from a clean folder under `build/flow` by `flow/run.py` (`make flow`). The
script then times the routed design once at each corner with only that
corner's Liberty loaded, on the flow's extraction, with a 5 % derate on
every cell and net delay, early and late.

clk runs at 100 MHz. start and stop are clocks of the same period whose
source latency spans 0.5 to 5 ns and 0.5 to 6.5 ns after clk, so setup is
checked at the late edge and hold at the early one. A bank word changes
once a conversion, at least 0.300 ns after its edge (A strobe 232 ps and
clock to q 68 ps at fast_cold). For a comparator that decides away from
balance, a word changes at most 0.975 ns after its edge (B strobe 771 ps
and clock to q 203 ps at slow_cold). A comparator that samples its node or
count bit while it switches resolves later, past 0.975 ns at slow_hot and
slow_cold, so the flow's maximum input delay of the words does not bound
every word bit. en and rst_n arrive 0.1 to 2 ns after clk, and code and
valid are due 2 ns before the next edge.

`signoff sim signoff/ridtdc.toml flow --corner typical` gave the figures
below, each the worst over the design.

| Figure | Value |
|---|---|
| Detailed-route DRC violations | 0 |
| Derate | 5 % |
| Setup slack, slow (1.08 V, 125 °C) | 1.169 ns |
| Hold slack, slow | 0.262 ns |
| Setup slack, fast (1.32 V, −40 °C) | 2.623 ns |
| Hold slack, fast | 0.109 ns |

The run took 5.3 minutes of wall-clock time and 8.7 CPU minutes against a
budget of 10 minutes. The routed logic holds 1,421 cells without fill,
among them 73 flip-flops, 36 clock buffers and inverters and 145
timing-repair buffers. The worst setup path runs from the held start word
through the encoder to the code register. The flow's own `make lvs` fails
as installed, so the logic has no LVS. Both corners are timed on the
flow's single nominal RC extraction.

### 2.7 Trim

The typical trim code is chosen on the real-number model with typical
parameters. One ngspice run of the counter path (the drawn CCRO with both
bank halves' idle inputs, counter_mux and johnson_counter with their
sampler loads, and the start half's pulse generator and τ chains) steps
through the eight trim codes by altering the trim sources between
segments, so that every code sees the same mismatch draw. After each change
the path runs 4 CCRO periods before τc is read over the next 12, and the
count must step through its Johnson states in order. The model then runs
each code with its own τc and every other parameter shared. It places 30
start phases, each mid-way between two of the start half's decision
instants, and at each steps the interval through one ring period in 1 LSB
steps from 35 LSB, 900 conversions a code. A step passes when its code,
less the code's median offset over the sweep, is within 1 LSB of the
interval in LSB, and a code passes when every step does. The search keeps
the centre of the widest run of passing codes and breaks a tie toward the
smaller τc.

The CCRO and sampler parameters come from the model bench's block runs
(section 2.8) at typical, and τc at each code from the trim run itself.

`signoff sim signoff/ridtdc.toml trim --corner typical -j 1` (run
`a5_trim`) gave τ = 12.16 LSB in the model's ring run. The table below
gives τc at each code from the trim run (T = 435.74 ps), folded into one
period, and whether every one of its 900 steps passed.

| Code | τc | Result |
|---|---|---|
| 0 | 21.07 LSB | fails |
| 1 | −6.87 LSB | fails |
| 2 | −4.89 LSB | fails |
| 3 | −2.88 LSB | passes |
| 4 | −0.90 LSB | passes |
| 5 | 1.14 LSB | passes |
| 6 | 3.07 LSB | passes |
| 7 | 5.07 LSB | passes |

Every failing step is off by 30 LSB, a coherence failure. Codes 3 to 7
pass and the search chooses code 5. The model's window of coherent τc lies
about 2 LSB lower than the one that the counter-delay margin rows assume,
and code 5 would leave τc − m below zero at typical in the rows' frame.
The committed code stays 7, which holds both margin rows at every corner,
so the trim_committed row fails and stands in `signoff/pending` ("ridtdc
design failures", entry 35). Design-review finding D2 moves both into one
frame in the next release. `make trim` writes the search's code into
`trim/typical.txt`.

### 2.8 Model

`model/tdc_model.sv` is a real-number model of the CCRO, the bank and the
counter that feeds `rtl/tdc_logic.sv` the words that the bank would
capture. Each of the 30 decision instants of a half is a node's rise or
fall at the comparators' decision level plus that comparator's shift for
the direction, and each word bit is taken from the comparator that the
bank's own strobes show behind it. The count advances τc after each rise
of n_r0_s0 and a counter sampler sees it count_shift later, sample A at
the strobe and sample B τ after it.

The model bench (`benches/model.py`) makes its parameters at the run's
corner and sample from two block runs. The first runs the drawn CCRO with
the real `sample_bank` on its nodes, both halves' windows held open and
their clocks driven by the pulse generator and τ chains, and the counter
path at the committed code. Before any strobe it gives T, the node edges
and each comparator's sense-net crossings. Once T is known, start and
stop are pulsed together 15 times, each strobe an even number of LSB
further round the period than the last, so that one strobe falls on every
even LSB. The strobes are at least 1.4 periods apart, because a latch
needs that rest at slow_cold ("ridtdc design failures", entry 49). Each
half's words then bracket every word bit's rise and fall to 2 LSB, and the
same strobes give τc, τ and the strobe latencies. The second run drives
30 tap latches and one counter latch a half with swapping ramps at the
sense nets' level and slopes, and finds by successive approximation where
each decides against its clock crossing mid-rail.

A comparator's decision instant is its sense crossing plus its latch
timing, and each half is moved as a whole by the offset that puts the most
of its designed bits' instants inside their brackets (−0.6 to −1.9 LSB,
the bank deciding earlier than the ramps predict, entry 47). count_shift
moves by the mean of the two offsets, because the counter samplers share
the halves' clocks (entry 44). Each word bit keeps its designed comparator
while its instants lie within 1 LSB of its brackets, and otherwise takes
the comparator and sense (own or inverted) that fits them (entry 50). The
model builds both words through that map, so a wiring slip in the bank
reaches its codes, and map_changes counts the bits off their designed
comparator. It then converts 65,536 random intervals across 0.5 to 1.5 ns
(seed 1) with the start strobe held in the middle of a bin, and again with
the stop strobe held. DNL and INL come from the 30-bin phase histogram of
the half that moves, over whole periods of codes. code_errors counts the
conversions more than 2 LSB from the interval over the LSB, after the
run's median offset, which that histogram cannot see (entry 55). The
model writes where its own word function makes each bit flip, swept over
one period, and decision_instants_lsb is the largest distance of those
instants from the block run's own brackets.

`signoff sim signoff/ridtdc.toml model --corner
typical,slow_hot,slow_cold,fast_cold --samples 4 -j 5` (run `a5_model`)
gave the ranges over the four samples below.

| Corner | DNL | INL | Code errors | decision_instants | Sense crossing | Latch rise − fall, rms | count_shift |
|---|---|---|---|---|---|---|---|
| typical | 0.108 to 0.260 LSB | 0.224 to 0.281 LSB | 0 | 0.000 to 0.171 LSB | 0.838 to 0.843 V | 1.89 to 2.22 ps | 2.04 to 2.20 LSB |
| slow_hot | 0.313 to 0.512 LSB | 0.300 to 0.594 LSB | 0 | 0.000 to 0.513 LSB | 0.727 to 0.731 V | 3.05 to 3.75 ps | 2.63 to 3.05 LSB |
| slow_cold | 0.329 to 1.000 LSB | 0.335 to 1.796 LSB | 0 to 1,760 | 0.243 to 0.951 LSB | 0.817 to 0.823 V | 1.42 to 3.75 ps | 3.78 to 4.48 LSB |
| fast_cold | 0.071 to 0.274 LSB | 0.104 to 0.247 LSB | 0 | 0.072 to 0.300 LSB | 0.918 to 0.922 V | 1.30 to 1.59 ps | 2.23 to 2.52 LSB |

The latch's rise-minus-fall spread at slow_cold is now within twice
typical's, against 7.8 to 10.6 ps before this release. The dnl row is met
at typical and fast_cold and missed by one sample at slow_hot (0.512 LSB)
and two at slow_cold. At slow_hot the latch's own decision delay, common
to both directions, varies from comparator to comparator twice as much as
at typical (entry 42). At slow_cold samples 2 and 3 τc plus count_shift
reach 11.0 and 11.5 LSB against τ = 12.1 LSB, so the B sample of a start
or stop just after phase 0 reads the new count and 1,304 to 1,760
conversions come 30 LSB off. That is the counter coherence of
design-review finding D2, which the next release mends, and those
conversions also widen the histogram's span. decision_instants reads
0.000 LSB with nominal devices at typical, slow_hot and slow_cold, and
under mismatch it holds the difference between the latch run's latches
and the bank's own, which are separate draws (entry 56). The dnl,
decision_instants and code_errors rows stand in `signoff/pending` with
these figures, and the bank_map row (typical, nominal devices) reads 0.

The planted fault `tests/faults/bank_word_slip.patch` makes the tap
comparators of n_r0_s0 and n_r0_s1 drive each other's word bit in both
halves. On a copy of the project with the patch applied, `signoff sim
signoff/ridtdc.toml model --corner typical --samples 0` (run `slip_ty0`)
gave map_changes = 4, 82,113 of 131,072 conversions more than 2 LSB off
and a DNL of 2.49 LSB; without it (run `a4_model_ty0`) map_changes = 0,
no code error and a DNL of 0.090 LSB. Its target is the bank_map row,
which takes one model run. The planted extra gate is aimed at the same
row and stays a listed miss, because it moves no word bit.

The tdc bench runs the model on its own four conversions, with the node
edges, T, τc, τ and the strobe latencies read from the whole run's
waveforms, and each comparator's shifts, the map and count_shift from the
model's block runs at the same corner. The runs of section 2.1 gave the
codes below; the model_agreement row (at most 1 LSB) is met at every
corner.

| Corner | Transistor codes | Model codes | Largest difference |
|---|---|---|---|
| typical | 34, 58, 81, 104 | 34, 58, 81, 104 | 0 |
| slow_hot | 21, 36, 51, 66 | 21, 37, 51, 66 | 1 LSB |
| slow_cold | 23, 38, 53, 69 | 23, 38, 54, 69 | 1 LSB |
| fast_cold | 51, 87, 121, 156 | 52, 87, 121, 156 | 1 LSB |

The starts and stops at the A/B switch-over lie within 0.1 LSB of a
decision instant by design, where a 1 LSB difference is expected; the
differences were not traced conversion by conversion. Before count_shift moved with the bank's
strobes, the model gave code 8 against 38 at slow_cold (entry 44).

## 3. Use

Both commands do their own set-up on a fresh machine (the d_cosim library
is built from source and the CCRO core drawn into `build/`).

| Command | What it does |
|---|---|
| `make tdc` | the main job: the whole converter at typical, printing the four codes, their errors, the τc margins and the power |
| `make test` | builds the logic for d_cosim and passes the tests of the measurement code |

Other targets are `make ccro` (CCRO bench at one corner, `CORNER=slow_hot`
for another), `make sampler` (tap comparator, 8 mismatch samples),
`make counter` (counter path at all 8 trim codes), `make logic` (the
logic's bench and reset test), `make flow` (logic flow, section 2.6),
`make trim` (the trim bench, whose chosen code it writes into
`trim/typical.txt`), `make ccro-mismatch` (32 samples at typical), `make
tdc-mismatch` (the whole converter at slow_cold, 4 samples), `make
crossings` (section 6), `make layout` and `make signoff` (both
configurations).

The project needs `signoff`, the sign-off command installed on this machine.
`signoff run signoff/ridtdc.toml` runs every bench at every corner and holds
each figure to the specification. Only its last line SIGNOFF PASS is a
sign-off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason, which is the state of this release.
`signoff run signoff/ccro.toml` judges the drawn core alone. `.ci/run`
installs what it uses, runs `make test` and both sign-offs, and fails on
anything but PASS or OPEN.

## 4. Simulation cost

Each bench's time for one run is recorded below against the plan's budget
for a run, read from the run folders (first file to last) of the
clean-clone CI run of commit acdd854, where up to eight simulations shared
the machine's eight cores, one core each.

| Bench | Budget a run | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| ccro (20 ns deck with its loads), nominal and 8 samples | 90 s | 0.5 min | 0.4 to 0.5 min | 0.4 to 0.5 min | 0.5 to 0.6 min |
| sampler (ring and strobe decks), 8 samples | 60 s | 0.8 to 1.2 min | 1.0 to 1.6 min | 0.7 to 1.2 min | 0.4 to 0.9 min |
| tdc (whole circuit, 70 ns, then the model's block runs and the model) | 20 min | 21.2 min | 19.9 min | 20.5 min | 22.2 min |
| counter (104 periods, one trim code) | not budgeted | 2.7 min | 3.2 min | 3.7 min | 2.0 min |
| model (ring and latch block runs, 131,072 model conversions), 4 samples | 90 s for the block runs | 5.4 to 5.6 min, 5.8 min nominal | 6.9 to 7.2 min | 6.3 to 6.6 min | 5.8 to 6.1 min |
| trim (eight codes in one run, block runs, 7,200 model conversions) | not budgeted | 9.4 min | | | |
| logic (Icarus, no corner) | 2 min | under 0.1 min | | | |
| flow (stock OpenROAD flow, two cores) | 10 min | 5.6 min | | | |
| whole `.ci/run` on a clean clone, last run (commit 00386e0) | 35 min | 46.5 min wall, 310.1 CPU min | | | |

That run, with an empty HOME, exited 0 after 39.3 minutes of wall-clock
time and 269.8 CPU minutes (15,981 s user and 208 s system), with ridtdc
SIGNOFF OPEN and ccro SIGNOFF PASS, against 35 minutes. The ridtdc rows
took 32.4 minutes and its planted faults 5.6, of which the two bank faults
each rerun the model bench at typical. The worst figure of every row, and
the counter bench's largest τc and power at each corner, equal those of the
run of commit 94de8d4, from which the tables of sections 2.2 and 2.4 are
taken (its run folders were not kept to compare the rest), and the worst
figure of every row equals that of section 2.

The same command on commit 28dae52, which changes only documents and a
pending reason, exited 0 after 33.4 minutes and 230.4 CPU minutes (13,635
s user and 190 s system), with the same verdicts and the same figure for
every row: the rows took 27.7 minutes and the faults 4.5, with the model
runs at 4.7 to 5.9 minutes, the tdc runs at 17.8 to 19.5 and the sampler
runs at 0.4 to 1.2. The same runs thus took 15 % less CPU time than on
commit acdd854, so the machine's speed moves the whole run by more than
the order of the rows does.

The clean-clone run of commit f33d6eb (the sampler row now listed beside
the trim and bank_map rows) exited 0 after 36.8 minutes and 246.3 CPU
minutes (14,578 s user and 202 s system), with the same verdicts and worst
figures; its rows took 30.6 minutes and its faults 5.1.

The last clean-clone run, of commit 00386e0, which changes only documents,
comments and `signoff/pending`, exited 0 after 46.5 minutes and 310.1 CPU
minutes (18,368 s user and 239 s system), with ridtdc SIGNOFF OPEN, ccro
SIGNOFF PASS and the same worst figure for every row. Its rows took 38.7
minutes and its faults 6.5, with the tdc runs at 23.6 to 26.3 minutes, the
model runs at 6.5 to 8.4 and the sampler runs at 0.5 to 1.5. The tdc and
model runs each took about a fifth longer than in the run of commit
acdd854. The budget is met in one of the five green clean-clone runs.

The run of commit 94de8d4 took 40.4 minutes and 251.5 CPU minutes. There
the model bench's nominal run at typical (bank_map row), listed after
every other row, started last and ran alone for its last 4.6 minutes; in
the run of commit acdd854 it is listed second among the project's own
rows and the sampler runs, last now, end the rows at 33.1 minutes, while
every run took 5 to 15 % longer than in the run before ("ridtdc design
failures", entry 58). The 17 model runs take 97 to 106 CPU minutes, the
four tdc runs 78 to 84, and eight cores give the rows alone a lower bound
of about 33 minutes. Five of the model runs of commit 94de8d4, read file
by file, spent 190 to 270 s in the ring run, 94 to 115 s in the latch run
and 17 to 24 s in the model conversions. The noise bench has no row and CI
does not run it; it takes a few seconds a corner. The first clean-clone
run of this release (commit eec72f5) took 38.6 minutes and 230 CPU
minutes and ended SIGNOFF FAIL on the logic bench ("ridtdc design
failures", entry 57); there the tdc runs took 15.9 to 17.5 minutes.

## 5. Open items

Every row not met stands in `signoff/pending` with its reason and its best
figure. The sampler_shift row is missed at every corner (section 2.3). The
dnl row is missed at slow_hot and slow_cold, the decision_instants row at
slow_hot, slow_cold and fast_cold, and the code_errors row at slow_cold
(section 2.8). The trim_committed row is missed because the trim search
and the counter-delay margin rows place the counter's window 2 LSB apart
(section 2.7). The model's agreement with its tap delays, period and
counter delay from block runs is not built, because the model_agreement
row gives the model the whole run's node times, period, τc, τ and strobe
latencies (section 2.8). The planted extra-gate fault is aimed at the
bank_map row, which it cannot fail ("ridtdc design failures", entry 37).
The crossings of the specification's ranges were run in part (section 6).

Some budgets of the plan are missed although their rows are met:

- The CCRO period is 436 ps at typical and 690 ps at slow_hot against
  380 ps and 630 ps, because the shielded node wiring of the drawn core
  adds about 12 fF to each node; a wider shield pitch gave no gain.
- The counter-clock path, from a node to the count bits, is 32.0 to
  32.3 LSB at typical and up to 35.4 LSB at slow_cold, not under half a
  period (15 LSB).
- A tap comparator's clock to q is 171 to 178 ps at slow_hot and 190 to
  203 ps at slow_cold against 120 ps.
- The bank's idle load on a node is up to 1.53 fF at fast_cold against
  1.5 fF.
- A sampler bench run takes up to 1.6 minutes against 60 s, a model bench
  run 4.7 to 8.4 minutes against 90 s for its block runs, a tdc run up to
  26.3 minutes against 20 with the machine full, and the whole clean-clone
  CI run 33.4 to 46.5 minutes against 35, 46.5 in the last (section 4).
  These stand in `signoff/pending` as ci_time.

With trim code 7 the smallest counter-delay margin over the four corners
is τ − m − τc = 2.28 LSB at slow_cold, and 1.16 LSB in one mismatch sample
there (section 2.1). At slow_cold a strobe within a fraction of a ps of
a tap's decision instant leaves that latch undecided for more than 1 ns,
and q keeps its previous level ("ridtdc design failures", entry 30). The
findings of the design review and the run that covers each are kept in
"ridtdc design review findings", and the design failures met so far in
"ridtdc design failures", both under `doc/`.

## 6. This release

This release raises the tap comparator's sense crossing to give its input
pair overdrive at the slow corners, binds the model to the bank's own
netlist through a strobed block run, with the decision_instants,
code_errors and bank_map rows and a planted bank wiring slip, and places
the sampler bench's strobes from the sense-net crossing. The previous
release added the real-number model, the trim search, the logic's bench,
reset test and flow, the timing-noise estimate and the datasheet.

The crossings below were run in the previous release, before the tap
comparator changed, and were not repeated in this one.

The crossings of the specification's ranges were run once, outside CI
(`benches/crossings.toml`, `make crossings`):

- ff, 1.08 V, 125 °C, `signoff sim benches/crossings.toml ccro sampler
  counter tdc --corner fast_hot_low -j 4`: the CCRO gives 15.14 ps, tap
  spacing 0.738 to 1.280 LSB over 8 samples and lock in 0.98 ns; the
  counter 158 states in order and a cnt_clk edge of 0.104 T; the sampler
  shift 0.110 to 0.372 LSB, missed as at the four corners. The whole
  converter gave the right codes, 0.133 LSB worst error, but with trim
  code 6 τc fell to 1.73 LSB, so τc − m was −0.27 LSB. With trim code 7
  (`signoff sim benches/crossings.toml tdc counter --corner fast_hot_low
  -j 2`) it gives codes 33, 55, 77 and 99, 0.133 LSB worst error, τc of
  3.76 to 4.28 LSB and margins of 1.76 and 6.24 LSB. This case is not a CI
  row: a fifth whole-converter run would take CI past its 35 minutes.
- The drawn core at the opposite parasitic corner, `signoff sim
  benches/crossings.toml ccro --corner slow_hot_bcs,fast_cold_wcs -j 2`,
  gives the figures of slow_hot and fast_cold to the last digit: the
  extraction holds nominal wire capacitance, and the kit gives capacitance
  corners for its capacitor devices only, none for wiring. That crossing
  stays open in `signoff/pending`.
