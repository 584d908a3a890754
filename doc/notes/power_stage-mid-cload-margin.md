# power_stage: loop margin with 10 to 50 pF on VCORE

## Seen

With 10 to 50 pF on VCORE at 5 mA, cold and at 3.6 V, the loop gain crossed 0 dB a second time at 30 to 50 MHz, where little phase was left. At slow, -40 C, 3.6 V and 5 mA, `ac_loop` on the merged extraction of the core read 42.3 deg at 20 pF and 41.7 deg at 30 pF, and `core_loop` on Magic's netlist with every finger a transistor read 37.8 and 38.0 deg, against 45 deg (`signoff sim` of both benches, 2026-12-26). At 0 and 100 pF, the only capacitances that the phase-margin rows sampled before, every run met the row.

## Cause

The 5 kohm rppd resistor in series with the Miller capacitor puts a zero near 2.6 MHz, and above it the loop gain flattens into a shelf of about gm1 x 26/31 x 5 kohm, near -2.5 dB at the largest tail current. Above the zero the resistor and the pass device's gate capacitance make VOUT's source impedance inductive, about R C1 / gm2, and with 10 to 50 pF on VCORE this resonates at 30 to 50 MHz. Its peak lifted the shelf through 0 dB by up to 1.9 dB, with the phase falling through -120 deg.

The schematic hid it. The kit's MOS model adds an estimated overlap and fringe capacitance to a device from a schematic (`pre_layout=1`) and leaves it out of an extracted one (`pre_layout=0`). With only `pre_layout` set to 1 on every device of the extracted core, the same deck read 128.4 deg at 20 pF against 37.8 deg, so that estimate alone decided whether the peak crossed 0 dB.

## Fix

A 2 pF cap_cmim (`xcc_bypass`, 63 by 21 um) across the zero resistor, from VOUT to the node between the Miller capacitor and the resistor. The zero moves from 2.6 to about 2.3 MHz, and above 1/(2 pi x 5 kohm x 2 pF), about 16 MHz, the Miller capacitor acts through the bypass alone, so the shelf rolls off below the lowest output resonance (about 20 MHz with 100 pF) and the resistor's inductive term is shorted there. The capacitor is drawn above the Miller pair, its bottom plate on the Miller node and its top plate taken to the drain bar of the pass device by a TopMetal1 leg beside the pair.

## Attempts

Each line is the sign-off's `core_loop` deck on Magic's netlist with every finger a transistor, the netlist changed by hand, run in ngspice at tt, slow and fast, -40 and 105 C, 1.6 and 3.6 V and 0, 10, 20, 30, 50 and 100 pF. The loads were 10 uA, 50 uA, 300 uA, 1 mA and 5 mA for the first three lines and the last, 10 uA, 1 mA and 5 mA for 1 and 1.3 pF, and 10 uA and 5 mA for the others. The peak is the highest local maximum of the loop gain above its first crossing, and the last column the highest loop gain at any frequency where the phase is past -135 deg, both over every run.

| Change | Worst margin (deg) | Peak above the first crossing (dB) | Gain where the phase is past -135 deg (dB) |
|---|---|---|---|
| none, 5 kohm | 37.8 | +1.85 | +0.49 |
| resistor 3.75 kohm | 64.9 | -0.93 | -1.9 |
| resistor 2.5 kohm | 61.8 | -5.1 | -5.8 |
| rppd of 0.5 by 0.2 um in series with the 10 pF output capacitor | 59.1 | +0.92 | -1.6 |
| rppd of 0.5 by 0.4 um in series with the 10 pF output capacitor | 62.5 | +0.74 | -1.5 |
| 0.7 pF across the resistor | 67.8 | -1.7 | -6.0 |
| 1 pF across the resistor | 67.7 | none | -7.3 |
| 1.3 pF across the resistor | 67.7 | none | -7.8 |
| 2 pF across the resistor (the design) | 67.6 | none | -9.5 |

The worst margin of every line from 3.75 kohm on is at fast, 105 C, 10 uA and 100 pF, where the zero does its work. The 2.5 kohm resistor was also run on the merged core in the whole regulator at every corner and row condition of `load_step`: the undershoot rose from 98.9 to 107.8 mV and the release peak from 1.3098 to 1.3160 V (slow, 105 C, 1.6 V, 0 pF). The release peak with the bypass capacitor at the same condition was 1.3116 V with 1 pF, 1.3120 V with 1.3 pF and 1.3133 V with 2 pF. The 2 pF was taken because its roll-off lies below the lowest resonance at every load and capacitance.

## Result

With the capacitor drawn and extracted (`signoff sim`, 2026-12-26), over every condition of both phase-margin rows at every corner, `ac_loop` read 67.3 to 129.1 deg on the merged core and 67.2 to 129.1 deg with Magic's netlist with every finger a transistor in its place, and `core_loop` read 67.6 to 128.7 deg. The sign-off's `core_loop` deck, run by hand in ngspice with the merged core in place of Magic's netlist over the same 144 conditions, read at least 67.6 deg. The worst is at fast, 105 C, 3.6 V, 10 uA and 100 pF in all four, and every run crossed 0 dB once. At slow, -40 C and 3.6 V, from 0 to 100 pF in steps of 5 pF at 10 uA, 1 mA and 5 mA, the three read at least 87.9 deg, and at 5 mA at least 125.8 deg with a gain margin of 20.0 dB. The sign-off figures are in the README and the datasheet.
