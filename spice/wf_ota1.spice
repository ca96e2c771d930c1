.subckt wf_ota1 vdda vssa inp inn outp outn vcmo pbias pcas ncas nbias bga bia

* INPUT PAIR
* wide and short for gm/Id near 20 at 1.5 uA/um, wells on the tail node
XMt tail pbias vdda vdda sg13_lv_pmos w=116u l=0.3u ng=12 ad=39.44p as=39.44p pd=232.7u ps=232.7u
XMip foldn inp tail tail sg13_lv_pmos w=520u l=0.15u ng=52 ad=176.8p as=176.8p pd=1041u ps=1041u
XMin foldp inn tail tail sg13_lv_pmos w=520u l=0.15u ng=52 ad=176.8p as=176.8p pd=1041u ps=1041u

* FOLDING SINKS
* about a quarter on nbias and the rest on the CMFB node, so the output common mode sits within
* 15 mV of vcmo at every corner
XMsbp foldp nbias vssa vssa sg13_lv_nmos w=17u l=0.3u ng=2 ad=5.78p as=5.78p pd=34.68u ps=34.68u
XMscp foldp ctrlg vssa vssa sg13_lv_nmos w=51u l=0.3u ng=6 ad=17.34p as=17.34p pd=102.7u ps=102.7u
XMsbn foldn nbias vssa vssa sg13_lv_nmos w=17u l=0.3u ng=2 ad=5.78p as=5.78p pd=34.68u ps=34.68u
XMscn foldn ctrlg vssa vssa sg13_lv_nmos w=51u l=0.3u ng=6 ad=17.34p as=17.34p pd=102.7u ps=102.7u

* CASCODES
XMncp outp ncas foldp vssa sg13_lv_nmos w=104u l=0.15u ng=8 ad=35.36p as=35.36p pd=208.7u ps=208.7u
XMncn outn ncas foldn vssa sg13_lv_nmos w=104u l=0.15u ng=8 ad=35.36p as=35.36p pd=208.7u ps=208.7u
XMpcp outp pcas topp vdda sg13_lv_pmos w=124u l=0.15u ng=10 ad=42.16p as=42.16p pd=248.7u ps=248.7u
XMpcn outn pcas topn vdda sg13_lv_pmos w=124u l=0.15u ng=10 ad=42.16p as=42.16p pd=248.7u ps=248.7u

* TOP SOURCES
XMpp topp pbias vdda vdda sg13_lv_pmos w=65u l=0.3u ng=6 ad=22.1p as=22.1p pd=130.7u ps=130.7u
XMpn topn pbias vdda vdda sg13_lv_pmos w=65u l=0.3u ng=6 ad=22.1p as=22.1p pd=130.7u ps=130.7u

* SWITCHED-CAPACITOR CMFB
* reference caps charge to vcmo minus nbias in G and join the sense caps in I
* every switch is a boosted NMOS because the nodes sit between 0.4 and 0.75 V
XCsp outp ctrl cap_cmim w=10u l=10u
XCsn outn ctrl cap_cmim w=10u l=10u
XCrp rtp rbp cap_cmim w=10u l=10u
XCrn rtn rbn cap_cmim w=10u l=10u
XMg1p rtp bga vcmo vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg2p rbp bga nbias vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi1p rtp bia outp vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi2p rbp bia ctrl vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg1n rtn bga vcmo vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg2n rbn bga nbias vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi1n rtn bia outn vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi2n rbn bia ctrl vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRE LOADS
* separate gate net lets the loop bench open the CMFB loop here
Rctrl ctrl ctrlg 10
XWoutp outp vssa cparasitic c=10f
XWoutn outn vssa cparasitic c=10f
XWfoldp foldp vssa cparasitic c=10f
XWfoldn foldn vssa cparasitic c=10f
XWtail tail vssa cparasitic c=10f
XWctrl ctrl vssa cparasitic c=10f
.ends
