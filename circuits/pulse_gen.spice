* ----------------------------------------------------------------------------
* pulse_gen.spice  gating windows and sampler clocks from start and stop
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- inverters
.subckt pulse_gen_input in out vdda vssa
xp  out in vdda vdda sg13_lv_pmos w=1u    l=0.13u  $ about 3 fF behind the 50 ohm source
xn  out in vssa vssa sg13_lv_nmos w=0.5u  l=0.13u  $ about 3 fF behind the 50 ohm source
.ends pulse_gen_input

.subckt pulse_gen_buffer in out vdda vssa
xp  out in vdda vdda sg13_lv_pmos w=4u    l=0.13u  $ drives the NAND input and both delay lines
xn  out in vssa vssa sg13_lv_nmos w=2u    l=0.13u  $ fanout of 4 from the input inverter
.ends pulse_gen_buffer

.subckt pulse_gen_delay in out vdda vssa
xp  out in vdda vdda sg13_lv_pmos w=0.6u  l=0.13u  $ 2x nmos for equal rise and fall
xn  out in vssa vssa sg13_lv_nmos w=0.3u  l=0.13u  $ small, about 35 ps a stage in the line
.ends pulse_gen_delay

.subckt pulse_gen_stage in out vdda vssa
xp  out in vdda vdda sg13_lv_pmos w=1.6u  l=0.13u  $ drives the NAND input
xn  out in vssa vssa sg13_lv_nmos w=0.8u  l=0.13u  $ drives the NAND input
.ends pulse_gen_stage

.subckt pulse_gen_driver in out vdda vssa
xp  out in vdda vdda sg13_lv_pmos w=12u   l=0.13u  $ 20 sampler win inputs, 15 fF of wire and the tau_delay input
xn  out in vssa vssa sg13_lv_nmos w=6u    l=0.13u  $ about 55 fF in all
.ends pulse_gen_driver

* ---------------------------------------------------------------- clock line
* Only the rising clock edge is timed, so the driver is pmos-heavy. Split
* devices wider than about 12u into fingers, because a single sg13_lv_pmos
* finger of 28u carries about 40% less current in the model than the same
* width in eight fingers.
.subckt pulse_gen_clock1 in out vdda vssa
xp  out in vdda vdda sg13_lv_pmos w=0.8u  l=0.13u           $ small, light load on the edge node
xn  out in vssa vssa sg13_lv_nmos w=0.4u  l=0.13u           $ size sets the clock on the window middle
.ends pulse_gen_clock1

.subckt pulse_gen_clock2 in out vdda vssa
xp  out in vdda vdda sg13_lv_pmos w=2.4u  l=0.13u           $ fanout of 3
xn  out in vssa vssa sg13_lv_nmos w=1.2u  l=0.13u           $ fanout of 3
.ends pulse_gen_clock2

.subckt pulse_gen_clock3 in out vdda vssa
xp  out in vdda vdda sg13_lv_pmos w=8u    l=0.13u  ng=2     $ fanout of 3.3
xn  out in vssa vssa sg13_lv_nmos w=4u    l=0.13u  ng=2     $ fanout of 3.3, its fall is the timed edge
.ends pulse_gen_clock3

.subckt pulse_gen_clock_driver in out vdda vssa
xp  out in vdda vdda sg13_lv_pmos w=36u   l=0.13u  ng=8     $ rise under 60 ps into about 175 fF of sampler clk, wire and tau_delay
xn  out in vssa vssa sg13_lv_nmos w=10u   l=0.13u  ng=4     $ only pulls clk low after the input falls
.ends pulse_gen_clock_driver

.subckt pulse_gen_nand a b out vdda vssa
xpa out a   vdda vdda sg13_lv_pmos w=5u    l=0.13u  $ a single pmos closes the window into the driver gate
xpb out b   vdda vdda sg13_lv_pmos w=5u    l=0.13u  $ a single pmos closes the window into the driver gate
xna out a   mid  vssa sg13_lv_nmos w=3u    l=0.13u  $ series pair, as strong as a 1.5u inverter
xnb mid b   vssa vssa sg13_lv_nmos w=3u    l=0.13u  $ series pair, as strong as a 1.5u inverter
.ends pulse_gen_nand

* ---------------------------------------------------------------- one edge
* The window is the NAND of the buffered input and its copy, inverted and
* delayed by five stages, so it opens on the rising input edge only. The
* clock has its own line, two stages longer than the window path, and rises
* near the middle of the window. It then follows the input and stays high
* for the whole input pulse (3 ns), long after the sampler has decided, so
* only its rise is timed and the falling input edge just pulls it low.
.subckt pulse_gen_edge in win clk vdda vssa
xinput  in       in_b     vdda vssa pulse_gen_input
xbuffer in_b     edge     vdda vssa pulse_gen_buffer

* delay line
xdelay1 edge     delay1   vdda vssa pulse_gen_delay
xdelay2 delay1   delay2   vdda vssa pulse_gen_delay
xdelay3 delay2   delay3   vdda vssa pulse_gen_delay
xdelay4 delay3   delay4   vdda vssa pulse_gen_delay
xdelay5 delay4   delay5   vdda vssa pulse_gen_stage

* window
xnand   edge     delay5   win_b vdda vssa pulse_gen_nand
xwin    win_b    win      vdda vssa pulse_gen_driver

* clock
xclk1   edge     clk1     vdda vssa pulse_gen_clock1
xclk2   clk1     clk2     vdda vssa pulse_gen_clock2
xclk3   clk2     clk_b    vdda vssa pulse_gen_clock3
xclk    clk_b    clk      vdda vssa pulse_gen_clock_driver
.ends pulse_gen_edge

* ---------------------------------------------------------------- both edges
* Start and stop go through identical copies, so both see the same delay.
.subckt pulse_gen start stop win_s clk_s win_p clk_p vdda vssa
xstart  start  win_s  clk_s  vdda vssa pulse_gen_edge
xstop   stop   win_p  clk_p  vdda vssa pulse_gen_edge
.ends pulse_gen
