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
corners), so a line lets go at the lv input's own threshold. The pull-down of vcore_ok is
driven from the VIN side, so it is low at any VCORE below the trip, and the clamp diode was
replaced by a bleed of about 1/16 of the reference current to ground that holds the sense
drain below the cascode bias while VOUT is low.

A first cut of the shifter (a 0.5/2 um input under a 0.3/60 um pull-up from VIN) put the
release below the falling trip with at least 0.14 V to spare, but an independent review of the
changed blocks found three faults in it. The release followed VIN and fell to 0.10 V at ff,
105 C, 1.6 V, so a low CLAMP line offset to 0.15 V for 500 ns clamped the pass gate while
regulating. The order held only on slow ramps. With VCORE stepped from 0.9 V to 0 in 1 ns the
lines read low 26 to 192 ns after the edge and vcore_ok_h fell 451 to 1129 ns after it, and
a 1 us linear fall reversed the order at every corner. And the shifters were gated by EN, so an
EN pulse in bypass closed the divider across the forced VCORE (39 to 63 uA).

The shifter now has a weak 0.15/16 um input under a load of 0.3 of the detector's unit,
mirrored from a bias leg of the detector's own (`shift_bias`), with its own hold capacitor so
that four drains swinging at once do not kick the reference. The release no longer moves with
VIN and lies at 0.25 to 0.40 V. The load charges an 8 by 8 um cap_cmim on the drain, so at
3.3 V a line lets go 3.0 to 4.8 us after VCORE collapses from 0.9 V to 0 in 1 ns, 2.9 to 7.0
times as late as the detector clears vcore_ok (model records, every corner and temperature). Asserting a line stays fast, because the input
discharges the capacitor. The shifters have no EN input: ampen, clampon and aton are gated
by EN inside en_logic, and the divider stays open through an EN pulse in bypass.

The weak input first lifted its own drain to about 9 V when a line rose in 1 ns. The
long channel's charge is drawn from that small node, and with its 10 ns line edges the bypass bench
reported 6.1 V across the lv device at the slow corner. A 5 by 5 um cap_cmim on the node now
holds it below 1.2 V at every corner (1 ns edges through 1 kohm), and `bypass_stress` reads
1.32 V.

A dip of VCORE shorter than the detector's response (about 0.5 to 1.1 us) is filtered by both
sides, so the macro stays armed through it.

Runs of the detector alone stopped on timestep failures at the falling trip ("trouble
with node bias_n"), at 3.6 V at the slow corner and in 4 of 30 mismatch samples at fast,
-40 C. Smaller step limits, a hold capacitor on bias_n and slower inverters each moved the
failures to other samples without removing them. The cause was the hysteresis source, a
1/30 um PMOS whose drain sat at VIN while its switch was off. When the switch closed, the
charge of that large drain was dumped into sense and its gate-drain capacitance kicked the
mirror's gate, so the whole reference jumped within a nanosecond. The switch now sits on the
VIN side and the source is 0.3/8 um, about 0.15 of a unit as before. Over the same 30 samples
(84 decks) and over every corner, temperature end and supply end, at step limits of 200 and
400 ns, no run failed, and the trips moved by less than 20 mV. The bleed is 0.15/10 um.

## Figures

The model bench's detector deck (detector and one shifter, schematic, at 3.3 V) gives falling
trips of 0.433 to 0.646 V and, with VCORE falling at 13 mV/us, releases of 0.162 to 0.311 V.
The margin at 1.6 and 3.6 V is at least 0.229 V at every corner and temperature (the model
records). Over 30 mismatch samples at fast, -40 C, the margin had a mean of 0.232 V and a
sigma of 13 mV, so mean - 3 sigma is 0.193 V, and after a collapse in 1 ns each line let go
at least 2.29 times as late as vcore_ok fell (`signoff sim` of the model bench with 30
samples, 2026-12-25).

The `bypass_release` deck starts in bypass from its own operating-point hints (the tester at
1.30 V, the lines asserted, the arming latch set) and opens the tester at 30 us, so a run
takes about 30 s. A first cut that solved the bypass point from the regulating hints took
36 s on one sample's operating point alone and 376 s on that sample in all.

