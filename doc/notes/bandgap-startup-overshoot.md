# Bandgap start-up overshoot

The kick device first pulled `pg` straight to ground with a current set only by the start-up's diode voltage. At slow, 3.6 V, -40 C (bg_alone scratch run) the mirror current overshot several times after enable, node B reached 1.4 V and the lv drain of xM2 reached 1.83 V, over the 1.5 V rating.

Two things caused it. The kick current grew with the supply, and the cascode gate `vc` was first made by a resistor above the tail, so it rose in proportion to the overshooting current.

The kick device now has a 300 kOhm rppd in its source and its gate sits at three diode drops, so its current is about 2 uA at every corner. The cascode gate is now one hv diode and one lv diode above the tail, which track the current only logarithmically. The worst lv drain seen in a start-up is now 1.42 V (slow, 3.6 V, -40 C), and node B peaks at 1.10 V.

Note that the margin to 1.5 V is small. A faster loop amplifier or a softer kick would widen it.
