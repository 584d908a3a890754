# Bandgap mirror cascodes

Each branch of the bandgap's mirror has an hv PMOS cascode (w=32u l=2u a unit, bulk on its own source), so every unit sees the same drain voltage whatever VIN is. The output branch is the tight one: vraw is 1.0 V, so at 1.6 V the unit and its cascode share 0.6 V. The unit (w=32u l=32u at 1.4 uA) needs 0.21 V (slow, -40 C) to 0.28 V (fast, 105 C), the cascode 0.10 to 0.15 V.

The cascodes' gates are on `pg`. With sixteen times the unit's W/L, a cascode's gate drive is smaller than the unit's by 0.25 V (slow, 1.6 V, -40 C) to 0.35 V (fast, 1.6 V, 105 C), and that difference is the unit's drain-source voltage. The output cascode keeps 0.34 V at slow, 1.6 V, -40 C and 0.25 V at fast, 1.6 V, 105 C.

While disabled, the cascode sources (ca, cb, cout) are held at VIN by small hv PMOS switches on `en`.

## First cut: a bias diode for the cascode gates

The cascode gate was first a node of its own, `pc`, made by a diode-connected hv PMOS (w=3u l=4u) fed with 1.4 uA by an NMOS copy of the amplifier's tail reference. It gave nearly the same drain voltage as the shared gate, but it started badly.

- In the reference blocks alone (bg_alone deck, slow, 1.6 V, 105 C, scratch netlist) vref took 30 us to settle. As the units turned on and charged their cascode sources, the cascodes' gate capacitance coupled `pc` to 2.1 V, above VIN, so the cascodes stayed off and vref stayed near zero for 10 us.
- A second kick device on `pc` (through 200 um of rppd) and a kick raised to about 6 uA cut that to 19 us, but vref then overshot to 2.04 V at slow, 3.6 V, -40 C in the same deck, and the whole regulator's start-up (`signoff sim signoff/bantel.toml startup --corner slow,fast`, schematic) peaked at 1.554 V (slow, 3.6 V, -40 C, 5 mA, 100 pF), over both the 1.32 V peak row and the 1.5 V junction row. A stronger kick on `pc` without a resistor cut the overshoot to 1.71 V but pulled vraw and vref to -0.8 V on the enable edge.

The overshoot had three causes, seen in time steps of the same deck. The cascode sources floated while disabled and were coupled to -0.8 V by the falling `pg`, so the core saw no current for 1.5 us while the kick went on pulling `pg`. The sense npn on na reacts only once na has charged, and na carries the gate of the larger input device. After the kick let go, nb, with one unit of current into the other large gate and 150 kohm, lagged na, so for about 2 us the amplifier drove `pg` further down. The amplifier's slew into the 50 pF of `pg` then set a recovery of several microseconds.

## Fix

The cascodes share `pg`, the bias diode and its kick are gone, the cascode sources are held at VIN while disabled, and the kick current is about 4 uA (source rppd l=300u). Tried along the way in the bg_alone deck (slow, 3.6 V, -40 C, peak vref):

| Change | Peak vref (V) | Settled at 105 C, 1.6 V |
|---|---|---|
| bias diode, kick on pc through 200 um | 2.04 | yes |
| bias diode, kick on pc without resistor | 1.71 | yes |
| shared gate, kick 4 uA | 1.44 | yes |
| shared gate, kick 4 uA, sources held at VIN | 1.39 | yes |
| the same with a 3 uA kick | 1.32 | no, 10 mV low at 30 us |
| sense on a PMOS copy of the mirror instead of the npn | 1.01 | no, stalls at vref 0.2 to 0.85 V |
| amplifier tail doubled | 1.65 | yes, loop margin 43 deg |

The PMOS sense stalls because, with the npn units off, na and nb sit at the same voltage for any mirror current (R2a is an eighth of R2b and carries eight units), so the loop has no error to act on until Q1 conducts. The sense must watch Q1, as the npn on na does.

In the whole regulator the shared gate with held sources gives a start-up peak of 1.214 V (slow, 3.6 V, -40 C, 5 mA, 100 pF) and a settling time of 27.9 us (slow, 1.6 V, 105 C, 10 uA, 100 pF), from reruns of those two start-up decks with the new bandgap.

## Effect on supply rejection

In the reference blocks alone, vref moves by 0.6 to 0.9 mV/V over VIN from 1.6 to 3.6 V (operating points at every corner, -40, 27 and 105 C), where it moved by about 3 mV/V before, and its rejection at 1 kHz is at least 53 dB.
