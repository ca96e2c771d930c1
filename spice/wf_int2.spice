.subckt wf_int2 vdda vssa y1p y1n outp outn vcm vcmi vrefp vrefn vcmo pbias pcas ncas nbias
+ ia ga bia bga a0 a0b b0 b0b a1 a1b b1 b1b a2 a2b b2 b2b a3 a3b b3 b3b

* C2 AND DAC2
Xin vdda vssa y1p y1n sump sumn vcm vcmi vrefp vrefn ia ga bia bga
+ a0 a0b b0 b0b a1 a1b b1 b1b a2 a2b b2 b2b a3 a3b b3 b3b wf_stage2

* OTA2
Xota vdda vssa sump sumn outp outn vcmo pbias pcas ncas nbias bga bia wf_ota2

* CINT2, 2 UNITS A SIDE
XCip01 sump outn cap_cmim w=10u l=10u
XCip02 sump outn cap_cmim w=10u l=10u
XCin01 sumn outp cap_cmim w=10u l=10u
XCin02 sumn outp cap_cmim w=10u l=10u
.ends
