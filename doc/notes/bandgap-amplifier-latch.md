# Bandgap amplifier latch at 1.6 V

## Seen

With 0.1 V of rppd degeneration (143 kohm) under each PMOS load and output copy of the loop amplifier, the reference blocks alone (bg_alone deck at every corner, 1.6 and 3.6 V, -40 and 105 C, scratch netlist) settled at vref = 1.48 V and 54 uA at every corner at 1.6 V, against 1.0 V and 23 uA at 3.6 V. The mirror gate `pg` sat at 0.43 V (tt, -40 C), nb was 0.33 V above na, and the amplifier's nodes l1, l2, d1, d2 and tail had all fallen to 0.36 V.

## Cause

The amplifier's tail is a copy of the mirror current (through xmirror_tail and nbias). Once the kick had taken `pg` low, the tail asked for more current than the degenerated loads could pass at 1.6 V, so the loads' drains fell onto the tail node and both input devices went into triode. With the input pair no longer steering, the two output copies carried equal currents, `pg` got no restoring current, and the high-current state held by itself.

## Fix

The degeneration was removed. The loads and copies are larger instead (w=48u l=12u, four fingers), which recovers most of the matching and keeps a W/L of 4, so the loads can carry the tail's largest current at 1.6 V. The same transients then reached 1.0 V at every corner and supply end.
