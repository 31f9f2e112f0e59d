* ----------------------------------------------------------------------------
* tau_delay.spice  counter B strobes, delayed from the A strobes
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stage
* The CCRO main inverter with the drains of a coupling inverter held off, so
* the stage scales with the ring over corners.
.subckt tau_delay_stage in out vdda vssa
xmain_p  out   in    vdda vdda sg13_lv_pmos w=3.2u l=0.13u        $ CCRO main inverter
xmain_n  out   in    vssa vssa sg13_lv_nmos w=1.6u l=0.13u        $ CCRO main inverter
xcoup_p  out   vdda  vdda vdda sg13_lv_pmos w=0.8u l=0.13u        $ coupling drain, held off
xcoup_n  out   vssa  vssa vssa sg13_lv_nmos w=0.4u l=0.13u        $ coupling drain, held off
.ends tau_delay_stage

* ---------------------------------------------------------------- chain
* Three CCRO stages and an output stage sized for five sampler clk inputs.
* The first node also carries the rest of a CCRO node's device load (the
* coupling gate of the next ring and a reset drain). Leaving it off the other
* two nodes centres the chain on 0.40 T.
.subckt tau_delay_chain in out vdda vssa
xstage1  in     node1  vdda vssa tau_delay_stage
xload_p  spare  node1  vdda vdda sg13_lv_pmos w=0.8u l=0.13u        $ coupling gate of the next ring
xload_n  spare  node1  vssa vssa sg13_lv_nmos w=0.4u l=0.13u        $ coupling gate of the next ring
xrst_n   node1  vssa   vssa vssa sg13_lv_nmos w=0.5u l=0.13u        $ reset drain, held off
xstage2  node1  node2  vdda vssa tau_delay_stage
xstage3  node2  node3  vdda vssa tau_delay_stage

xout_p   out    node3  vdda vdda sg13_lv_pmos w=6.4u l=0.13u ng=2   $ 2x CCRO inverter, about 40 fF of sampler clk and wire
xout_n   out    node3  vssa vssa sg13_lv_nmos w=3.2u l=0.13u ng=2   $ 2x CCRO inverter, about 40 fF of sampler clk and wire
.ends tau_delay_chain

* ---------------------------------------------------------------- window dummy
* A sampler clk input takes 6.8 fF and a win input 1.5 fF. This dummy adds
* the difference for five samplers (about 26 fF) to each B window, so both
* chains drive the same load and keep the same delay.
.subckt tau_delay_dummy node vdda vssa
xdummy_n vssa  node  vssa vssa sg13_lv_nmos w=10u  l=0.13u        $ 17 fF of gate
xdummy_p vdda  node  vdda vdda sg13_lv_pmos w=6u   l=0.13u        $ 9 fF of gate, flattens the total over the swing
.ends tau_delay_dummy

* ---------------------------------------------------------------- block
* Clock and window take identical chains, so the B window stays centred on
* the B clock edge.
.subckt tau_delay clk_s win_s clk_p win_p clk_sb win_sb clk_pb win_pb vdda vssa
xclk_s    clk_s   clk_sb  vdda vssa tau_delay_chain
xwin_s    win_s   win_sb  vdda vssa tau_delay_chain
xdummy_s  win_sb  vdda vssa tau_delay_dummy
xclk_p    clk_p   clk_pb  vdda vssa tau_delay_chain
xwin_p    win_p   win_pb  vdda vssa tau_delay_chain
xdummy_p  win_pb  vdda vssa tau_delay_dummy
.ends tau_delay
