# Bias reference kick current

In the whole regulator at tt, 3.6 V, 105 C, the startup bench stopped with "Timestep too small" 65 ns after the enable edge (t = 20.065 us), naming `xdut.xbg.xq1_1`. The bandgap was not the cause. With the bandgap replaced by an ideal 1.0 V source in a scratch copy of the run, the same run still stopped at the same time, now at node `vin`, and with the bias reference replaced by a current source it ran through.

The bias reference's start-up device (`xkick`, w=1u l=1u) had its gate at the start-up node, which sits at VIN while the reference is off, and nothing limited its current. When the enable switch in series closed, it pulled the PMOS mirror gate `pgb` to ground, so the three mirror devices conducted with the full supply across their gates for a moment and drove a large current step into the error amplifier's bias and the supply.

The kick device now has a 300 kOhm rppd in its source, which holds its current to a few uA. The same scratch run, with every block real, then passed the enable edge. The reference still reaches its operating point in a plain `op` at every corner, at both supply ends and both temperature ends.
