# Bandgap start-up sense stress

The two sense npn units that pull `kick` low once Q1 conducts had their collectors on `kick` itself. While the bandgap was starting, `kick` sat at the start-up clamp of three hv diodes, about 2.65 V at VIN of 3.6 V, with the sense bases still near ground. The whole-regulator startup bench (signoff sim, tt, every supply and temperature end) reported 2.65 to 2.8 V from collector to emitter of `xdut.xbg.xsense1`, against a rating of 1.6 V and the specification's 1.5 V.

The sense collectors now sit on their own node `sense`, and an hv NMOS cascode (`xsense_cascode`, gate on the cascode bias `vc`) joins it to `kick`. While the mirror is off, `vc` is at ground and the cascode is off, so the kick stays free to start the core. Once the mirror runs, `vc` rises and the sense units pull `kick` down through the cascode. The `sense` node cannot rise above `vc` less an hv threshold.

In the reference blocks alone with 2 ns enable edges (scratch transient, all three corners at 1.6 and 3.6 V, -40 and 105 C), the largest collector-emitter voltage of a sense unit is now 0.71 V (fast, 1.6 V, -40 C) and the largest collector-base voltage 0.79 V (slow, 3.6 V, -40 C). The startup bench at tt no longer names a sense unit as its worst junction.
