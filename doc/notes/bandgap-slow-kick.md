# Bandgap start-up at 1.6 V

At slow, 1.6 V, -40 C the kick took 4 to 5 us to act, and vref settled 10 to 11 us after enable. The start-up's pull-up (hv PMOS w=0.3u l=150u) is sized for about 0.2 uA at 3.3 V, so it gives only about 30 nA at 1.6 V, and the kick node charged slowly to its diode clamp.

A 0.38 pF cap_cmim from en to kick was first used to lift the node on the enable edge. It was removed because it also pushed kick below ground on the falling edge (see the note on the start-up kick node). The pull-up now charges its own drain node to VIN while disabled, and that charge lifts kick when the enable switch closes.

The slowest case then moved to 1.6 V and 105 C, where vref settled 10.7 us after enable at slow (scratch transient of the reference blocks). Most of that time is the core's mirror gate `pg`, with about 8 pF of mirror gates and the 0.94 pF compensation, slewing under the kick current, and then the output filter. The kick current was raised from about 2 to about 3 uA (source rppd l=385u) and the filter capacitor was halved to 0.25 pF. The worst settle time is now 8.4 us (slow, 1.6 V, 105 C), and the lv drains of the input pair peak at 1.28 V to vss (slow, 3.6 V, -40 C).

The cascoded mirror put about 50 pF on `pg` (gates and an 8.4 pF compensation capacitor), and the kick current was raised to about 4 uA (source rppd l=300u). A 6 uA kick settled faster but overshot more at 3.6 V and -40 C, and a 3 uA kick left vref 10 mV low 29 us after enable at 1.6 V and 105 C (see the note on the bandgap's mirror cascodes).
