# Model bench: the reference's settled level

## First cut

The model bench took the reference's level from the reference's own bench (`benches/bg_alone.sp`), which averages vref from 28 to 30 us after enable. On the whole regulator at tt, 105 C (extracted core, `signoff sim` of the model bench) the model then read 3.0 mV low at VIN 1.6 V and 0.5 mV low at 3.6 V. The regulator's vref at 1.6 V was 1.00463 V, and the reference bench's 1.00177 V. Run to 150 us, the same bench gave 1.00463 V. At 105 C and 1.6 V the reference is still about 3 mV short of its level at 30 us, although it is within the bench's 1 % settling window from 24 us.

## Fix

The bench keeps the reference bench for the start-up figures (settling within 1 % and the time to bias_ok) and takes the level from a Newton operating point of the bandgap, its start-up circuit and the bias reference, started from the dc bench's hints at 27 C, with the ATEST switch and the tester's 100 Mohm as its load. The operating point is refused if the start-up kick is still on or vref is near zero. The same run then agreed within 0.41 mV at every point, and the slow and fast corners within 0.44 mV.

The model's start-up settling is read from the reference bench's own settling index, so a reference that is off by more than 10 % (as under a planted fault) still gives its figures, where the bench's own `settle_us` is left out.

## VCORE detector at low VCORE

The detector's rising trip is read as the output passing half of VOUT on a slow ramp. At 105 C the output follows VOUT up to about 0.28 V before it is pulled low, so the trip is read only once VOUT is above 0.39 V. Below about 0.3 V the controller's cells do not work, so this is no fault of the detector, and the model holds vcore_ok low there.
