.subckt bg_startup vin vss en kick

* local enable inverter
xinv_p enl en vin vin sg13_hv_pmos w=0.5u l=0.5u
xinv_n enl en vss vss sg13_hv_nmos w=0.5u l=0.5u

* kick bias
xpull top vss vin vin sg13_hv_pmos w=0.3u l=150u ; weak, about 0.2 uA
xswitch kick enl top vin sg13_hv_pmos w=0.5u l=0.5u
xdiode1 kick kick mid1 vss sg13_hv_nmos w=2u l=1u ; three gate drops set the kick level
xdiode2 mid1 mid1 mid2 vss sg13_hv_nmos w=2u l=1u
xdiode3 mid2 mid2 vss vss sg13_hv_nmos w=2u l=1u
xoff kick enl vss vss sg13_hv_nmos w=0.3u l=0.5u ; small gate, little coupling from the enable edge
.ends bg_startup
