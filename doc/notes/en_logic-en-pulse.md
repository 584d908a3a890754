# en_logic: EN pulse in bypass

## What was seen

EN low for 5 us in bypass, with the tester forcing 0.9 V through 10 ohm, cleared vcore_ok
(it was ANDed with EN), which reset the controller and disarmed the macro. When EN returned,
the regulator started in normal mode against the forced VCORE and drove about 30 mA into the
tester (tt, and fast at 3.6 V, 105 C).

## Cause

Both the detector's output and the arming latch's reset were gated by EN, so EN alone ended
bypass, although the tester still held VCORE.

## Fix

The detector has no enable and reports VCORE alone, and the arming latch is reset by vcore_ok
alone. While EN is low the shifters read every line as low and the clamp holds the pass gate
at VIN. When EN returns the lines read high again before bias_ok rises, so the pass device
stays off. The detector now draws 0.36 to 0.56 uA from VIN also while EN is low.

The `bypass` bench drops EN for 5 us while the tester holds 0.9 V, and the `bypass_en_pulse`
row holds the current out of the regulator into the tester after EN returns to at most 1 uA.
At tt and at fast, 3.6 V, 105 C it was 0.003 to 0.056 uA (`signoff sim` of the bypass bench,
extracted core).
