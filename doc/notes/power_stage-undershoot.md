# Load-step undershoot at 105 C

## Seen

With a 1,500 um pass device, 12 pF of Miller capacitance and a 4 uA tail, the load step from 0.1 to 5 mA in 1 us on 100 pF undershot by 161 mV at the slow corner, 1.6 V and 105 C, and by 151 mV at tt, 1.6 V and 105 C. The reference and bias were ideal bench sources in these runs. Every -40 C case was below 100 mV.

## Cause

The dip is set in the first 0.2 us of the edge, while the pass current is still below 1 mA and the pass device is in weak inversion. The gate has to fall by several n Ut per decade of current, and n Ut is largest when hot. The replica does not help yet because its current is still small, so the fall comes from the Miller coupling and the slew of the base tail.

## Fix

The pass device was widened to 2,500 um, which lowers the gate swing that the step needs, and the base tail was raised from 4 to 6 uA. Each change alone gained 12 to 15 mV. Together they give 135 mV at slow, 1.6 V and 105 C, and the worst phase margin falls from 70 to 66 degrees (fast, 10 uA, 100 pF, 3.6 V, 105 C).

Other steps were measured at the same two conditions and not taken:

| Change from the chosen design | Undershoot | Worst phase margin |
|---|---|---|
| none | 135 mV | 65.6 deg |
| base tail 8 uA | 125 mV | 61.3 deg |
| base tail 8 uA, Miller capacitor 14.7 pF | 131 mV | 65.6 deg |
| replica share of the tail 8 times `irep` instead of 3 | 127 mV | 64.7 deg |

The larger replica share was rejected because the mirror load would then no longer carry the largest tail at 1.6 V (see Error amplifier latch with the gate low). A capacitively coupled boost of the tail from VOUT is the next step if more margin is needed.

## With the real reference and bias

The `load_step` testbench was run again on the schematic with the real reference and bias, which give 1.35 uA of `ibias` at the slow corner instead of the bench's 2 uA. The worst case is 136 mV at slow, 1.6 V, 105 C, followed by 131 mV at slow, 3.6 V, 105 C and 126 mV at tt, 1.6 V, 105 C. Every -40 C case is below 92 mV. The margin at the worst case is 14 mV, so the capacitively coupled tail boost was not built.
