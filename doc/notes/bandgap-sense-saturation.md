# Bandgap start-up sense: a saturated npn stalled the simulator

## What was seen

Whole-regulator transients at -40 C stopped with "Timestep too small ... xdut.xbg.xq1_1"
after the bandgap had settled, and the whole-chip operating point failed at slow, 1.6 V,
-40 C, in the psrr and ac_loop benches. A rerun of the start-up bench at tt, 1.6 V, -40 C that
saved the bandgap's nodes showed the sense collector at 7 mV with its base (na) at 0.73 V.

## Cause

The two sense npn units, once Q1 conducted, sank far more than the start-up's 0.2 uA pull-up
on `kick`, so their collectors fell through the cascode to ground and the units sat in hard
saturation, with the base-collector junction forward by 0.72 V. That state is stiff for the
VBIC model at -40 C, and a saturated sense unit also draws base current from na, which the
reference sees as an error.

## Fix

One sense unit now feeds a PMOS diode to VIN through its cascode, so its collector stays near
vc less a threshold and it never saturates. A 1:1 PMOS copy feeds an NMOS diode, and an NMOS
eight times that diode takes `kick` down. Eight, because the start-up's long pull-up grows to
a few uA at 3.6 V: with a 1:1 pull-down `kick` stayed at 0.58 V at slow, 3.6 V, -40 C, the
kick device leaked a VIN-dependent current into the mirror, and PSRR at 1 kHz fell to 13 dB
(psrr bench, rerun of that one corner). The sense branch's three nodes are pinned while
disabled, since with no current at -40 C they had almost no conductance and the EN-low
operating point failed at slow, 3.6 V, -40 C.

After the change, `signoff sim signoff/bantel.toml startup --corner slow` ran all 24 cases to
the end and met every row (schematic), where 6 had failed before the pins were added.
