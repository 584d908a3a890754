.subckt ldo_core vin vss vout ref ibias ampen ampenb clampon clamponb divon divonb tap fb
* tap and fb are joined one level up, so the loop can be broken without reaching inside
xamp vin vss ampen ampenb ref fb gate ibias irep error_amp
xpower vin vss vout gate tap irep clampon clamponb divon divonb power_stage
.ends ldo_core
