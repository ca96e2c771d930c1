Watfold switch on-resistance of every class
* Each device is 10 um / 0.13 um with 10 mV across it. The boosted and bootstrapped gate levels are
* what wf_booster and wf_bootstrap deliver at tt (0.98 and 0.91 V of boost on the 1.1 V vboost).

.param vb={min(vddd, 1.1)}

* BOOTSTRAPPED NMOS, INPUT 0.225 TO 0.975 V
vgb gb 0 {vin + 0.83*vb}
vsb sb 0 {vin}
vdb db sb 10m
xmb db gb sb 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u

* BOOSTED NMOS AT VCM + VBOOST, NODE 0.35 TO 0.85 V
vgo go 0 {vcm + 0.89*vb}
vso so 0 {vnode}
vdo do so 10m
xmo do go so 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u

* PLAIN NMOS AT VCMI AND VREFN
vgn gn 0 {vddd}
vsn sn 0 0.25
vdn dn sn 10m
xmn dn gn sn 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u
vsr sr 0 {vrefn}
vdr dr sr 10m
xmr dr gn sr 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u

* PLAIN PMOS AT VREFP
vsp sp 0 {vrefp}
vdp dp sp -10m
xmp dp 0 sp sp sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u

* REJECTED CLASS: TRANSMISSION GATE AT MID-RAIL
vst st 0 {vnode}
vdt dt st 10m
xtn dt gn st 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xtp dt 0 st gn sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u

.param vin=0.6 vnode=0.6
.control
set num_threads=1
let rb = vector(5)
let ro = vector(5)
let rt = vector(5)
let k = 0
foreach v 0.225 0.4 0.6 0.8 0.975
  alterparam vin=$v
  * reset clears the analysis time: print it first
  rusage time
  reset
  op
  let rb[k] = 0.01/abs(i(vdb))
  let k = k + 1
end
let k = 0
foreach v 0.35 0.4 0.6 0.75 0.85
  alterparam vnode=$v
  * reset clears the analysis time: print it first
  rusage time
  reset
  op
  let ro[k] = 0.01/abs(i(vdo))
  let rt[k] = 0.01/abs(i(vdt))
  let k = k + 1
end
let rbw = vecmax(rb)
let row = vecmax(ro)
let rtw = vecmax(rt)
let rn = 0.01/abs(i(vdn))
let rr = 0.01/abs(i(vdr))
let rp = 0.01/abs(i(vdp))
echo "ron_bootstrapped_ohm = $&rbw"
echo "ron_boosted_ohm = $&row"
echo "ron_plain_vcmi_ohm = $&rn"
echo "ron_plain_vrefn_ohm = $&rr"
echo "ron_pmos_vrefp_ohm = $&rp"
echo "ron_tgate_midrail_ohm = $&rtw"
rusage time
.endc
.end
