# Logic nets without wire load: start-up runs of eight minutes

## Design

`en_logic`, `level_shifter` and `bg_startup` carry no wire load on their logic nets until they are drawn. Only the nets with a capacitor of their own are loaded (`en`, `ampen`, `ampenb`, `clampon`, `clamponb` and the shifters' `drain`).

## Cause

In the full sign-off run of 2026-12-25 (schematic), two `startup` runs at tt, 10 uA, -40 C and 3.6 V (0 and 100 pF) took 493 and 510 s of CPU, against about 30 s for every other run of the bench. A rerun of the first of them to 5.6 us with every node written spent its time in two bursts of steps of about 10 ps, at 5.048 and 5.144 us, just after EN rises. In those bursts the enable net of `bg_startup`, the level shifters' enables and the gate nets of `en_logic` (`ampen_nand`, `clampon`, `clamponb` among them) swing the full 3.6 V in under 3 ns. They carried no capacitance but the gates and junctions of their own sg13_hv devices, which drive hardest at 3.6 V and -40 C, so the edges were faster than any drawn net allows, and the step control followed each of them down to picoseconds.

## Estimated loads, tried again and not kept

An estimated wire load of 3 fF (`cparasitic`, a few um of Metal1 and the gates it reaches) on every unloaded net of `en_logic` and `level_shifter` and on the enable net `enl` of `bg_startup` was tried again with the present dc bench.


`signoff sim signoff/bantel.toml startup` at every row's point (73 runs, extracted core, the other blocks from their schematics, with the loads) took 1905 s of CPU, against 2892 s in the full run of 2026-12-25 on the schematic without them. The two cold runs at tt, 10 uA, -40 C and 3.6 V took 30 and 29 s, the longest run of the bench 37 s, and the mean 26 s. They settle in 8.4 us to 1.19985 V with a peak of 1.2166 and 1.2169 V. The rows' figures at their worst points are 1.1911 V lowest output, 28.0 us settling, 1.2254 V peak and 1.3139 V junction stress.

One run gave no figure: slow, -40 C, 3.6 V with the bandgap amplifier's offset at +4 mV stopped on an npn13G2 timestep failure at 13.1 us, after the edges, so the startup_offset row printed no figure in that run. The same deck without the loads, run directly in ngspice, finished with 1.22925 V and 9.79 us, so the loads were not kept: they cost a figure of a row.

The dc bench does not see the loads at its grid points: at tt, -40 and 27 C, 30 samples each, the figures with and without them agree to the last printed digit.

## Earlier trial

The same loads were first dropped because the dc bench of that time, a `.dc` sweep that fell back to ngspice's transient operating point, lost a sample to its time-out with them. The present dc bench has no fallback and does not see them. The loads belong with a fix for the npn13G2 timestep failure of the cold start-up run, or with the drawn blocks' own wire capacitance.
