* ----------------------------------------------------------------------------
* sampler.spice  gated input stages and StrongARM latch
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- gated input
* Half of a tap input stage, a NAND gate with win. While win is low its
* output is parked high, the win nmos at the foot of the stack is off, and
* d only moves charge between its own devices and the parked sense net,
* never onto the CCRO node.
*
* xin_pw is always on. While the window is open it pulls against the stack,
* so the sense nets cross high enough for the latch's nmos input pair to be
* well on at ss and -40 C. A half gate with d high then holds sense a little
* above ground and draws a small current until win falls.
.subckt sampler_half_gate d win sense vdda vssa
xin_pd   sense   d       vdda    vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum, four halves on a node stay under 1.5 fF
xin_pw   sense   vssa    vdda    vdda sg13_lv_pmos w=0.15u l=0.45u  $ long, sets the crossing and the open-window current
xin_nd   sense   d       stack   vssa sg13_lv_nmos w=0.15u l=0.13u  $ minimum, four halves on a node stay under 1.5 fF
xin_nw   stack   win     vssa    vssa sg13_lv_nmos w=0.15u l=0.13u  $ short, so the falling net keeps its slope
.ends sampler_half_gate

* Both sense nets of a tap comparator are driven by two half gates, so they
* have the same drive and load and cross at the same level at either edge
* of the node. The own stage has both halves on one node.
.subckt sampler_gate d win sense vdda vssa
xhalf1   d       win     sense   vdda vssa sampler_half_gate
xhalf2   d       win     sense   vdda vssa sampler_half_gate
.ends sampler_gate

* ---------------------------------------------------------------- idle load
* The whole load of one bank half on a CCRO node while its window is closed:
* the two halves of its own stage and one half in each of two partner nets.
* The four halves are merged into one of each device, because all four sit
* alike with win low.
.subckt sampler_input d vdda vssa
xin_pd   parked  d       vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u
xin_pw   parked  vssa    vdda    vdda sg13_lv_pmos w=0.6u  l=0.45u
xin_nd   parked  d       stack   vssa sg13_lv_nmos w=0.6u  l=0.13u
xin_nw   stack   vssa    vssa    vssa sg13_lv_nmos w=0.6u  l=0.13u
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

* ---------------------------------------------------------------- latch
* q goes high when sense_b is above sense_a at the rising clk edge, and holds
* until the next one.
.subckt sampler_latch sense_a sense_b clk q vdda vssa

* strongarm
xsa_tail tail    clk     vssa    vssa sg13_lv_nmos w=3.0u  l=0.13u  $ wider loads clk and buys little
xsa_ina  drain_a sense_a tail    vssa sg13_lv_nmos w=1.0u  l=0.13u  $ 0.4u decided 3 ps apart at the two edges, 2.0u 5 ps at slow_cold
xsa_inb  drain_b sense_b tail    vssa sg13_lv_nmos w=1.0u  l=0.13u  $ matches xsa_ina
xsa_lna  out_a   out_b   drain_a vssa sg13_lv_nmos w=0.9u  l=0.13u  $ regenerates, little load on the outputs
xsa_lnb  out_b   out_a   drain_b vssa sg13_lv_nmos w=0.9u  l=0.13u  $ matches xsa_lna
xsa_lpa  out_a   out_b   vdda    vdda sg13_lv_pmos w=0.4u  l=0.13u  $ restores the losing output, light enough not to slow the fall
xsa_lpb  out_b   out_a   vdda    vdda sg13_lv_pmos w=0.4u  l=0.13u  $ matches xsa_lpa

* precharge
xsa_roa  out_a   clk     vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u  $ resets within the low phase
xsa_rob  out_b   clk     vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u  $ resets within the low phase
xsa_rda  drain_a clk     vdda    vdda sg13_lv_pmos w=0.15u l=0.13u  $ clears the last decision from the drains
xsa_rdb  drain_b clk     vdda    vdda sg13_lv_pmos w=0.15u l=0.13u  $ clears the last decision from the drains

* output latch
* Each output drives one inverter and one pull-up pmos. The precharge sets
* the inverters alike every cycle, and a decision that moves q finds the
* falling output's pmos with its drain low in either direction, so rising
* and falling decisions see the same load. A load that differed between
* them would move one decision against the other by a fraction of a ps.
xsr_ia_p lower_q  out_a    vdda  vdda sg13_lv_pmos w=1.0u  l=0.13u  $ switches early as out_a starts to fall
xsr_ia_n lower_q  out_a    vssa  vssa sg13_lv_nmos w=0.15u l=0.13u  $ minimum, only resets lower_q
xsr_ib_p lower_qb out_b    vdda  vdda sg13_lv_pmos w=1.0u  l=0.13u  $ matches xsr_ia_p
xsr_ib_n lower_qb out_b    vssa  vssa sg13_lv_nmos w=0.15u l=0.13u  $ matches xsr_ia_n
xsr_qn   q        lower_q  vssa  vssa sg13_lv_nmos w=0.72u l=0.13u  $ pulls q down past the keeper
xsr_qbn  qb       lower_qb vssa  vssa sg13_lv_nmos w=0.72u l=0.13u  $ matches xsr_qn
xsr_qp   q        out_b    vdda  vdda sg13_lv_pmos w=0.9u  l=0.13u  $ raises q straight from out_b, one stage
xsr_qbp  qb       out_a    vdda  vdda sg13_lv_pmos w=0.9u  l=0.13u  $ matches xsr_qp

* keeper, holds q while both outputs are precharged
xkp_q    q        qb       vdda  vdda sg13_lv_pmos w=0.15u l=0.13u  $ minimum, so the pull devices win at once
xkn_q    q        qb       vssa  vssa sg13_lv_nmos w=0.15u l=0.13u
xkp_qb   qb       q        vdda  vdda sg13_lv_pmos w=0.15u l=0.13u
xkn_qb   qb       q        vssa  vssa sg13_lv_nmos w=0.15u l=0.13u
.ends sampler_latch

* ---------------------------------------------------------------- sampler
* Single-ended sampler for the counter bits, whose edges come long before
* the strobe. The complementary copy is also a NAND gate with win, so
* while win is low both latch inputs are parked high.
.subckt sampler d win clk q vdda vssa
xgate    d       win     sense_a vdda vssa sampler_gate

* complementary copy
* The nmos input pair is nearly off below 0.6 V, so sense_b is made to rise
* early (strong pmos, weak stack) and the crossing stays well above mid-rail.
xcp_p    sense_b sense_a vdda    vdda sg13_lv_pmos w=2.0u  l=0.13u  $ fast rise, switches high on sense_a
xcp_pw   sense_b win     vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u  $ only parks sense_b
xcp_nw   sense_b win     cstack  vssa sg13_lv_nmos w=0.6u  l=0.13u  $ weak stack keeps the glitch small when win opens
xcp_n    cstack  sense_a vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u  $ weak stack keeps the glitch small when win opens

xlatch   sense_a sense_b clk     q       vdda vssa sampler_latch
.ends sampler

* ---------------------------------------------------------------- strobe load
* The gates that tap units and counter samplers put on win and clk, for
* benches that stand part of a bank half in with one instance. The widths
* follow the half gates, the complementary copy and sampler_latch. Only the
* counter samplers' xcp_pw puts a pmos on win. A minimum device stands in
* for a group that the parameters leave empty.
.subckt sampler_strobe_load win clk vdda vssa taps=1 counters=0
xwin_p   vdda    win     vdda    vdda sg13_lv_pmos w={max(counters*0.3u, 0.15u)}              l=0.13u
xwin_n   vssa    win     vssa    vssa sg13_lv_nmos w={max(taps*0.6u + counters*0.9u, 0.15u)} l=0.13u
xclk_n   vssa    clk     vssa    vssa sg13_lv_nmos w={(taps + counters)*3.0u}                 l=0.13u
xclk_p   vdda    clk     vdda    vdda sg13_lv_pmos w={(taps + counters)*1.5u}                 l=0.13u
.ends sampler_strobe_load
