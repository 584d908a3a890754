# Bandgap mismatch and spread

All figures come from the schematic, testbench `bg_alone` (the start-up, bandgap and bias reference alone, enabled at 1 us, vref loaded by 1 pF and 10 Gohm), with the bandgap of whole w=32u l=32u mirror units under hv cascodes and an npn pair of 24 and 168 units. The runs used `signoff sim signoff/bantel.toml bg_alone --corner CORNER --samples 30` with the default seeds 1 to 30, at each corner's own supply and temperature, on 2026-12-25.

## Samples

| Run | Samples | Mean (V) | Sigma (mV) | Min (V) | Max (V) | 3 sigma, share of vref | Slowest settling (us) |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 30 | 1.0080 | 3.63 | 0.9988 | 1.0152 | 1.1 % | 13.4 |
| slow, 1.6 V, -40 C | 30 | 1.0097 | 3.29 | 1.0020 | 1.0168 | 1.0 % | 18.8 |
| fast, 3.6 V, 105 C | 30 | 1.0034 | 4.13 | 0.9929 | 1.0112 | 1.2 % | 19.7 |

Every sample started and settled. Because the regulator's output is vref times a fixed ratio, a share of vref is the same share of the 1.2 V output, so the reference alone takes about 14 mV of the output's 3 sigma at fast.

## Earlier circuit

The same testbench on the bandgap before its ratios were built from whole units (mirror unit w=12u l=24u, branch A's mirror of 192u/12u, an npn pair of 12 and 96 units, half-size output mirrors in the loop amplifier) gave a sigma of 8.25 mV at tt, 7.32 mV at slow and 8.93 mV at fast. Separate runs there with only the HBT or only the MOS mismatch sections (12 seeds at tt) gave 3.46 mV for the npn pair and 5.20 mV for the MOS devices. The design note on bandgap mismatch gives the share of each term in the present circuit.
