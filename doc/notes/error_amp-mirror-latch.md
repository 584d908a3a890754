# Error amplifier latch with the gate low

## Seen

The first cut had a mirror load of 8 um by 4 um per side. In the loop-gain testbench at the tt corner, 1.6 V and -40 C, with the reference and bias replaced by ideal bench sources, the operating point settled with VOUT at 1.59 V, the gate at 0.16 V and the mirror node at 0.13 V. The loop gain printed was -78 dB, and every run at 1.6 V failed in the same way.

## Cause

With the gate low the replica carries a large current, and the tail (6 uA from `ibias` plus three times `irep`) asks for more than the mirror can supply at 1.6 V. Both input drains then fall towards the tail, the gate stays low, and the state holds itself whatever `fb` does.

## Fix

The mirror devices were widened to 40 um by 1 um per side, so that they carry the largest tail that the replica can ask for at 1.6 V. With the gate started at 0 V and VOUT at VIN, the loop now recovers to 1.20 V at tt 3.3 V, slow 1.6 V and 3.6 V, and fast 1.6 V and 3.6 V. The wider mirror stays in weak inversion at the normal tail, so its share of the input offset remains small.
