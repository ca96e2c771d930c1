Watfold start-up from a supply ramp with the clock running

* Every supply and reference ramps from zero in 100 ns with no operating point. The clock runs
* from the start and reset is released 50 ns after the ramp.
.param tramp=100n
.param trst=150n
* record end, set by the bench script
.param tstop=741n

* SUPPLIES AND REFERENCES
vsa vdda_s 0 pwl(0 0 {tramp} {vdd})
rsa vdda_s vdda 1
vsd vddd_s 0 pwl(0 0 {tramp} {vddd})
rsd vddd_s vddd 1
vcms vcm_s 0 pwl(0 0 {tramp} {vcm})
rcm vcm_s vcm 10
vrps vrefp_s 0 pwl(0 0 {tramp} {vrefp})
rrp vrefp_s vrefp 10
vrns vrefn_s 0 pwl(0 0 {tramp} {vrefn})
rrn vrefn_s vrefn 10

* INPUT AT ITS COMMON MODE, 100 OHM A SIDE
vinc in_s 0 pwl(0 0 {tramp} {vcm})
rip in_s inp 100
rin in_s inn 100

* CLOCK AND CONTROL
vclk clk_s 0 pulse(0 {vddd} 5n 50p 50p 6.6167n 13.3333n)
rclk clk_s clk75 50
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+0.1n} {vddd})
rrst rst_s rst_n 1k
rgain gain_hi 0 1k

* MODULATOR
Xdut vdda 0 vddd 0 inp inn vcm vrefp vrefn clk75 rst_n gain_hi word0 word1 word2 valid wf_modulator
.include spice/wf_flash.spice
.include spice/wf_timing.spice
.include spice/wf_int1.spice
.include spice/wf_int2.spice
.include spice/wf_modulator.spice

* UNIT MIRROR PROBE
* same device and drain level as in the design-value deck
vprobe probe 0 0.4
XMprobe probe xdut.nbias 0 0 sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.csparam tstop={tstop}

* 1 ns step limit for the quiet part of each clock phase, since the edges set the step elsewhere.
* Against a 0.25 ns limit the window averages move by 1 mV at most at tt and ff_hot.
.options method=gear reltol=2e-3 klu xtrtol=7
.control
set num_threads=1
set filetype=ascii
save i(vprobe) xdut.y1p xdut.y1n xdut.y2p xdut.y2n xdut.sump xdut.sumn
tran 0.1n $&tstop 0 1n uic
write startup.raw i(vprobe) xdut.y1p xdut.y1n xdut.y2p xdut.y2n xdut.sump xdut.sumn
rusage time
.endc
.end
