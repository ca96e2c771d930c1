Watfold tap charges of the sampling array alone, both gain modes

* The input holds one level a phase, as in the whole-circuit taps bench. Gates come from ideal
* sources and each summing node sits on an ideal virtual ground at vcmi; the charge it delivers
* is integrated into qp and qn (1 V per pC). Cycles 1 to 5 run in 0 dB mode, 6 to 10 in 14 dB mode.

.param tp={80n/6}
* the phase drivers swing to the digital supply, which every corner holds equal to vdd
.param vb={min(vdd, 1.1)}
.param vbst={vcm + vb}
.param vcmi=0.25
* staircase step, volts differential, as in the whole-circuit bench
.param alow=0.13
.param ahigh=0.026

* REFERENCES
vcms vcm 0 {vcm}
vcmis vcmi 0 {vcmi}
vbs vboost 0 {vbst}

* INPUT STAIRCASE
* levels of watfold/taps.py STAIRCASE, each moving with the P rise of its phase
vinp inp_s 0 pwl(
+ 0 {vcm} {0*tp+0.3n} {vcm} {0*tp+0.4n} {vcm-1*alow} {1*tp+0.3n} {vcm-1*alow}
+ {1*tp+0.4n} {vcm-1.5*alow} {2*tp+0.3n} {vcm-1.5*alow} {2*tp+0.4n} {vcm-1*alow} {3*tp+0.3n} {vcm-1*alow}
+ {3*tp+0.4n} {vcm+1*alow} {4*tp+0.3n} {vcm+1*alow} {4*tp+0.4n} {vcm+1.5*alow} {5*tp+0.3n} {vcm+1.5*alow}
+ {5*tp+0.4n} {vcm-1.5*alow} {6*tp+0.3n} {vcm-1.5*alow} {6*tp+0.4n} {vcm-1*alow} {7*tp+0.3n} {vcm-1*alow}
+ {7*tp+0.4n} {vcm-1*alow} {8*tp+0.3n} {vcm-1*alow} {8*tp+0.4n} {vcm+1.5*alow} {9*tp+0.3n} {vcm+1.5*alow}
+ {9*tp+0.4n} {vcm-1*alow} {10*tp+0.3n} {vcm-1*alow} {10*tp+0.4n} {vcm-1*alow} {11*tp+0.3n} {vcm-1*alow}
+ {11*tp+0.4n} {vcm-1*alow} {12*tp+0.3n} {vcm-1*alow} {12*tp+0.4n} {vcm-1*alow} {13*tp+0.3n} {vcm-1*alow}
+ {13*tp+0.4n} {vcm+1.5*alow} {14*tp+0.3n} {vcm+1.5*alow} {14*tp+0.4n} {vcm-0.5*alow} {15*tp+0.3n} {vcm-0.5*alow}
+ {15*tp+0.4n} {vcm+1.5*alow} {16*tp+0.3n} {vcm+1.5*alow} {16*tp+0.4n} {vcm-1*alow} {17*tp+0.3n} {vcm-1*alow}
+ {17*tp+0.4n} {vcm-1.5*alow} {18*tp+0.3n} {vcm-1.5*alow} {18*tp+0.4n} {vcm-0.5*alow} {19*tp+0.3n} {vcm-0.5*alow}
+ {19*tp+0.4n} {vcm+0.5*alow} {20*tp+0.3n} {vcm+0.5*alow} {20*tp+0.4n} {vcm-1.5*alow} {21*tp+0.3n} {vcm-1.5*alow}
+ {21*tp+0.4n} {vcm-1.5*alow} {22*tp+0.3n} {vcm-1.5*alow} {22*tp+0.4n} {vcm+1*alow} {23*tp+0.3n} {vcm+1*alow}
+ {23*tp+0.4n} {vcm+1*alow} {24*tp+0.3n} {vcm+1*alow} {24*tp+0.4n} {vcm+0.5*alow} {25*tp+0.3n} {vcm+0.5*alow}
+ {25*tp+0.4n} {vcm+0.5*alow} {26*tp+0.3n} {vcm+0.5*alow} {26*tp+0.4n} {vcm+1*alow} {27*tp+0.3n} {vcm+1*alow}
+ {27*tp+0.4n} {vcm-0.5*alow} {28*tp+0.3n} {vcm-0.5*alow} {28*tp+0.4n} {vcm+1.5*alow} {29*tp+0.3n} {vcm+1.5*alow}
+ {29*tp+0.4n} {vcm-0.5*alow} {30*tp+0.3n} {vcm-0.5*alow} {30*tp+0.4n} {vcm+1*alow} {31*tp+0.3n} {vcm+1*alow}
+ {31*tp+0.4n} {vcm+0.5*alow} {32*tp+0.3n} {vcm+0.5*alow} {32*tp+0.4n} {vcm+0.5*alow} {33*tp+0.3n} {vcm+0.5*alow}
+ {33*tp+0.4n} {vcm-1*ahigh} {34*tp+0.3n} {vcm-1*ahigh} {34*tp+0.4n} {vcm-1*ahigh} {35*tp+0.3n} {vcm-1*ahigh}
+ {35*tp+0.4n} {vcm+1.5*ahigh} {36*tp+0.3n} {vcm+1.5*ahigh} {36*tp+0.4n} {vcm+1*ahigh} {37*tp+0.3n} {vcm+1*ahigh}
+ {37*tp+0.4n} {vcm-1*ahigh} {38*tp+0.3n} {vcm-1*ahigh} {38*tp+0.4n} {vcm+1.5*ahigh} {39*tp+0.3n} {vcm+1.5*ahigh}
+ {39*tp+0.4n} {vcm-1*ahigh} {40*tp+0.3n} {vcm-1*ahigh} {40*tp+0.4n} {vcm+1*ahigh} {41*tp+0.3n} {vcm+1*ahigh}
+ {41*tp+0.4n} {vcm+1*ahigh} {42*tp+0.3n} {vcm+1*ahigh} {42*tp+0.4n} {vcm-0.5*ahigh} {43*tp+0.3n} {vcm-0.5*ahigh}
+ {43*tp+0.4n} {vcm+1*ahigh} {44*tp+0.3n} {vcm+1*ahigh} {44*tp+0.4n} {vcm-0.5*ahigh} {45*tp+0.3n} {vcm-0.5*ahigh}
+ {45*tp+0.4n} {vcm-1*ahigh} {46*tp+0.3n} {vcm-1*ahigh} {46*tp+0.4n} {vcm-1.5*ahigh} {47*tp+0.3n} {vcm-1.5*ahigh}
+ {47*tp+0.4n} {vcm-0.5*ahigh} {48*tp+0.3n} {vcm-0.5*ahigh} {48*tp+0.4n} {vcm-1*ahigh} {49*tp+0.3n} {vcm-1*ahigh}
+ {49*tp+0.4n} {vcm+0.5*ahigh} {50*tp+0.3n} {vcm+0.5*ahigh} {50*tp+0.4n} {vcm-1*ahigh} {51*tp+0.3n} {vcm-1*ahigh}
+ {51*tp+0.4n} {vcm+1*ahigh} {52*tp+0.3n} {vcm+1*ahigh} {52*tp+0.4n} {vcm+1.5*ahigh} {53*tp+0.3n} {vcm+1.5*ahigh}
+ {53*tp+0.4n} {vcm-0.5*ahigh} {54*tp+0.3n} {vcm-0.5*ahigh} {54*tp+0.4n} {vcm-1*ahigh} {55*tp+0.3n} {vcm-1*ahigh}
+ {55*tp+0.4n} {vcm+0.5*ahigh} {56*tp+0.3n} {vcm+0.5*ahigh} {56*tp+0.4n} {vcm+0.5*ahigh} {57*tp+0.3n} {vcm+0.5*ahigh}
+ {57*tp+0.4n} {vcm+0.5*ahigh} {58*tp+0.3n} {vcm+0.5*ahigh} {58*tp+0.4n} {vcm-0.5*ahigh} {59*tp+0.3n} {vcm-0.5*ahigh}
+ {59*tp+0.4n} {vcm+1.5*ahigh} {60*tp+0.3n} {vcm+1.5*ahigh} {60*tp+0.4n} {vcm-1.5*ahigh} {61*tp+0.3n} {vcm-1.5*ahigh}
+ {61*tp+0.4n} {vcm-0.5*ahigh} {62*tp+0.3n} {vcm-0.5*ahigh} {62*tp+0.4n} {vcm-0.5*ahigh} {63*tp+0.3n} {vcm-0.5*ahigh}
+ {63*tp+0.4n} {vcm}
+ )
rinp inp_s inp 10
vinn inn_s 0 pwl(
+ 0 {vcm} {0*tp+0.3n} {vcm} {0*tp+0.4n} {vcm+1*alow} {1*tp+0.3n} {vcm+1*alow}
+ {1*tp+0.4n} {vcm+1.5*alow} {2*tp+0.3n} {vcm+1.5*alow} {2*tp+0.4n} {vcm+1*alow} {3*tp+0.3n} {vcm+1*alow}
+ {3*tp+0.4n} {vcm-1*alow} {4*tp+0.3n} {vcm-1*alow} {4*tp+0.4n} {vcm-1.5*alow} {5*tp+0.3n} {vcm-1.5*alow}
+ {5*tp+0.4n} {vcm+1.5*alow} {6*tp+0.3n} {vcm+1.5*alow} {6*tp+0.4n} {vcm+1*alow} {7*tp+0.3n} {vcm+1*alow}
+ {7*tp+0.4n} {vcm+1*alow} {8*tp+0.3n} {vcm+1*alow} {8*tp+0.4n} {vcm-1.5*alow} {9*tp+0.3n} {vcm-1.5*alow}
+ {9*tp+0.4n} {vcm+1*alow} {10*tp+0.3n} {vcm+1*alow} {10*tp+0.4n} {vcm+1*alow} {11*tp+0.3n} {vcm+1*alow}
+ {11*tp+0.4n} {vcm+1*alow} {12*tp+0.3n} {vcm+1*alow} {12*tp+0.4n} {vcm+1*alow} {13*tp+0.3n} {vcm+1*alow}
+ {13*tp+0.4n} {vcm-1.5*alow} {14*tp+0.3n} {vcm-1.5*alow} {14*tp+0.4n} {vcm+0.5*alow} {15*tp+0.3n} {vcm+0.5*alow}
+ {15*tp+0.4n} {vcm-1.5*alow} {16*tp+0.3n} {vcm-1.5*alow} {16*tp+0.4n} {vcm+1*alow} {17*tp+0.3n} {vcm+1*alow}
+ {17*tp+0.4n} {vcm+1.5*alow} {18*tp+0.3n} {vcm+1.5*alow} {18*tp+0.4n} {vcm+0.5*alow} {19*tp+0.3n} {vcm+0.5*alow}
+ {19*tp+0.4n} {vcm-0.5*alow} {20*tp+0.3n} {vcm-0.5*alow} {20*tp+0.4n} {vcm+1.5*alow} {21*tp+0.3n} {vcm+1.5*alow}
+ {21*tp+0.4n} {vcm+1.5*alow} {22*tp+0.3n} {vcm+1.5*alow} {22*tp+0.4n} {vcm-1*alow} {23*tp+0.3n} {vcm-1*alow}
+ {23*tp+0.4n} {vcm-1*alow} {24*tp+0.3n} {vcm-1*alow} {24*tp+0.4n} {vcm-0.5*alow} {25*tp+0.3n} {vcm-0.5*alow}
+ {25*tp+0.4n} {vcm-0.5*alow} {26*tp+0.3n} {vcm-0.5*alow} {26*tp+0.4n} {vcm-1*alow} {27*tp+0.3n} {vcm-1*alow}
+ {27*tp+0.4n} {vcm+0.5*alow} {28*tp+0.3n} {vcm+0.5*alow} {28*tp+0.4n} {vcm-1.5*alow} {29*tp+0.3n} {vcm-1.5*alow}
+ {29*tp+0.4n} {vcm+0.5*alow} {30*tp+0.3n} {vcm+0.5*alow} {30*tp+0.4n} {vcm-1*alow} {31*tp+0.3n} {vcm-1*alow}
+ {31*tp+0.4n} {vcm-0.5*alow} {32*tp+0.3n} {vcm-0.5*alow} {32*tp+0.4n} {vcm-0.5*alow} {33*tp+0.3n} {vcm-0.5*alow}
+ {33*tp+0.4n} {vcm+1*ahigh} {34*tp+0.3n} {vcm+1*ahigh} {34*tp+0.4n} {vcm+1*ahigh} {35*tp+0.3n} {vcm+1*ahigh}
+ {35*tp+0.4n} {vcm-1.5*ahigh} {36*tp+0.3n} {vcm-1.5*ahigh} {36*tp+0.4n} {vcm-1*ahigh} {37*tp+0.3n} {vcm-1*ahigh}
+ {37*tp+0.4n} {vcm+1*ahigh} {38*tp+0.3n} {vcm+1*ahigh} {38*tp+0.4n} {vcm-1.5*ahigh} {39*tp+0.3n} {vcm-1.5*ahigh}
+ {39*tp+0.4n} {vcm+1*ahigh} {40*tp+0.3n} {vcm+1*ahigh} {40*tp+0.4n} {vcm-1*ahigh} {41*tp+0.3n} {vcm-1*ahigh}
+ {41*tp+0.4n} {vcm-1*ahigh} {42*tp+0.3n} {vcm-1*ahigh} {42*tp+0.4n} {vcm+0.5*ahigh} {43*tp+0.3n} {vcm+0.5*ahigh}
+ {43*tp+0.4n} {vcm-1*ahigh} {44*tp+0.3n} {vcm-1*ahigh} {44*tp+0.4n} {vcm+0.5*ahigh} {45*tp+0.3n} {vcm+0.5*ahigh}
+ {45*tp+0.4n} {vcm+1*ahigh} {46*tp+0.3n} {vcm+1*ahigh} {46*tp+0.4n} {vcm+1.5*ahigh} {47*tp+0.3n} {vcm+1.5*ahigh}
+ {47*tp+0.4n} {vcm+0.5*ahigh} {48*tp+0.3n} {vcm+0.5*ahigh} {48*tp+0.4n} {vcm+1*ahigh} {49*tp+0.3n} {vcm+1*ahigh}
+ {49*tp+0.4n} {vcm-0.5*ahigh} {50*tp+0.3n} {vcm-0.5*ahigh} {50*tp+0.4n} {vcm+1*ahigh} {51*tp+0.3n} {vcm+1*ahigh}
+ {51*tp+0.4n} {vcm-1*ahigh} {52*tp+0.3n} {vcm-1*ahigh} {52*tp+0.4n} {vcm-1.5*ahigh} {53*tp+0.3n} {vcm-1.5*ahigh}
+ {53*tp+0.4n} {vcm+0.5*ahigh} {54*tp+0.3n} {vcm+0.5*ahigh} {54*tp+0.4n} {vcm+1*ahigh} {55*tp+0.3n} {vcm+1*ahigh}
+ {55*tp+0.4n} {vcm-0.5*ahigh} {56*tp+0.3n} {vcm-0.5*ahigh} {56*tp+0.4n} {vcm-0.5*ahigh} {57*tp+0.3n} {vcm-0.5*ahigh}
+ {57*tp+0.4n} {vcm-0.5*ahigh} {58*tp+0.3n} {vcm-0.5*ahigh} {58*tp+0.4n} {vcm+0.5*ahigh} {59*tp+0.3n} {vcm+0.5*ahigh}
+ {59*tp+0.4n} {vcm-1.5*ahigh} {60*tp+0.3n} {vcm-1.5*ahigh} {60*tp+0.4n} {vcm+1.5*ahigh} {61*tp+0.3n} {vcm+1.5*ahigh}
+ {61*tp+0.4n} {vcm+0.5*ahigh} {62*tp+0.3n} {vcm+0.5*ahigh} {62*tp+0.4n} {vcm+0.5*ahigh} {63*tp+0.3n} {vcm+0.5*ahigh}
+ {63*tp+0.4n} {vcm}
+ )
rinn inn_s inn 10

* INPUT PHASES
* Pe opens 0.3 ns before the bootstrapped gate falls and sets the sampling instant
vck1 ck1 0 pulse(0 {vdd} {0*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck2 ck2 0 pulse(0 {vdd} {1*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck3 ck3 0 pulse(0 {vdd} {2*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck4 ck4 0 pulse(0 {vdd} {3*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck5 ck5 0 pulse(0 {vdd} {4*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck6 ck6 0 pulse(0 {vdd} {5*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vpe1 pe1 0 pulse(0 {vdd} {0*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe2 pe2 0 pulse(0 {vdd} {1*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe3 pe3 0 pulse(0 {vdd} {2*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe4 pe4 0 pulse(0 {vdd} {3*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe5 pe5 0 pulse(0 {vdd} {4*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe6 pe6 0 pulse(0 {vdd} {5*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
* ideal bootstrap: the gate follows its input plus vddd while the clock is high
bgp1 gp1 0 v={v(ck1)/vdd*(v(inp)+vdd)}
bgp2 gp2 0 v={v(ck2)/vdd*(v(inp)+vdd)}
bgp3 gp3 0 v={v(ck3)/vdd*(v(inp)+vdd)}
bgp4 gp4 0 v={v(ck4)/vdd*(v(inp)+vdd)}
bgp5 gp5 0 v={v(ck5)/vdd*(v(inp)+vdd)}
bgp6 gp6 0 v={v(ck6)/vdd*(v(inp)+vdd)}
bgn1 gn1 0 v={v(ck1)/vdd*(v(inn)+vdd)}
bgn2 gn2 0 v={v(ck2)/vdd*(v(inn)+vdd)}
bgn3 gn3 0 v={v(ck3)/vdd*(v(inn)+vdd)}
bgn4 gn4 0 v={v(ck4)/vdd*(v(inn)+vdd)}
bgn5 gn5 0 v={v(ck5)/vdd*(v(inn)+vdd)}
bgn6 gn6 0 v={v(ck6)/vdd*(v(inn)+vdd)}

* INTEGRATION PHASES
* each I is off 0.5 ns before the next P starts; the plate shorts follow I at the boosted level
vi1 i1 0 pulse(0 {vdd} {5.5*tp+0.1n} 0.1n 0.1n {1.5*tp-0.5n} 80n)
vi2 i2 0 pulse(0 {vdd} {1.5*tp+0.1n} 0.1n 0.1n {1.5*tp-0.5n} 80n)
vi3 i3 0 pulse(0 {vdd} {3.5*tp+0.1n} 0.1n 0.1n {1.5*tp-0.5n} 80n)
bbi1 bi1 0 v={v(i1)/vdd*vbst}
bbi2 bi2 0 v={v(i2)/vdd*vbst}
bbi3 bi3 0 v={v(i3)/vdd*vbst}

* GAIN MODE
* lg opens before hg closes, both inside G3 of cycle 5
vlg lg 0 pwl(0 {vdd} {400n+5*tp+0.3n} {vdd} {400n+5*tp+0.4n} 0)
vhg hg 0 pwl(0 0 {400n+5*tp+0.8n} 0 {400n+5*tp+0.9n} {vdd})

* SAMPLING ARRAY
xsmp 0 inp inn sump sumn vcmi gp1 gp2 gp3 gp4 gp5 gp6 gn1 gn2 gn3 gn4 gn5 gn6
+ pe1 pe2 pe3 pe4 pe5 pe6 i1 i2 i3 bi1 bi2 bi3 hg lg wf_sampler

* VIRTUAL GROUND
* qp and qn count the charge drawn from the summing nodes, 1 V per pC
vvgp vcmi sump 0
vvgn vcmi sumn 0
fqp 0 qp vvgp 1
fqn 0 qn vvgn 1
cqp qp 0 1p
cqn qn 0 1p
rqp qp 0 1T
rqn qn 0 1T

* UNIT REFERENCE
* one drawn unit charged by a 0.1 V step at 1 ns; its charge sets the size the taps are held to
vref rtop 0 pwl(0 0 1n 0 1.1n 0.1)
vrefi rtop rtopi 0
xcref rtopi 0 cap_cmim w=10u l=10u
fqr 0 qr vrefi 1
cqr qr 0 1p
rqr qr 0 1T

.control
set num_threads=1
* Skip gmin and source stepping, which fail on the floating holding plates at tt and ss_cold, for
* the transient operating point: sampling sets each plate before its first window.
* trtol 30 widens the time steps and leaves Newton at reltol 1e-4, which the taps need. reltol 1e-3
* or trtol 50 moved a seed's figure by 0.4 dB.
option method=gear reltol=1e-4 trtol=30 klu gminsteps=0 srcsteps=0
set filetype=ascii
save v(qp) v(qn) v(qr) v(inp) v(inn)
tran 0.5n 867n
write array_taps.raw v(qp) v(qn) v(qr) v(inp) v(inn)
rusage all
.endc
.end
