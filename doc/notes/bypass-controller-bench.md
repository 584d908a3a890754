# Bypass benches with the controller's netlist

## What was seen

Moving the bypass and reference-observe benches onto the controller's gate-level netlist in d_cosim turned up four faults of the benches themselves:

- The tester first opened VCORE 6 us after tdo fell, as the datasheet allows at the earliest. The settled-gate window after the exit then caught the pass gate still moving and read 424 mV against the row's 5 mV, because a shifter lets go of CLAMP up to 5.3 us after the controller drops it.
- The highest VCORE through the mode changes read 2.5986 V. The exit and release windows met at the release breakpoint, so the sum of the window masks was 2 there and VOUT was counted twice.
- ngspice sets trtol to 1 for a circuit with any XSPICE device, in place of the 3 that every other bench runs with.
- With the compiled netlist missing, d_cosim only warns of mismatched port counts and runs on with a controller that never moves.

## Fix

The tester opens VCORE 16 us after tdo falls, as the earlier bench did after its last line change, so the window reads the settled gate; the datasheet's 6 us stays the tester's minimum. The mode-change mask is the sum of the windows compared with zero. The decks set `xtrtol=3`, the options' own value. Each bench checks that tdo was low and every line in its state when the tester's clock stopped, and prints a failure line and no figures otherwise, so a dead controller fails the rows.
