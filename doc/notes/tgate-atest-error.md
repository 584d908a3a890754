# tgate: ATEST error set by the reference's own resistance

## What was seen

The atest bench (whole regulator, bypass with REF_OBS, tester load 100 Mohm parallel 100 pF)
first printed -31 mV at tt, with the reading taken 300 us after the switch closed.

## Cause

The switch itself is small: about 34 kohm at ss, -40 C, 1.6 V. The bandgap's output is the
mirror current into R3 followed by its rppd filter, about 0.8 Mohm in all, not the 100 to
150 kohm that was assumed. Closing onto the tester's discharged 100 pF pulls vref almost to
ground, and it recovers with a time constant near 80 us. The settled error is the 100 Mohm
load across the same 0.8 Mohm, about 8 mV.

## Fix

The bench first read ATEST 1 ms after closing, which gave -8.2 mV at tt and -7.4 mV at fast
(schematic). The remaining error belonged to the reference's output resistance, so the
bandgap's output stage changed and the tgate did not: the output mirror now carries four
units into a quarter of R3 (the same vref), and the filter resistor fell from about 100 to
20 kohm, since the regulator's own filtering moved to a soft-start filter at the amplifier's
reference input. The output resistance is about 0.2 Mohm, the bench reads 300 us after
closing, and `signoff sim signoff/bantel.toml atest --corner tt` printed -2.13 to -1.99 mV
at the four supply and temperature ends (schematic), inside the 3 mV of the project's row.
