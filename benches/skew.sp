Watfold Pe skew through the phase drivers and alias rejection of the sampled tap charges

* verify/skew.py reads the Pe lines at the sampler's gates and the charge each I window dumps into
* the summing nodes, which a bench virtual ground holds at vcmi.
.param gainhi=0
.param alow=0.125
.param flow=1.5Meg
.param aalias=0.125
.param falias=36.5Meg
.param tstop=2.15u

* SUPPLIES
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1
vsd vddd_s 0 {vddd}
rsd vddd_s vddd 1
vcms vcm_s 0 {vcm}
rcm vcm_s vcm 10
xbias vdda 0 vddd 0 vcm vcmi vboost vcmo pbias pcas ncas nbias wf_bias

* INPUT, 100 OHM A SIDE
* a -6 dBFS tone at 1.5 MHz for the pass band and a -6 dBFS tone at 36.5 MHz for the alias
vlp inp_t 0 sin({vcm} {alow} {flow})
vap inp_s inp_t sin(0 {aalias} {falias})
rip inp_s inp 100
vln inn_t 0 sin({vcm} {-alow} {flow})
van inn_s inn_t sin(0 {-aalias} {falias})
rin inn_s inn 100

* CLOCK AND CONTROL
* 75 MHz, first rising edge at 5 ns, 50 ps edges; flash code held at mid scale
vclk clk_s 0 pulse(0 {vddd} 5n 50p 50p 6.6167n 13.3333n)
rclk clk_s clk75 50
vrst rst_s 0 pwl(0 0 40n 0 40.1n {vddd})
rrst rst_s rst_n 1k
vgain gain_s 0 {gainhi*vddd}
rgain gain_s gain_hi 1k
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
* ideal copies of vcmi; the series sources carry the dumped charge
esp vgp 0 vcmi 0 1
vqp vgp sump 0
esn vgn 0 vcmi 0 1
vqn vgn sumn 0

.tran 0.05n {tstop} 0 0.1n
.options method=gear reltol=1e-4 klu xtrtol=7
.control
set num_threads=1
set filetype=ascii
save pe1 pe2 pe3 pe4 pe5 pe6 i1 i2 i3 i(vqp) i(vqn) vboost inp inn
run
write skew.raw pe1 pe2 pe3 pe4 pe5 pe6 i1 i2 i3 i(vqp) i(vqn) vboost inp inn
rusage time
.endc
.end
