.subckt wf_ota1 vdda vssa inp inn outp outn vcmo pbias pcas ncas nbias bga bia

* INPUT PAIR
* 0.57 uA/um for gm/Id near 22 at tt; the tail carries two thirds of its old share
* so the top sources can match the input devices at 1.45 mW at tt
XMt tail pbias vdda vdda sg13_lv_pmos w=116u l=0.3u ng=12 ad=39.44p as=39.44p pd=232.7u ps=232.7u
XMip foldn inp tail tail sg13_lv_pmos w=520u l=0.15u ng=52 ad=176.8p as=176.8p pd=1041u ps=1041u
XMin foldp inn tail tail sg13_lv_pmos w=520u l=0.15u ng=52 ad=176.8p as=176.8p pd=1041u ps=1041u

* FOLDING SINKS
* a tenth of the current on nbias and the rest on the CMFB node; the wide and the 1 um unit
* devices mirror differently at each corner, and the large CMFB share keeps that offset small
* 63 um puts the CMFB node at nbias at tt, so the output common mode spreads evenly about vcmo
XMsbp foldp nbias vssa vssa sg13_lv_nmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMscp foldp ctrlg vssa vssa sg13_lv_nmos w=63u l=0.3u ng=7 ad=21.42p as=21.42p pd=126.7u ps=126.7u
XMsbn foldn nbias vssa vssa sg13_lv_nmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMscn foldn ctrlg vssa vssa sg13_lv_nmos w=63u l=0.3u ng=7 ad=21.42p as=21.42p pd=126.7u ps=126.7u

* CASCODES
* widened with their current to keep the density of the ncas and pcas diodes
XMncp outp ncas foldp vssa sg13_lv_nmos w=104u l=0.15u ng=8 ad=35.36p as=35.36p pd=208.7u ps=208.7u
XMncn outn ncas foldn vssa sg13_lv_nmos w=104u l=0.15u ng=8 ad=35.36p as=35.36p pd=208.7u ps=208.7u
XMpcp outp pcas topp vdda sg13_lv_pmos w=124u l=0.15u ng=10 ad=42.16p as=42.16p pd=248.7u ps=248.7u
XMpcn outn pcas topn vdda sg13_lv_pmos w=124u l=0.15u ng=10 ad=42.16p as=42.16p pd=248.7u ps=248.7u

* TOP SOURCES
* 1.03 to 1.05 times an input device's current, so a full-scale step never cuts off a cascode
XMpp topp pbias vdda vdda sg13_lv_pmos w=65u l=0.3u ng=6 ad=22.1p as=22.1p pd=130.7u ps=130.7u
XMpn topn pbias vdda vdda sg13_lv_pmos w=65u l=0.3u ng=6 ad=22.1p as=22.1p pd=130.7u ps=130.7u

* SWITCHED-CAPACITOR CMFB
* reference caps charge to vcmo minus nbias in G and join the sense caps in I
* sense caps at 10 um keep the output load small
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
