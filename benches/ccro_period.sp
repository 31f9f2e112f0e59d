ccro period bench: drawn CCRO with its sampler, tap-buffer and wire loads
* ----------------------------------------------------------------------------
* ccro_period.sp  period of the drawn CCRO core
* ----------------------------------------------------------------------------

.include ../circuits/ccro.spice
.include ../circuits/sampler.spice
.include ../circuits/counter_mux.spice
.include ../circuits/wire_loads.spice
.include ccro_loads.spice

.param vdd = 1.2

* ---------------------------------------------------------------- supplies
* Supplies rise from zero, so the operating point is the trivial one.
vccro  vddo      0  pwl(0 0 100p {vdd})
vtap   vddo_tap  0  pwl(0 0 100p {vdd})
vana   vdda      0  pwl(0 0 100p {vdd})

ven    en_drive  0  pwl(0 0 200p 0 250p {vdd})
ren    en_drive  en 1k

* ---------------------------------------------------------------- oscillator
xccro en n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo 0 ccro
xwires n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 0 wire_loads_ccro
xloads n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo_tap vdda 0 ccro_loads

* ---------------------------------------------------------------- period
* Eight periods after the CCRO has run for four, which covers its lock at
* every corner. 10 ns holds twelve slow_hot periods.
.tran 5p 10n
.meas tran first when v(n_r0_s0)={vdd/2} rise=5
.meas tran last  when v(n_r0_s0)={vdd/2} rise=13
.meas tran lsb_ps param='(last - first) / 8 / 30 * 1e12'
.save v(n_r0_s0)

* With no run command here, batch mode runs the analysis and each measure
* once; a run here made ngspice repeat the measures after the control block.
.control
set num_threads=1
.endc

.end
