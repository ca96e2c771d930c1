.subckt wf_ota2 vdda vssa inp inn outp outn vcmo pbias pcas ncas nbias bga bia

* INPUT PAIR
* wide and short for gm/Id near 19 at 1.1 uA/um, wells on the tail node
XMt tail pbias vdda vdda sg13_lv_pmos w=28u l=0.3u ng=4 ad=9.52p as=9.52p pd=56.68u ps=56.68u
XMip foldn inp tail tail sg13_lv_pmos w=65u l=0.15u ng=6 ad=22.1p as=22.1p pd=130.7u ps=130.7u
XMin foldp inn tail tail sg13_lv_pmos w=65u l=0.15u ng=6 ad=22.1p as=22.1p pd=130.7u ps=130.7u

* FOLDING SINKS
* about a fifth on nbias and the rest on the CMFB node, so the output common mode sits within
* 17 mV of vcmo at every corner in the running modulator
XMsbp foldp nbias vssa vssa sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMscp foldp ctrlg vssa vssa sg13_lv_nmos w=14.5u l=0.3u ng=2 ad=4.93p as=4.93p pd=29.68u ps=29.68u
XMsbn foldn nbias vssa vssa sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMscn foldn ctrlg vssa vssa sg13_lv_nmos w=14.5u l=0.3u ng=2 ad=4.93p as=4.93p pd=29.68u ps=29.68u

* CASCODES
XMncp outp ncas foldp vssa sg13_lv_nmos w=22u l=0.15u ng=2 ad=7.48p as=7.48p pd=44.68u ps=44.68u
XMncn outn ncas foldn vssa sg13_lv_nmos w=22u l=0.15u ng=2 ad=7.48p as=7.48p pd=44.68u ps=44.68u
XMpcp outp pcas topp vdda sg13_lv_pmos w=30u l=0.15u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u
XMpcn outn pcas topn vdda sg13_lv_pmos w=30u l=0.15u ng=3 ad=10.2p as=10.2p pd=60.68u ps=60.68u

* TOP SOURCES
* about an input device's current, so a full-scale step never cuts off a cascode
XMpp topp pbias vdda vdda sg13_lv_pmos w=15u l=0.3u ng=2 ad=5.1p as=5.1p pd=30.68u ps=30.68u
XMpn topn pbias vdda vdda sg13_lv_pmos w=15u l=0.3u ng=2 ad=5.1p as=5.1p pd=30.68u ps=30.68u

* SWITCHED-CAPACITOR CMFB
* reference caps charge to vcmo minus nbias in G and join the sense caps in I
* every switch is a boosted NMOS because the nodes sit between 0.4 and 0.75 V
XCsp outp ctrl cap_cmim w=7u l=7u
XCsn outn ctrl cap_cmim w=7u l=7u
XCrp rtp rbp cap_cmim w=7u l=7u
XCrn rtn rbn cap_cmim w=7u l=7u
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
XWoutp outp vssa cparasitic c=5f
XWoutn outn vssa cparasitic c=5f
XWfoldp foldp vssa cparasitic c=5f
XWfoldn foldn vssa cparasitic c=5f
XWtail tail vssa cparasitic c=5f
XWctrl ctrl vssa cparasitic c=5f
.ends
