# Controller at transistor level in the bypass testbench

The `bypass` and `atest` testbenches run the controller as the netlist of the stock flow's synthesis step (171 standard cells), in Icarus through an XSPICE `d_cosim` instance (`make build/ctrl/ctrl_cosim.vvp`). This record holds one `bypass` run with the same netlist at transistor level, which did not finish.

## What was run

The `bypass` testbench at the slow corner (ss, passives and npn13G2 wcs), -40 C and VIN = 1.6 V, on the extracted core, from the run folder of `signoff sim signoff/bantel.toml bypass --corner slow --at temp=-40 --at vdd=1.6` of commit ed28930, on 2026-12-26, with ngspice 45 on one thread:

- as signed off, with the gate-level netlist in Icarus behind the adc and dac bridges;
- by hand, with the `d_cosim` instance and its bridges replaced by `make build/ctrl/bantel_ctrl.spice`, the same 171 cells from the kit's SPICE library, supplied from VOUT. The tester's sources drive tclk, tsel, tdi, por_n and the controller's vcore_ok input directly at VCORE level, and each output drives its test line through the testbench's 1 kohm.

## Results

| Figure | Gate level in Icarus | Transistor level |
|---|---|---|
| `entry_tdo_low_us` | 0.850 | none |
| `isink_ua` | 0.0634 | none |
| `isource_ua` | -0.00020 | none |
| `en_pulse_isource_ua` | 0.0071 | none |
| `entry_ipeak_ma` | 0.0693 | none |
| `pass_vsg_max_v` | 9.1e-06 | none |
| `exit_tdo_low_us` | 0.850 | none |
| `exit_ipeak_ma` | 0.0815 | none |
| `vout_peak_v` | 1.29992 | none |
| `release_min_v` | 1.20081 | none |
| `hold_gate_ripple_mv` | 0.039 | none |
| `vstress_max_v` | 1.3199 | none |
| CPU (s) | about 72 | over 8580, not finished |

The gate-level figures are those of the clean-clone CI run of ed28930. Run by hand with an earlier synthesis of 167 cells, beside the earlier form of the testbench with the lines as waveforms, the gate-level run took 72 s of CPU against 82 s. Its lines changed at 32.20, 33.40 and 34.60 us on entry and at 268.20, 269.40 and 270.60 us on exit, and tdo fell at 34.70 and 270.70 us, as the datasheet's sequences give at 10 MHz.

The run at transistor level found its operating point by dynamic gmin stepping in about 23 minutes and then ran the transient for two hours without finishing. It was stopped after 8580 s of CPU (8696 s elapsed), so it gave no figures, and how far into the 327 us it had come is not known, because ngspice in batch mode reports no progress. Two clean-clone CI runs shared the machine with it for about 75 minutes.

An earlier run at transistor level, with an earlier synthesis of 167 cells, held the controller's vcore_ok input low for the first microsecond through a behavioural source without a breakpoint. It needed dynamic gmin stepping for its operating point and stopped with "tran simulation(s) aborted" after 39 time points and 4556 s of CPU, without figures. Both testbenches now release that input through a PWL source.

## Release run

The VCORE-release testbench keeps its stuck lines, which stand for a controller that failed to reset. Its run with the controller at transistor level (tt, -40 C, 1.6 V) took 1962 s and returned VOUT to the window 11.46 us after the tester let go (design note on the controller at transistor level).
