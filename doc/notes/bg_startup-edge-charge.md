# Start-up kick node at the enable edge

The first start-up cut lifted `kick` with a 0.38 pF cap_cmim from `en`. On the falling enable edge the same capacitor pushed `kick` below ground, and with fast edges it drove the clamp diodes hard at every edge. It was removed together with the sense cascode fix in the bandgap.

Without it, a scratch transient of the reference blocks with 2 ns enable edges (tt, 3.6 V, 105 C) showed `kick` at -0.8 V just after the rising edge. The gating switch sat between VIN and the long pull-up (w=0.3u l=150u). When the switch closed, the pull-up's channel formed, and its drain side drew part of the channel charge (a few hundred fC) out of `kick`, which has only some tens of fF.

The long pull-up is now always on and charges its own drain node to VIN while disabled, and the switch sits between that node and `kick`. When the switch closes, the stored charge lifts `kick` instead of pulling it down, so the charge that the capacitor used to give now comes from the pull-up. The weak pull-down `xoff` was shortened to l=0.5u because it no longer has to spare a boost. The lowest `kick` voltage is now -0.21 V at any corner (fast, 3.6 V, -40 C, falling edge).
