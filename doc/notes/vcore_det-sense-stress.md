# vcore_det: drain of the sense device during a VOUT ramp

## What was seen

In the block testbench (VIN ramp to 3.6 V, VOUT forced from 0 to 1.32 V in 10 us, ss, -40 C)
the drain of the lv sense device reached 3.0 V, twice its rating.

## Cause

The sense device was 1 by 100 um, about 0.7 pF of gate. While VOUT rose below the trip point,
its gate current charged the drain node, which only the cascode above it could release, and
the cascode cannot carry current upwards.

## Fix

The sense device is now 0.5 by 50 um (the same W/L, a quarter of the gate area). The drain then
stays below 0.96 V in the same run, and below 0.86 V at ff, 105 C.
