# Floating node in the pass current floor

## Seen

The `dc` testbench lost 44 of its 270 sample runs in a full sign-off run (schematic). Newton iteration with gmin and source stepping failed at the first point, and ngspice's transient fallback then stopped on a timestep failure or ran for up to 29 minutes. At tt, -40 C, sample 13 failed even from hints taken from a settled transient of the same sample, and its ngspice debug output showed singular matrices in the bandgap's npn arrays and a NaN on VIN during gmin stepping. Separately, `ac_loop` refused 6 of its 120 points, because the 10 us transient started from a Newton solution came to rest 0.12 to 0.14 mV away from it.

## Cause

While the pass current is above the floor, the floor's replica pulls `floor_sense` to VIN, its mirror is off, and nothing but leakage sets `floor_pull`, which drives two high-gain outputs (the gate pull-down, ten times, and the assist hold-off). In the settled transient of sample 13 the node sat at 0.43 V and was still moving. Ideal 10 Mohm resistors on four idle nodes of the amplifier, added to a scratch netlist, let the same sample converge by Newton in 8.6 s, and the one on `floor_pull` alone was enough.

## Fix

A bleed of 0.1 uA from `ibias` (`xfloor_bleed`, w=0.5u l=4u beside the 10u/4u bias diode) holds `floor_pull` at ground while the floor is idle. It shifts the floor's threshold by about 4 %. With it, 25 of the 30 samples at tt, -40 C converged by Newton (sample 13 among them). The other five still need the transient fallback or fail, so the accuracy rows stay on the pending list (see the note on the dc testbench).

The 0.12 to 0.14 mV rest offset in `ac_loop` remained at some cold Newton points after the bleed, with the reference and VOUT moving and the bandgap's mirror gate moving 20 uV. The testbench therefore accepts a point within 0.5 mV of its transient end, and also asks that the last 4 us move by less than 0.1 mV. An unsettled fallback snapshot was 2.9 mV away.
