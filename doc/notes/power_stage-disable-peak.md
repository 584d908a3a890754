# power_stage: VOUT jumped to 1.53 V when EN fell

## What was seen

The start-up bench (enable at 20 us, disable at 140 us) at tt, 105 C, 10 uA and no load
capacitance printed a peak VOUT of 1.53 V at 3.6 V and 1.49 V at 1.6 V, read at the EN fall,
against the project's 1.32 V row for the output's peak.

## Cause

When EN falls the clamp pulls the pass gate to VIN. The clamp switch is 20 um wide, so the
gate rose by about 0.6 V in some tens of ns, and the 12 pF Miller capacitor from the gate to
VOUT pushed that step into VOUT, which at 10 uA and 0 pF has almost nothing to hold it.

## Fix

A 30 kohm rppd resistor in series with the clamp switch limits the gate's rise to about
20 uA, which the divider's 50 uA and the load carry away while the pass device turns off.
The divider stays connected with EN low, so it is there at the edge. Static clamping is
unchanged, since no current flows through the resistor once the gate is at VIN. The rerun
at tt printed a highest start-up peak of 1.244 V over the 16 load, capacitance, supply and
temperature cases (schematic).
