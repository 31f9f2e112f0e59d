* ----------------------------------------------------------------------------
* sampler.spice  gated StrongARM sampling flip-flop
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- gated input
* The input stage is a NAND gate with win, so while win is low its output is
* parked high and d only moves gates whose drains sit at a rail. The win
* device sits next to the output so that stack stays at vssa while win is
* low and d moves no charge onto the sense node.
.subckt sampler_gate d win sense vdda vssa
xin_pd   sense   d       vdda    vdda sg13_lv_pmos w=0.45u l=0.13u  $ d gate under 1.5 fF, sets the rise
xin_pw   sense   win     vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u  $ only parks sense
xin_nw   sense   win     stack   vssa sg13_lv_nmos w=1.2u  l=0.13u  $ wide, so xin_nd alone sets the fall
xin_nd   stack   d       vssa    vssa sg13_lv_nmos w=0.25u l=0.13u  $ d gate under 1.5 fF, balances xin_pd
.ends sampler_gate

* ---------------------------------------------------------------- idle load
* The whole load of one sampler on its CCRO node while the window is closed.
.subckt sampler_input d vdda vssa
xgate    d       vssa    parked  vdda vssa sampler_gate
.ends sampler_input

* ---------------------------------------------------------------- decision level
* One finger of each CCRO main device, same widths and lengths, with its
* input tied to its output, so v(vref) is the main inverter's switching
* threshold at every corner. Tap crossings and sampler decisions are timed
* at this level.
.subckt sampler_reference vref vdda vssa
xref_p   vref    vref    vdda    vdda sg13_lv_pmos w=2.2u  l=0.15u  $ one finger of the CCRO main pmos
xref_n   vref    vref    vssa    vssa sg13_lv_nmos w=1.1u  l=0.15u  $ one finger of the CCRO main nmos
.ends sampler_reference

* ---------------------------------------------------------------- sampler
* The complementary copy is also a NAND gate with win, so while win is low
* both StrongARM inputs are parked high. Parking both inputs high also means
* that the closing window never pushes an undecided StrongARM either way,
* because it regenerates from its own imbalance with both input devices
* fully on.
.subckt sampler d win clk q vdda vssa
xgate    d       win     sense_p vdda vssa sampler_gate

* ---------------------------------------------------------------- complementary copy
* The nmos input pair is nearly off below 0.6 V, so sense_n is made to rise
* early (strong pmos, weak stack) and the crossing stays well above mid-rail.
xcp_p    sense_n sense_p vdda    vdda sg13_lv_pmos w=2.0u  l=0.13u  $ fast rise, switches high on sense_p
xcp_pw   sense_n win     vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u  $ only parks sense_n
xcp_nw   sense_n win     cstack  vssa sg13_lv_nmos w=0.6u  l=0.13u  $ weak stack keeps the glitch small when win opens
xcp_n    cstack  sense_p vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u  $ weak stack keeps the glitch small when win opens

* ---------------------------------------------------------------- strongarm
xsa_tail tail    clk     vssa    vssa sg13_lv_nmos w=2.0u  l=0.13u  $ 3u gave the same decision, more clk load
xsa_inp  drain_p sense_p tail    vssa sg13_lv_nmos w=0.8u  l=0.13u  $ limited by the drive of the gated input
xsa_inn  drain_n sense_n tail    vssa sg13_lv_nmos w=0.8u  l=0.13u  $ matches xsa_inp
xsa_lnp  out_p   out_n   drain_p vssa sg13_lv_nmos w=1.0u  l=0.13u  $ wider only adds load on the outputs
xsa_lnn  out_n   out_p   drain_n vssa sg13_lv_nmos w=1.0u  l=0.13u  $ matches xsa_lnp
xsa_lpp  out_p   out_n   vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u  $ restores the losing output
xsa_lpn  out_n   out_p   vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u  $ matches xsa_lpp

* precharge
xsa_rop  out_p   clk     vdda    vdda sg13_lv_pmos w=0.4u  l=0.13u  $ resets within the low phase
xsa_ron  out_n   clk     vdda    vdda sg13_lv_pmos w=0.4u  l=0.13u  $ resets within the low phase
xsa_rdp  drain_p clk     vdda    vdda sg13_lv_pmos w=0.2u  l=0.13u  $ clears the last decision from the drains
xsa_rdn  drain_n clk     vdda    vdda sg13_lv_pmos w=0.2u  l=0.13u  $ clears the last decision from the drains

* ---------------------------------------------------------------- sr latch
* out_p falls for a low d and out_n for a high d. Both gates are sized alike
* because unequal loads on out_p and out_n shift the decision instant.
xla_p1   q       out_n   vdda    vdda sg13_lv_pmos w=1.0u  l=0.13u  $ rise of q into 2 fF of logic input
xla_p2   q       qb      vdda    vdda sg13_lv_pmos w=1.0u  l=0.13u  $ holds q high
xla_n1   q       out_n   la_q    vssa sg13_lv_nmos w=0.6u  l=0.13u  $ 2-stack, weaker than xla_p1
xla_n2   la_q    qb      vssa    vssa sg13_lv_nmos w=0.6u  l=0.13u  $ 2-stack, weaker than xla_p1
xla_p3   qb      out_p   vdda    vdda sg13_lv_pmos w=1.0u  l=0.13u  $ mirrors xla_p1
xla_p4   qb      q       vdda    vdda sg13_lv_pmos w=1.0u  l=0.13u  $ mirrors xla_p2
xla_n3   qb      out_p   la_qb   vssa sg13_lv_nmos w=0.6u  l=0.13u  $ mirrors xla_n1
xla_n4   la_qb   q       vssa    vssa sg13_lv_nmos w=0.6u  l=0.13u  $ mirrors xla_n2
.ends sampler

* ---------------------------------------------------------------- strobe load
* The gates that count samplers put on win and clk, for benches that stand
* the rest of a bank half in with one instance.
.subckt sampler_strobe_load win clk vdda vssa count=1
xwin_p   vdda    win     vdda    vdda sg13_lv_pmos w={count*0.6u}  l=0.13u
xwin_n   vssa    win     vssa    vssa sg13_lv_nmos w={count*1.8u}  l=0.13u
xclk_n   vssa    clk     vssa    vssa sg13_lv_nmos w={count*2u}    l=0.13u
xclk_p   vdda    clk     vdda    vdda sg13_lv_pmos w={count*1.2u}  l=0.13u
.ends sampler_strobe_load
