# ldo_core: one extracted transistor for every finger

## Cause

Magic extracts every gate finger as a transistor of its own. The drawn core came out of `signoff extract` with 406 transistors against 36 in the schematic, 250 of them the pass device. With that netlist in the whole regulator, the start-up runs at tt took 1 to 3.5 minutes of CPU each (a 3:29 run at 5 mA, -40 C, 3.6 V), against about 30 s on the schematic, which would have put the sign-off run far past its time.

## Fix

`tools/merge_fingers.py` rewrites Magic's netlist with each set of fingers that share all four nets, the model and the length as one transistor, with the summed width, junction areas and perimeters and the finger count in `ng`, as the schematic gives them. Every capacitor of Magic's is copied unchanged. The make target `build/extracted/ldo_core_merged.spice` runs it after `signoff extract signoff/ldo_core.toml ldo_core`, and `signoff/bantel.toml` names the result as the core's `extracted` netlist, so sign-off checks that it matches the schematic and holds Magic's capacitance.

The merged core has 36 transistors. The start-up bench at tt, 5 mA, -40 C, 3.6 V then took 101 s of CPU for its three runs, against 90 s on the schematic on the same loaded machine, and read 1.1988 V against 1.1996 V.

The core's own configuration, `signoff/ldo_core.toml`, signs the loop margin off on Magic's netlist as it is, with every finger a transistor, since it simulates the core alone.
