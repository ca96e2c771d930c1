.subckt wf_bootstrap vddd vssd vboost clk vin gate

* CLOCK INVERTER
XMPi clkb clk vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNi clkb clk vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BOOST CAPACITOR
* 0.27 pF, eleven times the 25 fF of switch gates it lifts
XCb top bot cap_cmim w=13.5u l=13.5u

* OFF PHASE: BOTTOM TO GROUND, TOP TO VBOOST
XMNb bot clkb vssd vssd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* well on the top plate, which is always the highest node
XMPc top gate vboost top sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ON PHASE: BOTTOM TO VIN, TOP TO GATE
* vin sees only the series of Cb and the gate load
XMNin bot gate vin vssd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPp gate ctl top top sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* PASS GATE CONTROL
* pulled to the bottom plate, never to ground, so Vsg of XMPp stays at vboost
* twice XMPctl, so ctl still falls fast at the on edge
XMNx1 ctl clk bot vssd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNx2 ctl gate bot vssd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPx3 ctl gate top top sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* clk lifts ctl to vboost at the off edge, before clkb starts the pull-downs, so XMPp is off
* whenever XMPc conducts. Without it XMPx3 stays off at ss_cold (gate near 0.2 V, top dragged
* to 0.65 V) and vboost feeds the gate pull-down through XMPc and XMPp for the whole off phase.
* Off in the on phase, as vboost never exceeds vddd; well on vboost, ctl overshoots it by 60 mV at most
XMPctl ctl clk vboost vboost sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* GATE PULL-DOWN
* cascode at vddd keeps Vgd of the clocked device under 1.65 V with the gate at vin + vboost
XMNoc gate vddd mid vssd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNo mid clkb vssd vssd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WIRE LOADS
XWtop top vssd cparasitic c=3f
XWbot bot vssd cparasitic c=3f
.ends
