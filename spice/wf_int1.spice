.subckt wf_int1 vdda vssa sump sumn outp outn vcmo pbias pcas ncas nbias bga bia

* OTA1 inverts from sump to outn, so Cint1 closes each side's loop from the opposite output.

* OTA1
Xota vdda vssa sump sumn outp outn vcmo pbias pcas ncas nbias bga bia wf_ota1

* CINT1, 32 UNITS A SIDE
* MIM top (PLUS) on the summing node, like the taps
XCip01 sump outn cap_cmim w=10u l=10u
XCip02 sump outn cap_cmim w=10u l=10u
XCip03 sump outn cap_cmim w=10u l=10u
XCip04 sump outn cap_cmim w=10u l=10u
XCip05 sump outn cap_cmim w=10u l=10u
XCip06 sump outn cap_cmim w=10u l=10u
XCip07 sump outn cap_cmim w=10u l=10u
XCip08 sump outn cap_cmim w=10u l=10u
XCip09 sump outn cap_cmim w=10u l=10u
XCip10 sump outn cap_cmim w=10u l=10u
XCip11 sump outn cap_cmim w=10u l=10u
XCip12 sump outn cap_cmim w=10u l=10u
XCip13 sump outn cap_cmim w=10u l=10u
XCip14 sump outn cap_cmim w=10u l=10u
XCip15 sump outn cap_cmim w=10u l=10u
XCip16 sump outn cap_cmim w=10u l=10u
XCip17 sump outn cap_cmim w=10u l=10u
XCip18 sump outn cap_cmim w=10u l=10u
XCip19 sump outn cap_cmim w=10u l=10u
XCip20 sump outn cap_cmim w=10u l=10u
XCip21 sump outn cap_cmim w=10u l=10u
XCip22 sump outn cap_cmim w=10u l=10u
XCip23 sump outn cap_cmim w=10u l=10u
XCip24 sump outn cap_cmim w=10u l=10u
XCip25 sump outn cap_cmim w=10u l=10u
XCip26 sump outn cap_cmim w=10u l=10u
XCip27 sump outn cap_cmim w=10u l=10u
XCip28 sump outn cap_cmim w=10u l=10u
XCip29 sump outn cap_cmim w=10u l=10u
XCip30 sump outn cap_cmim w=10u l=10u
XCip31 sump outn cap_cmim w=10u l=10u
XCip32 sump outn cap_cmim w=10u l=10u
XCin01 sumn outp cap_cmim w=10u l=10u
XCin02 sumn outp cap_cmim w=10u l=10u
XCin03 sumn outp cap_cmim w=10u l=10u
XCin04 sumn outp cap_cmim w=10u l=10u
XCin05 sumn outp cap_cmim w=10u l=10u
XCin06 sumn outp cap_cmim w=10u l=10u
XCin07 sumn outp cap_cmim w=10u l=10u
XCin08 sumn outp cap_cmim w=10u l=10u
XCin09 sumn outp cap_cmim w=10u l=10u
XCin10 sumn outp cap_cmim w=10u l=10u
XCin11 sumn outp cap_cmim w=10u l=10u
XCin12 sumn outp cap_cmim w=10u l=10u
XCin13 sumn outp cap_cmim w=10u l=10u
XCin14 sumn outp cap_cmim w=10u l=10u
XCin15 sumn outp cap_cmim w=10u l=10u
XCin16 sumn outp cap_cmim w=10u l=10u
XCin17 sumn outp cap_cmim w=10u l=10u
XCin18 sumn outp cap_cmim w=10u l=10u
XCin19 sumn outp cap_cmim w=10u l=10u
XCin20 sumn outp cap_cmim w=10u l=10u
XCin21 sumn outp cap_cmim w=10u l=10u
XCin22 sumn outp cap_cmim w=10u l=10u
XCin23 sumn outp cap_cmim w=10u l=10u
XCin24 sumn outp cap_cmim w=10u l=10u
XCin25 sumn outp cap_cmim w=10u l=10u
XCin26 sumn outp cap_cmim w=10u l=10u
XCin27 sumn outp cap_cmim w=10u l=10u
XCin28 sumn outp cap_cmim w=10u l=10u
XCin29 sumn outp cap_cmim w=10u l=10u
XCin30 sumn outp cap_cmim w=10u l=10u
XCin31 sumn outp cap_cmim w=10u l=10u
XCin32 sumn outp cap_cmim w=10u l=10u
.ends
