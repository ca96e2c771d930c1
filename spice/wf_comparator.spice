.subckt wf_comparator vdda vssa vddd vssd inp inn rp1 rp2 rp3 rn1 rn2 rn3 vcm nbias ga bga bia lat d

* The trip point is where 8*(inp - inn) + sum(rpk - rnk) = 0 on the floating plates xp and xn.
* MIM top (PLUS) faces the floating plate, so its only load is the preamp gate.

* AUTO-ZERO GATE
* Low while ga and bga are both high, so the plates close on their drains only after the bottom
* plates are back at vcm and open before the bottom plates leave it.
XMaP1 azg ga vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMaP2 azg bga vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMaN1 azg ga an1 vssd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMaN2 an1 bga vssd vssd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* REFERENCE SELECT GATES
* on while ga and bga are both low, so the selects open after the decision; a select that opens
* with the lat edge kicks the plates while the latch resolves
XMoP1 on1 ga vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoP2 seln bga on1 vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoN1 seln ga vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMoN2 seln bga vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsgP selp seln vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsgN selp seln vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LATCH CLOCK
* lat OR a delayed lat: rises with lat, falls about 0.2 ns later. The StrongARM reset then kicks
* pon and pop by the last decision only after the auto-zero switches have opened.
XMd1P ld1 lat vddd vddd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd1N ld1 lat vssd vssd sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd2P ld2 ld1 vddd vddd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd2N ld2 ld1 vssd vssd sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMlo1 lo1 lat vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlo2 latn ld2 lo1 vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlo3 latn lat vssd vssd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlo4 latn ld2 vssd vssd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlkP lk latn vddd vddd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMlkN lk latn vssd vssd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* INPUT CAPACITORS, 8 UNITS A SIDE
* 3 x 3 um units keep the plates near 0.2 pF, so the auto-zero loop settles in G
* narrow input switches halve the signal-dependent charge they inject as bia falls
XMtp inp bia tp vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMtn inn bia tn vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcp tp bga vcm vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcn tn bga vcm vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCp1 xp tp cap_cmim w=3u l=3u
XCp2 xp tp cap_cmim w=3u l=3u
XCp3 xp tp cap_cmim w=3u l=3u
XCp4 xp tp cap_cmim w=3u l=3u
XCp5 xp tp cap_cmim w=3u l=3u
XCp6 xp tp cap_cmim w=3u l=3u
XCp7 xp tp cap_cmim w=3u l=3u
XCp8 xp tp cap_cmim w=3u l=3u
XCn1 xn tn cap_cmim w=3u l=3u
XCn2 xn tn cap_cmim w=3u l=3u
XCn3 xn tn cap_cmim w=3u l=3u
XCn4 xn tn cap_cmim w=3u l=3u
XCn5 xn tn cap_cmim w=3u l=3u
XCn6 xn tn cap_cmim w=3u l=3u
XCn7 xn tn cap_cmim w=3u l=3u
XCn8 xn tn cap_cmim w=3u l=3u

* REFERENCE CAPACITORS, 1 UNIT EACH
* A select passes vrefp or vrefn (vcm also works), so it is a plain NMOS beside a plain PMOS.
XMsp1n rp1 seln sp1 vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsp1p rp1 selp sp1 vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsp1c sp1 bga vcm vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCsp1 xp sp1 cap_cmim w=3u l=3u
XMsp2n rp2 seln sp2 vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsp2p rp2 selp sp2 vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsp2c sp2 bga vcm vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCsp2 xp sp2 cap_cmim w=3u l=3u
XMsp3n rp3 seln sp3 vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsp3p rp3 selp sp3 vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsp3c sp3 bga vcm vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCsp3 xp sp3 cap_cmim w=3u l=3u
XMsn1n rn1 seln sn1 vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsn1p rn1 selp sn1 vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsn1c sn1 bga vcm vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCsn1 xn sn1 cap_cmim w=3u l=3u
XMsn2n rn2 seln sn2 vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsn2p rn2 selp sn2 vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsn2c sn2 bga vcm vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCsn2 xn sn2 cap_cmim w=3u l=3u
XMsn3n rn3 seln sn3 vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsn3p rn3 selp sn3 vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsn3c sn3 bga vcm vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCsn3 xn sn3 cap_cmim w=3u l=3u

* AUTO-ZERO
* In G each input device is diode-connected, so its plate settles to its own drain level. The pair
* then sits with Vds = Vgs at every corner and bias current, and the plates store the pair and
* load offset divided by one plus the preamp gain.
XMzp xp azg pon vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMzn xn azg pop vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PREAMP
* 55 kOhm loads drop about 0.45 V at tt for a gain near 8 over the latch offset; the auto-zero
* keeps Vds = Vgs, so the drop only has to leave the tail in saturation at ss_cold
XM1 pon xp tail vssa sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2 pop xn tail vssa sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRlp vdda pon vssa rppd w=0.5u l=106u
XRln vdda pop vssa rppd w=0.5u l=106u
* three mirror units of the wf_bias diode, 5 uA each at tt; gm sets the auto-zero time constant
XMt1 tail nbias vssa vssa sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMt2 tail nbias vssa vssa sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMt3 tail nbias vssa vssa sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STRONGARM LATCH
* cross-coupled pairs at 0.4 um2 hold their share of the offset near the input pair's
XMl1 a1 pop lt vssd sg13_lv_nmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl2 a2 pon lt vssd sg13_lv_nmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMlt lt lk vssd vssd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMx1 o1 o2 a1 vssd sg13_lv_nmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMx2 o2 o1 a2 vssd sg13_lv_nmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMy1 o1 o2 vddd vddd sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMy2 o2 o1 vddd vddd sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMq1 o1 lk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMq2 o2 lk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMq3 a1 lk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMq4 a2 lk vddd vddd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* EQUAL BUFFERS
* o1 and o2 each see one identical inverter, so the held state loads neither side of the latch.
XMb1p s o1 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb1n s o1 vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMb2p r o2 vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb2n r o2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR HOLD THROUGH I
* s high clears qb and sets q; s and r both low while lat is low, so q keeps the last decision
XMs1p q1 r vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs2p q qb q1 vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs1n q r vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs2n q qb vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr1p qb1 s vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMr2p qb q qb1 vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMr1n qb s vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr2n qb q vssd vssd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT BUFFER
* sized for 20 fF of DAC gates
XMdP d qb vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdN d qb vssd vssd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRE LOADS
XWxp xp vssa cparasitic c=2f
XWxn xn vssa cparasitic c=2f
XWpop pop vssa cparasitic c=3f
XWpon pon vssa cparasitic c=3f
.ends
