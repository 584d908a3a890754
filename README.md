# Bantel

Bantel is a capacitorless low-dropout regulator on IHP SG13G2 for the 1.2 V core domain of a microcontroller. It regulates VCORE from a 1.6 to 3.6 V supply at loads of 10 uA to 5 mA, with 0 to 100 pF of on-die decoupling and no pin for an external capacitor. A test mode lets the production tester force VCORE itself (bypass) and read the reference on ATEST.

A current-mode bandgap on an npn13G2 pair sets a reference of about 1.0 V. A single-stage NMOS-input error amplifier on sg13_hv devices drives the gate of an sg13_hv PMOS pass device, and an rsil divider returns 1.0/1.2 of VOUT to the amplifier. A cap_cmim Miller capacitor from VOUT to the pass gate makes the gate node dominant, so the loop is stable with or without the 100 pF. The amplifier's tail current follows the load through a small replica of the pass device, which keeps the loop slow at light load and fast at heavy load.

## Block diagram

```
          EN                                          AMP_OFF CLAMP DIV_OPEN REF_OBS (core level)
           |                                                 |   level_shifter x5 (with vcore_ok)
           v                                                 v
      +----------+  bgen, ampen, clampon, divon, aton (and complements)
      | en_logic |<---- bias_ok, vcore_ok ----------------------------------------+
      +----------+                                                               |
           |                                                                     |
 +------------+ kick +---------+  vref   +-------------------- ldo_core ------------------+
 | bg_startup |------| bandgap |----+--->| ref  +-----------+ gate +-------------------+  |
 +------------+      +---------+    |    |      | error_amp |----->| power_stage       |  |--> VOUT
                                    |    | fb ->|           |<-----| pass PMOS, replica|  |
 +------------+ ibias, bias_ok      |    |      +-----------+ irep | Cc, rsil divider, |  |
 |  bias_ref  |----------------------->--+                         | divider and clamp |  |
 +------------+                     |    +------------------------------------------------+
                                    +-- tgate (aton) --> ATEST      vcore_det --> vcore_ok
```

## Results

RESULTS_TABLE

## Using it

The sign-off tool `signoff` must be on the path, with ngspice 45 and the SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it runs |
|---|---|
| `make sim` | the whole regulator at typical: start-up from enable, with the output, settling time and peak printed |
| `make test` | the unit tests, then `signoff run signoff/bantel.toml` over every corner, then prints `signoff/pending` (this is what `.ci/run` calls) |

## Blocks

| Block | File | Function |
|---|---|---|
| bandgap | `spice/bandgap.spice` | Banba-form current-mode reference, vref about 1.0 V |
| bg_startup | `spice/bg_startup.spice` | pulls the bandgap out of its zero-current state |
| bias_ref | `spice/bias_ref.spice` | constant-current bias for the error amplifier, with `bias_ok` |
| error_amp | `spice/error_amp.spice` | NMOS-input single stage with adaptive tail |
| power_stage | `spice/power_stage.spice` | pass device and replica, Miller capacitor, rsil divider, divider and clamp switches |
| vcore_det | `spice/vcore_det.spice` | VCORE detector for `vcore_ok` |
| level_shifter | `spice/level_shifter.spice` | core-level test lines to VIN level |
| en_logic | `spice/en_logic.spice` | EN input and the gating of the switches |
| tgate | `spice/tgate.spice` | ATEST switch |
| ldo_core | `spice/ldo_core.spice` | error amplifier and power stage |
| bantel | `spice/bantel.spice` | the whole macro |

The benches are plain ngspice decks in `benches/`. `tools/stress_probes.py` writes the junction-stress probes of every lv MOS and npn13G2 below the top cell into `build/stress/bantel.inc`, which the start-up, power-up and bypass benches include. Design notes are in `doc/notes`, one-off records in `doc/runs`, and the review of the plan in `doc/design_review.rst`.
