# vcore_det: start-up kick at 3.6 V

## What was seen

With VIN at 3.6 V and EN stepped through 1 kohm (tt and ss, 105 C), the transient stopped with
a timestep failure about 0.6 us after the edge. The kick node rose to 4.2 V, above VIN, and the
mirror gate fell to 0.7 V.

## Cause

The start-up device (0.3 by 2 um) pulled the mirror gate down with tens of uA, so the
reference overshot hard, and the rise of `bias_c` coupled through the gate of the long kick
load into the kick node, which had almost no capacitance of its own.

## Fix

The start-up device is now 0.3 by 20 um and the kick node carries a 0.2 pF MIM capacitor to
ground. The same enable step then passes at every corner, the kick node stays below 2.2 V, and
`vcore_ok` reaches VOUT at ss, -40 C, 1.6 V as well.
