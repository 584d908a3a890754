# Bandgap mismatch

## Seen

The whole regulator's 3-sigma rows gave 1.156 V (fast, 105 C) and 1.240 V (slow, 105 C) in the full sign-off run of 2026-12-24, 4 mV and 8 mV inside the specification's limits, where 12 mV is wanted before layout. The bandgap alone (`signoff sim signoff/bantel.toml bg_alone --corner tt --samples 30`, schematic) then gave a vref sigma of 5.9 mV at tt. A sensitivity run of the same circuit (an operating point of the start-up and bandgap, each MOS in turn given 1 mV of threshold shift, weighted by the kit's Avt over the square root of its area) put the MOS share at 4.4 mV at tt. Half of it came from the loop amplifier's half-size output mirrors (xsource and xmirror2, 2.0 mV each) and their loads (1.4 mV each), 1.4 mV from the branch B mirror unit and 1.4 mV from each input device.

## Cause

Each millivolt at the loop amplifier's input moves vref by about 5 mV (R3/R1 plus R3/R2), so the amplifier's mirrors, referred to its weak-inversion input pair, dominated. The branch A mirror (192u/12u beside a unit of 48u/24u) set the 8:1 ratio on two channel lengths, which added a supply-dependent error as well: vref moved by about 3 mV/V. The npn pair (12 and 96 units) alone gave 3.5 mV.

## Fix

- Every mirror ratio is whole units of w=32u l=32u (1.4 uA, W/L of 1 for a lower gm/Id than the old unit), eight in branch A, one in B, four in the output, each branch under its own hv PMOS cascode (see the note on the bandgap's mirror cascodes).
- The amplifier's output mirrors are full copies of its loads, and loads and copies are w=48u l=12u in four fingers. The sink pair is w=16u l=16u. The amplifier's cascodes are w=20u l=2u.
- The npn pair is 24 and 168 units (density ratio 56, R1 retuned to 731 squares, w=2u l=1462u). The npn term follows 0.1 Ut G sqrt((1 + R2 term)^2/N1 + 1/N2), so the count on the Q1 side matters most.
- R1 and R3 are 2 um wide, which halves their share of the ratio error.

A first cut also put 0.1 V of rppd degeneration under the amplifier's loads. It cut their share by three, but the bandgap then latched at 1.6 V (see the note on the amplifier latch) and was taken out.

The input pair stays at w=80u l=10u. A pair of w=120u l=15u would cut its share by a third, but it took the loop margin to 43 deg at fast, 1.6 V, -40 C (bg_loop through a scratch header), because its gate capacitance sits on the high-impedance node nb.

## Result

The 30 samples of bg_alone (schematic, rerun on 2026-12-25 with the whole change) give a sigma of 3.63 mV at tt, 3.29 mV at slow and 4.13 mV at fast, against 8.25, 7.32 and 8.93 mV before. At fast the npn pair gives 3.3 mV, the MOS 2.1 mV and the rppd resistors 0.6 mV (operating-point runs with one mismatch section each, made before this rerun). The loop amplifier's share is about 1.6 mV in vref, 0.3 mV at its input, so the amplifier's 3-sigma offset is now about 0.9 mV. The full record is in the bandgap sample record.

The 84 extra npn units cost about 0.17 ms of every whole-regulator Newton iteration (about 8 %).
