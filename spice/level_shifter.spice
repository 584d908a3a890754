.subckt level_shifter vin vss cascode en in out

* input under cascode
* The cascode gate sits on the detector's cascode bias, not on VCORE, so the line lets go at
* the lv input's threshold, well below the detector's falling trip, and the lv drain stays a
* threshold below that bias.
xinput source in vss vss sg13_lv_nmos w=0.5u l=2u $ long, lets go at 0.15 to 0.5 V of in over corners
xcascode drain cascode source vss sg13_hv_nmos w=0.6u l=0.5u
xload drain vss vin vin sg13_hv_pmos w=0.3u l=60u $ weak pull-up, 0.1 to 0.6 uA with in high, above the input leakage at 105 C
xw_drain drain vss cparasitic c=5f

* enable gating
xenable_p enable_b en vin vin sg13_hv_pmos w=0.6u l=0.4u
xenable_n enable_b en vss vss sg13_hv_nmos w=0.3u l=0.45u
xnor_p1 stack drain vin vin sg13_hv_pmos w=1u l=0.4u
xnor_p2 out enable_b stack vin sg13_hv_pmos w=1u l=0.4u
xnor_n1 out drain vss vss sg13_hv_nmos w=0.3u l=0.45u
xnor_n2 out enable_b vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends level_shifter
