# Operating point of the loop-gain testbench

## Seen

The `ac_loop` testbench takes its operating point from Newton iteration with gmin and source stepping, and where that fails from the end of a 60 us transient from zero with the supplies ramped over 20 us (`optran`). It printed `pm_deg` whenever that point regulated, so a snapshot that had not settled could give a figure. A check that compared the 60 us snapshot with a 90 us one (schematic, slow, 1.6 V, -40 C, 10 uA, 100 pF, Newton forced off) found the two 2.9 mV apart on the gate and the replica node, and with the ideal 1 mA sink of the testbench the snapshot at slow, 1.6 V, -40 C had VOUT at -19 V part way through the ramp. With the release assist the cold conditions at 300 uA to 5 mA also failed Newton iteration (see Load release overshoot).

## Cause

The transient fallback stops at a fixed time, whether or not the slow nodes (the reference, the gate through the Miller capacitor) have settled. The ideal load current source pulls VOUT far below ground while the supplies ramp, and the start-up from there is slow and not always complete in 60 us.

## Fix

- The load is `{iload} * tanh(v(vout) / 0.1)`, as in the transient testbenches. At 1.2 V it is a plain current sink, so the loop gain is unchanged, and VOUT stays above ground during the ramp.
- After the operating point the testbench runs a 10 us transient that starts from it, and takes the point as settled only if VOUT, the gate, the divider tap, the reference, `ibias`, the replica node and the tail end within 0.5 mV of it and move by less than 0.1 mV over the last 4 us. The first cut asked for 0.1 mV of agreement, which refused good Newton points (see the note on the floating node in the pass current floor). The regulating test (VOUT 1.1 to 1.3 V, reference 0.9 to 1.1 V) is kept, and `pm_deg` is printed only from a settled, regulating point.
- A failed op no longer leaves the testbench guessing at plot names: the two ac analyses are told apart by `$curplot`, and the figure needs both.

Comparing two complete fallbacks (for example 60 and 90 us) was tried and not kept. Where Newton failed, the second operating point sometimes converged by gmin stepping to the regulator's zero-current state instead, and at tt, 3.6 V, -40 C, 1 mA one run took 12 minutes. Forcing the second point from a transient alone cost 2 minutes for every run, against about 10 s now.

## Result

Figures from the full `ac_loop` run of this change are in its run table.
