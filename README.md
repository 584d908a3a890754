# Bantel

Bantel is a capacitorless low-dropout regulator on IHP SG13G2 for the 1.2 V core domain of a microcontroller. It regulates VCORE from a 1.6 to 3.6 V supply at loads of 10 uA to 5 mA, with 0 to 100 pF of on-die decoupling and no pin for an external capacitor. A test mode lets the production tester force VCORE itself (bypass) and read the reference on ATEST.

A current-mode bandgap on an npn13G2 pair sets a reference of about 1.0 V. A single-stage NMOS-input error amplifier on sg13_hv devices drives the gate of an sg13_hv PMOS pass device, and an rsil divider returns 1.0/1.2 of VOUT to the amplifier. A cap_cmim Miller capacitor from VOUT to the pass gate makes the gate node dominant, so the loop is stable with or without the 100 pF. A 5 kohm rppd resistor in series with it adds a zero near 2.3 MHz, and a 2 pF cap_cmim across the resistor ends that zero's lift above about 16 MHz, so no load capacitance from 0 to 100 pF makes the loop cross 0 dB a second time. The amplifier's tail current follows the load through a small replica of the pass device, which keeps the loop slow at light load and fast at heavy load.

## Block diagram

```
          EN                                          AMP_OFF CLAMP DIV_OPEN REF_OBS (core level)
           |                                                 |   level_shifter x4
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

Figures from `signoff run signoff/bantel.toml` in the clean-clone CI run of 2026-12-26 on commit 25a50b5 (8-core machine, with the project's `../shared` beside the clone, 31.6 minutes for the whole `.ci/run`). Every whole-circuit figure comes from the drawn core's extraction (`ldo_core`, Magic, capacitance only, fingers merged) with the other blocks from their schematics, which is why the tool's own status reads "on the schematic"; the bandgap loop's row simulates the bandgap and its start-up circuit alone, from their schematics, and the model's rows compare the real-number model with the same whole circuit. The table is the run's own `spec/table.md`, with the status shortened. That run ended SIGNOFF PASS on every check of this configuration, with the lock compared and the three planted faults caught, and `signoff run signoff/ldo_core.toml` ended SIGNOFF PASS in the same run. The drawn core is clean in the kit's DRC deck, matches its schematic, and its loop margin alone on Magic's extraction, with every finger a transistor, is at least 67.6 degrees at 0, 10, 20, 30, 50 and 100 pF (fast, 105 C, 3.6 V, 10 uA, 100 pF, against 45).

Both 3-sigma accuracy rows are measured over all 270 sample runs; the lowest mean - 3 sigma is 1.1778 V (fast, 105 C) and the highest mean + 3 sigma 1.2255 V (slow, 105 C). The bypass and reference-observe benches run the controller itself: the stock flow's synthesis of `bantel_ctrl` in the kit's standard cells, simulated in Icarus through ngspice's d_cosim, with the tester following the datasheet's steps (design note on the controller at transistor level). The VCORE-release bench keeps the lines stuck high, as a controller that failed to reset would hold them.

Three items of the project's own stay on `signoff/pending`, which the tool does not judge. The CI time is missed: the run took 31.6 minutes against 25 and 13116 s of user CPU against 10000 s of simulation, with 144 more loop runs of the regulator and 96 more of the core than before for the phase-margin rows with 10 to 50 pF (CI time record). The error amplifier's off-state keeper leaves two floating nodes. A one-device keeper was drawn and passed the core's sign-off, but the whole-regulator sign-off with it lost three runs to timestep failures in the bandgap's npn13G2, so the three devices stay (design review, finding 41). At slow, -40 C and 1.6 V with mismatch, outside its rows, the VCORE-release bench lost the stuck lines in four of 30 samples, where the detector reported VCORE low after the bench's supply walk, and one sample recovered in 55.0 us against 50 us (design review, finding 43). The stretch rows are printed and gate nothing: PSRR at 100 kHz is missed (18.3 to 22.4 dB against 26 dB), and the amplifier's offset sigma is 1.37 mV against 3 mV.

The rows down to the error amplifier's offset sigma are the specification's locked rows; the rows after it are the project's own: start-up from a settled EN-low state, the bandgap offset at 3 sigma, the VIN ramp, the bypass current and peaks, the return after the tester releases VCORE in bypass, the lowest vcore_ok after that release (`bypass_release_reset`, 30 mismatch samples at slow, -40 C, 3.6 V), the current into the tester after an EN pulse in bypass (`bypass_en_pulse`), the load release (`release_peak`), the VIN step (`line_step_peak`, 2 V in 5.6 us), the lowest output after the tester hands VCORE back (`bypass_handback`), the settled gate while the tester holds VCORE (`bypass_gate_settled`), the model's own output (`model_vout`) and ATEST in reference observe. How the regulator behaves at the process-against-passives crossings, the 1 us VIN step, the bandgap's sample record, the model's records, the controller at transistor level and the CI time are recorded in `doc/runs`. The drawn core, its checks and the project's own LU.b and wide-line measurements are described in `doc/layout.md`, and the macro is described for integration in the datasheet (`doc/datasheet.md`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output after enable, whole circuit, typical | at least 1.152, at most 1.248 | 1.2001 | V | tt | 1.2001 | 1.2001 | met |
| output after enable, whole circuit | at least 1.152, at most 1.248 | 1.1911 | V | fast cload=0 iload=5m temp=105 vdd=1.6 | 1.1911 | 1.2084 | met |
| lowest output over VIN 1.6 to 3.6 V and 10 uA to 5 mA, mean -+ 3 sigma | at least 1.152, at most 1.248 | 1.1778 | V | fast temp=105, 3sigma of 30 samples | 1.1778 | 1.2208 | met |
| highest output over VIN 1.6 to 3.6 V and 10 uA to 5 mA, mean -+ 3 sigma | at least 1.152, at most 1.248 | 1.2255 | V | slow temp=105, 3sigma of 30 samples | 1.1827 | 1.2255 | met |
| regulator loop phase margin, 10 uA to 5 mA, 0 to 100 pF | at least 45 | 67.257 | deg | fast cload=100p iload=10u temp=105 vdd=3.6 | 67.257 | 129.08 | met |
| regulator loop phase margin, 10 uA to 5 mA, with 10 to 50 pF, inside the 0 to 100 pF range | at least 45 | 79.685 | deg | fast cload=50p iload=10u temp=105 vdd=3.6 | 79.685 | 128.8 | met |
| bandgap loop phase margin | at least 45 | 59.72 | deg | slow temp=-40 vdd=1.6 | 59.72 | 76 | met |
| undershoot, 0.1 to 5 mA in 1 us on 100 pF | at most 150 | 98.465 | mV | slow temp=105 vdd=1.6 | 51.218 | 98.465 | met |
| enable to within 2 % of the final output | at most 50 | 27.972 | us | slow cload=100p iload=10u temp=105 vdd=1.6 | 8.2988 | 27.972 | met |
| output after a VIN ramp with EN tied high; bandgap and bias start-up | at least 1.152, at most 1.248 | 1.1923 | V | fast temp=105 tramp=10u vdd=1.6 | 1.1923 | 1.2074 | met |
| highest voltage across any npn13G2 or lv MOS junction, ramp and steady state | at most 1.5 | 1.235 | V | fast temp=-40 tramp=10u vdd=3.6 | 1.1923 | 1.235 | met |
| PSRR at 1 kHz, 1 mA | at least 40 | 48.184 | dB | slow cload=100p temp=105 vdd=1.6 | 48.184 | 55.144 | met |
| quiescent current, divider included, no load | at most 120 | 89.492 | uA | tt | 89.492 | 89.492 | met |
| current sunk from a forced VCORE of 0.9 to 1.32 V into the regulator in bypass (net; negative where the pass device's leakage flows out) | at most 1 | 0.064383 | uA | fast temp=105 vdd=1.6 | 0.05246 | 0.064383 | met |
| largest difference in VOUT between the real-number model and the transistors | at most 5 | 0.439 | mV | slow temp=105 | 0.336 | 0.439 | met |
| failed checks of the controller's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| checks that the controller's bench made | at least 1 | 87 |  | tt | 87 | 87 | met |
| unknown controller outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack at the slow corner, 5 % derate | at least 0 | 0.3342 | ns | tt | 0.3342 | 0.3342 | met |
| worst setup or hold slack at the fast corner, 5 % derate | at least 0 | 0.1099 | ns | tt | 0.1099 | 0.1099 | met |
| routing and antenna violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| PSRR at 100 kHz, 1 mA | at least 26 | 18.292 | dB | slow cload=100p temp=-40 vdd=1.6 | 18.292 | 22.424 | missed (stretch) |
| error amplifier offset, sigma | at most 3 | 1.3738 | mV | tt, sigma of 30 samples | 1.3738 | 1.3738 | met (stretch) |
| highest output from a settled EN-low state through enable and disable | at most 1.32 | 1.2261 | V | fast cload=100p iload=10u temp=-40 vdd=3.6 | 1.1911 | 1.2261 | met |
| highest voltage across any npn13G2 or lv MOS junction, from a settled EN-low state through enable and disable | at most 1.5 | 1.313 | V | fast cload=0 iload=10u temp=-40 vdd=3.6 | 1.1911 | 1.313 | met |
| output after enable with the bandgap amplifier's offset at 3 sigma of either sign (4 mV, from the bandgap samples) | at least 1.152, at most 1.248 | 1.1668 | V | fast bgos=-4m temp=105 vdd=1.6 | 1.1668 | 1.2327 | met |
| highest output during a VIN ramp with EN tied high | at most 1.32 | 1.235 | V | fast temp=-40 tramp=10u vdd=3.6 | 1.1923 | 1.235 | met |
| output after a VIN ramp with the bandgap amplifier's offset at 3 sigma of either sign (4 mV, from the bandgap samples), cold | at least 1.152, at most 1.248 | 1.1692 | V | fast bgos=-4m temp=-40 tramp=10u vdd=1.6 | 1.1692 | 1.2292 | met |
| largest current out of the regulator into a forced VCORE swept from 0.9 to 1.32 V in bypass, where the pass device is weakest held off (negative where VCORE sinks more than the pass device leaks) | at most 1 | -0.0001443 | uA | slow vdd=3.6 | -0.00019657 | -0.0001443 | met |
| highest VCORE through bypass entry, exit and release against the tester's 10 ohm source | at most 1.32 | 1.2999 | V | slow temp=-40 vdd=1.6 | 1.2999 | 1.2999 | met |
| highest voltage across any npn13G2 or lv MOS junction, through start, bypass entry, the forced sweep, exit and release | at most 1.5 | 1.3199 | V | tt temp=-40 vdd=1.6 | 1.3199 | 1.3199 | met |
| time for VOUT to return within 1.2 V +-4 % after the tester releases VCORE with the test lines held as a stuck controller holds them | at most 50 | 24.808 | us | slow temp=-40 vdd=1.6 | 12.066 | 24.808 | met |
| lowest vcore_ok after the tester releases VCORE with the test lines held as a stuck controller holds them, so the controller is reset before the lines let go | at most 0.1 | -0.029277 | V | slow temp=-40 vdd=3.6 sample 8 | -0.031702 | -0.029277 | met |
| largest current out of the regulator into a tester holding VCORE at 0.9 V, after EN returns from a 5 us pulse low in bypass (negative where VCORE sinks more than the pass device leaks) | at most 1 | 0.057371 | uA | fast temp=105 vdd=3.6 | 0.00017931 | 0.057371 | met |
| highest output after a 5 mA to 10 uA load release with a 1 us edge | at most 1.32 | 1.3134 | V | slow cload=0 temp=105 vdd=1.6 | 1.2377 | 1.3134 | met |
| highest output while VIN steps from 1.6 to 3.6 V and back, each edge 2 V in 5.6 us, on 100 pF | at most 1.32 | 1.2813 | V | slow iload=10u temp=105 | 1.2352 | 1.2813 | met |
| lowest output after the tester releases VCORE at the end of a bypass exit, into 10 uA and 100 pF | at least 1.05 | 1.1828 | V | fast temp=105 vdd=1.6 | 1.1828 | 1.2033 | met |
| peak-to-peak pass gate while the tester holds VCORE at 1.30 V with the amplifier on, before bypass entry and after exit | at most 5 | 0.13645 | mV | slow temp=105 vdd=3.6 | 0.021355 | 0.13645 | met |
| the real-number model's own VOUT at VIN 1.6 and 3.6 V and loads of 10 uA, 1 mA and 5 mA, with its parameters from the block benches | at least 1.152, at most 1.248 | 1.1915 | V | fast temp=105 | 1.1915 | 1.2083 | met |
| ATEST less the unloaded reference in reference observe, with the tester's 100 Mohm and 100 pF on ATEST | at least -3, at most 3 | -2.5317 | mV | slow temp=-40 vdd=1.6 | -2.5317 | -1.7911 | met |

## Using it

The sign-off tool `signoff` must be on the path, with ngspice 45, KLayout, Magic and netgen, and the SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it runs |
|---|---|
| `make sim` | the whole regulator at typical: start-up from enable, with the output, settling time and peak printed |
| `make layout` | draws the core, `build/gds/ldo_core.gds`, with KLayout on the kit's PCells |
| `make rules` | measures LU.b, the spacing beside wide lines and the width and cuts of the vin and vout paths on the drawn core with `tools/kit_rules.py` |
| `make test` | the unit tests, `make rules`, then `signoff run signoff/ldo_core.toml` (the drawn core alone) and `signoff run signoff/bantel.toml` over every corner, then prints `signoff/pending` (this is what `.ci/run` calls) |
| `make records` | the model bench at every corner and at -40, 27 and 105 C, then the real-number model over the whole grid of VIN and load and over EN toggles with the parameters of tt, 27 C, written to `doc/runs/model-records.md` with the detector's trips and the shifters' release at every corner; it also writes those parameters for `ctrl_bench` to `benches/ctrl_parameters.sv` |
| `make hints` | the benches' operating-point hints, `benches/hints.inc` (regulating at 3.3 V and 1 mA), `benches/hints_bypass.inc` (in bypass with the tester at 1.30 V) and `benches/hints_off.inc` (EN low at 1.6 and 3.6 V, for the start-up bench), from settled runs of the whole regulator at tt, -40, 27 and 105 C, and from the first the loop benches' own, `benches/hints_loop.inc` and `benches/hints_core.inc` (`tools/hints.py`; `--loop` writes only the last two) |
| `make build/ctrl/ctrl_cosim.vvp` | the controller through the stock flow's synthesis step, compiled in Icarus with the kit's standard-cell models for the bypass benches' d_cosim instance (part of `make build`); `make build/ctrl/bantel_ctrl.spice` writes the same netlist at transistor level |
| `make plots` | the datasheet's curves in `doc/plots`, from bench runs at tt (`tools/plots.py`, matplotlib in `build/venv`) |

`.ci/run` also needs Icarus Verilog, Yosys and OpenROAD with the flow scripts in `$FLOW_HOME`, for the controller's benches and its flow.

## Blocks

| Block | File | Function |
|---|---|---|
| bandgap | `spice/bandgap.spice` | Banba-form current-mode reference, vref about 1.0 V |
| bg_startup | `spice/bg_startup.spice` | pulls the bandgap out of its zero-current state |
| bias_ref | `spice/bias_ref.spice` | constant-current bias for the error amplifier, with `bias_ok` |
| error_amp | `spice/error_amp.spice` | NMOS-input single stage with adaptive tail (drawn, inside ldo_core) |
| power_stage | `spice/power_stage.spice` | pass device and replica, Miller capacitor, rsil divider, divider and clamp switches (drawn, inside ldo_core) |
| vcore_det | `spice/vcore_det.spice` | VCORE detector for `vcore_ok` |
| level_shifter | `spice/level_shifter.spice` | core-level test lines to VIN level |
| en_logic | `spice/en_logic.spice` | EN input and the gating of the switches |
| tgate | `spice/tgate.spice` | ATEST switch |
| ldo_core | `spice/ldo_core.spice`, `layout/ldo_core.py` | error amplifier and power stage; drawn, and simulated from its extraction in every whole-circuit bench (doc/layout.md) |
| bantel | `spice/bantel.spice` | the whole macro |
| bantel_ctrl | `rtl/bantel_ctrl.sv` | test-mode controller on VCORE: serial unlock, mode frame, break-before-make sequencing |
| bantel (model) | `model/bantel.sv` | real-number model of the macro for chip simulations |

The benches are plain ngspice decks in `benches/`. The model bench (`benches/model.py`) runs the reference, the core with its loop broken at fb and the VCORE detector as block benches at each corner and temperature, gives their figures to the model as parameters, runs the model in Icarus and the whole regulator on transistors at VIN 1.6 and 3.6 V and 10 uA, 1 mA and 5 mA, and prints the largest difference. The controller's self-checking bench (`benches/ctrl_bench.sv`) drives the model, its reset test (`benches/ctrl_reset.sv`) runs in Icarus, and `flow/run.sh` takes it through the kit's stock OpenROAD flow and times it at the slow and fast standard-cell corners with a 5 % derate. The bypass and reference-observe benches run the controller's gate-level netlist in Icarus through ngspice's d_cosim (`benches/ctrl_cosim.v` holds its one input and one output vector). `tools/merge_fingers.py` writes Magic's extraction of the core with each set of parallel fingers as one transistor, which is the core netlist of the whole-circuit benches. `tools/stress_probes.py` writes the junction-stress probes of every lv MOS and npn13G2 below the top cell into `build/stress/bantel.inc`, which the start-up, power-up and bypass benches include. Design notes are in `doc/notes`, one-off records in `doc/runs`, and the review of the plan in `doc/design_review.rst`.
