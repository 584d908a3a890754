# Bandgap amplifier tail at disable

The startup bench at tt, 3.6 V, -40 C reported 1.52 V from source to body of the lv input device `xdut.xbg.xm1`, above the specification's 1.5 V. A scratch transient of the reference blocks (fast, 3.6 V, -40 C, 2 ns enable edges) showed the pair's common source `tail` rising to 1.45 V for about 1 ns while the disable switches pulled `vc`, `nbias` and the pair's drains to ground. With no tail current and both input devices cut off, the node was left floating and was lifted by the switching edges.

A 0.2 pF cap_cmim (`xctail`) from `tail` to vss now holds it. Being a common-mode node of the pair, it does not load the loop, and the bg_loop margin stayed at 56.9 deg (slow, 1.6 V, -40 C). The tail now peaks at 0.73 V in the same run.
