.subckt vcore_det vin vss vout vcore_ok vcore_ok_h cascode shift_bias

* reference current, about 0.2 uA
* The detector runs whenever VIN is up, with no enable, so that vcore_ok reports VCORE alone
* and a tester that holds VCORE in bypass keeps the controller and the macro armed through an
* EN pulse.
xunit bias_n bias_n vss vss sg13_lv_nmos w=1u l=4u $ unit of the 8:1 pair, weak inversion
xwide cascode_b bias_n degen vss sg13_lv_nmos w=8u l=4u ng=8 $ eight units
xdegen degen vss vss rppd w=0.5u l=1400u $ sets the current, about 360 kohm
xstack_a cascode cascode lift vss sg13_hv_nmos w=1u l=4u $ long, lifts the cascode bias
xlift lift lift bias_n vss sg13_lv_nmos w=4u l=4u $ drain room for the degenerated sense device
xstack_b mirror cascode cascode_b vss sg13_hv_nmos w=4u l=1u $ keeps xwide below 1.5 V
xmirror mirror mirror vin vin sg13_hv_pmos w=1u l=4u $ long for matching at 0.2 uA
xmirror_a cascode mirror vin vin sg13_hv_pmos w=1u l=4u

* level shifters' bias
* a leg of its own, so the shifters' drain swings kick this diode and not the reference's mirror
xshift_sink shift_source bias_n vss vss sg13_lv_nmos w=1u l=4u $ one unit
xshift_cascode shift_bias cascode shift_source vss sg13_hv_nmos w=1u l=1u $ keeps the lv drain below 1 V
xshift_diode shift_bias shift_bias vin vin sg13_hv_pmos w=1u l=4u
xshift_hold vin shift_bias cap_cmim w=12u l=12u $ about 0.2 pF, holds the bias while four drains swing

* start-up
* the kick leg sinks three units once the loop runs, far more than the long load gives,
* so xkick is off in operation.
xkick_load kick cascode vin vin sg13_hv_pmos w=0.3u l=200u $ weak, and weaker still once the cascode bias rises
xkick_cascode kick cascode kick_source vss sg13_hv_nmos w=1u l=1u
xkick_sense kick_source bias_n vss vss sg13_lv_nmos w=3u l=4u ng=3 $ three units
xkick mirror kick vss vss sg13_hv_nmos w=0.3u l=20u $ long, a gentle start without overshoot at 3.6 V
xkick_hold kick vss cap_cmim w=12u l=12u $ about 0.2 pF, keeps the rise of the cascode bias from lifting kick above VIN

* sense
* the trip is the sum of the long device's gate voltage, a wide diode and the drop across
* rppd at the reference current. The diode falls with temperature and the other two rise,
* so the trip stays between 0.56 and 0.73 V.
xsense sense_source vout sense_degen vss sg13_lv_nmos w=0.5u l=50u $ long, rising with temperature at this density
xsense_diode sense_degen sense_degen sense_low vss sg13_lv_nmos w=20u l=1u $ wide diode, falls with temperature
xsense_degen sense_low vss vss rppd w=0.5u l=1500u $ ratio to xdegen sets the drop
xsense_cascode sense cascode sense_source vss sg13_hv_nmos w=10u l=0.5u $ wide, leaves drain room for xsense
xsource_bleed sense_source bias_n vss vss sg13_lv_nmos w=0.15u l=10u $ about 1/16 unit, small gate so a trip does not kick bias_n, holds the sense drain below the cascode bias while VOUT is low
xpull sense mirror vin vin sg13_hv_pmos w=1u l=4u $ one unit of reference current
* The switch sits on the VIN side and the source is small, so switching it neither dumps the
* charge of a large drain into sense nor kicks the mirror's gate.
xhysteresis extra vcore_ok_h vin vin sg13_hv_pmos w=1u l=0.4u
xpull_extra sense mirror extra vin sg13_hv_pmos w=0.3u l=8u $ about 0.15 unit, the hysteresis
xw_sense sense vss cparasitic c=5f

* outputs
xok_p vcore_ok_h sense vin vin sg13_hv_pmos w=0.6u l=0.4u
xok_n vcore_ok_h sense vss vss sg13_hv_nmos w=0.3u l=0.45u
xokb_p ok_b vcore_ok_h vin vin sg13_hv_pmos w=0.6u l=0.4u
xokb_n ok_b vcore_ok_h vss vss sg13_hv_nmos w=0.3u l=0.45u

* core-level driver on vout
* hv devices because the gate swings to VIN. The pull-down is driven from the VIN side, so
* vcore_ok is held low at any VCORE below the trip, also where the pull-up has no gate drive.
* The narrow NMOS keeps the leakage drawn from a forced VCORE in the pA range.
xout_p vcore_ok ok_b vout vout sg13_hv_pmos w=2u l=0.4u $ wide, drives with only VOUT of gate drive
xout_n vcore_ok ok_b vss vss sg13_hv_nmos w=0.3u l=0.45u $ narrow, low leakage from vout
.ends vcore_det
