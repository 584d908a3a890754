# Drawn core

The core of the regulator (`ldo_core`: error amplifier, pass device and replica, divider with its switches, Miller and output capacitors, clamp and reference filter) is drawn by `layout/ldo_core.py` on the kit's SG13_dev PCells. The script places and wires every device itself. `make layout` writes `build/gds/ldo_core.gds`, and `make doc/ldo_core_layout.png` redraws the picture below from it with the kit's layer colours (the PNG is generated and committed with its generator, `layout/picture.py`). The GDS is never committed.

![ldo_core layout](ldo_core_layout.png)

## Floorplan

The cell is 314 by 175 um (`ldo_core.area_um2` of the sign-off run: 54859 um²).

| Part | Place | Drawing |
|---|---|---|
| pass device and replica | bottom row | 250 fingers of 10 by 0.5 um in six pieces of 50, 50, 25, 25, 50 and 50 fingers; the 2.5 um replica sits between the middle pieces, in the same orientation |
| PMOS of the amplifier, clamp and divider switch | column left of the channel | one device or matched group a row, inside one n-well with ties on both sides |
| NMOS of the amplifier, clamp and divider switch | column right of the channel | one device or matched group a row, with substrate ties on both sides |
| routing channel | between the columns | one vertical Metal3 trunk a net |
| Miller capacitor | far left | two cap_cmim of 63 by 63 um (6 pF each, 3969 um² against MIM.g's 5625 um²) with the 5 kohm rppd zero resistor beside them, and above them the 2 pF cap_cmim of 63 by 21 um across the resistor, whose top plate reaches the drain bar on a TopMetal1 leg down the pair's right side |
| reference filter | left, beside the Miller capacitor and above the PMOS column | 15 rppd units of 0.5 by 128 um in series and a cap_cmim of 36 by 36 um |
| divider | right of the NMOS column | 33 rsil strips of 0.5 by 55 um at 1.5 um pitch |
| clamp resistor | right of the divider | two rppd strips of 29 um, folded so that both ends face the pass row |
| output capacitor | far right | two cap_cmim of 58 by 58 um |

Sources and drains of wide fingers are joined by Metal2 bars over the active area, and those of narrow fingers by Metal1 bars beyond it. PMOS terminals reach their trunks on Metal2 from the left and NMOS terminals on Metal4 from the right, so the two sides never share a layer in the channel. The pass device's source and drain bars are doubled on Metal4 along the whole row, joined to the Metal2 bars by via stacks every 8 um with 48 cuts a level. Its gate is a contacted poly line along the top of the row on Metal1, and the Miller capacitor's top plate and the clamp resistor land on that line directly.

The vin trunk carries the pass device's whole current from the port at its top down to the row. It is 5 um wide, against 2 um for vss and 0.4 um for the other trunks, and reaches left over the edge of the P column. At the row it lands on the source bar through 50 cuts of Via2 and on the bar's Metal4 doubling through 50 cuts of Via3. The vout port lies on the drain bar's Metal4 at the output capacitor.

## Matching

| Group | Arrangement |
|---|---|
| input pair | two rows, D B A D over D A B D, each unit 2 fingers of 10 by 2 um (A the feedback side, B the reference side); the dummies are tied to vss |
| mirror load | one row, D A B B A D, each unit 2 fingers of 10 by 1 um; the dummies are tied to vin |
| divider | 31 equal units and a dummy at each end tied to vss; the five units above the tap sit at places 4, 10, 16, 22 and 28, so both parts share a centroid, and the ratio is 26/31 |
| pass device and replica | the replica is one finger of the same length in the middle of the array |

## Ports

Every port is labelled on metal in the top cell.

| Port | Layer | Place |
|---|---|---|
| vin, vss, ibias, ampen, ampenb, clampon, clamponb, divon, divonb, fb | Metal3 | top of its trunk |
| tap | Metal3 | link between the upper and lower divider units |
| ref | Metal2 | input end of the reference filter |
| vout | Metal4 | drain bar of the pass device, at the output capacitor |

tap and fb are separate ports, joined one level up, so the loop can be broken between them.

## Checks

| Check | How it is run | Result |
|---|---|---|
| DRC | `signoff run signoff/ldo_core.toml`, the kit's KLayout deck on one thread | no violation |
| LVS | the same run, Magic and netgen against the schematic | match |
| extraction | the same run, capacitance only | the netlist that the core's loop row simulates |
| LU.b, wide-line spacing and the supply paths | `make rules` (`tools/kit_rules.py`) | no violation, figures below |

`make rules` on the drawn core gives these worst cases (places in um in the cell's coordinates). The figures come from the drawn layout, not from an extraction, in the run of `make rules` of 2026-12-25 on the layout with the 5 um vin trunk. The rules of Metal1 to Metal5 beside lines over 10 um wide and of TopMetal2 find no case, because the only lines that wide are the capacitor plates, with nothing facing them within reach.

| Rule | Limit (um) | Worst (um) | Place |
|---|---|---|---|
| LU.b, N+ to a substrate tie | at most 20 | 14.30 | (178.70, 52.98) |
| M1.e, beside Metal1 over 0.3 um | at least 0.22 | 0.48 | (150.56, 1.25) |
| M2.e, beside Metal2 over 0.39 um | at least 0.24 | 0.30 | (139.30, 98.55) |
| M3.e, beside Metal3 over 0.39 um | at least 0.24 | 0.50 | (151.45, 69.20) |
| M4.e, beside Metal4 over 0.39 um | at least 0.24 | 0.35 | (159.00, 79.49) |
| M5.e, beside Metal5 over 0.39 um | at least 0.24 | no case | |

### Supply paths

The same run measures the two paths that carry the pass device's current at full load, 5 mA of load and the divider's 50 uA, 5.05 mA in all. One runs from the vin port to the source bar and the other from the vout port to the drain bar. The limits are the average DC current densities of the kit's technology LEF for its standard cells (DCCURRENTDENSITY AVERAGE in the LAYER statements), 1 mA/um for Metal1, 2 mA/um for Metal2 to Metal5 and 0.4 for each of Via1 to Via4, which the script takes as mA a cut. A path of 5.05 mA therefore needs 2.525 um of Metal2 to Metal5, 5.05 um of Metal1 and 13 cuts at each change of layer.

| Path | Limit | Worst | Place (um) |
|---|---|---|---|
| vin, narrowest wire | at least 2.525 um | 5.000 um of Metal3, the trunk | (140.00, 50.85) |
| vin, fewest cuts | at least 13 | 50 of Via2, the trunk's landing on the source bar | (140.00, 3.25) |
| vout, narrowest wire | at least 2.525 um | 4.500 um of Metal4, the drain bar | (150.53, 7.45) |
| vout, fewest cuts | at least 13 | 48 of Via3, the stack beside the port | (260.50, 7.45) |

The script follows the net from the port's label through Metal1 to Metal5 and their vias until it meets the net's Metal2 over the pass row, which it takes as the largest Activ shape and the shapes level with it. A path's width is that of its widest route, the largest width that every wire of one route keeps, and its place is the piece that a wider limit removes first. Metal that lies wholly within the landings of its vias, as in a via stack, carries current across the layers and is not measured as a wire. Cuts are counted on the routes that are wide enough, and the figure is the smallest landing of the route whose smallest landing holds the most cuts. Routes in parallel are not added up, so both figures err on the safe side. A missing label, Activ or Metal2 stops the script with exit status 2, and a port that does not reach its bar is a violation. The cases in `tests/cases/kit_rules` include a trunk just under the limit, one exactly at it, a narrowed trunk, a landing with 12 cuts and a Metal1 feed.

### Latch-up ties

The kit's deck flags an N+ area under LU.b only where no part of it lies within 20 um of a substrate tie. `tools/kit_rules.py` measures the distance from every point of the area, as the rule in the SG13G2 Layout Rules (section 7.2.2) reads, and is the check that fails the planted layout fault (`tests/faults/substrate_tie_left_out.patch`, which leaves out the NMOS column's right-hand tie: its widest rows then reach 24.84 um).

## Simulated netlists

The core's own row, the loop margin of the core alone (`signoff/ldo_core.toml`, bench `core_loop`), is simulated on Magic's extraction as it is. In the `signoff run signoff/ldo_core.toml` of 2026-12-25 on the layout with the 5 um vin trunk, the extracted core's smallest phase margin was 54.9 deg against the 45 deg required, at slow, -40 C, 3.6 V, 5 mA and 100 pF. The whole-circuit benches of `signoff/bantel.toml` simulate the same extraction with each set of parallel fingers merged into one transistor (`tools/merge_fingers.py`, design note on extracted fingers), with every capacitor kept.
