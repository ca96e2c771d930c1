Watfold whole modulator converting a coherent sine

* The command bench sets gainhi and amp for each mode. Three cycles fall in 128 outputs at
* 37.5 MS/s, kept after 16 settling outputs.
.param gainhi=0
.param amp=0.2506
* gain_hi flips at tgain; the default lies beyond the run
.param tgain=1
.param fin=878.90625k
.param trst=40n

* SUPPLIES AND REFERENCES
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1
vsd vddd_s 0 {vddd}
rsd vddd_s vddd 1
vcms vcm_s 0 {vcm}
rcm vcm_s vcm 10
vrps vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 10
vrns vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 10

* INPUT, 100 OHM A SIDE
vip inp_s 0 sin({vcm} {amp/2} {fin} 0 0 0)
rip inp_s inp 100
vin inn_s 0 sin({vcm} {-amp/2} {fin} 0 0 0)
rin inn_s inn 100

* CLOCK AND CONTROL
* 75 MHz, first rising edge at 5 ns, 50 ps edges
vclk clk_s 0 pulse(0 {vddd} 5n 50p 50p 6.6167n 13.3333n)
rclk clk_s clk75 50
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+0.1n} {vddd})
rrst rst_s rst_n 1k
vgain gain_s 0 pwl(0 {gainhi*vddd} {tgain} {gainhi*vddd} {tgain+0.1n} {(1-gainhi)*vddd})
rgain gain_s gain_hi 1k

* MODULATOR
Xdut vdda 0 vddd 0 inp inn vcm vrefp vrefn clk75 rst_n gain_hi word0 word1 word2 valid wf_modulator
.include spice/wf_flash.spice
.include spice/wf_timing.spice
.include spice/wf_int1.spice
.include spice/wf_int2.spice
.include spice/wf_modulator.spice

* START NEAR THE OPERATING POINT
* The summing and CMFB nodes have no DC path while the switches are open, so the operating point
* does not converge. The run starts from these typical values instead and settles in 16 outputs.
* Values are the operating point of the loop bench at tt in G, with its CMFB nodes searched.
.ic v(vdda)={vdd} v(vddd)={vddd} v(vcm)={vcm} v(vrefp)={vrefp} v(vrefn)={vrefn}
.ic v(inp)={vcm} v(inn)={vcm}
.ic v(xdut.vcmi)=0.258 v(xdut.vboost)=1.104 v(xdut.vcmo)=0.5592 v(xdut.nbias)=0.4220
.ic v(xdut.pbias)=0.624 v(xdut.pcas)=0.3847 v(xdut.ncas)=0.7187
.ic v(xdut.xbias.cmiref)=0.2753 v(xdut.xbias.fgate)=0.8114 v(xdut.xbias.fdrain)=0.4485
.ic v(xdut.xbias.pgate)=0.7384 v(xdut.xbias.lmir)=0.7006 v(xdut.xbias.lfb)=0.6022
.ic v(xdut.xbias.ncore)=0.2414 v(xdut.xbias.core)=0.0762 v(xdut.xbias.ncasd)=0.4784
.ic v(xdut.xbias.pcasd)=0.7164 v(xdut.xbias.ltail)=0.2813
.ic v(xdut.sump)=0.258 v(xdut.sumn)=0.258 v(xdut.y1p)=0.5592 v(xdut.y1n)=0.5592
.ic v(xdut.xint1.xota.ctrl)=0.4221 v(xdut.xint1.xota.tail)=0.6606
.ic v(xdut.xint1.xota.foldp)=0.2756 v(xdut.xint1.xota.foldn)=0.2756
.ic v(xdut.xint1.xota.topp)=0.9127 v(xdut.xint1.xota.topn)=0.9127
.ic v(xdut.xint1.xota.rtp)=0.5592 v(xdut.xint1.xota.rtn)=0.5592
.ic v(xdut.xint1.xota.rbp)=0.4220 v(xdut.xint1.xota.rbn)=0.4220
.ic v(xdut.xint2.sump)=0.258 v(xdut.xint2.sumn)=0.258 v(xdut.y2p)=0.5605 v(xdut.y2n)=0.5605
.ic v(xdut.xint2.xota.ctrl)=0.4235 v(xdut.xint2.xota.tail)=0.6911
.ic v(xdut.xint2.xota.foldp)=0.2676 v(xdut.xint2.xota.foldn)=0.2676
.ic v(xdut.xint2.xota.topp)=0.9105 v(xdut.xint2.xota.topn)=0.9105
.ic v(xdut.xint2.xota.rtp)=0.5592 v(xdut.xint2.xota.rtn)=0.5592
.ic v(xdut.xint2.xota.rbp)=0.4220 v(xdut.xint2.xota.rbn)=0.4220

* xtrtol keeps the usual truncation tolerance; d_cosim would otherwise cut it to 1
.options method=gear reltol=2e-3 klu xtrtol=7
.control
set num_threads=1
set filetype=ascii
save word0 word1 word2 valid i(vsa) i(vsd) i(vcms) i(vrps) i(vrns)
tran 0.1n 3920n 0 0.25n uic
write modulator.raw word0 word1 word2 valid i(vsa) i(vsd) i(vcms) i(vrps) i(vrns)
* 'rusage totaltime' printed nothing: 'time' is the keyword for the analysis CPU time
rusage time tranpoints accept rejected traniter
.endc
.end
