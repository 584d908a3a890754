# psrr bench: load below ground during the supply ramp

## What was seen

After the detector and shifters changed, 21 of the 24 psrr runs in a clean-clone CI run
stopped on "timestep too small" ("trouble with node vin") 5 to 21 us into the supply ramp,
and both PSRR rows had no figure.

## Cause

The bench loaded VOUT with an ideal 1 mA current source. Before the regulator starts, nothing
supplies that current, so it pulled VOUT to -6.4 V. The old detector's clamp diode from its
sense node to VOUT used to catch VOUT near ground and hid this. Once that diode was removed,
nothing caught VOUT.

## Fix

The psrr load now follows tanh(VOUT / 0.1 V), as the loads of the other benches do, so it is a
plain 1 mA sink at 1.2 V and falls to zero at ground. In the next clean-clone CI run (commit
a94ab6f, extracted core) all 24 runs finished, with PSRR at 1 kHz of 48.2 to 55.1 dB, which is
the range of the earlier runs.
