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
is drawn by `layout/ccro.py` (`make layout`, picture below from
`make layout-png`), clean in DRC and LVS, and every bench simulates its
extraction. The figures below section 5 are those of the first cut; the
figures of this release are listed in section 6. The whole converter, as
transistors with its logic in the loop, converts at the four corners of the
sign-off on the schematic. Mismatch is not closed, and the layout, the
model, the trim and the logic's own bench and flow are not built yet
(section 5).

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

The table gives the figures at the typical corner (tt, 1.20 V, 25 °C) on the
schematic with estimated wire loads. Each names the run that made it. No
figure is from an extracted layout yet.

| Figure | Typical | Limit | Run |
|---|---|---|---|
| Error, 0.5 ns (code 40) | −0.777 LSB | ±2 LSB | tdc bench |
| Error, 0.833 ns (code 68) | 0.042 LSB | ±2 LSB | tdc bench |
| Error, 1.167 ns (code 95) | −0.148 LSB | ±2 LSB | tdc bench |
| Error, 1.5 ns (code 123) | 0.670 LSB | ±2 LSB | tdc bench |
| Valid codes | 4 of 4 | 4 | tdc bench |
| LSB (CCRO period over 30) | 12.28 ps | at most 24 ps | ccro bench |
| Adjacent tap spacing, nominal devices | 0.884 to 1.107 LSB | 0.5 to 1.5 LSB | ccro bench |
| Lock after en | 0.44 ns | at most 5 ns | ccro bench |
| Analog supply power, vddo and vdda | 2.99 mW | at most 4 mW | tdc bench |
| CCRO supply current | 1.48 mA | | ccro bench |
| Counter delay τc, trim code 4 | 4.40 to 5.06 LSB | | tdc bench, block run |
| τc − m and τ − m − τc (m = 2 LSB) | 2.40 and 4.11 LSB | above 0 | tdc bench, block run |
| B delay τ | 11.17 LSB (0.372 T) | 0.37 T to 0.43 T | tdc bench, block run |

Every figure in this table comes from the `signoff run` of `.ci/run` on a
clean clone (the tdc and ccro benches at typical), on the schematic with
estimated wire loads. `make tdc` and `make ccro` repeat the same runs. The
whole-circuit run reads its own LSB, 12.26 ps. The other corners of the
ccro bench, from the same run, are given below.

| Corner | LSB | Tap spacing (nominal) | Lock | CCRO current |
|---|---|---|---|---|
| slow_hot | 19.58 ps | 0.879 to 1.113 LSB | 0.69 ns | 0.81 mA |
| slow_cold | 19.27 ps | 0.866 to 1.127 LSB | 0.68 ns | 0.82 mA |
| fast_cold | 8.14 ps | 0.855 to 1.133 LSB | 0.30 ns | 2.53 mA |

Under mismatch (8 samples a corner) every sample that locks keeps its tap
spacing within 0.55 to 1.48 LSB. Sample 8 locks only at slow_hot. At
typical it reaches 0.55 and 1.51 LSB, at slow_cold 0.49 and 1.51 LSB and at
fast_cold 0.54 and 1.56 LSB, and its rings are not in the intended order by
the end of the 20 ns run, so both tap spacing rows stay open.

The whole circuit converts the four intervals at every corner with the
typical trim code, as the table below shows (tdc bench, same run). The
intervals row is met on the schematic.

| Corner | Codes | Worst error | LSB | τc − m, τ − m − τc | Power |
|---|---|---|---|---|---|
| typical | 40, 68, 95, 123 | 0.777 LSB | 12.26 ps | 2.40, 4.11 LSB | 2.99 mW |
| slow_hot | 25, 43, 60, 77 | 0.533 LSB | 19.58 ps | 2.45, 4.20 LSB | 1.59 mW |
| slow_cold | 25, 44, 61, 78 | 0.944 LSB | 19.27 ps | 3.28, −0.13 LSB | 1.59 mW |
| fast_cold | 62, 103, 145, 185 | 0.802 LSB | 8.09 ps | 1.36, 5.28 LSB | 5.38 mW |

At slow_cold the counter delay spreads over 5.3 to 9.1 LSB and leaves no
margin to τ, although the four codes of that run are right.

The counter bench (`make counter`) runs the CCRO, counter_mux and
johnson_counter with their sampler loads at each trim code at typical. The
table gives the counter delay τc (from the rise of n_r0_s0 to each count bit
change, folded into one period), the cnt_clk 10–90 % edge and the number of
Johnson states read in order over the run. Codes 3 to 6 keep τc between
m = 2 LSB and τ − m = 9.2 LSB (τ from the tdc bench), and code 4, the
lower of the two middle codes, is the typical trim code. These runs were
made with `make counter` on the final circuits.

| Trim code | τc (LSB) | cnt_clk edge | States in order |
|---|---|---|---|
| 0 | −3.64 to −2.99 | 54.9 ps (0.149 T) | 99 |
| 1 | −1.66 to −1.02 | 55.0 ps (0.149 T) | 99 |
| 2 | 0.35 to 0.99 | 55.0 ps (0.149 T) | 99 |
| 3 | 2.36 to 3.00 | 55.0 ps (0.149 T) | 99 |
| 4 | 4.41 to 5.05 | 54.9 ps (0.149 T) | 99 |
| 5 | 6.43 to 7.08 | 54.9 ps (0.149 T) | 99 |
| 6 | 8.41 to 9.06 | 54.9 ps (0.149 T) | 99 |
| 7 | 10.45 to 11.10 | 54.9 ps (0.149 T) | 99 |

## 3. Use

Both commands do their own set-up on a fresh machine (the d_cosim library
is built from source into `build/`).

| Command | What it does |
|---|---|
| `make tdc` | the main job: the whole converter at typical, printing the four codes, their errors, the τc margins and the power |
| `make test` | builds the logic for d_cosim and passes the tests of the measurement code |

Other targets are `make ccro` (CCRO bench at one corner, `CORNER=slow_hot`
for another), `make counter` (counter path at all 8 trim codes) and
`make signoff`.

The project needs `signoff`, the sign-off command installed on this machine.
`signoff run signoff/ridtdc.toml` runs every bench at every corner and holds
each figure to the specification. Only its last line SIGNOFF PASS is a
sign-off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason, which is the state of this release.
`.ci/run` installs what it uses, runs `make test` and the whole sign-off,
and fails on anything but PASS or OPEN.

## 4. Simulation cost

Each bench's time for one run is recorded below against the plan's budget
for a run. The times are wall-clock times on one core each, from the
`.ci/run` on a clean clone, where up to eight simulations shared the
machine's eight cores.

| Bench | Budget a run | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| ccro (20 ns deck with its loads) | 90 s | about 3 min | about 3 min | about 3 min | about 3 min |
| tdc (12 ns block run, then 70 ns whole circuit) | 20 min | 32 min | 18 min | 34 min | 49 min |
| counter (42 ns, one trim code, `make counter`) | not budgeted | about 10 min | not run | not run | not run |

The whole `.ci/run` took 62 minutes of wall-clock time and 239 minutes of
CPU time, against the 30 minutes that CI aims at. The ccro bench runs 36
times (4 corners and 8 mismatch samples at each) and the tdc bench once a
corner. The tdc bench allows 60 minutes a run, not the planned 40, because
its fast_cold run takes 49 minutes. The whole-circuit run is the cost to
cut first.

## 5. Open items

Every row not met and every part not built yet stands in `signoff/pending`.
The CCRO core has no layout, so every row is judged on the schematic. The
tap spacing rows are open, because one mismatch sample does not lock within
the run. The real-number model (and with it the model agreement and DNL
rows), the trim search, the logic's self-checking bench, reset test and
flow, the four planted faults, the run at the crossings of the
specification's ranges and the datasheet are not built.

Some budgets of the plan are missed although their rows are met: the CCRO
period is 368 ps at typical against 360 ps, τ is 0.372 T at typical and
0.367 T at slow_hot against 0.37 T to 0.43 T, the counter-delay margin
τ − m − τc is −0.13 LSB at slow_cold, a single sampler's clock to q is 303 ps
at slow_hot against 120 ps, and the tap buffers, multiplexer and counter draw
0.82 mW against 0.7 mW. The findings of the design review and the run that
covers each are kept in "ridtdc design review findings", and the design
failures met so far in "ridtdc design failures", both under `doc/`.

## 6. This release

![CCRO core](doc/ccro_layout.png)

The drawn core is 54.3 um by 45.3 um, an array of 7 by 5 stages with the
3 by 5 core inside a ring of dummies. Taps are decided at the level of
`sampler_reference`, one finger of each main device with its input tied to
its output, which tracks the inverter's own threshold. The table gives the
figures measured on the extracted core with `signoff sim
signoff/ridtdc.toml ccro --corner X --samples 8`, before the tap comparator
changed its idle load by 0.1 um of gate on each node.

| Corner | LSB | Tap spacing, 8 samples | Lock |
|---|---|---|---|
| typical | 14.24 ps (T 427 ps) | 0.770 to 1.268 LSB | 0.93 ns |
| slow_hot | 22.51 ps (T 675 ps) | 0.754 to 1.304 LSB | 1.46 ns |
| slow_cold | 21.39 ps (T 642 ps) | 0.713 to 1.332 LSB | 1.38 ns |
| fast_cold | 9.48 ps (T 284 ps) | 0.773 to 1.251 LSB | 0.62 ns |

The plan's period budgets of 380 ps at typical and 630 ps at slow_hot are
missed, because the shielded node wiring adds about 12 fF to each node.
`make ccro-mismatch` gave a spacing sigma of 0.138 LSB and a worst spacing
of 0.573 to 1.497 LSB over 32 samples on the schematic at typical.

The counter bench gives τc at trim code 6 of 3.38 to 3.53 LSB at typical,
3.73 to 3.96 at slow_hot, 5.82 to 6.97 at slow_cold and 3.46 to 3.62 at
fast_cold, with τ of 0.404 to 0.407 T, so code 6 is the typical trim code
(`signoff sim signoff/ridtdc.toml counter --corner X --at
trim_code=0,...,7`, all eight codes at each corner). At fast_cold with
trim code 7 the whole converter gave codes 52, 88, 123 and 160, a worst
error of 1.744 LSB and margins of 3.44 and 4.52 LSB, with the first-cut
tap sampler. With the differential tap comparator the whole converter at
typical gave four valid codes with a worst error of 0.407 LSB and
3.18 mW. The other corners of the converter with that comparator, and the
clean-clone CPU table, were not run in this release. The sampler shift
row, the crossings and the items of `signoff/pending` remain open.
