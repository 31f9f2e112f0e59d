* ----------------------------------------------------------------------------
* counter_mux.spice  CCRO tap buffers and trim-selected counter clock
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- tap buffer
.subckt counter_mux_tap in out vddo vssa
xa_p  mid in  vddo vddo sg13_lv_pmos w=0.3u  l=0.13u  $ under 1 fF on the CCRO node
xa_n  mid in  vssa vssa sg13_lv_nmos w=0.15u l=0.13u  $ minimum width
xb_p  out mid vddo vddo sg13_lv_pmos w=0.8u  l=0.13u  $ fanout of 3, drives the first gate level
xb_n  out mid vssa vssa sg13_lv_nmos w=0.4u  l=0.13u  $ fanout of 3, drives the first gate level
.ends counter_mux_tap

* ---------------------------------------------------------------- transmission gate
* Passes a to b while on is high and off is low.
.subckt counter_mux_gate a b on off vddo vssa
xn  a on  b vssa sg13_lv_nmos w=0.3u  l=0.13u  $ small, so the tap buffers stay light
xp  a off b vddo sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x nmos, near-equal edges through the gate
.ends counter_mux_gate

.subckt counter_mux_gate2 a b on off vddo vssa
xn  a on  b vssa sg13_lv_nmos w=0.4u  l=0.13u  $ carries the load of the restoring inverter
xp  a off b vddo sg13_lv_pmos w=0.6u  l=0.13u  $ 1.5x nmos, near-equal edges through the gate
.ends counter_mux_gate2

.subckt counter_mux_gate3 a b on off vddo vssa
xn  a on  b vssa sg13_lv_nmos w=0.5u  l=0.13u  $ carries the load of the re-driver
xp  a off b vddo sg13_lv_pmos w=0.75u l=0.13u  $ 1.5x nmos, near-equal edges through the gate
.ends counter_mux_gate3

* ---------------------------------------------------------------- inverter
.subckt counter_mux_inv in out vddo vssa
xp  out in vddo vddo sg13_lv_pmos w=2u    l=0.13u  $ holds the gate nets against channel coupling
xn  out in vssa vssa sg13_lv_nmos w=1u    l=0.13u  $ holds the gate nets against channel coupling
.ends counter_mux_inv

* ---------------------------------------------------------------- multiplexer
* Code c selects the node of phase index (9 + c) mod 15, which rises
* 2 (9 + c) LSB after n_r0_s0. The path from the node to the counter bits
* adds about 11 LSB at typical, so codes 2 to 5 land in the counter-delay
* window. Every node has the same tap buffer, and the
* seven buffers that are not in the tree drive a gate held off, so every
* node and every buffer output sees the same load.
.subckt counter_mux n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 trim2 trim1 trim0 cnt_clk vddo vssa

* trim complements
xt0b trim0    trim0_b  vddo vssa counter_mux_inv
xt0t trim0_b  trim0_t  vddo vssa counter_mux_inv
xt1b trim1    trim1_b  vddo vssa counter_mux_inv
xt1t trim1_b  trim1_t  vddo vssa counter_mux_inv
xt2b trim2    trim2_b  vddo vssa counter_mux_inv
xt2t trim2_b  trim2_t  vddo vssa counter_mux_inv

* tap buffers, code order
*                 node     output
xtap0  n_r0_s1  tap0   vddo vssa counter_mux_tap
xtap1  n_r1_s0  tap1   vddo vssa counter_mux_tap
xtap2  n_r2_s4  tap2   vddo vssa counter_mux_tap
xtap3  n_r0_s3  tap3   vddo vssa counter_mux_tap
xtap4  n_r1_s2  tap4   vddo vssa counter_mux_tap
xtap5  n_r2_s1  tap5   vddo vssa counter_mux_tap
xtap6  n_r0_s0  tap6   vddo vssa counter_mux_tap
xtap7  n_r1_s4  tap7   vddo vssa counter_mux_tap

* tap buffers, unused nodes
xtap8  n_r2_s3  tap8   vddo vssa counter_mux_tap
xtap9  n_r0_s2  tap9   vddo vssa counter_mux_tap
xtap10 n_r1_s1  tap10  vddo vssa counter_mux_tap
xtap11 n_r2_s0  tap11  vddo vssa counter_mux_tap
xtap12 n_r0_s4  tap12  vddo vssa counter_mux_tap
xtap13 n_r1_s3  tap13  vddo vssa counter_mux_tap
xtap14 n_r2_s2  tap14  vddo vssa counter_mux_tap
xdum8  tap8   vssa vssa vddo vddo vssa counter_mux_gate
xdum9  tap9   vssa vssa vddo vddo vssa counter_mux_gate
xdum10 tap10  vssa vssa vddo vddo vssa counter_mux_gate
xdum11 tap11  vssa vssa vddo vddo vssa counter_mux_gate
xdum12 tap12  vssa vssa vddo vddo vssa counter_mux_gate
xdum13 tap13  vssa vssa vddo vddo vssa counter_mux_gate
xdum14 tap14  vssa vssa vddo vddo vssa counter_mux_gate

* first level, trim0
xg0  tap0  l1_0  trim0_b trim0_t  vddo vssa counter_mux_gate
xg1  tap1  l1_0  trim0_t trim0_b  vddo vssa counter_mux_gate
xg2  tap2  l1_1  trim0_b trim0_t  vddo vssa counter_mux_gate
xg3  tap3  l1_1  trim0_t trim0_b  vddo vssa counter_mux_gate
xg4  tap4  l1_2  trim0_b trim0_t  vddo vssa counter_mux_gate
xg5  tap5  l1_2  trim0_t trim0_b  vddo vssa counter_mux_gate
xg6  tap6  l1_3  trim0_b trim0_t  vddo vssa counter_mux_gate
xg7  tap7  l1_3  trim0_t trim0_b  vddo vssa counter_mux_gate

* second level, trim1
xg8  l1_0  l2_0  trim1_b trim1_t  vddo vssa counter_mux_gate2
xg9  l1_1  l2_0  trim1_t trim1_b  vddo vssa counter_mux_gate2
xg10 l1_2  l2_1  trim1_b trim1_t  vddo vssa counter_mux_gate2
xg11 l1_3  l2_1  trim1_t trim1_b  vddo vssa counter_mux_gate2

* Two gates in series pass mid-rail slowly, so the edge is restored here
* before the last level.
xr0_p  l2_0_b  l2_0  vddo vddo sg13_lv_pmos w=1.0u l=0.13u  $ drives one gate and the re-driver
xr0_n  l2_0_b  l2_0  vssa vssa sg13_lv_nmos w=0.5u l=0.13u  $ drives one gate and the re-driver
xr1_p  l2_1_b  l2_1  vddo vddo sg13_lv_pmos w=1.0u l=0.13u  $ drives one gate and the re-driver
xr1_n  l2_1_b  l2_1  vssa vssa sg13_lv_nmos w=0.5u l=0.13u  $ drives one gate and the re-driver

* third level, trim2
xg12 l2_0_b sel  trim2_b trim2_t  vddo vssa counter_mux_gate3
xg13 l2_1_b sel  trim2_t trim2_b  vddo vssa counter_mux_gate3

* re-driver, three stages to undo the inversion above
xd0_p  drive0  sel     vddo vddo sg13_lv_pmos w=1.0u l=0.13u  $ light load on the tree
xd0_n  drive0  sel     vssa vssa sg13_lv_nmos w=0.5u l=0.13u  $ light load on the tree
xd1_p  drive1  drive0  vddo vddo sg13_lv_pmos w=2.8u l=0.13u  $ fanout of 3
xd1_n  drive1  drive0  vssa vssa sg13_lv_nmos w=1.4u l=0.13u  $ fanout of 3
xd2_p  cnt_clk drive1  vddo vddo sg13_lv_pmos w=7u   l=0.13u  $ 23 fF of flip-flop clocks and 3 fF of wire
xd2_n  cnt_clk drive1  vssa vssa sg13_lv_nmos w=3.5u l=0.13u  $ 23 fF of flip-flop clocks and 3 fF of wire
.ends counter_mux
