ccro bench: free-running CCRO with its sampler inputs, tap buffers and wire loads
* ----------------------------------------------------------------------------
* ccro.sp  CCRO period, tap spacing, lock and supply current
* ----------------------------------------------------------------------------

* The models come from the run's header (signoff sim), so the deck names no
* kit path.
.include ../circuits/ccro.spice
.include ../circuits/sampler.spice
.include ../circuits/counter_mux.spice
.include ../circuits/wire_loads.spice
.include ccro_loads.spice

.param vdd = 1.2

* ---------------------------------------------------------------- supplies
* The tap buffers sit on vddo on the die. They have their own source here so
* that the CCRO current is read alone. Supplies rise from zero, so the
* operating point is the trivial one.
vccro  vddo      0  pwl(0 0 100p {vdd})
vtap   vddo_tap  0  pwl(0 0 100p {vdd})
vana   vdda      0  pwl(0 0 100p {vdd})

* ---------------------------------------------------------------- controls
ven    en_drive  0  pwl(0 0 1n 0 1.05n {vdd})
ren    en_drive  en 1k

* ---------------------------------------------------------------- oscillator
xccro en n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo 0 ccro
xccro_wires n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 0 wire_loads_ccro

* ---------------------------------------------------------------- decision level
* Spacing is read where the samplers decide, at v(vref).
xreference vref vdda 0 sampler_reference

* ---------------------------------------------------------------- node loads
xloads n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo_tap vdda 0 ccro_loads

* ---------------------------------------------------------------- run
.tran 5p 20n

.control
set num_threads=1
save v(n_r0_s0) v(n_r0_s1) v(n_r0_s2) v(n_r0_s3) v(n_r0_s4) v(n_r1_s0) v(n_r1_s1) v(n_r1_s2) v(n_r1_s3) v(n_r1_s4) v(n_r2_s0) v(n_r2_s1) v(n_r2_s2) v(n_r2_s3) v(n_r2_s4) v(en) v(vref) i(vccro)
run
wrdata ccro_waves.txt v(n_r0_s0) v(n_r0_s1) v(n_r0_s2) v(n_r0_s3) v(n_r0_s4) v(n_r1_s0) v(n_r1_s1) v(n_r1_s2) v(n_r1_s3) v(n_r1_s4) v(n_r2_s0) v(n_r2_s1) v(n_r2_s2) v(n_r2_s3) v(n_r2_s4) v(en) v(vref) i(vccro)
.endc

.end
