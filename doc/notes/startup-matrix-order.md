# Start-up bench: two runs slowed by the sparse matrix order

## What was seen

Two runs of the start-up bench (ff, -40 C, 1.6 V, 10 uA, 0 and 100 pF) took about 650 s each in every clean-clone CI run, against under 70 s for every other run of the bench. Their time points cluster at the EN edges, which looked like a timestep problem.

## Cause

The step count was normal: 2917 accepted points against about 3000 in the other runs, and a similar number of Newton iterations. The cost of each step was not. With `rusage all`, the slow run had 120620 fill-in non-zeroes in the matrix against 2752 in the same point at 5 mA, and spent 484 of its 554 s of CPU in factorization. The fill-in was already there 50 ns into the run, so the order was set at the operating point.

Every cold run at 1.6 V fails Newton, both gmin steppings and source stepping with EN low, and ends in ngspice's transient operating point. Sparse orders the matrix on its first factorization there and keeps that order for the whole run. Only at 10 uA and ff did that order come out dense. With KLU in place of Sparse the operating point stopped on a singular matrix at the internal node of the bandgap filter's rppd, a column that is nearly empty while everything is off.

## Fix

The bench raises Sparse's relative pivot threshold from 1e-3 to 1e-2 (`.option pivrel=1e-2`). The two runs then take about 50 s each, with their output figures unchanged to the last printed digit. In the clean-clone CI run of ed28930, every output figure of the 73 runs stayed within 0.1 mV of the CI run of a94ab6f and every settling time within 0.13 us. Two runs became slower (ss, -40 C, 1.6 V, 5 mA, 0 and 100 pF). One of them, run by hand, took 155 s of CPU against about 50 s, still well short of the two that the threshold cures.

A plain `op` before the transient also gave a good order for the two runs, with identical figures, but it made the run at ff, -40 C, 1.6 V with the bandgap offset at -4 mV run for over six minutes, and it made two line-step runs four to five times slower, so it was not kept. The line-step bench has one run with the same dense order (ss, -40 C, 10 uA, about 120 s). The raised threshold cured it as well, but moved that run's dip by 0.11 mV, so the line-step bench keeps the default.
