.subckt bantel vin vss vout en amp_off clamp div_open ref_obs vcore_ok atest

* reference
xstart vin vss bgen kick bg_startup
xbg vin vss bgen bgenb kick vref bandgap
xbias vin vss bgen bgenb ibias bias_ok bias_ref

* control
xlogic vin vss en bias_ok vcore_ok_h amp_off_h clamp_h div_open_h ref_obs_h
+ bgen bgenb ampen ampenb clampon clamponb divon divonb aton atonb en_logic
xls_amp vin vss cascode shift_bias amp_off amp_off_h level_shifter
xls_clamp vin vss cascode shift_bias clamp clamp_h level_shifter
xls_div vin vss cascode shift_bias div_open div_open_h level_shifter
xls_obs vin vss cascode shift_bias ref_obs ref_obs_h level_shifter
xdet vin vss vout vcore_ok vcore_ok_h cascode shift_bias vcore_det

* regulator
xcore vin vss vout vref ibias ampen ampenb clampon clamponb divon divonb fb fb ldo_core

* test pin
xatest vref atest aton atonb vin vss tgate

* wire loads
xw_vref vref vss cparasitic c=50f
xw_ibias ibias vss cparasitic c=30f
xw_bias_ok bias_ok vss cparasitic c=10f
xw_vcore_ok_h vcore_ok_h vss cparasitic c=10f
xw_cascode cascode vss cparasitic c=20f
xw_shift_bias shift_bias vss cparasitic c=20f
.ends bantel
