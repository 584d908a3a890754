# vcore_det: trip point over corners

## What was seen

The first sense branch was a long lv NMOS with an rppd resistor in its source, biased by
the detector's 8:1 weak-inversion reference. In a DC sweep of VOUT up and down (VIN 1.6 and
3.6 V, ss/tt/ff at -40 and 105 C) the trip moved by up to 0.3 V between corners, some hot
cases never tripped, and the hysteresis was near 0.1 V.

## Cause

Two faults were mixed. The reference pair was drawn with `w=1u ng=8`, and `w` is the total
width of a kit MOS, so the pair had a ratio of 1 and the loop sat in its zero-current state
held by the start-up leg. After that was fixed (`w=8u ng=8`), the sense device was still
starved: its cascode gate (two diode drops) left its drain about 0.2 V, below its own source
once the degeneration carried current, so the trip followed the cascode and not the sense
device.

With drain room restored, each element alone had the wrong temperature coefficient. The
degeneration drop is PTAT (the reference current is PTAT and the ratio of the two rppd
resistors is fixed), so the trip rose by up to 0.2 V from -40 to 105 C. A diode in the source
alone gave the opposite slope.

## Fix

An lv diode was added in the cascode bias stack and the sense cascode was made wide, so the
sense device keeps about 0.3 V across it. The source of the sense device now holds a wide lv
diode (falling with temperature) in series with rppd (rising), and the sense device itself
runs at a density where its gate voltage rises slightly with temperature. The DC sweep of the
schematic gives a rising trip of 0.58 to 0.73 V and a falling trip of 0.56 to 0.71 V over
every corner, temperature end and supply end.
