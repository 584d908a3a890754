# Bandgap mismatch and spread

This record was made before the bandgap's output branch became four mirror units into a quarter of R3, and before its start-up sense changed to one unsaturated unit; it has not been rerun since. The whole regulator's 30-sample rows (`vout_low_3sigma`, `vout_high_3sigma`) cover the current circuit.

All figures come from the schematic, bench bg_alone (the start-up, bandgap and bias reference alone, enabled at 1 us, vref loaded by 1 pF and 10 GOhm). The sample runs used `signoff sim signoff/bantel.toml bg_alone --corner CORNER --samples 30` with the default seeds 1 to 30, at each corner's own supply and temperature.

## Samples

| Run | Samples | Mean (V) | Sigma (mV) | Min (V) | Max (V) | 3 sigma, share of vref |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 30 | 1.0062 | 8.25 | 0.9859 | 1.0272 | 2.5 % |
| slow, 1.6 V, -40 C | 30 | 1.0039 | 7.32 | 0.9858 | 1.0220 | 2.2 % |
| fast, 3.6 V, 105 C | 30 | 1.0021 | 8.93 | 0.9804 | 1.0253 | 2.7 % |

Because the regulator's output is vref times a fixed ratio, a share of vref is the same share of the 1.2 V output.

## Terms

The two random terms were separated at tt, 3.3 V, 27 C by running the same deck in plain ngspice with seeds 1 to 12, once with only the HBT mismatch section loaded and once with only the MOS mismatch sections.

| Term | Samples | Sigma (mV) | 3 sigma, share of 1.2 V | Budget |
|---|---|---|---|---|
| npn pair, 12 and 96 units | 12 | 3.46 | 1.0 % | 0.8 % |
| amplifier offset and mirror | 12 | 5.20 | 1.6 % | 0.6 % |

Both terms miss their budgets, and the sample total of 2.5 % at tt is more than twice the 1.1 % that the accuracy budget allows for all random terms. The npn term is close to the computed 3.7 mV for this pair. The MOS term is about twice the computed value, which points to the loop amplifier's output mirrors (halved for phase margin) and the unit mirror (w=12u l=24u) between the output branch and branch B. Larger mirror units, source degeneration in the mirror and more npn units are the next steps.

## Process and temperature

Nominal vref at tt, 3.3 V, 27 C is 1.0083 V. Runs used `--at temp=-40,27,105` at each corner.

| Corner | -40 C (V) | 27 C (V) | 105 C (V) |
|---|---|---|---|
| tt, 3.3 V | 1.0075 | 1.0083 | 1.0072 |
| slow, 1.6 V | 1.0057 | 1.0071 | 1.0071 |
| fast, 3.6 V | 1.0060 | 1.0062 | 1.0045 |

The spread over process and temperature is 3.8 mV (0.38 %), inside the 1.2 % budget. The supply moves vref by about 3 mV/V, so the crossings spread further.

| Crossing | -40 C (V) | 105 C (V) |
|---|---|---|
| slow, 3.6 V | 1.0118 | 1.0142 |
| fast, 1.6 V | 1.0002 | 0.9975 |

Over all nine corner points and the four crossings, vref lies between 0.9975 and 1.0142 V (1.7 %).
