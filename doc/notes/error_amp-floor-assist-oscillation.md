# Gate oscillation while the tester holds VCORE

## Seen

With the amplifier on, the divider closed, the clamp off and the tester holding VOUT at 1.3 V through 10 ohm (the `bypass` testbench from 90 to 100 us and from 344 to 360 us), the pass gate oscillated at 8 to 12 MHz. The error amplifier and power stage alone, with an ideal reference, gave up to 52 mV peak to peak at ff, 3.6 V, -40 C, and it started without any disturbance there. A new figure of the `bypass` testbench, the gate's peak-to-peak swing over 96 to 100 us and 352 to 360 us, printed 39.8 mV at tt, 3.6 V, -40 C (schematic, `signoff sim signoff/bantel.toml bypass --corner tt`).

## Cause

With fb far above ref the whole tail flows on the fb side, the mirror output sources the tail into the gate, and the floor must sink it through its tenfold output, so `floor_pull` settles at a tenth of the tail. One copy of that current (`xfloor_assist`) was taken from the assist node, which the assist's sense device feeds with a quarter of the tail against 0.15 of the tail in its sinks. The sum is zero, so the assist sat exactly at its threshold at the floor's own operating point. At 3.3 V and above the sense device has about 3 V across it while the load diode has about 0.7 V, and the copied ratio rises from 0.25 to about 0.257. That turns the assist on, and from then on every unit of floor current also removes 64 units of assist current, which raises the floor loop's gain about seven times.

## Fix

`xfloor_assist` is three copies of the floor's pull diode, so the floor holds the assist off by a factor of three at its own operating point. Nothing changes in regulation, where `floor_pull` carries no current. The `bypass_gate_settled` row holds the swing to 5 mV at every corner, both supplies and both temperature ends. The same testbench at tt then printed at most 0.026 mV, and `release_peak_v` at slow and tt, 1.6 V, 105 C did not change (1.3112 V at slow with 0 pF).
