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

17. Counter stopped at slow_cold, then late there
=================================================

In the first tdc run at slow_cold, with the 2 um CCRO reset and the
supplies up at the operating point, the counter bits never rose above
0.37 V and the bench stopped without a code. After the supply ramp and the
4 um reset the counter counts at slow_cold, but its delay spreads from 5.3
to 9.1 LSB over the five bits, so tau - m - tau_c is -0.13 LSB. The four
conversions of that run were still correct. The spread came from the
precharge header that the five flip-flops shared (entry 20).

18. Tap spacing out of range in one mismatch sample
===================================================

Mismatch sample 8 of the ccro bench was reported as not locked at
typical, slow_cold and fast_cold, where its spacing reached 0.49 to
1.56 LSB. It ran in the intended order, with spacings of 0.554 to
1.512 LSB at typical, but the lock measure then also required every
spacing to lie within the row's limits, so a spacing out of range read as
no lock. Lock is now the intended order held to the end of the run with
every spacing settled within 0.05 LSB of its last period, and the limits
enter only the spacing rows. The nominal spacings
already alternate between about 0.87 and 1.13 LSB at every corner, because
each node's duty cycle is slightly above 50 %, which uses a quarter of the
margin before mismatch. The CCRO was retuned (entry 19).

19. CCRO duty cycle and device mismatch
=======================================

The nodes' duty cycle at the decision level was slightly above 50 %, and
the pmos of 0.13 um length carried most of the mismatch. The kit's pmos
mismatch is mostly its length spread, which does not shrink with area and
moves the current 2.4 % at 0.13 um but 1.7 % at 0.15 um. The main devices
are now 4.4 um and 2.2 um at 0.15 um in two fingers with a shared drain,
which puts the duty error at the decision level between -0.05 and 0 LSB
over the corners. Over 32 mismatch samples at typical on the schematic the
spacing has a sigma of 0.138 LSB and stays within 0.573 to 1.497 LSB.

20. Counter delay depended on the count state
=============================================

At slow_cold the rising count bits came 8.6 to 12.2 LSB after cnt_clk
depending on how many zeros the state held. All five TSPC flip-flops
recharged their b nodes through one shared precharge header, so the more
b nodes had evaluated low, the slower each recharged. Each flip-flop now
has its own header, and the spread of the counter delay over the bits is
0.15 to 0.22 LSB at typical, slow_hot and fast_cold and 1.15 LSB at
slow_cold.

21. Counter path did not scale with the ring
============================================

The first tap buffers, tree and re-driver were sized as logic, so their
38 LSB delay moved against the CCRO period from corner to corner and no
single trim code held both counter-delay margins at all four corners. The
tree is now built of NAND and NOR gates sized for equal rise and fall,
with every series pair split into two stacks in opposite order, and the
path of 32.5 LSB at typical stays within 32.5 to 36.0 LSB at the corners.
Trim code 6 keeps both margins at every corner. The path is still longer
than the half period the plan asks for.

22. Drawn core slower than the schematic
========================================

The first drawn core ran with a period of 426 ps against 350 ps on the
schematic, and its tap spacing spread to 0.675 to 1.441 LSB. The
extraction held coupling capacitance between node wires that ran side by
side, and with those couplings tied to ground in the extracted netlist
the spacing came back within range, so the couplings, which differ from
node to node, caused the spread. Grounded shields at minimum spacing
raised the period to 538 ps. The
node wires now run over the devices in metal3 at a 1.6 um pitch with a
grounded shield halfway, and the main-input jumpers run in metal4 lanes
between metal4 shields, all of one length, so every node couples alike.
The period is 427 ps at typical on the extraction, with the spacing
within 0.770 to 1.268 LSB over eight samples. The plan's budget of 380 ps
is not met.

23. Dummy devices merged in LVS
===============================

The dummy stages at the array's edges first shared their gates, so LVS
merged their devices into wider ones that the schematic does not hold.
Every dummy device now has its own gate connection.

24. enb shorted to the node jumpers
===================================

The enable line first ran in metal5 and crossed the metal5 jumper lanes of
an earlier draft. It now runs in metal2 up a spine left of the array and
along each row with a driven reset.

25. Whole-converter run longer than its time-out
================================================

XSPICE sets trtol to 1 when a run holds digital devices, which took the
whole-converter run at typical to 1468 s. With xtrtol set to 7, the
default trtol, the codes were unchanged and the LSB moved by 0.016 ps, and
the run took 977 s. In the next CI run the slow_cold run still passed its
30-minute time-out. Profiling a 6 ns slice at slow_cold showed the step
held at the 5 ps print step, 3.5 Newton iterations a step, and 37 % of the
time in factoring the matrix with Sparse 1.3. KLU factors it about twenty
times faster, and a whole run at fast_cold gave the same codes and figures
to the last printed digit in 15.9 minutes against 19.9.

26. Benches sized for the schematic period
==========================================

The counter bench read 91 to 96 Johnson states in order, not the 100 of
its row, because its length was set for the schematic's period and the
drawn core runs 22 % slower. The run now covers 104 periods of the drawn
core at each corner. The sampler bench still named a subcircuit that the
counter path rebuild had removed, so every sampler run stopped.

27. Rising and falling node edges decided apart
===============================================

The single-ended first-cut sampler decided a rising node edge through its
pull-down and a falling one through its pull-up, so the two decisions
drifted apart over the corners and reached 1.62 LSB under mismatch at
slow_cold. Each tap now compares its node's gated stage with a partner
net driven by the stages on the two nodes that fall 1 LSB before and
after the node rises, both built from identical half gates, so the sense
nets cross at the same level at both edges. The nominal shift is 0.013 LSB
at typical, but device mismatch leaves 0.455 LSB at typical and 0.526 LSB
at slow_hot over eight samples against 0.25 LSB, and the row is open
(entry 29 gives where it comes from). Own and partner stages of
different strength first made the sense nets cross at 0.60 V at one edge
and 0.34 to 0.45 V at the other.

28. Sampler clock to q through the keeper
=========================================

The output latch raised q through its keeper alone, so clock to q was
186 ps at typical. A direct pull-up from each StrongARM output brought it
to 108 ps at typical and 177 ps at slow_hot, still above the 120 ps
budget.

29. Sampler shift under mismatch, third attempt
===============================================

The differential tap comparator still shifts its rising decision against
its falling one by up to 0.43 LSB at typical over eight samples. Runs of
the sampler bench at typical, seeds 1 to 8, with the kit's mismatch
switched off (``mm_ok=0``) on every device outside one group, gave the
rising-minus-falling shift an rms of 1.19 ps from the five half gates of
the tap alone, 1.35 ps from the extracted ring alone (the node and its two
partner nodes do not keep their rising and falling edges equally far
apart) and 1.98 ps from the StrongARM and its output latch alone: 0.88 ps
from the input pair, 1.33 ps from the two cross-coupled pairs and 0.31 ps
from the rest. With every device drawn the rms is 3.41 ps, 0.24 LSB.

The third attempt spent area on the largest group. Cross-coupled pairs of
twice the width (nmos 1.8 um, pmos 0.8 um) gave a worst shift of
0.436 LSB and an rms of 3.15 ps, with clock to q up from 108 to 118 ps;
with an input pair of 1.5 um added, 0.427 LSB and 3.13 ps, with 10 % more
bank power. The worst sample moved by at most 0.4 ps of its 6.6 ps, so
neither was kept. With the latch as drawn, the same samples reach 0.65
and 0.63 LSB at slow_cold.

The half gates are minimum devices because the node's gate budget is
1.5 fF (the four half gates on a node take 1.43 to 1.52 fF), and the ring
term comes in through the partner nodes, which the comparator needs so
that both edges cross at one level. Those two terms alone give about
1.8 ps, 0.125 LSB at typical, so the worst of eight samples stays near
0.25 LSB even with an ideal latch. The row stays open with its best
figures.

30. Sampler latch undecided at slow_cold
========================================

At slow_cold a strobe within a fraction of a ps of the decision instant
leaves both StrongARM outputs near 0.51 and 0.53 V for more than the
bench's 1 ns settle: at 1.08 V and −40 °C both cross-coupled pairs sit
below threshold there and barely regenerate. q held its previous level in
those runs. The bench stopped with an error in every slow_cold sample, so
the row had no figure there. The doubled cross-coupled pairs of entry 29
did not remove the state. The bench now takes a strobe that leaves the
latch undecided for the whole settle as lying at the decision instant,
provided that it lies inside the bracket of decided strobes in its
direction; every slow_cold sample then gives a figure, each with one such
strobe a direction.

31. Strobe placement error wider than the bracket
=================================================

The start-to-clk delay of the sampler bench alternated by 0.3 ps with the
level that q held before the strobe, more than the 0.2 ps bracket that
ends a search, so the search at fast_cold sample 3 and slow_hot sample 3
never closed within 24 strobes. The bench now keeps one delay for each
direction and level of q, and allows 32 strobes.

32. Counter-delay margin lost at the fast, hot, low-supply crossing
===================================================================

Trim code 6 was chosen from a counter-bench table made before the
differential tap comparator changed the node loads, and the counter bench
reads τc 0.35 to 0.41 LSB later than the whole-converter run that the
margin rows use (trim code 7, typical). In the whole-converter run code 6
left τc − m at 0.54 LSB at typical, and at ff, 1.08 V and 125 °C τc fell
to 1.73 LSB, so τc − m was −0.27 LSB, although the four codes were right. Each code step adds about 2 LSB to
τc, and code 7 is now the typical trim code: its smallest margin is
2.28 LSB at slow_cold over the four corners and 1.76 LSB at that crossing.

33. Bench targets without the drawn core
========================================

Once the CCRO core had its layout key, every bench simulates its
extraction, but `make tdc`, `make ccro` and `make counter` did not draw the
core first, so on a fresh clone they would stop on a missing GDS (found by
reading the Makefile; not run on a fresh clone). Those targets now depend
on `make layout`, whose set-up installs the KLayout module where it is
missing.

34. Clock latency range stopped synthesis
=========================================

The first constraints gave start and stop their whole lag behind clk in one
command (``set_clock_latency -source -early 0.5 -late 5.0``), and the flow
stopped in synthesis with STA-0567, because OpenSTA takes one value a
command. The early and the late latency now have a line each.

35. Committed trim code differs from the trim search
====================================================

The first trim bench, with equal taps standing in for the block runs,
printed best_code = 6 against the committed code 7. With the model's own
block runs (comparator shifts, and the 2.1 LSB by which a counter sampler
decides after its count bit changes) the search passes codes 3 to 7 at
typical and chooses code 5, τc = 1.12 LSB. The model's counter is then
coherent for τc from about −4 to 8 LSB after the rise of n_r0_s0, a window
2 LSB lower than the one that the counter-delay margin rows assume (τc
from m to τ − m about the node's own edge, m = 2 LSB), and code 5 would
leave τc − m at −0.9 LSB. Moving the eight codes 4 LSB up on the ring
(tried in counter_mux, not kept) only moved the choice to the code with
the same τc. Not mended: the committed code stays 7, which holds both
margin rows at every corner, and trim_committed stands in the pending list
until a whole-converter run at the search's code settles which window the
transistors follow.

36. Latch offset run undecided at slow_cold
===========================================

The model's first comparator run held each latch's inputs at the sense
nets' crossing level and looked for its input offset by successive
approximation. At slow_cold every latch stayed low or undecided for ±150 mV
(four samples), because at 0.60 V of common mode and 1.08 V the input pair
barely conducts, and a static offset says nothing about how a latch decides
on moving inputs. The run now swaps each latch's inputs with the ring
run's slopes and crossing level and searches for the crossing time that
the latch still resolves against its clk edge. Its clk stays low for most
of each period, because at slow_cold the drains of a latch that decided
slowly need over 1 ns to recharge, and with 0.6 ns every latch stuck after
its first slow decision.

37. One-node load slips barely move the DNL
===========================================

Planted slips on one CCRO node were tried on copies at typical and
fast_cold, nominal devices: a partner half gate on the wrong node (DNL
0.061 to 0.121 LSB at typical, the comparator moved 0.07 LSB), the early
partner on a node 2 LSB early (0.136), an extra half gate on a tap's own
net (0.104 at typical, 0.152 at fast_cold) and a 12 um inverter left on a
node (0.144 and 0.233). The coupled rings spread one node's extra load over
the period, and each comparator decides close to its own node's edge,
whatever its partner net does. None of these makes the dnl row fail where
it passes, and it already fails at the slow corners without a fault. The
extra half gate stays planted, as the slip that a designer is most likely
to make, and its result is listed.

38. CI past its budget with the model bench
===========================================

The clean-clone ``.ci/run`` took 52.3 minutes against 35. The 16 model
runs of the dnl row take 3.1 to 3.6 minutes each, and the planted
extra-gate fault reruns all of them, two at a time, for 23.6 minutes.
Not mended in this release: the model's two block runs (6 ns of the ring
with the open bank, 24 latch periods) would have to fall under a minute,
or the tap-load fault move to a shorter row.

39. Tap comparator starved at the slow corners
==============================================

A small deck of nominal devices with ideal node ramps 4.25 LSB long (the
tap's own gate, its two partner half gates, the sense wires and one
sampler_latch, clk bisected to the decision instant, kept in build/op and
not committed) showed the operating point. At slow_cold the sense nets
crossed at 0.59 V and the latch decided with its clk edge 66 ps before the
crossing. At the crossing the input pair had 0.05 V above its threshold of
0.53 V, so the latch did not compare the crossing. It followed the net
that was high at its clk edge until that net swung away, which left that
side's drain floating near 0.3 V. The outputs then rested at 0.56 and 0.81
V with the cross-coupled nmos 0.02 V above threshold (1.2 uA) and the pmos
0.35 V below it, and never parted by 200 mV within 2 ns. At slow_hot the
crossing was 0.59 to 0.61 V with about 0.1 V of overdrive, and the outputs
parted with a time constant of 96 ps, against 50 ps at typical.

The crossing is set by the ratio of the rising net's pmos to the falling
net's stack, and the devices on d are fixed by the node load. A longer
foot alone (entry 40) ran out near 0.72 V at slow_cold. The win-side pmos
xin_pw of each half gate now has its gate on vssa, so it still parks sense
while win is low and, while the window is open, pulls against the stack
(0.15/0.45 um), with a foot of 0.15/0.13 um. The same deck then gives a
crossing of 0.81 V at slow_cold, 0.25 V of overdrive at the crossing, and
the clk edge 54 ps before it. A half gate with d high holds sense at 60 to
100 mV and draws 6 to 20 uA over the corners while its window is open. The
model bench (``signoff sim signoff/ridtdc.toml model --corner X --samples
4``, runs ``build/runs/c1_model_ty``, ``c1_model_sh``, ``final_model_sc``
and ``c1_model_fc``) gave:

========== ============= ============= ============== ============== ==============
Corner     Sense         Latch spread, DNL            INL            count_shift
           crossing      rms
========== ============= ============= ============== ============== ==============
typical    0.838-0.843 V 1.97-2.21 ps  0.092-0.309    0.175-0.405    1.57-1.68
slow_hot   0.727-0.732 V 2.99-3.76 ps  0.260-0.556    0.405-0.627    3.03-3.16
slow_cold  0.817-0.823 V 1.37-3.71 ps  0.210-0.582    0.215-0.274    3.06-3.35
fast_cold  0.917-0.922 V 1.34-1.66 ps  0.094-0.195    0.126-0.296    0.30-0.32
========== ============= ============= ============== ============== ==============

DNL, INL and count_shift are in LSB. Before the change count_shift was
2.10 to 2.18 LSB at typical, 3.45 to 3.58 at slow_hot, 3.22 to 3.50 at
slow_cold and 0.59 to 0.61 at fast_cold. The counter samplers take the
same half gates in their sampler_gate.

The sampler bench (``signoff sim signoff/ridtdc.toml sampler --corner X
--samples 8``, runs ``build/runs/c1_sampler_ty_fc`` and
``build/runs/c1_sampler_sh_sc``) gave the figures below. At slow_hot
sample 4 the bench's strobe placement alternated by 4.4 ps on the crossing
of d and found no bracket within 32 strobes, so that sample has no figure.

========== ================ ============== ============= ============
Corner     Shift, 8 samples Clock to q     Input load    Bank power
========== ================ ============== ============= ============
typical    0.003-0.281 LSB  104.5-108.2 ps 1.43-1.48 fF  259-289 uW
slow_hot   0.000-0.293 LSB  171.3-178.0 ps 1.38-1.42 fF  193-220 uW
slow_cold  0.099-0.317 LSB  189.6-203.2 ps 1.39-1.43 fF  162-174 uW
fast_cold  0.002-0.282 LSB  68.5-70.5 ps   1.48-1.53 fF  324-363 uW
========== ================ ============== ============= ============

The ccro bench at slow_hot, nominal devices (``signoff sim
signoff/ridtdc.toml ccro --corner slow_hot --samples 0``, run
``build/runs/c1_ccro_sh``), gave an LSB of 22.986 ps, against 23.005 ps
for the previous commit (the same command in an export of it,
``build/base_root/build/runs/base_ccro_sh``).

On the operating-point deck, the own net of a window that opens with d
high comes within 50 mV of its level 71, 112, 112 and 53 ps after win at
typical, slow_hot, slow_cold and fast_cold, against 92, 154, 121 and 64 ps
before.

The slow_cold latch spread came down from 7.8 to 10.6 ps to within twice
typical's, but the dnl row still misses at both slow corners (entry 42).

40. Longer foot ran out of crossing
===================================

The first attempt lengthened the half gates' foot (xin_nw, w=0.15 um) on
the deck of entry 39. At slow_cold lengths of 0.3, 1.0, 1.5 and 2.0 um
gave crossings of 0.59, 0.72, 0.74 and 0.73 V, while the falling own net's
slope there dropped from 14.2 to 7.4, 5.7 and 5.0 V/ns. At fast_cold 1.0
um already gave 0.83 to 0.89 V. The falling net barely leaves vdda before
the rising one reaches it, so the crossing stops rising, and the net whose
slope sets the decision gets slower. A narrower latch input pair (0.5 um)
to lighten the nets raised the partner slope by only 6 to 13 %. The foot
was kept short and the pull-up strengthened instead (entry 39).

41. Wider win-side devices did not help
=======================================

With xin_pw at 0.3/0.6 um and the foot at 0.6/0.13 um, so that the minimum
foot no longer shares the stack's mismatch with xin_nd, the model bench's
script, run outside signoff with the same slow_cold seeds, gave a DNL of
0.336 LSB in sample 2 and 0.510 LSB in sample 3, against 0.355 and
0.427 LSB for the circuit kept. The larger drains slow the sense nets
(partner slope 10.5 against 13.1 V/ns on the deck of entry 39), which
gives back what the smaller mismatch gains, and the half gates draw more
current. Not kept.

42. DNL still above 0.5 LSB at the slow corners
===============================================

With the crossing raised (entry 39) the dnl row reads up to 0.556 LSB at
slow_hot and 0.582 LSB at slow_cold over four samples. The row also moves
with the strobe timing: the first slow_cold run, made before
sampler_strobe_load followed the new win devices, gave 0.568 LSB in sample
2 against 0.355 LSB now, with the same comparator figures. The model
bench's script was run outside signoff with the kit's mismatch switched
off (``mm_ok=0``) on every device outside one group, at slow_cold seed 2
and slow_hot seed 1 (build/decomp). The spreads below are over the 30
comparators of the model's parameters, rise-minus-fall and the mean of
rise and fall, in LSB.

============ ========== ============ ============== ==========
Run          Group      Rise − fall  Mean of rise   DNL
                                     and fall
============ ========== ============ ============== ==========
slow_cold 2  half gates 0.107        0.040          0.181
slow_cold 2  ring       0.055        0.042          0.087
slow_cold 2  latch      0.105        0.081          0.192
slow_hot 1   half gates 0.115        0.047          0.325
slow_hot 1   ring       0.039        0.031          0.190
slow_hot 1   latch      0.127        0.123          0.429
============ ========== ============ ============== ==========

The ring's node-edge spacing error (0.07 to 0.12 LSB rms) is alike at
every corner. What grows at slow_hot is the latch's own delay from the
crossing to its decision, which is common to both directions of a
comparator and so does not show in latch_rise_minus_fall_rms_ps. Over the
whole runs (sample 1) that common spread is 0.063 LSB at typical and 0.138
LSB at slow_hot, while the rise-minus-fall spread is 0.151 and 0.192 LSB.
At the metastable point the latch's time constant is 96 ps at slow_hot and
50 ps at typical on the deck of entry 39.

The next step is a latch input pair of 2.0 um (xsa_ina, xsa_inb). The
model bench's script, run outside signoff with it at slow_hot seeds 1 and
2 (build/decomp/L1f_sh1_all and L1f_sh2_all), gave a DNL of 0.301 and
0.216 LSB against 0.523 and 0.556 LSB, a latch spread of 1.83 and 1.54 ps
against 3.75 and 2.99 ps, a sense crossing of 0.71 V and a count_shift of
4.3 LSB against 3.1 LSB. At typical seeds 1 and 3 (L1f_ty1_all and
L1f_ty3_all) it gave 0.113 and 0.304 LSB against 0.119 and 0.309 LSB. It
was not carried through slow_cold, fast_cold, the sampler bench and the
bank power, so it is not in the circuit.

43. Wider latch input pair, third attempt on the dnl row
=======================================================

With the raised crossing of entry 39, the tap latches' input pair was
widened from 1.0 to 2.0 um, the counter samplers keeping 1.0 um. The model
bench over four samples at every corner (``signoff sim
signoff/ridtdc.toml model --corner typical,slow_hot,slow_cold,fast_cold
--samples 4``, run ``a3_model``) gave a DNL of 0.14 to 0.20 LSB at
typical, 0.16 to 0.45 at slow_hot, 0.07 to 0.42 at fast_cold and 1.00 to
1.79 at slow_cold. slow_hot was mended, but the latch run's
rise-minus-fall spread at slow_cold rose to 6.0 to 6.5 ps rms (5.0 ps with
nominal devices, so mostly systematic) against 1.2 to 1.5 ps at typical.
The wider pair's drains load the regenerating nodes, and at ss and
-40 C the latch then resolves a rising and a falling input at different
points of the ramps. The sampler bench (run ``a3_sampler``) gave a worst
shift of 0.28, 0.32, 0.28 and 0.29 LSB at the four corners. The pair went
back to 1.0 um, which holds the slow_cold spread within twice typical's.

44. Model counter frame outside the bank's strobes
==================================================

Once each half's comparator instants were moved by the offset that fits
the bank's own strobes (about -1.9 LSB), count_shift still came from the
latch run's frame, so the model saw every count change about 1.9 LSB later
than the bank does. At slow_cold the model's sample B then read the new
count: the model bench counted 3,684 to 37,895 conversions 30 LSB off over
four samples (``a3_model``), and the tdc bench's model gave code 8
against the transistors' 38 (run ``a3_tdc``, model_agreement 30 LSB),
while the transistors converted every interval within 0.56 LSB. The
counter samplers share the halves' clocks, so count_shift is now moved by
the mean of the two halves' offsets, and the counter samplers have latches
of their own in the latch run. slow_cold samples 1 and 2 then gave no
conversion off by more than 2 LSB (run ``a4_model_sc``, still with the
2.0 um pair of entry 43).

45. Bank replay slower than the ring it stands for
=================================================

To give the stepped strobes a cheaper run than the ring, a trial deck
outside the project's runs drove the real sample_bank from PWL sources that
repeated one recorded period of the 15 nodes (slow_cold, sample 2, 5 ps
points), with 11 strobes in 10 ns. It took 318 s with both halves and
146 s with one half, against 71 s for 6 ns of the whole ring with both
halves open. The sources' 5 ps breakpoints hold the time step down
everywhere, and the strobed latches add their own edges. The strobes now
run in the ring run itself, after the sense crossings are taken.

46. Decision level read before the run had 5 ns
================================================

The ring run reads n_r0_s0 and vref at 4.4 ns to learn the period before
it places the strobes, and the ccro bench's decision-level measure, which
wants the last 5 ns of vref, refused it (``model_typical_try1``, folder
since cleared). That read
now takes the mean of vref after the ring has settled, as the tdc bench
does.

47. Latch run places the bank's decisions about 2 LSB late
==========================================================

With the comparator instants of the latch run as they were, word bit 3
fitted two other taps equally well (``model_typical_try2``, folder since
cleared). The strobes'
brackets showed that both halves of the bank decide for strobes 1.8 LSB
earlier than the 30 latches on ramps predict (typical, nominal devices). A
median of the bracket middles, the first correction tried, lies up to
1 LSB off on the regular 2 LSB strobe grid: it gave −2.0 LSB and put word
bits 2, 5 and 10 on the wrong taps (``model_typical_try3_keep``). Each half
is now moved by the offset that puts the most of its designed decision
instants inside their brackets, the middle of the longest such span. On
the same records it gives −1.82 LSB, the designed map and every instant
inside its bracket. The likely cause is that the ramps come from 100 ohm
sources and a 50 ps clock ramp, while the bank's sense nets are driven by
minimum half gates that the latch kicks back on, and its clock comes
through the pulse generator's driver.

48. Pulse generator clock does not swing on 140 ps pulses
=========================================================

With strobes every 0.38 ns and the input high for half of it, tclk_s
peaked at 0.38 V at slow_cold and the run found no strobe
(``model_slow_cold_try3``, folder since cleared). The input is now high
for 45 % of a longer cycle (entry 49), 0.19 ns at fast_cold and 0.43 ns at
slow_cold.

49. Latches decide by turns on strobes 0.49 ns apart
====================================================

With strobes every 0.49 ns at slow_cold (clk low for 0.22 ns), word bit 3
of the start half alternated from one strobe to the next after 7.7 ns,
whatever its node did, and the run refused it for rising twice over the
period (``model_slow_cold_try6``, folder since cleared). The drains of a
latch recharge through minimum pmos devices, which at ss and −40 °C do not
finish in 0.22 ns. Each strobe cycle now lasts at least 1.4 ring periods
(0.97 ns at slow_cold, 0.64 ns at typical) with the input high for 45 %
of it, and no bit flips more than twice at any corner
(``model_slow_cold_try7``, ``model_slow_hot_try7``).

50. A tap 0.65 LSB off its bracket taken for its neighbour
==========================================================

At slow_cold, nominal devices, word bit 11 of both halves rises between
the strobes at 23.05 and 25.57 LSB, while the latch run, moved by the
half's offset, places its comparator's decision at 26.22 LSB. Node
r0_s4 inverted fitted both of the bit's brackets, and the map put bit 11
there, 1 LSB from its designed tap (``model_slow_cold_try7``). That run's
strobes stepped 13 LSB at a time and left brackets 1 to 4 LSB wide. The
step is now an even number of LSB whose half shares no factor with 15, so
the 15 strobes fall on every even LSB and every bracket is 2 LSB wide.
Even so a bracket cannot tell taps 1 LSB apart, so a bit now keeps its
designed tap while its instants lie within 1 LSB of its brackets, and that
distance is printed (strobe_bracket_miss_lsb). A pivot bit or an own and
partner exchange moves a bit by many LSB and is still found.

51. Two undecided strobes before a bracket at slow_cold
=======================================================

Once the sampler search placed its strobes from the sense-net crossing and
the clk-to-q delay, the slow_cold run with nominal devices put two rising
strobes at −40.36 and −38.73 ps, both left undecided for the whole settle
time, before any strobe had decided on the early side. The run stopped with
"2 strobes left the latch undecided in one direction". At slow_cold the
latch stays undecided over a few ps, and the search tried its guess again
while the bracket was open. A side still open next to an undecided strobe
is now sought at least 4 ps beyond it (``UNDECIDED_STEP``), and the same
run then found both instants with 6 strobes. The run was the bench script
on the slow_cold deck of ``build/runs/before_nominal``, outside signoff
(``build/profile/prof2_slow_cold.txt``, then ``prof3_slow_cold.txt``).

52. A 10 ps time step moves the decision instants
=================================================

The sampler bench was run with its print step, and so its largest time
step, at 10 ps instead of 5 ps, at typical and fast_cold with nominal
devices (``build/profile/run_typical_s10`` and ``run_fast_cold_s10``). At
typical the rising instant came out at −18.48 ps against −18.87 ps
(0.027 LSB) and the LSB at 14.580 ps against 14.538 ps, and neither run
was faster (42 s each, 13 strobes). The step stays at 5 ps.

53. The sampler bench repeats its instants to 0.02 LSB only
===========================================================

The bench as it stood on main was run with its first strobe at −1.3 LSB
instead of −1.2 LSB, nominal devices (``build/profile/run_typical_orig13``
and ``run_fast_cold_orig13``). At typical the rising and falling instants
moved from −18.87 and −19.05 ps to −18.64 and −18.74 ps (0.015 and
0.021 LSB), and at fast_cold from −11.88 and −11.83 ps to −12.03 and
−11.92 ps (0.016 and 0.010 LSB). Each strobe lands 0.1 to 0.4 ps from its
aim, because the crossing of d and the start-to-clk delay scatter from
strobe to strobe, decisions up to 0.5 ps apart may disagree, and the
instant depends on the level of q before the strobe (entry 54). A search
that places its strobes differently therefore cannot be held to 0.01 LSB
of the old one at every corner. Not mended.

54. A replay of the ring decides 0.75 ps early
==============================================

To take the fine search off the ring, the tap under test was simulated
alone, with its devices' mismatch draws copied from the ring deck through
``show`` and ``alter``, on behavioural-source copies of its three nodes,
v(vref), win and clk recorded from a ring strobe, with win and clk moved
against the nodes. At typical with nominal devices it settled on −19.62
and −19.80 ps against −18.87 and −19.05 ps on the ring. A ring strobe at
−19.86 ps and its replay at −19.84 ps had the same node, clk, sense-net
and latch-output waveforms within 3 mV until the latch regenerated, and
differed in q only: 1.2 V before the ring strobe, 0 V before the replayed
one. The output stage loads out_a and out_b differently with q high or
low and while q switches, so the comparator's decision depends on its last
decision by up to about 0.75 ps (0.05 LSB). A replay would have to set q
before each slot as the ring had it. The replay was not kept, and the
bench stays on the ring. PWL sources were tried first and broke the time
step at every corner (2,000 time points a ns, slower than the ring), while
behavioural sources ran at 0.15 s a ns. The decks are in
``build/profile/run_typical`` (``sampler_replay_*.sp``).

55. Code errors counted the model's own offset
==============================================

The first code_errors figure counted 404 conversions at typical, sample 1
(run ``a3_model``), all 2.0 to 2.3 LSB from their interval. The model's
codes stood 0.92 and 0.99 LSB above the interval on average with the
start and the stop strobe held, so quantization and DNL carried a few
past 2 LSB. That offset is the model's constant, which the model_agreement
row judges against the transistors. The figure now counts conversions more
than 2 LSB from the interval after the run's median offset is taken off,
which leaves the coherence and encoder errors that it is meant to find;
on the same codes it reads 0.

56. Decision instants under mismatch
====================================

The decision_instants figure compares where the model places each word
bit's rise and fall with the brackets that the bank's own 15 strobes give.
With nominal devices it reads 0.000 LSB at typical, slow_hot and slow_cold
and 0.221 LSB at fast_cold, and over four samples up to 0.171, 0.513,
0.951 and 0.300 LSB at the four corners (run ``a5_model``). The model
places each comparator by its sense-net crossing in the bank run and by
its latch's timing in the latch run, and the latch run's 30 latches are
instances of their own, with mismatch draws of their own. Under mismatch
the figure therefore holds the difference between two draws of the
latch, about the latch's spread times the square root of two, and the
model's DNL is that of a bank with the latch run's latches. Not mended in
this release: the latch timing would have to come from the bank's own
latches, through their strobes or through their devices' draws copied to
the latch run.

57. Logic bench without the model's maps
=========================================

The first clean-clone ``.ci/run`` of this release (commit eec72f5) ended
SIGNOFF FAIL after 38.6 minutes: the logic bench stopped with "ideal.params
lacks parameters", because the model now reads a map from word bits to
comparators for each half and the logic bench's file of ideal parameters
had none. With the bench failing, the planted encoder slip could catch
nothing either. The ideal file now carries the identity maps, and ``signoff
sim signoff/ridtdc.toml logic`` gave 0 failures in 12 cases and 431 reads
and no unknown output; on a copy with the encoder slip applied it gave 215
failures.

58. CI past its budget with a green run
=======================================

The clean-clone ``.ci/run`` of commit 94de8d4, with an empty HOME, exited
0 after 40.4 minutes of wall-clock time and 251.5 CPU minutes (14,885 s
user and 205 s system), against 35: ridtdc ended SIGNOFF OPEN, ccro
SIGNOFF PASS. Its rows took 34.2 minutes and its planted faults 4.9. Read
from the run folders, the 17 model bench runs took 97 CPU minutes and the
four tdc runs 78. Five of the model runs, read file by file, spent 190 to
270 s in the ring run with the open bank and its 15 strobes, 94 to 115 s
in the latch run and 17 to 24 s in the model conversions. The model bench's nominal run at typical (the
bank_map row), listed after every other row, started 29.5 minutes in and
ran alone for 5.4 minutes; with the trim row first, the trim run started
at 20.5 minutes instead of 25.9 in the previous run (commit eec72f5, 38.6
minutes). The bank_map row now comes second among the project's own rows.
Eight cores give a lower bound of about 31 minutes for the rows and 5 for
the faults, whose two bank faults each rerun the model bench at typical,
so the budget needs a model bench of well under half its present cost
(failures entries 38 and 45 record the attempts on the model's block
runs).

The clean-clone run of commit acdd854, with that order, exited 0 after
39.3 minutes and 269.8 CPU minutes. The nominal model run now started at
22.3 minutes beside the trim run, and the 32 sampler runs, listed after
the counter rows, ran last and ended the rows at 33.1 minutes. Every run
took 5 to 15 % longer than in the run before (tdc 19.9 to 22.2 minutes,
model 5.4 to 7.2), so the rows took 32.4 minutes against 34.2 and the
faults 5.6 against 4.9. The order is not what is left: the runs need
about 270 CPU minutes, 33 minutes on eight cores, and the budget stays
missed (*pending*: ci_time).

The run of commit 28dae52, the same runs, took 33.4 minutes and 230.4 CPU
minutes, 15 % less CPU time, so the machine's speed moves the whole run by
more than the order does. The budget is met in one of the three runs and
the model and sampler benches' budgets in none.

With the sampler row also listed beside the trim row (commit f33d6eb),
the clean-clone run took 36.8 minutes and 246.3 CPU minutes. The run of
commit 00386e0, with no bench changed, took 46.5 minutes and 310.1 CPU
minutes, the tdc and model runs each about a fifth longer than in the
run of commit acdd854.

59. A whole period off with vdda above vddo
===========================================

A whole-converter run outside the project's benches, at ss and −40 °C with
vddo at the bottom of the supply range and vdda and vddd at its top,
converted some intervals a whole period off. The τ chains run on vdda and
speed up, while the CCRO and the counter path, which set the LSB and τc,
stay on the slower vddo. τ in LSB then falls toward τc, and for an edge
just after phase 0 sample B is taken before the count has changed. The
opposite split, at ff and 125 °C, converted right. Not mended in the
circuit: the datasheet ("ridtdc time-to-digital converter datasheet",
section 3) requires vddo, vdda and vddd to be one supply. Every bench of
the project holds the supplies at one value, so none of them runs this
case.

60. Short start and stop pulses
===============================

Whole-converter runs outside the project's benches, at slow_cold with start
and stop each high for less than the gating window, converted no interval
right. The window is the NAND of the input and its delayed copy, and the
sampler clock follows the input level (entry 13), so a short pulse cuts
both the window and the clock. Not mended in the circuit: the datasheet
("ridtdc time-to-digital converter datasheet", section 5) requires start
and stop to stay high for at least 3 ns, as every whole-converter run of
the project does.
