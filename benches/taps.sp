Watfold tap weights of the sampling array in both gain modes

* The input holds one level a phase. Cycles 1 to 5 run in 0 dB mode and cycles 6 to 10 in 14 dB
* mode. The post script fits the taps of each I window from the output before and after it.
* Every breakpoint costs time steps, so edges that may coincide share one time.

.param tp={80n/6}
.param vb={min(vddd, 1.1)}
.param vbst={vcm + vb}
* staircase step, volts differential: the largest level is 0.39 V, 2 dB below full scale,
* and the 14 dB step keeps the output swing the same
.param alow=0.13
.param ahigh=0.026

* SUPPLIES AND REFERENCES
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1
vsd vddd_s 0 {vddd}
rsd vddd_s vddd 1
vcms vcm_s 0 {vcm}
rcm vcm_s vcm 10
xbias vdda 0 vddd 0 vcm vcmi vboost vcmo pbias pcas ncas nbias wf_bias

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
rinp inp_s inp 100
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
rinn inn_s inn 100

* INPUT PHASES
* Pe opens 0.3 ns before the bootstrap clock falls and sets the sampling instant
vck1 ck1_s 0 pulse(0 {vddd} {0*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck2 ck2_s 0 pulse(0 {vddd} {1*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck3 ck3_s 0 pulse(0 {vddd} {2*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck4 ck4_s 0 pulse(0 {vddd} {3*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck5 ck5_s 0 pulse(0 {vddd} {4*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
vck6 ck6_s 0 pulse(0 {vddd} {5*tp+0.3n} 0.1n 0.1n {tp-0.9n} 80n)
rck1 ck1_s ck1 100
rck2 ck2_s ck2 100
rck3 ck3_s ck3 100
rck4 ck4_s ck4 100
rck5 ck5_s ck5 100
rck6 ck6_s ck6 100
vpe1 pe1_s 0 pulse(0 {vddd} {0*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe2 pe2_s 0 pulse(0 {vddd} {1*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe3 pe3_s 0 pulse(0 {vddd} {2*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe4 pe4_s 0 pulse(0 {vddd} {3*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe5 pe5_s 0 pulse(0 {vddd} {4*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
vpe6 pe6_s 0 pulse(0 {vddd} {5*tp+0.3n} 0.1n 0.1n {tp-1.2n} 80n)
rpe1 pe1_s pe1 100
rpe2 pe2_s pe2 100
rpe3 pe3_s pe3 100
rpe4 pe4_s pe4 100
rpe5 pe5_s pe5 100
rpe6 pe6_s pe6 100

* BOOTSTRAPPED INPUT GATES
xbp1 vddd 0 vboost ck1 inp gp1 wf_bootstrap
xbp2 vddd 0 vboost ck2 inp gp2 wf_bootstrap
xbp3 vddd 0 vboost ck3 inp gp3 wf_bootstrap
xbp4 vddd 0 vboost ck4 inp gp4 wf_bootstrap
xbp5 vddd 0 vboost ck5 inp gp5 wf_bootstrap
xbp6 vddd 0 vboost ck6 inp gp6 wf_bootstrap
xbn1 vddd 0 vboost ck1 inn gn1 wf_bootstrap
xbn2 vddd 0 vboost ck2 inn gn2 wf_bootstrap
xbn3 vddd 0 vboost ck3 inn gn3 wf_bootstrap
xbn4 vddd 0 vboost ck4 inn gn4 wf_bootstrap
xbn5 vddd 0 vboost ck5 inn gn5 wf_bootstrap
xbn6 vddd 0 vboost ck6 inn gn6 wf_bootstrap

* INTEGRATION PHASES
* each I is off 0.5 ns before the next P starts; the top-plate shorts follow I through boosters
vi1 i1_s 0 pulse(0 {vddd} {5.5*tp+0.1n} 0.1n 0.1n {1.5*tp-0.5n} 80n)
vi2 i2_s 0 pulse(0 {vddd} {1.5*tp+0.1n} 0.1n 0.1n {1.5*tp-0.5n} 80n)
vi3 i3_s 0 pulse(0 {vddd} {3.5*tp+0.1n} 0.1n 0.1n {1.5*tp-0.5n} 80n)
ri1 i1_s i1 100
ri2 i2_s i2 100
ri3 i3_s i3 100
xbb1 vddd 0 vboost vcm i1 bi1 wf_booster
xbb2 vddd 0 vboost vcm i2 bi2 wf_booster
xbb3 vddd 0 vboost vcm i3 bi3 wf_booster

* CMFB PHASES
via ia_s 0 pulse(0 {vddd} {1.5*tp+0.1n} 0.1n 0.1n {1.5*tp-0.5n} {2*tp})
ria ia_s ia 100
xbia vddd 0 vboost vcm ia bia wf_booster
vga ga_s 0 pulse(0 {vddd} {tp+0.3n} 0.1n 0.1n {0.5*tp-0.9n} {2*tp})
rga ga_s ga 100
xbga vddd 0 vboost vcm ga bga wf_booster

* GAIN MODE
* lg opens before hg closes, both inside G3 of cycle 5
vlg lg_s 0 pwl(0 {vddd} {400n+5*tp+0.3n} {vddd} {400n+5*tp+0.4n} 0)
rlg lg_s lg 100
vhg hg_s 0 pwl(0 0 {400n+5*tp+0.8n} 0 {400n+5*tp+0.9n} {vddd})
rhg hg_s hg 100

* SAMPLING ARRAY
xsmp 0 inp inn sump sumn vcmi gp1 gp2 gp3 gp4 gp5 gp6 gn1 gn2 gn3 gn4 gn5 gn6
+ pe1 pe2 pe3 pe4 pe5 pe6 i1 i2 i3 bi1 bi2 bi3 hg lg wf_sampler

* INTEGRATOR
xota vdda 0 sump sumn outp outn vcmo pbias pcas ncas nbias bga bia wf_ota1
* Cint1, 32 units a side
xcip1 outn sump cap_cmim w=10u l=10u
xcip2 outn sump cap_cmim w=10u l=10u
xcip3 outn sump cap_cmim w=10u l=10u
xcip4 outn sump cap_cmim w=10u l=10u
xcip5 outn sump cap_cmim w=10u l=10u
xcip6 outn sump cap_cmim w=10u l=10u
xcip7 outn sump cap_cmim w=10u l=10u
xcip8 outn sump cap_cmim w=10u l=10u
xcip9 outn sump cap_cmim w=10u l=10u
xcip10 outn sump cap_cmim w=10u l=10u
xcip11 outn sump cap_cmim w=10u l=10u
xcip12 outn sump cap_cmim w=10u l=10u
xcip13 outn sump cap_cmim w=10u l=10u
xcip14 outn sump cap_cmim w=10u l=10u
xcip15 outn sump cap_cmim w=10u l=10u
xcip16 outn sump cap_cmim w=10u l=10u
xcip17 outn sump cap_cmim w=10u l=10u
xcip18 outn sump cap_cmim w=10u l=10u
xcip19 outn sump cap_cmim w=10u l=10u
xcip20 outn sump cap_cmim w=10u l=10u
xcip21 outn sump cap_cmim w=10u l=10u
xcip22 outn sump cap_cmim w=10u l=10u
xcip23 outn sump cap_cmim w=10u l=10u
xcip24 outn sump cap_cmim w=10u l=10u
xcip25 outn sump cap_cmim w=10u l=10u
xcip26 outn sump cap_cmim w=10u l=10u
xcip27 outn sump cap_cmim w=10u l=10u
xcip28 outn sump cap_cmim w=10u l=10u
xcip29 outn sump cap_cmim w=10u l=10u
xcip30 outn sump cap_cmim w=10u l=10u
xcip31 outn sump cap_cmim w=10u l=10u
xcip32 outn sump cap_cmim w=10u l=10u
xcin1 outp sumn cap_cmim w=10u l=10u
xcin2 outp sumn cap_cmim w=10u l=10u
xcin3 outp sumn cap_cmim w=10u l=10u
xcin4 outp sumn cap_cmim w=10u l=10u
xcin5 outp sumn cap_cmim w=10u l=10u
xcin6 outp sumn cap_cmim w=10u l=10u
xcin7 outp sumn cap_cmim w=10u l=10u
xcin8 outp sumn cap_cmim w=10u l=10u
xcin9 outp sumn cap_cmim w=10u l=10u
xcin10 outp sumn cap_cmim w=10u l=10u
xcin11 outp sumn cap_cmim w=10u l=10u
xcin12 outp sumn cap_cmim w=10u l=10u
xcin13 outp sumn cap_cmim w=10u l=10u
xcin14 outp sumn cap_cmim w=10u l=10u
xcin15 outp sumn cap_cmim w=10u l=10u
xcin16 outp sumn cap_cmim w=10u l=10u
xcin17 outp sumn cap_cmim w=10u l=10u
xcin18 outp sumn cap_cmim w=10u l=10u
xcin19 outp sumn cap_cmim w=10u l=10u
xcin20 outp sumn cap_cmim w=10u l=10u
xcin21 outp sumn cap_cmim w=10u l=10u
xcin22 outp sumn cap_cmim w=10u l=10u
xcin23 outp sumn cap_cmim w=10u l=10u
xcin24 outp sumn cap_cmim w=10u l=10u
xcin25 outp sumn cap_cmim w=10u l=10u
xcin26 outp sumn cap_cmim w=10u l=10u
xcin27 outp sumn cap_cmim w=10u l=10u
xcin28 outp sumn cap_cmim w=10u l=10u
xcin29 outp sumn cap_cmim w=10u l=10u
xcin30 outp sumn cap_cmim w=10u l=10u
xcin31 outp sumn cap_cmim w=10u l=10u
xcin32 outp sumn cap_cmim w=10u l=10u
* DAC1 capacitance on the summing nodes, top plates held at vcm
xcdp vcm sump cap_cmim w=28.28u l=28.28u
xcdn vcm sumn cap_cmim w=28.28u l=28.28u
* INT2 sampling capacitor and wiring
xc2p outp 0 cap_cmim w=20u l=20u
xc2n outn 0 cap_cmim w=20u l=20u
xwop outp 0 cparasitic c=0.1p
xwon outn 0 cparasitic c=0.1p

* CINT1 RESET IN G
* With no DAC to restore the summing-node common mode, each G ties the summing nodes to vcmi
* and shorts the outputs, so every I starts from zero and finite OTA gain acts on one window alone.
* The switches are wide enough that Cint, Cdac and the array empty well within the 5.5 ns reset.
vrs rs_s 0 pulse(0 {vddd} {tp+0.3n} 0.1n 0.1n {0.5*tp-0.9n} {2*tp})
rrs rs_s rs 100
vro ro_s 0 pulse(0 {vbst} {tp+0.3n} 0.1n 0.1n {0.5*tp-0.9n} {2*tp})
rro ro_s ro 100
xrsp sump rs vcmi 0 sg13_lv_nmos w=40u l=0.13u ng=4 ad=13.6p as=13.6p pd=80.7u ps=80.7u
xrsn sumn rs vcmi 0 sg13_lv_nmos w=40u l=0.13u ng=4 ad=13.6p as=13.6p pd=80.7u ps=80.7u
xro outp ro outn 0 sg13_lv_nmos w=20u l=0.13u ng=2 ad=6.8p as=6.8p pd=40.7u ps=40.7u

* Start near the operating point: the CMFB node has no DC path. The holding plates of the array
* float, so ngspice falls back to a transient operating point; the post script checks vcmi,
* vboost and the output common mode before it trusts a window.
.ic v(xota.ctrl)=0.39 v(outp)=0.55 v(outn)=0.55 v(sump)=0.25 v(sumn)=0.25

.control
set num_threads=1
* reltol 1e-3 reads the taps within 2 dB of reltol 1e-4 at 80 dB, in 45% of the time
* KLU takes the same time points as Sparse and factors in a quarter of its time
option method=gear reltol=1e-3 klu
set filetype=ascii
save v(outp) v(outn) v(sump) v(sumn) v(vcmi) v(vboost)
* Keep the step at most 0.5 ns, as tran's step sets it: with 10 ns the 14 dB taps read 20 dB worse.
tran 0.5n 867n
write taps.raw v(outp) v(outn) v(sump) v(sumn) v(vcmi) v(vboost)
rusage all
.endc
.end
