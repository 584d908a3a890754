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
alone. While EN is low the amplifier is off and the clamp holds the pass gate at VIN inside
en_logic. A first cut still gated the level shifters by EN, so every line read low while EN
was low and the divider closed across the forced VCORE (39 to 63 uA from the tester, found by
an independent review). The shifters now have no EN input, so the lines and the arming
latch hold through the pulse, and the divider stays open. The detector and its shifter bias
leg now draw 0.24 to 0.66 uA from VIN also while EN is low (the shutdown current of the
`quiescent` bench at slow, tt and fast).

The `bypass` bench drops EN for 5 us while the tester holds 0.9 V, and the `bypass_en_pulse`
row holds the current out of the regulator into the tester after EN returns to at most 1 uA.
At the slow and fast corners it was at most 0.059 uA (`signoff sim` of the bypass bench at
both supply and temperature ends, extracted core, 2026-12-25).
