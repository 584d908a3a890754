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

Tighter tolerances, never looser ones, in every bench and in the sign-off configuration's
options: chgtol=1e-16 (default 1e-14), trtol=3 (default 7) and abstol=1e-14 (default 1e-12).
With chgtol alone the start-up runs passed and one power-up run still failed; with trtol=3 as
well, both failing decks ran to the end (a tighter gmin alone did not help). A later power-up
run at tt, -40 C, with a 1 ms ramp to 1.6 V still stopped at VIN of 0.65 V with every
npn13G2 node at zero; a tighter abstol, vntol or gmin each let it run on, and abstol=1e-14 was
taken. A looser abstol or vntol was not taken, because the leakage and offset figures are in
the nA and mV range.

The first full sign-off run with these still lost 10 of 270 dc runs: eight at tt, -40 C, where
the operating point at VIN = 0 failed (every node of the off circuit has almost no conductance
at -40 C), and two during the transient. The options now also hold rshunt=1e12, a 1 Tohm
resistor from every node to ground, about 1 pA at 1 V, far below every current that a row
measures (the smallest, the bypass current, is some tens of nA). The three failing decks,
rerun alone, then ran to the end.

The next full run still lost 6 of the first 180 dc runs, all at -40 C, each with the bandgap
settled and its sense npn out of saturation, 0.3 to 1.3 us after the ramp to 3.3 V. Of
reltol=1e-5, vntol=1e-7, trtol=1, chgtol=1e-18, gmin=1e-15 and maxord=2, only vntol=1e-7
(default 1e-6) and gmin=1e-15 let the first of them run on; with vntol=1e-7 three of them,
rerun alone, ran to the end, and it is in the options now. The remaining steady-state failures
are in the npn13G2 model's evaluation at -40 C rather than in a circuit state: the nodes do not
move while the step collapses.

Part of the trouble was a circuit state, not tolerances: the bandgap's start-up sense npn sat
in hard saturation (see the note on the bandgap's start-up sense), and the failures after the
bandgap had settled went away with that fix.

## Load step on the extracted core

The clean-clone CI run of 2026-12-25 with the extracted core lost the load-step runs at tt, -40 C, 3.6 V (0 and 100 pF) to the same failure in `xdut.xbg.xq1_1`, at 9.73 us, during start-up and before the load step. gmin=1e-15 let those two run on but stopped the run at fast, -40 C, 3.6 V, 0 pF at 7.30 us. A step limit of 20 ns in place of 50 ns, with the bench's other options unchanged, let all four run to the end with the same figures to within 0.5 mV.

The whole bench with the 20 ns limit then lost the run at slow, -40 C, 3.6 V, 100 pF at 10.8 us instead, which had finished at 50 ns (62.06 mV, 1.2513 V). The 20 ns limit is kept because it also lets the fast-against-wcs-passives crossing at 0 pF, -40 C, 3.6 V run to the end (94.58 mV worst undershoot and 1.3042 V highest release peak over that crossing's runs), and the undershoot and release-peak rows stay on the pending list with the lost run.

## Load step from the regulating point

The load-step bench now starts from a Newton operating point at 3.3 V and 1 mA, from the same hints as the dc bench (`benches/hints.inc`), walks the supply to the run's own value and the load to 0.1 mA over 10 us, and steps at 25 us, so no run goes through start-up. A first try let the load's piecewise-linear table end at the release, and ngspice's `pwl` in a behavioural source extrapolates from its last two points, so the sink turned into a source and drove VOUT to 4.28 V at slow, -40 C, 3.6 V; the table now ends at 1 s. With that, `signoff sim signoff/bantel.toml load_step` at tt, slow and fast (36 runs, extracted core, 2026-12-25) finished every run, the lost one included (62.08 mV and 1.2511 V), with the worst undershoot 98.80 mV and the highest release peak 1.3098 V, both at slow, 105 C, 1.6 V, within 1.2 mV and 0.1 mV of the runs through start-up. The 36 runs took 734 s of CPU against 1357 s.
