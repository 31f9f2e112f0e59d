* ----------------------------------------------------------------------------
* johnson_counter.spice  five-stage Johnson counter of TSPC flip-flops
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- flip-flop
* Positive-edge true single-phase clock flip-flop with a static output
* inverter. While en is low, node b is pulled low and its precharge rail is
* off, so qb is held high and q low at either clock level.
.subckt johnson_counter_tspc clk d q enb precharge vddo vssa
* input latch
xm1   x   d   vddo      vddo sg13_lv_pmos w=0.6u  l=0.13u  $ 2-stack, recharges a within the low half
xm2   a   clk x         vddo sg13_lv_pmos w=0.6u  l=0.13u  $ 2-stack, recharges a within the low half
xm3   a   d   vssa      vssa sg13_lv_nmos w=0.4u  l=0.13u  $ a falls early in the high half

* precharged stage
xm4   b   clk precharge vddo sg13_lv_pmos w=0.8u  l=0.13u  $ b back at vddo before the next rise
xm6   b   clk w         vssa sg13_lv_nmos w=1.0u  l=0.13u  $ b falls fast, so the dip of qb stays short
xm5   w   a   vssa      vssa sg13_lv_nmos w=1.0u  l=0.13u  $ below xm6, so the fall of b does not couple into a
xm6r  b   enb vssa      vssa sg13_lv_nmos w=0.15u l=0.13u  $ only holds b low in reset

* output latch
xm7   qb  b   vddo      vddo sg13_lv_pmos w=1.4u  l=0.13u  $ q falls as fast as it rises
xm8   qb  clk z         vssa sg13_lv_nmos w=0.8u  l=0.13u  $ 2-stack into the output inverter
xm9   z   b   vssa      vssa sg13_lv_nmos w=0.8u  l=0.13u  $ 2-stack into the output inverter

* output
xq_p  q   qb  vddo      vddo sg13_lv_pmos w=1.8u  l=0.13u  $ 13 fF of sampler gates, wire and feedback
xq_n  q   qb  vssa      vssa sg13_lv_nmos w=1.5u  l=0.13u  $ equal rise and fall clock-to-q
.ends johnson_counter_tspc

* ---------------------------------------------------------------- counter
.subckt johnson_counter cnt_clk en count0 count1 count2 count3 count4 vddo vssa
xen_p   enb        en     vddo vddo sg13_lv_pmos w=0.6u  l=0.13u  $ five reset gates and the header
xen_n   enb        en     vssa vssa sg13_lv_nmos w=0.3u  l=0.13u  $ five reset gates and the header

* The precharge devices of all five flip-flops share one header, which is off
* in reset. A header per flip-flop in series would slow the precharge of b.
xheader precharge  enb    vddo vddo sg13_lv_pmos w=5u    l=0.13u  $ five precharges at once, under 50 mV droop

* feedback inverter
xfb_p   d0         count4 vddo vddo sg13_lv_pmos w=0.6u  l=0.13u  $ loads count4 like a flip-flop input
xfb_n   d0         count4 vssa vssa sg13_lv_nmos w=0.4u  l=0.13u  $ loads count4 like a flip-flop input

xff0 cnt_clk d0     count0 enb precharge vddo vssa johnson_counter_tspc
xff1 cnt_clk count0 count1 enb precharge vddo vssa johnson_counter_tspc
xff2 cnt_clk count1 count2 enb precharge vddo vssa johnson_counter_tspc
xff3 cnt_clk count2 count3 enb precharge vddo vssa johnson_counter_tspc
xff4 cnt_clk count3 count4 enb precharge vddo vssa johnson_counter_tspc
.ends johnson_counter
