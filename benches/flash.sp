Watfold flash thresholds from both sides

* The four comparators of the flash, wired to the references as in wf_flash, each find their trip
* point twice by binary search, in steps of 20, 10, 5, 2.5, 1.25 and 0.625 mV from the ideal
* threshold, which spans +-39.4 mV. Each comparator has its own y2 lines, so all eight searches run
* at once. A round of four loop cycles holds one step of each: G-, up, G+, down. At G- every y2 sits
* 100 mV below its threshold and at G+ 100 mV above, so every rising test follows a level where the
* comparator reads 0 and every falling test one where it reads 1. A misread guard fails the figure.
* Own y2 lines leave out kickback from one comparator into another through a shared y2.

.param tcyc=26.667n
.param tg=3n
.param tm={tg+3.3n}
.param vb={vcm + 0.9*min(vddd, 1.1)}
.param ycm=0.57
.param th0=-0.1875 th1=-0.0625 th2=0.0625 th3=0.1875

* SUPPLIES AND REFERENCES
* the bias has its own sources, so the flash sources carry the flash current alone
vba vbdda 0 {vdd}
vbd vbddd 0 {vddd}
vbcm vbcms 0 {vcm}
rbcm vbcms vbcm 20
vfa vfas 0 {vdd}
rfa vfas vdda 1
vfd vfds 0 {vddd}
rfd vfds vddd 1
vfcm vfcms 0 {vcm}
rfcm vfcms vcm 20
vfrp vfrps 0 {vrefp}
rfrp vfrps vrefp 20
vfrn vfrns 0 {vrefn}
rfrn vfrns vrefn 20
xdcm vcm 0 cap_cmim w=50u l=50u
xdrp vrefp 0 cap_cmim w=50u l=50u
xdrn vrefn 0 cap_cmim w=50u l=50u

* BIAS
Xbias vbdda 0 vbddd 0 vbcm vcmi vboost vcmo pbias pcas ncas nbias wf_bias

* CLOCKS
* The I-to-G boundaries sit at tg + c*tcyc, where decision c is taken; G-to-I is 6.667 ns later.
vlat latsrc 0 pulse(0 {vddd} {tg+0.1n} 0.1n 0.1n 6.567n {tcyc})
rlat latsrc lat 100
vga gasrc 0 pulse(0 {vddd} {tg+0.55n} 0.1n 0.1n 6.117n {tcyc})
rga gasrc ga 100
vbga bgasrc 0 pulse(0 {vb} {tg+0.85n} 0.1n 0.1n 6.117n {tcyc})
rbga bgasrc bga 100
via iasrc 0 pulse({vddd} 0 {tg+0.1n} 0.1n 0.1n 7.017n {tcyc})
ria iasrc ia 100
vbia biasrc 0 pulse({vb} 0 {tg+0.4n} 0.1n 0.1n 7.017n {tcyc})
rbia biasrc bia 100

* DECISION SCHEDULE
* Decisions 0 and 1 are at G-, rounds start at decision 2.
.func clamp1(x) {min(1, max(0, x))}
.func cycle(t) {floor((t - tg)/tcyc)}
.func applied(t) {max(0, floor((t - tm)/tcyc) + 1)}
.func place(c) {c - 2 - 4*floor((c - 2)/4)}
.func stage(c) {floor((c - 2)/4)}
.func isup(c) {(c >= 2)*(place(c) == 1)}
.func isdown(c) {(c >= 2)*(place(c) == 3)}
.func isabove(c) {(c >= 2)*(place(c) == 2)}
.func isguard(c) {(c < 2) + (c >= 2)*((place(c) == 0) + (place(c) == 2))}
.func stepsize(c) {0.02*pow(0.5, stage(c))}
.func level(c, th, u, d) {th + isguard(c)*(0.2*isabove(c) - 0.1) + isup(c)*u + isdown(c)*d}
.func y2(t, th, u, d) {level(applied(t) - 1, th, u, d)
+ + (level(applied(t), th, u, d) - level(applied(t) - 1, th, u, d))
+ * clamp1((t - tm - (applied(t) - 1)*tcyc)/0.2n)}
.func misread(c, d, v) {(c >= 1)*isguard(c)*abs(d/v - isabove(c))}

* SEARCH STATE
* Bench integrators hold each search level and count misread decisions, in volts. A 1 mA*step
* current for 1 ns into 1 pF moves a level by step. The read window, 2 to 3 ns after each
* decision, is a pulse source, so its corners are time points and the integral is exact.
vwin win 0 pulse(0 1 {tg+1.95n} 0.1n 0.1n 0.9n {tcyc})
rwin win 0 1k
bsu0 0 su0 i = 1m*v(win)*isup(cycle(time))*stepsize(cycle(time))*(1 - 2*v(d0)/v(vddd))
bsu1 0 su1 i = 1m*v(win)*isup(cycle(time))*stepsize(cycle(time))*(1 - 2*v(d1)/v(vddd))
bsu2 0 su2 i = 1m*v(win)*isup(cycle(time))*stepsize(cycle(time))*(1 - 2*v(d2)/v(vddd))
bsu3 0 su3 i = 1m*v(win)*isup(cycle(time))*stepsize(cycle(time))*(1 - 2*v(d3)/v(vddd))
bsd0 0 sd0 i = 1m*v(win)*isdown(cycle(time))*stepsize(cycle(time))*(1 - 2*v(d0)/v(vddd))
bsd1 0 sd1 i = 1m*v(win)*isdown(cycle(time))*stepsize(cycle(time))*(1 - 2*v(d1)/v(vddd))
bsd2 0 sd2 i = 1m*v(win)*isdown(cycle(time))*stepsize(cycle(time))*(1 - 2*v(d2)/v(vddd))
bsd3 0 sd3 i = 1m*v(win)*isdown(cycle(time))*stepsize(cycle(time))*(1 - 2*v(d3)/v(vddd))
bmr 0 mr i = 1m*v(win)*(misread(cycle(time), v(d0), v(vddd)) + misread(cycle(time), v(d1), v(vddd))
+ + misread(cycle(time), v(d2), v(vddd)) + misread(cycle(time), v(d3), v(vddd)))
csu0 su0 0 1p
csu1 su1 0 1p
csu2 su2 0 1p
csu3 su3 0 1p
csd0 sd0 0 1p
csd1 sd1 0 1p
csd2 sd2 0 1p
csd3 sd3 0 1p
cmr mr 0 1p
rsu0 su0 0 1e12
rsu1 su1 0 1e12
rsu2 su2 0 1e12
rsu3 su3 0 1e12
rsd0 sd0 0 1e12
rsd1 sd1 0 1e12
rsd2 sd2 0 1e12
rsd3 sd3 0 1e12
rmr mr 0 1e12

* Y2 LINES
* OTA2 output resistance in its closed loop
by2p0 y2ps0 0 v = {ycm} + 0.5*y2(time, th0, v(su0), v(sd0))
by2n0 y2ns0 0 v = {ycm} - 0.5*y2(time, th0, v(su0), v(sd0))
by2p1 y2ps1 0 v = {ycm} + 0.5*y2(time, th1, v(su1), v(sd1))
by2n1 y2ns1 0 v = {ycm} - 0.5*y2(time, th1, v(su1), v(sd1))
by2p2 y2ps2 0 v = {ycm} + 0.5*y2(time, th2, v(su2), v(sd2))
by2n2 y2ns2 0 v = {ycm} - 0.5*y2(time, th2, v(su2), v(sd2))
by2p3 y2ps3 0 v = {ycm} + 0.5*y2(time, th3, v(su3), v(sd3))
by2n3 y2ns3 0 v = {ycm} - 0.5*y2(time, th3, v(su3), v(sd3))
ry2p0 y2ps0 y2p0 500
ry2n0 y2ns0 y2n0 500
ry2p1 y2ps1 y2p1 500
ry2n1 y2ns1 y2n1 500
ry2p2 y2ps2 y2p2 500
ry2n2 y2ns2 y2n2 500
ry2p3 y2ps3 y2p3 500
ry2n3 y2ns3 y2n3 500

* COMPARATORS UNDER TEST
* reference taps as in wf_flash, each on its own y2
xc3 vdda 0 vddd 0 y2p3 y2n3 vrefn vrefn vrefn vrefp vrefp vrefp vcm nbias ga bga bia lat d3 wf_comparator
xc2 vdda 0 vddd 0 y2p2 y2n2 vrefn vrefp vrefn vrefp vrefn vrefp vcm nbias ga bga bia lat d2 wf_comparator
xc1 vdda 0 vddd 0 y2p1 y2n1 vrefp vrefn vrefp vrefn vrefp vrefn vcm nbias ga bga bia lat d1 wf_comparator
xc0 vdda 0 vddd 0 y2p0 y2n0 vrefp vrefp vrefp vrefn vrefn vrefn vcm nbias ga bga bia lat d0 wf_comparator

* Y2 AND DAC GATE LOADS
xw0 y2p0 0 cparasitic c=15f
xw1 y2n0 0 cparasitic c=15f
xw2 y2p1 0 cparasitic c=15f
xw3 y2n1 0 cparasitic c=15f
xw4 y2p2 0 cparasitic c=15f
xw5 y2n2 0 cparasitic c=15f
xw6 y2p3 0 cparasitic c=15f
xw7 y2n3 0 cparasitic c=15f
xl0 d0 0 cparasitic c=20f
xl1 d1 0 cparasitic c=20f
xl2 d2 0 cparasitic c=20f
xl3 d3 0 cparasitic c=20f

* FLOATING PLATES
* The run starts in I with the plates isolated, so they start near their auto-zero level.
.ic v(xc0.xp)=0.8 v(xc0.xn)=0.8 v(xc1.xp)=0.8 v(xc1.xn)=0.8
.ic v(xc2.xp)=0.8 v(xc2.xn)=0.8 v(xc3.xp)=0.8 v(xc3.xn)=0.8
.ic v(su0)=0 v(su1)=0 v(su2)=0 v(su3)=0 v(sd0)=0 v(sd1)=0 v(sd2)=0 v(sd3)=0 v(mr)=0

.options method=gear reltol=1e-3 klu
.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(vddd) v(su0) v(su1) v(su2) v(su3) v(sd0) v(sd1) v(sd2) v(sd3) v(mr)
+ i(vfa) i(vfd) i(vfcm) i(vfrp) i(vfrn) v(xc3.pon) v(xc3.xp) v(xc3.tail)
* ends 2 ns after the read window of the last decision
tran 1n 675n

* SEARCH RESULTS
* levels after the last round, at the end of the read window of decision 25
let tg = 3e-9
let tc = 26.667e-9
let te = tg + 25*tc + 3.1e-9
let ts = tg + 2*tc
meas tran vl avg v(vddd) from=$&ts to=$&te
meas tran fsu0 find v(su0) at=$&te
meas tran fsu1 find v(su1) at=$&te
meas tran fsu2 find v(su2) at=$&te
meas tran fsu3 find v(su3) at=$&te
meas tran fsd0 find v(sd0) at=$&te
meas tran fsd1 find v(sd1) at=$&te
meas tran fsd2 find v(sd2) at=$&te
meas tran fsd3 find v(sd3) at=$&te
meas tran fmr find v(mr) at=$&te
let trip0u = -187.5 + 1000*fsu0
let trip0d = -187.5 + 1000*fsd0
let trip1u = -62.5 + 1000*fsu1
let trip1d = -62.5 + 1000*fsd1
let trip2u = 62.5 + 1000*fsu2
let trip2d = 62.5 + 1000*fsd2
let trip3u = 187.5 + 1000*fsu3
let trip3d = 187.5 + 1000*fsd3
let err = max(abs(fsu0), abs(fsd0))
let err = max(err, max(abs(fsu1), abs(fsd1)))
let err = max(err, max(abs(fsu2), abs(fsd2)))
let err = 1000*max(err, max(abs(fsu3), abs(fsd3)))

* CHECKS
* Every guard decision must have read its side at full vddd swing 2 ns after lat, so each
* comparator gave both 0 and 1 in every round; a search that ran to its end of range failed too.
let ok = (fmr lt 0.1) and (err lt 39)
if ok
  let figure = err
else
  let figure = 999
end

* SUPPLY
* every supply and reference port of the flash, over the searches
meas tran cura avg i(vfa) from=$&ts to=$&te
meas tran curd avg i(vfd) from=$&ts to=$&te
meas tran curcm avg i(vfcm) from=$&ts to=$&te
meas tran currp avg i(vfrp) from=$&ts to=$&te
meas tran currn avg i(vfrn) from=$&ts to=$&te
let ia_ua = -cura*1e6
let id_ua = -curd*1e6
let pwr_uw = -1e6*((cura + curd)*vl + curcm*0.6 + currp*0.85 + currn*0.35)

* PREAMP HEADROOM
* input device of the +187.5 mV comparator at the end of I before its last rising test
let tp = tg + 23*tc - 0.1e-9
meas tran vdr find v(xc3.pon) at=$&tp
meas tran vgt find v(xc3.xp) at=$&tp
meas tran vtl find v(xc3.tail) at=$&tp
let vds_mv = 1000*(vdr - vtl)
let vgs_mv = 1000*(vgt - vtl)

echo "trip0_up_mv = $&trip0u"
echo "trip0_down_mv = $&trip0d"
echo "trip1_up_mv = $&trip1u"
echo "trip1_down_mv = $&trip1d"
echo "trip2_up_mv = $&trip2u"
echo "trip2_down_mv = $&trip2d"
echo "trip3_up_mv = $&trip3u"
echo "trip3_down_mv = $&trip3d"
echo "misread_decisions = $&fmr"
echo "threshold_error_mv = $&figure"
echo "flash_vdda_current_ua = $&ia_ua"
echo "flash_vddd_current_ua = $&id_ua"
echo "flash_power_uw = $&pwr_uw"
echo "preamp_vds_mv = $&vds_mv"
echo "preamp_vgs_mv = $&vgs_mv"
rusage all
.endc
.end
