# Start-up bench: two runs slowed by the sparse matrix order

## What was seen

Two runs of the start-up bench (ff, -40 C, 1.6 V, 10 uA, 0 and 100 pF) took about 650 s each in every clean-clone CI run, against under 70 s for every other run of the bench. Their time points cluster at the EN edges, which looked like a timestep problem.

## Cause

The step count was normal: 2917 accepted points against about 3000 in the other runs, and a similar number of Newton iterations. The cost of each step was not. With `rusage all`, the slow run had 120620 fill-in non-zeroes in the matrix against 2752 in the same point at 5 mA, and spent 484 of its 554 s of CPU in factorization. The fill-in was already there 50 ns into the run, so the order was set at the operating point.

Every cold run at 1.6 V fails Newton, both gmin steppings and source stepping with EN low, and ends in ngspice's transient operating point. Sparse orders the matrix on its first factorization there and keeps that order for the whole run. Only at 10 uA and ff did that order come out dense. With KLU in place of Sparse the operating point stopped on a singular matrix at the internal node of the bandgap filter's rppd, a column that is nearly empty while everything is off.

## Fix

The bench raises Sparse's relative pivot threshold from 1e-3 to 1e-2 (`.option pivrel=1e-2`). The two runs then take about 50 s each, with their output figures unchanged to the last printed digit. In the clean-clone CI run of ed28930, every output figure of the 73 runs stayed within 0.1 mV of the CI run of a94ab6f and every settling time within 0.13 us. Two runs became slower (ss, -40 C, 1.6 V, 5 mA, 0 and 100 pF). One of them, run by hand, took 155 s of CPU against about 50 s, still well short of the two that the threshold cures.

A plain `op` before the transient also gave a good order for the two runs, with identical figures, but it made the run at ff, -40 C, 1.6 V with the bandgap offset at -4 mV run for over six minutes, and it made two line-step runs four to five times slower, so it was not kept. The line-step bench has one run with the same dense order (ss, -40 C, 10 uA, about 120 s). The raised threshold cured it as well, but moved that run's dip by 0.11 mV, so the line-step bench keeps the default.

## Operating point from hints with EN low

Every run at 1.6 V still reached its EN-low operating point through gmin stepping, source stepping and ngspice's transient operating point, and the order that the fallback left was again dense in some runs. At ss, -40 C, 1.6 V, 5 mA the operating point alone took 4186 iterations and about 40 s of CPU with 37496 fill-in non-zeroes, and the whole run about 190 s.

The bench now starts from `.nodeset` hints of the whole regulator with EN low, settled at tt without mismatch at -40, 27 and 105 C and at 1.6 and 3.6 V (`make hints`). The deck picks the set of the nearest temperature and supply. From these hints the same operating point converges by Newton in 25 iterations and 1.4 s, with 2555 fill-in non-zeroes (the run's deck by hand, operating point only). The runs with the bandgap amplifier's offset stop as EN falls at 75 us, because their rows read only the output after enable, so they print no peak, and their junction stress covers the enable alone.

`signoff sim signoff/bantel.toml startup` over all 73 runs (extracted core, the other blocks from their schematics, 2026-12-26, the old and new bench side by side on the same machine) took 3538 s of user CPU against 4403 s for the old bench. With both benches and other simulations sharing the machine, the longest run took 201 s of wall time against 523 s, and the two runs at ss, -40 C, 1.6 V, 5 mA took 137 and 177 s against 523 and 521 s. Against the old bench, the output moved by at most 0.104 mV (ss, -40 C, 1.6 V, offset -4 mV, 1.176586 against 1.176690 V), the peak by at most 0.10 mV and the settling time by at most 0.14 us. Every output that moved by more than 50 uV is a run at -40 C and 1.6 V, where the old start was the transient operating point. That start leaves a slow node short of its DC value, and the difference still shows 70 us after enable. The new start is the settled EN-low state that the rows describe, so the new figures are kept although one output moved by 4 uV more than the 0.1 mV that the bench's other changes were held to.

The line-step bench starts from the same state at 1.6 V. With the same hints its peak moved by up to 0.15 mV (ss, -40 C, 1 mA) for 24 % less CPU, so it keeps ngspice's own start.
