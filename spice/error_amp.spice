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
xbias_tail tail ibias vss vss sg13_hv_nmos w=40u l=4u ng=4 $ 8 uA, slew at light load

* tail from replica
xrep_diode irep irep vss vss sg13_hv_nmos w=4u l=4u ng=1 $ 5 uA at full load
xrep_tail tail irep vss vss sg13_hv_nmos w=12u l=4u ng=3 $ 15 uA at full load

* release assist
* A quarter copy of the fb side's current is compared with 0.15 of the tail. Once the fb
* side carries more than 0.6 of the tail (fb about 17 mV above ref when hot) the excess is
* mirrored up 64 times into a pull-up on the gate. It is off at balance, so the loop gain
* is unchanged, but a load release no longer waits for the tail to slew the gate.
xassist_sense assist mirror vin vin sg13_hv_pmos w=10u l=1u ng=1 $ a quarter of the load
xassist_bias assist ibias vss vss sg13_hv_nmos w=6u l=4u ng=1 $ 0.15 of the ibias tail
xassist_rep assist irep vss vss sg13_hv_nmos w=1.8u l=4u ng=1 $ 0.15 of the replica tail
xassist_diode assist assist vss vss sg13_hv_nmos w=2u l=1u
xassist_n assist_p assist vss vss sg13_hv_nmos w=16u l=1u ng=8 $ eight times
xassist_diode_p assist_p assist_p vin vin sg13_hv_pmos w=2u l=1u
xassist_up gate assist_p vin vin sg13_hv_pmos w=16u l=1u ng=8 $ eight times

* pass current floor
* a 1/50 replica of the pass device is compared with 0.4 uA; below about 20 uA of pass
* current the difference is mirrored up 60 times into a pull-down on the gate, which beats
* the whole tail, so the amplifier cannot drive the pass device fully off while it is on.
xfloor_rep floor_sense gate vin vin sg13_hv_pmos w=50u l=0.5u ng=5 $ 1/50 of pass
xfloor_sink floor_sense ibias vss vss sg13_hv_nmos w=2u l=4u $ 0.4 uA
xfloor_diode floor_sense floor_sense vin vin sg13_hv_pmos w=2u l=1u
xfloor_mirror floor_pull floor_sense vin vin sg13_hv_pmos w=12u l=1u ng=6 $ six times
xfloor_pull_diode floor_pull floor_pull vss vss sg13_hv_nmos w=2u l=1u
xfloor_out gate floor_pull vss vss sg13_hv_nmos w=20u l=1u ng=10 $ ten times
xfloor_assist assist floor_pull vss vss sg13_hv_nmos w=6u l=1u ng=3 $ three times, holds the assist off
xfloor_bleed floor_pull ibias vss vss sg13_hv_nmos w=0.5u l=4u $ 0.1 uA, so floor_pull never floats

* off state
xbias_off ibias enb vss vss sg13_hv_nmos w=1u l=0.5u $ switch only
xrep_off irep enb vss vss sg13_hv_nmos w=1u l=0.5u $ switch only
xkeep_top keep_high en vin vin sg13_hv_pmos w=0.3u l=30u $ three in series, under 1 uA at ff and -40 C
xkeep_middle keep_low en keep_high vin sg13_hv_pmos w=0.3u l=30u $ three in series, under 1 uA at ff and -40 C
xkeep_bottom gate en keep_low vin sg13_hv_pmos w=0.3u l=30u $ three in series, under 1 uA at ff and -40 C
.ends error_amp
