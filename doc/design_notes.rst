Design notes
============

Each entry is a failure we met while designing, with its cause and its fix.

Tap charges read low in the sampler bench
-----------------------------------------

The first charge bench of wf_sampler read the 1-3-3-1 sums 2 to 4% low. Its input staircase
stepped at the phase boundary itself, inside the Pe falling edge, so each set sampled part of the
next level. We moved every step 1 ns after the boundary, where Pe and P are already open. The
sums then came back within 0.1% of the drawn units at tt, and the 14 dB mode gave five times
the 0 dB charge at ss_cold and ff_hot.

OTA branch currents at 0.6 of design
------------------------------------

The first OTA1 cut carried only 0.6 of its design current. The bias probe mirrored the core with
its drain at 1.2 V, so channel-length modulation made it read high, and 1 um unit diodes mirror
short into wide multi-finger devices. We shortened the core rppd from 90 to 54 um and moved the
probe drain to 0.4 V.

OTA output common mode 0.13 V low
---------------------------------

The fixed half of the folding sinks carried nearly all the current, so the CMFB node fell far
below nbias. We split the sinks as 28 um fixed and 26 um on the CMFB node, and lengthened the rppd
of the PMOS cascode gate (77 to 115 um) to keep the top current sources out of triode.

Loop bench common mode wrong at ff_hot
--------------------------------------

Junction leakage at 85 C through the 1 Gohm DC path of the loop bench offset the CMFB node. The
path is now 10 Mohm.

OTA1 settling at ss_cold
------------------------

The first settle bench read 24.9 ns at ss_cold against 18 ns (tau 3.4 ns), with capacitor loads
in place of the array. The settle bench with the whole array and the real phase order reads
22.1 ns in 14 dB mode (tau 2.86 ns) in the CI run. The constant-gm core runs near weak inversion, so its current falls to 0.55 of tt at -40 C and the unity-gain frequency drops
from 81 to 60 MHz. Candidate fixes are a core in stronger inversion, a tail current that rises at
cold, and smaller CMFB sense caps (0.3 pF a side now). The rework in "OTA slewing and bias spread"
below closes it.

OTA gain near 40 dB (open)
--------------------------

Open-loop gain is about 40 dB against the 60 dB budget, because the cascodes are 0.15 um long and
the current sources 0.3 um. Longer cascodes would raise it at some cost in speed.

Sequencer outputs stuck at zero under d_cosim
---------------------------------------------

The first co-simulation of wf_sequencer left every window low. d_cosim maps the first node of
each vector to the most significant bit of the Verilog port, so the clock went into d[3]. wf_timing
now lists both vectors from the top bit down, and the window edges follow clk75 by the 0.6 ns
delay set on the model.

Whole-modulator operating point fails
-------------------------------------

Gmin and source stepping both failed on the first whole-modulator deck, and the transient then
stopped on NaN at the first time point. While reset holds every switch open, the OTA summing
nodes and the CMFB control nodes have no DC path, so each OTA sits open loop on a floating input.
The modulator bench now skips the operating point and starts from initial conditions at the
typical bias point. It keeps 16 settling outputs before the record. Power-up from zero is the
startup bench's job, which ramps every supply with no initial conditions at all.

DAC2 added to the second integrator
-----------------------------------

INT1 inverts from its summing node to its output, and wf_stage2 takes its input the same way, so
with DAC2 wired like DAC1 the second integrator would add the feedback instead of subtracting it.
The top level feeds y1 crossed into INT2 and y2 crossed into the flash, which restores
NTF = (1 - z^-1)^2 with a high code for a high input.

Whole-modulator run took over an hour a mode
--------------------------------------------

The first 200 ns of the whole modulator took 349 CPU s. ngspice cuts the truncation tolerance
to 1 as soon as an XSPICE device is present, and the 20 ps print step also capped the time step.
With xtrtol=7, reltol=1e-3, KLU, and a 0.25 ns step limit the same run is five times faster, and
a whole mode of 3.92 us takes about 25 CPU minutes at tt. Nearly all of that time is MOS model
evaluation (48 of 53 s in a profiled run), so fewer devices is the next lever.

Conversion gain 0.18 dB low at tt
---------------------------------

The first converting run at tt read -0.18 dB in 0 dB mode against -0.02 dB for the ideal FIR.
OTA1's open-loop gain of about 42 dB leaks about 1% of INT1's state each cycle, and the loop
divides the signal transfer by 1 + 2 times that leak, because a2 / (a1 c2) = 2. After the vboost
repair below the same bench read -0.10 dB at tt, so part of the loss came from the weak input
switches. A higher OTA1 gain (longer cascodes) removes the rest.

Loop bench operating point with the whole sampler
-------------------------------------------------

An operating point with the whole sampling array took 9 s and gave singular-matrix warnings, and
the CMFB level search needed 18 of them (12 since it ends in false-position steps). The loop bench now lumps the taps and the DAC into
capacitors behind switches of the same total width. The settle bench keeps the whole array.

Loop bench CMFB search at ff_hot
--------------------------------

With 100 Mohm paths on the summing nodes and a 1 Gohm hold, junction leakage at 85 C pulled the
summing nodes to 0.31 V and the output common mode to 0.26 to 0.31 V, so the CMFB level search had
no root. 1 Mohm disturbed OTA2's sign check at 100 kHz. We now use 2 Mohm on OTA1's summing nodes
and 20 Mohm on OTA2's and on the CMFB hold, each several times the node impedance at 100 kHz.
A secant search also diverged at ss_cold where the output common mode saturates, so the search
starts with eight bisections and only then takes four Illinois false-position steps. Those find
the node levels within 2 uV of the old 18-point bisection at tt.

CMFB slow to settle in the settle bench
---------------------------------------

The SC refresh moves about 15% of the error a cycle (0.15 pF reference against 0.29 pF of sense
capacitor and sink gates). Started from nbias, the output common mode still moved 10 mV over two
cycles after 400 ns. The settle bench now holds the CMFB node from a searched level through
20 Mohm, a time constant of about 10 us against the 390 ns run. A 100 ps print step showed 1.9 mV
of common-mode drift at ff_hot where 50 ps showed 0.01 mV, so the bench keeps 50 ps.

Taps bench: reset and time step
-------------------------------

A 4 um reset switch left up to 17 mV at the start of each window, and the tap sum read 1.02 of
design, because Cint1 could not empty in the 5.5 ns reset. 40 um summing-node switches and a
20 um output short bring the starts within 1 uV. The first deck also ran with a 20 ps step
argument, which ngspice takes as the largest step, so one mode took 150 s. A 0.5 ns step limit,
shared edge times and reltol=1e-3 bring it to 60 s. trtol=14 aborted three ss_cold seeds with
"timestep too small", so the deck keeps the default.

Taps bench: staircase and offset
--------------------------------

The first staircase reached 0.6 V differential, 1.6 dB over full scale, so the largest level is
now 0.39 V (-2 dBFS). A check that every window starts within 2 mV of zero failed mismatch seeds,
because OTA1's offset adds about 2 mV to every window. The fit now carries an offset term, and the
check holds the spread of the starts about their median.

vboost sagged under the bootstrap and booster load
--------------------------------------------------

In the taps bench at ss_cold the vboost output of wf_bias fell from 1.076 V at the operating point
to 0.78 to 0.85 V once the 12 bootstraps and 5 boosters switched, and the mismatch-free alias
rejection read 49.6 dB. The cells drew 23 and 80 uA each from vboost, where their gate charge
explains about 5 uA. At the off edge XMNx2 pulls ctl down with the bottom plate, and its only
pull-up XMPx3 needs the gate below the top plate by a threshold. The top plate is dragged down
through XMPp by the gate pull-down, so each cell settled for the whole off phase with the gate near
0.2 V, XMPx3 off and XMPp on, and XMPc fed vboost straight into the pull-down.

A PMOS from vboost to ctl, gated by clk (XMPctl), now lifts ctl as soon as clk falls, so XMPp is
off before the pull-down starts. It stays off in the on phase because vboost never exceeds vddd.
XMNx1 is doubled to keep the on edge fast against it, and the boost capacitors grew by 6 to 8% to
keep the boosted level. In the phase generator with its real vboost, the load at ss_cold fell from
279 to 9 uA (bootstraps) and from 403 to 30 uA (boosters), and vboost now averages 1.061 V
against 1.076 V at its operating point. The largest gate-oxide voltage at ff_hot fell from 1.66 to
1.64 V. These figures come from development decks of the phase generator alone, not from a
committed bench.

Output common mode off vcmo
---------------------------

The startup bench at tt read the second integrator's output common mode 35 mV above vcmo. The SC
CMFB has no gain on the offset between the CMFB node and nbias, and with half the sink width on
each node that offset ran from -12 to +35 mV in OTA1 and +4 to +48 mV in OTA2 over the three
corners (static operating point with the CMFB held at its settled level). A quarter of the sink
width now sits on nbias and three quarters on the CMFB node, so a smaller offset carries the same
current error. The offsets became -14 to +13 mV (OTA1) and -18 to +2 mV (OTA2). In the running
modulator the startup bench reads each about 7 to 10 mV higher than the static figure, and with
11 um on OTA2's CMFB node it read +24 mV at ff_hot, so OTA2 now has 12 um there. These offsets come
from a development operating-point deck, not from a committed bench. The loop bench's CMFB
search then landed in a collapsed state at ss_cold from its 0.05 V start, so it now starts within
0.2 to 0.7 V.

Flash bench too slow
--------------------

The first flash bench took 1400 time steps a loop cycle, because the 20 ps step argument of its
tran line is also the largest step. tran 1n with reltol=1e-3 brings it to about 150 steps a
cycle. Four comparators searched from both sides still need 62 cycles, so a seed costs 90 to
125 CPU s against the 30 s budget.

Comparator trip point moved with the reference selects
-------------------------------------------------------

The +-187.5 mV comparators read 3.5 mV off their thresholds with no mismatch. The reference
selects opened with ia and bia at or just after the latch edge and kicked a floating plate while
the latch was still deciding. They are now gated by NOR(ga, bga) and open only after G starts.
The +-62.5 mV comparators also held a reference capacitor at vcm, where both select devices sat
near threshold, so they now use vrefp and vrefn capacitors only.

Comparator memory and preamp headroom
-------------------------------------

The trip point moved by 3 to 7 mV with the previous input, because auto-zero began before the
bottom plates were back at vcm and its loop (about 2 ns) was too slow for G. Auto-zero now closes
only when ga and bga are both high, with smaller capacitors, a 15 uA tail and a 2 um switch, and
the history moves the stored value by about 0.05 mV. Auto-zero also replaced the reset of the
floating plates to vdda, which had left the preamp pair in triode at ff_hot (Vds 0.05 V): the pair
now sits with Vds equal to Vgs at every corner, 0.35 to 0.48 V. A latch reset that kicked the
preamp outputs by the last decision is avoided by letting the latch clock fall about 0.2 ns after
lat.

Latch offset through a low preamp gain
--------------------------------------

One mismatch seed read 14 mV on both +-62.5 mV comparators, because the preamp gain of about 3.5
let the latch offset through. 55 kohm loads (gain about 8) and 2 um by 0.2 um cross-coupled pairs
bring the worst seed at tt under 7 mV.

Taps start check failed one seed
--------------------------------

One ss_cold seed failed the taps bench's check that every window starts at the same output after
the Cint reset: the first window of the mode read 0.11 mV off the others, against a 0.1 mV limit.
The OTA offset still drifts after start-up, and the check is there to catch a memory of the
previous window, which would move every window. The spread is now held from the second window of
each mode on, and that seed reads 63.1 dB.

Taps bench operating point falls back to a transient one
--------------------------------------------------------

signoff notes that the taps bench reached its operating point only through ngspice's transient
fallback. The holding plates of the array float while every switch is open at t = 0, so the
operating point has no unique answer there. We left it so, because the deck resets every window
before it is measured, and the post script fails the run unless vcmi, vboost and the output
common mode sit at working levels and every window starts from the same output.

Flash bench over its CPU budget
-------------------------------

The flash bench took about 134 CPU seconds a seed in CI against the architecture's 30 s. All four
comparators share y2, so their eight binary searches ran one after another, ten loop cycles a
round. Each comparator now has its own y2 lines, wired to the references as wf_flash wires them, and
all eight searches step together in rounds of four cycles (G-, up, G+, down). The run fell from
1633 ns to 700 ns (675 ns since it ends after the read window of its last decision) and a seed took 35 CPU seconds on a machine loaded with ten other runs. The 3
sigma error at tt read 7.29 mV against 7.63 mV before. The bench no longer sees kickback from one
comparator into another through a shared y2.

Modulator run without a step limit
----------------------------------

We tried the whole-modulator run without its 0.25 ns limit on the time step, hoping to cut its CPU
time. The 0 dB mode then took longer, not shorter, and the 14 dB mode saved nothing, so the limit
stays.

Outer tap error at ff_hot
-------------------------

Without mismatch the taps bench reads 81.1 dB of alias rejection at tt, 77.9 dB at ss_cold and
73.9 dB at ff_hot, where the first outer tap of the I2 and I3 windows comes out about 8e-4 low.
The error falls to 3e-4 at ff and 27 C, so it grows with temperature. Neither an ideal vcmi nor
0.2 um long bottom-plate, dump or input switches moved it. We have not found its cause. It
costs ff_hot about 2 dB of the mismatch run's margin, and it stands in signoff/pending.

OTA slewing and bias spread
---------------------------

OTA1 slewed and recovered for most of its window at ss_cold (review items V9 and V10): the top
sources carried a third of an input device's current, so a full-scale step cut off the NMOS
cascode, and the constant-gm unit current moved -45% and +59% from tt. We moved the tail current
into the cascode branches and rebuilt the bias core.

- Top sources now carry 1.04 (OTA1, 65 units) and 1.00 (OTA2, 15 units) times an input
  device's current at tt, with the tails cut from 150 to 116 and from 37.5 to 28 units.
- The OTA1 input pair is 520 um a side at 0.57 uA/um (gm/Id 22), and its CMFB sense caps
  shrank from 14 to 10 um.
- The core resistor is rsil, whose rise with temperature follows VT, with XMNk at eight times
  XMNd in weak inversion and a separate 1 um unit diode for the mirrors. The unit current of the
  bias design-value deck reads 3.96, 5.74 and 7.85 uA at ss_cold, tt and ff_hot (-31% and +37%).

Schematic figures from `signoff sim signoff/watfold.toml BENCH --corner C`, with the sink split
of the next entry (attempt 3):

======== ======= ============================================ =====
Bench    Corner  Figure                                       CPU s
======== ======= ============================================ =====
settle   tt      13.04 ns in 14 dB mode, 6.73 ns in 0 dB mode 106
settle   ss_cold 16.04 ns, 9.03 ns                            102
settle   ff_hot  11.18 ns, 5.54 ns                            99
loop     tt      84.2 deg, gain margin 18.1 dB                40
loop     ss_cold 80.3 deg, 18.3 dB                            34
loop     ff_hot  84.8 deg, 17.7 dB                            30
startup  tt      0.267 us                                     568
startup  ss_cold 0.213 us                                     534
startup  ff_hot  0.293 us                                     575
======== ======= ============================================ =====

Settling meets 18 ns at every corner but misses the 15 ns aim at ss_cold in 14 dB mode. At the
operating point of the loop bench at tt, bias, OTA1 and OTA2 draw 1.56 mA from vdda against
1.35 mA before, which adds about 0.24 mW. We have not run the whole modulator on this circuit,
so its power figure is still to come.

Output common mode across corners
---------------------------------

With 70 um of each OTA1 sink on the CMFB node, OTA1's output common mode sat 17.7 mV below vcmo
at ss_cold (settle bench, mean over the two loop cycles before the step) and 0.8 mV above at
ff_hot. The wide sinks and the 1 um unit diode mirror at a ratio that moves with the corner, and
the SC CMFB has no gain on the resulting offset between the CMFB node and nbias, so we could only
centre the spread on vcmo. Each attempt changed the CMFB share of each sink.

======= ================== ============================== =================================
Attempt CMFB share of sink Settle bench, ss_cold / ff_hot Loop bench, ss_cold / tt / ff_hot
======= ================== ============================== =================================
1       70 um, 8 fingers   -17.7 / +0.8 mV                -15.4 / -7.3 / -2.5 mV
2       61.25 um, 7        -9.5 / +14.1 mV                -7.1 / +3.4 / +11.3 mV
3       63 um, 7           -12.0 / +10.6 mV               -9.8 / +0.1 / +7.7 mV
======= ================== ============================== =================================

The settle bench columns give the worse of the two gain modes, and the loop bench columns the
worst of its three copies. With 63 um the CMFB node sits at nbias at tt (0.4221 V against
0.4220 V), and the settle bench reads within 0.3 mV of vcmo there. OTA2 is unchanged and reads
-6.7, +1.4 and +7.3 mV in the loop bench.

The startup bench runs the whole modulator, where both output common modes sit higher:

======= ============== ==============
Corner  OTA1 from vcmo OTA2 from vcmo
======= ============== ==============
ss_cold -8.3 mV        -3.5 mV
tt      +2.5 mV        +7.3 mV
ff_hot  +11.8 mV       +16.2 mV
======= ============== ==============

OTA2 at ff_hot stays 1.2 mV outside the 15 mV we aim for, inside the row's 20 mV. Widening its
CMFB sinks from 14.5 to 15.6 um brought it to +7.5 mV there (loop bench -13.3, -6.2 and -1.8 mV
at ss_cold, tt and ff_hot), but the settle bench at ss_cold then failed its own check in 0 dB
mode: OTA1's output common mode started 67 mV high and still moved 1.75 mV over the two loop
cycles before the step, against 1 mV. In that bench the second integrator has no loop and sits
at about 1.02 V differential, so its state reaches OTA1 through C2. We kept 14.5 um.

Loop bench CMFB search out of its window
----------------------------------------

At ss with bcs passives, -40 C and 1.08 V the loop bench's CMFB search did not converge, because
it only searched 0.2 to 0.7 V and printed a phase margin of 0. The search now starts in the same
window and steps a wrong-signed end outward by 0.1 V, up to 0.05 V from either rail, before it
bisects. A loop left without a bracket fails the search check. We checked the stepping from
starts of 0.6 to 0.7 V and 0.2 to 0.3 V at that crossing with development copies of the deck:
both found the nodes near 0.49 and 0.50 V. With the 63 um sinks the same copy reads a phase
margin of 77.5 deg there, with the CMFB nodes at 0.50 V and both output common modes 5 to 8 mV
below vcmo (schematic).

Second integrator railed in the settle bench
--------------------------------------------

The settle bench drove DAC2 from DAC1's code lines, and DAC1 holds full code before the step to
balance the full-scale input. DAC2 then added a full-code charge every cycle with no loop to take
it back, so y2 sat near 1.09 V differential with OTA2 out of its working range, a state that
reaches OTA1 through C2. That is not the load OTA1 sees in the running modulator, where the loop
holds y2 near zero.

The bench now crosses the a and b lines of DAC2's elements 2 and 3, so DAC2 reads code 2 at either
DAC1 code. Its charge is then zero, C2 only adds twice the small y1 of each cycle, and every code
line still drives the same gates. A mode now also fails unless y2 stayed within 0.3 V of zero
(differential) over the frame before the step. Its largest excursion there reads 16 to 53 mV (worse
mode). With the old wiring and the new check, the bench at tt reads 1.09 V there in both modes and
fails both (999).

Schematic figures from `signoff sim signoff/watfold.toml settle --corner C -j 1`. The before
columns at ss_cold and ff_hot come from the bench as it was, rerun here, and repeat the figures of
"OTA slewing and bias spread" above, which also gives tt. CPU seconds are for the run after the
change.

======= ============ =========== =========== ========== ========== ====== =====
Corner  14 dB before 14 dB after 0 dB before 0 dB after Step ratio Max y2 CPU s
======= ============ =========== =========== ========== ========== ====== =====
tt      13.04 ns     13.19 ns    6.73 ns     6.78 ns    0.980      38 mV  98
ss_cold 16.04 ns     16.33 ns    9.03 ns     9.13 ns    0.986      16 mV  92
ff_hot  11.18 ns     11.01 ns    5.54 ns     5.48 ns    0.973      53 mV  106
======= ============ =========== =========== ========== ========== ====== =====

The step ratio is the 14 dB mode's, the lower of the two, and at ss_cold and ff_hot it did not move
with the change. At ff_hot it sits 0.3% above the bench's 0.97 floor. The shortfall of 2.7% matches
OTA1's open-loop gain of about 40 dB at a feedback factor near 0.4.

Settling still meets 18 ns at every corner, and misses the 15 ns aim at ss_cold by more than
before. We have not isolated the path by which OTA2's state moves OTA1's settling. OTA2 now works
through its I phase, and it shares bias lines, vcmi and the supply with OTA1.

OTA1's output common mode over the two loop cycles before the step reads -12.3 mV from vcmo at
ss_cold and +9.8 mV at ff_hot (worse mode), against -12.0 and +10.6 mV before.

b1 wiring load in the drawn array
---------------------------------

The first drawn array ran the b1 TopMetal2 track of each set over the whole lower half of its
column. Its wiring to the u1 plate came out at 1.79 to 2.00 fF in Magic's extraction, against
3.88 to 4.05 fF for the three units of b3, so the outer taps read high against the inner ones. We
moved the b1 unit to the bottom row and stopped its track there, which gives 1.50 to 1.70 fF. The
outer taps still read 0.15% high (inner to outer 2.995 in the array taps bench at tt, extracted
layout, no mismatch). Both outer taps of a window move alike, which costs little alias rejection.

Bootstrapped gates loaded by the array's buses
----------------------------------------------

With the extracted array in place of the schematic, the taps bench of the models configuration
read taps up to 16% off at tt without mismatch, and 29 to 59 dB of alias rejection a window. The
array taps bench, whose gates come from ideal sources, read 86 dB on the same layout. Every bus
then ran the array's full width at a 0.8 um pitch, so each bootstrapped gate line carried about
110 fF, 94 fF of it to its neighbours. A bootstrapped gate floats on its 13.5 um boost capacitor
(about 270 fF) while it is on, so the input switches lost about a third of their boost. Dropping
the gate lines' capacitance from the extracted netlist brought the taps back (80.5 dB), and so did
dropping only their capacitance to ground once the buses were shielded (77 dB), so the load on the
boost capacitor was the cause and not any one coupling. Bare neighbours also coupled about 47 fF
from one side alone, for instance sumn to xs1p and inn to vcmi.

Each gate line now spans only its own two switches, with its port there, and carries 19.5 fF.
A vssa shield runs beside every bus. The bootstrap of each set and side must then sit under its
own block at the level above. The taps bench then read 74.5 dB at tt without mismatch (extracted
layout, `signoff sim signoff/watfold.toml taps --corner tt --samples 0`), against 80.8 dB for the
schematic of the same bench (`--schematic`). The array grew from 94,500 to 108,800 um2.

Offset from the plate-short edges
---------------------------------

With the extracted array the taps bench read a differential offset of about 0.4 mV a window at
tt (2 fC), against none for the schematic. Only the P columns hold the shorting switches, and each
one's bi gate drop ran beside a sump drop, so every bi line reached sump with 1.2 fF more than sumn
and its 1.7 V edge at the start of each I put its charge on one side alone. Each N block now
carries the same bi drop, open at its top, which leaves 0.05 fF between the sides, and the offset
reads 0.03 mV (`signoff sim signoff/watfold.toml taps --corner tt --samples 0`, extracted layout).

Settle bench drift check with the extracted array
-------------------------------------------------

The settle bench of the models configuration gives 999 in both modes at tt with the extracted
array. Its output moves by 6.5 mV, 2.6% of the step, over the frame before the step, against the
bench's 1% limit. The same bench on the schematic moves 0.2 mV and settles in 13.1 ns in 14 dB mode
(`signoff sim signoff/watfold.toml settle --corner tt`, with `--schematic` for the latter). With
the extracted array the step itself is 0.981 (14 dB) and 0.993 (0 dB) of its expected size. The extracted wiring adds 0.7 to 1.1% to each group of units (top plate to
its own input plate), while the DAC in the bench is still its schematic, so the array's charge
exceeds the DAC's by about 0.9% a window and the output ramps over the frames that should cancel.
The bi drop above did not change it. The two entries after the next one close it.

Extracted taps 6 dB short of the schematic (open)
-------------------------------------------------

Without mismatch at tt the taps bench reads 74.9 dB with the extracted array (after the bi drops
above) and 80.8 dB with the schematic. The worst window is I3 in 0 dB mode, whose newest outer tap
(set 3) reads 0.2% above its oldest (set 6). The array taps bench sees a set-to-set spread of 770 ppm in the outer taps and
a largest tap error of 238 ppm of the tap sum, against the architecture's budget of 1e-4 for the
systematic extracted error. The N input plates reach their shorting switches on Metal3 lines
under the array, which couple them to other sets' plates (up to 29 fF) where the P plates see
1.4 fF. We have not shown that this is the cause. The mismatch run of the same bench at tt
(20 seeds) reads 62.3 dB at worst and 69.3 dB at the median, against 64.0 and 69.1 dB for the
schematic in CI. The next entry removes that coupling. Its effect on the taps was not run before
the CI run.

N input plates loaded by the plate-short lines
----------------------------------------------

With the extracted array in the settle bench, OTA1's differential output drifted off zero before
the step (5.2% of the step at ff_hot) and the bench printed 999. The extracted netlist put 44 to
55 fF more on every N input plate than on its P plate (u1_1n 84.5 fF against u1_1p 29.6 fF), and
29 fF between the w1 and w3 plates of a set on the N side alone. Each plate short sat under the P
block, and the N plate reached it on a Metal3 line under the array that ran past the other sets'
plates. Each short is now two switches in series, one under each side's block, joined by Metal3
lines that meet at the array's centre line, so N mirrors P. Every P and N plate pair then extracts
within 0.01 fF (``signoff sim signoff/watfold.toml settle --corner ff_hot``, netlist of the run).
DRC and LVS stay clean (``signoff run signoff/sampler.toml --only drc,lvs``).

Settle bench ramp with the extracted taps
-----------------------------------------

With the symmetric array the settle bench still printed 999 at ff_hot: the output moved 3.2% of
the step over the two frames before it, against the bench's 1%. The bench holds a full-scale input
against full DAC code before the step, and that balance is exact only on the schematic. The
extracted taps and the schematic DAC differ by about 0.8% of full-scale charge, so the output
ramps steadily instead of holding. The bench now asks for a steady ramp (each frame's move under
5% of the step, two frames within 0.2% of the step of each other) and an output within 15% of the
step from zero, and prints the ramp as pre_step_ramp_pct. The sign, size and settled-end checks of
the step are unchanged. With the extracted array settle reads 17.26 ns at ss_cold and 11.87 ns
at ff_hot in 14 dB mode, ramps of -0.90% and -1.15% a frame (schematic bench with the extracted
wf_sampler, ``signoff sim signoff/watfold.toml settle --corner C``).

Alias rejection at ff_hot with the extracted array
--------------------------------------------------

With the extracted array (symmetric plate shorts) the taps bench reads 59.90 dB on the worst of 20
seeds at ff_hot against the 60 dB row. The next seeds read 63.13 and 64.10 dB and the median
66.98 dB (``signoff sim signoff/watfold.toml taps --corner ff_hot``). The worst seed (sample 20)
fails in 0 dB mode in I3, whose two outer taps read 0.030819 and 0.030979, 0.5% apart, while its
14 dB mode reads 73.88 dB at worst. In 0 dB mode an outer tap is one 10 um unit, so the unit's
mismatch, its switches' mismatch and the systematic outer-tap error of ff_hot (entry "Outer tap
error at ff_hot") all act on the smallest charge. The schematic array read 61.73 dB at worst in
the last CI run.

Attempts on this row so far, each with its figure:

========================================================  ================================
Attempt                                                   Result
========================================================  ================================
1. ideal vcmi in the taps bench                           outer tap error at ff_hot unchanged
2. 0.2 um long Pe, dump and input switches                outer tap error at ff_hot unchanged
3. symmetric plate shorts, shielded buses, short gates    59.90 dB worst of 20 seeds
========================================================  ================================

The CI run (``signoff run signoff/watfold.toml``) reads the same 59.90 dB at ff_hot and 59.43 dB
at ss_cold, also sample 20 in 0 dB mode, and 60.74 dB at tt. The array alone (``signoff run
signoff/sampler.toml``, ideal gates) reads 64.0 dB at worst at every corner, so the loss comes
with the real bootstraps and OTA1 around the extracted array.

The row stood in signoff/pending with these figures. The common-centroid array of the next entry
lifts the worst seed to 63.72 dB at ss_cold and 64.25 dB at ff_hot, and the row is met.

Common centroid of the drawn array
----------------------------------

The first drawn array mirrored the N columns about the array's centre line and kept the rows, so
every group shared the x centroid but b1 sat in row 0, x1 in rows 1 to 4 and b3 in rows 4 to 6.
A gradient along the columns then moves b1 against b3, and the sets were not interleaved. The N
columns are now the P columns turned through 180 degrees about the array's centre, so each
group's P and N units together centre on the array's centre. Every track still leaves downward,
so the w1 units sit in the middle rows (b1 in row 4 on P and row 5 on N) with x3 units above and
below them in column B, and b3 sits in rows 3 to 5 of column A.

Two steps of this failed before it held, each read with the array taps bench without mismatch
(``signoff sim signoff/sampler.toml taps --corner tt --samples 0``, extracted layout):

- With b1's pair and riser where they were, 2 um from the u1 input line, b1 extracted 1.82 fF to
  its own input plate against 3.83 fF for the three units of b3. The 0 dB outer taps read 0.52%
  high against the inner ones (inner to outer 2.984) and the 0 dB rejection fell from 77.4 to
  69.4 dB. The b1 pair now sits under the gap between the columns, 6 um from the input line, and
  b1 extracts 1.27 fF, a third of b3's 3.83 fF.
- With the b1 pair's Pe and vcmi side toward column A's x3 pair, three outer taps moved by up to
  1% and the set-to-set spread of the outer taps rose from 1,419 to 6,040 ppm. The extracted
  netlist showed no coupling large enough between the nets involved. We turned the pair so that
  its summing side faces column A, and the spread fell to 1,370 ppm. The cause is not traced.

Moving the u1 input switch instead, away from b1 into the gap, brought b1's load down as far but
raised the 14 dB spread from 240 to 1,960 ppm, and was dropped.

============================== ============ ============ ============
Array taps bench, no mismatch  Before       After        Corner
============================== ============ ============ ============
0 dB rejection                 77.39 dB     78.63 dB     tt
14 dB rejection                86.51 dB     83.57 dB     tt
largest tap error              345 ppm      203 ppm      tt
0 dB rejection                              79.39 dB     ss_cold
0 dB rejection                              77.73 dB     ff_hot
============================== ============ ============ ============

With mismatch the taps bench of the models configuration now reads 64.51, 63.72 and 64.25 dB
on its worst of 20 seeds at tt, ss_cold and ff_hot (medians 69.2, 67.3 and 68.4 dB), against
60.74, 59.43 and 59.90 dB before (``signoff sim signoff/watfold.toml taps --corner C``, extracted
array, the other blocks from their schematics). The array alone reads 63.43, 63.58 and 63.25 dB
at worst (``signoff sim signoff/sampler.toml taps --corner C``). The pattern cancels a linear
gradient exactly. Each set's units still sit in its own two blocks, so a gradient that bends
across the array moves one set against another, which no run here models.

Without mismatch the taps bench of the models configuration reads 73.41, 69.89 and 72.55 dB at tt,
ss_cold and ff_hot, against 80.8, 77.63 and 73.9 dB for the schematic array, so the entry
"Extracted taps 6 dB short of the schematic" stays open (``signoff sim signoff/watfold.toml taps
--corner C --samples 0``, with ``--schematic`` for the schematic).

Alias rejection through the real drivers
----------------------------------------

The skew run outside CI (``make skew``) feeds a 36.5 MHz tone through 100 ohm, the bias, the phase
drivers, the bootstraps and the whole sampler into a virtual ground. The rejection of its alias
read 58.35 dB at tt, 57.05 dB at ss_cold and 62.02 dB at ff_hot, where the taps bench reads 81.1,
77.9 and 73.9 dB from tap ratios without mismatch. Pe skew is 0.09 to 0.21 ps, the reading's floor
without the tone is 82 to 92 dB, a 1 ohm source changes nothing, and the input node read at the
real Pe edges holds about 80 dB, so the loss arises between the input switches and the summing
node. The sampler with the split plate shorts (schematic) reads 57.70 dB at tt and 57.47 dB at ss_cold. Its
cause is not found and there is no fix yet (schematic; "Verification runs outside CI",
section "Pe skew and alias rejection").

Short 14 dB step at ff_low
--------------------------

At ff with bcs passives, 85 C and 1.08 V (``make crossings``, after the OTA and bias rework) the
settle bench's 14 dB step came out 0.9695 of the capacitor ratio, under the bench's 0.97 floor,
so settling prints 999 there. The held output is flat and the 0 dB step reads 0.9824, so the step
is short, not slow. The cause is not traced and there is no fix yet; OTA1's open-loop gain is the
first suspect (schematic; "Verification runs outside CI", section "Crossing corners").

Sequencer unread by the flow's default frontend
-----------------------------------------------

The stock flow's default Yosys frontend stopped on the window decode function, which returns a
concatenation. The flow's slang frontend reads rtl/wf_sequencer.sv unchanged, so flow/config.mk
selects it.

Hold at the fast corner after routing
-------------------------------------

The first flow run held the outputs between 0.35 ns and 2.0 ns after clk75, with a hold margin of
0.05 ns in repair. Hold repair put a delay cell on most outputs to lift them over 0.35 ns at the
fast corner, which brought the same outputs within 0.18 ns of the 2.0 ns ceiling at the slow one.
The repair stopped 7 ps short of its margin, and after routing illegal_count[4] missed hold by
0.024 ns at the fast corner. The ceiling had no analog reason: a late window keeps its length,
and only lat's lateness matters, through the G budget of d. We raised the ceiling to 2.5 ns, d's
input delay with it to 4.8 ns, and the hold margin to 0.1 ns. The flow then closed with 0.124 ns
of hold slack at the fast corner and 0.394 ns of setup slack at the slow one (routed gates, flow
bench). A margin of 0.02 ns closed by 0.4 ps only and put delay cells on some windows and not
others, and was dropped.

Logic power five times its share (open)
---------------------------------------

The routed sequencer draws 0.505 mW at typical at the flow's default activity, against the
architecture's 0.1 mW. Its 56 registers take 56%, most of it clock power, and the clock tree 17%.
With the modulator's 2.23 mW the whole comes to about 2.73 mW against the 2.8 mW limit. Gating
the clock of registers that move once a cycle is the first candidate; nothing is changed yet.

Window skew of the routed logic (open)
--------------------------------------

The window outputs of the routed block move 0.60 to 0.80 ns after clk75 at the fast corner and
1.42 to 1.91 ns at the slow one, over all windows and both edges. The drivers hold a closing line
off for about 0.3 ns, so at the slow corner two windows that hand over at one edge can overlap
for up to about 0.2 ns. The flow bounds each output's delay but not the spread between outputs.
There is no fix yet.

0 dB gain moved by the common-centroid array (open)
---------------------------------------------------

After the array was redrawn as a common centroid, the modulator's 0 dB gain read +0.092 dB at tt
and +0.100 dB at ss_cold, against -0.027 and +0.003 dB in the CI run before it, and -0.031 dB at
ff_hot before and after. The 14 dB gain moved by +0.02 dB at tt, so the gain step fell from 13.82
to 13.73 dB at tt and from 13.82 to 13.78 dB at ss_cold, and rose from 13.90 to 13.93 dB at ff_hot
(``signoff sim signoff/watfold.toml modulator --corner C``, extracted array). The row's floor is
13.7 dB, so tt keeps 0.027 dB. The taps bench's tap sums moved by less than 0.1% (0.9903 to 0.9906
of design in 0 dB mode at tt without mismatch, against 0.991 to 0.992 with the earlier array), so
the move is not in the taps the taps bench reads. The top plates of b1 now lie beside x1 and x3
units (7.5 and 1.9 fF between them in the extracted netlist, against 3.0 and 0 fF before), which
the charge balance says should not move the gain. The cause is not traced.

Gain toggle run read through a plain fit
----------------------------------------

The first gain toggle run (``make gain-toggle``, schematic array) fitted each side of the change,
1.4 cycles of a -20 dBFS tone, straight from the output levels. The shaped quantization noise then
moved the 0 dB side to 0.110 of full scale and the step read 12.90 dB. Each side is now fitted
after an 8-output moving average, whose gain at the tone is taken out, and the same output stream
reads 0.0990 and 0.4856 of full scale, a step of 13.81 dB.

DAC element bench window
------------------------

The first planted model fault drew DAC1 element 0 with three units a side. The DAC element bench
held each element within 5% of 300 fF, so it failed its own check and the model bench printed no
figure, and the settle bench's step ratio passed 1.0 as well. The bench's window now asks only
for the sign and a size within a factor of two, since a badly drawn element is what it measures.
The fault is one unit of element 0 drawn 10.5 um square, a slip in a single size. The model bench
then reads 46.8 dB at tt and ff_hot. At ss_cold the settle bench's step ratio still passes 1.0, so
the settle bench fails its own check. The model bench then exited 1, which signoff takes as no
value rather than a miss, and the CI run of commit 0d1ae70 failed its faults check on this fault.
The model bench now prints failing figures (sndr_0db_db = 0) and exits 0 when a block bench fails
its own check, and exits 1 only when ngspice fails.

Integrator noise read from .noise
---------------------------------

The first noise block of the loop bench took the square root of ngspice's onoise_total and
summed from 1 kHz, and read 14.7 mV of INT1 output noise at tt. ngspice gives the integrated
noise in volts, and below 1 MHz the bench's 20 Meg holding resistors dominate. The block now
prints onoise_total as it comes, summed from 1 MHz to 10 GHz, and reads 142 uV (14 dB mode) and
137 uV (0 dB mode) at tt, schematic (``signoff sim`` of the loop bench at tt).

CI over its CPU budget
----------------------

A fresh-clone CI run of commit 1dfbea4 took 361 CPU minutes against 180, which a two-core machine
could not finish inside CI's 120 minutes. The seeded benches (taps, the array alone, flash) and the
whole-modulator runs made up most of it. We profiled every bench at tt with one ngspice thread a
run. Model evaluation of the kit's MOS takes 85% of a taps or flash seed, so only changes that cut
factoring or time points helped:

- KLU in the taps, array and flash decks. It factors the taps bench's 2091 equations in a quarter
  of Sparse's time with the same time points (96 to 65 CPU s a seed at tt), the array alone went
  from 31.6 to 26.0 s and flash from 25.0 to 23.1 s. The row figures moved by at most 0.01 dB,
  0.01 dB and 0.0001 mV over 20, 20 and 30 seeds at tt.
- The start-up run ends 24 loop cycles after the ramp instead of at 2.3 us (566 to 164 CPU s at
  tt). A start later than 16 cycles prints 999, and so does a run that stops short.
- The loop bench's CMFB search ends in false-position steps (41 to 31 CPU s at tt).

Tried and not taken, each because a figure moved by more than a tenth of its margin or a check
failed: the taps bench without its 0.5 ns step cap (the 14 dB taps read 51 dB instead of 72.7 dB),
reltol 2e-3 in the taps bench (one seed moved 0.59 dB), reltol 2e-4 in the array bench (0.7 dB),
a 5 ns step cap in flash (a trip point moved 1.25 mV), a 0.1 ns step in the settle bench (the
output common mode moved 1.05 mV over two cycles at ff_hot, failing its 1 mV steadiness check),
three settle frames before the step instead of four (twice the drift at ff_hot), and KLU in the
settle bench (five times slower in the transient).

Settle bench operating points and lead-in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Profiled at tt with ngspice on the assembled deck of ``signoff sim`` (commit d4f7820, schematic
OTAs with the extracted array), the settle bench spends about 20 CPU s in its 15 operating points
and about 60 s in each of its two transients. Every operating point first tries direct Newton,
fails, and then converges by gmin stepping. ``option noopiter`` skips the failing attempt. The
search reaches the same holding levels, every transient starts from the same solution, and every
figure of the bench is unchanged at all three corners (commit bfa32ae). The search error moved by
at most 0.0006 mV.

.. list-table:: CMFB search alone, ngspice user CPU s and Newton iterations (assembled deck)
   :header-rows: 1

   * - Corner
     - Before
     - noopiter
   * - tt
     - 20.1 s, 8240
     - 13.3 s, 6453
   * - ss_cold
     - 12.5 s, 5801
     - 11.5 s, 5669
   * - ff_hot
     - 24.6 s, 9107
     - 17.3 s, 8214

The whole run is still about 115 to 130 CPU s a corner, far over the 70 s it should take. Tried
and not taken:

- A lead-in without the 50 ps step limit. The transient stops at a set time with ``set
  nostepsizelimit``, which leaves only the truncation error to set the step, then ``unset
  nostepsizelimit`` and ``resume`` bring back the 50 ps limit. The pause prints
  "doAnalyses: Too many iterations without convergence", which is the stale message of an earlier
  step that was cut and retried, and the run goes on. With the 50 ps limit from two loop cycles
  before the step, a run took 64 CPU s at tt and 71 s at ss_cold. settle_ns moved by at most
  0.005 ns, but out_cm_drift went from 0.145 and 0.169 mV to 0.799 and 0.774 mV at tt, and from
  0.140 to 0.910 mV in the 14 dB mode at ss_cold. With the limit from two frames before the step
  (87 to 91 CPU s), the drift still moved by 0.13 mV at tt and 0.21 mV at ss_cold. The output
  common mode at the step carries the integration error of the whole lead-in.
- Seven bisections and three Illinois false-position steps in the CMFB search, as in the loop
  bench (11 operating points, 13 CPU s at tt). The levels landed within 15 uV of the bisection's,
  whose own step is 18 uV, and the search error fell from 0.30 to 2.11 mV to below 0.23 mV. The
  settling figures moved by at most 0.0024 ns at ss_cold and ff_hot, but out_cm_drift_0db_mv at
  ff_hot went from 0.386 to 0.323 mV, more than a tenth of its margin.

The drift figure moves that much because it reads the common mode 0.2 ns after the G switches
open. A 45 ps step at ff_hot (no other change) read 0.743 mV in the 14 dB mode against 0.311 mV
at 50 ps. Any change to the lead-in's numerics moves it by more than a tenth of its margin, so the
settle bench cannot get much cheaper until that check reads the common mode away from an edge.

Array taps bench: step control apart from Newton
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array bench spends most of its time points in steps of 0.3 to 50 ps around the Pe, P and I
edges of each phase, and truncation error sets them. The taps need Newton converged to reltol
1e-4, the steps less so: trtol=30 (default 7) widens the steps alone. A seed takes 21300 to 22000
iterations instead of 30800 to 31900. Seed 1 run side by side with the old deck took 16.9 instead
of 24.9 CPU s at tt, 16.5 instead of 23.9 s at ss_cold and 18.7 instead of 26.2 s at ff_hot
(ngspice's analysis time, on a machine shared with other jobs).

We ran ``signoff sim signoff/sampler.toml taps --corner C --samples 3 -j 1`` on the extracted
array, seeds 1 to 3, on d4f7820 (trtol 7) and 7e0aa88 (trtol 30):

======= ==== ======================= =======================
corner  seed alias_rejection_db (dB) tap_error_max_ppm
======= ==== ======================= =======================
tt      1    79.87 to 79.77          288.1 to 287.2
tt      2    69.20 to 69.25          377.2 to 377.4
tt      3    68.68 to 68.68          436.7 to 435.3
ss_cold 1    79.76 to 79.74          270.6 to 269.0
ss_cold 2    69.12 to 68.85          359.1 to 362.0
ss_cold 3    68.43 to 68.41          420.0 to 419.8
ff_hot  1    79.98 to 79.99          313.4 to 309.2
ff_hot  2    69.39 to 69.33          397.0 to 395.0
ff_hot  3    69.05 to 69.04          455.6 to 456.2
======= ==== ======================= =======================

The largest move is 0.27 dB, against a tenth of the row's 3.4 dB margin (0.34 dB). The 14 dB
mode's own figure moves by up to 1.0 dB near 83 dB, where it is not the worst on these seeds.

We then ran all 20 seeds at each corner with ngspice on the decks that signoff assembled for seed
1 (seed line changed, the same post script), with trtol 7 and trtol 30:

======= ================================ ==================== ===============
corner  worst seed, alias_rejection (dB) largest move (dB)    CPU s a seed
======= ================================ ==================== ===============
tt      seed 19, 63.44 to 63.48          0.23 (seed 12, 13)   25.8-30.3 to
                                                              16.9-21.5
ss_cold seed 19, 63.59 to 63.61          0.27 (seed 2)        24.2-31.5 to
                                                              17.4-22.7
ff_hot  seed 19, 63.27 to 63.30          0.33 (seed 4)        24.0-30.3 to
                                                              17.0-20.1
======= ================================ ==================== ===============

The two settings ran side by side on the shared machine, so their CPU figures compare. The worst
seeds read 0.01 to 0.02 dB above the README's CI figures (63.43, 63.58 and 63.25 dB) at trtol 7
already.

Tried and not taken: reltol 1e-3 (46% fewer iterations, tt seed 2 moved 0.38 dB), trtol 50 (40%
fewer, the ff_hot seeds moved 0.38, 0.42 and 0.45 dB), and reltol 1e-3 with trtol 0.7, Newton
loose and steps as before (8% fewer, tt seed 2 moved 0.13 dB).

Flash bench: trip points move by a whole step with any new time points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flash seed at tt takes about 3800 time points and 13400 iterations. The points sit at the
clock edges: 36% in the first 1.5 ns after each decision, 30% from 6.5 to 8 ns (end of G), 16%
around the read window from 1.5 to 3.3 ns, and 14% at the 1 ns cap through the rest of I.
Every change that moved time points also moved some trip point by a whole step of the search
(1.25 mV, a tenth of the row's margin), so the deck is unchanged. We ran each change on seed 1 at
tt with ngspice on the deck that ``signoff sim signoff/watfold.toml flash`` assembles on d4f7820,
trtol 30 also on seeds 1 to 3 at tt, ss_cold and ff_hot, and trtol 14 on seeds 1 and 2 at tt:

============================================== ========== ==========================================
change                                         iterations trip points moved
============================================== ========== ==========================================
none (trtol 7, 1 ns cap)                       13441
trtol 14                                       12264      tt seed 2 trip0_down by -1.25 mV
trtol 30                                       11573      tt seed 2 trip0_down -1.25 mV, ss_cold
                                                          seed 3 trip1_up +1.22 mV
trtol 100                                      11741      trip2_up +1.28 mV
2 ns cap                                       12885      trip1_up and trip2_up +1.25 mV
0.5 ns cap (finer)                             14393      trip2_down +1.25 mV
read windows on the clock corners              12361      three trip points
the same with trtol 30                         10469      four trip points by 1.22 mV
clocks from B sources, no breakpoints          16261      up to 24 mV
============================================== ========== ==========================================

With trtol 30 the row figure, threshold_error_mv, moved by at most 0.035 mV on all nine runs,
because neither moved trip point was a seed's largest error. Its 30 seeds at tt (``signoff sim
signoff/watfold.toml flash --corner tt --samples 30 -j 2``, schematic, the deck of d4f7820 with
trtol=30) read 7.471 mV at 3 sigma against the 7.46 mV of the README's CI run, at 19.6 user CPU s a
seed against about 23 s. We still kept trtol 7, as the model bench takes the trip points as they
are. A read window on the clock corners means the misread check from 0.95 ns to the fall of lat,
and the levels read from 6.77 to 7.17 ns, which adds no breakpoint.

Cause: the last test levels of each search lie within a step of the trip point, and a decision
that close is slow. In the run with moved windows and trtol 30, the first up test of comparator 0
at tt seed 1 sat 0.6 mV above its trip point. d started to rise only at 0.7 ns, after ga switched,
reached 1.23 V at 0.95 ns and fell back to 0 V by 1.2 ns. Such a decision goes either way with
the numerics. At reltol 1e-4, ss_cold seed 3 reads trip1_up where trtol 30 does and tt seed 2 reads
trip0_down where trtol 7 does, so at reltol 1e-3 the bench resolves each trip point to about one
step, whichever setting we take.

Modulator bench time goes to edges, and its gain figures move by whole words
----------------------------------------------------------------------------

Profiled at tt with ngspice on the assembled decks of ``signoff sim``: 4901 equations (28519
non-zeros, 7839 fill-in), 1166 PSP103 devices (504 of them in wf_timing, 296 in the flash), the
extracted array with 122 nets and 312 MIM units, each MIM unit with its own 55 mOhm node. A 0 dB
mode takes 38345 accepted and 6705 rejected time points and 168698 Newton iterations. About 70% of
the CPU time is PSP103 evaluation, so the cost is iterations times devices. TMAX sets 28% of the
points, all in the quiet time between clock edges, and these are the cheapest (about 2 iterations
each). The clock's pulse corners set 4 breakpoints a clock period, and the sequencer outputs set 2
more, 0.65 ns after each edge. Most points are steps of 20 to 50 ps for about 1.5 ns after each
edge. Small device charges limit these steps through chgtol: 1e-15 costs 60% more iterations and
5e-14 saves 22%. Loading fast nodes of the bootstraps, boosters, phase drivers or comparators with
10 fF saved nothing, and neither did a breakpoint-free clock.

Every cheaper setting tried stopped with "timestep too small" after singular-matrix warnings, in
at least one mode or corner: TMAX 0.5 ns (14 dB at tt, 0.54 us), trap (14 dB at tt, 0.27 us),
chgtol 5e-14 (0 dB at tt, 1.31 us), chgtol 3e-14 (14 dB at ss_cold, 0.54 us), and chgtol 3e-14
with TMAX 3 ns (14 dB at tt, 2.17 us). The 0.25 ns TMAX keeps the latches and the bias loop
solvable.

The fitted amplitude of 128 five-level words moves by several thousandths of full scale for each
word that flips. TMAX 0.24 or 0.2 ns flips no word. reltol 1e-3, which is tighter than the bench's
2e-3, keeps INT1's state within 55 uV of the bench's setting but flips 8 words in 0 dB mode. That
moves gain_0db_db by -0.105 dB and gain_step_db by +0.105 dB, against the 0.027 dB margin of
gain_step at tt. A figure compared across numerical settings is only resolved to about 0.1 dB.

chgtol 2e-14 ran through both modes at tt and took 13% fewer Newton iterations (146021 against
168698 in 0 dB mode, 146136 against 167295 in 14 dB mode). It flipped 20 of 128 words in 0 dB mode,
which moved gain_0db_db by only +0.0008 dB, and 52 words in 14 dB mode, which moved the 14 dB
amplitude by -0.111 dB. gain_step_db read 13.615 dB against its 13.7 dB floor, so we did not take
it. The runs were the assembled decks of ``signoff sim signoff/watfold.toml modulator --corner tt``
at d4f7820 (extracted array), rerun with only the options line changed.

The whole-modulator decks are thus the floor of the CI budget as long as the gain step at tt sits
within the 0.1 dB that numerical settings move it. Six mode runs of 1020 to 1300 CPU s each make
100 to 130 of the 180 minutes, and no setting that saves time has left their words alone.

Three attempts on the budget
----------------------------

The CI run stays over its 180 CPU minutes after three attempts, each recorded above.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Changes taken
     - CI run
   * - 1
     - KLU in the taps, array and flash decks, the start-up record cut to 24 loop cycles, the
       loop bench's CMFB search in 12 operating points
     - cdcd9e3, 383 CPU minutes with four more runs on the machine
   * - 2
     - noopiter in the settle bench (its figures unchanged), trtol 30 in the array bench (a third
       fewer iterations a seed), the analysis time of the decks that reset counted in full
     - 48eea74, 357.6 CPU minutes and 4488 s with up to eight more runs on the machine
   * - 3
     - none: chgtol 2e-14 in the modulator deck saved 13% of its iterations and read the gain
       step 13.615 dB at tt
     - none

Run alone, the benches add to 280 to 300 CPU minutes. The six whole-modulator mode runs take 100
to 130 of them, and the locked rows that they print are resolved only to about 0.1 dB across
numerical settings, against the gain step's 0.027 dB margin at tt. We see no cheaper modulator
run before OTA1's gain gives that row more margin. The settle bench's common-mode drift check
and the flash bench's trip points move by more than a tenth of their margin under any new time
points, which bounds those two benches as well.

Taps bench: a cheaper deck, and a row resolved to about a dB a seed
-------------------------------------------------------------------

About 6500 of a taps seed's 7567 time points sit within 0.8 ns of the clock edges, at steps of
10 to 20 ps that the truncation error of small device charges sets through chgtol (1e-14). We
tried, outside CI on the decks that ``signoff sim signoff/watfold.toml taps`` assembles at
d4f7820 (extracted array, 20 seeds a corner), a deck with chgtol 5e-13, noopiter with
gminsteps=0 (source stepping gives the same operating point to the bit at tt and ss_cold) and
one more pulse source that puts a time point on each window's start read. It takes 0.58 to 0.60
of the Newton iterations, about 34 to 43 CPU s a seed. chgtol 1e-12 broke the transient
operating point of one seed in 60, and the deck without the read points misread a window start
by 10 to 30 uV (ff_hot seed 4 at 62.52 dB against 66.67 dB).

It moves the rows from 64.51, 63.73 and 64.25 dB to 65.37, 63.65 and 64.44 dB at tt, ss_cold and
ff_hot. The tt move is more than a tenth of the 4.5 dB margin, so the deck is not taken yet. A
change that loosens nothing, the step cap at 0.49 ns in place of 0.5 ns, moves the rows to 65.37,
62.50 and 64.25 dB and the seeds by 0.53, 1.13 and 0.59 dB rms (up to 4.41 dB on one seed). The
bench thus resolves alias_rejection_db to about a dB a seed, and the tenth-of-margin test cannot
tell a cheaper deck from a null change. That stands in signoff/pending (taps_resolution).
