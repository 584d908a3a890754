# Bantel capacitorless LDO regulator, IHP SG13G2

## Description

Bantel supplies the 1.2 V core domain (VCORE) of a microcontroller from a 1.6 to 3.6 V supply. It delivers 10 uA to 5 mA into 0 to 100 pF of on-die decoupling and needs no external capacitor and no pin for one. A test mode lets the production tester force VCORE itself (bypass), for IDDQ and minimum-voltage screening, and read the reference on the analog test pin ATEST.

A current-mode bandgap sets a reference of about 1.0 V. A single-stage NMOS-input error amplifier drives the gate of an sg13_hv PMOS pass device, and an rsil divider returns 26/31 of VOUT to the amplifier. A Miller capacitor (cap_cmim) from VOUT to the pass gate makes the gate the dominant node, so the loop is stable with or without the 100 pF. A 5 kohm resistor in series with it adds a zero near 2.3 MHz, and a 2 pF capacitor across the resistor ends that zero's lift above about 16 MHz, so no load capacitance from 0 to 100 pF makes the loop cross 0 dB a second time. The amplifier's tail current follows the load through a replica of the pass device. The analog macro `bantel` is hand-written SPICE; the error amplifier and power stage (`ldo_core`) are drawn. The test-mode controller `bantel_ctrl` is SystemVerilog in the kit's standard cells on VCORE.

```
           EN (VIN level)                         AMP_OFF CLAMP DIV_OPEN REF_OBS (core level)
             |                                                 ^  from bantel_ctrl
             v                                                 |
        +----------+  bias_ok                  +---------------+---------------+
        | en_logic |<--------------------------| level shifters (x4)           |
        +----------+                           +-------------------------------+
             ^  vcore_ok (VIN level)                           ^  cascode bias
             +------------------------------------------ vcore_det
             |
  +------------+ kick +---------+  vref   +------------ ldo_core (drawn) ------------+
  | bg_startup |------| bandgap |----+--->| error amplifier -> gate -> pass PMOS      |--> VOUT (VCORE)
  +------------+      +---------+    |    | Miller capacitor, rsil divider, clamp      |
  +------------+ ibias, bias_ok      |    +--------------------------------------------+
  |  bias_ref  |-------------------->+
  +------------+                     +-- tgate (EN and REF_OBS) --> ATEST     vcore_det --> vcore_ok

  tclk tsel tdi por_n --> bantel_ctrl (VCORE) --> AMP_OFF CLAMP DIV_OPEN REF_OBS, tdo
```

## Pins

### Analog macro `bantel`

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.6 to 3.6 V | input supply |
| vss | ground | 0 V | ground and substrate |
| vout | output | 1.2 V | VCORE, 10 uA to 5 mA, 0 to 100 pF; forced by the tester in bypass |
| en | input | VIN CMOS | enables the regulator |
| amp_off | input | VCORE CMOS | turns the error amplifier off |
| clamp | input | VCORE CMOS | pulls the pass gate to VIN |
| div_open | input | VCORE CMOS | opens the feedback divider at its ground end |
| ref_obs | input | VCORE CMOS | connects the reference to ATEST |
| vcore_ok | output | VCORE CMOS | high while VOUT is above the detector's trip, whatever EN |
| atest | inout | 0 to VIN | analog test pin |

The detector runs whenever VIN is up, so vcore_ok reports VCORE alone and is low at any VCORE below its trip. The four test inputs read as low whenever VCORE is below the level shifters' release, which lies below the detector's falling trip at every corner and temperature (table below). A shifter lets go of a line 1.5 to 5.3 us after VCORE collapses or the controller drops it, at least twice as late as the detector clears vcore_ok, and asserts a line within 0.4 us. A collapse of VCORE therefore clears vcore_ok before the lines let go, and a collapsed VCORE can never hold the pass device off. The test mode arms only with vcore_ok high and every test input low, and disarms on vcore_ok alone. While EN is low the amplifier is off and the pass gate is clamped whatever the test inputs, and the divider follows DIV_OPEN, so it stays open through an EN pulse in bypass.

### Controller `bantel_ctrl`

| Pin | Direction | Function |
|---|---|---|
| tclk | input | tester clock, at most 10 MHz |
| tsel | input | frame select, high during a frame |
| tdi | input | serial data, sampled on rising tclk, MSB first |
| tdo | output | high while the port is unlocked or a sequence is running |
| por_n | input | core reset, active low; clears a frame in progress and the unlock only |
| vcore_ok | input | from the macro; low resets the controller to normal mode |
| amp_off, clamp, div_open, ref_obs | output | to the macro's test inputs |

The controller is supplied from VCORE.

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VIN | 1.6 | 3.6 | V |
| junction temperature | -40 | 105 | C |
| load current | 0.01 | 5 | mA |
| capacitance on VOUT | 0 | 100 | pF |
| EN high | 0.7 VIN | VIN | V |
| tclk frequency | | 10 | MHz |
| VCORE forced in bypass | 0.9 | 1.32 | V |

## Electrical characteristics

Over -40 to 105 C, VIN of 1.6 to 3.6 V and the tt, slow (ss, passives and npn13G2 wcs) and fast (ff, passives and npn13G2 bcs) corners, unless a condition says otherwise. Typical is tt at 3.3 V and 27 C. Every figure comes from ngspice on the whole regulator with `ldo_core` from its extracted layout (Magic, capacitance only, parallel fingers merged) and the other blocks from their schematics, in `signoff run signoff/bantel.toml` of the clean-clone CI run of 2026-12-26 on commit 25a50b5 (run A) unless the last column names another run. Min and max are the extremes over every run of that row; a blank cell was not measured.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| output voltage | after EN, 10 uA and 5 mA, 0 and 100 pF | 1.1911 | 1.2001 | 1.2084 | V | run A, `startup` |
| output voltage, mismatch | 10 uA to 5 mA, line 1.6 to 3.6 V, mean -+ 3 sigma of 30 samples a corner and temperature, all 270 runs | 1.1778 | | 1.2255 | V | run A, `dc` (lowest at fast, 105 C; highest at slow, 105 C) |
| line and load regulation | 1.6 to 3.6 V and 10 uA to 5 mA, tt, 27 C, no mismatch | | 3.8 | | mV | run D, `dc`: the nine grid points span 1.1974 to 1.2012 V |
| error amplifier offset | sigma of 30 samples, tt | | 1.37 | | mV | run A, `dc` |
| phase margin | 10 uA to 5 mA, 0, 10, 20, 30, 50 and 100 pF | 67.3 | | | deg | run A, `ac_loop` (worst at fast, 105 C, 3.6 V, 10 uA, 100 pF) |
| phase margin | 10 uA, 1 mA and 5 mA, 0 to 100 pF in steps of 5 pF, slow, -40 C, 3.6 V | 87.9 | | | deg | run F, `ac_loop` (worst at 10 uA, 100 pF; at least 126.1 at 5 mA) |
| bandgap loop phase margin | | 59.7 | | | deg | run A, `bg_loop` |
| undershoot | 0.1 to 5 mA in 1 us, 100 pF | 51.2 | | 98.5 | mV | run A, `load_step` |
| peak after load release | 5 mA to 10 uA in 1 us, 0 and 100 pF | | 1.256 | 1.313 | V | run A, `load_step` |
| peak during a VIN step | 1.6 to 3.6 V and back, 2 V in 5.6 us, 10 uA and 1 mA, 100 pF | | 1.261 | 1.281 | V | run A, `line_step` |
| PSRR at 1 kHz | 1 mA, 0 and 100 pF | 48.2 | 51.8 | | dB | run A, `psrr` |
| PSRR at 100 kHz | 1 mA, 0 and 100 pF | 18.3 | 19.8 | | dB | run A, `psrr` |
| quiescent current | no load, divider included, tt, 3.3 V | | 89.5 | | uA | run A, `quiescent` |
| quiescent current | no load, slow 1.6 V -40 C; fast 3.6 V 105 C | 87.6 | | 94.3 | uA | run B, `quiescent` |
| shutdown current | EN low, no load; the VCORE detector and its shifter bias stay on | 0.24 | 0.39 | 0.66 | uA | run B, `quiescent` (slow 1.6 V -40 C; tt; fast 3.6 V 105 C) |
| start-up time | EN to within 2 % of final, 10 uA and 5 mA, 0 and 100 pF | 8.3 | | 28.0 | us | run A, `startup` |
| output peak at start-up | EN or VIN ramp (10 us and 1 ms), with the bandgap offset at -+3 sigma | | | 1.235 | V | run A, `startup`, `powerup` |
| current sunk from a forced VCORE | bypass, 0.9 to 1.32 V, 105 C | 0.052 | | 0.064 | uA | run A, `bypass`, lines from the controller's netlist |
| pass device leakage into a forced VCORE | bypass, 0.9 to 1.32 V, every corner and temperature (net of the sunk current; negative where VCORE sinks more) | -0.002 | | 0.056 | uA | run A, `bypass`, lines from the controller's netlist |
| current into the tester after an EN pulse | bypass, tester at 0.9 V through 10 ohm, EN low for 5 us, every corner and temperature | 0.000 | | 0.057 | uA | run A, `bypass` |
| lowest vcore_ok after the tester releases VCORE | bypass, lines held high, slow, -40 C, 3.6 V, 30 mismatch samples | -0.032 | | -0.029 | V | run A, `bypass_release` |
| return after the tester releases VCORE | lines held high, to within 1.2 V -+4 % | 12.1 | | 24.8 | us | run A, `bypass_release` |
| ATEST less the reference | reference observe, 100 Mohm and 100 pF on ATEST, read 300 us after REF_OBS closes | -2.53 | -2.14 | -1.79 | mV | run A, `atest` |
| VCORE detector trip | rising; falling, 3.3 V | 0.65; 0.52 | | | V | run C, model bench block benches, tt, 27 C |
| level shifter release | VCORE at which a held test input reads low, 3.3 V, VCORE falling at 13 mV/us | 0.162 | 0.235 | 0.311 | V | run C, every corner and temperature |
| detector falling trip less shifter release | 1.6 and 3.6 V, every corner, -40 to 105 C, VCORE falling at 13 mV/us | 0.229 | 0.261 | 0.313 | V | run C (lowest at fast, 27 C) |
| detector falling trip less shifter release, mismatch | fast, -40 C, 30 samples, mean - 3 sigma | 0.193 | | | V | run E (sigma 13 mV, smallest sample 0.200 V) |
| VCORE collapse from 0.9 V to 0 in 1 ns | time to vcore_ok low; time to a line's release, 3.3 V | 539; 3031 | 807; 3815 | 1129; 4750 | ns | run C; in run E the release came at least 2.29 times as late as vcore_ok |

Run B is `signoff sim signoff/bantel.toml quiescent` at tt, slow and fast on 2026-12-25, on the design of commit 8b3ba9d (extracted core). Run C is the model bench of `make records` at every corner and at -40, 27 and 105 C on 2026-12-26 (block benches on the schematic, with the extracted core of commit 1f787ee). Run E is `signoff sim signoff/bantel.toml model --corner fast --at temp=-40 --samples 30` on 2026-12-25 (block benches on the schematic). Run D is the bench runs of `make plots` at tt, 27 C, without mismatch, on 2026-12-26 (extracted core of commit 1f787ee). Run F is `signoff sim signoff/bantel.toml ac_loop` at slow, -40 C and 3.6 V on 2026-12-26 (extracted core of commit 1f787ee, fingers merged); the same sweep with Magic's netlist with every finger a transistor in the core's place read the same worst within 0.01 deg, and `core_loop` on that netlist read at least 87.9 deg.

### Controller

| Parameter | Value | Source |
|---|---|---|
| cells | 196 standard cells, 36 of them flip-flops | `flow/run.sh` in run A |
| block | 124.4 by 124.4 um, core utilisation 44 % | the same |
| worst setup or hold slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), 5 % derate, 10 MHz | 0.334 ns and 0.110 ns (hold on tdo); setup on tclk paths 48.3 ns at slow | the same |
| routing and antenna violations | 0 | the same |
| self-checking bench around the model | 87 checks, 0 failures, with the block figures of tt, 27 C | run A, `ctrl_bench` |
| unknown outputs after reset | 0 | run A, `ctrl_reset` |

## Test mode

### Protocol

The tester shifts a frame into the controller MSB first on rising tclk while tsel is high, with tdi changed on the falling edge. A frame ends at the first rising tclk with tsel low, so tsel must be low for at least one tclk between frames. The controller takes two frames in a row:

| Frame | Length | Content |
|---|---|---|
| key | 16 bits | 0xB47E unlocks the port; tdo goes high |
| mode | 4 bits | 0000 normal, 0101 bypass, 0111 bypass with reference observe |

A wrong key, a frame of the wrong length, a select dropped in the middle of a frame, a mode frame without the key before it, or an unknown code changes no output and leaves the port locked. Each mode frame needs its own key. Reference observe is only entered through bypass, so the tester's load on ATEST never disturbs a regulating output.

### Sequences

Each change of the test lines comes at least 12 tclk cycles (1.2 us at 10 MHz) after the one before. The first change comes on the rising tclk after the mode frame's end.

| Change | Order of the lines | Length at 10 MHz |
|---|---|---|
| normal to bypass | AMP_OFF, CLAMP, DIV_OPEN | 2.5 us |
| normal to reference observe | AMP_OFF, CLAMP, DIV_OPEN, REF_OBS | 3.7 us |
| bypass to normal | DIV_OPEN off, AMP_OFF off, CLAMP off | 2.5 us |
| reference observe to normal | REF_OBS off, DIV_OPEN off, AMP_OFF off, CLAMP off | 3.7 us |

tdo stays high until the last change, so the tester can poll it. The tester keeps tclk running until tdo is low; afterwards tclk may stop, and the lines hold.

### Tester's steps

1. Wait until the test mode is armed. It arms once the VCORE detector and the level shifters' bias have started, with vcore_ok high and every test input read low, so VOUT in regulation does not show that it is armed. At the slow corner, -40 C and 1.6 V it arms 28.3 us after the end of a 10 us VIN ramp, the latest of every power-up run (run A, `powerup`), so the tester waits 30 us after VIN is up. A key and code sent earlier are ignored, and the regulator, still regulating, then fights the VCORE that the tester forces in step 3. Then connect the tester's source to VCORE at 1.2 V and move it to 1.30 V. This is above the highest regulated output, so the loop turns the pass device off and never fights the tester.
2. Send the key and the bypass (or observe) code, and wait for tdo low. In reference observe the reference settles into the tester's 100 pF through the bandgap's output resistance of about 0.2 Mohm, with a time constant near 20 us, so the tester waits 300 us after tdo falls before it reads ATEST.
3. Force VCORE anywhere from 0.9 to 1.32 V. The regulator sinks at most 1 uA from it at 105 C; the pass device's leakage flows the other way (table above).
4. Return VCORE to 1.30 V, send the key and the normal code, and wait for tdo low.
5. Wait 6 us after tdo goes low, because the macro sees each line let go up to 5.3 us after the controller drops it, then release VCORE. The output settles back to 1.2 V.

A core reset (por_n) during bypass leaves bypass standing, and so does a pulse of EN low while the tester holds VCORE: the pass device stays off, and the current out of the regulator into the tester after EN returns is held to 1 uA (`bypass_en_pulse`). If the tester lets VCORE go in bypass, VCORE falls, vcore_ok falls before the test inputs let go and resets the controller, and the regulator restarts by itself (`bypass_release_reset`, `bypass_recovery`).

## Layout

The drawn core `ldo_core` is 314 by 175 um (54 859 um2). It is clean in the kit's DRC deck and matches its schematic in LVS; its floorplan, matching and the project's own LU.b and wide-line measurements are in the layout description.

![ldo_core layout](ldo_core_layout.png)

The controller is placed and routed by the kit's stock OpenROAD flow (`flow/run.sh`) as a block of 124.4 by 124.4 um; its GDS is built in every sign-off run and not committed.

## Real-number model

`model/bantel.sv` is a SystemVerilog real-number model of the macro for chip simulations, with the ports of the macro plus the load (`iload`, `cload`) and the tester (`tester_on`, `tester_v`). It models regulation against VIN and load, dropout, start-up after EN, the four test lines and their gating, bypass with VCORE forced, vcore_ok and ATEST. Its parameters (the reference at both supply ends, the divider's ratio and resistance, the amplifier's offset and gain, the pass device's gate drive and on-resistance at three loads and at the amplifier's lowest gate, the detector's trips and the level shifters' release) come from block benches that the model bench runs at each corner and temperature; the defaults are those of tt and 27 C. At any other corner or temperature the model agrees with the transistors within 5 mV only with that corner's parameter set, which the model bench writes for each corner and temperature (`make records`, as `parameters.sv` in each run's folder).

The model bench compares the model with the transistors at VIN 1.6 and 3.6 V and loads of 10 uA, 1 mA and 5 mA, at every corner and at -40 and 105 C. In run A the largest difference was 0.44 mV (slow, 105 C) against the specification's 5 mV, and the model's own output spanned 1.1915 to 1.2083 V. Records of the model over the whole grid of VIN and load and over EN toggles are in the model records (`make records`), all inside 1.152 to 1.248 V and settled within 14 us. The model's start-up is a first-order rise of the reference and the loop, without the transistors' start-up detail, and its loop time constant and internal capacitance are set values, not block figures.

## Curves

All curves are from ngspice at tt, 3.3 V, 27 C, with `ldo_core` from its extracted layout and the other blocks from their schematics, made by `make plots` (`tools/plots.py`) from the benches' own outputs.

| | |
|---|---|
| ![VOUT against load](plots/vout_load.png) | ![VOUT against VIN](plots/vout_vin.png) |
| ![load step and release](plots/load_step.png) | ![start-up after EN](plots/startup.png) |
| ![loop gain at 10 uA](plots/loop_gain_10ua.png) | ![loop gain at 5 mA](plots/loop_gain_5ma.png) |
| ![PSRR against frequency](plots/psrr.png) | |

The PSRR curve is an ac analysis of the core with the reference's fitted output network (`ac_loop` bench); the psrr bench's transient tones on the whole regulator are the dots.

## Not met

| Item | Limit | Best figure | Why |
|---|---|---|---|
| PSRR at 100 kHz (stretch) | 26 dB | 18.3 dB (slow, -40 C, 1.6 V, 100 pF) | the single-stage loop's gain at 100 kHz |
| floating nodes in the error amplifier's off-state keeper | | two inner nodes that keep the charge of the supply's history; a one-device keeper read the same line-step peak within 0.1 mV | three keeper devices in series; one device cost three sign-off runs to npn13G2 timestep failures (design review, finding 41) |
| stuck test lines after a VCORE release at 1.6 V, with mismatch | 50 us return | 4 of 30 samples at slow, -40 C, 1.6 V lost the lines after the bench's supply walk, one returned in 55.0 us | cause not yet found (design review, finding 43) |
| CI time | 25 minutes on 8 cores, 10000 s of simulation CPU | 31.6 minutes and 13116 s of user CPU in run A (see the CI time record) | the dc, start-up, power-up and bypass benches, and 240 loop runs with 10 to 50 pF |

These items are on the project's pending list (`signoff/pending`).
