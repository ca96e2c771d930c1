Verification runs outside CI
============================

These runs check what the sign-off rows do not reach: corners the specification's ranges allow
beyond the three locked ones, oxide stress, Pe skew through the real drivers and stage-2 tracking.
Each is one make target that reruns everything and writes its figures under build/. None of them
is in CI. All figures are from the schematic with estimated wire loads, one ngspice thread a run.

=================  ==================================  ===========================================
Target             Configuration and corners           Figures
=================  ==================================  ===========================================
make crossings     verify/crossings.toml, four         build/crossings.txt (table, misses),
                   crossing corners                    build/crossings_sim.txt (CPU)
make stress        verify/runs.toml, ff_hot            build/stress.txt
make skew          verify/runs.toml, tt ss_cold        build/skew_CORNER.txt
                   ff_hot (SKEW_CORNERS=...)
make stage2-ramp   verify/runs.toml, ss_cold           build/stage2_ramp.txt
=================  ==================================  ===========================================

verify/runs.toml copies the specification's three corners and holds no rows. CPU seconds are the
CPU time of every process the target waited for (verify/cpu.py). The machine was shared with other
runs, so wall times are upper bounds.

Crossing corners
----------------

``make crossings`` runs the shortest bench of each block once at four corners that cross the
locked ones, through verify/crossings.toml (same cells and decks as the sign-off configuration):

======  =========  ======  =====  ========  ===============================================
Name    Devices    Supply  Temp   Passives  Why
======  =========  ======  =====  ========  ===============================================
ss_hot  ss         1.08 V  85 C   wcs       slow devices at the hot end
ff_low  ff         1.08 V  85 C   bcs       fast devices on the low supply
ss_bcs  ss         1.08 V  -40 C  bcs       least headroom with small passives
ff_wcs  ff         1.32 V  85 C   wcs       most leakage with the largest loads
======  =========  ======  =====  ========  ===============================================

Corner parameters are vddd = vdd, vcm 0.6 V, vrefp 0.85 V and vrefn 0.35 V. The benches are ron,
flash (two mismatch draws, the fewest signoff takes), taps (nominal), settle, loop and startup.
verify/crossings_table.py prints every figure of every run and marks each one that misses a row
of the specification. The figures below are from ``make crossings`` on the circuit after the OTA
and bias rework, with the settle bench that holds DAC2 at code 2 (schematic, estimated wire
loads). Every figure of the run is in "Crossing
corners, every figure" below; a selection (draws of the flash separated by a slash, a miss in
bold):

==============================  ===========  ===========  ===========  ===========  ========
Figure                          ss_hot       ff_low       ss_bcs       ff_wcs       Row
==============================  ===========  ===========  ===========  ===========  ========
settle.settle_ns (14 dB)        **19.98**    **999**      11.76        16.15        <= 18
settle.settle_0db_ns            10.28        6.35         6.59         7.99
settle.tau_14db_ns              2.91         999          1.68         2.34
settle.step_ratio_14db          0.9739       **0.9695**   0.9860       0.9732       bench
settle.step_ratio_0db           0.9855       0.9824       0.9935       0.9845       bench
settle.y2_max_14db_v (mV)       16.7         43.2         18.7         34.2         bench
settle.out_cm_from_vcmo (mV)    -5.14        7.94         -8.91        2.67
loop.phase_margin_deg           84.41        83.94        77.52        86.78        >= 60
loop.cmfb_search_ok             1            1            1            1
loop.gain_margin_db             18.86        17.81        17.50        18.59
flash.threshold_error_mv        4.35 / 6.91  0.63 / 3.13  0.63 / 3.13  1.85 / 4.37  <= 20
taps.alias_rejection_db         80.74        79.02        79.52        75.70        >= 60
taps.alias_rejection_high_db    81.92        80.15        82.45        81.12
taps.vboost_min_v               1.042        1.047        1.051        1.051
startup.settle_us               0.27         0.29         0.21         0.32         <= 2
startup.design_unit_ua          4.49         7.13         5.16         6.11
ron.ron_bootstrapped_ohm        166          126          167          121
ron.ron_boosted_ohm             387          221          511          205
ron.ron_plain_vrefn_ohm         258          167          301          95
ron.ron_pmos_vrefp_ohm          450          272          439          272
ron.ron_tgate_midrail_ohm       1626         442          5505         271
==============================  ===========  ===========  ===========  ===========  ========

"bench" marks the settle bench's own checks: the step has 0.97 to 1.0 of the size the capacitor
ratio gives, and y2 stays within 0.3 V of zero before it (the table gives the 14 dB mode's); a
mode that fails one prints 999 for its settling time and tau. The flash
row is judged at 3 sigma of 30 seeds; two draws cannot give that, so their figures are checked
against its limit one by one.

Two rows are missed:

- Settling at ss_hot: 19.98 ns in 14 dB mode against 18 ns (tau 2.91 ns), where the earlier OTA
  read 19.88 ns. The unit bias current is 4.49 uA there. This is the open settling item of the
  design notes, and ss_hot is a corner that still fails it.
- Settling at ff_low: the settle bench prints 999 because the 14 dB step came out 0.9695 of the
  capacitor ratio, under the bench's 0.97 floor. The 0 dB mode settles in 6.35 ns with a ratio of
  0.9824, and the other crossing corners give 14 dB ratios of 0.973 to 0.986. y2 stayed within
  43 mV of zero before the step, well inside the bench's 0.3 V. The held output is
  settled (the bench's end-slope check passed), so the step is short, not slow. We have not traced
  it; OTA1's open-loop gain, already an open item, is the first suspect, not yet checked. The
  earlier OTA settled here in 12.45 ns.

The loop bench's CMFB search, which failed at ss_bcs with the earlier OTA, now holds its node
there (0.50 V) and reads 77.52 deg. The nominal 0 dB alias rejection falls to 75.70 dB at ff_wcs,
from 80.74 dB at ss_hot; the row is judged on the 20-seed mismatch run, so ff_wcs keeps about
16 dB for mismatch where tt keeps about 21 dB. Every other block works at every crossing corner:
the flash decides, the bias starts in 0.21 to 0.32 us and vboost holds above 1.04 V.

Wall time a run (upper bound on CPU): startup 535 to 580 s, settle 98 to 115 s, flash 23 to 27 s
a draw, taps 59 to 94 s, loop 27 to 45 s, ron under 1 s. The whole target took 3292 CPU seconds
and 1660 s of wall time with two runs at once (build/crossings_sim.txt); the ron runs add under
2 s.

Oxide stress
------------

``make stress`` runs benches/stress.sp at ff_hot (ff, 1.32 V, 85 C, bcs passives): the bias, the
timing block with its sequencer under d_cosim, wf_phasedrv, the bootstraps and boosters, and the
whole sampler. The summing nodes are a bench virtual ground, two ideal copies of vcmi. Two input
cases run side by side, each through 100 ohm a side:

- overload: a +3.5 dBFS tone at 0.5 MHz, 0.225 to 0.975 V a side, with its peaks at 0.4 and
  1.4 us, so every phase of every set passes the positive peak and then the negative one;
- blocker (review item R5): a 0 dBFS 37 MHz blocker plus a -6 dBFS tone at 0.5 MHz.

verify/stress.py flattens the simulated netlist to find each device's terminals, saves those nodes,
and takes the largest abs(Vgs), abs(Vgd) and abs(Vds) of every MOS after 0.25 us. It fails the run
if the input misses either peak or vboost leaves 10% of min(vddd, 1.1 V).

Figures of ``make stress`` at ff_hot (schematic, estimated wire loads), largest over every device
of the class after 0.25 us, in volts. The device named is the worst of the overload case:

====================  ========  ========  ========  ========  ========  ========  ====================
                      Overload                      Blocker
--------------------  ----------------------------  ----------------------------  --------------------
Class (devices)       Vgs       Vgd       Vds       Vgs       Vgd       Vds       Worst device
====================  ========  ========  ========  ========  ========  ========  ====================
bootstrap (144)       1.482     1.477     1.355     1.482     1.476     1.355     xtiming.xbp5.xmnx1
booster (60)          1.479     1.454     1.350     1.479     1.454     1.350     xtiming.xbga.xmnx1
input switch (24)     1.000     1.024     0.714     1.000     1.023     0.714     xsampler.xm6nu1
Pe switch (48)        1.069     1.107     0.337     1.069     1.107     0.337     xsampler.xm6pb3
dump switch (48)      1.124     1.206     0.337     1.066     1.171     0.337     xsampler.xm6ne3
plate short (12)      1.017     1.017     0.750     1.016     1.016     0.751     xsampler.xs6u3
gain steering (12)    1.061     1.120     0.100     1.061     1.062     0.031     xsampler.xl2n
====================  ========  ========  ========  ========  ========  ========  ====================

No device of the 348 reaches the kit's 1.65 V. The largest is 1.482 V, Vgs of the pass-gate
control pull-down XMNx1 in a bootstrap, 0.17 V under the rating; the same device in the booster
of the G line reads 1.479 V. The input checks held in both cases: the tone reached both of its
peaks and vboost stayed within 10% of 1.1 V. The largest figure on a switch of the sampler is
1.206 V (Vgd of a dump switch), where review item R5 had estimated 1.57 V and 1.70 V before
vboost was held at min(vddd, 1.1 V). The +3.5 dBFS overload raises the sampler figures by at most
58 mV over the blocker case, and the boost cells by under 1 mV.

The run reads Vgs, Vgd and Vds only, not the gate to bulk. It leaves out the bias and the phase
drivers, which it simulates but does not read, and the integrators and the comparators, which are
not in its deck. The latch-clock delay inverters of the comparators exceed 1.65 V across drain and
source at each lat edge.

CPU: 1345 s for both cases, 684 s of wall time (build/stress.txt, verify/cpu.py).

Pe skew and alias rejection
---------------------------

``make skew`` runs benches/skew.sp at tt, ss_cold and ff_hot in 0 dB mode: the same bias, timing
block, drivers, bootstraps and sampler as the stress run, so each Pe line carries its real load,
the sampler's switch gates and 30 fF of wire. The input is a -6 dBFS tone at 1.5 MHz plus a
-6 dBFS tone at 36.5 MHz, through 100 ohm a side. verify/skew.py reads:

- the delay of every Pe falling 50% crossing after the clk75 edge that cuts it, and the spread of
  the six lines' mean delays (target at most 3 ps), beside the worst spread within one frame;
- the differential charge each I window dumps into the virtual ground, fitted over 25 windows of
  each line (2 us) with both tones at once; the pass-band tone gives the tap sum, the 36.5 MHz
  tone's alias gives the rejection, worst of the three tap sets. The ideal 1-3-3-1 gives 82.7 dB.

Figures of ``make skew`` in two calls, ``make skew SKEW_CORNERS="tt ss_cold"`` and ``make skew
SKEW_CORNERS=ff_hot`` (schematic, estimated wire loads, before the OTA and bias rework, whose
bias change touches neither vboost nor vcmi):

=====================================  =======================  =======================  =======================
Figure                                 tt                       ss_cold                  ff_hot
=====================================  =======================  =======================  =======================
Pe delay after clk75, six lines (ps)   360.73 to 360.93         556.27 to 556.40         264.30 to 264.39
pe_skew_ps, spread of the mean delays  0.21                     0.13                     0.09
pe_skew_worst_frame_ps                 0.71                     1.66                     0.52
tap sum I1, I2, I3 (pF)                1.2026, 1.2025, 1.2025   1.3284, 1.3283, 1.3283   1.0805, 1.0805, 1.0805
alias rejection I1, I2, I3 (dB)        58.53, 58.47, 58.35      57.15, 57.05, 57.36      62.39, 62.02, 62.26
**alias_rejection_db**, worst set      **58.35**                **57.05**                62.02
floor_rejection_db, no 36.5 MHz tone   82.33                    84.20                    92.06
vboost_v                               1.0926                   1.0643                   1.1044
CPU s, skew and floor runs             1926                     1930                     1836
=====================================  =======================  =======================  =======================

The six Pe edges leave the drivers within 0.21 ps of each other on average at every corner, and
within 1.66 ps in the worst frame, against the 3 ps target. The floor runs read the same skew
(0.07 to 0.26 ps).

The rejection of the 36.5 MHz tone is 58.35 dB at tt and 57.05 dB at ss_cold, under the 60 dB the
specification asks at 36.5 MHz, and 62.02 dB at ff_hot. The alias_rejection row is judged on
the tap ratios of the taps bench, where the same schematic without mismatch reads 81.1, 77.9 and
73.9 dB, so this run finds a loss that the row does not see: with a real 36.5 MHz tone the
sampled charge carries about 1.2e-3 of the tone's alias (356 aC against 299 fC of pass-band charge
at tt), where the ideal 1-3-3-1 leaves 7.3e-5. The slow corner is worst and the fast one best.
The alias is not the reading's floor (82 to 92 dB without the tone), and the pass band is whole:
the tap sums read 1.2026 pF at tt against 8 units of 150 fF, and follow the wcs and bcs capacitors
at the other corners. What we checked by hand on the raw files of these runs (scripts not kept):

- Source impedance: the tt deck with 1 ohm in place of 100 ohm a side reads 58.84, 58.33 and
  58.27 dB.
- Input node at the sampling instants: v(inp) - v(inn) read at the six Pe falling edges and
  combined 1-3-3-1 gives 80.0 to 80.3 dB at tt, 79.6 to 81.2 dB at ss_cold and 82.1 to 83.3 dB at
  ff_hot; the ideal source read at the same instants gives 81.4 to 82.7 dB. The edges and the
  input node therefore hold about 80 dB, and the loss arises between the input switches and the
  summing node.
- Charge outside the I windows: under 1 aC reaches the virtual ground between windows at tt.

The sampler with each plate-short pair joined through a switch under each side, merged after
these runs, keeps the loss. The skew bench alone (``signoff sim verify/runs.toml skew --corner C
--out build/verify/skew2_C``, build/skew2_C.txt, no floor run) reads:

==================================  ===================  ===================
Figure                              tt                   ss_cold
==================================  ===================  ===================
pe_skew_ps, worst frame             0.21, 0.82           0.23, 1.25
tap sum I1, I2, I3 (pF)             1.2098, 1.2097,      1.3335, 1.3334,
                                    1.2097               1.3335
alias rejection I1, I2, I3 (dB)     58.78, 58.66, 57.70  57.67, 57.47, 57.49
**alias_rejection_db**              **57.70**            **57.47**
CPU s                               1043                 1026
==================================  ===================  ===================

The cause is not found, and the loss stays open beside the alias_rejection row.

The floor run (bench skew_floor, the same deck without the 36.5 MHz tone) reads what the method
takes for an alias when there is none: 82.33 dB at tt, 84.20 dB at ss_cold and 92.06 dB at ff_hot.
Near the ideal 82.7 dB the method could not tell a good sampler from a floor-limited one; the
58 dB readings sit more than 24 dB above it.

Stage-2 ramp
------------

``make stage2-ramp`` runs benches/stage2_ramp.sp at ss_cold (review item R1). wf_stage2 samples
y1p rising from 0.4 to 0.7 V and y1n falling from 0.7 to 0.4 V over 1 us, with G and I windows
of 6.17 ns and 19.4 ns every 26.7 ns, its boosted lines from two wf_booster cells on the real
vboost, and its summing nodes on a virtual ground. The post script compares the charge each I
window dumps with C2 times the differential y1 at the end of its G window. C2 comes from four
reference MIM units on a 1 V/us ramp in the same deck (666 fF at ss_cold, wcs capacitors).

=========================  ==========  ===========================================
Figure                     ss_cold     Meaning
=========================  ==========  ===========================================
windows                    38          I windows inside the ramp
ramp_gain                  0.9832      dumped charge over C2 times the sampled y1
ramp_error_max_mv          5.01        largest error, referred to y1 (0.83% of 0.6 V)
ramp_offset_mv             -0.54       constant part of the error
ramp_inl_mv                0.53        error left after gain and offset
=========================  ==========  ===========================================

The boosted switch tracks the whole ramp: the error is a 1.7% gain loss and a 0.5 mV offset, and
what is left after them stays at 0.53 mV from 0.4 V to 0.7 V, with no compression at the top of
the band where R1 found the transmission gate lost. The gain loss is charge sharing with the
switch and plate parasitics; it scales the second integrator's gain and is not a tracking fault.
CPU: 34 s.

Mismatch model
--------------

Three rows of the sign-off configuration draw mismatch. signoff runs each seed as its own sample
with fixed seeds (".option seed=N" for sample N):

========================  ========================  =====  ===================  ==================
Row                       Figure                    Seeds  Corners              Judged on
========================  ========================  =====  ===================  ==================
alias_rejection           taps.alias_rejection_db   20     tt, ss_cold, ff_hot  the worst seed
flash_threshold           flash.threshold_error_mv  30     tt                   3 sigma
flash_threshold_extremes  flash.threshold_error_mv  30     ss_cold, ff_hot      3 sigma
========================  ========================  =====  ===================  ==================

The locked flash_threshold row draws at tt alone; flash_threshold_extremes is the project's own row
for the two extreme corners.

Which models a sample loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sample's deck replaces each corner section of the kit's ngspice corner libraries with its
mismatch twin. The decks of ``signoff sim signoff/watfold.toml flash taps --corner tt --samples 2
-j 1`` load mos_tt_mismatch for both the low-voltage and the high-voltage MOS, res_typ_mismatch,
cap_typ_mismatch and hbt_typ_mismatch; at ss_cold (``signoff sim signoff/watfold.toml flash
--corner ss_cold --samples 2 -j 1``) they load mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch
and hbt_wcs_mismatch. The nominal runs load the same sections without the suffix. Diodes keep
their corner section. What each twin draws, from the kit's model text:

- MOS, the SG13G2_dev library (PSP 103.6), its "ngspice mismatch parameters": every device draws
  delvto = agauss(0, A/sqrt(m W L), 1) with W and L in um, A = 3.9 mV um for the NMOS and
  2.2 mV um for the PMOS, and factuo = agauss(1, B/sqrt(m W L), 1) with B = 0.5% um and 0.33% um.
  W and L draw 4 nm and 2 nm of absolute sigma. The kit notes that these are one-sigma values.
  A 2 um by 0.2 um latch NMOS thus has 6.2 mV of threshold sigma.
- MIM capacitors, section "Typical with mismatch modeling" and its bcs and wcs twins: each
  cap_cmim draws cap_carea_mm = agauss(1, 0.01, 1) and scales its value by
  1 + (cap_carea_mm - 1)/sqrt(area in um^2). A 10 um by 10 um unit of the sampling array has
  0.1% sigma, the 13.5 um bootstrap capacitor 0.074% and the 33 um booster capacitor 0.03%.
- Resistors: the r3_cmc models switch on manual mismatch with a relative sigma of sheet
  resistance of 1.5% for rppd (5% rhigh, 1.2% rsil) and draw the number of standard deviations as
  gauss(1, 1, 1). ngspice's gauss(nom, rvar, sigma) is nom times (1 + rvar N / sigma), so that
  draw has a mean of one, not zero: every resistor of a sample sits about one local sigma high on
  average. We checked it with 40 draws of a 2 um by 10 um rppd at tt (seeds 1 to 20, two
  instances a deck, by hand in build/diag/rmm, not a target): mean +0.29%, sigma 0.35%. Ratios
  of equal resistors, which set vcmo and the vcmi reference, see only the random part; the bias
  current moves by about 0.3% on average, far less than the corners move it.

Every device of a bench draws: in the taps bench the sampling array, its switches, the bootstraps,
boosters, bias and OTA1 with its Cint; in the flash bench the four comparators, their capacitors
and the bias. No cell of ours uses m=, so each instance draws its own values.

How we know the seeds move the taps and the thresholds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff prints the range and the seed-to-seed sigma beside every figure of a mismatch run
("68.17..73.5(sigma 3.77)"). A seed that drew nothing would give a sigma of zero and the
nominal value. The spreads below say which run gave them; all are schematic figures.

- Two seeds at tt, ``signoff sim signoff/watfold.toml flash taps --corner tt --samples 2 -j 1``
  (build/mm_probe.txt): alias_rejection_db 68.17 and 73.50 dB (sigma 3.77) against 81.1 dB
  without mismatch (design notes, "Outer tap error at ff_hot"); the I3 inner-to-outer tap ratio
  in 0 dB mode 2.9957 and 2.9983. Seven of the eight trip points moved, by 1.2 to 6.3 mV
  (trip0_up_mv -190.63 and -184.39, sigma 4.41; trip2_down_mv 63.13 and 59.38); trip1_down_mv
  read -60.625 mV at both. The threshold_error_mv figure read 4.375 mV at both seeds: it is the
  largest error of the eight trips, the falling searches end on a 0.625 mV grid, and the worst
  trip was a falling one at both seeds, trip3_down 191.875 mV at seed 1 and trip0_down
  -183.125 mV at seed 2.
- Two seeds at ss_cold, ``signoff sim signoff/watfold.toml flash --corner ss_cold --samples 2
  -j 1`` (build/mm_probe_ss_cold.txt): every trip point moved, by 1.2 to 7.5 mV (trip0_down_mv
  -189.38 and -181.88, sigma 5.3), and threshold_error_mv read 5.625 and 6.875 mV (sigma 0.88).
- The 30-seed flash run at tt after the flash bench was reworked (design notes, "Flash bench over
  its CPU budget"), ``signoff sim signoff/watfold.toml flash --corner tt``: 3 sigma 7.29 mV, and
  a seed-to-seed sigma of 1.5 to 3 mV on the trip figures.
- The 20-seed taps runs of the CI run recorded under Results in the project overview (``signoff
  run signoff/watfold.toml``): alias rejection median 69.1, 69.0 and 68.0 dB and worst seed 63.99,
  63.07 and 61.73 dB at tt, ss_cold and ff_hot, against 81.1, 77.9 and 73.9 dB without mismatch.
  The architecture's estimate for 0.1% units is about 64 dB for the worst of 20 seeds.

- The 30-seed flash runs at the extremes, ``signoff sim signoff/watfold.toml flash --corner
  ss_cold,ff_hot -j 2`` (schematic): threshold_error_mv 1.875 to 10.625 mV (sigma 1.81) at
  ss_cold and 1.875 to 5.659 mV (sigma 1.04) at ff_hot, 3 sigma 11.26 and 6.58 mV; the trip
  figures move with a sigma of 2.0 to 3.3 mV at ss_cold and 1.7 to 3.1 mV at ff_hot
  (trip0_up_mv -195.66 to -185.65, sigma 2.44, at ss_cold).
- The 20-seed taps run at ff_hot with the extracted array, ``signoff sim signoff/watfold.toml
  taps --corner ff_hot -j 3``: alias_rejection_db 59.90 to 75.71 dB (sigma 3.94) against 69.79 dB
  without mismatch (``--samples 0``); the 0 dB tap sum of I1 0.98479 to 0.98785 of design (sigma
  7.0e-4) and the I3 inner-to-outer ratio in 0 dB mode 2.9944 to 3.0014 (sigma 0.0023).
- The CI run of commit 45ddbfd (``.ci/run``, extracted array), spreads computed from the run
  folders it left (values.csv and each flash run's log): alias_rejection_db of the taps bench
  60.74 to 75.01 dB (sigma 3.85) at tt, 59.43 to 74.94 dB (sigma 3.68) at ss_cold and 59.90 to
  75.71 dB (sigma 3.94) at ff_hot; the array alone (``signoff run signoff/sampler.toml``) 64.00 to
  77.65 dB (sigma 3.44), 64.03 to 77.42 dB (3.39) and 63.98 to 77.48 dB (3.44).
  threshold_error_mv of the flash 1.85 to 5.66 mV (sigma 1.13) at tt, 1.87 to 6.90 mV (1.22) at
  ss_cold and 1.84 to 6.91 mV (1.45) at ff_hot, with the eight trip figures moving by a sigma of
  2.2 to 2.9 mV. None of these sigmas is zero.
- The 20-seed taps runs on the common-centroid array (extracted), ``signoff sim
  signoff/watfold.toml taps --corner tt,ss_cold,ff_hot``: alias_rejection_db 64.51 to 76.73 dB
  (sigma 2.99) at tt, 63.72 to 74.85 dB (3.26) at ss_cold and 64.25 to 78.43 dB (3.19) at ff_hot,
  against 73.41, 69.89 and 72.55 dB without mismatch; the array alone, ``signoff sim
  signoff/sampler.toml taps --corner tt,ss_cold,ff_hot``, 63.43 to 80.07 dB (4.60), 63.58 to
  79.80 dB (4.55) and 63.25 to 79.98 dB (4.56).

Crossing corners, every figure
------------------------------

Every figure ``make crossings`` printed, as build/crossings.rst, with the row it is judged on where
the specification has one. run_wall_s is each run's wall time from its files.

.. include:: crossings_figures.rst

Gain toggle
-----------

``make gain-toggle`` runs the whole modulator at tt in 0 dB mode with a -20 dBFS tone and raises
gain_hi 3.3 ns into output 64 of the 128 kept, away from every clock edge (verify/gain_toggle.py,
schematic array, since verify/runs.toml holds no layout). Each side of the change is fitted after
an 8-output moving average, and the averaged output less a sine that steps between the two fitted
amplitudes is the residual.

================================  ========
Figure                            tt
================================  ========
amplitude before, full scale      0.09904
amplitude after, full scale       0.48561
gain step (13.7 to 14.3 dB)       13.81 dB
phase shift across the change     -0.0047 rad
largest residual near the change  0.176
largest residual elsewhere        0.088
ratio (at most 3)                 2.01
CPU s, wall s                     1304, 1617
================================  ========

The step is clean: the gain moves once, the phase holds, and the residual near the change stays
within twice its largest value elsewhere. The machine was busy with a CI run at the time, so the
wall time is long.

Not run
-------

- The gain toggle at ss_cold and ff_hot, in 14 dB mode first, and on the drawn array.
- The skew run in 14 dB mode; ``make skew`` runs 0 dB mode only.
- The stress and skew runs on the circuit after the OTA and bias rework. They ran before it. Their
  decks hold neither OTA, and the rework changed only the core of wf_bias, not the circuits that
  make vboost and vcmi.
- The stage-2 ramp after the rework; its figures are from the earlier circuit.
- Any of these runs on the drawn array. verify/runs.toml and verify/crossings.toml simulate the
  sampler's schematic. The crossings, the stress run, the stage-2 ramp and the first skew runs had
  its estimated wire loads; the second skew runs, with the split plate shorts, ran after the array
  was drawn and the schematic had lost them.
- The skew run at ff_hot and the floor runs on the sampler with the split plate shorts.
- The crossing corners with the settle bench's steady-ramp check, merged after the rerun; the
  ratio floor of 0.97 that fails ff_low is the same in both.
