# Operating point of the loop testbenches

## Seen

The whole regulator's operating point in the `psrr` testbench failed at tt, 3.6 V, 105 C. Gmin stepping and source stepping failed, and the transient fallback that ngspice then starts ran for more than 10 minutes without ending. At tt, 1.6 V, -40 C the testbench printed nothing. The same fallback in `ac_loop` found a point on which the output did not regulate, so no figure was printed.

## Cause

The reference has a zero-current state and the control logic has latches, so Newton iteration from zero finds no point or the wrong one. The transient fallback of the operating point has no minimum step outside a transient analysis, so a step that keeps shrinking never stops it.

## Fix

The three loop testbenches were changed as follows:

- The transient fallback is switched off with `optran 1 1 1 0 10u 0`, so a point that cannot be found fails within about a minute.
- `.nodeset` hints put the reference, bias, control lines, output, feedback and gate near the enabled state, and `itl1` is raised to 1000.
- Figures are printed only if the operating point regulates (VOUT 1.1 to 1.3 V, `vref` 0.9 to 1.1 V) and every ac analysis produced its vectors. A failed point prints no figure.
- `load_step` raises EN 5 us after the start, so its first point is the quiet off state and the regulator starts up in the transient. It prints only when the transient reached its end.

With these changes the `psrr` testbench gives figures at 3.6 V and at 1.6 V, 105 C at every corner, in 5 to 60 s for each run.

## Still failing

At 1.6 V and -40 C the operating point of the whole regulator is still not found at any corner (six of the 24 `psrr` runs). Source stepping fails at once, with VIN near zero, and both gmin methods fail. Hints closer to the cold values were not tried, because the hint values cannot follow the temperature inside the deck. The row stays unmeasured at those conditions.
