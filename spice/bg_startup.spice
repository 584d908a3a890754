.subckt bg_startup vin vss en kick

* local enable inverter
xinv_p enl en vin vin sg13_hv_pmos w=0.5u l=0.5u
xinv_n enl en vss vss sg13_hv_nmos w=0.5u l=0.5u

* kick bias
xswitch top enl vin vin sg13_hv_pmos w=0.5u l=0.5u
xpull kick vss top vin sg13_hv_pmos w=0.3u l=150u ; weak, about 0.2 uA
xdiode1 kick kick mid1 vss sg13_hv_nmos w=2u l=1u ; three gate drops set the kick level
xdiode2 mid1 mid1 mid2 vss sg13_hv_nmos w=2u l=1u
xdiode3 mid2 mid2 vss vss sg13_hv_nmos w=2u l=1u
xoff kick enl vss vss sg13_hv_nmos w=0.3u l=10u ; weak, so the boost survives the edge

* The pull-up gives only about 30 nA at 1.6 V, so the rising enable
* lifts kick through this capacitor and the diodes clamp it.
xboost en kick cap_cmim w=16u l=16u
.ends bg_startup
