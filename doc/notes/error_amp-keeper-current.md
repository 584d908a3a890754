# Error amplifier keeper current

## Seen

The keeper that takes the pass gate towards VIN while the amplifier is off was two hv PMOS of 0.3 um by 30 um in series. It drew 1.23 uA at the fast corner, 3.6 V and -40 C, above the 1 uA that the off state is allowed.

## Cause

Both devices are fully on with EN low, so the keeper is a plain W/L of 0.3/60 across nearly all of VIN. At ff and -40 C the hv PMOS threshold is at its lowest and its mobility at its highest, so the current is largest there.

## Fix

A third device of the same size was added in series (`xkeep_top`, `xkeep_middle`, `xkeep_bottom`). In a DC run of `error_amp` alone from the schematic, with the amplifier off and the gate held at 0.6 V and 1.2 V, the current into the gate is 0.55 uA at fast, 3.6 V, -40 C and 0.36 uA at fast, 3.6 V, 105 C. The keeper is only a hold. The clamp still pulls the gate to VIN in bypass.
