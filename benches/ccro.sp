ccro bench: free-running CCRO with its sampler, tap buffer and wire loads
* ----------------------------------------------------------------------------
* ccro.sp  CCRO period, tap spacing, lock and supply current
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../circuits/ccro.spice
.include ../circuits/sampler.spice
.include ../circuits/counter_mux.spice
.include ../circuits/wire_loads.spice

.param vdd = 1.2

* ---------------------------------------------------------------- supplies
* The tap buffers sit on vddo on the die. They have their own source here so
* that the CCRO current is read alone.
* Supplies rise from zero, so the operating point is the trivial one. With
* the supplies up, Newton did not converge at slow_cold, because every
* sampler's SR latch is bistable.
vccro  vddo      0  pwl(0 0 100p {vdd})
vtap   vddo_tap  0  pwl(0 0 100p {vdd})
vana   vdda      0  pwl(0 0 100p {vdd})

* ---------------------------------------------------------------- controls
ven    en_drive  0  pwl(0 0 1n 0 1.05n {vdd})
ren    en_drive  en 1k

* sampler windows and clocks held off
ridle  idle      0  1k

* ---------------------------------------------------------------- oscillator
xccro en n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo 0 ccro
xccro_wires n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 0 wire_loads_ccro

* ---------------------------------------------------------------- node loads
* start and stop samplers
xtap_r0_s0_start   n_r0_s0  idle idle q_r0_s0_start vdda 0 sampler
xtap_r0_s0_stop    n_r0_s0  idle idle q_r0_s0_stop  vdda 0 sampler
xtap_r0_s1_start   n_r0_s1  idle idle q_r0_s1_start vdda 0 sampler
xtap_r0_s1_stop    n_r0_s1  idle idle q_r0_s1_stop  vdda 0 sampler
xtap_r0_s2_start   n_r0_s2  idle idle q_r0_s2_start vdda 0 sampler
xtap_r0_s2_stop    n_r0_s2  idle idle q_r0_s2_stop  vdda 0 sampler
xtap_r0_s3_start   n_r0_s3  idle idle q_r0_s3_start vdda 0 sampler
xtap_r0_s3_stop    n_r0_s3  idle idle q_r0_s3_stop  vdda 0 sampler
xtap_r0_s4_start   n_r0_s4  idle idle q_r0_s4_start vdda 0 sampler
xtap_r0_s4_stop    n_r0_s4  idle idle q_r0_s4_stop  vdda 0 sampler
xtap_r1_s0_start   n_r1_s0  idle idle q_r1_s0_start vdda 0 sampler
xtap_r1_s0_stop    n_r1_s0  idle idle q_r1_s0_stop  vdda 0 sampler
xtap_r1_s1_start   n_r1_s1  idle idle q_r1_s1_start vdda 0 sampler
xtap_r1_s1_stop    n_r1_s1  idle idle q_r1_s1_stop  vdda 0 sampler
xtap_r1_s2_start   n_r1_s2  idle idle q_r1_s2_start vdda 0 sampler
xtap_r1_s2_stop    n_r1_s2  idle idle q_r1_s2_stop  vdda 0 sampler
xtap_r1_s3_start   n_r1_s3  idle idle q_r1_s3_start vdda 0 sampler
xtap_r1_s3_stop    n_r1_s3  idle idle q_r1_s3_stop  vdda 0 sampler
xtap_r1_s4_start   n_r1_s4  idle idle q_r1_s4_start vdda 0 sampler
xtap_r1_s4_stop    n_r1_s4  idle idle q_r1_s4_stop  vdda 0 sampler
xtap_r2_s0_start   n_r2_s0  idle idle q_r2_s0_start vdda 0 sampler
xtap_r2_s0_stop    n_r2_s0  idle idle q_r2_s0_stop  vdda 0 sampler
xtap_r2_s1_start   n_r2_s1  idle idle q_r2_s1_start vdda 0 sampler
xtap_r2_s1_stop    n_r2_s1  idle idle q_r2_s1_stop  vdda 0 sampler
xtap_r2_s2_start   n_r2_s2  idle idle q_r2_s2_start vdda 0 sampler
xtap_r2_s2_stop    n_r2_s2  idle idle q_r2_s2_stop  vdda 0 sampler
xtap_r2_s3_start   n_r2_s3  idle idle q_r2_s3_start vdda 0 sampler
xtap_r2_s3_stop    n_r2_s3  idle idle q_r2_s3_stop  vdda 0 sampler
xtap_r2_s4_start   n_r2_s4  idle idle q_r2_s4_start vdda 0 sampler
xtap_r2_s4_stop    n_r2_s4  idle idle q_r2_s4_stop  vdda 0 sampler

* tap buffers, each into one transmission gate held off
xbuf_r0_s0  n_r0_s0  tap_r0_s0  vddo_tap 0 counter_mux_tap
xbuf_r0_s1  n_r0_s1  tap_r0_s1  vddo_tap 0 counter_mux_tap
xbuf_r0_s2  n_r0_s2  tap_r0_s2  vddo_tap 0 counter_mux_tap
xbuf_r0_s3  n_r0_s3  tap_r0_s3  vddo_tap 0 counter_mux_tap
xbuf_r0_s4  n_r0_s4  tap_r0_s4  vddo_tap 0 counter_mux_tap
xbuf_r1_s0  n_r1_s0  tap_r1_s0  vddo_tap 0 counter_mux_tap
xbuf_r1_s1  n_r1_s1  tap_r1_s1  vddo_tap 0 counter_mux_tap
xbuf_r1_s2  n_r1_s2  tap_r1_s2  vddo_tap 0 counter_mux_tap
xbuf_r1_s3  n_r1_s3  tap_r1_s3  vddo_tap 0 counter_mux_tap
xbuf_r1_s4  n_r1_s4  tap_r1_s4  vddo_tap 0 counter_mux_tap
xbuf_r2_s0  n_r2_s0  tap_r2_s0  vddo_tap 0 counter_mux_tap
xbuf_r2_s1  n_r2_s1  tap_r2_s1  vddo_tap 0 counter_mux_tap
xbuf_r2_s2  n_r2_s2  tap_r2_s2  vddo_tap 0 counter_mux_tap
xbuf_r2_s3  n_r2_s3  tap_r2_s3  vddo_tap 0 counter_mux_tap
xbuf_r2_s4  n_r2_s4  tap_r2_s4  vddo_tap 0 counter_mux_tap
xgate_r0_s0 tap_r0_s0  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r0_s1 tap_r0_s1  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r0_s2 tap_r0_s2  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r0_s3 tap_r0_s3  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r0_s4 tap_r0_s4  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r1_s0 tap_r1_s0  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r1_s1 tap_r1_s1  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r1_s2 tap_r1_s2  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r1_s3 tap_r1_s3  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r1_s4 tap_r1_s4  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r2_s0 tap_r2_s0  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r2_s1 tap_r2_s1  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r2_s2 tap_r2_s2  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r2_s3 tap_r2_s3  0 0 vddo_tap vddo_tap 0 counter_mux_gate
xgate_r2_s4 tap_r2_s4  0 0 vddo_tap vddo_tap 0 counter_mux_gate

* ---------------------------------------------------------------- run
.tran 5p 20n

.control
save v(n_r0_s0) v(n_r0_s1) v(n_r0_s2) v(n_r0_s3) v(n_r0_s4) v(n_r1_s0) v(n_r1_s1) v(n_r1_s2) v(n_r1_s3) v(n_r1_s4) v(n_r2_s0) v(n_r2_s1) v(n_r2_s2) v(n_r2_s3) v(n_r2_s4) v(en) i(vccro)
run
wrdata ccro_waves.txt v(n_r0_s0) v(n_r0_s1) v(n_r0_s2) v(n_r0_s3) v(n_r0_s4) v(n_r1_s0) v(n_r1_s1) v(n_r1_s2) v(n_r1_s3) v(n_r1_s4) v(n_r2_s0) v(n_r2_s1) v(n_r2_s2) v(n_r2_s3) v(n_r2_s4) v(en) i(vccro)
.endc

.end
