# Pass device sizing

The pass device is an sg13_hv_pmos of 2,500 um by 0.5 um in 250 fingers of 10 um (`xpass` in `power_stage`). Its replica `xreplica` is one 2.5 um finger of the same length, with the same gate and source, so it carries 1/1000 of the pass current into `irep`.

## Sizing runs

Both figures come from the schematic, from the `pass_device` testbench run through `signoff sim` on `power_stage` alone. The gate is driven through 1 kohm, the divider is open and the clamp is off. The output is held by a voltage source and `irep` is loaded by an hv NMOS diode equal to the amplifier's.

| Run | Corner | VIN | Temperature | Condition | Figure |
|---|---|---|---|---|---|
| on-current | slow | 1.6 V | -40 C | VOUT 1.25 V (0.35 V across), gate at 0.45 V | `ion_ma` = 14.0 mA |
| off-current | fast | 3.6 V | 105 C | gate at VIN, VOUT 0.9 to 1.32 V, largest value | `ioff_ua` = 0.070 uA |
| both, for reference | tt | 3.3 V | 27 C | as above | `ion_ma` = 102 mA, `ioff_ua` = 0.0001 uA |

The gate level of 0.45 V is 0.1 V above the amplifier's lowest output (about 0.35 V at the slow corner), so the loop still has gain at the on-current condition.

## Choice

A device of about 850 um would already give 5 mA at the on-current condition. The full 2,500 um is kept because the load-step undershoot at 105 C depends on how far the gate must move between 0.1 and 5 mA. With 1,500 um and a 4 uA tail the undershoot at the slow corner, 1.6 V and 105 C was 161 mV, against 135 mV with 2,500 um and a 6 uA tail (reference and bias as ideal bench sources in both runs). The off-current of 0.07 uA at the fast corner flows from VIN into VCORE and is far below the 1 uA that the specification allows to be sunk in bypass, so the larger device costs no leakage margin.
