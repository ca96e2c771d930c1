.subckt wf_phasedrv vddd vssd in nov late ck out oute

* Tie nov to in for break-before-make (the line opens at once and closes about 0.3 ns late), or
* to vddd for a plain buffer. With late high, oute falls on the rising edge of ck instead of with
* in, so every Pe line is cut from the one buffered master edge. out is a small copy of the
* window for the bootstrap clocks, which must open only after Pe.

* NON-OVERLAP DELAY
* two long-channel inverters, about 0.15 ns each
XMd1p d1 nov vddd vddd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd1n d1 nov vssd vssd sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMd2p d2 d1 vddd vddd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd2n d2 d1 vssd vssd sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* GATE OF IN AND DELAYED NOV
XMap nb in vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbp nb d2 vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMan nb in nm vssd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbn nm d2 vssd vssd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* BOOTSTRAP CLOCK
XMop out nb vddd vddd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMon out nb vssd vssd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PE CUT
* x = not(late and ck or nb); the series pair late, ck sets the edge
XMxp1 x nb xm vddd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMxp2 xm late vddd vddd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMxp3 xm ck vddd vddd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMxn1 x nb vssd vssd sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMxn2 x late xn vssd sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMxn3 xn ck vssd vssd sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* LINE BUFFER
* taper of two for up to 0.2 pF of switch gates
XMe1p e1 x vddd vddd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMe1n e1 x vssd vssd sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMe2p oute e1 vddd vddd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMe2n oute e1 vssd vssd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* WIRE LOADS
XWx x vssd cparasitic c=2f
.ends
