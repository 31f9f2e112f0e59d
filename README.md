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

Every analog block is hand-written SPICE on sg13_lv devices. This release is
the first cut: the whole converter converts at the typical corner as
transistors with its logic in the loop. Corners, layout, the model, the trim
and the logic's own bench and flow are not built yet (section 5).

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
| Error, 0.5 ns (code 44) | 0.525 LSB | ±2 LSB | tdc bench, `make tdc` |
| Error, 0.833 ns (code 73) | 0.544 LSB | ±2 LSB | tdc bench, `make tdc` |
| Error, 1.167 ns (code 102) | 0.555 LSB | ±2 LSB | tdc bench, `make tdc` |
| Error, 1.5 ns (code 131) | 0.575 LSB | ±2 LSB | tdc bench, `make tdc` |
| Valid codes | 4 of 4 | 4 | tdc bench, `make tdc` |
| LSB (CCRO period over 30) | 11.40 ps | at most 24 ps | ccro bench, `make ccro` |
| Adjacent tap spacing, nominal devices | 0.878 to 1.118 LSB | 0.5 to 1.5 LSB | ccro bench, `make ccro` |
| Lock after en | 0.71 ns | at most 5 ns | ccro bench, `make ccro` |
| Analog supply power, vddo and vdda | 3.02 mW | at most 4 mW | tdc bench, `make tdc` |
| CCRO supply current | 1.48 mA | | ccro bench, `make ccro` |
| Counter delay τc, trim code 3 | 4.15 to 4.82 LSB | | tdc bench, block run |
| τc − m and τ − m − τc (m = 2 LSB) | 2.15 and 5.12 LSB | above 0 | tdc bench, block run |
| B delay τ | 11.94 LSB (0.398 T) | 0.37 T to 0.43 T | tdc bench, block run |

The four codes carry a common offset of about 0.55 LSB. The whole-circuit
run reads its own LSB, 11.50 ps, against 11.40 ps in the ccro bench, whose
loads stand in for the bank and the multiplexer. The cause of the
difference was not looked into.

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

Each bench's CPU time at one corner is recorded below against the plan's
budget for a run.

| Bench | Budget a run | Typical | fast_cold |
|---|---|---|---|
| ccro (20 ns deck with its loads) | 90 s | 174 s | 180 s |
| tdc (12 ns block run, then 70 ns whole circuit) | 20 min | 39.4 min | over 40 min |
| counter (42 ns, one trim code) | not budgeted | about 10 min | not run |

The times are wall-clock times of `signoff sim` runs on one core each,
taken while five to seven other simulations shared the machine's eight
cores, so a quiet machine will be faster. The ccro figures are of the final
CCRO. The tdc figure at typical is of the run with the earlier 2 µm CCRO
reset, and the fast_cold run was stopped by the 40-minute time-out that the
bench then had. Because the whole-circuit run is about twice its budget,
the tdc bench now allows 60 minutes. The time of the whole CI run is given
in section 2's note below the table.

## 5. Open items

Every row not met and every part not built yet stands in `signoff/pending`.
In short, the CCRO core has no layout, so the lsb and tap spacing rows are
judged on the schematic. Slow and fast corners are not closed, so the
intervals row is open. The real-number model, the trim search, the logic's
self-checking bench, reset test and flow, the four planted faults, the run
at the crossings of the specification's ranges and the datasheet are not
built. The findings of the design review and the run that covers each are
kept in "ridtdc design review findings", and the design failures met so far
in "ridtdc design failures", both under `doc/`.
