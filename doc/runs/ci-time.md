# CI time

## Phase-margin rows with 10 to 50 pF

`.ci/run` on a clean clone of commit 25a50b5, with an empty HOME, on the 8-core machine, 2026-12-26, with the project's `../shared` beside the clone (LOCK PASS) and nothing else running: green in 1894 s (31.6 min), timed with `/usr/bin/time -v` at 13116 s of user and 130 s of system CPU. `signoff run signoff/ldo_core.toml` and `signoff run signoff/bantel.toml` both ended SIGNOFF PASS, the latter on all 38 rows and the three planted faults. The run misses 25 minutes on 8 cores and 10000 s of simulation CPU, so `ci_time` stays on the pending list.

The locked rows `phase_margin_mid_cload` and `core_phase_margin_mid_cload` add 144 runs of `ac_loop` and 96 of `core_loop`, about 1000 s of CPU between them. One `dc` run (slow, 105 C, sample 10) took 450 s against at most 124 s before: on the core with the Miller resistor's bypass capacitor, its operating point failed Newton, gmin and source stepping from the hints and came from ngspice's transient fallback, where gmin stepping had converged before. Run by hand side by side (`signoff sim` of `dc` at slow, 105 C, 30 samples), the 30 samples took 1.9 minutes on the core before the change and 8.7 minutes after it. Sample 10 moved by 0.04 mV in VOUT and 0.03 mV in the amplifier's offset, and the 30 samples by at most 0.16 mV in VOUT (sample 20). Hints regenerated from the new core differ from the committed ones only in nets at leakage level, and with them the same operating point still needed the transient fallback, so the committed hints were kept.

| Bench | Runs | 25a50b5 (s) | Longest run (s) | 63b3888 (s) | 4d3b274 (s) | What changed |
|---|---|---|---|---|---|---|
| dc | 300 | 3674 | 450 | 3695 | 2682 | one operating point from the transient fallback |
| startup | 73 | 1976 | 81 | 3016 | 2057 | none |
| ac_loop | 264 | 1289 | 10 | 885 | 616 | 144 runs with 10 to 50 pF |
| powerup | 48 | 1283 | 34 | 1582 | 1138 | prints the arming latch's delay |
| bypass | 14 | 1047 | 86 | 1249 | 868 | none |
| bypass_release | 42 | 722 | 21 | 864 | 605 | none |
| load_step | 36 | 659 | 26 | 779 | 622 | none |
| atest | 12 | 623 | 66 | 592 | 478 | none |
| line_step | 12 | 530 | 72 | 630 | 576 | none |
| model | 6 | 377 | 164 | 305 | 245 | none |
| psrr | 24 | 237 | 18 | 304 | 232 | none |
| ctrl_flow | 1 | 87 | 87 | 80 | 75 | none |
| quiescent | 1 | 36 | 36 | 55 | 36 | none |
| bg_loop | 12 | 19 | 2 | 27 | 22 | none |
| ctrl_bench, ctrl_reset | 2 | 1 | 1 | 2 | 1 | none |
| all of bantel | 847 | 12560 | | 14065 | 10253 | |
| core_loop (ldo_core) | 144 | 697 | 21 | 385 | 309 | 96 runs with 10 to 50 pF |

The times are taken as in the record below. The planted faults took 126 s.

## Start-up bench from hints with EN low

`.ci/run` on a clean clone of commit 63b3888, with an empty HOME, on the 8-core machine, 2026-12-26, with the project's `../shared` beside the clone (LOCK PASS) and nothing else running: green in 2129 s (35.5 min), timed with `/usr/bin/time -v` at 14752 s of user and 123 s of system CPU. `signoff run signoff/ldo_core.toml` and `signoff run signoff/bantel.toml` both ended SIGNOFF PASS, the latter on every row and the three planted faults. Every row's worst, least and greatest figure is the one of the run of ed28930 below (the start-up stress row's worst, 1.313 V, is now read at 100 pF instead of 0 pF). The run misses 25 minutes on 8 cores and 10000 s of simulation CPU, so `ci_time` stays on the pending list.

A second clean-clone run, of commit 4d3b274 (the same decks, netlists and build, with only documents, the pending list and the text of the hints generator, which CI does not run, changed), the same day under the same conditions, printed the same table of rows, every worst, least and greatest figure alike, and was green in 1576 s (26.3 min) with 10822 s of user and 95 s of system CPU. The two runs of the same simulations differ by a third in time on the same 8-core machine (an AMD EPYC virtual machine), so a single run's time says little below that margin. Neither run meets both 25 minutes and 10000 s: the faster is 1.3 minutes over, and its simulations, about 10400 s with a few hundred seconds of the flow, extraction and tests taken off, are about 4 % over.

The machine is not the one of the earlier records. Benches that did not change read up to 30 % longer or shorter than in the run of ed28930 (dc 3695 against 3402 s, line_step 630 against 834 s), so only runs made side by side compare one bench with another.

A clean-clone run of the commit before it, 506399d, with the error amplifier's keeper as one device, took 2200 s (36.7 min) and 15286 s of user CPU and ended SIGNOFF FAIL: three runs stopped on a timestep failure in the bandgap's npn13G2 (note on the error amplifier's keeper current). The keeper went back to three devices.

Time of each bench, taken as the time between each run's deck and the last write of its log (the model and the controller's commands as the time between the first and last write in their folders), one ngspice thread a run:

| Bench | Runs | 63b3888 (s) | Longest run (s) | 4d3b274 (s) | 506399d (s) | ed28930 (s) | What changed |
|---|---|---|---|---|---|---|---|
| dc | 300 | 3695 | 124 | 2682 | 3631 | 3402 | none |
| startup | 73 | 3016 | 66 | 2057 | 2777 | 3667 | operating point by Newton from hints with EN low, offset runs end at 75 us |
| powerup | 48 | 1582 | 45 | 1138 | 1633 | 1719 | none |
| bypass | 14 | 1249 | 107 | 868 | 1348 | 1379 | none |
| ac_loop | 120 | 885 | 15 | 616 | 816 | 884 | none |
| bypass_release | 42 | 864 | 32 | 605 | 1132 | 886 | none |
| load_step | 36 | 779 | 34 | 622 | 902 | 879 | none |
| line_step | 12 | 630 | 138 | 576 | 766 | 834 | none |
| atest | 12 | 592 | 69 | 478 | 860 | 675 | none |
| psrr | 24 | 304 | 27 | 232 | 261 | 359 | none |
| model | 6 | 305 | 57 | 245 | 346 | 340 | none |
| ctrl_flow | 1 | 80 | 80 | 75 | 98 | 124 | none |
| quiescent | 1 | 55 | 55 | 36 | 46 | 55 | none |
| bg_loop | 12 | 27 | 3 | 22 | 28 | 27 | none |
| ctrl_bench, ctrl_reset | 2 | 2 | 2 | 1 | 1 | 2 | none |
| all of bantel | 703 | 14065 | | 10253 | 14645 | 15232 | |
| core_loop (ldo_core) | 48 | 385 | 34 | 309 | 317 | 338 | none |

The planted faults took 222 s (169 s in the run of 4d3b274).

The start-up bench was run in full, old and new deck side by side on the same machine and the same circuit (`signoff sim signoff/bantel.toml startup`, all 73 runs, extracted core): 4403 s of user CPU for the old deck and 3538 s for the new one. Against the old deck the output moved by at most 0.104 mV (slow, -40 C, 1.6 V, bandgap offset -4 mV), the peak by at most 0.10 mV and the settling time by at most 0.14 us. Every output that moved by more than 50 uV is a run at -40 C and 1.6 V, where the old deck started from ngspice's transient operating point, which leaves a slow node short of its DC value. The new start is the settled EN-low state that the rows name, so the new figures are kept although one output moved by 4 uV more than 0.1 mV (design note on the start-up bench's matrix order).

Tried on one bench each, side by side with the old deck on the same circuit (`signoff sim` over all of the bench's runs, user CPU of each with other simulations sharing the machine), and not kept:

| Change | CPU | Figures | Why not kept |
|---|---|---|---|
| line_step from the same hints with EN low at 1.6 V | 634 against 835 s | peak up to 0.15 mV higher (slow, -40 C, 1 mA), dip 0.11 mV | moved more than 0.1 mV |
| line_step with a 200 ns step limit in place of 50 ns | 765 against 835 s | within 20 uV | little gain |
| load_step with a 100 ns step limit in place of 20 ns | 622 against 1018 s | undershoot 0.12 mV, release peak 0.33 mV | moved more than 0.1 mV |
| load_step with a 50 ns step limit | 631 against 1018 s | undershoot 0.05 mV, release peak 0.36 mV | moved more than 0.1 mV |

Two cuts of the dc bench were tried by hand on one sample (tt, -40 C, sample 1). Its path as a `.dc` sweep in quarter steps from the hints gave the same figures within 0.4 uV, but took 16 s against 11 s, because several points needed gmin stepping. The path with each step smoothed (a cubic in place of the piecewise-linear ramp) took 378 time points against 610, and stopped on an npn13G2 timestep failure at 1.59 ms. An estimated 3 fF on every unloaded logic net of `en_logic`, `bg_startup` and the shifters did not cut the start-up bench's time points (3200 accepted both ways at tt, -40 C, 3.6 V, 10 uA).

Where the time goes: a Newton iteration of the whole regulator takes about 2.5 to 3.3 ms, mostly in loading its 238 PSP MOS and 193 npn13G2 units, and with reltol 1e-4, chgtol 1e-16 and trtol 3 each run needs its time points. The dc bench's 300 runs take about 610 points each, nearly all in the ramps between plateaus and the 50 us after each. The start-up runs spend about 1200 of their 3200 points within 300 ns of the two EN edges, where the enable logic's and the bandgap's switch gates swing in a few hundred picoseconds. The bypass runs spend about 2100 of 6600 points in the two clock bursts and the mode changes after them and 1400 around the EN pulse, and a 1 ms power-up ramp about 2200 of 2600 points while VIN passes 0.5 to 1.2 V and the reference and bias start.

## Controller's netlist in the bypass benches, benches from complete hints

`.ci/run` on two clean clones of commit ed28930, with an empty HOME, on the 8-core machine, 2026-12-26, with the project's `../shared` beside each clone so that the lock was compared (LOCK PASS): green in 2295 s (38.3 min) and 2214 s (36.9 min). Both ended with `signoff run signoff/ldo_core.toml` SIGNOFF PASS and `signoff run signoff/bantel.toml` SIGNOFF PASS on all 37 rows and the three planted faults, and every figure of the two runs is the same. One single-thread simulation outside the project (the bypass run with the controller at transistor level) ran beside both. The second run was timed with `/usr/bin/time -v`: 13602 s of user and 110 s of system CPU for the whole `.ci/run`, of which the layout, extraction, unit tests, the controller's flow and the tools' own work take a few hundred seconds, so the simulations take about 13400 s. That is 36.9 minutes on 8 cores against 25, and about 112 minutes of simulation alone on 2 cores, so `ci_time` stays on the pending list.

Time of each bench in the second run, taken as the time between each run's deck and the last write of its log, one ngspice thread a run, beside the figures of a94ab6f from the record below. The extra simulation beside the run makes these times about 14 % longer than the CPU they used (15232 s against about 13400 s), so benches that did not change read 20 to 60 % slower than in the earlier run.

| Bench | Runs | Time (s) | Longest run (s) | a94ab6f (s) | What changed |
|---|---|---|---|---|---|
| startup | 73 | 3667 | 186 | 3901 | pivot threshold; the two runs of about 650 s now take about 60 s |
| dc | 300 | 3402 | 114 | 4520 | the 105 C runs start by Newton from the hints, not from a supply ramp |
| powerup | 48 | 1719 | 45 | 1668 | step limit of a two-hundredth of a 1 ms ramp |
| bypass | 14 | 1379 | 110 | 1036 | controller's netlist through d_cosim, start from the regulating point |
| bypass_release | 42 | 886 | 27 | 595 | none |
| ac_loop | 120 | 884 | 16 | 2039 | complete hints by temperature, no separate op, 200 ns steps in the 10 us hold |
| load_step | 36 | 879 | 36 | 538 | none |
| line_step | 12 | 834 | 167 | 563 | none |
| atest | 12 | 675 | 72 | 618 | as bypass |
| psrr | 24 | 359 | 31 | 695 | start from the regulating point, a transient and a step limit for each tone |
| model | 6 | 340 | 63 | 284 | the dc path's new hot start |
| ctrl_flow | 1 | 124 | 124 | 70 | none |
| quiescent | 1 | 55 | 55 | 39 | none |
| bg_loop | 12 | 27 | 3 | 22 | none |
| ctrl_bench, ctrl_reset | 2 | 2 | 2 | 0 | none |
| all of bantel | 703 | 15232 | | 16588 | |
| core_loop (ldo_core) | 48 | 338 | 27 | 812 | as ac_loop |

The planted faults took 151 s and the core's own sign-off 77 s. Figures of the changed benches against the clean-clone run of a94ab6f, over every run of each bench:

| Bench | Largest difference |
|---|---|
| dc | lowest and highest output 60 uV (tt, 105 C, samples 11 and 14), offset 0.026 mV |
| startup | output and peak 0.1 mV (slow, -40 C, 1.6 V, bandgap offset -4 mV), settling 0.13 us |
| powerup | 0.03 mV |
| ac_loop | phase margin 0.026 deg, gain 0.012 dB, gain margin 0.013 dB, unity-gain frequency 0.02 % |
| core_loop | phase margin 0.022 deg, gain 0.012 dB, gain margin 0.012 dB |
| psrr | 0.060 dB at 1 kHz (slow, 105 C, 1.6 V, 48.236 to 48.176 dB), 0.015 dB at 100 kHz |
| bypass | sunk current 0.02 nA, current after the EN pulse 2.6 nA, peaks and release 20 uV, tester current at entry and exit 1.4 and 2.4 uA, settled gate 7 uV |
| atest | 0.098 mV (slow, 105 C, 1.6 V) |

The bypass and atest figures move because the lines now come from the controller's netlist with its own timing and the tester follows the datasheet's steps, and the open reference is read before entry rather than in bypass; the other benches changed only how the simulator reaches the same circuit's answer. The load step, line step, VCORE release and quiescent benches, which did not change, printed the same figures as before in every run.

Where the time still goes:

- The start-up bench's runs spend about 1000 of their 3000 time points within 200 ns of each EN edge, where the logic nets of the start-up circuit and the enable logic, which carry no wire load on the schematic, switch in a few ns.
- Every hot dc run still reaches its first point through gmin stepping; Newton does not converge at 105 C even from a converged solution, and one sample (tt, 105 C, 14) needs the transient fallback (design note on the dc sweep).
- Half of the ac_loop runs (1.6 V at -40 C, and 105 C at fast and tt) still need gmin stepping, because the hints come from 3.3 V.
- The bypass and atest runs are as long as with the lines as waveforms: the clock bursts and the macro's answer to the lines take most of their time points.

## Test mode without races

`.ci/run` on a clean clone of commit a94ab6f, with an empty HOME, on the 8-core machine, 2026-12-25: green in 2455 s (40.9 min), nothing else running on the machine, with `signoff run signoff/ldo_core.toml` SIGNOFF PASS and `signoff run signoff/bantel.toml` SIGNOFF PASS on all of its checks (the two items of the project's own pending list, the controller in the bypass benches and the CI time, are not judged by the tool). A clean-clone run of the commit before it (8b3ba9d, the same netlists and decks except the psrr bench) took 2751 s (45.9 min, with other simulations beside it) and ended SIGNOFF FAIL on bantel: 21 of 24 psrr runs stopped on a timestep failure while the supply ramped, because the bench's ideal 1 mA sink pulled VOUT to -6.4 V before the regulator started. The psrr bench's load now follows tanh below 0.1 V, as in the other benches, which leaves it a plain 1 mA sink at 1.2 V.

Time of each bench in the run of a94ab6f, taken as the time between each run's deck and the last write of its log, one ngspice thread a run:

| Bench | Runs | Time (s) | Longest run (s) |
|---|---|---|---|
| dc | 300 | 4520 | 47 |
| startup | 73 | 3901 | 659 |
| ac_loop | 120 | 2039 | 66 |
| powerup | 48 | 1668 | 60 |
| bypass | 14 | 1036 | 92 |
| psrr | 24 | 695 | 41 |
| atest | 12 | 618 | 65 |
| bypass_release | 42 | 595 | 18 |
| line_step | 12 | 563 | 124 |
| load_step | 36 | 538 | 21 |
| model | 6 | 284 | 58 |
| ctrl_flow | 1 | 70 | 70 |
| quiescent | 1 | 39 | 39 |
| bg_loop | 12 | 22 | 3 |
| ctrl_reset | 1 | 0 | 0 |
| ctrl_bench | 1 | 0 | 0 |
| all | 703 | 16588 | |

The dc bench now walks the 105 C path from a supply ramp, 30 to 47 s a run against about 13 s, so all 270 runs of the 3-sigma rows finish. Two startup runs (fast, -40 C, 1.6 V, 10 uA, 0 and 100 pF) take about 650 s each against under 70 s for every other run of the bench, in both clean-clone runs; their points cluster at the EN edges and at the detector's trip after EN falls, and the cause is not yet found. The 30 samples of `bypass_release_reset` start in bypass from the bypass hints and take about 30 s each. The run misses 25 minutes on 8 cores and 120 minutes of CPU on 2 cores, so `ci_time` stays on the pending list.

## Model, controller and datasheet

`.ci/run` on a clean clone of commit c3f80f0, with an empty HOME, on the 8-core machine, 2026-12-25: green in 2303 s (38.4 min), with `signoff run signoff/ldo_core.toml` SIGNOFF PASS and `signoff run signoff/bantel.toml` SIGNOFF OPEN (spec 2055 s, the three planted faults 113 s). Two single-thread simulations outside the project ran beside it for the whole run. A second clean-clone run, of commit 3bd8a9a (changed documents and pending text only), was green in 2329 s (38.8 min; spec 2076 s, faults 124 s), again with two outside simulations beside it. The whole `signoff run signoff/bantel.toml` of commit 9dbbd1b on the same machine took 41 minutes (241 minutes of CPU), also beside other work.

Time of each bench in the clean-clone run, taken as the time between each run's deck and the last write of its log, one ngspice thread a run:

| Bench | Runs | Time (s) | Longest run (s) |
|---|---|---|---|
| dc | 300 | 3190 | 425 |
| startup | 73 | 2458 | 62 |
| ac_loop | 120 | 2440 | 85 |
| powerup | 48 | 2264 | 68 |
| bypass | 14 | 1173 | 104 |
| psrr | 24 | 959 | 50 |
| atest | 12 | 898 | 90 |
| bypass_release | 12 | 886 | 86 |
| load_step | 36 | 778 | 37 |
| line_step | 12 | 693 | 68 |
| model | 6 | 263 | 48 |
| ctrl_flow | 1 | 115 | 115 |
| quiescent | 1 | 45 | 45 |
| bg_loop | 12 | 31 | 4 |
| ctrl_bench, ctrl_reset | 2 | under 1 | |
| all | 673 | 16193 | |

The load step now starts from the regulating point and takes 778 s against 1357 s. The model bench, the controller's benches and flow and the two new faults add about 500 s. The run still misses 25 minutes on 8 cores and 120 minutes on 2 cores, so `ci_time` stays on the pending list.

## Extracted core

`.ci/run` on a clean clone, with an empty HOME, on the 8-core machine, 2026-12-25, with the drawn core simulated from its extraction (fingers merged) and the other blocks from their schematics, nothing else running on the machine:

| Run | Whole `.ci/run` | `signoff/ldo_core.toml` | `bantel` spec check | planted fault | verdict |
|---|---|---|---|---|---|
| first | 1945 s (32.4 min) | about 100 s | 1800 s | 42 s | SIGNOFF PASS on the core, SIGNOFF FAIL on bantel: two load-step runs lost to an npn13G2 timestep failure |
| second, with the load step's 20 ns step limit and its pending rows | 2076 s (34.6 min) | about 140 s | 1891 s | 39 s | SIGNOFF PASS on the core, SIGNOFF OPEN on bantel |
| third, after a refactor of the layout script that left the GDS identical | 2311 s (38.5 min) | about 140 s | 2142 s | about 40 s | SIGNOFF PASS on the core, SIGNOFF OPEN on bantel |

`make build` (layout, extraction, merge) and the unit tests took about a minute. The third run simulated the same netlists as the second; the 235 s between them is the spread of the machine. CPU time of each bench in the second run, taken as the time between each run's deck and the last write of its log, one ngspice thread a run:

| Bench | Runs | CPU (s) | Longest run (s) |
|---|---|---|---|
| dc | 300 | 3221 | 368 |
| startup | 73 | 2672 | 61 |
| ac_loop | 120 | 2053 | 65 |
| powerup | 48 | 1787 | 63 |
| load_step | 36 | 1357 | 57 |
| bypass | 14 | 979 | 85 |
| bypass_release | 12 | 751 | 75 |
| atest | 12 | 726 | 71 |
| psrr | 24 | 636 | 33 |
| line_step | 12 | 537 | 56 |
| quiescent | 1 | 40 | 40 |
| all | 664 | 14760 | |

With `bg_loop` and the core's own 48 loop runs the simulations take about 15500 s of CPU, over 120 minutes on 2 cores, and the run misses the 25 minutes on 8 cores, so `ci_time` stays on the pending list. The dc bench fell from 6009 to about 3200 s with its walk in time from Newton hints (design note on the dc sweep), and no start-up run took over 61 s, against two of about 500 s on the schematic. The extracted core makes most other benches 10 to 50 % slower than on the schematic, and the load step's 20 ns step limit costs about 400 s. The next cuts to try are complete operating-point hints in `ac_loop`, whose operating points still go through gmin stepping, and the 200 ns step limit of the 1 ms power-up ramp.

## Schematic

`.ci/run` on a clean clone of the project, with an empty HOME, on the 8-core machine, 2026-12-25, schematic netlists, twice with nothing else running on the machine:

| Run | Whole `.ci/run` | `spec` check | planted fault | verdict |
|---|---|---|---|---|
| first | 2686 s (44.8 min) | 2654 s | 30 s | SIGNOFF FAIL, on the settled-gate row's unit only |
| second, after that row was declared as printed | 2844 s (47.4 min) | 2804 s | 38 s | SIGNOFF OPEN |

The unit tests and the lock took under a second each. The two runs simulated the same decks; the 158 s between them is the spread of the machine. The table below is from the first run.

CPU time of each bench in that run, taken as the time between each run's deck and the last write of its log, one ngspice thread a run:

| Bench | Runs | CPU (s) | Longest run (s) |
|---|---|---|---|
| dc | 300 | 6009 | 1069 |
| startup | 73 | 2892 | 510 |
| ac_loop | 120 | 1616 | 79 |
| powerup | 48 | 1561 | 54 |
| load_step | 36 | 909 | 36 |
| bypass | 14 | 804 | 69 |
| psrr | 24 | 594 | 31 |
| atest | 12 | 561 | 59 |
| bypass_release | 12 | 541 | 55 |
| line_step | 12 | 439 | 49 |
| quiescent | 1 | 35 | 35 |
| all | 652 | 15960 | |

The `bg_loop` command bench is not in the table; its time is inside the 2654 s.

The 15960 s of CPU are 33 minutes on 8 cores and 133 minutes on 2, so the run misses both the 20 minutes aimed at on 8 cores and the 120 minutes allowed on a 2-core machine. A full sign-off run of 2026-12-24, on the design before the dc bench's sweep along one path and the shorter start-up and quiescent windows, spent about 451 minutes of CPU, 14462 s of them in the dc bench; it shared the machine with other simulations, so its wall time is not comparable. Which of the changes since then saved how much was not measured separately.

Where the time goes:

- The dc bench's 300 sample runs take 20 s each on average. Most finish by Newton in about 10 s; the samples that fall back to ngspice's transient operating point take 1.5 to 18 minutes each, and 13 of them end without a figure all the same.
- Two start-up runs at tt, 10 uA, -40 C and 3.6 V take 493 and 510 s, against a median of about 30 s for the bench. Both finish with their figures. A rerun of the first of them to 5.6 us, with every node written, spent its time in two bursts of steps of about 10 ps, at 5.048 us and at 5.144 us, just after EN rises: there the logic nodes of the start-up circuit, the level shifters' enables and en_logic's `ampen_nand` and `clampon` swing 3.6 V in under 3 ns, on nodes that carry no wire capacitance in the schematic.
- The remaining benches take 10 to 50 s a run; their grids are the rows' own.

The CI time stays on the pending list (`ci_time`). The next cuts to try are the transient fallback of the dc bench (the samples that take minutes), the two cold start-up runs (an estimated 3 fF wire load on those logic nets cut them to 39 s each, but was not kept because it upset the dc samples: design note on logic nets without wire load), and a shorter settle window for `ac_loop`, whose settled-state check runs a 10 us transient at every one of its 120 points.

## After the cuts of the dc, start-up and loop benches

Single benches run with `signoff sim` on the 8-core machine while other simulations shared it, extracted core with the other blocks from their schematics, one ngspice thread a run, five runs at a time:

| Bench | Runs | CPU (s) | Longest run (s) | Before (s) |
|---|---|---|---|---|
| dc, tt, slow and fast, 30 samples | 360 | 3517 | 180 | 6009 for 300 runs |
| startup, every row's point | 73 | 1905 | 37 | 2892 |
| ac_loop, tt only | 40 | 682 | 50 | 1616 for 120 runs |

The dc bench runs 360 times here because `--corner` gives the offset row each corner; a whole sign-off runs it 300 times, about 2950 s at the same 9.8 s a run. The start-up figure was measured with estimated logic wire loads, which were not kept because one run lost its figure with them (design note on logic nets); without them the two cold runs take about 500 s each. The ac_loop runs take 17 s each on the extracted core: its hints cover only part of the circuit, so each of its four operating points (op, the settling transient and the two ac analyses) falls back to gmin stepping. The other benches were not rerun, so the sum is not yet measured; with them at their schematic times and ac_loop at 17 s a run, the sign-off comes to about 12300 s of CPU, still over the 10000 s that the 2-core limit allows.
