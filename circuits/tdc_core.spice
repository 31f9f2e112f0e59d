* ----------------------------------------------------------------------------
* tdc_core.spice  ridtdc analog top
* ----------------------------------------------------------------------------

* Parent of the analog blocks. The decks include it with sample_bank and
* wire_loads; the leaf cells come from their own files.
.subckt tdc_core start stop en trim2 trim1 trim0 start_word0 start_word1 start_word2 start_word3
+ start_word4 start_word5 start_word6 start_word7 start_word8 start_word9 start_word10 start_word11
+ start_word12 start_word13 start_word14 start_word15 start_word16 start_word17 start_word18
+ start_word19 start_word20 start_word21 start_word22 start_word23 start_word24 stop_word0
+ stop_word1 stop_word2 stop_word3 stop_word4 stop_word5 stop_word6 stop_word7 stop_word8 stop_word9
+ stop_word10 stop_word11 stop_word12 stop_word13 stop_word14 stop_word15 stop_word16 stop_word17
+ stop_word18 stop_word19 stop_word20 stop_word21 stop_word22 stop_word23 stop_word24 vddo vdda vssa

* ---------------------------------------------------------------- oscillator and counter (vddo)
xccro en n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0
+ n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo vssa ccro
xmux n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1
+ n_r2_s2 n_r2_s3 n_r2_s4 trim2 trim1 trim0 cnt_clk vddo vssa counter_mux
xcounter cnt_clk en count0 count1 count2 count3 count4 vddo vssa johnson_counter

* ---------------------------------------------------------------- strobes and bank (vdda)
xpulse start stop win_s clk_s win_p clk_p vdda vssa pulse_gen
xtau clk_s win_s clk_p win_p clk_sb win_sb clk_pb win_pb vdda vssa tau_delay
xbank n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0
+ n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 count0 count1 count2 count3 count4 win_s clk_s win_sb clk_sb win_p
+ clk_p win_pb clk_pb start_word0 start_word1 start_word2 start_word3 start_word4 start_word5
+ start_word6 start_word7 start_word8 start_word9 start_word10 start_word11 start_word12
+ start_word13 start_word14 start_word15 start_word16 start_word17 start_word18 start_word19
+ start_word20 start_word21 start_word22 start_word23 start_word24 stop_word0 stop_word1 stop_word2
+ stop_word3 stop_word4 stop_word5 stop_word6 stop_word7 stop_word8 stop_word9 stop_word10
+ stop_word11 stop_word12 stop_word13 stop_word14 stop_word15 stop_word16 stop_word17 stop_word18
+ stop_word19 stop_word20 stop_word21 stop_word22 stop_word23 stop_word24 vdda vssa sample_bank

* ---------------------------------------------------------------- estimated wiring
xwires_ccro n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0
+ n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vssa wire_loads_ccro
xwires_bank win_s clk_s win_sb clk_sb win_p clk_p win_pb clk_pb vssa wire_loads_bank
xwires_counter count0 count1 count2 count3 count4 cnt_clk vssa wire_loads_counter
.ends tdc_core
