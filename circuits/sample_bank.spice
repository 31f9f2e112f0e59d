* ----------------------------------------------------------------------------
* sample_bank.spice  start and stop halves of the sampling bank
* ----------------------------------------------------------------------------

* Every CCRO node carries exactly one start and one stop sampler. The leaf
* cell comes from sampler.spice.
.subckt sample_bank n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4
+ n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 count0 count1 count2 count3 count4 win_s clk_s win_sb
+ clk_sb win_p clk_p win_pb clk_pb start_word0 start_word1 start_word2 start_word3 start_word4
+ start_word5 start_word6 start_word7 start_word8 start_word9 start_word10 start_word11 start_word12
+ start_word13 start_word14 start_word15 start_word16 start_word17 start_word18 start_word19
+ start_word20 start_word21 start_word22 start_word23 start_word24 stop_word0 stop_word1 stop_word2
+ stop_word3 stop_word4 stop_word5 stop_word6 stop_word7 stop_word8 stop_word9 stop_word10
+ stop_word11 stop_word12 stop_word13 stop_word14 stop_word15 stop_word16 stop_word17 stop_word18
+ stop_word19 stop_word20 stop_word21 stop_word22 stop_word23 stop_word24 vdda vssa

* ---------------------------------------------------------------- start half
* taps
xstart_r0_s0 n_r0_s0  win_s  clk_s  start_word0  vdda vssa sampler
xstart_r0_s1 n_r0_s1  win_s  clk_s  start_word1  vdda vssa sampler
xstart_r0_s2 n_r0_s2  win_s  clk_s  start_word2  vdda vssa sampler
xstart_r0_s3 n_r0_s3  win_s  clk_s  start_word3  vdda vssa sampler
xstart_r0_s4 n_r0_s4  win_s  clk_s  start_word4  vdda vssa sampler
xstart_r1_s0 n_r1_s0  win_s  clk_s  start_word5  vdda vssa sampler
xstart_r1_s1 n_r1_s1  win_s  clk_s  start_word6  vdda vssa sampler
xstart_r1_s2 n_r1_s2  win_s  clk_s  start_word7  vdda vssa sampler
xstart_r1_s3 n_r1_s3  win_s  clk_s  start_word8  vdda vssa sampler
xstart_r1_s4 n_r1_s4  win_s  clk_s  start_word9  vdda vssa sampler
xstart_r2_s0 n_r2_s0  win_s  clk_s  start_word10 vdda vssa sampler
xstart_r2_s1 n_r2_s1  win_s  clk_s  start_word11 vdda vssa sampler
xstart_r2_s2 n_r2_s2  win_s  clk_s  start_word12 vdda vssa sampler
xstart_r2_s3 n_r2_s3  win_s  clk_s  start_word13 vdda vssa sampler
xstart_r2_s4 n_r2_s4  win_s  clk_s  start_word14 vdda vssa sampler

* counter at the A clock
xstart_a0    count0   win_s  clk_s  start_word15 vdda vssa sampler
xstart_a1    count1   win_s  clk_s  start_word16 vdda vssa sampler
xstart_a2    count2   win_s  clk_s  start_word17 vdda vssa sampler
xstart_a3    count3   win_s  clk_s  start_word18 vdda vssa sampler
xstart_a4    count4   win_s  clk_s  start_word19 vdda vssa sampler

* counter at the B clock
xstart_b0    count0   win_sb clk_sb start_word20 vdda vssa sampler
xstart_b1    count1   win_sb clk_sb start_word21 vdda vssa sampler
xstart_b2    count2   win_sb clk_sb start_word22 vdda vssa sampler
xstart_b3    count3   win_sb clk_sb start_word23 vdda vssa sampler
xstart_b4    count4   win_sb clk_sb start_word24 vdda vssa sampler

* ---------------------------------------------------------------- stop half
* taps
xstop_r0_s0 n_r0_s0  win_p  clk_p  stop_word0  vdda vssa sampler
xstop_r0_s1 n_r0_s1  win_p  clk_p  stop_word1  vdda vssa sampler
xstop_r0_s2 n_r0_s2  win_p  clk_p  stop_word2  vdda vssa sampler
xstop_r0_s3 n_r0_s3  win_p  clk_p  stop_word3  vdda vssa sampler
xstop_r0_s4 n_r0_s4  win_p  clk_p  stop_word4  vdda vssa sampler
xstop_r1_s0 n_r1_s0  win_p  clk_p  stop_word5  vdda vssa sampler
xstop_r1_s1 n_r1_s1  win_p  clk_p  stop_word6  vdda vssa sampler
xstop_r1_s2 n_r1_s2  win_p  clk_p  stop_word7  vdda vssa sampler
xstop_r1_s3 n_r1_s3  win_p  clk_p  stop_word8  vdda vssa sampler
xstop_r1_s4 n_r1_s4  win_p  clk_p  stop_word9  vdda vssa sampler
xstop_r2_s0 n_r2_s0  win_p  clk_p  stop_word10 vdda vssa sampler
xstop_r2_s1 n_r2_s1  win_p  clk_p  stop_word11 vdda vssa sampler
xstop_r2_s2 n_r2_s2  win_p  clk_p  stop_word12 vdda vssa sampler
xstop_r2_s3 n_r2_s3  win_p  clk_p  stop_word13 vdda vssa sampler
xstop_r2_s4 n_r2_s4  win_p  clk_p  stop_word14 vdda vssa sampler

* counter at the A clock
xstop_a0    count0   win_p  clk_p  stop_word15 vdda vssa sampler
xstop_a1    count1   win_p  clk_p  stop_word16 vdda vssa sampler
xstop_a2    count2   win_p  clk_p  stop_word17 vdda vssa sampler
xstop_a3    count3   win_p  clk_p  stop_word18 vdda vssa sampler
xstop_a4    count4   win_p  clk_p  stop_word19 vdda vssa sampler

* counter at the B clock
xstop_b0    count0   win_pb clk_pb stop_word20 vdda vssa sampler
xstop_b1    count1   win_pb clk_pb stop_word21 vdda vssa sampler
xstop_b2    count2   win_pb clk_pb stop_word22 vdda vssa sampler
xstop_b3    count3   win_pb clk_pb stop_word23 vdda vssa sampler
xstop_b4    count4   win_pb clk_pb stop_word24 vdda vssa sampler

.ends sample_bank
