.subckt wf_bias vdda vssa vddd vssd vcm vcmi vboost vcmo pbias pcas ncas nbias

* CONSTANT-GM CORE
* about 5.7 uA a branch at tt in weak inversion; XMNk at eight times XMNd sets nVT ln 8 across XRc
* rsil rises about 3100 ppm/K, close to VT, so the unit current holds over temperature
XMPm ncore pbias vdda vdda sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNd ncore ncore vssa vssa sg13_lv_nmos w=20u l=0.5u ng=4 ad=6.8p as=6.8p pd=40.7u ps=40.7u
XMPd pbias pbias vdda vdda sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNk pbias ncore core vssa sg13_lv_nmos w=160u l=0.5u ng=32 ad=54.4p as=54.4p pd=320.7u ps=320.7u
XRc core vssa vssa rsil w=0.5u l=1000u

* UNIT DIODE
* mirrors of nbias keep the 1 um by 0.3 um unit of the OTA sinks and the flash
XMPu nbias pbias vdda vdda sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNu nbias nbias vssa vssa sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* START-UP
* XMPs is a 1 uA leaker that holds XMNs on until nbias rises; XMNs then pulls pbias down
XMPs kick vssa vdda vdda sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNo kick nbias vssa vssa sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNs pbias kick vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.34u ps=1.34u

* NMOS CASCODE GATE
* Vgs at cascode density plus 5 uA in XRn lifts the folding node about 0.2 V
XMPn ncas pbias vdda vdda sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRn ncas ncasd vssa rppd w=0.5u l=85u
XMNc ncasd ncasd vssa vssa sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* PMOS CASCODE GATE
* 0.3 V in XRp keeps the top sources out of triode
XMPc pcasd pcasd vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRp pcasd pcas vssa rppd w=0.5u l=115u
XMNp pcas nbias vssa vssa sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VCMO AND VCMI REFERENCES FROM VCM
* string of 12 equal rppd units: vcmo at 11/12 of vcm, the vcmi reference at 5/12
XRv1 vcm vcmo vssa rppd w=1u l=20u
XRv2 vcmo rv2 vssa rppd w=1u l=20u
XRv3 rv2 rv3 vssa rppd w=1u l=20u
XRv4 rv3 rv4 vssa rppd w=1u l=20u
XRv5 rv4 rv5 vssa rppd w=1u l=20u
XRv6 rv5 rv6 vssa rppd w=1u l=20u
XRv7 rv6 rv7 vssa rppd w=1u l=20u
XRv8 rv7 cmiref vssa rppd w=1u l=20u
XRv9 cmiref rv9 vssa rppd w=1u l=20u
XRv10 rv9 rv10 vssa rppd w=1u l=20u
XRv11 rv10 rv11 vssa rppd w=1u l=20u
XRv12 rv11 vssa vssa rppd w=1u l=20u
XCvo vcmo vssa cap_cmim w=20u l=20u

* VCMI BUFFER
* flipped voltage follower; XMNr replicates XMNf at the same density so vcmi sits at cmiref
XMPr fgate pbias vdda vdda sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNr fgate fgate cmiref vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCfg fgate vssa cap_cmim w=10u l=10u
XMPf fdrain pbias vdda vdda sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNf fdrain fgate vcmi vssa sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNs2 vcmi fdrain vssa vssa sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=17.68u ps=17.68u
* extra 10 uA lets vcmi source charge as well as sink it
XMPx vcmi pbias vdda vdda sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCcmi1 vcmi vssa cap_cmim w=40u l=40u
XCcmi2 vcmi vssa cap_cmim w=40u l=40u
XCcmi3 vcmi vssa cap_cmim w=40u l=40u

* VBOOST REGULATOR
* NMOS pair compares vcm with vboost tapped at 6/11 of the string; in dropout at 1.08 V the pass device is fully on
XMNt ltail nbias vssd vssd sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNa lmir lfb ltail vssd sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNb pgate vcm ltail vssd sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPa lmir lmir vddd vddd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPb pgate lmir vddd vddd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPpass vboost pgate vddd vddd sg13_lv_pmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.7u ps=40.7u
* Miller capacitor splits the poles of pgate and vboost
XCm vboost pgate cap_cmim w=25u l=25u
XRb1 vboost rb1 vssd rppd w=1u l=50u
XRb2 rb1 rb2 vssd rppd w=1u l=50u
XRb3 rb2 rb3 vssd rppd w=1u l=50u
XRb4 rb3 rb4 vssd rppd w=1u l=50u
XRb5 rb4 lfb vssd rppd w=1u l=50u
XRb6 lfb rb6 vssd rppd w=1u l=50u
XRb7 rb6 rb7 vssd rppd w=1u l=50u
XRb8 rb7 rb8 vssd rppd w=1u l=50u
XRb9 rb8 rb9 vssd rppd w=1u l=50u
XRb10 rb9 rb10 vssd rppd w=1u l=50u
XRb11 rb10 vssd vssd rppd w=1u l=50u
XCb1 vboost vssd cap_cmim w=52u l=52u
XCb2 vboost vssd cap_cmim w=52u l=52u
XCb3 vboost vssd cap_cmim w=52u l=52u
XCb4 vboost vssd cap_cmim w=52u l=52u

* WIRE LOADS
XWpb pbias vssa cparasitic c=20f
XWnb nbias vssa cparasitic c=20f
XWpc pcas vssa cparasitic c=20f
XWnc ncas vssa cparasitic c=20f
.ends
