Porting from 1.58 V to 1.2 V
============================

Watfold follows "A Sigma-Delta ADC with Decimation and Gain Control" (sections 3.1 to 3.3), a
130 nm design that ran its switched-capacitor core from 1.58 V. We run the same loop and sampling
network from 1.2 V on SG13G2, with corners down to 1.08 V at -40 C. Three things had to change.

Switches
--------

The published design used plain NMOS switches with a 600 mV threshold. Its section 3.1 explains
that 1.58 V was chosen above the 1.4 V nominal to keep enough overdrive for them. At 1.08 V and
-40 C the sg13_lv thresholds reach about 0.6 V for both devices, so a plain switch or a
transmission gate on a node between about 0.4 and 0.75 V barely conducts.

We measured one 10 um / 0.13 um device of each class with ``benches/ron.sp``
(``signoff sim signoff/watfold.toml ron --corner CORNER``, schematic, worst node of each range):

=============================  ===================  ========  ========  ========
Class                          Node                 tt        ss_cold   ff_hot
=============================  ===================  ========  ========  ========
bootstrapped NMOS              0.225 to 0.975 V     132 ohm   167 ohm   121 ohm
boosted NMOS (vcm + vboost)    0.35 to 0.85 V       276 ohm   511 ohm   205 ohm
plain NMOS                     vcmi (0.25 V)        95 ohm    160 ohm   81 ohm
plain NMOS                     vrefn (0.35 V)       129 ohm   301 ohm   95 ohm
plain PMOS                     vrefp (0.85 V)       351 ohm   439 ohm   272 ohm
transmission gate (rejected)   0.35 to 0.85 V       572 ohm   5505 ohm  271 ohm
=============================  ===================  ========  ========  ========

The transmission gate loses a factor of ten at ss_cold, which is why every switch on a node
between 0.4 and 0.75 V is a boosted NMOS. The input switches are bootstrapped, so their
resistance barely moves over the 0.225 to 0.975 V overload range.

Boosted gates are limited by vboost = min(vddd, about 1.1 V), not by vddd. With vddd at 1.32 V
a booster referred to vddd would put 1.92 V on a gate, and 1.70 V across the oxide of a tap short
with an overload input, above the kit's 1.65 V.

Input range
-----------

Full scale is set by the references: vrefp - vrefn = 0.5 V, so a 0 dBFS sine is 1.0 Vpp
differential, against 1.4 Vpp in the published design. The input common mode is vcm = 0.6 V,
half of 1.2 V, and an overload of +3.5 dBFS keeps every input between 0.225 and 0.975 V.

Folded-cascode headroom
-----------------------

Both OTAs have a PMOS input pair at vcmi, about 0.25 V, because a PMOS pair at mid-rail would
need its tail source above the 1.08 V supply at ss_cold. The output common mode sits near vcmo,
about 0.56 V, so that the NMOS cascode below and the PMOS cascode above each keep their saturation
margin at 1.08 V and -40 C, with a swing of about 0.2 V a side. The startup bench holds both
integrators' output common modes within 20 mV of vcmo at every corner (figures in the README).
The price of this headroom is speed at the cold corner. The bias unit current falls to 0.69 of
tt at ss_cold, and OTA1 settles in 16.04 ns there against 13.04 ns at tt (settle bench,
schematic), inside the 18 ns row but above the 15 ns aim.
