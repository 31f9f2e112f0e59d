* ----------------------------------------------------------------------------
* ccro.spice  5 by 3 cyclic-coupled ring oscillator
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stage
* One node of the ring: main inverter, quarter-strength coupling inverter from
* the same stage of the previous ring, and a reset nmos. Every node carries the
* same reset device so that every node sees the same load; only three are
* driven, the rest have their gates tied low.
* The kit's pmos mismatch is mostly its 2 nm length spread, which does not
* shrink with area and moves the current 2.4 % at 0.13 um but 1.7 % at
* 0.15 um. The nmos spread is mostly threshold, and its drive barely falls up
* to 0.2 um, so both devices are drawn at 0.15 um. Two fingers share one drain,
* which cuts the junction load on the node.
.subckt ccro_stage main couple out pull_down_gate vddo vssa
xmain_p  out main   vddo vddo sg13_lv_pmos w=4.4u  l=0.15u ng=2  $ 2 to 1 puts the duty error at vref between -0.05 and 0 LSB over the corners
xmain_n  out main   vssa vssa sg13_lv_nmos w=2.2u  l=0.15u ng=2  $ T of 350 ps within 2.2 mW
xcoup_p  out couple vddo vddo sg13_lv_pmos w=1.1u  l=0.15u        $ k = 0.25 of main
xcoup_n  out couple vssa vssa sg13_lv_nmos w=0.55u l=0.15u        $ k = 0.25 of main
xrst_n   out pull_down_gate vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2  $ holds 0.25 V against main and coupling pmos at fast_cold; 3u let slow_cold run
.ends ccro_stage

* ---------------------------------------------------------------- ring array
* Node (m, s) is driven by (m, s-1) through its main inverter and by (m-1, s)
* through its coupling inverter. While en is low, r0_s0, r1_s4 and r2_s1 are
* held low. A held-high node would need a pmos wider than the main nmos on
* every node, so all three are held low. Their first rises then fall within
* 2 LSB of the intended mode (ring m lagging ring m-1 by 240 degrees).
.subckt ccro en n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo vssa
xen_p enb en vddo vddo sg13_lv_pmos w=2u l=0.13u  $ three 4u reset gates
xen_n enb en vssa vssa sg13_lv_nmos w=1u l=0.13u  $ three 4u reset gates

*     main     couple   out      reset
xr0s0 n_r0_s4  n_r2_s0  n_r0_s0  enb   vddo vssa ccro_stage
xr0s1 n_r0_s0  n_r2_s1  n_r0_s1  vssa  vddo vssa ccro_stage
xr0s2 n_r0_s1  n_r2_s2  n_r0_s2  vssa  vddo vssa ccro_stage
xr0s3 n_r0_s2  n_r2_s3  n_r0_s3  vssa  vddo vssa ccro_stage
xr0s4 n_r0_s3  n_r2_s4  n_r0_s4  vssa  vddo vssa ccro_stage
xr1s0 n_r1_s4  n_r0_s0  n_r1_s0  vssa  vddo vssa ccro_stage
xr1s1 n_r1_s0  n_r0_s1  n_r1_s1  vssa  vddo vssa ccro_stage
xr1s2 n_r1_s1  n_r0_s2  n_r1_s2  vssa  vddo vssa ccro_stage
xr1s3 n_r1_s2  n_r0_s3  n_r1_s3  vssa  vddo vssa ccro_stage
xr1s4 n_r1_s3  n_r0_s4  n_r1_s4  enb   vddo vssa ccro_stage
xr2s0 n_r2_s4  n_r1_s0  n_r2_s0  vssa  vddo vssa ccro_stage
xr2s1 n_r2_s0  n_r1_s1  n_r2_s1  enb   vddo vssa ccro_stage
xr2s2 n_r2_s1  n_r1_s2  n_r2_s2  vssa  vddo vssa ccro_stage
xr2s3 n_r2_s2  n_r1_s3  n_r2_s3  vssa  vddo vssa ccro_stage
xr2s4 n_r2_s3  n_r1_s4  n_r2_s4  vssa  vddo vssa ccro_stage
.ends ccro
