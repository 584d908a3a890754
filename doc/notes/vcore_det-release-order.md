# vcore_det and level_shifter: release order on a VCORE collapse

## What was seen

With the tester opened in bypass and the lines held by a stuck controller, VCORE falls at
about 0.1 V/us into 10 uA and 100 pF. The level shifters then let go of the lines at a higher
VCORE than the one at which the detector cleared vcore_ok (0.626 against 0.564 V at tt, 27 C,
from the model bench's block figures), so the macro restarted before VCORE reached the trip.
In 10 of 25 mismatch samples of `bypass_release` at slow, -40 C, 3.6 V, vcore_ok never went
low, so a controller reset from vcore_ok would have kept BYPASS. A VCORE sweep of the
detector and one shifter alone (ss to ff, -40 to 105 C, VIN 1.6 and 3.6 V) gave releases of
0.40 to 0.74 V against falling trips of 0.51 to 0.67 V, with the order reversed at the slow
corner and cold.

The same sweep showed a second fault. Below about 0.28 V of VCORE the old detector reported
ok again, because the diode that held the sense drain near VOUT sank more than the pull-up
delivered once VOUT was near ground, and it drew 10 to 38 nA from VOUT.

## Cause

The shifters' input cascode had its gate on VCORE, so a held line was released near the hv
threshold plus the lv threshold, both of which rise at the slow corner and cold. The detector's
trip is set by its own long sense device, diode and rppd, and moves far less. The core-level
driver of vcore_ok was a NAND output fed from VOUT, which has no gate drive left below its own
threshold.

## Fix

The shifters' cascode gate now sits on the detector's cascode bias (0.87 to 1.47 V over
corners), so a line lets go at the lv input's own threshold. The input is a long device
(0.5/2 um) under a weak hv pull-up (0.3/60 um), which puts the release at 0.10 to 0.48 V. The
pull-down of vcore_ok is driven from the VIN side, so it is low at any VCORE below the trip,
and the clamp diode was replaced by a bleed of about 1/16 of the reference current to ground
that holds the sense drain below the cascode bias while VOUT is low.

Runs of the detector alone then stopped on timestep failures at the falling trip ("trouble
with node bias_n"), at 3.6 V at the slow corner and in 4 of 30 mismatch samples at fast,
-40 C. Smaller step limits, a hold capacitor on bias_n and slower inverters each moved the
failures to other samples without removing them. The cause was the hysteresis source, a
1/30 um PMOS whose drain sat at VIN while its switch was off. When the switch closed, the
charge of that large drain was dumped into sense and its gate-drain capacitance kicked the
mirror's gate, so the whole reference jumped within a nanosecond. The switch now sits on the
VIN side and the source is 0.3/8 um, about 0.15 of a unit as before. Over the same 30 samples
(84 decks) and over every corner, temperature end and supply end, at step limits of 200 and
400 ns, no run failed, and the trips moved by less than 20 mV. The bleed is 0.15/10 um.

A first shifter input of 2/0.5 um under a 0.3/100 um pull-up released at only 5 mV at ff,
105 C, 1.6 V, so the input's leakage alone nearly held a low line high. The long input and the
stronger pull-up leave at least 0.10 V of margin there.

The sweep of the schematic (detector and one shifter, VCORE ramped 0 to 1.3 V and back over
200 us) gives falling trips of 0.45 to 0.67 V and releases of 0.10 to 0.42 V. The lowest
margin is 0.14 V at ff, -40 C, 3.6 V, and vcore_ok stays low below the trip at every corner.
Over 30 mismatch samples of the model bench at fast, -40 C (the lowest margin), the margin
at 1.6 and 3.6 V had a mean of 0.128 V and a sigma of 14 mV, so mean - 3 sigma is 0.085 V,
and the smallest sample was 0.103 V (`signoff sim` of the model bench, 2026-12-25). The model bench prints
the same margin as `release_margin_v` at every corner and temperature (the model records),
and the `bypass_release_reset` row holds the lowest vcore_ok after a release at slow, -40 C,
3.6 V over 30 mismatch samples.

The `bypass_release` deck starts in bypass from its own operating-point hints (the tester at
1.30 V, the lines asserted, the arming latch set) and opens the tester at 30 us, so a run
takes about 30 s. A first cut that solved the bypass point from the regulating hints took
36 s on one sample's operating point alone and 376 s on that sample in all; the 31 runs of
the row at slow, -40 C, 3.6 V took 921 s beside each other on 8 cores with the bypass hints.

