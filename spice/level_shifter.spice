.subckt level_shifter vin vss cascode shift_bias in out

* input under cascode
* The cascode gate sits on the detector's cascode bias and the load is 0.3 of the detector's
* reference unit, so a held line lets go at 0.25 to 0.40 V of in over corners, below the
* detector's falling trip, and the release tracks the detector's bias.
xinput source in vss vss sg13_lv_nmos w=0.15u l=16u $ weak, puts the release a quarter volt above ground at ff, 105 C
xcascode drain cascode source vss sg13_hv_nmos w=0.6u l=0.5u
xload drain shift_bias vin vin sg13_hv_pmos w=0.3u l=4u $ 0.3 unit, about 60 nA
xw_drain drain vss cparasitic c=5f

* The long input's channel charge is drawn from its drain when a line rises in a nanosecond,
* which lifts a bare drain node to about 9 V. The capacitor holds it below 1.2 V.
xsource_hold source vss cap_cmim w=5u l=5u

* release delay
* The load charges about 0.1 pF, so a line lets go 1.5 to 5.3 us after VCORE collapses, at
* least twice as late as the detector clears vcore_ok at every corner. Asserting is fast,
* because the input discharges the capacitor.
xdelay drain vss cap_cmim w=8u l=8u

* output
xout_p out drain vin vin sg13_hv_pmos w=0.6u l=0.4u
xout_n out drain vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends level_shifter
