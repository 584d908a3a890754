# Whole-chip transients: timestep failures in the bandgap's npn13G2 at -40 C

## What was seen

At -40 C, the start-up bench stopped with "Timestep too small ... xdut.xbg.xq1_1" about
10 us after enable, with every node of the bandgap already settled (read from a rerun that
saved them), and the power-up bench stopped the same way during a 10 us ramp at 1.6 V with
the bandgap amplifier's offset at -4 mV. With the bench's own tolerances (gear, reltol 1e-4)
4 of 16 start-up runs at tt gave no figure.

## Cause

Numerical, not a circuit state: the same decks pass with a looser abstol or vntol, and with
a tighter chgtol or trtol. The VBIC charges of the bandgap's low-current npn13G2 units at
-40 C are small enough that the default charge and truncation tolerances let the step grow
into a region where the Newton iteration no longer converges, and the step is then cut to
nothing.

## Fix

Tighter tolerances, never looser ones: chgtol=1e-16 (default 1e-14) and trtol=3 (default 7),
in every bench and in the sign-off configuration's options. With chgtol alone the start-up
runs passed and one power-up run still failed; with trtol=3 as well, both failing decks run
to the end. A tighter gmin alone did not help. A looser abstol or vntol was not taken, because the leakage and offset
figures are in the nA and mV range.
