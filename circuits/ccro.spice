* ----------------------------------------------------------------------------
* ccro.spice  5 by 3 cyclic-coupled ring oscillator
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stage
* One node of the ring: main inverter, quarter-strength coupling inverter from
* the same stage of the previous ring, and a reset pair. Every node carries the
* same reset pair so that every node sees the same load; only three are wired
* to en, the rest have their gates tied off.
.subckt ccro_stage main couple out pull_down_gate pull_up_gate vddo vssa
xmain_p  out main   vddo vddo sg13_lv_pmos w=3.2u  l=0.13u  $ 2x nmos width for equal edges
xmain_n  out main   vssa vssa sg13_lv_nmos w=1.6u  l=0.13u  $ ~30 ps stage into about 8 fF of taps and wire
xcoup_p  out couple vddo vddo sg13_lv_pmos w=0.8u  l=0.13u  $ k = 0.25 of main
xcoup_n  out couple vssa vssa sg13_lv_nmos w=0.4u  l=0.13u  $ k = 0.25 of main
xrst_p   out pull_up_gate   vddo vddo sg13_lv_pmos w=1u    l=0.13u  $ holds a node high against the main nmos
xrst_n   out pull_down_gate vssa vssa sg13_lv_nmos w=0.5u  l=0.13u  $ holds a node low against the main pmos
.ends ccro_stage

* ---------------------------------------------------------------- ring array
* Node (m, s) is driven by (m, s-1) through its main inverter and by (m-1, s)
* through its coupling inverter. While en is low, r0_s0 is held low and r1_s3
* and r2_s2 are held high, which releases each ring within one LSB of the
* intended mode (ring m lagging ring m-1 by 240 degrees).
.subckt ccro en n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo vssa
xen_p enb en vddo vddo sg13_lv_pmos w=1u   l=0.13u
xen_n enb en vssa vssa sg13_lv_nmos w=0.5u l=0.13u

*     main     couple   out      down up
xr0s0 n_r0_s4  n_r2_s0  n_r0_s0  enb  vddo vddo vssa ccro_stage
xr0s1 n_r0_s0  n_r2_s1  n_r0_s1  vssa vddo vddo vssa ccro_stage
xr0s2 n_r0_s1  n_r2_s2  n_r0_s2  vssa vddo vddo vssa ccro_stage
xr0s3 n_r0_s2  n_r2_s3  n_r0_s3  vssa vddo vddo vssa ccro_stage
xr0s4 n_r0_s3  n_r2_s4  n_r0_s4  vssa vddo vddo vssa ccro_stage
xr1s0 n_r1_s4  n_r0_s0  n_r1_s0  vssa vddo vddo vssa ccro_stage
xr1s1 n_r1_s0  n_r0_s1  n_r1_s1  vssa vddo vddo vssa ccro_stage
xr1s2 n_r1_s1  n_r0_s2  n_r1_s2  vssa vddo vddo vssa ccro_stage
xr1s3 n_r1_s2  n_r0_s3  n_r1_s3  vssa en   vddo vssa ccro_stage
xr1s4 n_r1_s3  n_r0_s4  n_r1_s4  vssa vddo vddo vssa ccro_stage
xr2s0 n_r2_s4  n_r1_s0  n_r2_s0  vssa vddo vddo vssa ccro_stage
xr2s1 n_r2_s0  n_r1_s1  n_r2_s1  vssa vddo vddo vssa ccro_stage
xr2s2 n_r2_s1  n_r1_s2  n_r2_s2  vssa en   vddo vssa ccro_stage
xr2s3 n_r2_s2  n_r1_s3  n_r2_s3  vssa vddo vddo vssa ccro_stage
xr2s4 n_r2_s3  n_r1_s4  n_r2_s4  vssa vddo vddo vssa ccro_stage
.ends ccro
