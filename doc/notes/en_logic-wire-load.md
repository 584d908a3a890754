# Logic nets without wire load: start-up runs of eight minutes

## What was seen

In the full sign-off run of 2026-12-25, two `startup` runs at tt, 10 uA, -40 C and 3.6 V (0 and 100 pF) took 493 and 510 s of CPU, against about 30 s for every other run of the bench, and gave their figures all the same. A rerun of the first of them to 5.6 us with every node written spent its time in two bursts of steps of about 10 ps, at 5.048 and 5.144 us, just after EN rises.

## Cause

In those bursts the enable net of `bg_startup`, the enable nets of the level shifters and the gate nets of `en_logic` (`ampen_nand`, `clampon`, `clamponb` among them) swing the full 3.6 V in under 3 ns. Those nets carried no capacitance but the gates and junctions of their own sg13_hv devices, which at 3.6 V and -40 C drive hardest, so the edges were faster than any drawn net allows, and the step control followed each of them down to picoseconds.

## Tried, not kept

An estimated wire load of 3 fF (`cparasitic`, a few um of Metal1 and the gates it reaches) on each net of `en_logic` and `level_shifter` that carries no load of its own yet, and on the enable net of `bg_startup`. The same rerun then took 7 s in place of 250 s. `signoff sim signoff/bantel.toml startup --corner tt` then ran the two cold runs in 39 s each; every start-up figure at tt moved by at most 0.2 us (settling) and 1.3 mV (peak), and the output did not move in its fifth digit.

The same change upset the `dc` bench, whose operating points do not see a capacitor at all: `signoff sim signoff/bantel.toml dc --corner tt --at temp=-40 --samples 30` lost 1 sample of 30 in place of 5 (samples 12, 17 and 22 now finished), but spent 4381 s of CPU in place of 1394 s, and sample 8 ran into the 30-minute time-out in ngspice's transient fallback instead of ending on a timestep failure after 107 s. Why was not established; the likeliest causes, neither checked, are that the added elements change the order of the circuit matrix and with it which samples Newton and the gmin and source steps reach, and that the fallback, a transient start of the whole chip, meets the slower logic edges. The samples that finish give the same figures to 0.1 mV.

So the wire loads were not kept: they would save about 900 s of CPU in `startup` and cost more in `dc`, with a run at its time-out. They belong with a dc bench whose every sample converges by Newton, and with the drawn blocks' real wire capacitance.
