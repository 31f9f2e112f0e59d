* ----------------------------------------------------------------------------
* wire_loads.spice  estimated wiring loads of the schematic blocks
* ----------------------------------------------------------------------------

* These capacitors stand for routing that is not drawn yet. They are
* parasitic estimates, not design capacitors, so they are plain C elements.
* A block that is drawn and extracted carries its own wiring, and its
* subcircuit here is emptied at that time.

* ---------------------------------------------------------------- ccro taps
* Each node runs from the core to two sampler inputs and one tap buffer,
* about 40 um of Metal2 at 0.1 fF/um.
.subckt wire_loads_ccro n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vssa
c_r0_s0 n_r0_s0 vssa 4f
c_r0_s1 n_r0_s1 vssa 4f
c_r0_s2 n_r0_s2 vssa 4f
c_r0_s3 n_r0_s3 vssa 4f
c_r0_s4 n_r0_s4 vssa 4f
c_r1_s0 n_r1_s0 vssa 4f
c_r1_s1 n_r1_s1 vssa 4f
c_r1_s2 n_r1_s2 vssa 4f
c_r1_s3 n_r1_s3 vssa 4f
c_r1_s4 n_r1_s4 vssa 4f
c_r2_s0 n_r2_s0 vssa 4f
c_r2_s1 n_r2_s1 vssa 4f
c_r2_s2 n_r2_s2 vssa 4f
c_r2_s3 n_r2_s3 vssa 4f
c_r2_s4 n_r2_s4 vssa 4f
.ends wire_loads_ccro

* ---------------------------------------------------------------- bank strobes
* Window and clock spines along one half of the bank, about 150 um each.
.subckt wire_loads_bank win_s clk_s win_sb clk_sb win_p clk_p win_pb clk_pb vssa
c_win_s  win_s  vssa 15f
c_clk_s  clk_s  vssa 15f
c_win_sb win_sb vssa 5f
c_clk_sb clk_sb vssa 5f
c_win_p  win_p  vssa 15f
c_clk_p  clk_p  vssa 15f
c_win_pb win_pb vssa 5f
c_clk_pb clk_pb vssa 5f
.ends wire_loads_bank

* ---------------------------------------------------------------- counter
* Counter bits run to four sampler inputs each, the counter clock from the
* multiplexer to five flip-flops.
.subckt wire_loads_counter count0 count1 count2 count3 count4 cnt_clk vssa
c_count0 count0  vssa 5f
c_count1 count1  vssa 5f
c_count2 count2  vssa 5f
c_count3 count3  vssa 5f
c_count4 count4  vssa 5f
c_cnt_clk cnt_clk vssa 3f
.ends wire_loads_counter
