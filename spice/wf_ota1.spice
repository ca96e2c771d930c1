.subckt wf_ota1 vdda vssa inp inn outp outn vcmo pbias pcas ncas nbias bga bia

* INPUT PAIR
* wide and short for gm/Id near 20 at 1.5 uA/um, wells on the tail node
XMt tail pbias vdda vdda sg13_lv_pmos w=150u l=0.3u ng=15 ad=51p as=51p pd=300.7u ps=300.7u
XMip foldn inp tail tail sg13_lv_pmos w=260u l=0.15u ng=26 ad=88.4p as=88.4p pd=520.7u ps=520.7u
XMin foldp inn tail tail sg13_lv_pmos w=260u l=0.15u ng=26 ad=88.4p as=88.4p pd=520.7u ps=520.7u

* FOLDING SINKS
* about a quarter on nbias and the rest on the CMFB node, so the output common mode sits within
* 15 mV of vcmo at every corner
XMsbp foldp nbias vssa vssa sg13_lv_nmos w=14u l=0.3u ng=2 ad=4.76p as=4.76p pd=28.68u ps=28.68u
XMscp foldp ctrlg vssa vssa sg13_lv_nmos w=43u l=0.3u ng=4 ad=14.62p as=14.62p pd=86.68u ps=86.68u
XMsbn foldn nbias vssa vssa sg13_lv_nmos w=14u l=0.3u ng=2 ad=4.76p as=4.76p pd=28.68u ps=28.68u
XMscn foldn ctrlg vssa vssa sg13_lv_nmos w=43u l=0.3u ng=4 ad=14.62p as=14.62p pd=86.68u ps=86.68u

* CASCODES
XMncp outp ncas foldp vssa sg13_lv_nmos w=40u l=0.15u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMncn outn ncas foldn vssa sg13_lv_nmos w=40u l=0.15u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMpcp outp pcas topp vdda sg13_lv_pmos w=54u l=0.15u ng=5 ad=18.36p as=18.36p pd=108.7u ps=108.7u
XMpcn outn pcas topn vdda sg13_lv_pmos w=54u l=0.15u ng=5 ad=18.36p as=18.36p pd=108.7u ps=108.7u

* TOP SOURCES
XMpp topp pbias vdda vdda sg13_lv_pmos w=28u l=0.3u ng=3 ad=9.52p as=9.52p pd=56.68u ps=56.68u
XMpn topn pbias vdda vdda sg13_lv_pmos w=28u l=0.3u ng=3 ad=9.52p as=9.52p pd=56.68u ps=56.68u

* SWITCHED-CAPACITOR CMFB
* reference caps charge to vcmo minus nbias in G and join the sense caps in I
* every switch is a boosted NMOS because the nodes sit between 0.4 and 0.75 V
XCsp outp ctrl cap_cmim w=14u l=14u
XCsn outn ctrl cap_cmim w=14u l=14u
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
