.subckt wf_sampler vssa inp inn sump sumn vcmi gp1 gp2 gp3 gp4 gp5 gp6 gn1 gn2 gn3 gn4 gn5 gn6
+ pe1 pe2 pe3 pe4 pe5 pe6 i1 i2 i3 bi1 bi2 bi3 hg lg

* Units are 10 x 10 um, 150 fF, one instance each. MIM top (PLUS) faces the summing side, so its
* small plate parasitic is the one the OTA sees; the input side is called the input plate here.
* Each set has a w1 group (1 tap unit, 4 extras) and a w3 group (3 tap units, 12 extras) a side.
* Dump windows: w1 of sets 2 5 in I1, 1 4 in I2, 3 6 in I3; w3 of sets 3 4 in I1, 5 6 in I2, 1 2 in I3.
* Switch widths scale with the units they serve, so every branch has the same RC.

* SET 1 P SIDE
XM1pu1 u1_1p gp1 inp vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM1pu3 u3_1p gp1 inp vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM1pb1 b1_1p pe1 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM1px1 x1_1p pe1 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1pb3 b3_1p pe1 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM1px3 x3_1p pe1 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM1pd1 b1_1p i2 sump vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM1pe1 x1_1p i2 xs2p vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1pd3 b3_1p i3 sump vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM1pe3 x3_1p i3 xs3p vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC1pt1a b1_1p u1_1p cap_cmim w=10u l=10u
XC1px1a x1_1p u1_1p cap_cmim w=10u l=10u
XC1px1b x1_1p u1_1p cap_cmim w=10u l=10u
XC1px1c x1_1p u1_1p cap_cmim w=10u l=10u
XC1px1d x1_1p u1_1p cap_cmim w=10u l=10u
XC1pt3a b3_1p u3_1p cap_cmim w=10u l=10u
XC1pt3b b3_1p u3_1p cap_cmim w=10u l=10u
XC1pt3c b3_1p u3_1p cap_cmim w=10u l=10u
XC1px3a x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3b x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3c x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3d x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3e x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3f x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3g x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3h x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3i x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3j x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3k x3_1p u3_1p cap_cmim w=10u l=10u
XC1px3l x3_1p u3_1p cap_cmim w=10u l=10u

* SET 1 N SIDE
XM1nu1 u1_1n gn1 inn vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM1nu3 u3_1n gn1 inn vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM1nb1 b1_1n pe1 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM1nx1 x1_1n pe1 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1nb3 b3_1n pe1 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM1nx3 x3_1n pe1 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM1nd1 b1_1n i2 sumn vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM1ne1 x1_1n i2 xs2n vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1nd3 b3_1n i3 sumn vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM1ne3 x3_1n i3 xs3n vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC1nt1a b1_1n u1_1n cap_cmim w=10u l=10u
XC1nx1a x1_1n u1_1n cap_cmim w=10u l=10u
XC1nx1b x1_1n u1_1n cap_cmim w=10u l=10u
XC1nx1c x1_1n u1_1n cap_cmim w=10u l=10u
XC1nx1d x1_1n u1_1n cap_cmim w=10u l=10u
XC1nt3a b3_1n u3_1n cap_cmim w=10u l=10u
XC1nt3b b3_1n u3_1n cap_cmim w=10u l=10u
XC1nt3c b3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3a x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3b x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3c x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3d x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3e x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3f x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3g x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3h x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3i x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3j x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3k x3_1n u3_1n cap_cmim w=10u l=10u
XC1nx3l x3_1n u3_1n cap_cmim w=10u l=10u

* SET 2 P SIDE
XM2pu1 u1_2p gp2 inp vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM2pu3 u3_2p gp2 inp vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM2pb1 b1_2p pe2 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2px1 x1_2p pe2 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2pb3 b3_2p pe2 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM2px3 x3_2p pe2 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2pd1 b1_2p i1 sump vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2pe1 x1_2p i1 xs1p vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2pd3 b3_2p i3 sump vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM2pe3 x3_2p i3 xs3p vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC2pt1a b1_2p u1_2p cap_cmim w=10u l=10u
XC2px1a x1_2p u1_2p cap_cmim w=10u l=10u
XC2px1b x1_2p u1_2p cap_cmim w=10u l=10u
XC2px1c x1_2p u1_2p cap_cmim w=10u l=10u
XC2px1d x1_2p u1_2p cap_cmim w=10u l=10u
XC2pt3a b3_2p u3_2p cap_cmim w=10u l=10u
XC2pt3b b3_2p u3_2p cap_cmim w=10u l=10u
XC2pt3c b3_2p u3_2p cap_cmim w=10u l=10u
XC2px3a x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3b x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3c x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3d x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3e x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3f x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3g x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3h x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3i x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3j x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3k x3_2p u3_2p cap_cmim w=10u l=10u
XC2px3l x3_2p u3_2p cap_cmim w=10u l=10u

* SET 2 N SIDE
XM2nu1 u1_2n gn2 inn vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM2nu3 u3_2n gn2 inn vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM2nb1 b1_2n pe2 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2nx1 x1_2n pe2 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2nb3 b3_2n pe2 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM2nx3 x3_2n pe2 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2nd1 b1_2n i1 sumn vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2ne1 x1_2n i1 xs1n vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2nd3 b3_2n i3 sumn vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM2ne3 x3_2n i3 xs3n vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC2nt1a b1_2n u1_2n cap_cmim w=10u l=10u
XC2nx1a x1_2n u1_2n cap_cmim w=10u l=10u
XC2nx1b x1_2n u1_2n cap_cmim w=10u l=10u
XC2nx1c x1_2n u1_2n cap_cmim w=10u l=10u
XC2nx1d x1_2n u1_2n cap_cmim w=10u l=10u
XC2nt3a b3_2n u3_2n cap_cmim w=10u l=10u
XC2nt3b b3_2n u3_2n cap_cmim w=10u l=10u
XC2nt3c b3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3a x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3b x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3c x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3d x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3e x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3f x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3g x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3h x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3i x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3j x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3k x3_2n u3_2n cap_cmim w=10u l=10u
XC2nx3l x3_2n u3_2n cap_cmim w=10u l=10u

* SET 3 P SIDE
XM3pu1 u1_3p gp3 inp vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM3pu3 u3_3p gp3 inp vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM3pb1 b1_3p pe3 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3px1 x1_3p pe3 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3pb3 b3_3p pe3 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM3px3 x3_3p pe3 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM3pd1 b1_3p i3 sump vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3pe1 x1_3p i3 xs3p vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3pd3 b3_3p i1 sump vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM3pe3 x3_3p i1 xs1p vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC3pt1a b1_3p u1_3p cap_cmim w=10u l=10u
XC3px1a x1_3p u1_3p cap_cmim w=10u l=10u
XC3px1b x1_3p u1_3p cap_cmim w=10u l=10u
XC3px1c x1_3p u1_3p cap_cmim w=10u l=10u
XC3px1d x1_3p u1_3p cap_cmim w=10u l=10u
XC3pt3a b3_3p u3_3p cap_cmim w=10u l=10u
XC3pt3b b3_3p u3_3p cap_cmim w=10u l=10u
XC3pt3c b3_3p u3_3p cap_cmim w=10u l=10u
XC3px3a x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3b x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3c x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3d x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3e x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3f x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3g x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3h x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3i x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3j x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3k x3_3p u3_3p cap_cmim w=10u l=10u
XC3px3l x3_3p u3_3p cap_cmim w=10u l=10u

* SET 3 N SIDE
XM3nu1 u1_3n gn3 inn vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM3nu3 u3_3n gn3 inn vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM3nb1 b1_3n pe3 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3nx1 x1_3n pe3 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3nb3 b3_3n pe3 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM3nx3 x3_3n pe3 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM3nd1 b1_3n i3 sumn vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3ne1 x1_3n i3 xs3n vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3nd3 b3_3n i1 sumn vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM3ne3 x3_3n i1 xs1n vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC3nt1a b1_3n u1_3n cap_cmim w=10u l=10u
XC3nx1a x1_3n u1_3n cap_cmim w=10u l=10u
XC3nx1b x1_3n u1_3n cap_cmim w=10u l=10u
XC3nx1c x1_3n u1_3n cap_cmim w=10u l=10u
XC3nx1d x1_3n u1_3n cap_cmim w=10u l=10u
XC3nt3a b3_3n u3_3n cap_cmim w=10u l=10u
XC3nt3b b3_3n u3_3n cap_cmim w=10u l=10u
XC3nt3c b3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3a x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3b x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3c x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3d x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3e x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3f x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3g x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3h x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3i x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3j x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3k x3_3n u3_3n cap_cmim w=10u l=10u
XC3nx3l x3_3n u3_3n cap_cmim w=10u l=10u

* SET 4 P SIDE
XM4pu1 u1_4p gp4 inp vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM4pu3 u3_4p gp4 inp vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM4pb1 b1_4p pe4 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4px1 x1_4p pe4 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4pb3 b3_4p pe4 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM4px3 x3_4p pe4 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM4pd1 b1_4p i2 sump vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4pe1 x1_4p i2 xs2p vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4pd3 b3_4p i1 sump vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM4pe3 x3_4p i1 xs1p vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC4pt1a b1_4p u1_4p cap_cmim w=10u l=10u
XC4px1a x1_4p u1_4p cap_cmim w=10u l=10u
XC4px1b x1_4p u1_4p cap_cmim w=10u l=10u
XC4px1c x1_4p u1_4p cap_cmim w=10u l=10u
XC4px1d x1_4p u1_4p cap_cmim w=10u l=10u
XC4pt3a b3_4p u3_4p cap_cmim w=10u l=10u
XC4pt3b b3_4p u3_4p cap_cmim w=10u l=10u
XC4pt3c b3_4p u3_4p cap_cmim w=10u l=10u
XC4px3a x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3b x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3c x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3d x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3e x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3f x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3g x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3h x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3i x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3j x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3k x3_4p u3_4p cap_cmim w=10u l=10u
XC4px3l x3_4p u3_4p cap_cmim w=10u l=10u

* SET 4 N SIDE
XM4nu1 u1_4n gn4 inn vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM4nu3 u3_4n gn4 inn vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM4nb1 b1_4n pe4 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4nx1 x1_4n pe4 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4nb3 b3_4n pe4 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM4nx3 x3_4n pe4 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM4nd1 b1_4n i2 sumn vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4ne1 x1_4n i2 xs2n vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4nd3 b3_4n i1 sumn vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM4ne3 x3_4n i1 xs1n vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC4nt1a b1_4n u1_4n cap_cmim w=10u l=10u
XC4nx1a x1_4n u1_4n cap_cmim w=10u l=10u
XC4nx1b x1_4n u1_4n cap_cmim w=10u l=10u
XC4nx1c x1_4n u1_4n cap_cmim w=10u l=10u
XC4nx1d x1_4n u1_4n cap_cmim w=10u l=10u
XC4nt3a b3_4n u3_4n cap_cmim w=10u l=10u
XC4nt3b b3_4n u3_4n cap_cmim w=10u l=10u
XC4nt3c b3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3a x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3b x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3c x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3d x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3e x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3f x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3g x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3h x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3i x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3j x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3k x3_4n u3_4n cap_cmim w=10u l=10u
XC4nx3l x3_4n u3_4n cap_cmim w=10u l=10u

* SET 5 P SIDE
XM5pu1 u1_5p gp5 inp vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM5pu3 u3_5p gp5 inp vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM5pb1 b1_5p pe5 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5px1 x1_5p pe5 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM5pb3 b3_5p pe5 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5px3 x3_5p pe5 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM5pd1 b1_5p i1 sump vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5pe1 x1_5p i1 xs1p vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM5pd3 b3_5p i2 sump vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5pe3 x3_5p i2 xs2p vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC5pt1a b1_5p u1_5p cap_cmim w=10u l=10u
XC5px1a x1_5p u1_5p cap_cmim w=10u l=10u
XC5px1b x1_5p u1_5p cap_cmim w=10u l=10u
XC5px1c x1_5p u1_5p cap_cmim w=10u l=10u
XC5px1d x1_5p u1_5p cap_cmim w=10u l=10u
XC5pt3a b3_5p u3_5p cap_cmim w=10u l=10u
XC5pt3b b3_5p u3_5p cap_cmim w=10u l=10u
XC5pt3c b3_5p u3_5p cap_cmim w=10u l=10u
XC5px3a x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3b x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3c x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3d x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3e x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3f x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3g x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3h x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3i x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3j x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3k x3_5p u3_5p cap_cmim w=10u l=10u
XC5px3l x3_5p u3_5p cap_cmim w=10u l=10u

* SET 5 N SIDE
XM5nu1 u1_5n gn5 inn vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM5nu3 u3_5n gn5 inn vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM5nb1 b1_5n pe5 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5nx1 x1_5n pe5 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM5nb3 b3_5n pe5 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5nx3 x3_5n pe5 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM5nd1 b1_5n i1 sumn vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5ne1 x1_5n i1 xs1n vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM5nd3 b3_5n i2 sumn vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5ne3 x3_5n i2 xs2n vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC5nt1a b1_5n u1_5n cap_cmim w=10u l=10u
XC5nx1a x1_5n u1_5n cap_cmim w=10u l=10u
XC5nx1b x1_5n u1_5n cap_cmim w=10u l=10u
XC5nx1c x1_5n u1_5n cap_cmim w=10u l=10u
XC5nx1d x1_5n u1_5n cap_cmim w=10u l=10u
XC5nt3a b3_5n u3_5n cap_cmim w=10u l=10u
XC5nt3b b3_5n u3_5n cap_cmim w=10u l=10u
XC5nt3c b3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3a x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3b x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3c x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3d x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3e x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3f x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3g x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3h x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3i x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3j x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3k x3_5n u3_5n cap_cmim w=10u l=10u
XC5nx3l x3_5n u3_5n cap_cmim w=10u l=10u

* SET 6 P SIDE
XM6pu1 u1_6p gp6 inp vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM6pu3 u3_6p gp6 inp vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM6pb1 b1_6p pe6 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6px1 x1_6p pe6 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6pb3 b3_6p pe6 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6px3 x3_6p pe6 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM6pd1 b1_6p i3 sump vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6pe1 x1_6p i3 xs3p vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6pd3 b3_6p i2 sump vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6pe3 x3_6p i2 xs2p vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC6pt1a b1_6p u1_6p cap_cmim w=10u l=10u
XC6px1a x1_6p u1_6p cap_cmim w=10u l=10u
XC6px1b x1_6p u1_6p cap_cmim w=10u l=10u
XC6px1c x1_6p u1_6p cap_cmim w=10u l=10u
XC6px1d x1_6p u1_6p cap_cmim w=10u l=10u
XC6pt3a b3_6p u3_6p cap_cmim w=10u l=10u
XC6pt3b b3_6p u3_6p cap_cmim w=10u l=10u
XC6pt3c b3_6p u3_6p cap_cmim w=10u l=10u
XC6px3a x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3b x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3c x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3d x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3e x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3f x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3g x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3h x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3i x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3j x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3k x3_6p u3_6p cap_cmim w=10u l=10u
XC6px3l x3_6p u3_6p cap_cmim w=10u l=10u

* SET 6 N SIDE
XM6nu1 u1_6n gn6 inn vssa sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM6nu3 u3_6n gn6 inn vssa sg13_lv_nmos w=7.5u l=0.13u ad=2.55p as=2.55p pd=15.68u ps=15.68u
XM6nb1 b1_6n pe6 vcmi vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6nx1 x1_6n pe6 vcmi vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6nb3 b3_6n pe6 vcmi vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6nx3 x3_6n pe6 vcmi vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM6nd1 b1_6n i3 sumn vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6ne1 x1_6n i3 xs3n vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6nd3 b3_6n i2 sumn vssa sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6ne3 x3_6n i2 xs2n vssa sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
XC6nt1a b1_6n u1_6n cap_cmim w=10u l=10u
XC6nx1a x1_6n u1_6n cap_cmim w=10u l=10u
XC6nx1b x1_6n u1_6n cap_cmim w=10u l=10u
XC6nx1c x1_6n u1_6n cap_cmim w=10u l=10u
XC6nx1d x1_6n u1_6n cap_cmim w=10u l=10u
XC6nt3a b3_6n u3_6n cap_cmim w=10u l=10u
XC6nt3b b3_6n u3_6n cap_cmim w=10u l=10u
XC6nt3c b3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3a x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3b x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3c x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3d x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3e x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3f x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3g x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3h x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3i x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3j x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3k x3_6n u3_6n cap_cmim w=10u l=10u
XC6nx3l x3_6n u3_6n cap_cmim w=10u l=10u

* INPUT-PLATE SHORTS
* boosted, because the shorted plates sit at the input common mode
* two in series, one under each side, so the drawn P and N plates see the same wiring
XS1u1p u1_1p bi2 u1_1m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS1u1n u1_1n bi2 u1_1m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS1u3p u3_1p bi3 u3_1m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS1u3n u3_1n bi3 u3_1m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS2u1p u1_2p bi1 u1_2m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS2u1n u1_2n bi1 u1_2m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS2u3p u3_2p bi3 u3_2m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS2u3n u3_2n bi3 u3_2m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS3u1p u1_3p bi3 u1_3m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS3u1n u1_3n bi3 u1_3m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS3u3p u3_3p bi1 u3_3m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS3u3n u3_3n bi1 u3_3m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS4u1p u1_4p bi2 u1_4m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS4u1n u1_4n bi2 u1_4m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS4u3p u3_4p bi1 u3_4m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS4u3n u3_4n bi1 u3_4m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS5u1p u1_5p bi1 u1_5m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS5u1n u1_5n bi1 u1_5m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS5u3p u3_5p bi2 u3_5m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS5u3n u3_5n bi2 u3_5m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS6u1p u1_6p bi3 u1_6m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS6u1n u1_6n bi3 u1_6m vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XS6u3p u3_6p bi2 u3_6m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS6u3n u3_6n bi2 u3_6m vssa sg13_lv_nmos w=15u l=0.13u ad=5.1p as=5.1p pd=30.68u ps=30.68u

* GAIN STEERING
* 32 units of extras reach each shared node; hg and lg move only inside G, when no I switch is on
XH1p xs1p hg sump vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XL1p xs1p lg vcmi vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XH2p xs2p hg sump vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XL2p xs2p lg vcmi vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XH3p xs3p hg sump vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XL3p xs3p lg vcmi vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XH1n xs1n hg sumn vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XL1n xs1n lg vcmi vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XH2n xs2n hg sumn vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XL2n xs2n lg vcmi vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XH3n xs3n hg sumn vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XL3n xs3n lg vcmi vssa sg13_lv_nmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u

.ends
