Watfold OTA loop gains by double injection, differential and common mode, both integrators

.param vb={min(vddd, 1.1)}
.param vbst={vcm + vb}

* SUPPLIES AND REFERENCES
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1
vsd vddd_s 0 {vddd}
rsd vddd_s vddd 1
vcms vcm_s 0 {vcm}
rcm vcm_s vcm 10
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 10
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 10

* STATIC SWITCH LEVELS
* three copies of both integrators frozen in one phase each: a is I in 14 dB mode, b is I in 0 dB mode, c is G
vdon don_s 0 {vddd}
rdon don_s don 100
vbon bon_s 0 {vbst}
rbon bon_s bon 100
voff off_s 0 0
roff off_s off 100

* STAGE-2 STEERING LINES, STATIC
* DAC2 at mid code in I (elements 0 and 1 high); every element open in G
vah ah_s 0 {vddd}
rah ah_s ah 100
val al_s 0 0
ral al_s al 100

* CHAIN A: I WINDOW, 14 DB MODE
* tap and DAC switches at their aggregate widths, plates beyond them at AC ground
xbias_a vdda 0 vddd 0 vcm vcmi_a vboost_a vcmo_a pbias_a pcas_a ncas_a nbias_a wf_bias
* taps 40 units a side behind 1 um of switch a unit, DAC 8 units behind its 12 um of switches
xtsp_a tp_a don s1p_a 0 sg13_lv_nmos w=40u l=0.13u ng=10 ad=13.60p as=13.60p pd=86.80u ps=86.80u
xctp_a tp_a 0 cap_cmim w=63.25u l=63.25u
xdsp_a dp_a don s1p_a 0 sg13_lv_nmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u
xcdp_a dp_a 0 cap_cmim w=28.28u l=28.28u
xwsp_a s1p_a 0 cparasitic c=0.3p
xtsn_a tn_a don s1n_a 0 sg13_lv_nmos w=40u l=0.13u ng=10 ad=13.60p as=13.60p pd=86.80u ps=86.80u
xctn_a tn_a 0 cap_cmim w=63.25u l=63.25u
xdsn_a dn_a don s1n_a 0 sg13_lv_nmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u
xcdn_a dn_a 0 cap_cmim w=28.28u l=28.28u
xwsn_a s1n_a 0 cparasitic c=0.3p
xota1_a vdda 0 g1p_a g1n_a op1_a on1_a vcmo_a pbias_a pcas_a ncas_a nbias_a off bon wf_ota1
xcint1p_a on1_a s1p_a cap_cmim w=56.57u l=56.57u
xcint1n_a op1_a s1n_a cap_cmim w=56.57u l=56.57u
xwo1p_a op1_a 0 cparasitic c=0.1p
xwo1n_a on1_a 0 cparasitic c=0.1p
xst2_a vdda 0 op1_a on1_a s2p_a s2n_a vcm vcmi_a vrefp vrefn don off bon off
+ ah al al ah ah al al ah al ah ah al al ah ah al wf_stage2
xota2_a vdda 0 g2p_a g2n_a op2_a on2_a vcmo_a pbias_a pcas_a ncas_a nbias_a off bon wf_ota2
xcint2pa_a on2_a s2p_a cap_cmim w=10u l=10u
xcint2pb_a on2_a s2p_a cap_cmim w=10u l=10u
xcint2na_a op2_a s2n_a cap_cmim w=10u l=10u
xcint2nb_a op2_a s2n_a cap_cmim w=10u l=10u
xflp_a op2_a 0 cparasitic c=0.5p
xfln_a on2_a 0 cparasitic c=0.5p

* CHAIN B: I WINDOW, 0 DB MODE
xbias_b vdda 0 vddd 0 vcm vcmi_b vboost_b vcmo_b pbias_b pcas_b ncas_b nbias_b wf_bias
* taps 8 units a side; the extras go to vcmi and do not load the summing node
xtsp_b tp_b don s1p_b 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xctp_b tp_b 0 cap_cmim w=28.28u l=28.28u
xdsp_b dp_b don s1p_b 0 sg13_lv_nmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u
xcdp_b dp_b 0 cap_cmim w=28.28u l=28.28u
xwsp_b s1p_b 0 cparasitic c=0.3p
xtsn_b tn_b don s1n_b 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xctn_b tn_b 0 cap_cmim w=28.28u l=28.28u
xdsn_b dn_b don s1n_b 0 sg13_lv_nmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u
xcdn_b dn_b 0 cap_cmim w=28.28u l=28.28u
xwsn_b s1n_b 0 cparasitic c=0.3p
xota1_b vdda 0 g1p_b g1n_b op1_b on1_b vcmo_b pbias_b pcas_b ncas_b nbias_b off bon wf_ota1
xcint1p_b on1_b s1p_b cap_cmim w=56.57u l=56.57u
xcint1n_b op1_b s1n_b cap_cmim w=56.57u l=56.57u
xwo1p_b op1_b 0 cparasitic c=0.1p
xwo1n_b on1_b 0 cparasitic c=0.1p
xst2_b vdda 0 op1_b on1_b s2p_b s2n_b vcm vcmi_b vrefp vrefn don off bon off
+ ah al al ah ah al al ah al ah ah al al ah ah al wf_stage2
xota2_b vdda 0 g2p_b g2n_b op2_b on2_b vcmo_b pbias_b pcas_b ncas_b nbias_b off bon wf_ota2
xcint2pa_b on2_b s2p_b cap_cmim w=10u l=10u
xcint2pb_b on2_b s2p_b cap_cmim w=10u l=10u
xcint2na_b op2_b s2n_b cap_cmim w=10u l=10u
xcint2nb_b op2_b s2n_b cap_cmim w=10u l=10u
xflp_b op2_b 0 cparasitic c=0.5p
xfln_b on2_b 0 cparasitic c=0.5p

* CHAIN C: G WINDOW
* summing nodes see only Cint and off switches, so the feedback factors are near 1; C2 loads OTA1
xbias_c vdda 0 vddd 0 vcm vcmi_c vboost_c vcmo_c pbias_c pcas_c ncas_c nbias_c wf_bias
* off switches and wiring only
xwsp_c s1p_c 0 cparasitic c=0.3p
xwsn_c s1n_c 0 cparasitic c=0.3p
xota1_c vdda 0 g1p_c g1n_c op1_c on1_c vcmo_c pbias_c pcas_c ncas_c nbias_c bon off wf_ota1
xcint1p_c on1_c s1p_c cap_cmim w=56.57u l=56.57u
xcint1n_c op1_c s1n_c cap_cmim w=56.57u l=56.57u
xwo1p_c op1_c 0 cparasitic c=0.1p
xwo1n_c on1_c 0 cparasitic c=0.1p
xst2_c vdda 0 op1_c on1_c s2p_c s2n_c vcm vcmi_c vrefp vrefn off don off bon
+ al ah al ah al ah al ah al ah al ah al ah al ah wf_stage2
xota2_c vdda 0 g2p_c g2n_c op2_c on2_c vcmo_c pbias_c pcas_c ncas_c nbias_c bon off wf_ota2
xcint2pa_c on2_c s2p_c cap_cmim w=10u l=10u
xcint2pb_c on2_c s2p_c cap_cmim w=10u l=10u
xcint2na_c op2_c s2n_c cap_cmim w=10u l=10u
xcint2nb_c op2_c s2n_c cap_cmim w=10u l=10u
xflp_c op2_c 0 cparasitic c=0.5p
xfln_c on2_c 0 cparasitic c=0.5p

* SUMMING-NODE DC PATHS
* Resistors to vcmi stand for the DAC reset that sets the summing-node common mode each cycle.
* Each is several times the summing-node impedance at 100 kHz, and no larger, because junction
* leakage at 85 C pulls the summing nodes off vcmi through anything weaker.
rb1p_a s1p_a vcmi_a 2Meg
rb1n_a s1n_a vcmi_a 2Meg
rb2p_a s2p_a vcmi_a 20Meg
rb2n_a s2n_a vcmi_a 20Meg
rb1p_b s1p_b vcmi_b 2Meg
rb1n_b s1n_b vcmi_b 2Meg
rb2p_b s2p_b vcmi_b 20Meg
rb2n_b s2n_b vcmi_b 20Meg
rb1p_c s1p_c vcmi_c 2Meg
rb1n_c s1n_c vcmi_c 2Meg
rb2p_c s2p_c vcmi_c 20Meg
rb2n_c s2n_c vcmi_c 20Meg

* DIFFERENTIAL BREAKS AT THE OTA INPUTS
* x side is the gate, y side the summing node; vd carries the voltage injection, id the current injection
vd1p_a g1p_a s1p_a dc 0 ac 0
vd1n_a g1n_a s1n_a dc 0 ac 0
id1p_a 0 g1p_a dc 0 ac 0
id1n_a 0 g1n_a dc 0 ac 0
vd2p_a g2p_a s2p_a dc 0 ac 0
vd2n_a g2n_a s2n_a dc 0 ac 0
id2p_a 0 g2p_a dc 0 ac 0
id2n_a 0 g2n_a dc 0 ac 0
vd1p_b g1p_b s1p_b dc 0 ac 0
vd1n_b g1n_b s1n_b dc 0 ac 0
id1p_b 0 g1p_b dc 0 ac 0
id1n_b 0 g1n_b dc 0 ac 0
vd2p_b g2p_b s2p_b dc 0 ac 0
vd2n_b g2n_b s2n_b dc 0 ac 0
id2p_b 0 g2p_b dc 0 ac 0
id2n_b 0 g2n_b dc 0 ac 0
vd1p_c g1p_c s1p_c dc 0 ac 0
vd1n_c g1n_c s1n_c dc 0 ac 0
id1p_c 0 g1p_c dc 0 ac 0
id1n_c 0 g1n_c dc 0 ac 0
vd2p_c g2p_c s2p_c dc 0 ac 0
vd2n_c g2n_c s2n_c dc 0 ac 0
id2p_c 0 g2p_c dc 0 ac 0
id2n_c 0 g2n_c dc 0 ac 0

* COMMON-MODE BREAKS AT THE CMFB GATE LINK
* x side is the sink gates (ctrlg), y side the sense-capacitor node (ctrl); the 10-ohm link is opened by alter
vc1_a xota1_a.ctrlg xota1_a.ctrl dc 0 ac 0
ic1_a 0 xota1_a.ctrlg dc 0 ac 0
vc2_a xota2_a.ctrlg xota2_a.ctrl dc 0 ac 0
ic2_a 0 xota2_a.ctrlg dc 0 ac 0
vc1_b xota1_b.ctrlg xota1_b.ctrl dc 0 ac 0
ic1_b 0 xota1_b.ctrlg dc 0 ac 0
vc2_b xota2_b.ctrlg xota2_b.ctrl dc 0 ac 0
ic2_b 0 xota2_b.ctrlg dc 0 ac 0
vc1_c xota1_c.ctrlg xota1_c.ctrl dc 0 ac 0
ic1_c 0 xota1_c.ctrlg dc 0 ac 0
vc2_c xota2_c.ctrlg xota2_c.ctrl dc 0 ac 0
ic2_c 0 xota2_c.ctrlg dc 0 ac 0

* CMFB NODE DC PATHS
* The SC refresh sets the CMFB node by charge, which DC analysis cannot see. A bench source behind
* 20 Meg holds it instead, and the control block searches its level until the refresh would move no
* charge: output common mode minus the node equals vcmo minus nbias. 20 Meg is ten times the node
* impedance at 100 kHz, and no larger, because the off CMFB switches leak into the node at 85 C.
vh1_a h1_a 0 0.4
rh1_a h1_a xota1_a.ctrl 20Meg
vh2_a h2_a 0 0.4
rh2_a h2_a xota2_a.ctrl 20Meg
vh1_b h1_b 0 0.4
rh1_b h1_b xota1_b.ctrl 20Meg
vh2_b h2_b 0 0.4
rh2_b h2_b xota2_b.ctrl 20Meg
vh1_c h1_c 0 0.4
rh1_c h1_c xota1_c.ctrl 20Meg
vh2_c h2_c 0 0.4
rh2_c h2_c xota2_c.ctrl 20Meg

.csparam vtop={vdd - 0.05}

.control
set num_threads=1
option method=gear reltol=1e-4
alter @r.xota1_a.rctrl[resistance]=1e12
alter @r.xota2_a.rctrl[resistance]=1e12
alter @r.xota1_b.rctrl[resistance]=1e12
alter @r.xota2_b.rctrl[resistance]=1e12
alter @r.xota1_c.rctrl[resistance]=1e12
alter @r.xota2_c.rctrl[resistance]=1e12

* CMFB OPERATING POINT
* Each error falls as its source rises. The bracket starts at 0.2 to 0.7 V, because from a wider
* start the first operating points at ss_cold land in a state with the folding nodes collapsed. An
* end whose error has the wrong sign then steps outward by 0.1 V, up to 0.05 V from either rail, so
* the bracket holds the node wherever the circuit puts it. A loop left without a bracket fails the
* search check below. Every vector the search keeps is made before the first op, because each op
* opens a new plot and only those made before it stay in reach.
set sets = ( a b c )
set loops = ( "1_a" "2_a" "1_b" "2_b" "1_c" "2_c" )
foreach k $loops
  let lo{$k} = 0.2
  let hi{$k} = 0.7
  let inlo{$k} = 0
  let inhi{$k} = 0
  let mid{$k} = 0
  let elo{$k} = 0
  let ehi{$k} = 0
  let klo{$k} = 0
  let khi{$k} = 0
  let side{$k} = 0
end
let fp = 0
let edge = 0
let nin = 0
let ok_br = 1
let n = 0
while n < 11
  foreach k $loops
    let tmp = lo{$k}
    alter vh{$k} dc = $&tmp
  end
  op
  foreach s $sets
    let ref1_$s = v(vcmo_$s) - v(nbias_$s)
    let ref2_$s = ref1_$s
  end
  foreach k $loops
    let tmp = (v(op{$k}) + v(on{$k}))/2 - v(xota{$k}.ctrl) - ref{$k}
    let edge = lo{$k}
    if tmp > 0
      let inlo{$k} = 1
    else
      if edge > 0.05
        let hi{$k} = edge
        let lo{$k} = max(edge - 0.1, 0.05)
      end
    end
  end
  foreach k $loops
    let tmp = hi{$k}
    alter vh{$k} dc = $&tmp
  end
  op
  foreach s $sets
    let ref1_$s = v(vcmo_$s) - v(nbias_$s)
    let ref2_$s = ref1_$s
  end
  foreach k $loops
    let tmp = (v(op{$k}) + v(on{$k}))/2 - v(xota{$k}.ctrl) - ref{$k}
    let edge = hi{$k}
    if tmp < 0
      let inhi{$k} = 1
    else
      if edge < vtop
        let lo{$k} = edge
        let hi{$k} = min(edge + 0.1, vtop)
      end
    end
  end
  let nin = 0
  foreach k $loops
    let nin = nin + inlo{$k}*inhi{$k}
  end
  if nin = 6
    break
  end
  let n = n + 1
end
foreach k $loops
  let tmp = lo{$k}
  echo "cmfb_bracket_lo_ota{$k}_v = $&tmp"
  let tmp = hi{$k}
  echo "cmfb_bracket_hi_ota{$k}_v = $&tmp"
  let tmp = inlo{$k}*inhi{$k}
  if tmp = 0
    let ok_br = 0
  end
end

* SEARCH
* Eight bisections on every holding source at once narrow each bracket to 2 mV, where the error is
* close to linear in the source. Four false-position steps (Illinois: an end kept twice has its
* error halved) then reach the levels that 18 bisections gave, within 2 uV at tt, in 12 operating
* points instead of 18. A loop with an end whose error is not known yet keeps bisecting.
let n = 0
while n < 12
  foreach k $loops
    let fp = 0
    if n >= 8
      let fp = klo{$k}*khi{$k}
    end
    if fp = 1
      let mid{$k} = (lo{$k}*ehi{$k} - hi{$k}*elo{$k})/(ehi{$k} - elo{$k})
    else
      let mid{$k} = (lo{$k} + hi{$k})/2
    end
    let tmp = mid{$k}
    alter vh{$k} dc = $&tmp
  end
  op
  foreach s $sets
    let ref1_$s = v(vcmo_$s) - v(nbias_$s)
    let ref2_$s = ref1_$s
  end
  foreach k $loops
    let err{$k} = (v(op{$k}) + v(on{$k}))/2 - v(xota{$k}.ctrl) - ref{$k}
    let tmp = err{$k}
    if tmp > 0
      let lo{$k} = mid{$k}
      let elo{$k} = tmp
      let klo{$k} = 1
      let fp = side{$k}
      if n >= 8 and fp = 1
        let ehi{$k} = ehi{$k}/2
      end
      let side{$k} = 1
    else
      let hi{$k} = mid{$k}
      let ehi{$k} = tmp
      let khi{$k} = 1
      let fp = side{$k}
      if n >= 8 and fp = -1
        let elo{$k} = elo{$k}/2
      end
      let side{$k} = -1
    end
  end
  let n = n + 1
end
let ok_op = ok_br
foreach k $loops
  let tmp = mid{$k}
  echo "cmfb_node_ota{$k}_v = $&tmp"
  let tmp = (v(op{$k}) + v(on{$k}))/2
  echo "out_cm_ota{$k}_v = $&tmp"
  let tmp = 1e3*err{$k}
  echo "cmfb_error_ota{$k}_mv = $&tmp"
  if abs(tmp) > 1
    let ok_op = 0
  end
end
foreach s $sets
  let tmp = 1e3*((v(op1_$s) + v(on1_$s))/2 - v(vcmo_$s))
  echo "out_cm_from_vcmo_ota1_{$s}_mv = $&tmp"
  let tmp = 1e3*((v(op2_$s) + v(on2_$s))/2 - v(vcmo_$s))
  echo "out_cm_from_vcmo_ota2_{$s}_mv = $&tmp"
  let tmp = (v(s1p_$s) + v(s1n_$s))/2
  echo "sum_cm_ota1_{$s}_v = $&tmp"
  let tmp = (v(s2p_$s) + v(s2n_$s))/2
  echo "sum_cm_ota2_{$s}_v = $&tmp"
end
echo "cmfb_search_ok = $&ok_op"
set okop = "$&ok_op"

* DIFFERENTIAL LOOPS, VOLTAGE INJECTION
foreach s $sets
  alter @vd1p_{$s}[acmag] = 0.5
  alter @vd1n_{$s}[acmag] = 0.5
  alter @vd1n_{$s}[acphase] = 180
  alter @vd2p_{$s}[acmag] = 0.5
  alter @vd2n_{$s}[acmag] = 0.5
  alter @vd2n_{$s}[acphase] = 180
end
ac dec 40 10k 10G
set pdv = $curplot
foreach s $sets
  let tv1_$s = -(v(s1p_$s) - v(s1n_$s))/(v(g1p_$s) - v(g1n_$s))
  let tv2_$s = -(v(s2p_$s) - v(s2n_$s))/(v(g2p_$s) - v(g2n_$s))
end

* DIFFERENTIAL LOOPS, CURRENT INJECTION
foreach s $sets
  alter @vd1p_{$s}[acmag] = 0
  alter @vd1n_{$s}[acmag] = 0
  alter @vd2p_{$s}[acmag] = 0
  alter @vd2n_{$s}[acmag] = 0
  alter @id1p_{$s}[acmag] = 0.5
  alter @id1n_{$s}[acmag] = 0.5
  alter @id1n_{$s}[acphase] = 180
  alter @id2p_{$s}[acmag] = 0.5
  alter @id2n_{$s}[acmag] = 0.5
  alter @id2n_{$s}[acphase] = 180
end
ac dec 40 10k 10G
set pdi = $curplot
foreach s $sets
  let iy = i(vd1p_$s) - i(vd1n_$s)
  let ti = iy/(1 - iy)
  let tv = {$pdv}.tv1_$s
  let tdm1_$s = (tv*ti - 1)/(tv + ti + 2)
  let iy = i(vd2p_$s) - i(vd2n_$s)
  let ti = iy/(1 - iy)
  let tv = {$pdv}.tv2_$s
  let tdm2_$s = (tv*ti - 1)/(tv + ti + 2)
end
foreach s $sets
  alter @id1p_{$s}[acmag] = 0
  alter @id1n_{$s}[acmag] = 0
  alter @id2p_{$s}[acmag] = 0
  alter @id2n_{$s}[acmag] = 0
end

* COMMON-MODE LOOPS, VOLTAGE INJECTION
foreach k $loops
  alter @vc{$k}[acmag] = 1
end
ac dec 40 10k 10G
set pcv = $curplot
foreach k $loops
  let tv{$k} = -v(xota{$k}.ctrl)/v(xota{$k}.ctrlg)
end

* COMMON-MODE LOOPS, CURRENT INJECTION
foreach k $loops
  alter @vc{$k}[acmag] = 0
  alter @ic{$k}[acmag] = 1
end
ac dec 40 10k 10G
set pci = $curplot
foreach k $loops
  let iy = i(vc{$k})
  let ti = iy/(1 - iy)
  let tv = {$pcv}.tv{$k}
  let tcm{$k} = (tv*ti - 1)/(tv + ti + 2)
end
foreach k $loops
  let tdm{$k} = {$pdi}.tdm{$k}
end

* MARGINS
* A loop counts only when T is positive and real at 100 kHz (phase within 30 deg of 0) with more
* than 20 dB; otherwise, or with a margin outside 0 to 180 deg, its margin prints as 0.
* The phase is unwrapped from 10 kHz. Measures run only where a crossing is certain.
let nf = length(frequency)
let i100k = 40
let pmmin = 999
let gmmin = 999
set kinds = ( dm cm )
foreach kind $kinds
  foreach k $loops
    let t = t{$kind}{$k}
    let mag = vdb(t)
    let ph = cph(t)*180/pi
    let lfdb = mag[i100k]
    let lfph = ph[i100k]
    let pm = 0
    let gm = 0
    if lfdb > 20 and abs(lfph) < 30 and mag[nf-1] < 0
      meas ac ugf_ota{$k}_{$kind}_hz when mag=0 fall=1
      let fu = ugf_ota{$k}_{$kind}_hz
      meas ac phase_ota{$k}_{$kind}_deg find ph at=$&fu
      let pm = 180 + phase_ota{$k}_{$kind}_deg
      if pm < 0 or pm > 180
        let pm = 0
      end
      if ph[nf-1] < -180
        meas ac f180_ota{$k}_{$kind}_hz when ph=-180 fall=1
        let f180 = f180_ota{$k}_{$kind}_hz
        meas ac gain180_ota{$k}_{$kind}_db find mag at=$&f180
        let gm = -gain180_ota{$k}_{$kind}_db
      else
        let gm = -mag[nf-1]
      end
    end
    echo "lf_ota{$k}_{$kind}_db = $&lfdb"
    echo "lf_ota{$k}_{$kind}_phase_deg = $&lfph"
    echo "pm_ota{$k}_{$kind}_deg = $&pm"
    echo "gm_ota{$k}_{$kind}_db = $&gm"
    if pm < pmmin
      let pmmin = pm
    end
    if gm < gmmin
      let gmmin = gm
    end
  end
end
if $okop = 0
  let pmmin = 0
end
echo "phase_margin_deg = $&pmmin"
echo "gain_margin_db = $&gmmin"

* NOISE
* Output noise of each integrator with its I-phase loop closed, from 1 MHz up: the noise it holds
* when I opens. Below 1 MHz the bench's 20 Meg holding resistors would count. ngspice gives the
* integrated noise in volts. The model reads it as an estimate from .noise.
foreach s a b
  noise v(op1_$s, on1_$s) vd1p_$s dec 20 1Meg 10G
  let tmp = onoise_total*1e6
  echo "int1_noise_{$s}_uv = $&tmp"
  noise v(op2_$s, on2_$s) vd2p_$s dec 20 1Meg 10G
  let tmp = onoise_total*1e6
  echo "int2_noise_{$s}_uv = $&tmp"
end
rusage time
.endc
.end
