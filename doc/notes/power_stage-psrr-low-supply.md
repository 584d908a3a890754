# Supply rejection at 1.6 V and 105 C

## Seen

With the real reference and bias, the `psrr` testbench gives a 1 kHz rejection of 39.3 dB at tt, 1.6 V, 105 C, 38.9 dB at slow and 39.5 dB at fast, against the specification's 40 dB. At 3.6 V every corner gives 47.6 to 50.4 dB. The load capacitance (0 or 100 pF) changes the figure by less than 0.01 dB.

## Cause

The reference is the limit. In the same run at tt, 1.6 V, 105 C, the ripple on `vref` is 41.5 dB below the ripple on VIN at 1 kHz. The divider multiplies it by 1.19 at the output, so the reference alone allows at most 40.0 dB. The loop's own share (the gate follows VIN to within 0.07 dB through the PMOS mirror load, as intended) costs the remaining 0.7 dB.

## Fix attempts

A low-pass filter between the reference and the amplifier's input was considered and not taken. To gain even 3 dB at 1 kHz the corner must sit near 1 kHz, which needs about 16 Mohm with 10 pF. In rppd that is tens of millimetres of resistor, and the 160 us time constant would also break the 50 us start-up of the specification. The row stays unmet in this block, and its best figure is 39.5 dB (fast, 1.6 V, 105 C). The reference's own rejection at low supply and high temperature has to rise by about 2 dB to meet it.

## Attempt: wider bandgap mirror

Seen next: after the start-up sense changed, the psrr bench at slow, 1.6 V, -40 C printed
31.5 dB with 0 pF and 38.9 dB with 100 pF. A rerun of that corner (0 pF) that also printed
the ripple on the reference gave 33.3 dB on `vref`, so the reference was again the limit,
now at the cold end. Its output branch holds vraw at 1.0 V with 0.6 V left from VIN, and the
12u/24u mirror unit needed about 1.18 V of gate drive there, which left that branch at the
edge of saturation.

The mirror unit is now 48u/24u (four times the width, the same length, four times the area,
so its matching also improves). The same rerun then gave 40.9 dB on `vref` and 38.6 dB at the
output, still 1.4 dB short, in a rerun whose operating point came from the transient
fallback. The full sign-off run of 2026-12-24 with the whole change (schematic) printed 35.2 dB
(0 pF) and 37.3 dB (100 pF) at slow, 1.6 V, -40 C, 40.2 and 41.7 dB at fast, 1.6 V, -40 C, and
at least 43.3 dB at every other corner. At that corner the figure moves by several dB with
small differences in the operating point, a sign that the output branch is still near the edge
of saturation. The row stays pending with 35.2 dB as its best figure at its worst corner; this
is the first recorded attempt.

## Attempt: cascoded mirror from whole units

The bandgap's mirror is now whole units of w=32u l=32u, each branch under an hv PMOS cascode biased for about two saturation voltages across the unit (see the note on the bandgap's mirror cascodes). The output branch keeps 0.32 V across its cascode at slow, 1.6 V, -40 C, where it had been at the edge of saturation.

## Measurement from a settled state

The psrr bench could not reach an operating point by Newton at slow, 1.6 V, -40 C, with gmin or source stepping, and its transient fallback gave a snapshot that was not settled: the two figures of 35.2 dB (0 pF) and 37.3 dB (100 pF) came from such snapshots, and with the new mirror the same fallback printed 38.8 and 35.9 dB after 26 minutes. A 30-node set of hints let Newton converge at that one point, but it failed again when any hint moved, so hints were not kept.

The bench now starts the regulator from a 10 us supply ramp and measures the rejection in the transient. Once VOUT and vref have moved by less than 0.1 mV over the 18 us before the tones, VIN carries 20 mV at 100 kHz for 5 periods and then at 1 kHz for one period, and each figure is read from the tone's own bin of the sampled waveforms. A run that has not settled, or that leaves the regulating window, prints no figure. At slow, 1.6 V, -40 C, 0 pF, the transient gives 51.19 dB at 1 kHz and 17.98 dB at 100 kHz, against 51.24 and 17.92 dB from an ac analysis around a Newton point reached with the full set of hints.

## Result

`signoff sim signoff/bantel.toml psrr --corner tt,slow,fast` (schematic, every supply and temperature end, 0 and 100 pF) gives at least 48.5 dB at 1 kHz (slow, 1.6 V, 105 C), and 0 and 100 pF now agree within 0.01 dB. The reference alone is rejected by at least 53.3 dB at 1 kHz (fast, 3.6 V, 105 C). The row is met. At 100 kHz the output gives 18.0 to 22.0 dB, still short of the stretch row's 26 dB, while the reference is at least 29.7 dB there, so the loop sets that figure.
