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

## Present bench

The supply is an independent 3.3 V source with the sweep's offset added by a behavioural source in series, so the fallback ramps it, and the load follows tanh of VOUT over 0.1 V, which is a plain sink at 1.2 V. The hints come from a Newton solution of the present circuit at tt and 27 C. The first unit of the path changes nothing, so the figures and the return test use only Newton points, even where the first point came from the fallback. The pass current floor's pull node no longer floats (see the note on that node).

At tt, -40 C, 25 of the 30 samples then ran by Newton in about 10 s each. The other five fell back to the transient, which took 1.5 to 4 minutes or more. Neither complete 27 C hints, hints from a settled transient of the same sample, a gradual hold of the bandgap and pass gate to their hints, nor more gmin and source steps let the failing samples converge, and rshunt of 1e10 or 1e11, gmin of 1e-10 or 1e-11, abstol of 1e-12 and vntol of 1e-6 did not either. The accuracy rows stay on the pending list with the figures of the samples that ran.

The full sign-off run of 2026-12-25 (schematic, `signoff run signoff/bantel.toml` on a clean clone) lost 13 of the 270 sample runs: fast 105 C sample 28; fast 27 C samples 6, 14 and 20; slow 105 C sample 27; tt -40 C samples 8, 12, 17, 18 and 22; tt 27 C samples 5, 7 and 9. Each stopped at the sweep's first operating point, with Newton, the gmin and source steps and the transient fallback all ending on a timestep failure in a bandgap npn13G2 (`xdut.xbg.xq1_1`). The 257 runs that finished give a lowest mean - 3 sigma of 1.1786 V (fast, 105 C) and a highest mean + 3 sigma of 1.2267 V (slow, 105 C), with a sigma of 3.8 to 5.2 mV at each corner and temperature. These figures leave out the lost samples, so they are not the row's figure; a lost sample may sit anywhere in the spread.
