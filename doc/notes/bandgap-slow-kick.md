# Bandgap start-up at 1.6 V

At slow, 1.6 V, -40 C the kick took 4 to 5 us to act, and vref settled 10 to 11 us after enable. The start-up's pull-up (hv PMOS w=0.3u l=150u) is sized for about 0.2 uA at 3.3 V, so it gives only about 30 nA at 1.6 V, and the kick node charged slowly to its diode clamp. The rising enable also coupled the node negative through the pull-up's gate when that device sat at the top of the stack.

The gating switch now sits between vin and the long pull-up, whose own gate stays at ground. A 0.38 pF cap_cmim from en to kick lifts the kick node on the enable edge, and the pull-down that holds kick low while disabled was made weak (l=10u) so that it does not drain the boost during the edge. Settle time at slow, 1.6 V, -40 C is now 9.2 us (bg_alone).

Note that this still leaves little margin to 10 us. The falling enable edge pushes kick below ground through the same capacitor, and that case has not been simulated yet.
