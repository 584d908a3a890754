.subckt vcore_det vin vss vout en vcore_ok

* enable
xenable_p enable_b en vin vin sg13_hv_pmos w=0.6u l=0.4u
xenable_n enable_b en vss vss sg13_hv_nmos w=0.3u l=0.45u

* reference current, about 0.2 uA
xunit bias_n bias_n vss vss sg13_lv_nmos w=1u l=4u $ unit of the 8:1 pair, weak inversion
xwide cascode_b bias_n degen vss sg13_lv_nmos w=8u l=4u ng=8 $ eight units
xdegen degen vss vss rppd w=0.5u l=1400u $ sets the current, about 360 kohm
xstack_a bias_c bias_c lift vss sg13_hv_nmos w=1u l=4u $ long, lifts the cascode bias
xlift lift lift bias_n vss sg13_lv_nmos w=4u l=4u $ drain room for the degenerated sense device
xstack_b mirror bias_c cascode_b vss sg13_hv_nmos w=4u l=1u $ keeps xwide below 1.5 V
xmirror mirror mirror vin vin sg13_hv_pmos w=1u l=4u $ long for matching at 0.2 uA
xmirror_a bias_c mirror vin vin sg13_hv_pmos w=1u l=4u

* start-up
* the kick leg sinks three units once the loop runs, far more than the long load gives,
* so xkick is off in operation.
xkick_load kick bias_c vin vin sg13_hv_pmos w=0.3u l=200u $ weak, and weaker still once bias_c rises
xkick_cascode kick bias_c kick_source vss sg13_hv_nmos w=1u l=1u
xkick_sense kick_source bias_n vss vss sg13_lv_nmos w=3u l=4u ng=3 $ three units
xkick mirror kick vss vss sg13_hv_nmos w=0.3u l=20u $ long, a gentle start without overshoot at 3.6 V
xkick_hold kick vss cap_cmim w=12u l=12u $ about 0.2 pF, keeps the rise of bias_c from lifting kick above VIN

* sense
* the trip is the sum of the long device's gate voltage, a wide diode and the drop across
* rppd at the reference current. The diode falls with temperature and the other two rise,
* so the trip stays between 0.56 and 0.73 V.
xsense sense_source vout sense_degen vss sg13_lv_nmos w=0.5u l=50u $ long, rising with temperature at this density
xsense_diode sense_degen sense_degen sense_low vss sg13_lv_nmos w=20u l=1u $ wide diode, falls with temperature
xsense_degen sense_low vss vss rppd w=0.5u l=1500u $ ratio to xdegen sets the drop
xsense_cascode sense bias_c sense_source vss sg13_hv_nmos w=10u l=0.5u $ wide, leaves drain room for xsense
xsource_clamp sense_source sense_source vout vss sg13_lv_nmos w=0.5u l=1u $ while VOUT is below the trip, the cascode's leakage would lift the sense drain above bias_c; this diode holds it a threshold above VOUT, and is off in operation
xpull sense mirror vin vin sg13_hv_pmos w=1u l=4u $ one unit of reference current
xpull_extra extra mirror vin vin sg13_hv_pmos w=1u l=30u $ about 0.15 unit, the hysteresis
xhysteresis sense ok_h extra vin sg13_hv_pmos w=1u l=0.4u
xw_sense sense vss cparasitic c=5f

* disable
xoff_n bias_n enable_b vss vss sg13_hv_nmos w=0.3u l=0.45u
xoff_c bias_c enable_b vss vss sg13_hv_nmos w=0.3u l=0.45u
xoff_p mirror en vin vin sg13_hv_pmos w=0.3u l=0.4u
xoff_sense sense en vin vin sg13_hv_pmos w=0.3u l=0.4u
xoff_kick kick enable_b vss vss sg13_hv_nmos w=0.3u l=0.45u
xoff_source sense_source enable_b vss vss sg13_hv_nmos w=0.3u l=0.45u $ holds the sense drain low while disabled, else cascode leakage lifts it towards VIN

* output
xok_p ok_h sense vin vin sg13_hv_pmos w=0.6u l=0.4u
xok_n ok_h sense vss vss sg13_hv_nmos w=0.3u l=0.45u
xnand_p1 ok_b ok_h vin vin sg13_hv_pmos w=0.6u l=0.4u
xnand_p2 ok_b en vin vin sg13_hv_pmos w=0.6u l=0.4u
xnand_n1 ok_b ok_h nand_mid vss sg13_hv_nmos w=0.6u l=0.45u
xnand_n2 nand_mid en vss vss sg13_hv_nmos w=0.6u l=0.45u

* core-level driver on vout
* hv devices because the gate swings to VIN. The narrow NMOS keeps the leakage drawn
* from a forced VCORE in the pA range.
xout_p vcore_ok ok_b vout vout sg13_hv_pmos w=2u l=0.4u $ wide, drives with only VOUT of gate drive
xout_n vcore_ok ok_b vss vss sg13_hv_nmos w=0.3u l=0.45u $ narrow, low leakage from vout
.ends vcore_det
