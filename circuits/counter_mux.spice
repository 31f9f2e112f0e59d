* ----------------------------------------------------------------------------
* counter_mux.spice  CCRO tap buffers and trim-selected counter clock
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- tap buffer
.subckt counter_mux_tap in out vddo vssa
xp  out in vddo vddo sg13_lv_pmos w=0.3u  l=0.13u  $ under 1 fF on the CCRO node
xn  out in vssa vssa sg13_lv_nmos w=0.15u l=0.13u  $ minimum width
.ends counter_mux_tap

* ---------------------------------------------------------------- enable
* Only the selected tap toggles past its first inverter, which saves the
* power of 14 second stages. Unused taps drive one held off.
.subckt counter_mux_enable in on out vddo vssa
xpa  out in  vddo vddo sg13_lv_pmos w=0.5u  l=0.13u  $ input 1.1 um, fanout 2.4 on the tap
xpb  out on  vddo vddo sg13_lv_pmos w=0.5u  l=0.13u  $ static select
xna  out in  mid  vssa sg13_lv_nmos w=0.6u  l=0.13u  $ rise within 4 ps of fall into the wire and pair gate
xnb  mid on  vssa vssa sg13_lv_nmos w=0.6u  l=0.13u  $ static select
.ends counter_mux_enable

* ---------------------------------------------------------------- node load
* The whole load that the counter path puts on one CCRO node. Every node of
* counter_mux carries exactly this, and the CCRO bench places one per node.
.subckt counter_mux_node_load in vddo vssa
xtap     in   out   vddo vssa counter_mux_tap
xenable  out  vssa  spare vddo vssa counter_mux_enable
.ends counter_mux_node_load

* ---------------------------------------------------------------- selection tree
* Seven of the eight enabled taps sit high, so the tree passes the eighth.
* Each gate is sized for equal rise and fall delay: the tree shrinks or
* widens a pulse by the sum of those differences, and with 40 ps of it a
* node pulse of 0.4 T no longer reached cnt_clk. Every series pair is split
* into two half-width stacks in opposite order, so both inputs see the same
* gate. With plain stacks the code steps came out 0.4 to 2.8 LSB, because
* each code takes its own mix of inner and outer inputs.
.subckt counter_mux_pair a b out vddo vssa
xpa   out  a  vddo vddo sg13_lv_pmos w=0.95u l=0.13u  $ into one quad input, rise equals fall
xpb   out  b  vddo vddo sg13_lv_pmos w=0.95u l=0.13u  $ into one quad input, rise equals fall
xna1  out  a  mid1 vssa sg13_lv_nmos w=0.45u l=0.13u  $ half of a 0.9u stack
xnb1  mid1 b  vssa vssa sg13_lv_nmos w=0.45u l=0.13u  $ half of a 0.9u stack
xnb2  out  b  mid2 vssa sg13_lv_nmos w=0.45u l=0.13u  $ half of a 0.9u stack
xna2  mid2 a  vssa vssa sg13_lv_nmos w=0.45u l=0.13u  $ half of a 0.9u stack
.ends counter_mux_pair

.subckt counter_mux_quad a b out vddo vssa
xpa1  mid1 a  vddo vddo sg13_lv_pmos w=1.2u  l=0.13u  $ half of a 2.4u stack, rise within 4 ps of fall
xpb1  out  b  mid1 vddo sg13_lv_pmos w=1.2u  l=0.13u  $ half of a 2.4u stack, rise within 4 ps of fall
xpb2  mid2 b  vddo vddo sg13_lv_pmos w=1.2u  l=0.13u  $ half of a 2.4u stack, rise within 4 ps of fall
xpa2  out  a  mid2 vddo sg13_lv_pmos w=1.2u  l=0.13u  $ half of a 2.4u stack, rise within 4 ps of fall
xna   out  a  vssa vssa sg13_lv_nmos w=0.9u  l=0.13u  $ into one input of the last gate
xnb   out  b  vssa vssa sg13_lv_nmos w=0.9u  l=0.13u  $ into one input of the last gate
.ends counter_mux_quad

.subckt counter_mux_all a b out vddo vssa
xpa   out  a  vddo vddo sg13_lv_pmos w=1.7u  l=0.13u  $ drives the first driver stage
xpb   out  b  vddo vddo sg13_lv_pmos w=1.7u  l=0.13u  $ drives the first driver stage
xna1  out  a  mid1 vssa sg13_lv_nmos w=0.8u  l=0.13u  $ half of a 1.6u stack, rise within 3 ps of fall
xnb1  mid1 b  vssa vssa sg13_lv_nmos w=0.8u  l=0.13u  $ half of a 1.6u stack, rise within 3 ps of fall
xnb2  out  b  mid2 vssa sg13_lv_nmos w=0.8u  l=0.13u  $ half of a 1.6u stack, rise within 3 ps of fall
xna2  mid2 a  vssa vssa sg13_lv_nmos w=0.8u  l=0.13u  $ half of a 1.6u stack, rise within 3 ps of fall
.ends counter_mux_all

* ---------------------------------------------------------------- wiring
* Estimated routing, kept in this file because a cell may only use its own
* subcircuits; empty it once the block is drawn. Each enabled tap runs
* about 30 um from beside the CCRO to the tree, which sits with the driver.
.subckt counter_mux_wires gated0 gated1 gated2 gated3 gated4 gated5 gated6 gated7 vssa
c_gated0 gated0 vssa 3f
c_gated1 gated1 vssa 3f
c_gated2 gated2 vssa 3f
c_gated3 gated3 vssa 3f
c_gated4 gated4 vssa 3f
c_gated5 gated5 vssa 3f
c_gated6 gated6 vssa 3f
c_gated7 gated7 vssa 3f
.ends counter_mux_wires

* ---------------------------------------------------------------- static logic
.subckt counter_mux_inv in out vddo vssa
xp  out in vddo vddo sg13_lv_pmos w=0.6u  l=0.13u  $ static, small
xn  out in vssa vssa sg13_lv_nmos w=0.3u  l=0.13u  $ static, small
.ends counter_mux_inv

.subckt counter_mux_decode a b c on vddo vssa
xpa  off a   vddo vddo sg13_lv_pmos w=0.3u  l=0.13u  $ static, small
xpb  off b   vddo vddo sg13_lv_pmos w=0.3u  l=0.13u  $ static, small
xpc  off c   vddo vddo sg13_lv_pmos w=0.3u  l=0.13u  $ static, small
xna  off a   mid1 vssa sg13_lv_nmos w=0.45u l=0.13u  $ static, small
xnb  mid1 b  mid2 vssa sg13_lv_nmos w=0.45u l=0.13u  $ static, small
xnc  mid2 c  vssa vssa sg13_lv_nmos w=0.45u l=0.13u  $ static, small
xinv off on  vddo vssa counter_mux_inv
.ends counter_mux_decode

* ---------------------------------------------------------------- multiplexer
* The path inverts seven times, so cnt_clk rises after the selected node
* falls. Code c selects the node of phase index (2 + c) mod 15, which falls
* 2 (2 + c) + 15 LSB after n_r0_s0 rises. The path from that fall to the
* count bits takes 37.1 to 37.6 LSB at typical, so code c puts the count
* 2c - 3.8 to 2c - 3.3 LSB (mod 30) after phase zero.
.subckt counter_mux n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 trim2 trim1 trim0 cnt_clk vddo vssa

* trim decode
xt0b trim0  t0b  vddo vssa counter_mux_inv
xt0  t0b    t0   vddo vssa counter_mux_inv
xt1b trim1  t1b  vddo vssa counter_mux_inv
xt1  t1b    t1   vddo vssa counter_mux_inv
xt2b trim2  t2b  vddo vssa counter_mux_inv
xt2  t2b    t2   vddo vssa counter_mux_inv

*                     bit2 bit1 bit0
xdecode0  t2b  t1b  t0b  on0  vddo vssa counter_mux_decode
xdecode1  t2b  t1b  t0   on1  vddo vssa counter_mux_decode
xdecode2  t2b  t1   t0b  on2  vddo vssa counter_mux_decode
xdecode3  t2b  t1   t0   on3  vddo vssa counter_mux_decode
xdecode4  t2   t1b  t0b  on4  vddo vssa counter_mux_decode
xdecode5  t2   t1b  t0   on5  vddo vssa counter_mux_decode
xdecode6  t2   t1   t0b  on6  vddo vssa counter_mux_decode
xdecode7  t2   t1   t0   on7  vddo vssa counter_mux_decode

* tap buffers, code order
*                 node     output
xtap0  n_r2_s3  tap0  vddo vssa counter_mux_tap
xtap1  n_r0_s2  tap1  vddo vssa counter_mux_tap
xtap2  n_r1_s1  tap2  vddo vssa counter_mux_tap
xtap3  n_r2_s0  tap3  vddo vssa counter_mux_tap
xtap4  n_r0_s4  tap4  vddo vssa counter_mux_tap
xtap5  n_r1_s3  tap5  vddo vssa counter_mux_tap
xtap6  n_r2_s2  tap6  vddo vssa counter_mux_tap
xtap7  n_r0_s1  tap7  vddo vssa counter_mux_tap

xenable0  tap0  on0  gated0  vddo vssa counter_mux_enable
xenable1  tap1  on1  gated1  vddo vssa counter_mux_enable
xenable2  tap2  on2  gated2  vddo vssa counter_mux_enable
xenable3  tap3  on3  gated3  vddo vssa counter_mux_enable
xenable4  tap4  on4  gated4  vddo vssa counter_mux_enable
xenable5  tap5  on5  gated5  vddo vssa counter_mux_enable
xenable6  tap6  on6  gated6  vddo vssa counter_mux_enable
xenable7  tap7  on7  gated7  vddo vssa counter_mux_enable

xwires gated0 gated1 gated2 gated3 gated4 gated5 gated6 gated7 vssa counter_mux_wires

* unused nodes
xload0  n_r1_s0  vddo vssa counter_mux_node_load
xload1  n_r2_s4  vddo vssa counter_mux_node_load
xload2  n_r0_s3  vddo vssa counter_mux_node_load
xload3  n_r1_s2  vddo vssa counter_mux_node_load
xload4  n_r2_s1  vddo vssa counter_mux_node_load
xload5  n_r0_s0  vddo vssa counter_mux_node_load
xload6  n_r1_s4  vddo vssa counter_mux_node_load

* selection tree
xpair0  gated0  gated1  pair0  vddo vssa counter_mux_pair
xpair1  gated2  gated3  pair1  vddo vssa counter_mux_pair
xpair2  gated4  gated5  pair2  vddo vssa counter_mux_pair
xpair3  gated6  gated7  pair3  vddo vssa counter_mux_pair
xquad0  pair0   pair1   quad0  vddo vssa counter_mux_quad
xquad1  pair2   pair3   quad1  vddo vssa counter_mux_quad
xall    quad0   quad1   sel    vddo vssa counter_mux_all

* driver
xd1_p  drive   sel    vddo vddo sg13_lv_pmos w=2.8u  l=0.13u        $ fanout of 2.7 into the last stage
xd1_n  drive   sel    vssa vssa sg13_lv_nmos w=1.6u  l=0.13u        $ rise equals fall
xd2_p  cnt_clk drive  vddo vddo sg13_lv_pmos w=7.6u  l=0.13u ng=2   $ 12 um of flip-flop clocks and 3 fF of wire, edge under 0.15 T
xd2_n  cnt_clk drive  vssa vssa sg13_lv_nmos w=4.4u  l=0.13u ng=2   $ rise within 3 ps of fall
.ends counter_mux
