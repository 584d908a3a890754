.subckt level_shifter vin vss vcore en in out

* input under cascode
* the cascode gate sits at vcore, so the lv drain stays below vcore and the shifter
* lets go of the line by itself once vcore falls below the hv threshold.
xinput source in vss vss sg13_lv_nmos w=1u l=0.5u $ low threshold, works from in at 0.9 V
xcascode drain vcore source vss sg13_hv_nmos w=0.6u l=0.5u $ narrow, releases below about 0.5 V of vcore
xload drain vss vin vin sg13_hv_pmos w=0.3u l=100u $ weak pull-up, 0.05 to 0.5 uA with in high
xw_drain drain vss cparasitic c=5f

* enable gating
xenable_p enable_b en vin vin sg13_hv_pmos w=0.6u l=0.4u
xenable_n enable_b en vss vss sg13_hv_nmos w=0.3u l=0.45u
xnor_p1 stack drain vin vin sg13_hv_pmos w=1u l=0.4u
xnor_p2 out enable_b stack vin sg13_hv_pmos w=1u l=0.4u
xnor_n1 out drain vss vss sg13_hv_nmos w=0.3u l=0.45u
xnor_n2 out enable_b vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends level_shifter
