counter bench: CCRO, counter_mux and johnson_counter at one trim code
* ----------------------------------------------------------------------------
* counter.sp  counter clock and Johnson count from the real CCRO
* ----------------------------------------------------------------------------

* Models through the kit's sourcepath, so the deck also runs by hand.
.lib cornerMOSlv.lib mos_tt
.include ../circuits/ccro.spice
.include ../circuits/counter_mux.spice
.include ../circuits/johnson_counter.spice
.include ../circuits/sampler.spice
.include ../circuits/wire_loads.spice

* The default code is the typical trim code of trim/typical.txt.
.param vdd       = 1.2
.param trim_code = 7
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4)}

* 104 periods of the drawn CCRO after en and a 3 ns lock, at each corner
.param t_stop    = {vdd < 1.15 ? 76n : (vdd < 1.26 ? 50n : 35n)}

* ---------------------------------------------------------------- supplies
* The CCRO, the multiplexer and the counter share vddo on the die. They are
* fed from separate sources here so that each block's power can be read.
* Supplies rise from zero, so the operating point is the trivial one.
vccro  vddo      0  pwl(0 0 100p {vdd})
vmux   vddo_mux  0  pwl(0 0 100p {vdd})
vcnt   vddo_cnt  0  pwl(0 0 100p {vdd})
vana   vdda      0  pwl(0 0 100p {vdd})

* ---------------------------------------------------------------- controls
* en rises once every node has settled in reset, which takes about 300 ps
* at slow_cold, so that the counter is seen cleared before en.
ven    en_drive  0  pwl(0 0 1n 0 1.05n {vdd})
ren    en_drive  en 1k

vtrim0 trim0_drive 0 {vdd*trim_bit0}
vtrim1 trim1_drive 0 {vdd*trim_bit1}
vtrim2 trim2_drive 0 {vdd*trim_bit2}
rtrim0 trim0_drive trim0 10k
rtrim1 trim1_drive trim1 10k
rtrim2 trim2_drive trim2 10k

* ---------------------------------------------------------------- oscillator
xccro en n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo 0 ccro
xccro_wires n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 0 wire_loads_ccro

* start and stop taps of the sampling bank, windows closed
xtap_r0_s0_start n_r0_s0 vdda 0 sampler_input
xtap_r0_s0_stop  n_r0_s0 vdda 0 sampler_input
xtap_r0_s1_start n_r0_s1 vdda 0 sampler_input
xtap_r0_s1_stop  n_r0_s1 vdda 0 sampler_input
xtap_r0_s2_start n_r0_s2 vdda 0 sampler_input
xtap_r0_s2_stop  n_r0_s2 vdda 0 sampler_input
xtap_r0_s3_start n_r0_s3 vdda 0 sampler_input
xtap_r0_s3_stop  n_r0_s3 vdda 0 sampler_input
xtap_r0_s4_start n_r0_s4 vdda 0 sampler_input
xtap_r0_s4_stop  n_r0_s4 vdda 0 sampler_input
xtap_r1_s0_start n_r1_s0 vdda 0 sampler_input
xtap_r1_s0_stop  n_r1_s0 vdda 0 sampler_input
xtap_r1_s1_start n_r1_s1 vdda 0 sampler_input
xtap_r1_s1_stop  n_r1_s1 vdda 0 sampler_input
xtap_r1_s2_start n_r1_s2 vdda 0 sampler_input
xtap_r1_s2_stop  n_r1_s2 vdda 0 sampler_input
xtap_r1_s3_start n_r1_s3 vdda 0 sampler_input
xtap_r1_s3_stop  n_r1_s3 vdda 0 sampler_input
xtap_r1_s4_start n_r1_s4 vdda 0 sampler_input
xtap_r1_s4_stop  n_r1_s4 vdda 0 sampler_input
xtap_r2_s0_start n_r2_s0 vdda 0 sampler_input
xtap_r2_s0_stop  n_r2_s0 vdda 0 sampler_input
xtap_r2_s1_start n_r2_s1 vdda 0 sampler_input
xtap_r2_s1_stop  n_r2_s1 vdda 0 sampler_input
xtap_r2_s2_start n_r2_s2 vdda 0 sampler_input
xtap_r2_s2_stop  n_r2_s2 vdda 0 sampler_input
xtap_r2_s3_start n_r2_s3 vdda 0 sampler_input
xtap_r2_s3_stop  n_r2_s3 vdda 0 sampler_input
xtap_r2_s4_start n_r2_s4 vdda 0 sampler_input
xtap_r2_s4_stop  n_r2_s4 vdda 0 sampler_input

* ---------------------------------------------------------------- counter path
xmux n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 trim2 trim1 trim0 cnt_clk vddo_mux 0 counter_mux
xcounter cnt_clk en count0 count1 count2 count3 count4 vddo_cnt 0 johnson_counter
xcounter_wires count0 count1 count2 count3 count4 cnt_clk 0 wire_loads_counter

* counter A and B units at start and at stop, windows closed
xcount0_start_a count0 vdda 0 sampler_input
xcount0_start_b count0 vdda 0 sampler_input
xcount0_stop_a  count0 vdda 0 sampler_input
xcount0_stop_b  count0 vdda 0 sampler_input
xcount1_start_a count1 vdda 0 sampler_input
xcount1_start_b count1 vdda 0 sampler_input
xcount1_stop_a  count1 vdda 0 sampler_input
xcount1_stop_b  count1 vdda 0 sampler_input
xcount2_start_a count2 vdda 0 sampler_input
xcount2_start_b count2 vdda 0 sampler_input
xcount2_stop_a  count2 vdda 0 sampler_input
xcount2_stop_b  count2 vdda 0 sampler_input
xcount3_start_a count3 vdda 0 sampler_input
xcount3_start_b count3 vdda 0 sampler_input
xcount3_stop_a  count3 vdda 0 sampler_input
xcount3_stop_b  count3 vdda 0 sampler_input
xcount4_start_a count4 vdda 0 sampler_input
xcount4_start_b count4 vdda 0 sampler_input
xcount4_stop_a  count4 vdda 0 sampler_input
xcount4_stop_b  count4 vdda 0 sampler_input

* ---------------------------------------------------------------- run
.tran 5p {t_stop}

* One thread, so that two runs share the machine. The eight candidate nodes
* are written in trim code order.
.control
set num_threads=1
save v(vddo_mux) v(en) v(n_r0_s0) v(cnt_clk) v(count0) v(count1) v(count2) v(count3) v(count4) i(vmux) i(vcnt) v(trim0) v(trim1) v(trim2) v(n_r2_s3) v(n_r0_s2) v(n_r1_s1) v(n_r2_s0) v(n_r0_s4) v(n_r1_s3) v(n_r2_s2) v(n_r0_s1)
run
wrdata counter_waves.txt v(vddo_mux) v(en) v(n_r0_s0) v(cnt_clk) v(count0) v(count1) v(count2) v(count3) v(count4) i(vmux) i(vcnt) v(trim0) v(trim1) v(trim2) v(n_r2_s3) v(n_r0_s2) v(n_r1_s1) v(n_r2_s0) v(n_r0_s4) v(n_r1_s3) v(n_r2_s2) v(n_r0_s1)
.endc

.end
