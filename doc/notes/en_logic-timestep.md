# en_logic: timestep failures at enable and test-line edges

## What was seen

The block testbench stopped with "timestep too small" at ff, -40 C, 1.6 V, each time at a
test-line or VCORE edge, with ngspice naming the EN node. An rppd series resistor at the EN
input moved the failure to 105 C at 3.6 V. In the whole regulator the bandgap's npn stopped
the transient when the error amplifier was switched back on at the end of a bypass exit (tt
and ff, 105 C, 3.6 V).

## Cause

The first failures are numerical. They disappear with a 20 ns step limit or with a shunt
conductance on every node, and came back with the r3_cmc resistor at the input. The second
one follows a real event: the error amplifier's input pair injects charge into vref when its
tail switches on in a few ns.

## Fix

The EN input drives the inverter gates directly, with 50 fF of wire load and no series
resistor. The benches that run the test path limit the step to 20 ns. `ampen` and `ampenb` are each
driven by a weak inverter into 0.2 pF, so the amplifier switches over about 100 ns. The bypass
bench then completes at tt, slow and fast, 105 C, at both supply ends. At ff, -40 C, 1.6 V it
still stops in the bandgap's npn 40 ns after AMP_OFF falls during the exit, so that crossing
is not yet covered.
