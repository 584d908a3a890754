# dc bench: accuracy from a DC path, not from transient plateaus

## First cut

The first cut of the dc bench swept VIN from 1.6 to 3.6 V and the load from 10 uA to 5 mA with a nested `.dc`. On the whole regulator (schematic, tt with mismatch, -40 C) every start point of the sweep failed: dynamic and true gmin stepping and source stepping all failed, and the transient operating point stopped with a timestep error after several minutes. ngspice solves the first point of a `.dc` from scratch, and that first point was 1.6 V and 10 uA, far from any hint.

## Second cut and its faults

The second cut started from VIN = 0, ramped to 3.3 V with EN tied, and stepped line and load as plateaus of a 130 us transient, each plateau averaged over its last 2 us. The full sign-off run of 2026-12-24 lost 6 of its 270 sample runs to timestep failures in the bandgap's npn13G2 at -40 C, so both 3-sigma rows had no figure, and each run took about 45 s of CPU at the slow corner, which made the bench about half of the whole sign-off time.

The plateaus were not settled either. The same deck at slow, -40 C, without mismatch, read the 10 uA plateaus 3.1 mV low at 1.6 V and 2.1 mV high at 2.4 V and at 3.6 V against the DC solution at the same line and load, because each 10 uA plateau follows a load release or a line step and the output recovers slowly at light load. The 1 mA and 5 mA plateaus agreed to within 0.3 mV. The bench's lowest output, and with it the 3-sigma figure of 1.156 V, was set by these unsettled plateaus.

## Third cut

One sweep variable drives both VIN and the load through piecewise-linear sources. Its path starts at 3.3 V and 1 mA, where the `.nodeset` hints put the operating point, visits 3.6, 2.4 and 1.6 V with 10 uA, 1 mA and 5 mA each, and returns to 3.3 V and 1 mA. Each step is a quarter of the distance between grid points, so every point starts Newton from the last one. Steps of a half and of a whole failed at 1.6 V and 5 mA (slow, -40 C, sample 5) and fell back to the transient operating point. The figures are read at the nine grid points, which are all converged DC solutions.

The bench prints nothing unless the path returns to its first point within 0.1 mV and the reference is between 0.9 and 1.1 V. A return to the same output shows that no latch or start-up state changed along the path, and that the first point, where ngspice may have fallen back to its transient operating point, was settled. The amplifier's offset is read at the last point, which is always a Newton solution.

At slow, -40 C all 30 samples finished (2 of them reached the first point through the transient fallback and then returned to it within 0.1 mV), at about 11 s of CPU each.

The full sign-off run with that bench lost 44 of its 270 sample runs, at every temperature. Three causes were found. The supply was a behavioural source of the sweep variable, which ngspice's transient fallback does not ramp, so the fallback started the whole chip from a step and stopped on timestep failures in the npn13G2. The load was a plain current source that pulled VOUT below ground in that fallback. The hints were those of the bandgap before its cascodes.

## Third cut with a ramped supply

The supply is an independent 3.3 V source with the sweep's offset added by a behavioural source in series, so the fallback ramps it, and the load follows tanh of VOUT over 0.1 V, which is a plain sink at 1.2 V. The hints come from a Newton solution of the present circuit at tt and 27 C. The first unit of the path changes nothing, so the figures and the return test use only Newton points, even where the first point came from the fallback. The pass current floor's pull node no longer floats (see the note on that node).

At tt, -40 C, 25 of the 30 samples then ran by Newton in about 10 s each. The other five fell back to the transient, which took 1.5 to 4 minutes or more. Neither complete 27 C hints, hints from a settled transient of the same sample, a gradual hold of the bandgap and pass gate to their hints, nor more gmin and source steps let the failing samples converge, and rshunt of 1e10 or 1e11, gmin of 1e-10 or 1e-11, abstol of 1e-12 and vntol of 1e-6 did not either. The accuracy rows stay on the pending list with the figures of the samples that ran.

The full sign-off run of 2026-12-25 (schematic, `signoff run signoff/bantel.toml` on a clean clone) lost 13 of the 270 sample runs: fast 105 C sample 28; fast 27 C samples 6, 14 and 20; slow 105 C sample 27; tt -40 C samples 8, 12, 17, 18 and 22; tt 27 C samples 5, 7 and 9. Each stopped at the sweep's first operating point, with Newton, the gmin and source steps and the transient fallback all ending on a timestep failure in a bandgap npn13G2 (`xdut.xbg.xq1_1`). The 257 runs that finished give a lowest mean - 3 sigma of 1.1786 V (fast, 105 C) and a highest mean + 3 sigma of 1.2267 V (slow, 105 C), with a sigma of 3.8 to 5.2 mV at each corner and temperature. These figures leave out the lost samples, so they are not the row's figure; a lost sample may sit anywhere in the spread.

## Fourth cut: the path as a settled transient

Two faults of the present bench were found in ngspice itself. The `optran 0 1 1 ...` line skips the plain Newton step, so no sample ever started from the hints, and the first point always came from gmin stepping or from the transient fallback. Where Newton does run, the first point converges from hints on every net in about 20 iterations, but the second point of a `.dc` sweep then turns to NaN at -40 C and is rescued only by another gmin stepping, about 1600 iterations. The same hints at 27 C let the whole `.dc` path run by Newton (fast, 27 C, sample 24, 182 iterations).

The bench now walks the same path in time. Each grid point is the end of a 100 us plateau after a 50 us ramp, with steps of up to 50 us, and the operating point at the start is solved by Newton from hints on all 139 nets, taken from a settled run at tt and 27 C without mismatch. The transient fallback is switched off, so a sample whose operating point fails is voided within seconds. A run prints no figure unless every plateau moves by less than 0.1 mV over its last 50 us, the path returns to its first point within 0.1 mV and the reference ends between 0.9 and 1.1 V.

Direct ngspice runs of the sign-off decks of 2026-12-25 (schematic, the committed blocks) gave these results:

| Sample | CPU before (s) | CPU after (s) | Figures before | Figures after (offset mV, lowest V, highest V) |
|---|---|---|---|---|
| tt, -40 C, 8 | 115 | 13.7 | none | -0.226, 1.19645, 1.19968 |
| tt, -40 C, 12 | 131 | 9.2 | none | 3.067, 1.19446, 1.19773 |
| tt, -40 C, 17 | 99 | 13.7 | none | none (operating point failed) |
| tt, -40 C, 18 | 185 | 9.5 | none | 0.273, 1.19690, 1.20007 |
| tt, -40 C, 22 | 74 | 8.3 | none | 0.662, 1.20600, 1.20935 |
| tt, 27 C, 5 | 103 | 4.6 | none | -0.225, 1.20551, 1.20949 |
| tt, 27 C, 7 | 52 | 5.4 | none | -3.053, 1.20310, 1.20683 |
| tt, 27 C, 9 | 109 | 5.2 | none | -0.474, 1.19822, 1.20193 |
| fast, 27 C, 24 | 1031 | 4.3 | 0.782, 1.19300, 1.19719 | 0.783, 1.19331, 1.19709 |
| slow, 105 C, 27 | 97 | 51 | none | none (timestep failure at 0.7 ms) |

Where the old bench gave figures, the new ones agree within 10 uV in output and 0.5 uV in offset (tt, -40 C, samples 1 and 2). Fast, 27 C, sample 24 moved by 0.3 and 0.1 mV, because its old path started from the transient fallback's snapshot. A `.dc` run of the same sample from the new hints, all by Newton, gives 1.19331 and 1.19709 V, as the new bench does.

## Hints by temperature on the extracted core

With the core simulated from its extraction, the core's hints named nets that the extraction does not have (`xamp.tail` is `xamp_tail` there), and at -40 C half of the samples lost their operating point. The hints now name the extraction's nets, include the bandgap's `s1` net that the earlier list missed, and come in three sets, taken from settled runs at tt without mismatch at -40, 27 and 105 C. The deck carries a `hint_temp` parameter, and the control section sets it to the run's temperature with `alterparam` and parses the deck again with `reset`, so the nearest set is used. The mismatch draw of each sample is the same after `reset` (tt, -40 C, sample 1 gave the same three figures to the last printed digit).

At -40 and 27 C every sample of every corner then starts by plain Newton, with no gmin step, in 6 to 18 s of CPU. At 105 C Newton does not converge from the hints, not even for the nominal circuit from its own converged solution with every node hinted to nine digits, with the nets held, or with a looser abstol, vntol, reltol or gmin. The gmin steps find the point for most samples, but the transient path then stops on an npn13G2 timestep failure at its first time point in 9 of 30 samples at fast, 105 C, and started with `uic` from the hints it stops the same way. At 105 C the path is therefore the `.dc` sweep of the third cut, in quarter steps from the same hints, with the same return test.

`signoff sim signoff/bantel.toml dc --corner C --samples 30` at tt, slow and fast (extracted core, the other blocks from their schematics, with the estimated logic wire loads that the design note on logic nets tried and did not keep; at tt, -40 and 27 C the figures without them are the same to the last printed digit) lost 6 of the 270 runs of the 3-sigma rows, each with every gmin and source step failing at the first point: tt, 105 C, samples 1, 12 and 22; slow, 105 C, sample 3; fast, 105 C, samples 1 and 13. The runs of the offset row at fast are the same samples at 105 C, so that row lost samples 1 and 13 as well. Both 3-sigma rows and the offset row at fast therefore print no figure. The samples that finished give:

| Corner | Temperature (C) | Samples | Mean - 3 sigma of lowest (V) | Mean + 3 sigma of highest (V) | Offset sigma (mV) |
|---|---|---|---|---|---|
| tt | -40 | 30 | 1.1850 | 1.2126 | 1.54 |
| tt | 27 | 30 | 1.1852 | 1.2152 | 1.53 |
| tt | 105 | 27 | 1.1825 | 1.2158 | 1.48 |
| slow | -40 | 30 | 1.1895 | 1.2174 | 1.53 |
| slow | 27 | 30 | 1.1911 | 1.2214 | 1.53 |
| slow | 105 | 29 | 1.1906 | 1.2243 | 1.54 |
| fast | -40 | 30 | 1.1824 | 1.2097 | 1.54 |
| fast | 27 | 30 | 1.1817 | 1.2114 | 1.54 |
| fast | 105 | 28 | 1.1774 | 1.2120 | 1.52 |

The sigma is taken over the samples that finished, with n - 1. The lowest mean - 3 sigma is 1.1774 V (fast, 105 C) and the highest mean + 3 sigma is 1.2243 V (slow, 105 C), against 1.152 and 1.248 V; where samples are missing these are not the rows' figures. The offset row measured 1.53 mV at tt, as `signoff sim` printed it.

The three corners took 1259, 1119 and 1139 s of CPU for their 120 runs each (the offset row adds 30 runs to the 90 of the 3-sigma rows), about 10 s a run. The longest runs were at 105 C, 180 s (tt, sample 5) and 154 s (slow, sample 27), in gmin stepping. The operating point at 105 C is still the weak part of the bench.


## Hot samples walked from 27 C

The lost samples are all at 105 C, where the path is a DC sweep whose first point is found by Newton from the 105 C hints. The sweep was tried as a nested `dc` over temperature, starting from the 27 C hints at 27 C and walking to 105 C, each temperature's path starting from the end of the one before. For the samples that ran both ways the figures agreed to the last printed digit (tt, 105 C, sample 2: 1.20363 V, 1.20845 V, 1.29869 mV), and the walk recovered the lost samples 1, 9 and 12 at tt. `signoff sim signoff/bantel.toml dc --corner tt --at temp=105` (30 samples, extracted core, 2026-12-25) still lost 2 of 30 with two steps of 39 C (samples 18 and 22) and 2 of 30 with six steps of 13 C (samples 12 and 22), each on the first point at 105 C after the path at the temperature below had converged, and the six steps cost about 6 s more a run. The walk was not kept, and the rows stay on the pending list with their figures from the runs that finish.

## Present bench: the hot path from a supply ramp

The sign-off run with the bench of the section on hints by temperature lost 8 of the 270 runs of the 3-sigma rows, all at 105 C: tt samples 1, 9 and 12, slow samples 3, 10 and 27, and fast samples 12 and 30. Each failed at the first point of the `.dc` path, where Newton from the 105 C hints did not converge and every gmin and source step failed, so both rows had no figure.

The cause is the start, not the path. At 105 C the path needs a DC solution of the whole regulator at 3.3 V and 1 mA before it can move, Newton cannot find it from the hints even for the nominal circuit, and the steps find it in most samples but not in all. A transient started from a stepped point had stopped at its first time point, which is why 105 C had kept the `.dc` path.

At 105 C the supply now ramps from 0 V over the first 20 us of the 100 us hold at the start, and the path is the transient that the colder runs use, with the same plateaus, the same settling and return tests and the same figures. The only DC solution needed is the one at 0 V, where every device is off, and the regulator starts up within the hold before the path moves. The control section sets the ramp's start with `alterparam` before the `reset` that already picks the hints, and the deck reads no net inside the regulator beyond `vref` and `fb`, which the hints name as well. At -40 and 27 C the supply is a flat PWL at 3.3 V, whose two breakpoints are the only change there (tt, -40 C, sample 2 printed the same figures, with 711 time points against 703).

The ramp was also tried at -40 C, on tt sample 2. It took 40.0 s of CPU and 4796 time points against 7.1 s and 703 from Newton, so the colder runs keep their Newton start. The start-up takes about 2000 of the time points, in bursts as VIN passes 0.8, 1.2 and 1.5 V, and ramps of 5 and 50 us cost the same as 20 us.

The figures below come from ngspice runs of the sign-off's dc decks at 105 C (`signoff sim signoff/bantel.toml dc --corner C --at temp=105`), with the core from its extraction and the other blocks from their schematics, one deck for each sample with the sample's number as its seed, and the figures printed to ten digits. CPU is user time with three runs at once on a shared machine. `signoff sim` of the new bench at tt, 105 C, samples 1 and 2 printed the same figures as these decks. Two samples that finish both ways agree within 1 uV in output and 0.4 uV in offset. The transient figures pass through `meas`, which keeps seven digits, so output differences below 1 uV are not resolved.

| Sample at 105 C | Path | CPU (s) | Offset (mV) | Lowest (V) | Highest (V) |
|---|---|---|---|---|---|
| tt, 2 | `.dc` from the hints | 14.3 | 1.2986880 | 1.2036283 | 1.2084515 |
| tt, 2 | supply ramp | 32.4 | 1.2986747 | 1.2036280 | 1.2084520 |
| fast, 1 | `.dc` from the hints | 12.8 | 2.4825351 | 1.1940458 | 1.1990755 |
| fast, 1 | supply ramp | 33.6 | 2.4822220 | 1.1940450 | 1.1990760 |

All eight lost samples finish on the ramp, with outputs from 1.18839 to 1.21421 V. The old path spent 26.7 s of CPU before it gave up on tt sample 1.

| Sample at 105 C | CPU (s) | Offset (mV) | Lowest (V) | Highest (V) |
|---|---|---|---|---|
| tt, 1 | 33.0 | 2.44503 | 1.19892 | 1.20392 |
| tt, 9 | 31.1 | 1.69643 | 1.19495 | 1.19963 |
| tt, 12 | 35.8 | 2.91528 | 1.19473 | 1.19956 |
| slow, 3 | 47.6 | 1.94108 | 1.19907 | 1.20383 |
| slow, 10 | 43.8 | -0.53246 | 1.20972 | 1.21421 |
| slow, 27 | 46.0 | 2.26920 | 1.20569 | 1.21037 |
| fast, 12 | 44.1 | 2.91436 | 1.18995 | 1.19484 |
| fast, 30 | 45.0 | 1.05798 | 1.18839 | 1.19323 |

A run at 105 C now takes 31 to 48 s of CPU against 13 to 14 s where the `.dc` path converged, so the 90 runs at 105 C cost about half an hour of CPU more. The model bench reads its six points from the same path, and at tt it agrees with the transistors within 0.352 mV at -40 C and 0.407 mV at 105 C (`signoff sim signoff/bantel.toml model --corner tt`, extracted core). The 3-sigma rows stay on the pending list until a sign-off run over all 270 runs gives their figures.

## Hot samples from Newton again

After the VCORE detector and the level shifters were reworked for the test mode (no enable on the detector, shifters on the detector's cascode bias), the 105 C runs were tried again from the 105 C hints with Newton, then the gmin and source steps, and the same transient path as the colder runs. `signoff sim signoff/bantel.toml dc --corner C --at temp=105` (extracted core, the other blocks from their schematics, 30 samples at each of tt, slow and fast) finished 89 of the 90 runs that way. The one left, tt sample 14, failed every step at the first point. For that case the operating point is now ngspice's transient fallback, a 100 us transient with the supplies ramped over 20 us, which is the start-up that the previous bench made in every hot run. The path then holds the first point for 250 us before any figure, and the return test refuses a start that was not settled.

Against the clean-clone CI run of a94ab6f, whose hot runs all started from the supply ramp, every output of the 90 hot runs agrees within 60 uV and every offset within 0.026 mV. The largest differences are tt samples 11 (Newton start, offset 0.0257 mV, lowest output 30 uV) and 14 (fallback, highest output 60 uV); fast and slow agree within 10 uV and 0.24 uV. A hot run takes about 9 s of CPU against 31 to 48 s, and the fallback about 60 s.
