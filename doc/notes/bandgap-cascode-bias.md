# Bandgap cascode gate bias

The first cascode gate `vc` was three hv diodes to ground. At tt, 3.3 V, -40 C it sat at 2.35 V, the lv drains of the input pair sat at 1.39 V, and a start-up transient took them to 1.55 V. At the fast corner, 105 C, the same stack would have left the lv pair without drain voltage, because the hv and lv thresholds move by different amounts.

The gate is now built above the pair's own tail, so the lv drains follow the tail at a fixed step (about 0.2 to 0.4 V). The stack is fed by a quarter mirror unit and is tied to vss by xvc_off while en is low.
