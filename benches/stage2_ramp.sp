Watfold stage-2 sampling of a slow ramp through the boosted switch

* y1p ramps 0.4 to 0.7 V and y1n 0.7 to 0.4 V over 1 us, so each C2 sampling switch crosses the
* whole band where only a boosted NMOS conducts. benches/stage2_ramp_post.py compares the charge
* each I window dumps with C2 times the differential y1 at the end of its G window.
.param tph={40n/3}
.param t0=20n
.param vb={min(vddd, 1.1)}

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

* RAMP ON Y1
vy1p y1p_s 0 pwl(0 0.4 100n 0.4 1100n 0.7 1300n 0.7)
ry1p y1p_s y1p 10
vy1n y1n_s 0 pwl(0 0.7 100n 0.7 1100n 0.4 1300n 0.4)
ry1n y1n_s y1n 10

* G AND I WINDOWS
* G 6.17 ns and I 19.4 ns in every 26.7 ns loop cycle, 0.1 ns edges behind 100 ohm
vga ga_s 0 pulse(0 {vddd} {t0} 0.1n 0.1n 6.167n {2*tph})
rga ga_s ga 100
via ia_s 0 pulse(0 {vddd} {t0+0.5*tph+0.1n} 0.1n 0.1n 19.4n {2*tph})
ria ia_s ia 100
xbga vddd 0 vboost vcm ga bga wf_booster
xbia vddd 0 vboost vcm ia bia wf_booster

* DAC2 STEERING
* every element open, so DAC2 moves no charge
voff off 0 0
von on 0 {vddd}

* STAGE 2 UNDER TEST
xst2 vdda 0 y1p y1n sum2p sum2n vcm vcmi vrefp vrefn ia ga bia bga
+ off on off on off on off on off on off on off on off on wf_stage2

* C2 REFERENCE
* the same four MIM units on a 1 V/us ramp, so their current gives C2 at this corner
vcr cr_s 0 pwl(0 0 1300n 1.3)
vcq cr_s cr 0
xcra cr 0 cap_cmim w=10u l=10u
xcrb cr 0 cap_cmim w=10u l=10u
xcrc cr 0 cap_cmim w=10u l=10u
xcrd cr 0 cap_cmim w=10u l=10u

* VIRTUAL GROUNDS
* ideal copies of vcmi; the series sources carry the dumped charge
esp vgp 0 vcmi 0 1
vqp vgp sum2p 0
esn vgn 0 vcmi 0 1
vqn vgn sum2n 0

.tran 0.05n 1300n 0 0.2n
.options method=gear reltol=1e-4
.control
set num_threads=1
set filetype=ascii
save ga ia bga y1p y1n i(vqp) i(vqn) i(vcq)
run
write stage2_ramp.raw ga ia bga y1p y1n i(vqp) i(vqn) i(vcq)
rusage time
.endc
.end
