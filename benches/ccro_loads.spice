* ----------------------------------------------------------------------------
* ccro_loads.spice  sampler and counter-path loads on the CCRO nodes
* ----------------------------------------------------------------------------

* A sampler whose window is closed loads its node with its input stage only.
.subckt ccro_node_load node vddo_tap vdda vssa
xstart  node vdda     vssa sampler_input
xstop   node vdda     vssa sampler_input
xtap    node vddo_tap vssa counter_mux_node_load
.ends ccro_node_load

.subckt ccro_loads n_r0_s0 n_r0_s1 n_r0_s2 n_r0_s3 n_r0_s4 n_r1_s0 n_r1_s1 n_r1_s2 n_r1_s3 n_r1_s4 n_r2_s0 n_r2_s1 n_r2_s2 n_r2_s3 n_r2_s4 vddo_tap vdda vssa
xload_r0_s0 n_r0_s0 vddo_tap vdda vssa ccro_node_load
xload_r0_s1 n_r0_s1 vddo_tap vdda vssa ccro_node_load
xload_r0_s2 n_r0_s2 vddo_tap vdda vssa ccro_node_load
xload_r0_s3 n_r0_s3 vddo_tap vdda vssa ccro_node_load
xload_r0_s4 n_r0_s4 vddo_tap vdda vssa ccro_node_load
xload_r1_s0 n_r1_s0 vddo_tap vdda vssa ccro_node_load
xload_r1_s1 n_r1_s1 vddo_tap vdda vssa ccro_node_load
xload_r1_s2 n_r1_s2 vddo_tap vdda vssa ccro_node_load
xload_r1_s3 n_r1_s3 vddo_tap vdda vssa ccro_node_load
xload_r1_s4 n_r1_s4 vddo_tap vdda vssa ccro_node_load
xload_r2_s0 n_r2_s0 vddo_tap vdda vssa ccro_node_load
xload_r2_s1 n_r2_s1 vddo_tap vdda vssa ccro_node_load
xload_r2_s2 n_r2_s2 vddo_tap vdda vssa ccro_node_load
xload_r2_s3 n_r2_s3 vddo_tap vdda vssa ccro_node_load
xload_r2_s4 n_r2_s4 vddo_tap vdda vssa ccro_node_load
.ends ccro_loads
