* ----------------------------------------------------------------------------
* johnson_counter.spice  five-stage Johnson counter of TSPC flip-flops
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- flip-flop
* Positive-edge true single-phase clock flip-flop with a static output
* inverter. While en is low, node b is pulled low and its precharge is off,
* so qb is held high and q low at either clock level.
*
* Each flip-flop has its own precharge header. With one header shared by
* all five, every b node that had evaluated low recharged through it at
* once, and at slow_cold the rising bit came 8.6 to 12.2 LSB after the
* clock depending on how many zeros the state held.
.subckt johnson_counter_tspc clk d q enb vddo vssa
* input latch
xm1   x    d    vddo  vddo sg13_lv_pmos w=0.6u  l=0.13u  $ 2-stack, recharges a within the low half
xm2   a    clk  x     vddo sg13_lv_pmos w=0.4u  l=0.13u  $ 2-stack, recharges a within the low half
xm3   a    d    vssa  vssa sg13_lv_nmos w=0.4u  l=0.13u  $ a falls early in the high half

* precharged stage
xhead pre  enb  vddo  vddo sg13_lv_pmos w=1.2u  l=0.13u  $ 2.7x xm4, so the header adds little to the precharge
xm4   b    clk  pre   vddo sg13_lv_pmos w=0.45u l=0.13u  $ small clock load, b still back at vddo in every state at slow_cold
xm5   b    a    w     vssa sg13_lv_nmos w=1.4u  l=0.13u  $ on top, so a low isolates b from w and b keeps its charge
xm6   w    clk  vssa  vssa sg13_lv_nmos w=1u    l=0.13u  $ with xm5, falling bits within 0.5 LSB of rising ones at typical
xm6r  b    enb  vssa  vssa sg13_lv_nmos w=0.15u l=0.13u  $ only holds b low in reset

* output latch
xm7   qb   b    vddo  vddo sg13_lv_pmos w=1.8u  l=0.13u  $ qb rise of the falling bit
xm8   qb   clk  z     vssa sg13_lv_nmos w=0.5u  l=0.13u  $ narrow, slows the rising bit to the falling one
xm9   z    b    vssa  vssa sg13_lv_nmos w=0.55u l=0.13u  $ narrow, slows the rising bit to the falling one

* output
xq_p  q    qb   vddo  vddo sg13_lv_pmos w=1.8u  l=0.13u  $ 13 fF of sampler gates, wire and feedback
xq_n  q    qb   vssa  vssa sg13_lv_nmos w=1.5u  l=0.13u  $ equal rise and fall clock-to-q
.ends johnson_counter_tspc

* ---------------------------------------------------------------- counter
.subckt johnson_counter cnt_clk en count0 count1 count2 count3 count4 vddo vssa
xen_p   enb  en      vddo vddo sg13_lv_pmos w=0.6u  l=0.13u  $ five headers and reset gates
xen_n   enb  en      vssa vssa sg13_lv_nmos w=0.3u  l=0.13u  $ five headers and reset gates

* feedback inverter
xfb_p   d0   count4  vddo vddo sg13_lv_pmos w=0.6u  l=0.13u  $ loads count4 like a flip-flop input
xfb_n   d0   count4  vssa vssa sg13_lv_nmos w=0.4u  l=0.13u  $ loads count4 like a flip-flop input

xff0 cnt_clk d0     count0 enb vddo vssa johnson_counter_tspc
xff1 cnt_clk count0 count1 enb vddo vssa johnson_counter_tspc
xff2 cnt_clk count1 count2 enb vddo vssa johnson_counter_tspc
xff3 cnt_clk count2 count3 enb vddo vssa johnson_counter_tspc
xff4 cnt_clk count3 count4 enb vddo vssa johnson_counter_tspc
.ends johnson_counter
