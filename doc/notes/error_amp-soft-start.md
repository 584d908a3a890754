# error_amp: VOUT followed the bandgap's start-up overshoot during a fast VIN ramp

## What was seen

The power-up bench at tt, -40 C, with VIN ramped to 3.6 V in 10 us printed a peak VOUT of
1.43 V against the project's 1.32 V row. A rerun that saved the bandgap's nodes showed vref
at 1.18 V for about 1 us before it settled at 1.007 V, and VOUT following it.

## Cause

The bandgap's kick lets go once the Q1 bank conducts, but the amplifier, whose tail follows
the mirror current, is still weak and slews the mirror gate (about 4 pF with the
compensation) at well under 1 V/us. Node B lags while the supply is still rising, the mirror
current overshoots, and vref with it.

## Fix

A soft-start filter at the error amplifier's reference input, 1 Mohm of rppd and 2 pF of
cap_cmim (about 2 us), outside the regulator's loop. The input pair's gate draws no current,
so it adds no DC error, and it also filters the reference above about 80 kHz. The rerun at
tt printed a highest power-up peak of 1.198 V over all ramps, supplies, temperatures and
offsets (schematic). The filter lengthens the start-up: the full sign-off run of 2026-12-24
printed at most 23.0 us from enable to within 2 % (slow, 1.6 V, 105 C), against 50 us.
