# Line step slew

The `line_step` testbench starts the regulator at VIN = 1.6 V with 100 pF on VOUT, steps VIN through 0.5 ohm to 3.6 V at 40 us and back to 1.6 V at 60 us, and prints the highest and lowest VOUT from the first edge on, but only if VOUT is back within 1.152 to 1.248 V over the last 5 us. The edge time is the parameter `tedge` (default 5.6 us, the fastest slew of the power-up row). The project's `line_step_peak` row holds `vout_peak_v` to 1.32 V. A dip of at least 1.05 V is asked of the same runs here.

All figures come from the schematic, `signoff sim` of `line_step`. The 5.6 us table and the 1 us table are from the present design (release assist, pass current floor with its bleed, 5 kohm in series with the Miller capacitor, 10 pF at the output), the 5.6 us one from the full sign-off run of 2026-12-25. The attempts and the 4.5 us edges were run on the earlier design with 5 pF at the output; the 5 us edge was run on both.

## 2 V in 5.6 us

| Corner | Load | Temperature | Peak (V) | Dip (V) |
|---|---|---|---|---|
| tt | 10 uA | -40 C | 1.2513 | 1.0930 |
| tt | 10 uA | 105 C | 1.2660 | 1.1005 |
| tt | 1 mA | -40 C | 1.2418 | 1.1206 |
| tt | 1 mA | 105 C | 1.2466 | 1.1169 |
| slow | 10 uA | -40 C | 1.2614 | 1.0571 |
| slow | 10 uA | 105 C | 1.2782 | 1.0872 |
| slow | 1 mA | -40 C | 1.2648 | 1.1113 |
| slow | 1 mA | 105 C | 1.2563 | 1.1119 |
| fast | 10 uA | -40 C | 1.2528 | 1.1133 |
| fast | 10 uA | 105 C | 1.2559 | 1.1129 |
| fast | 1 mA | -40 C | 1.2362 | 1.1300 |
| fast | 1 mA | 105 C | 1.2399 | 1.1238 |

Before the release assist the same testbench at slow, 1 mA, 105 C gave 1.3182 V and 1.0834 V.

## 2 V in 1 us

| Corner | Load | Temperature | Peak (V) | Dip (V) |
|---|---|---|---|---|
| tt | 10 uA | -40 C | 1.3368 | 0.5428 |
| tt | 10 uA | 105 C | 1.3625 | 0.7350 |
| tt | 1 mA | -40 C | 1.3715 | 0.0020 |
| tt | 1 mA | 105 C | 1.3688 | 0.0895 |
| slow | 10 uA | -40 C | 1.3585 | 0.5339 |
| slow | 10 uA | 105 C | 1.4023 | 0.7228 |
| slow | 1 mA | -40 C | 1.4060 | -0.0006 |
| slow | 1 mA | 105 C | 1.4043 | 0.0271 |
| fast | 10 uA | -40 C | 1.3208 | 0.5404 |
| fast | 10 uA | 105 C | 1.3352 | 0.7461 |
| fast | 1 mA | -40 C | 1.3442 | 0.0435 |
| fast | 1 mA | 105 C | 1.3388 | 0.2535 |

These are `signoff sim signoff/bantel.toml line_step --corner tt,slow,fast --at tedge=1u`. Every run recovered by the end. With 5 pF at the output the same runs peaked at 1.3686 V at slow, 1 mA, -40 C and 1.3603 V at slow, 10 uA, 105 C, so the design changes since then (10 pF at the output in place of 5 pF, the floor's bleed and its hold on the assist) raised the 1 us peak by up to 42 mV. Which of them did so was not run separately.

The rising edge is held near the limit by the release assist. On the falling edge the gate cannot follow VIN at 2 V/us: the Miller capacitor ties it to VOUT, the pass device turns off, and 1 mA discharges 100 pF at 10 V/us before the amplifier has moved the gate. Every run recovered by the end.

Attempts at 1 us, slow, 1 mA, -40 C:

| Change | Peak (V) | Dip (V) |
|---|---|---|
| none | 1.3686 | 0.0000 |
| 6 pF cap_cmim from VIN to the gate | 1.4169 | 0.0008 |
| 12 pF cap_cmim from VIN to the gate | 1.4362 | 0.0043 |

A capacitor from VIN to the gate shares the gate's swing between VIN and VOUT, so at this size it lifts the gate with VIN on the rising edge and raises the peak, and it is far too small to carry the gate down with VIN on the falling edge; for the gate to follow within 50 mV it would have to be some 40 times the Miller capacitor. It was not kept.

A second assist that pulls the gate down when fb falls below ref (the mirror image of the release assist) raised the dip at slow, 10 uA, -40 C from 1.0625 to 1.0786 V with 5.6 us edges and from 0.889 to 1.076 V with 4.5 us edges, but the peak rose to 1.3515 and 1.3923 V, above the row's 1.32 V, and at 1 us and 1 mA the run took more than 11 minutes of CPU without ending. It was not kept.

## Highest slew held

The light load in the cold is the limit, on the falling edge:

| Edge | Slew | Design | Worst peak (V) | Worst dip (V) | Where |
|---|---|---|---|---|---|
| 5.6 us | 0.36 V/us | present | 1.2782 | 1.0571 | peak at slow, 10 uA, 105 C; dip at slow, 10 uA, -40 C |
| 5 us | 0.40 V/us | present | 1.2651 | 1.0017 | slow, 10 uA, -40 C |
| 5 us | 0.40 V/us | 5 pF at the output | 1.2729 | 1.0056 | slow, 10 uA, -40 C |
| 4.5 us | 0.44 V/us | 5 pF at the output | 1.2782 | 0.8891 | slow, 10 uA, -40 C |

The 5 us edges were run at slow, 10 uA and -40 C only, the corner with the lowest dip at 5.6 us; the 4.5 us edges were run at the slow corner only, and not again on the present design. The design holds a VIN slew of 0.36 V/us (2 V in 5.6 us) at every corner, load and temperature end, with a peak of at most 1.32 V and a dip of at least 1.05 V, and does not hold 0.40 V/us.
