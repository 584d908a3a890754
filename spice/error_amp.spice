.subckt error_amp vin vss en enb ref fb gate ibias irep

* input pair
xin_fb mirror fb tail vss sg13_hv_nmos w=40u l=2u ng=4 $ weak inversion, offset
xin_ref gate ref_soft tail vss sg13_hv_nmos w=40u l=2u ng=4 $ weak inversion, offset
* reference soft start
* 1 Mohm and 2 pF, about 2 us: the bandgap overshoots by up to 0.17 V for about 1 us when
* it starts during a fast VIN ramp, and VOUT would follow it. The gate draws no current,
* so the filter adds no DC error, and it lies outside the regulator's loop.
xr_soft ref ref_soft vss rppd w=0.5u l=1920u $ 1 Mohm
xc_soft ref_soft vss cap_cmim w=36u l=36u $ 2 pF

* mirror load
* the mirror must carry the largest tail that the replica can ask for at 1.6 V
* or it collapses, the gate falls, the replica raises the tail further and the amplifier latches
xload_diode mirror mirror vin vin sg13_hv_pmos w=40u l=1u ng=4 $ carries the largest tail at 1.6 V
xload_out gate mirror vin vin sg13_hv_pmos w=40u l=1u ng=4 $ carries the largest tail at 1.6 V

* tail from ibias
xbias_diode ibias ibias vss vss sg13_hv_nmos w=10u l=4u ng=1 $ 2 uA, low vdsat
xbias_tail tail ibias vss vss sg13_hv_nmos w=30u l=4u ng=3 $ 6 uA, slew at light load

* tail from replica
xrep_diode irep irep vss vss sg13_hv_nmos w=4u l=4u ng=1 $ 5 uA at full load
xrep_tail tail irep vss vss sg13_hv_nmos w=12u l=4u ng=3 $ 15 uA at full load

* off state
xbias_off ibias enb vss vss sg13_hv_nmos w=1u l=0.5u $ switch only
xrep_off irep enb vss vss sg13_hv_nmos w=1u l=0.5u $ switch only
xkeep_top keep_high en vin vin sg13_hv_pmos w=0.3u l=30u $ three in series, under 1 uA at ff and -40 C
xkeep_middle keep_low en keep_high vin sg13_hv_pmos w=0.3u l=30u $ three in series, under 1 uA at ff and -40 C
xkeep_bottom gate en keep_low vin sg13_hv_pmos w=0.3u l=30u $ three in series, under 1 uA at ff and -40 C

* wire loads
xw_tail tail vss cparasitic c=20f
xw_mirror mirror vss cparasitic c=20f
.ends error_amp
