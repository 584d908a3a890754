.subckt bias_ref vin vss en enb ibias bias_ok

* beta multiplier
xn_diode ng ng vss vss sg13_hv_nmos w=20u l=2u ng=2
xn_ratio pgb ng ns vss sg13_hv_nmos w=80u l=2u ng=8 ; four times the diode
xrs ns vss vss rppd w=1u l=100u
xp_mirror ng pgb vin vin sg13_hv_pmos w=8u l=4u
xp_diode pgb pgb vin vin sg13_hv_pmos w=8u l=4u
xp_out ibias pgb vin vin sg13_hv_pmos w=8u l=4u ; 2 uA to the error amplifier

* start-up
xsu_pull sx vss vin vin sg13_hv_pmos w=0.3u l=150u ; weak, always on
xsu_sense sx ng vss vss sg13_hv_nmos w=20u l=2u ng=2
xkick kk sx kick_source vss sg13_hv_nmos w=1u l=1u
xr_kick kick_source vss vss rppd w=0.5u l=577u ; limits the kick to a few uA
xkick_en pgb en kk vss sg13_hv_nmos w=1u l=1u

* disable
xpgb_off pgb en vin vin sg13_hv_pmos w=1u l=0.5u
xng_off ng enb vss vss sg13_hv_nmos w=1u l=0.5u

* ready flag
xok_p bias_ok sx vin vin sg13_hv_pmos w=2u l=0.5u
xok_n bias_ok sx vss vss sg13_hv_nmos w=1u l=0.5u

* wire loads
xw_ng ng vss cparasitic c=10f
xw_pgb pgb vss cparasitic c=10f
.ends bias_ref
