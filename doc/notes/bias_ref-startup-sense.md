# Bias reference start-up release

In the first cut the bias reference drew 14.5 uA at tt, 3.3 V, against a target of 6 uA. The start-up's pull-up (hv PMOS w=0.3u l=40u) gave about 0.75 uA, while the sense device that should pull the start-up node low once the reference runs (hv NMOS w=2u l=2u on the `ng` line) could sink only about 0.24 uA. The start-up node stayed at 0.69 V, so the kick device stayed partly on and added current.

The pull-up is now l=150u (about 0.2 uA at 3.3 V) and the sense device is w=20u l=2u in two fingers, which can sink about ten times that. The start-up node now sits near 4 mV once the reference runs, and the block draws 6.3 uA at tt, 3.3 V, 27 C (bg_alone).
