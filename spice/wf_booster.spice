.subckt wf_booster vddd vssd vboost vcm clk gate

* CLOCK INVERTER
XMPi clkb clk vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNi clkb clk vssd vssd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BOOST CAPACITOR
* 1.6 pF against up to 150 fF of boosted gates on one line
XCb top bot cap_cmim w=33u l=33u

* OFF PHASE: BOTTOM TO GROUND, TOP TO VBOOST
XMNb bot clkb vssd vssd sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* well on the top plate, which is always the highest node
XMPc top gate vboost top sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* ON PHASE: BOTTOM TO VCM, TOP TO GATE
XMNin bot gate vcm vssd sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMPp gate ctl top top sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* PASS GATE CONTROL
* pulled to the bottom plate, never to ground, so Vsg of XMPp stays at vboost
* twice XMPctl, so ctl still falls fast at the on edge
XMNx1 ctl clk bot vssd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNx2 ctl gate bot vssd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPx3 ctl gate top top sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* clk lifts ctl to vboost at the off edge, before clkb starts the pull-downs, so XMPp is off
* whenever XMPc conducts. Without it XMPx3 stays off at ss_cold (gate near 0.2 V, top dragged
* to 0.65 V) and vboost feeds the gate pull-down through XMPc and XMPp for the whole off phase.
* Off in the on phase, as vboost never exceeds vddd; well on vboost, ctl overshoots it by 60 mV at most
XMPctl ctl clk vboost vboost sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* GATE PULL-DOWN
* cascode at vddd keeps Vgd of the clocked device under 1.65 V with the gate at vcm + vboost
XMNoc gate vddd mid vssd sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMNo mid clkb vssd vssd sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* WIRE LOADS
XWtop top vssd cparasitic c=5f
XWbot bot vssd cparasitic c=5f
XWgate gate vssd cparasitic c=20f
.ends
