# Load release overshoot

## Seen

The `load_step` testbench was extended with a release from 5 mA to 10 uA with a 1 us edge after the 0.1 to 5 mA step. On the schematic it printed a `release_peak_v` of 1.4126 V at slow, 1.6 V, 105 C, 100 pF and 1.4208 V at tt, 1.6 V, 105 C, 0 pF, against the 1.32 V of the `release_peak` row.

## Cause

Saved waveforms of the slow case show that the peak forms in the last 0.2 us of the edge, where the load falls from about 1 mA to 10 uA and the pass device is in weak inversion. The gate must rise by about 0.15 V in that time. During the edge the amplifier is not slewing but works in its linear range with fb 20 to 60 mV above ref, and its tail falls with the replica current, so it delivers only a few uA to the gate. Tripling the base tail gave 1.349 V, which showed that more standing current alone is not the cure and would cost phase margin. With no load capacitance, the Miller capacitor also couples about 0.8 of every fast gate rise straight into VOUT.

## Fix

The error amplifier has a release assist (`xassist_*`). A quarter copy of the fb side's current is compared with 0.15 of the tail, built from copies of the tail's own sources. Once the fb side carries more than 0.6 of the tail (fb about 17 mV above ref when hot) the excess is mirrored up 64 times into a pull-up on the gate. At balance the comparison is off by 20 % of the copied current, so it draws nothing and the loop gain is unchanged. The pass current floor holds the assist off while the floor is active (see VOUT collapse when the tester hands VCORE back).

Three smaller changes go with it:

- The base tail rises from 6 to 8 uA, and `xassist_bias` follows it.
- A 5 kohm rppd resistor (`xr_miller`) in series with the Miller capacitor puts a zero near 2.6 MHz. It raises the worst phase margin by about 10 degrees and lowers the undershoot by about 20 mV, and it keeps fast gate steps out of VOUT.
- 10 pF of cap_cmim (`xcout_a`, `xcout_b`) at the output cut the Miller coupling into VOUT when there is no load capacitance.

## Attempts

All figures are `release_peak_v` from the schematic, `load_step` at 1.6 V and 105 C.

| Change | slow, 100 pF | slow, 0 pF | tt, 0 pF |
|---|---|---|---|
| none | 1.4126 | | 1.4208 |
| tail boost from fb (2 pF into a 0.1 uA diode, mirror of 10) | 1.3944 | | 1.4064 |
| same with 5.2 pF and a mirror of 40 | 1.362 | | |
| base tail 18 uA | 1.349 | | |
| replica tail held by 1 Mohm and 0.5 pF (undershoot 148 mV) | 1.360 | | |
| release assist, 2/3 of the tail, gain 64 | 1.3229 | | 1.3470 |
| release assist, 0.6 of the tail, gain 64 | 1.3030 | 1.3480 | 1.3249 |
| same with gain 128 | 1.2704 | 1.4255 | 1.3658 |
| gain 64 and 5 kohm in series with the Miller capacitor | | 1.3324 | |
| gain 128, 5 kohm, base tail 8 uA | 1.2806 | 1.3148 | 1.2974 |
| the same with 5 pF at the output | | 1.3022 | 1.2879 |
| gain 64, 5 kohm, base tail 8 uA, 10 pF at the output (the design) | 1.2894 | 1.3110 | 1.2954 |

Gain 128 with 5 pF was the better transient, but with it the loop-gain testbench's operating point failed to converge by Newton iteration at 14 of the 60 cold conditions (gmin and source stepping included), and the transient fallback there took up to 12 minutes for a run. With gain 64, 12 of those 14 converge, and with the assist removed all of them do (the same runs, schematic, `ac_loop` deck with the transient fallback off). Gain 64 with 10 pF was taken.

With gain 128 and no Miller resistor the assist drove the gate to 1.48 V at 0 pF, and VOUT fell to 0.905 V after the peak, because the gate's rise reached VOUT through the Miller capacitor and raised fb further. The resistor and the output capacitor remove that path, and the lowest VOUT after the release is now about 1.20 V.

## Result

Final figures are in the run table of this change (schematic, `signoff sim` of `load_step` at tt, slow and fast, every row condition).
