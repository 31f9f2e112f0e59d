.. ---------------------------------------------------------------------------
.. failures.rst  design failures met on ridtdc, with cause and fix
.. ---------------------------------------------------------------------------

======================
ridtdc design failures
======================

Each entry gives what failed, its cause and its fix, in the order met.

1. Logic outputs stuck at zero in co-simulation
===============================================

The co-simulated logic gave code 0 and valid low for every conversion while
the same RTL passed in Icarus. The ngspice shim of a Verilator model sets an
input bit with a shift of a 32-bit integer, so bits 32 and above of one
input vector (clk, rst_n, en, start and stop) were never set. The wrapper
now has two input vectors of at most 32 bits, and the Makefile checks their
order in the generated header.

2. First conversion after reset masked
======================================

The en history was cleared by the synchronised reset, which lasts two clk
edges, so the first conversion after the mask (at 16 ns) came out invalid.
The history register now has no reset and records en through the reset
edges.

3. Counter delay outside its window at every middle code
========================================================

With code c selecting the node of phase index (6 + c) mod 15, the counter
bits changed 7.2 to 6.5 LSB before the reference rise at code 0 and only
codes 5 to 7 fell inside the window of 2 to 10 LSB, with code 7 at its
edge. The path from the CCRO node through the tap buffer, the tree, the
re-driver and the flip-flop takes about 11 LSB at typical, which the first
mapping did not allow for. The tree now takes the node of phase index
(9 + c) mod 15, so codes 2 to 5 fall inside the window.

4. Gating window too wide and its clock too late
================================================

The first pulse generator gave a 273 ps window with the sampler clock
165 ps after it opened. The NAND, its predriver and the input buffer were
far below their fanouts, so internal edges took 90 to 170 ps, and the clock
tap loaded the window's delay line. The stages were tapered to a fanout of
3 to 4, the clock got its own line from the buffered edge, and the delay
line was cut to five stages.

5. Gating window slow to close
==============================

A single 3 um NAND pmos had to pull up an 18 um driver gate, so the window
closed 122 ps after the NAND input moved. A 5 um NAND pmos brought the
window to 179 ps at typical.

6. Sampler delay of tau too long
================================

The B delay came out at 0.412 T, because a CCRO stage is sped up, not
slowed, by its coupling input, which leads the main input by 2 LSB. A chain
stage with the CCRO's device loads already matches T/10. Dropping the
dummy reset pmos drain from each stage's load gave 0.398 T, and the ratio
holds within 0.004 T at slow_hot and fast_cold.

7. CCRO reset did not hold the rings
====================================

Under mismatch the period of the bare CCRO came out at 247 ps in most
samples and 507 ps in one. The 507 ps sample ran in the other mode
(rings 120 degrees apart), which is also stable. The reset pair (1 um pmos,
0.5 um nmos) lost to the 3.2 um and 1.6 um main inverter, so the rings sat
near mid-rail at the operating point and started from solver noise before
en rose, and the mode was left to chance. Every node now carries a reset
nmos, and three nodes, one in each ring, are held low (a held-high node
would need a pmos reset wider than the main nmos on every node). With a
2 um reset the rings were still before en and locked into the intended
mode within 1 ns at typical, slow_hot and slow_cold, but at fast_cold the
held nodes sat at 0.3 to 0.6 V against the stronger pmos, ring 2 ran
before en, and the CCRO came up in the other mode. The reset nmos is now
4 um.

8. Tap spacing reported for a ring in the wrong order
=====================================================

The CCRO measurement gave spacings of -19 LSB for rings running in the
reversed order, because it took the slots of the last period without
checking their order. It now reports no spacing unless the last period
runs in the intended order, and a test with the reversed mode covers it.

9. Sampler clock late and slow under the real sampler load
==========================================================

With real samplers on the strobes, the clock rose 17 ps after the middle of
the window with a 122 ps edge, and the B delay on the clock chain grew to
0.528 T. Each sampler's clock input takes 6.8 fF (its tail and precharge
devices), not the 1.5 fF first assumed. The clock line was retapered into a
larger driver, and both tau_delay chains end in the same output stage, with
a dummy gate load on the window outputs that matches the clock outputs.

10. Wide single-finger pmos lost drive
======================================

Clock drivers drawn as single fingers of 16 um and 28 um pmos still gave
edges of about 100 ps. Drive per micrometre of an sg13_lv_pmos finger is
flat at about 205 uA/um up to 12 um and falls to 116 uA/um at 28 um in the
model, so a 28 um finger carries 3.25 mA against 5.78 mA for eight fingers.
Wide devices are now split with ng into fingers of at most 4.5 um.

11. B delay too long with a loaded output stage
===============================================

Three CCRO stages with full node loads and an output stage gave a B delay
of 0.43 T, because the output stage's gate loads the third node. The
coupling-gate and reset-drain dummies were removed from the second and
third nodes, which gives 0.398 T at typical.

12. Sampler decision shifted 36 ps between rising and falling inputs
====================================================================

The first sampler copied its gated input through a plain inverter parked
low, so a rising d crossed the sense inputs near 0.3 V and a falling d near
0.9 V. The StrongARM input pair is nearly off at the low crossing, and a
closing window forced undecided latches to 0, which left runts of up to
1 V on q. The copy is now a NAND with win, so both sense inputs park high,
and it is skewed to cross well above mid-rail. The shift is 0.8 ps at
typical.

13. StrongARM decisions cut short by a short clock
==================================================

With the clock high for only 180 ps, inputs near the decision boundary
needed up to 320 ps at typical (540 ps at slow_hot), so the precharge
aborted them and left runts or the previous q. The sampler clock now
follows its start or stop input and stays high for the whole input pulse.

14. Unequal SR latch gates shifted the decision
===============================================

Sizing the two NAND gates of the SR latch differently, to speed the falling
q, loaded the StrongARM outputs unequally and moved the decision by about
5 ps. Both gates are now sized alike.

15. Sampler clock to q above its budget (open)
==============================================

Clock to q is 123 ps (q rising) and 194 ps (q falling) at typical, and
202 ps and 303 ps at slow_hot, against a budget of 120 ps at slow_hot.
Sizing sweeps of the tail, input pair and latch levelled off near 135 ps
and 158 ps. The words are read at the next clk edge, nanoseconds later,
so conversions are not affected, but the stop word settles about 0.7 ns
after stop at slow_hot rather than the 0.6 ns of the timing budget. The
budget is left open until the corners are closed.

16. No operating point at slow_cold
===================================

At slow_cold the operating point of the ccro bench failed (gmin and source
stepping both failed), so the transient started from an undefined state
and ran four times slower. Every sampler's SR latch is bistable, and with
the supplies up Newton found no solution. The benches now raise both
supplies from zero in 100 ps before en rises, so the operating point is the
trivial one, and the run at slow_cold took 3.5 minutes like the others.

17. Counter stopped at slow_cold, then late there (open)
========================================================

In the first tdc run at slow_cold, with the 2 um CCRO reset and the
supplies up at the operating point, the counter bits never rose above
0.37 V and the bench stopped without a code. After the supply ramp and the
4 um reset the counter counts at slow_cold, but its delay spreads from 5.3
to 9.1 LSB over the five bits, so tau - m - tau_c is -0.13 LSB. The four
conversions of that run were still correct. The cause of the first failure
and of the spread has not been looked into, and the counter-delay margins
are left for the corner work.

18. Tap spacing out of range in one mismatch sample (open)
==========================================================

Mismatch sample 8 of the ccro bench is not in the intended order by the
end of the 20 ns run at typical, slow_cold and fast_cold, where its
spacing reaches 0.49 to 1.56 LSB. The other samples, and sample 8 at
slow_hot, lock and stay within 0.55 to 1.48 LSB. The nominal spacings
already alternate between about 0.87 and 1.13 LSB at every corner, because
each node's duty cycle is slightly above 50 %, which uses a quarter of the
margin before mismatch. Rebalancing the main inverter and a larger device
area are left for the corner work.
