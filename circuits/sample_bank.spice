* ----------------------------------------------------------------------------
* sample_bank.spice  start and stop halves of the sampling bank
* ----------------------------------------------------------------------------

* Tap comparator k (node phase index k, word bit 5m + s) compares its
* node's own stage, two half gates on node k, with a partner net driven by
* one half gate on each of nodes k + 7 and k + 8. Those fall 1 LSB before
* and 1 LSB after node k rises, so the partner edge lands on the node's own
* edge and the latch sees mirror-image inputs at both edges of the node.
* Both nets have the same drive and load, so they cross at one level at
* either edge. For node (m, s) the partners are (m + 1, s + 3) and
* (m + 2, s + 2). Every node carries four half gates in each half, and
* every sense net one latch input. The counter bits keep the single-ended
* sampler. The leaf cells come from sampler.spice.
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
* own stages
xstart_gate_r0_s0   n_r0_s0 win_s start_own_r0_s0     vdda vssa sampler_gate
xstart_gate_r0_s1   n_r0_s1 win_s start_own_r0_s1     vdda vssa sampler_gate
xstart_gate_r0_s2   n_r0_s2 win_s start_own_r0_s2     vdda vssa sampler_gate
xstart_gate_r0_s3   n_r0_s3 win_s start_own_r0_s3     vdda vssa sampler_gate
xstart_gate_r0_s4   n_r0_s4 win_s start_own_r0_s4     vdda vssa sampler_gate
xstart_gate_r1_s0   n_r1_s0 win_s start_own_r1_s0     vdda vssa sampler_gate
xstart_gate_r1_s1   n_r1_s1 win_s start_own_r1_s1     vdda vssa sampler_gate
xstart_gate_r1_s2   n_r1_s2 win_s start_own_r1_s2     vdda vssa sampler_gate
xstart_gate_r1_s3   n_r1_s3 win_s start_own_r1_s3     vdda vssa sampler_gate
xstart_gate_r1_s4   n_r1_s4 win_s start_own_r1_s4     vdda vssa sampler_gate
xstart_gate_r2_s0   n_r2_s0 win_s start_own_r2_s0     vdda vssa sampler_gate
xstart_gate_r2_s1   n_r2_s1 win_s start_own_r2_s1     vdda vssa sampler_gate
xstart_gate_r2_s2   n_r2_s2 win_s start_own_r2_s2     vdda vssa sampler_gate
xstart_gate_r2_s3   n_r2_s3 win_s start_own_r2_s3     vdda vssa sampler_gate
xstart_gate_r2_s4   n_r2_s4 win_s start_own_r2_s4     vdda vssa sampler_gate

* partner half gates, two on each partner net
xstart_early_r0_s0  n_r1_s3 win_s start_partner_r0_s0 vdda vssa sampler_half_gate
xstart_late_r0_s0   n_r2_s2 win_s start_partner_r0_s0 vdda vssa sampler_half_gate
xstart_early_r0_s1  n_r1_s4 win_s start_partner_r0_s1 vdda vssa sampler_half_gate
xstart_late_r0_s1   n_r2_s3 win_s start_partner_r0_s1 vdda vssa sampler_half_gate
xstart_early_r0_s2  n_r1_s0 win_s start_partner_r0_s2 vdda vssa sampler_half_gate
xstart_late_r0_s2   n_r2_s4 win_s start_partner_r0_s2 vdda vssa sampler_half_gate
xstart_early_r0_s3  n_r1_s1 win_s start_partner_r0_s3 vdda vssa sampler_half_gate
xstart_late_r0_s3   n_r2_s0 win_s start_partner_r0_s3 vdda vssa sampler_half_gate
xstart_early_r0_s4  n_r1_s2 win_s start_partner_r0_s4 vdda vssa sampler_half_gate
xstart_late_r0_s4   n_r2_s1 win_s start_partner_r0_s4 vdda vssa sampler_half_gate
xstart_early_r1_s0  n_r2_s3 win_s start_partner_r1_s0 vdda vssa sampler_half_gate
xstart_late_r1_s0   n_r0_s2 win_s start_partner_r1_s0 vdda vssa sampler_half_gate
xstart_early_r1_s1  n_r2_s4 win_s start_partner_r1_s1 vdda vssa sampler_half_gate
xstart_late_r1_s1   n_r0_s3 win_s start_partner_r1_s1 vdda vssa sampler_half_gate
xstart_early_r1_s2  n_r2_s0 win_s start_partner_r1_s2 vdda vssa sampler_half_gate
xstart_late_r1_s2   n_r0_s4 win_s start_partner_r1_s2 vdda vssa sampler_half_gate
xstart_early_r1_s3  n_r2_s1 win_s start_partner_r1_s3 vdda vssa sampler_half_gate
xstart_late_r1_s3   n_r0_s0 win_s start_partner_r1_s3 vdda vssa sampler_half_gate
xstart_early_r1_s4  n_r2_s2 win_s start_partner_r1_s4 vdda vssa sampler_half_gate
xstart_late_r1_s4   n_r0_s1 win_s start_partner_r1_s4 vdda vssa sampler_half_gate
xstart_early_r2_s0  n_r0_s3 win_s start_partner_r2_s0 vdda vssa sampler_half_gate
xstart_late_r2_s0   n_r1_s2 win_s start_partner_r2_s0 vdda vssa sampler_half_gate
xstart_early_r2_s1  n_r0_s4 win_s start_partner_r2_s1 vdda vssa sampler_half_gate
xstart_late_r2_s1   n_r1_s3 win_s start_partner_r2_s1 vdda vssa sampler_half_gate
xstart_early_r2_s2  n_r0_s0 win_s start_partner_r2_s2 vdda vssa sampler_half_gate
xstart_late_r2_s2   n_r1_s4 win_s start_partner_r2_s2 vdda vssa sampler_half_gate
xstart_early_r2_s3  n_r0_s1 win_s start_partner_r2_s3 vdda vssa sampler_half_gate
xstart_late_r2_s3   n_r1_s0 win_s start_partner_r2_s3 vdda vssa sampler_half_gate
xstart_early_r2_s4  n_r0_s2 win_s start_partner_r2_s4 vdda vssa sampler_half_gate
xstart_late_r2_s4   n_r1_s1 win_s start_partner_r2_s4 vdda vssa sampler_half_gate

* tap comparators
xstart_tap_r0_s0    start_own_r0_s0 start_partner_r0_s0 clk_s start_word0  vdda vssa sampler_latch
xstart_tap_r0_s1    start_own_r0_s1 start_partner_r0_s1 clk_s start_word1  vdda vssa sampler_latch
xstart_tap_r0_s2    start_own_r0_s2 start_partner_r0_s2 clk_s start_word2  vdda vssa sampler_latch
xstart_tap_r0_s3    start_own_r0_s3 start_partner_r0_s3 clk_s start_word3  vdda vssa sampler_latch
xstart_tap_r0_s4    start_own_r0_s4 start_partner_r0_s4 clk_s start_word4  vdda vssa sampler_latch
xstart_tap_r1_s0    start_own_r1_s0 start_partner_r1_s0 clk_s start_word5  vdda vssa sampler_latch
xstart_tap_r1_s1    start_own_r1_s1 start_partner_r1_s1 clk_s start_word6  vdda vssa sampler_latch
xstart_tap_r1_s2    start_own_r1_s2 start_partner_r1_s2 clk_s start_word7  vdda vssa sampler_latch
xstart_tap_r1_s3    start_own_r1_s3 start_partner_r1_s3 clk_s start_word8  vdda vssa sampler_latch
xstart_tap_r1_s4    start_own_r1_s4 start_partner_r1_s4 clk_s start_word9  vdda vssa sampler_latch
xstart_tap_r2_s0    start_own_r2_s0 start_partner_r2_s0 clk_s start_word10 vdda vssa sampler_latch
xstart_tap_r2_s1    start_own_r2_s1 start_partner_r2_s1 clk_s start_word11 vdda vssa sampler_latch
xstart_tap_r2_s2    start_own_r2_s2 start_partner_r2_s2 clk_s start_word12 vdda vssa sampler_latch
xstart_tap_r2_s3    start_own_r2_s3 start_partner_r2_s3 clk_s start_word13 vdda vssa sampler_latch
xstart_tap_r2_s4    start_own_r2_s4 start_partner_r2_s4 clk_s start_word14 vdda vssa sampler_latch

* estimated sense wiring
xstart_wire_own_r0_s0     start_own_r0_s0     vssa sample_bank_sense_wire
xstart_wire_partner_r0_s0 start_partner_r0_s0 vssa sample_bank_sense_wire
xstart_wire_own_r0_s1     start_own_r0_s1     vssa sample_bank_sense_wire
xstart_wire_partner_r0_s1 start_partner_r0_s1 vssa sample_bank_sense_wire
xstart_wire_own_r0_s2     start_own_r0_s2     vssa sample_bank_sense_wire
xstart_wire_partner_r0_s2 start_partner_r0_s2 vssa sample_bank_sense_wire
xstart_wire_own_r0_s3     start_own_r0_s3     vssa sample_bank_sense_wire
xstart_wire_partner_r0_s3 start_partner_r0_s3 vssa sample_bank_sense_wire
xstart_wire_own_r0_s4     start_own_r0_s4     vssa sample_bank_sense_wire
xstart_wire_partner_r0_s4 start_partner_r0_s4 vssa sample_bank_sense_wire
xstart_wire_own_r1_s0     start_own_r1_s0     vssa sample_bank_sense_wire
xstart_wire_partner_r1_s0 start_partner_r1_s0 vssa sample_bank_sense_wire
xstart_wire_own_r1_s1     start_own_r1_s1     vssa sample_bank_sense_wire
xstart_wire_partner_r1_s1 start_partner_r1_s1 vssa sample_bank_sense_wire
xstart_wire_own_r1_s2     start_own_r1_s2     vssa sample_bank_sense_wire
xstart_wire_partner_r1_s2 start_partner_r1_s2 vssa sample_bank_sense_wire
xstart_wire_own_r1_s3     start_own_r1_s3     vssa sample_bank_sense_wire
xstart_wire_partner_r1_s3 start_partner_r1_s3 vssa sample_bank_sense_wire
xstart_wire_own_r1_s4     start_own_r1_s4     vssa sample_bank_sense_wire
xstart_wire_partner_r1_s4 start_partner_r1_s4 vssa sample_bank_sense_wire
xstart_wire_own_r2_s0     start_own_r2_s0     vssa sample_bank_sense_wire
xstart_wire_partner_r2_s0 start_partner_r2_s0 vssa sample_bank_sense_wire
xstart_wire_own_r2_s1     start_own_r2_s1     vssa sample_bank_sense_wire
xstart_wire_partner_r2_s1 start_partner_r2_s1 vssa sample_bank_sense_wire
xstart_wire_own_r2_s2     start_own_r2_s2     vssa sample_bank_sense_wire
xstart_wire_partner_r2_s2 start_partner_r2_s2 vssa sample_bank_sense_wire
xstart_wire_own_r2_s3     start_own_r2_s3     vssa sample_bank_sense_wire
xstart_wire_partner_r2_s3 start_partner_r2_s3 vssa sample_bank_sense_wire
xstart_wire_own_r2_s4     start_own_r2_s4     vssa sample_bank_sense_wire
xstart_wire_partner_r2_s4 start_partner_r2_s4 vssa sample_bank_sense_wire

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
* own stages
xstop_gate_r0_s0   n_r0_s0 win_p stop_own_r0_s0     vdda vssa sampler_gate
xstop_gate_r0_s1   n_r0_s1 win_p stop_own_r0_s1     vdda vssa sampler_gate
xstop_gate_r0_s2   n_r0_s2 win_p stop_own_r0_s2     vdda vssa sampler_gate
xstop_gate_r0_s3   n_r0_s3 win_p stop_own_r0_s3     vdda vssa sampler_gate
xstop_gate_r0_s4   n_r0_s4 win_p stop_own_r0_s4     vdda vssa sampler_gate
xstop_gate_r1_s0   n_r1_s0 win_p stop_own_r1_s0     vdda vssa sampler_gate
xstop_gate_r1_s1   n_r1_s1 win_p stop_own_r1_s1     vdda vssa sampler_gate
xstop_gate_r1_s2   n_r1_s2 win_p stop_own_r1_s2     vdda vssa sampler_gate
xstop_gate_r1_s3   n_r1_s3 win_p stop_own_r1_s3     vdda vssa sampler_gate
xstop_gate_r1_s4   n_r1_s4 win_p stop_own_r1_s4     vdda vssa sampler_gate
xstop_gate_r2_s0   n_r2_s0 win_p stop_own_r2_s0     vdda vssa sampler_gate
xstop_gate_r2_s1   n_r2_s1 win_p stop_own_r2_s1     vdda vssa sampler_gate
xstop_gate_r2_s2   n_r2_s2 win_p stop_own_r2_s2     vdda vssa sampler_gate
xstop_gate_r2_s3   n_r2_s3 win_p stop_own_r2_s3     vdda vssa sampler_gate
xstop_gate_r2_s4   n_r2_s4 win_p stop_own_r2_s4     vdda vssa sampler_gate

* partner half gates, two on each partner net
xstop_early_r0_s0  n_r1_s3 win_p stop_partner_r0_s0 vdda vssa sampler_half_gate
xstop_late_r0_s0   n_r2_s2 win_p stop_partner_r0_s0 vdda vssa sampler_half_gate
xstop_early_r0_s1  n_r1_s4 win_p stop_partner_r0_s1 vdda vssa sampler_half_gate
xstop_late_r0_s1   n_r2_s3 win_p stop_partner_r0_s1 vdda vssa sampler_half_gate
xstop_early_r0_s2  n_r1_s0 win_p stop_partner_r0_s2 vdda vssa sampler_half_gate
xstop_late_r0_s2   n_r2_s4 win_p stop_partner_r0_s2 vdda vssa sampler_half_gate
xstop_early_r0_s3  n_r1_s1 win_p stop_partner_r0_s3 vdda vssa sampler_half_gate
xstop_late_r0_s3   n_r2_s0 win_p stop_partner_r0_s3 vdda vssa sampler_half_gate
xstop_early_r0_s4  n_r1_s2 win_p stop_partner_r0_s4 vdda vssa sampler_half_gate
xstop_late_r0_s4   n_r2_s1 win_p stop_partner_r0_s4 vdda vssa sampler_half_gate
xstop_early_r1_s0  n_r2_s3 win_p stop_partner_r1_s0 vdda vssa sampler_half_gate
xstop_late_r1_s0   n_r0_s2 win_p stop_partner_r1_s0 vdda vssa sampler_half_gate
xstop_early_r1_s1  n_r2_s4 win_p stop_partner_r1_s1 vdda vssa sampler_half_gate
xstop_late_r1_s1   n_r0_s3 win_p stop_partner_r1_s1 vdda vssa sampler_half_gate
xstop_early_r1_s2  n_r2_s0 win_p stop_partner_r1_s2 vdda vssa sampler_half_gate
xstop_late_r1_s2   n_r0_s4 win_p stop_partner_r1_s2 vdda vssa sampler_half_gate
xstop_early_r1_s3  n_r2_s1 win_p stop_partner_r1_s3 vdda vssa sampler_half_gate
xstop_late_r1_s3   n_r0_s0 win_p stop_partner_r1_s3 vdda vssa sampler_half_gate
xstop_early_r1_s4  n_r2_s2 win_p stop_partner_r1_s4 vdda vssa sampler_half_gate
xstop_late_r1_s4   n_r0_s1 win_p stop_partner_r1_s4 vdda vssa sampler_half_gate
xstop_early_r2_s0  n_r0_s3 win_p stop_partner_r2_s0 vdda vssa sampler_half_gate
xstop_late_r2_s0   n_r1_s2 win_p stop_partner_r2_s0 vdda vssa sampler_half_gate
xstop_early_r2_s1  n_r0_s4 win_p stop_partner_r2_s1 vdda vssa sampler_half_gate
xstop_late_r2_s1   n_r1_s3 win_p stop_partner_r2_s1 vdda vssa sampler_half_gate
xstop_early_r2_s2  n_r0_s0 win_p stop_partner_r2_s2 vdda vssa sampler_half_gate
xstop_late_r2_s2   n_r1_s4 win_p stop_partner_r2_s2 vdda vssa sampler_half_gate
xstop_early_r2_s3  n_r0_s1 win_p stop_partner_r2_s3 vdda vssa sampler_half_gate
xstop_late_r2_s3   n_r1_s0 win_p stop_partner_r2_s3 vdda vssa sampler_half_gate
xstop_early_r2_s4  n_r0_s2 win_p stop_partner_r2_s4 vdda vssa sampler_half_gate
xstop_late_r2_s4   n_r1_s1 win_p stop_partner_r2_s4 vdda vssa sampler_half_gate

* tap comparators
xstop_tap_r0_s0    stop_own_r0_s0 stop_partner_r0_s0 clk_p stop_word0  vdda vssa sampler_latch
xstop_tap_r0_s1    stop_own_r0_s1 stop_partner_r0_s1 clk_p stop_word1  vdda vssa sampler_latch
xstop_tap_r0_s2    stop_own_r0_s2 stop_partner_r0_s2 clk_p stop_word2  vdda vssa sampler_latch
xstop_tap_r0_s3    stop_own_r0_s3 stop_partner_r0_s3 clk_p stop_word3  vdda vssa sampler_latch
xstop_tap_r0_s4    stop_own_r0_s4 stop_partner_r0_s4 clk_p stop_word4  vdda vssa sampler_latch
xstop_tap_r1_s0    stop_own_r1_s0 stop_partner_r1_s0 clk_p stop_word5  vdda vssa sampler_latch
xstop_tap_r1_s1    stop_own_r1_s1 stop_partner_r1_s1 clk_p stop_word6  vdda vssa sampler_latch
xstop_tap_r1_s2    stop_own_r1_s2 stop_partner_r1_s2 clk_p stop_word7  vdda vssa sampler_latch
xstop_tap_r1_s3    stop_own_r1_s3 stop_partner_r1_s3 clk_p stop_word8  vdda vssa sampler_latch
xstop_tap_r1_s4    stop_own_r1_s4 stop_partner_r1_s4 clk_p stop_word9  vdda vssa sampler_latch
xstop_tap_r2_s0    stop_own_r2_s0 stop_partner_r2_s0 clk_p stop_word10 vdda vssa sampler_latch
xstop_tap_r2_s1    stop_own_r2_s1 stop_partner_r2_s1 clk_p stop_word11 vdda vssa sampler_latch
xstop_tap_r2_s2    stop_own_r2_s2 stop_partner_r2_s2 clk_p stop_word12 vdda vssa sampler_latch
xstop_tap_r2_s3    stop_own_r2_s3 stop_partner_r2_s3 clk_p stop_word13 vdda vssa sampler_latch
xstop_tap_r2_s4    stop_own_r2_s4 stop_partner_r2_s4 clk_p stop_word14 vdda vssa sampler_latch

* estimated sense wiring
xstop_wire_own_r0_s0     stop_own_r0_s0     vssa sample_bank_sense_wire
xstop_wire_partner_r0_s0 stop_partner_r0_s0 vssa sample_bank_sense_wire
xstop_wire_own_r0_s1     stop_own_r0_s1     vssa sample_bank_sense_wire
xstop_wire_partner_r0_s1 stop_partner_r0_s1 vssa sample_bank_sense_wire
xstop_wire_own_r0_s2     stop_own_r0_s2     vssa sample_bank_sense_wire
xstop_wire_partner_r0_s2 stop_partner_r0_s2 vssa sample_bank_sense_wire
xstop_wire_own_r0_s3     stop_own_r0_s3     vssa sample_bank_sense_wire
xstop_wire_partner_r0_s3 stop_partner_r0_s3 vssa sample_bank_sense_wire
xstop_wire_own_r0_s4     stop_own_r0_s4     vssa sample_bank_sense_wire
xstop_wire_partner_r0_s4 stop_partner_r0_s4 vssa sample_bank_sense_wire
xstop_wire_own_r1_s0     stop_own_r1_s0     vssa sample_bank_sense_wire
xstop_wire_partner_r1_s0 stop_partner_r1_s0 vssa sample_bank_sense_wire
xstop_wire_own_r1_s1     stop_own_r1_s1     vssa sample_bank_sense_wire
xstop_wire_partner_r1_s1 stop_partner_r1_s1 vssa sample_bank_sense_wire
xstop_wire_own_r1_s2     stop_own_r1_s2     vssa sample_bank_sense_wire
xstop_wire_partner_r1_s2 stop_partner_r1_s2 vssa sample_bank_sense_wire
xstop_wire_own_r1_s3     stop_own_r1_s3     vssa sample_bank_sense_wire
xstop_wire_partner_r1_s3 stop_partner_r1_s3 vssa sample_bank_sense_wire
xstop_wire_own_r1_s4     stop_own_r1_s4     vssa sample_bank_sense_wire
xstop_wire_partner_r1_s4 stop_partner_r1_s4 vssa sample_bank_sense_wire
xstop_wire_own_r2_s0     stop_own_r2_s0     vssa sample_bank_sense_wire
xstop_wire_partner_r2_s0 stop_partner_r2_s0 vssa sample_bank_sense_wire
xstop_wire_own_r2_s1     stop_own_r2_s1     vssa sample_bank_sense_wire
xstop_wire_partner_r2_s1 stop_partner_r2_s1 vssa sample_bank_sense_wire
xstop_wire_own_r2_s2     stop_own_r2_s2     vssa sample_bank_sense_wire
xstop_wire_partner_r2_s2 stop_partner_r2_s2 vssa sample_bank_sense_wire
xstop_wire_own_r2_s3     stop_own_r2_s3     vssa sample_bank_sense_wire
xstop_wire_partner_r2_s3 stop_partner_r2_s3 vssa sample_bank_sense_wire
xstop_wire_own_r2_s4     stop_own_r2_s4     vssa sample_bank_sense_wire
xstop_wire_partner_r2_s4 stop_partner_r2_s4 vssa sample_bank_sense_wire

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

* ---------------------------------------------------------------- sense wiring
* Each tap's stages sit beside its comparator, with the comparators placed
* in partner order (k, k + 7, k + 14, ...), so a sense net is about 5 um of
* Metal2 at 0.1 fF/um. It is an estimate, not a design capacitor, and goes
* once the bank is drawn and extracted.
.subckt sample_bank_sense_wire sense vssa
c_sense  sense   vssa    0.5f
.ends sample_bank_sense_wire
