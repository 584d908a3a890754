# Error amplifier keeper current

## Seen

The keeper that takes the pass gate towards VIN while the amplifier is off was two hv PMOS of 0.3 um by 30 um in series. It drew 1.23 uA at the fast corner, 3.6 V and -40 C, above the 1 uA that the off state is allowed.

## Cause

Both devices are fully on with EN low, so the keeper is a plain W/L of 0.3/60 across nearly all of VIN. At ff and -40 C the hv PMOS threshold is at its lowest and its mobility at its highest, so the current is largest there.

## Fix

A third device of the same size was added in series (`xkeep_top`, `xkeep_middle`, `xkeep_bottom`). In a DC run of `error_amp` alone from the schematic, with the amplifier off and the gate held at 0.6 V and 1.2 V, the current into the gate is 0.55 uA at fast, 3.6 V, -40 C and 0.36 uA at fast, 3.6 V, 105 C. The keeper is only a hold. The clamp still pulls the gate to VIN in bypass.

## Floating inner nodes

### Seen

With EN high the three series devices are off, so the two nodes between them float and keep the charge that the supply's history leaves on them. A line-step run started from the regulating point at 3.3 V, with VIN walked down to 1.6 V, left the lower node at -0.82 V against 1.68 V after a start-up at 1.6 V, and read a peak up to 4.95 mV higher (design review, findings on the CI time).

### Fix

The keeper is one hv PMOS of 0.3 by 90 um (`xkeep`) from VIN to the gate. It has the length of the three in series, so the off-state current stays under 1 uA, and it has no inner node. At 90 um it does not fit in the PMOS column of the drawn core, so it lies across the gap between the pass row and the column (Drawn core, Floorplan).

The keeper current comes from a DC run of `error_amp` alone from the schematic at fast and 3.6 V. EN is at 0 V, ENB at VIN, REF at 1.2 V and FB at 0 V, IBIAS and IREP are left to their off switches, and the gate is held by a source. A bare device of the same size under the same bias carries the same current to within 2 nA.

| Temperature | Gate | Current into the gate, one device | Three in series, same deck |
|---|---|---|---|
| -40 C | 0.6 V | 0.538 uA | 0.546 uA |
| -40 C | 1.2 V | 0.538 uA | 0.546 uA |
| 105 C | 0.6 V | 0.336 uA | 0.343 uA |
| 105 C | 1.2 V | 0.336 uA | 0.343 uA |

For the three devices at 105 C the deck gives 0.34 uA against the 0.36 uA recorded above, whose bias conditions were not recorded.

The regulator's figures come from `signoff sim signoff/bantel.toml` at tt on 2026-12-26, with the extracted core (Magic's extraction with parallel fingers merged) and the other blocks from their schematics. For comparison, the same decks were run by hand with the extraction of the three-device keeper in place of the new one.

| Bench | Load | Temperature | One device | Three in series |
|---|---|---|---|---|
| `line_step`, peak | 10 uA | -40 C | 1.2545 V | 1.2544 V |
| `line_step`, peak | 10 uA | 105 C | 1.2683 V | 1.2683 V |
| `line_step`, peak | 1 mA | -40 C | 1.2433 V | 1.2434 V |
| `line_step`, peak | 1 mA | 105 C | 1.2450 V | 1.2451 V |
| `line_step`, dip | 10 uA | -40 C | 1.0953 V | 1.0951 V |
| `line_step`, dip | 10 uA | 105 C | 1.1019 V | 1.1018 V |
| `line_step`, dip | 1 mA | -40 C | 1.1215 V | 1.1214 V |
| `line_step`, dip | 1 mA | 105 C | 1.1177 V | 1.1177 V |
| `quiescent`, on | none | 27 C | 89.49 uA | |
| `quiescent`, shutdown | none | 27 C | 0.389 uA | |

`quiescent` reads VOUT at 1.2008 V while on.

### Supply history

The line-step case of the review was run again by hand on both extractions. Each deck is the sign-off's own `line_step` deck with VIN and EN held at 3.3 V from the operating point, so the run starts regulating (VOUT 1.1995 V at tt and -40 C), then VIN walked down to 1.6 V over 20 us and held there for 40 us before the same steps. The fast and slow decks take those corners' model sections. The three-device keeper's inner nodes fell to -1.47 V before the steps (tt, -40 C, 10 uA), yet the two keepers read the same peak to within 0.1 mV at every point.

| Corner | Temperature | Load | Peak, one device | Peak, three in series |
|---|---|---|---|---|
| tt | -40 C | 10 uA | 1.2565 V | 1.2565 V |
| tt | 105 C | 10 uA | 1.2686 V | 1.2687 V |
| tt | -40 C | 1 mA | 1.2449 V | 1.2449 V |
| tt | 105 C | 1 mA | 1.2465 V | 1.2465 V |
| fast | -40 C | 10 uA | 1.2478 V | 1.2478 V |
| fast | 105 C | 10 uA | 1.2573 V | 1.2574 V |
| slow | -40 C | 10 uA | 1.2685 V | 1.2685 V |
| slow | 105 C | 10 uA | 1.2821 V | 1.2821 V |

At tt the walked start reads 0.3 to 2.1 mV above the bench's own start-up at 1.6 V with either keeper, so this part of the dependence on the supply's history does not come from the keeper. The 4.95 mV of the review was not found at these points.
