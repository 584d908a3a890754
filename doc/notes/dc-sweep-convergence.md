# dc bench: the .dc sweep does not converge

The first cut of the dc bench swept VIN from 1.6 to 3.6 V and the load from 10 uA to 5 mA with a nested `.dc`. On the whole regulator (schematic, tt with mismatch, -40 C) ngspice found the operating point at 3.3 V and 1 mA in about 3 s, but the first point of every `.dc` failed: dynamic and true gmin stepping and source stepping all failed, and the transient operating point stopped with a timestep error after several minutes. Starting the sweep at 3.3 V and 1 mA, or stepping up and down from there, did not help, and neither did `itl2=500`.

The cause is that ngspice solves each `.dc` start point from scratch with the sweep's iteration limits, and the whole regulator has several high-gain loops and weakly held nodes that gmin and source stepping do not lead to the regulating state.

The bench now solves one operating point at 3.3 V and 1 mA and then steps line and load as plateaus of a transient (VIN 1.6, 2.4 and 3.6 V, each with 10 uA, 1 mA and 5 mA, held 15 us). Each plateau's output is its average over its last 2 us. The line and load extremes of the specification are all visited, so the lowest and highest plateaus are the bench's figures.
