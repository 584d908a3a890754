# vcore_det: sense drain at 1.85 V after enable

## What was seen

The start-up bench's junction-stress figure at tt, 105 C, 3.6 V and 5 mA printed 1.85 V on
the drain of the lv sense device (xsense, drain to bulk), against the 1.5 V rating. A rerun
that saved the detector's nodes put the peak about 3 us after enable, while VOUT was still
below the trip and bias_c had risen to 1.39 V.

## Cause

With VOUT below the trip, the sense device carries nothing, and its drain is held only by
the hv cascode above it. A cascode with almost no current sits with its source above its
own gate, by as much as its subthreshold leakage at 105 C asks, so the drain rose to about
0.45 V above bias_c. With EN low, nothing held the drain at all.

## Fix

A diode-connected lv NMOS from the drain to VOUT holds the drain a threshold above VOUT while
the sense device is off, and is off in operation (its gate-source voltage is then about
-1 V). A small hv NMOS pulls the drain to ground while the detector is disabled. The rerun
is in the start-up rows of the full sign-off run.
