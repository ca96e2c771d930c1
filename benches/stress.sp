Watfold oxide stress of the sampler, bootstraps and boosters under an overload input

* verify/stress.py sets the input of each case and writes the saved nodes into saves.spice.
* The summing nodes are a bench virtual ground at vcmi, so the dump switches see what OTA1 holds.
.param amp=0.375
.param fin=0.5Meg
.param phin=18
.param bamp=0
.param fblk=37Meg
.param tstop=1.5u

* SUPPLIES
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1
vsd vddd_s 0 {vddd}
rsd vddd_s vddd 1
vcms vcm_s 0 {vcm}
rcm vcm_s vcm 10
xbias vdda 0 vddd 0 vcm vcmi vboost vcmo pbias pcas ncas nbias wf_bias

* INPUT, 100 OHM A SIDE
* tone amplitude amp a side, peaks at 0.4 and 1.4 us (phase phin); optional blocker of bamp a side
vip inp_t 0 sin({vcm} {amp} {fin} 0 0 {phin})
vbp inp_s inp_t sin(0 {bamp} {fblk} 0 0 90)
rip inp_s inp 100
vin inn_t 0 sin({vcm} {-amp} {fin} 0 0 {phin})
vbn inn_s inn_t sin(0 {-bamp} {fblk} 0 0 90)
rin inn_s inn 100

* CLOCK AND CONTROL
* 75 MHz, 50 ps edges; 0 dB mode; flash code held at mid scale
vclk clk_s 0 pulse(0 {vddd} 5n 50p 50p 6.6167n 13.3333n)
rclk clk_s clk75 50
vrst rst_s 0 pwl(0 0 40n 0 40.1n {vddd})
rrst rst_s rst_n 1k
rgain gain_hi 0 1k
rd0 d0 vddd 1k
rd1 d1 vddd 1k
rd2 d2 0 1k
rd3 d3 0 1k

* PHASES AND SAMPLER
Xtiming vddd 0 vboost vcm inp inn clk75 rst_n gain_hi d0 d1 d2 d3
+ gp1 gp2 gp3 gp4 gp5 gp6 gn1 gn2 gn3 gn4 gn5 gn6 pe1 pe2 pe3 pe4 pe5 pe6
+ i1 i2 i3 bi1 bi2 bi3 ia bia ga bga lat hg lg word0 word1 word2 valid wf_timing
Xsampler 0 inp inn sump sumn vcmi gp1 gp2 gp3 gp4 gp5 gp6 gn1 gn2 gn3 gn4 gn5 gn6
+ pe1 pe2 pe3 pe4 pe5 pe6 i1 i2 i3 bi1 bi2 bi3 hg lg wf_sampler
.include spice/wf_timing.spice

* VIRTUAL GROUND
* ideal copies of vcmi, so the summing nodes draw nothing from the bias
esp sump 0 vcmi 0 1
esn sumn 0 vcmi 0 1

.include saves.spice

* 0.1 ns largest step, so no edge overshoot falls between points
.tran 0.05n {tstop} 0 0.1n
.options method=gear reltol=1e-4 klu xtrtol=7
.control
set num_threads=1
set filetype=ascii
run
write stress.raw
rusage time
.endc
.end
