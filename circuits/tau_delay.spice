* ----------------------------------------------------------------------------
* tau_delay.spice  counter B strobes, delayed from the A strobes
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stage
* A copy of ccro_stage with its coupling and reset devices held off, so each
* node carries the CCRO node's own drains and the next stage's gate. Keep
* the three sizes equal to ccro_stage whenever the CCRO is resized. The drawn
* CCRO puts about 11 fF of shielded wiring on each node, which slows the ring
* by a fifth, so each chain node carries a linear capacitor as well; it
* scales with the corner as the wiring does and sets tau near 0.40 T.
.subckt tau_delay_stage in out vdda vssa
xmain_p  out   in    vdda vdda sg13_lv_pmos w=4.4u  l=0.15u ng=2  $ CCRO main inverter
xmain_n  out   in    vssa vssa sg13_lv_nmos w=2.2u  l=0.15u ng=2  $ CCRO main inverter
xcoup_p  out   vdda  vdda vdda sg13_lv_pmos w=1.1u  l=0.15u       $ CCRO coupling drain, held off
xcoup_n  out   vssa  vssa vssa sg13_lv_nmos w=0.55u l=0.15u       $ CCRO coupling drain, held off
xrst_n   out   vssa  vssa vssa sg13_lv_nmos w=4u    l=0.13u ng=2  $ CCRO reset drain, held off
xwire    out   vssa  cap_cmim w=2.0u l=2.0u                      $ 6.3 fF: 0.404 to 0.407 T over typical and the slow corners; 11 fF gave 0.45 T
.ends tau_delay_stage

* ---------------------------------------------------------------- chain
* Three CCRO stages and an output inverter of twice the CCRO size, which
* drives five sampler clk or win inputs and their wire.
.subckt tau_delay_chain in out vdda vssa
xstage1  in     node1  vdda vssa tau_delay_stage
xstage2  node1  node2  vdda vssa tau_delay_stage
xstage3  node2  node3  vdda vssa tau_delay_stage
xout_p   out    node3  vdda vdda sg13_lv_pmos w=8.8u l=0.15u ng=4   $ 2x CCRO main inverter
xout_n   out    node3  vssa vssa sg13_lv_nmos w=4.4u l=0.15u ng=4   $ 2x CCRO main inverter
.ends tau_delay_chain

* ---------------------------------------------------------------- block
* Clock and window take identical chains. The window chain carries no
* dummy load: its lighter load offsets the slower edge that win_s arrives
* with, and the B window then opens and closes within 0.02 T of the B
* clock's own delay at every corner.
.subckt tau_delay clk_s win_s clk_p win_p clk_sb win_sb clk_pb win_pb vdda vssa
xclk_s  clk_s  clk_sb  vdda vssa tau_delay_chain
xwin_s  win_s  win_sb  vdda vssa tau_delay_chain
xclk_p  clk_p  clk_pb  vdda vssa tau_delay_chain
xwin_p  win_p  win_pb  vdda vssa tau_delay_chain
.ends tau_delay
