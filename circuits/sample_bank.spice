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

* ---------------------------------------------------------------- one half
* The taps and counter samplers of one edge, on its window and clock (A)
* and its tau-delayed copies (B).
.subckt sample_bank_half n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3
+ n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 count0 count1 count2 count3 count4 win clk win_b
+ clk_b word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13
+ word14 word15 word16 word17 word18 word19 word20 word21 word22 word23 word24 vdda vssa

* own stages
xgate_r0_s0 n_r0_s0 win own_r0_s0 vdda vssa sampler_gate
xgate_r0_s1 n_r0_s1 win own_r0_s1 vdda vssa sampler_gate
xgate_r0_s2 n_r0_s2 win own_r0_s2 vdda vssa sampler_gate
xgate_r0_s3 n_r0_s3 win own_r0_s3 vdda vssa sampler_gate
xgate_r0_s4 n_r0_s4 win own_r0_s4 vdda vssa sampler_gate
xgate_r1_s0 n_r1_s0 win own_r1_s0 vdda vssa sampler_gate
xgate_r1_s1 n_r1_s1 win own_r1_s1 vdda vssa sampler_gate
xgate_r1_s2 n_r1_s2 win own_r1_s2 vdda vssa sampler_gate
xgate_r1_s3 n_r1_s3 win own_r1_s3 vdda vssa sampler_gate
xgate_r1_s4 n_r1_s4 win own_r1_s4 vdda vssa sampler_gate
xgate_r2_s0 n_r2_s0 win own_r2_s0 vdda vssa sampler_gate
xgate_r2_s1 n_r2_s1 win own_r2_s1 vdda vssa sampler_gate
xgate_r2_s2 n_r2_s2 win own_r2_s2 vdda vssa sampler_gate
xgate_r2_s3 n_r2_s3 win own_r2_s3 vdda vssa sampler_gate
xgate_r2_s4 n_r2_s4 win own_r2_s4 vdda vssa sampler_gate

* partner half gates, two on each partner net
xearly_r0_s0 n_r1_s3 win partner_r0_s0 vdda vssa sampler_half_gate
xlate_r0_s0  n_r2_s2 win partner_r0_s0 vdda vssa sampler_half_gate
xearly_r0_s1 n_r1_s4 win partner_r0_s1 vdda vssa sampler_half_gate
xlate_r0_s1  n_r2_s3 win partner_r0_s1 vdda vssa sampler_half_gate
xearly_r0_s2 n_r1_s0 win partner_r0_s2 vdda vssa sampler_half_gate
xlate_r0_s2  n_r2_s4 win partner_r0_s2 vdda vssa sampler_half_gate
xearly_r0_s3 n_r1_s1 win partner_r0_s3 vdda vssa sampler_half_gate
xlate_r0_s3  n_r2_s0 win partner_r0_s3 vdda vssa sampler_half_gate
xearly_r0_s4 n_r1_s2 win partner_r0_s4 vdda vssa sampler_half_gate
xlate_r0_s4  n_r2_s1 win partner_r0_s4 vdda vssa sampler_half_gate
xearly_r1_s0 n_r2_s3 win partner_r1_s0 vdda vssa sampler_half_gate
xlate_r1_s0  n_r0_s2 win partner_r1_s0 vdda vssa sampler_half_gate
xearly_r1_s1 n_r2_s4 win partner_r1_s1 vdda vssa sampler_half_gate
xlate_r1_s1  n_r0_s3 win partner_r1_s1 vdda vssa sampler_half_gate
xearly_r1_s2 n_r2_s0 win partner_r1_s2 vdda vssa sampler_half_gate
xlate_r1_s2  n_r0_s4 win partner_r1_s2 vdda vssa sampler_half_gate
xearly_r1_s3 n_r2_s1 win partner_r1_s3 vdda vssa sampler_half_gate
xlate_r1_s3  n_r0_s0 win partner_r1_s3 vdda vssa sampler_half_gate
xearly_r1_s4 n_r2_s2 win partner_r1_s4 vdda vssa sampler_half_gate
xlate_r1_s4  n_r0_s1 win partner_r1_s4 vdda vssa sampler_half_gate
xearly_r2_s0 n_r0_s3 win partner_r2_s0 vdda vssa sampler_half_gate
xlate_r2_s0  n_r1_s2 win partner_r2_s0 vdda vssa sampler_half_gate
xearly_r2_s1 n_r0_s4 win partner_r2_s1 vdda vssa sampler_half_gate
xlate_r2_s1  n_r1_s3 win partner_r2_s1 vdda vssa sampler_half_gate
xearly_r2_s2 n_r0_s0 win partner_r2_s2 vdda vssa sampler_half_gate
xlate_r2_s2  n_r1_s4 win partner_r2_s2 vdda vssa sampler_half_gate
xearly_r2_s3 n_r0_s1 win partner_r2_s3 vdda vssa sampler_half_gate
xlate_r2_s3  n_r1_s0 win partner_r2_s3 vdda vssa sampler_half_gate
xearly_r2_s4 n_r0_s2 win partner_r2_s4 vdda vssa sampler_half_gate
xlate_r2_s4  n_r1_s1 win partner_r2_s4 vdda vssa sampler_half_gate

* tap comparators
xtap_r0_s0 own_r0_s0 partner_r0_s0 clk word0  vdda vssa sampler_latch
xtap_r0_s1 own_r0_s1 partner_r0_s1 clk word1  vdda vssa sampler_latch
xtap_r0_s2 own_r0_s2 partner_r0_s2 clk word2  vdda vssa sampler_latch
xtap_r0_s3 own_r0_s3 partner_r0_s3 clk word3  vdda vssa sampler_latch
xtap_r0_s4 own_r0_s4 partner_r0_s4 clk word4  vdda vssa sampler_latch
xtap_r1_s0 own_r1_s0 partner_r1_s0 clk word5  vdda vssa sampler_latch
xtap_r1_s1 own_r1_s1 partner_r1_s1 clk word6  vdda vssa sampler_latch
xtap_r1_s2 own_r1_s2 partner_r1_s2 clk word7  vdda vssa sampler_latch
xtap_r1_s3 own_r1_s3 partner_r1_s3 clk word8  vdda vssa sampler_latch
xtap_r1_s4 own_r1_s4 partner_r1_s4 clk word9  vdda vssa sampler_latch
xtap_r2_s0 own_r2_s0 partner_r2_s0 clk word10 vdda vssa sampler_latch
xtap_r2_s1 own_r2_s1 partner_r2_s1 clk word11 vdda vssa sampler_latch
xtap_r2_s2 own_r2_s2 partner_r2_s2 clk word12 vdda vssa sampler_latch
xtap_r2_s3 own_r2_s3 partner_r2_s3 clk word13 vdda vssa sampler_latch
xtap_r2_s4 own_r2_s4 partner_r2_s4 clk word14 vdda vssa sampler_latch

* estimated sense wiring
xwire_own_r0_s0     own_r0_s0     vssa sample_bank_sense_wire
xwire_partner_r0_s0 partner_r0_s0 vssa sample_bank_sense_wire
xwire_own_r0_s1     own_r0_s1     vssa sample_bank_sense_wire
xwire_partner_r0_s1 partner_r0_s1 vssa sample_bank_sense_wire
xwire_own_r0_s2     own_r0_s2     vssa sample_bank_sense_wire
xwire_partner_r0_s2 partner_r0_s2 vssa sample_bank_sense_wire
xwire_own_r0_s3     own_r0_s3     vssa sample_bank_sense_wire
xwire_partner_r0_s3 partner_r0_s3 vssa sample_bank_sense_wire
xwire_own_r0_s4     own_r0_s4     vssa sample_bank_sense_wire
xwire_partner_r0_s4 partner_r0_s4 vssa sample_bank_sense_wire
xwire_own_r1_s0     own_r1_s0     vssa sample_bank_sense_wire
xwire_partner_r1_s0 partner_r1_s0 vssa sample_bank_sense_wire
xwire_own_r1_s1     own_r1_s1     vssa sample_bank_sense_wire
xwire_partner_r1_s1 partner_r1_s1 vssa sample_bank_sense_wire
xwire_own_r1_s2     own_r1_s2     vssa sample_bank_sense_wire
xwire_partner_r1_s2 partner_r1_s2 vssa sample_bank_sense_wire
xwire_own_r1_s3     own_r1_s3     vssa sample_bank_sense_wire
xwire_partner_r1_s3 partner_r1_s3 vssa sample_bank_sense_wire
xwire_own_r1_s4     own_r1_s4     vssa sample_bank_sense_wire
xwire_partner_r1_s4 partner_r1_s4 vssa sample_bank_sense_wire
xwire_own_r2_s0     own_r2_s0     vssa sample_bank_sense_wire
xwire_partner_r2_s0 partner_r2_s0 vssa sample_bank_sense_wire
xwire_own_r2_s1     own_r2_s1     vssa sample_bank_sense_wire
xwire_partner_r2_s1 partner_r2_s1 vssa sample_bank_sense_wire
xwire_own_r2_s2     own_r2_s2     vssa sample_bank_sense_wire
xwire_partner_r2_s2 partner_r2_s2 vssa sample_bank_sense_wire
xwire_own_r2_s3     own_r2_s3     vssa sample_bank_sense_wire
xwire_partner_r2_s3 partner_r2_s3 vssa sample_bank_sense_wire
xwire_own_r2_s4     own_r2_s4     vssa sample_bank_sense_wire
xwire_partner_r2_s4 partner_r2_s4 vssa sample_bank_sense_wire

* counter at the A clock
xa0 count0 win clk word15 vdda vssa sampler
xa1 count1 win clk word16 vdda vssa sampler
xa2 count2 win clk word17 vdda vssa sampler
xa3 count3 win clk word18 vdda vssa sampler
xa4 count4 win clk word19 vdda vssa sampler

* counter at the B clock
xb0 count0 win_b clk_b word20 vdda vssa sampler
xb1 count1 win_b clk_b word21 vdda vssa sampler
xb2 count2 win_b clk_b word22 vdda vssa sampler
xb3 count3 win_b clk_b word23 vdda vssa sampler
xb4 count4 win_b clk_b word24 vdda vssa sampler
.ends sample_bank_half

* ---------------------------------------------------------------- both halves
* Start and stop halves are identical copies on the same nodes and counter
* bits, each on its own edge's strobes.
.subckt sample_bank n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4
+ n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 count0 count1 count2 count3 count4 win_s clk_s win_sb
+ clk_sb win_p clk_p win_pb clk_pb start_word0 start_word1 start_word2 start_word3 start_word4
+ start_word5 start_word6 start_word7 start_word8 start_word9 start_word10 start_word11 start_word12
+ start_word13 start_word14 start_word15 start_word16 start_word17 start_word18 start_word19
+ start_word20 start_word21 start_word22 start_word23 start_word24 stop_word0 stop_word1 stop_word2
+ stop_word3 stop_word4 stop_word5 stop_word6 stop_word7 stop_word8 stop_word9 stop_word10
+ stop_word11 stop_word12 stop_word13 stop_word14 stop_word15 stop_word16 stop_word17 stop_word18
+ stop_word19 stop_word20 stop_word21 stop_word22 stop_word23 stop_word24 vdda vssa
xstart n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0
+ n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 count0 count1 count2 count3 count4 win_s clk_s win_sb clk_sb
+ start_word0 start_word1 start_word2 start_word3 start_word4 start_word5 start_word6 start_word7
+ start_word8 start_word9 start_word10 start_word11 start_word12 start_word13 start_word14
+ start_word15 start_word16 start_word17 start_word18 start_word19 start_word20 start_word21
+ start_word22 start_word23 start_word24 vdda vssa sample_bank_half
xstop n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0
+ n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 count0 count1 count2 count3 count4 win_p clk_p win_pb clk_pb
+ stop_word0 stop_word1 stop_word2 stop_word3 stop_word4 stop_word5 stop_word6 stop_word7 stop_word8
+ stop_word9 stop_word10 stop_word11 stop_word12 stop_word13 stop_word14 stop_word15 stop_word16
+ stop_word17 stop_word18 stop_word19 stop_word20 stop_word21 stop_word22 stop_word23 stop_word24
+ vdda vssa sample_bank_half
.ends sample_bank

* ---------------------------------------------------------------- sense wiring
* Each tap's stages sit beside its comparator, with the comparators placed
* in partner order (k, k + 7, k + 14, ...), so a sense net is about 5 um of
* Metal2 at 0.1 fF/um. It is an estimate, not a design capacitor, and goes
* once the bank is drawn and extracted.
.subckt sample_bank_sense_wire sense vssa
c_sense  sense   vssa    0.5f
.ends sample_bank_sense_wire
