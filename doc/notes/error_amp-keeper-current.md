# Error amplifier keeper current

## Seen

The keeper that takes the pass gate towards VIN while the amplifier is off was two hv PMOS of 0.3 um by 30 um in series. It drew 1.23 uA at the fast corner, 3.6 V and -40 C, above the 1 uA that the off state is allowed.

## Cause

Both devices are fully on with EN low, so the keeper is a plain W/L of 0.3/60 across nearly all of VIN. At ff and -40 C the hv PMOS threshold is at its lowest and its mobility at its highest, so the current is largest there.

## Fix

A third device of the same size was added in series (`xkeep_top`, `xkeep_middle`, `xkeep_bottom`). In a DC run of `error_amp` alone from the schematic, with the amplifier off and the gate held at 0.6 V and 1.2 V, the current into the gate is 0.55 uA at fast, 3.6 V, -40 C and 0.36 uA at fast, 3.6 V, 105 C. The keeper is only a hold. The clamp still pulls the gate to VIN in bypass.

## One device, tried and reverted

### Inner nodes

With EN high the three series devices are off, so the two nodes between them float and keep the charge that the supply's history leaves on them. A line-step run started from the regulating point at 3.3 V, with VIN walked down to 1.6 V, left the lower node at -0.82 V against 1.68 V after a start-up at 1.6 V (design review, findings on the CI time).

### Trial

The keeper was drawn as one hv PMOS of 0.3 by 90 um from VIN to the gate, across the gap between the pass row and the PMOS column in a well band joined to the pass row's. `signoff run signoff/ldo_core.toml` passed (DRC, LVS, extraction and the core's loop, worst phase margin 54.95 deg). From the schematic, in a DC run of `error_amp` alone at fast and 3.6 V with EN at 0 V, REF at 1.2 V and the gate held by a source, one device carried 0.538 uA at -40 C and 0.336 uA at 105 C, against 0.546 and 0.343 uA for the three in series in the same deck.

The supply-history case was run again on both extractions. Each deck was the sign-off's own `line_step` deck with VIN and EN held at 3.3 V from the operating point, then VIN walked down to 1.6 V over 20 us and held for 40 us before the bench's steps. The three-device keeper's inner nodes fell to -1.47 V, yet both keepers read the same peak to within 0.1 mV at tt (-40 and 105 C, 10 uA and 1 mA), at fast and at slow (-40 and 105 C, 10 uA), the worst 1.2821 V at slow, 105 C with either. At tt the walked start read 0.3 to 2.1 mV above the bench's own start-up at 1.6 V with either keeper, so that dependence on the supply's history does not come from the keeper's inner nodes. The 4.95 mV of the review was not found at these points.

### Why it was reverted

The clean-clone CI run of 2026-12-26 with the one-device keeper (commit 506399d) ended SIGNOFF FAIL: three runs stopped on a timestep failure in the bandgap's `xq1_1` npn13G2, the dc bench at tt, 105 C, sample 26 (at 0.7 ms of the path) and slow, 105 C, sample 21, and the power-up bench at fast, -40 C, 1.6 V with the 1 ms ramp (at 0.557 ms, VIN near 0.9 V). All three ran to the end with the three-device keeper. Rerun by hand, the dc and power-up decks stopped at the same time points, and the dc deck stopped there with the earlier hints as well, so the failures come with the changed circuit and not with the hints. The power-up deck ran to the end with a 200 ns step limit in place of the ramp's two-hundredth, 5 us. The keeper is back to three devices in series, and the one-device keeper waits for a fix of the npn13G2 timestep failures that does not loosen any tolerance.
