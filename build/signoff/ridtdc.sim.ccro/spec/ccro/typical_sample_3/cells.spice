* The cells of bench ccro
* ccro
.subckt ccro_stage main couple out pull_down_gate pull_up_gate vddo vssa
xmain_p out main vddo vddo sg13_lv_pmos w=3.2u l=0.13u
xmain_n out main vssa vssa sg13_lv_nmos w=1.6u l=0.13u
xcoup_p out couple vddo vddo sg13_lv_pmos w=0.8u l=0.13u
xcoup_n out couple vssa vssa sg13_lv_nmos w=0.4u l=0.13u
xrst_p out pull_up_gate vddo vddo sg13_lv_pmos w=1u l=0.13u
xrst_n out pull_down_gate vssa vssa sg13_lv_nmos w=0.5u l=0.13u
.ends ccro_stage

.subckt ccro en n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo vssa
xen_p enb en vddo vddo sg13_lv_pmos w=1u l=0.13u
xen_n enb en vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xr0s0 n_r0_s4 n_r2_s0 n_r0_s0 enb vddo vddo vssa ccro_stage
xr0s1 n_r0_s0 n_r2_s1 n_r0_s1 vssa vddo vddo vssa ccro_stage
xr0s2 n_r0_s1 n_r2_s2 n_r0_s2 vssa vddo vddo vssa ccro_stage
xr0s3 n_r0_s2 n_r2_s3 n_r0_s3 vssa vddo vddo vssa ccro_stage
xr0s4 n_r0_s3 n_r2_s4 n_r0_s4 vssa vddo vddo vssa ccro_stage
xr1s0 n_r1_s4 n_r0_s0 n_r1_s0 vssa vddo vddo vssa ccro_stage
xr1s1 n_r1_s0 n_r0_s1 n_r1_s1 vssa vddo vddo vssa ccro_stage
xr1s2 n_r1_s1 n_r0_s2 n_r1_s2 vssa vddo vddo vssa ccro_stage
xr1s3 n_r1_s2 n_r0_s3 n_r1_s3 vssa en vddo vssa ccro_stage
xr1s4 n_r1_s3 n_r0_s4 n_r1_s4 vssa vddo vddo vssa ccro_stage
xr2s0 n_r2_s4 n_r1_s0 n_r2_s0 vssa vddo vddo vssa ccro_stage
xr2s1 n_r2_s0 n_r1_s1 n_r2_s1 vssa vddo vddo vssa ccro_stage
xr2s2 n_r2_s1 n_r1_s2 n_r2_s2 vssa en vddo vssa ccro_stage
xr2s3 n_r2_s2 n_r1_s3 n_r2_s3 vssa vddo vddo vssa ccro_stage
xr2s4 n_r2_s3 n_r1_s4 n_r2_s4 vssa vddo vddo vssa ccro_stage
.ends ccro
