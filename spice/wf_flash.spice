.subckt wf_flash vddd vssd vdda vssa y2p y2n vcm vrefp vrefn nbias ga bga ia bia lat d0 d1 d2 d3

* Each threshold is -sum(rpk - rnk)/8 at y2 differential. A vrefn/vrefp pair gives +62.5 mV and a
* vrefp/vrefn pair -62.5 mV. Every select swings 0.25 V from vcm, so no select sits at vcm, where
* both of its devices barely conduct, and no reference pair moves common-mode charge.

* +187.5 MV
Xc3 vdda vssa vddd vssd y2p y2n vrefn vrefn vrefn vrefp vrefp vrefp vcm nbias ga bga bia lat d3
+ wf_comparator

* +62.5 MV
Xc2 vdda vssa vddd vssd y2p y2n vrefn vrefp vrefn vrefp vrefn vrefp vcm nbias ga bga bia lat d2
+ wf_comparator

* -62.5 MV
Xc1 vdda vssa vddd vssd y2p y2n vrefp vrefn vrefp vrefn vrefp vrefn vcm nbias ga bga bia lat d1
+ wf_comparator

* -187.5 MV
Xc0 vdda vssa vddd vssd y2p y2n vrefp vrefp vrefp vrefn vrefn vrefn vcm nbias ga bga bia lat d0
+ wf_comparator

* ia is not used: the reference selects open with ga, after the decision.

* WIRE LOADS
XWy2p y2p vssa cparasitic c=15f
XWy2n y2n vssa cparasitic c=15f
.ends
