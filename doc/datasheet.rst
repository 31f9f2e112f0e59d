==========================================
ridtdc time-to-digital converter datasheet
==========================================

1. Description
==============

ridtdc is a time-to-digital converter hard macro on IHP SG13G2 for the
phase detector of an all-digital PLL. It measures the interval from a start
edge to a stop edge at 100 MS/s over 0.5 to 1.5 ns and returns it as a
9-bit code in steps of one LSB, the period of its ring oscillator over 30.

The quantizer is a cyclic-coupled ring oscillator (CCRO) of three rings of
five static inverters, each node also driven at quarter strength from the
same stage of the previous ring. Multi-phase injection locking spaces the
30 transitions of a period evenly, so the LSB is a fraction of a gate
delay. A bank of 30 sense-amplifier tap comparators samples the 15 nodes at
the start edge and again at the stop edge, and a five-stage Johnson counter
of ring periods is sampled twice at each edge. The conversion logic encodes
both words with selective inversion, dual ones-counting and unfolding, and
outputs stop less start, modulo 300.

Each figure below names the run that made it and whether it comes from
the real-number model, from the schematic, or from the extracted CCRO
core. In every transistor run the CCRO core is its extraction and the other
blocks are schematics with estimated wiring.

2. Block diagram
================

::

   start --50R--> pulse_gen -- win_s, clk_s ------------+
   stop  --50R-->    |       -- win_p, clk_p -----------+|
                     +--> tau_delay -- clk_sb, clk_pb -+||
                                                      vvv
   en --> ccro (5 x 3) -- 15 nodes --> sample_bank: 15 start taps, 15 stop taps,
            |                          counter A and B at start and at stop
            +-- 15 nodes --> counter_mux --> johnson_counter --> count[4:0]
   trim[2:0] -------------> (tap buffers, 8:1 selection, driver)
                                               v  start and stop words
   clk, rst_n, en, start, stop ----------> tdc_logic --> code[8:0], valid

3. Pins
=======

The analog top (``tdc_core``) and the logic (``tdc_logic``) have the pins
below.

============== ========= ====================================================
Pin            Direction Function
============== ========= ====================================================
start, stop    in        interval edges, rising, 50 ohm source, 50 ps edges,
                         high for at least 3 ns
en             in        CCRO enable; the counter is cleared while low
trim[2:0]      in        counter-delay selection, set once at test
clk            in        100 MHz reference, rising edge 0.5 to 5 ns before start
rst_n          in        asynchronous reset, synchronous release
code[8:0]      out       (φstop − φstart) mod 300, in LSB
valid          out       exactly one start and one stop in the code's period
vddo           supply    CCRO, tap buffers, selection and counter,
                         1.08 to 1.32 V, one supply with the other two
vdda           supply    pulse generator, τ delay and sampling bank,
                         1.08 to 1.32 V, one supply with the other two
vddd           supply    logic, 1.08 to 1.32 V, one supply with the other two
vssa           supply    ground
============== ========= ====================================================

vddo, vdda and vddd must be connected to one supply, because τ on vdda must
track the CCRO and counter on vddo. A vdda well above vddo at the slow, cold
corner lets sample B read the old count, and the conversion fails by a whole
period.

4. Electrical characteristics
=============================

Corners are typical (tt, 1.20 V, 25 °C), slow_hot (ss, 1.08 V, 125 °C),
slow_cold (ss, 1.08 V, −40 °C) and fast_cold (ff, 1.32 V, −40 °C). The
table gives the converter's main figures with their limits. The sources
are the ccro bench (extracted core, nominal and 8 mismatch samples), the
tdc bench (whole circuit with the logic co-simulated, trim code 7), the
sampler bench (8 samples) and the model bench (4 mismatch samples), each
run by ``signoff sim signoff/ridtdc.toml BENCH --corner CORNER`` on this
release; the rows of the extracted core come from the clean-clone CI run
of commit 94de8d4, whose worst figures of the other rows equal these.

================================== ========= ========= ========== ========== ============= ==================
Figure                             typical   slow_hot  slow_cold  fast_cold  Limit         Source
================================== ========= ========= ========== ========== ============= ==================
LSB                                14.53 ps  22.99 ps  21.84 ps   9.65 ps    ≤ 24 ps       extracted core
CCRO period T                      436 ps    690 ps    655 ps     290 ps                   extracted core
Tap spacing, 8 samples (LSB)       0.755 to  0.761 to  0.728 to   0.761 to   0.5 to 1.5    extracted core
                                   1.265     1.287     1.314      1.259
Lock after en                      0.95 ns   1.49 ns   1.41 ns    0.63 ns    ≤ 5 ns        extracted core
Worst error, four intervals (LSB)  0.711     0.760     0.437      0.803      ≤ 2           schematic
Model against transistors (LSB)    0         1         1          1          ≤ 1           model on the whole
                                                                                             run's node times,
                                                                                             period and τc
DNL, 4 samples (LSB)               0.260     0.512     1.000      0.274      ≤ 0.5         model
INL, 4 samples (LSB)               0.281     0.594     1.796      0.247      ≤ 1, stretch  model
Comparator shift, 8 samples (LSB)  0.311     0.292     0.297      0.302      ≤ 0.25        schematic
Power at 100 MS/s                  3.22 mW   1.75 mW   1.79 mW    5.76 mW    ≤ 4 mW, typ.  schematic
================================== ========= ========= ========== ========== ============= ==================

Missed limits are listed in section 10.

5. Timing
=========

A conversion takes one clk period. Start must follow a rising clk edge by
0.5 to 5 ns and stop must follow start by 0.5 to 1.5 ns. Both words are
registered at the next clk edge and the code, with valid, at the one after,
so code and valid appear two clk periods after the period that held the
edges. valid is low for the first whole clk period after en rises and
after rst_n is released, and for any period without exactly one start and
one stop.

Start and stop must each stay high for at least 3 ns, as in every
whole-converter run. The sampler clock follows the input, so a pulse
shorter than the gating window cuts the window and the conversion fails.

The strobe latencies from a source edge to its half's sampler clock (A)
and to its τ-delayed copy (B) come from the tdc bench.

========== ======== ======== ========= =========
Latency    typical  slow_hot slow_cold fast_cold
========== ======== ======== ========= =========
A strobe   327 ps   496 ps   497 ps    232 ps
B strobe   509 ps   784 ps   771 ps    354 ps
========== ======== ======== ========= =========

Timing noise is an estimate from ``.noise`` (``make noise``), because ngspice has no
periodic noise analysis and its devices are silent in a transient. The
noise bench holds one CCRO stage at its trip point, loaded with its node's
real loads and the extracted wiring capacitance of n_r0_s0 (11.8 fF), and
divides its integrated output noise by the slope of its output edge. The
period jitter takes ten such edges as independent, which ignores the
averaging of the coupled rings and so overstates it. The figures below
come from the noise bench of this release at each corner (``signoff sim
signoff/ridtdc.toml noise``, runs a6_noise_typical to a6_noise_fast_cold).

================================= ======== ======== ========= =========
Estimate (noise bench)            typical  slow_hot slow_cold fast_cold
================================= ======== ======== ========= =========
Node noise at the trip point      1.20 mV  1.32 mV  1.01 mV   1.09 mV
Edge jitter                       61 fs    114 fs   74 fs     36 fs
Period jitter                     194 fs   361 fs   235 fs    113 fs
Jitter over 1.5 ns, in LSB rms    0.025    0.023    0.016     0.027
================================= ======== ======== ========= =========

The last row scales the period jitter by the square root of 1.5 ns over T
and divides by that corner's LSB. Timing noise is well below the
quantization error at every corner.

6. Trim
=======

trim[2:0] selects which CCRO node clocks the Johnson counter, in steps of
about 2 LSB of counter delay τc. The code must keep the counter's
transition away from both samples: sample A is used for phases 15 to 29
and sample B, τ later, for phases 0 to 14. The committed typical code is
7, which puts τc at 4.6 to 4.9 LSB at typical and keeps both
counter-delay margins (τc − m and τ − m − τc, with m = 2 LSB) at 2.28 LSB
or more at every corner (tdc bench).

The trim search (``make trim``) runs the model with typical parameters at
each code and steps the interval through one ring period at 30 start
phases. It passes codes 3 to 7 and chooses code 5, because in the model a
counter sampler decides 2.1 LSB after its count bit changes and the
counter's coherent window lies about 2 LSB lower than the margins assume.
Code 5 would leave τc − m at −0.9 LSB, so the committed code and the
search's choice differ, and that row is open (section 10).

7. Power
========

The power at 100 MS/s (tdc bench, one clk period holding a conversion) is
3.22 mW at typical against the limit of 4 mW. The CCRO takes 2.18 mW of it
and the counter path 0.57 mW (counter bench). At fast_cold the converter
takes 5.76 mW; the limit is stated at typical only.

8. Layout
=========

The CCRO core is drawn by ``layout/ccro.py`` from the kit's PCells with
two-dimensional interleaved placement, 54.3 by 45.3 um with a ring of
dummy stages. ``signoff run signoff/ccro.toml`` reports zero DRC errors and
an LVS match, and every CCRO row is judged on its extraction.

.. image:: ccro_layout.png

The plots below come from one model bench run at typical with nominal
devices (``make plots``): the DNL and INL of both halves, the transfer
curve with the start strobe held, and ring 0's nodes from enable to lock
in the model's block run (extracted core).

.. image:: model_linearity.png

.. image:: model_transfer.png

.. image:: ccro_nodes.png

The other blocks are not drawn yet, and their wiring is an estimate.

9. Logic
========

The conversion logic is hardened by the stock OpenROAD flow for
sg13g2_stdcell (``make flow``) with no route violation and positive slack
at both corners with a 5 % derate: setup 1.169 ns and hold 0.262 ns at
the slow corner, setup 2.623 ns and hold 0.109 ns at the fast corner
(1,421 cells). The flow's LVS fails as installed, so the logic has no LVS.
Its self-checking bench and reset test pass with no failure.

10. Limits not met
==================

The limits below are missed in this release. Each stands in the project's
pending list with its best figure.

================== ============================== ================================
Limit              Best figure                    Cause
================== ============================== ================================
Comparator shift   0.292 to 0.311 LSB worst of 8  half-gate and latch mismatch,
≤ 0.25 LSB         samples over the corners       attempts recorded
DNL ≤ 0.5 LSB      0.512 at slow_hot, 1.000 at    latch delay spread at slow_hot,
                   slow_cold, worst of 4 samples  counter coherence at slow_cold
Decision instants  0.513 to 0.951 LSB at the      latch run apart from the bank's
≤ 0.2 LSB          slow corners, 0.300 fast_cold  own latches
Code errors = 0    1,760 at slow_cold             counter coherence at slow_cold
Trim code equals   search 5, committed 7          model and margin rows place the
the search                                        counter window 2 LSB apart
================== ============================== ================================

INL is a stretch limit and is missed at slow_cold (1.796 LSB), where the
counter coherence errors widen the histogram's span.

The model's agreement with its tap delays, period and counter delay from
block runs is not built. The model_agreement row gives the model the whole
run's node times, period, τc, τ and strobe latencies. This part stands in
the pending list.
