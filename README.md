# Watfold

Watfold is a discrete-time, second-order, 5-level delta-sigma ADC for the IF channel of a
Bluetooth receiver, on IHP SG13G2 at 1.2 V. The input is sampled at 75 MHz by a merged network that
applies a 1-3-3-1 charge-domain FIR, decimates by two and sets a 0 dB or 14 dB gain. The loop runs
at 37.5 MS/s, so the 1 MHz band has an oversampling ratio of 18.75. It ports "A Sigma-Delta ADC with
Decimation and Gain Control" (sections 3.1 to 3.3) from 1.58 V to 1.2 V (doc/porting.rst).

```
 inp/inn --> SAMPLER (6 sets x 2 taps x 2 sides, 14 dB extras) --> INT1 (OTA1, Cint1) --> INT2 (OTA2) --> FLASH (4 comparators) --> q[3:0]
   75 MHz       ^ bootstrapped input switches, boosted plate shorts          ^ DAC1 (4 elements)   ^ DAC2        |
                +-------- PHASES (RTL sequencer under d_cosim + wf_phasedrv) <-- clk75, rst_n, gain_hi       +--> DAC1, DAC2
```

The whole modulator is in transistors: every analog block is sg13_lv MOS, cap_cmim, rppd and rsil, and
the sequencer runs in ngspice under d_cosim (Icarus). It converts the 128-sample sine at every
corner. The sampling array is drawn (layout/wf_sampler.py). The model and the logic flow come
later, and every row that waits for them is open in `signoff/pending`.

## Top level

| Port | Direction | Level |
|---|---|---|
| vdda, vssa | supply | 1.2 V (1.08 to 1.32 V), analog |
| vddd, vssd | supply | 1.2 V, phase drivers, boosters and logic |
| inp, inn | input | common mode vcm, 0 dBFS = 0.5 V differential amplitude |
| vcm | input | 0.6 V, decoupled on chip |
| vrefp, vrefn | input | 0.85 V and 0.35 V, decoupled on chip |
| clk75 | input | 75 MHz clock, both edges used |
| rst_n | input | active-low reset, P1 opens on the first rising edge after it |
| gain_hi | input | 14 dB mode when high, taken only inside a G window |
| q0..q3 | output | thermometer code, one output every 26.67 ns |

The output level is (q0 + q1 + q2 + q3 - 2) / 2 of full scale.

## Results

The figures of this section are from the schematic, with estimated wire loads and no extracted
layout. `signoff/watfold.toml` now simulates the extracted sampling array in every bench that holds
it, and only the taps bench has been run with it so far (next section). They come
from the run named beside them: `signoff run signoff/watfold.toml` (what CI runs), or one bench at
one corner with `signoff sim signoff/watfold.toml BENCH --corner CORNER`.

| Row (limit) | Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| conversion_typical (within 0.3 dB at tt) | modulator.gain_0db_db | -0.095 | | | modulator |
| conversion (within 0.5 dB) | modulator.gain_0db_db | -0.095 | +0.050 | -0.114 | modulator |
| gain_step (14.0 +- 0.3 dB) | modulator.gain_step_db | 13.86 | 13.77 | 13.83 | modulator |
| power (at most 2.8 mW at tt) | modulator.power_mw | 1.93 | | | modulator |
| alias_rejection (at least 60 dB, 20 seeds) | taps.alias_rejection_db | 63.99 | 63.07 | 61.73 | taps |
| settling (at most 18 ns) | settle.settle_ns | 14.31 | 22.13 (open) | 10.49 | settle |
| phase_margin (at least 60 deg) | loop.phase_margin_deg | 84.2 | 83.7 | 84.6 | loop |
| flash_threshold (at most 20 mV, 3 sigma of 30 seeds) | flash.threshold_error_mv | 7.63 | 11.33 (sim) | 6.55 (sim) | flash |
| startup (at most 2 us) | startup.settle_us | 0.29 | 0.27 | 0.32 | startup |
| logic_bench, logic_reset (0) | rtl.failures, rtl.unknown_outputs | 0, 0 | | | rtl |
| sndr_0db, model_agreement, flow_slack, flow_violations | | open | open | open | not built, see `signoff/pending` |

Margins and figures beside the rows, from the same CI run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| alias rejection, median of 20 seeds (dB) | 69.1 | 69.0 | 68.0 |
| alias rejection margin over 60 dB, worst seed (dB) | 4.0 | 3.1 | 1.7 |
| gain step margin to the nearer limit (dB) | 0.16 | 0.07 | 0.13 |
| settling tau (ns) | 2.02 | 2.86 | 1.53 |
| loop gain margin (dB) | 22.8 | 23.5 | 21.9 |
| startup: unit bias current against design (uA) | 5.79 / 5.82 | 3.15 / 3.17 | 9.20 / 9.23 |
| startup: INT1, INT2 output common mode (V), vcmo | 0.562, 0.561, 0.560 | 0.544, 0.544, 0.556 | 0.579, 0.576, 0.564 |
| whole-modulator supply power (mW) | 1.93 | 1.06 | 3.15 |

The flash row's mismatch run is signoff's at the typical corner. The ss_cold and ff_hot flash
figures marked (sim) come from `signoff sim signoff/watfold.toml flash --corner CORNER` with the
same deck and 30 seeds, outside CI. One flash draws 108 uW at tt with no mismatch (the same bench,
`--samples 0`).

The margins the design aims for (alias rejection 65 dB, settling 15 ns, phase margin 65 deg, flash
error 15 mV, power 2.2 mW) are met for phase margin and power at every corner and for settling at
tt and ff_hot. Alias rejection misses its 65 dB aim on the worst seeds, and the gain step is
within 0.07 dB of its lower limit at ss_cold, where OTA1 settles slowest in 14 dB mode.

The spectrum of the tt run in both modes is doc/spectrum_tt.png, plotted by
`benches/plot_spectrum.py` from the raw files of the same CI run.

The power figure counts every supply and reference source of the transistor run over the kept
record. The sequencer runs in d_cosim, so its own supply current is not in it (review item R9).

## Drawn sampling array

`layout/wf_sampler.py` places the 240 cap_cmim units, a ring of dummies and the 144 switches from
the kit's PCells and writes build/gds/wf_sampler.gds (`make layout`). Each set and side owns two
columns of ten units; the N columns mirror the P columns about the array's centre line, so the
differential groups of every set share one x centroid. Each plate short is two switches in series,
one under each side, so that the N plates see the P plates' wiring. A vssa shield runs beside every
bus, and each bootstrapped gate port sits at its own two switches (see the design notes). The sets
are not interleaved and b1 and b3 do not share a centroid in y, which stands in `signoff/pending`. doc/wf_sampler_layout.png
is plotted from the GDS by `layout/plot_layout.py` (`make layout-png`).

`signoff run signoff/sampler.toml` judges the array alone: KLayout DRC, LVS and capacitance
extraction, the alias_rejection row from the array taps bench (ideal gates, an ideal virtual ground)
at 20 seeds a corner, and a layout fault.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DRC violations | 0 | | |
| LVS | 384 devices and 32 ports match | | |
| wiring capacitance (fF), area (um2) | 6501, 108,810 | | |
| alias rejection, worst of 20 seeds (dB) | 63.49 | 63.45 | 63.53 |
| alias rejection, median and span of 20 seeds (dB) | 70.8, 63.5 to 78.7 | 70.9, 63.5 to 78.1 | 70.9, 63.5 to 78.8 |
| array taps bench, CPU seconds a seed (median, max) | 26.4, 28.7 | 27.0, 31.5 | 24.0, 30.7 |
| fault unit_on_wrong_track | caught by LVS | | |

With the extracted array in the models configuration, the taps bench (OTA1, Cint1 and the real
bootstrap and booster cells) reads, at tt:

| Taps bench at tt | extracted array | schematic |
|---|---|---|
| alias rejection without mismatch (dB) | 74.9 | 80.8 |
| alias rejection, worst of 20 seeds (dB) | 62.3 | 64.0 (CI run above) |
| alias rejection, median of 20 seeds (dB) | 69.3 | 69.1 (CI run above) |
| CPU seconds a seed (median, max) | 80, 128 | 61 without mismatch |

The figures without mismatch come from `signoff sim signoff/watfold.toml taps --corner tt
--samples 0`, with `--schematic` for the schematic, and the seeds from the same command without
`--samples`. ss_cold and ff_hot have not been run with the extracted array yet. The settle bench
with the extracted array gives 999 at tt, because its drift check fails (design notes and
`signoff/pending`); the modulator and startup benches have not been run with it.

## Sign-off

`signoff` is a required tool: the project's sign-off, installed with the machine image. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list, which `make test` prints at the end.

## Commands

| Command | What it does |
|---|---|
| `make test` | what CI runs: pytest, the RTL bench, the array's GDS, then `signoff run signoff/sampler.toml` and `signoff run signoff/watfold.toml` whole, and the pending list |
| `make sim` | the whole modulator at typical in both modes, then its spectrum plot doc/spectrum_tt.png |
| `make ron` | switch on-resistance of every class at every corner |
| `make layout` | the sampling array's GDS, build/gds/wf_sampler.gds, from layout/wf_sampler.py in KLayout |
| `make layout-png` | doc/wf_sampler_layout.png from that GDS |
| `make crossings` | each block's shortest bench at four corners beyond the locked three (doc/verification.rst) |
| `make stress` | largest Vgs, Vgd and Vds of the boost cells and the sampler at ff_hot with +3.5 dBFS |
| `make skew` | Pe skew through the real drivers and the rejection of a real 36.5 MHz tone |
| `make stage2-ramp` | stage-2 sampling of a slow ramp at ss_cold |

Tools: ngspice 45 with the kit's OSDI models and d_cosim, Icarus Verilog 13, KLayout with the kit's
PCells, Python 3.11 with numpy and pytest, and matplotlib for `make sim`'s and `make layout-png`'s
plots. `.ci/run` installs make, patch, numpy and pytest
and checks that the other tools are present.

## CPU time

Measured on the 8-core development machine, one ngspice thread a run, with other runs sharing the
machine, so the figures are upper bounds.

Wall time of each ngspice run inside the CI run below, with every core busy, so the figures are
upper bounds on CPU time. The modulator and startup runs are command benches. The modulator bench
runs its two modes side by side, so each mode took about the time shown.

| Bench | Runs in CI | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| modulator | one a corner, two ngspice runs each | 29.4 min | 27.7 min | 28.9 min |
| startup | one a corner | 13.7 min | 12.9 min | 13.9 min |
| taps | 20 seeds a corner | 80 s median, 112 s max | 110 s median, 515 s max | 71 s median, 96 s max |
| flash | 30 seeds at tt | 134 s median, 163 s max | | |
| settle | one a corner | 179 s | 186 s | 180 s |
| loop | one a corner | 54 s | 60 s | 51 s |
| rtl | once | under 1 s | | |

These miss the budgets of the architecture (modulator 15 minutes a mode, taps 40 s a seed, flash
30 s a seed, settle and loop 2 minutes a corner), which stands in `signoff/pending`.

The whole CI run (`.ci/run` in a fresh clone with an empty HOME, `signoff run` ending
SIGNOFF OPEN) took 43 min 21 s of wall time and 327 CPU minutes on this 8-core machine.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one leaf block a file, and the upper levels wf_int1, wf_int2, wf_flash, wf_timing, wf_modulator |
| layout/ | the sampling array's layout script and its plot |
| benches/ | ngspice decks, and the command benches modulator.py and startup.py with their runner decks.py |
| rtl/ | sequencer SystemVerilog, its d_cosim wrapper, Icarus benches, Makefile |
| watfold/ | measurement package (numpy) |
| tests/ | pytest tests, tests/cases (inputs written by tests/cases/make_cases.py), tests/faults |
| signoff/ | configuration, locked limits, pending list |
| verify/ | configurations and scripts of the runs outside CI |
| doc/ | design review, design notes, porting note, verification runs, spectrum plot, layout plot |
