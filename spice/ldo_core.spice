.subckt ldo_core vin vss vout ref ibias ampen ampenb clampon clamponb divon divonb
xamp vin vss ampen ampenb ref fb gate ibias irep error_amp
xpower vin vss vout gate fb irep clampon clamponb divon divonb power_stage
.ends ldo_core
