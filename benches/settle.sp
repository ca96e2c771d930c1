Watfold first integrator settling, full-scale step in both gain modes

.param vb={min(vddd, 1.1)}
.param vbst={vcm + vb}
.param tph={40n/3}
.param t0=2n
.param nf=4
.param thold=60n
.param tstep={t0 + nf*6*tph + 0.5*tph + 0.1n}

* MODE AND INPUT
* hgmode 1 is the 14 dB mode. The input is the full scale of the mode, so its tap charge equals the
* DAC charge at full code: Cs*vid = Cdac*(vrefp - vrefn), with Cs 40 or 8 units and Cdac 8 units.
.param hgmode=1
.param csu={8 + 32*hgmode}
.param vid={(vrefp - vrefn)*8/csu}
.param vgp={vcm + vid/2 + vb}
.param vgn={vcm - vid/2 + vb}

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
xbias vdda 0 vddd 0 vcm vcmi vboost vcmo pbias pcas ncas nbias wf_bias

* INPUT
* constant full-scale differential input through 100 ohm a side
vinp inp_s 0 {vcm + vid/2}
rinp inp_s inp 100
vinn inn_s 0 {vcm - vid/2}
rinn inn_s inn 100

* SWITCH GATES
* Every line starts in a reset state that defines each floating plate for the operating point:
* all gates on except the plate shorts and the CMFB integrate phase, so the taps hold a valid sample
* and the summing nodes sit at vcmi. The frame sequence starts at t0, with 0.1 ns edges behind 100 ohm.
* SAMPLING PHASES
* set k samples in Pk of every frame before the step frame; e falls 0.2 ns before its input switch
vgp6r gp6_r 0 pwl(0 {vgp} 0.5n {vgp} 0.6n 0)
vgp6p gp6_p gp6_r pulse(0 {vgp} {t0+0*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgp6 gp6_p gp6 100
vgn6r gn6_r 0 pwl(0 {vgn} 0.5n {vgn} 0.6n 0)
vgn6p gn6_p gn6_r pulse(0 {vgn} {t0+0*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgn6 gn6_p gn6 100
vpe6r pe6_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vpe6p pe6_p pe6_r pulse(0 {vddd} {t0+0*tph+0.1n} 0.1n 0.1n {tph-0.6n} {6*tph} {nf})
rpe6 pe6_p pe6 100
vgp1r gp1_r 0 pwl(0 {vgp} 0.5n {vgp} 0.6n 0)
vgp1p gp1_p gp1_r pulse(0 {vgp} {t0+1*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgp1 gp1_p gp1 100
vgn1r gn1_r 0 pwl(0 {vgn} 0.5n {vgn} 0.6n 0)
vgn1p gn1_p gn1_r pulse(0 {vgn} {t0+1*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgn1 gn1_p gn1 100
vpe1r pe1_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vpe1p pe1_p pe1_r pulse(0 {vddd} {t0+1*tph+0.1n} 0.1n 0.1n {tph-0.6n} {6*tph} {nf})
rpe1 pe1_p pe1 100
vgp2r gp2_r 0 pwl(0 {vgp} 0.5n {vgp} 0.6n 0)
vgp2p gp2_p gp2_r pulse(0 {vgp} {t0+2*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgp2 gp2_p gp2 100
vgn2r gn2_r 0 pwl(0 {vgn} 0.5n {vgn} 0.6n 0)
vgn2p gn2_p gn2_r pulse(0 {vgn} {t0+2*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgn2 gn2_p gn2 100
vpe2r pe2_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vpe2p pe2_p pe2_r pulse(0 {vddd} {t0+2*tph+0.1n} 0.1n 0.1n {tph-0.6n} {6*tph} {nf})
rpe2 pe2_p pe2 100
vgp3r gp3_r 0 pwl(0 {vgp} 0.5n {vgp} 0.6n 0)
vgp3p gp3_p gp3_r pulse(0 {vgp} {t0+3*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgp3 gp3_p gp3 100
vgn3r gn3_r 0 pwl(0 {vgn} 0.5n {vgn} 0.6n 0)
vgn3p gn3_p gn3_r pulse(0 {vgn} {t0+3*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgn3 gn3_p gn3 100
vpe3r pe3_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vpe3p pe3_p pe3_r pulse(0 {vddd} {t0+3*tph+0.1n} 0.1n 0.1n {tph-0.6n} {6*tph} {nf})
rpe3 pe3_p pe3 100
vgp4r gp4_r 0 pwl(0 {vgp} 0.5n {vgp} 0.6n 0)
vgp4p gp4_p gp4_r pulse(0 {vgp} {t0+4*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgp4 gp4_p gp4 100
vgn4r gn4_r 0 pwl(0 {vgn} 0.5n {vgn} 0.6n 0)
vgn4p gn4_p gn4_r pulse(0 {vgn} {t0+4*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgn4 gn4_p gn4 100
vpe4r pe4_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vpe4p pe4_p pe4_r pulse(0 {vddd} {t0+4*tph+0.1n} 0.1n 0.1n {tph-0.6n} {6*tph} {nf})
rpe4 pe4_p pe4 100
vgp5r gp5_r 0 pwl(0 {vgp} 0.5n {vgp} 0.6n 0)
vgp5p gp5_p gp5_r pulse(0 {vgp} {t0+5*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgp5 gp5_p gp5 100
vgn5r gn5_r 0 pwl(0 {vgn} 0.5n {vgn} 0.6n 0)
vgn5p gn5_p gn5_r pulse(0 {vgn} {t0+5*tph+0.1n} 0.1n 0.1n {tph-0.4n} {6*tph} {nf})
rgn5 gn5_p gn5 100
vpe5r pe5_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vpe5p pe5_p pe5_r pulse(0 {vddd} {t0+5*tph+0.1n} 0.1n 0.1n {tph-0.6n} {6*tph} {nf})
rpe5 pe5_p pe5 100

* TAP DUMP WINDOWS
* I1 of the step frame is held so that its settled value is known
vi1r i1_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vi1p i1_p i1_r pulse(0 {vddd} {t0+0.5*tph+0.1n} 0.1n 0.1n 19.4n {6*tph} {nf})
vi1h i1_h i1_p pwl(0 0 {tstep} 0 {tstep+0.1n} {vddd} {tstep+thold} {vddd} {tstep+thold+0.1n} 0)
ri1 i1_h i1 100
vbi1r bi1_r 0 dc 0
vbi1p bi1_p bi1_r pulse(0 {vbst} {t0+0.5*tph+0.1n} 0.1n 0.1n 19.4n {6*tph} {nf})
vbi1h bi1_h bi1_p pwl(0 0 {tstep} 0 {tstep+0.1n} {vbst} {tstep+thold} {vbst} {tstep+thold+0.1n} 0)
rbi1 bi1_h bi1 100
vi2r i2_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vi2p i2_p i2_r pulse(0 {vddd} {t0+2.5*tph+0.1n} 0.1n 0.1n 19.4n {6*tph} {nf})
ri2 i2_p i2 100
vbi2r bi2_r 0 dc 0
vbi2p bi2_p bi2_r pulse(0 {vbst} {t0+2.5*tph+0.1n} 0.1n 0.1n 19.4n {6*tph} {nf})
rbi2 bi2_p bi2 100
vi3r i3_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vi3p i3_p i3_r pulse(0 {vddd} {t0+4.5*tph+0.1n} 0.1n 0.1n 19.4n {6*tph} {nf})
ri3 i3_p i3 100
vbi3r bi3_r 0 dc 0
vbi3p bi3_p bi3_r pulse(0 {vbst} {t0+4.5*tph+0.1n} 0.1n 0.1n 19.4n {6*tph} {nf})
rbi3 bi3_p bi3 100

* EVERY I AND G WINDOW: DAC, CMFB AND STAGE 2
viar ia_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
viap ia_p ia_r pulse(0 {vddd} {t0+0.5*tph+0.1n} 0.1n 0.1n 19.4n {2*tph} {3*nf})
viah ia_h ia_p pwl(0 0 {tstep} 0 {tstep+0.1n} {vddd} {tstep+thold} {vddd} {tstep+thold+0.1n} 0)
ria ia_h ia 100
vbiar bia_r 0 dc 0
vbiap bia_p bia_r pulse(0 {vbst} {t0+0.5*tph+0.1n} 0.1n 0.1n 19.4n {2*tph} {3*nf})
vbiah bia_h bia_p pwl(0 0 {tstep} 0 {tstep+0.1n} {vbst} {tstep+thold} {vbst} {tstep+thold+0.1n} 0)
rbia bia_h bia 100
vgar ga_r 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0)
vgap ga_p ga_r pulse(0 {vddd} {t0} 0.1n 0.1n 6.167n {2*tph} {3*nf+1})
rga ga_p ga 100
vbgar bga_r 0 pwl(0 {vbst} 0.5n {vbst} 0.6n 0)
vbgap bga_p bga_r pulse(0 {vbst} {t0} 0.1n 0.1n 6.167n {2*tph} {3*nf+1})
rbga bga_p bga 100

* GAIN STEERING
vhg hg_s 0 {vddd*hgmode}
rhg hg_s hg 100
vlg lg_s 0 {vddd*(1 - hgmode)}
rlg lg_s lg 100

* DAC CODE
* full code 4 until the gap before the step, then code 0, so the step window integrates twice full scale
vcode code_s 0 pwl(0 {vddd} {tstep-6n} {vddd} {tstep-5.9n} 0)
rcode code_s code 100

* FIRST INTEGRATOR
xsamp 0 inp inn sump sumn vcmi gp1 gp2 gp3 gp4 gp5 gp6 gn1 gn2 gn3 gn4 gn5 gn6
+ pe1 pe2 pe3 pe4 pe5 pe6 i1 i2 i3 bi1 bi2 bi3 hg lg wf_sampler
xdac vdda 0 vddd 0 vrefp vrefn vcm vcmi sump sumn ia ga bga code code code code
+ a0 a0b b0 b0b a1 a1b b1 b1b a2 a2b b2 b2b a3 a3b b3 b3b wf_dac
xota1 vdda 0 sump sumn outp outn vcmo pbias pcas ncas nbias bga bia wf_ota1
* Cint1 is 32 units a side, built as four 8-unit plates
xci1p outn sump cap_cmim w=28.28u l=28.28u
xci2p outn sump cap_cmim w=28.28u l=28.28u
xci3p outn sump cap_cmim w=28.28u l=28.28u
xci4p outn sump cap_cmim w=28.28u l=28.28u
xci1n outp sumn cap_cmim w=28.28u l=28.28u
xci2n outp sumn cap_cmim w=28.28u l=28.28u
xci3n outp sumn cap_cmim w=28.28u l=28.28u
xci4n outp sumn cap_cmim w=28.28u l=28.28u
xwop outp 0 cparasitic c=0.1p
xwon outn 0 cparasitic c=0.1p

* CMFB NODE DC PATHS
* The SC refresh sets each CMFB node by charge, which the operating point cannot see. A bench source
* behind 20 Meg holds it at the level where the refresh moves no charge (output common mode minus the
* node equals vcmo minus nbias), found by a search on the operating point below. Its time constant
* is near 10 us, so it does not act within the run. A larger resistor loses the node to the leakage
* of the off CMFB switches at 85 C.
.param hold1=0.4
.param hold2=0.4
vh1 h1 0 {hold1}
rh1 h1 xota1.ctrl 20Meg
vh2 h2 0 {hold2}
rh2 h2 xota2.ctrl 20Meg

* SECOND INTEGRATOR
* C2 samples y1 through its boosted switch in G; Cint2 is 2 units a side, the flash 0.5 pF a side
* Cross DAC2's element 2 and 3 lines: DAC2 then reads code 2 at either DAC1 code, so its charge is
* zero as when the loop balances y1, and y2 stays in range. Each line keeps its own gate load.
xst2 vdda 0 outp outn sum2p sum2n vcm vcmi vrefp vrefn ia ga bia bga
+ a0 a0b b0 b0b a1 a1b b1 b1b b2 b2b a2 a2b b3 b3b a3 a3b wf_stage2
xota2 vdda 0 sum2p sum2n out2p out2n vcmo pbias pcas ncas nbias bga bia wf_ota2
xci2pa out2n sum2p cap_cmim w=10u l=10u
xci2pb out2n sum2p cap_cmim w=10u l=10u
xci2na out2p sum2n cap_cmim w=10u l=10u
xci2nb out2p sum2n cap_cmim w=10u l=10u
xfl2p out2p 0 cparasitic c=0.5p
xfl2n out2n 0 cparasitic c=0.5p

.csparam tstep={tstep}
.csparam thold={thold}
.csparam vid={vid}
.csparam csu={csu}
.csparam vref={vrefp - vrefn}
.csparam tloop={2*tph}

.control
set num_threads=1
* noopiter skips the direct Newton attempt of each operating point, which fails at every op of
* this deck before gmin stepping solves it. The levels and the runs are the same.
option method=gear reltol=1e-4 noopiter
set filetype=ascii
save outp outn out2p out2n nbias vcmo xota1.ctrl xota2.ctrl

* CMFB SEARCH
* bisection on both holding sources at once between nbias - 0.15 V and nbias + 0.15 V; each error
* falls as its source rises. The state is kept in variables because each op opens a new plot.
op
let tmp = v(nbias) - 0.15
set lo1 = "$&tmp"
set lo2 = "$&tmp"
let tmp = v(nbias) + 0.15
set hi1 = "$&tmp"
set hi2 = "$&tmp"
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let mid = ($lo1 + $hi1)/2
  set mid1 = "$&mid"
  let mid = ($lo2 + $hi2)/2
  set mid2 = "$&mid"
  alter vh1 dc = $mid1
  alter vh2 dc = $mid2
  op
  let f1 = (v(outp) + v(outn))/2 - v(xota1.ctrl) - v(vcmo) + v(nbias)
  let f2 = (v(out2p) + v(out2n))/2 - v(xota2.ctrl) - v(vcmo) + v(nbias)
  if f1 > 0
    set lo1 = "$mid1"
  else
    set hi1 = "$mid1"
  end
  if f2 > 0
    set lo2 = "$mid2"
  else
    set hi2 = "$mid2"
  end
end
let tmp = 1e3*f1
echo "cmfb_search_error_mv = $&tmp"

* BOTH MODES
* A mode fails (999) unless the output common mode moved less than 1 mV over the two loop cycles
* before the step, the differential output sat within 15% of the step from zero and ramped
* steadily over the two frames before it (each frame's move less than 5% of the step, the two
* moves within 0.2% of the step of each other), the step has the sign and 0.97 to 1.0 of the size
* that the capacitor ratio gives, the held window ends settled (less than 0.05% of the step in its
* last 10 ns), and y2 stayed within 0.3 V differential over the frame before the step.
* The extracted taps and the schematic DAC hold about 0.8% different charge at full scale, so the output
* ramps before the step instead of holding still. The ramp prints as pre_step_ramp_pct. Settling
* is counted from the opening edge of the step window. The output common mode also prints as its
* mean offset from vcmo over the two loop cycles before the step.
foreach mode 1 0
  alterparam hgmode = $mode
  alterparam hold1 = $mid1
  alterparam hold2 = $mid2
  * reset clears the analysis time: print it first
  rusage time
  reset
  let tstop = tstep + thold + 0.2e-9
  * The print step sets a 50 ps step limit, which the steadiness check needs: at 0.1 ns the output
  * common mode moves by 1.05 mV over two loop cycles at ff_hot (0.31 mV at 50 ps).
  tran 50p $&tstop 0
  let vod = v(outp) - v(outn)
  let ocm = (v(outp) + v(outn))/2
  let expected = -(csu*vid + 8*vref)/32
  let tb = tstep - 0.2e-9
  let tc2 = tb - 2*tloop
  let tf1 = tb - 6*tloop
  let tr1 = tb - 3*tloop
  let te1 = tstep + thold - 15e-9
  let te2 = tstep + thold - 5e-9
  meas tran before_mode{$mode} find vod at=$&tb
  meas tran frame_before_mode{$mode} find vod at=$&tf1
  meas tran ramp1_mode{$mode} find vod at=$&tr1
  meas tran cm_before_mode{$mode} find ocm at=$&tb
  meas tran cm_earlier_mode{$mode} find ocm at=$&tc2
  meas tran held_mode{$mode} find vod at=$&te1
  meas tran final_mode{$mode} find vod at=$&te2
  let ocmoff = ocm - v(vcmo)
  let vod2 = abs(v(out2p) - v(out2n))
  meas tran y2_max_mode{$mode} max vod2 from=$&tf1 to=$&tb
  meas tran cm_off_mode{$mode} avg ocmoff from=$&tc2 to=$&tb
  let before = before_mode{$mode}
  let final = final_mode{$mode}
  let step = final - before
  let ratio = step/expected
  let cmdrift = 1e3*abs(cm_before_mode{$mode} - cm_earlier_mode{$mode})
  let move1 = (before - ramp1_mode{$mode})/abs(expected)
  let move2 = (ramp1_mode{$mode} - frame_before_mode{$mode})/abs(expected)
  let dmdrift = abs(move1)
  let unsteady = abs(move1 - move2)
  let offset = abs(before)/abs(expected)
  let endslope = abs(final - held_mode{$mode})/abs(expected)
  let y2max = y2_max_mode{$mode}
  let ok = 1
  if cmdrift > 1 or dmdrift > 5e-2 or unsteady > 2e-3 or offset > 0.15 or ratio < 0.97 or ratio > 1.0 or endslope > 5e-4
    let ok = 0
  end
  if y2max > 0.3
    let ok = 0
  end
  let settle = 999
  let tau = 999
  if ok = 1
    let err = abs(vod - final)/abs(step)
    meas tran cross02_mode{$mode} when err=0.002 cross=last from=$&tstep to=$&te2
    meas tran cross2_mode{$mode} when err=0.02 cross=last from=$&tstep to=$&te2
    meas tran cross05_mode{$mode} when err=0.005 cross=last from=$&tstep to=$&te2
    let settle = (cross02_mode{$mode} - tstep)*1e9
    let tau = (cross05_mode{$mode} - cross2_mode{$mode})/ln(4)*1e9
  end
  let cmout = cm_before_mode{$mode}
  set name = "0db"
  if $mode = 1
    set name = "14db"
  end
  echo "step_ratio_{$name} = $&ratio"
  echo "out_cm_{$name}_v = $&cmout"
  echo "out_cm_drift_{$name}_mv = $&cmdrift"
  echo "y2_max_{$name}_v = $&y2max"
  let tmp = 100*move1
  echo "pre_step_ramp_{$name}_pct = $&tmp"
  let tmp = 100*unsteady
  echo "pre_step_unsteady_{$name}_pct = $&tmp"
  let tmp = 1e3*cm_off_mode{$mode}
  echo "out_cm_from_vcmo_{$name}_mv = $&tmp"
  echo "settle_{$name}_ns = $&settle"
  echo "tau_{$name}_ns = $&tau"
  set settle{$mode} = "$&settle"
  set tau{$mode} = "$&tau"
  * step waveform for the datasheet plot, 2 ns before the step to the final read
  set tranplot = $curplot
  let cut-tstart = tstep - 2e-9
  let cut-tstop = te2
  cutout vod
  write settle_{$name}.raw vod
  setplot $tranplot
end
let worst = $settle1
let worsttau = $tau1
if $settle0 > $settle1
  let worst = $settle0
  let worsttau = $tau0
end
echo "settle_ns = $&worst"
echo "tau_ns = $&worsttau"
rusage time
.endc
.end
