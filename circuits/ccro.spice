* ----------------------------------------------------------------------------
* ccro.spice  5 by 3 cyclic-coupled ring oscillator
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stage
* One node of the ring: main inverter, quarter-strength coupling inverter from
* the same stage of the previous ring, and a reset nmos. Every node carries the
* same reset device so that every node sees the same load; only three are
* driven, the rest have their gates tied low.
.subckt ccro_stage main couple out pull_down_gate vddo vssa
xmain_p  out main   vddo vddo sg13_lv_pmos w=3.2u  l=0.13u  $ 2x nmos width for equal edges
xmain_n  out main   vssa vssa sg13_lv_nmos w=1.6u  l=0.13u  $ ~33 ps stage into the taps and wire
xcoup_p  out couple vddo vddo sg13_lv_pmos w=0.8u  l=0.13u  $ k = 0.25 of main
xcoup_n  out couple vssa vssa sg13_lv_nmos w=0.4u  l=0.13u  $ k = 0.25 of main
xrst_n   out pull_down_gate vssa vssa sg13_lv_nmos w=4u l=0.13u  $ beats main and coupling pmos at fast_cold, where 2u left 0.6 V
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
