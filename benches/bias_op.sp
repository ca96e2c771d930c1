Watfold bias design values at the corner

* SUPPLIES
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vcms vcm 0 {vcm}

Xbias vdda 0 vddd 0 vcm vcmi vboost vcmo pbias pcas ncas nbias wf_bias

* UNIT MIRROR PROBE
* the unit diode's size, drain held where the OTA sinks sit
vprobe probe 0 0.4
XMprobe probe nbias 0 0 sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let unit_ua=-i(vprobe)*1e6
let vcmi_v=v(vcmi)
let vcmo_v=v(vcmo)
echo "design_unit_ua = $&unit_ua"
echo "design_vcmi_v = $&vcmi_v"
echo "design_vcmo_v = $&vcmo_v"
rusage time
.endc
.end
