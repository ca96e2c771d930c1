Watfold flash thresholds from both sides

* One flash finds each of its four trip points twice by binary search, in steps of 20, 10, 5, 2.5,
* 1.25 and 0.625 mV from the ideal threshold, which spans +-39.4 mV. Each round of ten loop cycles
* holds one step of all eight searches, in the order G-, 0 up, 1 up, 2 up, 3 up, G+, 3 down,
* 2 down, 1 down, 0 down. G- and G+ are y2 = -240 and +240 mV. A rising test always follows a y2
* at least 85 mV below its threshold, where its comparator reads 0, and a falling test one at least
* 85 mV above, so every trip point is approached from below and from above. Every decision that is
* not a comparator's own test must read the side it is on; a misread fails the figure.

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
* Decisions 0 and 1 are at G-, rounds start at decision 2. tested(c) is the comparator under
* test at decision c, or -1 at a guard.
.func clamp1(x) {min(1, max(0, x))}
.func cycle(t) {floor((t - tg)/tcyc)}
.func applied(t) {max(0, floor((t - tm)/tcyc) + 1)}
.func place(c) {c - 2 - 10*floor((c - 2)/10)}
.func stage(c) {floor((c - 2)/10)}
.func isup(c) {(c >= 2)*(place(c) >= 1)*(place(c) <= 4)}
.func isdown(c) {(c >= 2)*(place(c) >= 6)}
.func tested(c) {isup(c)*place(c) + isdown(c)*(10 - place(c)) - 1}
.func guard(c) {(c >= 2)*(place(c) == 5)*0.48 - 0.24}
.func side(c, k) {(tested(c) == -1)*(c >= 2)*(place(c) == 5) + (tested(c) > k)}
.func stepsize(c) {0.02*pow(0.5, stage(c))}
.func level(c, u0, u1, u2, u3, d0, d1, d2, d3) {(tested(c) == -1)*guard(c)
+ + (tested(c) == 0)*(th0 + isup(c)*u0 + isdown(c)*d0) + (tested(c) == 1)*(th1 + isup(c)*u1 + isdown(c)*d1)
+ + (tested(c) == 2)*(th2 + isup(c)*u2 + isdown(c)*d2) + (tested(c) == 3)*(th3 + isup(c)*u3 + isdown(c)*d3)}
.func y2(t, u0, u1, u2, u3, d0, d1, d2, d3) {level(applied(t) - 1, u0, u1, u2, u3, d0, d1, d2, d3)
+ + (level(applied(t), u0, u1, u2, u3, d0, d1, d2, d3) - level(applied(t) - 1, u0, u1, u2, u3, d0, d1, d2, d3))
+ * clamp1((t - tm - (applied(t) - 1)*tcyc)/0.2n)}
.func misread(c, k, d, v) {(c >= 1)*(1 - (tested(c) == k))*abs(d/v - side(c, k))}

* SEARCH STATE
* Bench integrators hold each search level and count misread decisions, in volts. A 1 mA*step
* current for 1 ns into 1 pF moves a level by step. The read window, 2 to 3 ns after each
* decision, is a pulse source, so its corners are time points and the integral is exact.
vwin win 0 pulse(0 1 {tg+1.95n} 0.1n 0.1n 0.9n {tcyc})
rwin win 0 1k
bsu0 0 su0 i = 1m*v(win)*isup(cycle(time))*(tested(cycle(time)) == 0)*stepsize(cycle(time))*(1 - 2*v(d0)/v(vddd))
bsu1 0 su1 i = 1m*v(win)*isup(cycle(time))*(tested(cycle(time)) == 1)*stepsize(cycle(time))*(1 - 2*v(d1)/v(vddd))
bsu2 0 su2 i = 1m*v(win)*isup(cycle(time))*(tested(cycle(time)) == 2)*stepsize(cycle(time))*(1 - 2*v(d2)/v(vddd))
bsu3 0 su3 i = 1m*v(win)*isup(cycle(time))*(tested(cycle(time)) == 3)*stepsize(cycle(time))*(1 - 2*v(d3)/v(vddd))
bsd0 0 sd0 i = 1m*v(win)*isdown(cycle(time))*(tested(cycle(time)) == 0)*stepsize(cycle(time))*(1 - 2*v(d0)/v(vddd))
bsd1 0 sd1 i = 1m*v(win)*isdown(cycle(time))*(tested(cycle(time)) == 1)*stepsize(cycle(time))*(1 - 2*v(d1)/v(vddd))
bsd2 0 sd2 i = 1m*v(win)*isdown(cycle(time))*(tested(cycle(time)) == 2)*stepsize(cycle(time))*(1 - 2*v(d2)/v(vddd))
bsd3 0 sd3 i = 1m*v(win)*isdown(cycle(time))*(tested(cycle(time)) == 3)*stepsize(cycle(time))*(1 - 2*v(d3)/v(vddd))
bmr 0 mr i = 1m*v(win)*(misread(cycle(time), 0, v(d0), v(vddd)) + misread(cycle(time), 1, v(d1), v(vddd))
+ + misread(cycle(time), 2, v(d2), v(vddd)) + misread(cycle(time), 3, v(d3), v(vddd)))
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
by2p y2ps 0 v = {ycm} + 0.5*y2(time, v(su0), v(su1), v(su2), v(su3), v(sd0), v(sd1), v(sd2), v(sd3))
by2n y2ns 0 v = {ycm} - 0.5*y2(time, v(su0), v(su1), v(su2), v(su3), v(sd0), v(sd1), v(sd2), v(sd3))
ry2p y2ps y2p 500
ry2n y2ns y2n 500

* FLASH UNDER TEST
Xflash vddd 0 vdda 0 y2p y2n vcm vrefp vrefn nbias ga bga ia bia lat d0 d1 d2 d3 wf_flash

* DAC GATE LOADS
xl0 d0 0 cparasitic c=20f
xl1 d1 0 cparasitic c=20f
xl2 d2 0 cparasitic c=20f
xl3 d3 0 cparasitic c=20f

* FLOATING PLATES
* The run starts in I with the plates isolated, so they start near their auto-zero level.
.ic v(xflash.xc0.xp)=0.8 v(xflash.xc0.xn)=0.8 v(xflash.xc1.xp)=0.8 v(xflash.xc1.xn)=0.8
.ic v(xflash.xc2.xp)=0.8 v(xflash.xc2.xn)=0.8 v(xflash.xc3.xp)=0.8 v(xflash.xc3.xn)=0.8
.ic v(su0)=0 v(su1)=0 v(su2)=0 v(su3)=0 v(sd0)=0 v(sd1)=0 v(sd2)=0 v(sd3)=0 v(mr)=0

.include spice/wf_flash.spice
.options method=gear reltol=1e-3
.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(vddd) v(su0) v(su1) v(su2) v(su3) v(sd0) v(sd1) v(sd2) v(sd3) v(mr)
+ i(vfa) i(vfd) i(vfcm) i(vfrp) i(vfrn) v(xflash.xc3.pon) v(xflash.xc3.xp) v(xflash.xc3.tail)
tran 1n 1632.9n

* SEARCH RESULTS
* levels after the last round, at the end of the read window of decision 61
let tg = 3e-9
let tc = 26.667e-9
let te = tg + 61*tc + 3.1e-9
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
* Every decision that is not a comparator's own test must have read its side at full vddd swing
* 2 ns after lat, so each comparator gave both 0 and 1 in every round; a search that ran to its
* end of range failed too.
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
let tp = tg + 56*tc - 0.1e-9
meas tran vdr find v(xflash.xc3.pon) at=$&tp
meas tran vgt find v(xflash.xc3.xp) at=$&tp
meas tran vtl find v(xflash.xc3.tail) at=$&tp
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
rusage totaltime
.endc
.end
