.subckt power_stage vin vss vout gate fb irep clampon clamponb divon divonb
* the tap sits 26 of 31 equal units up from the divider's ground, at 0.8387 of vout
.param divider_unit=55u

* pass device and replica
xpass vout gate vin vin sg13_hv_pmos w=2500u l=0.5u ng=250 $ gm for undershoot, 5 mA at ss
xreplica irep gate vin vin sg13_hv_pmos w=2.5u l=0.5u ng=1 $ 1/1000 of pass

* miller capacitor
xcc_a gate miller cap_cmim w=63u l=63u $ 6 pF, bottom plate on the resistor
xcc_b gate miller cap_cmim w=63u l=63u $ 6 pF, bottom plate on the resistor
xr_miller miller vout vss rppd w=0.5u l=9.6u $ 5 kohm, zero near 2.3 MHz
xcc_bypass vout miller cap_cmim w=63u l=21u $ 2 pF, ends the zero's shelf near 16 MHz

* output capacitor
* With no load capacitance the Miller capacitor couples most of a fast gate rise into VOUT.
* 10 pF of its own at the output cuts that coupling on a load release.
xcout_a vout vss cap_cmim w=58u l=58u $ 5 pF
xcout_b vout vss cap_cmim w=58u l=58u $ 5 pF

* feedback divider
xdiv_top vout fb vss rsil w=0.5u l={5*divider_unit} $ 5 units, 3.9 kohm
xdiv_bottom fb divider_ground vss rsil w=0.5u l={26*divider_unit} $ 26 units, 20 kohm
xdiv_n divider_ground divon vss vss sg13_hv_nmos w=40u l=0.45u ng=4 $ small drop at 50 uA
xdiv_p divider_ground divonb vss vin sg13_hv_pmos w=4u l=0.45u ng=1 $ completes gate

* gate clamp
xclamp_p clamp_d clamponb vin vin sg13_hv_pmos w=20u l=0.5u ng=2 $ beats 20 uA pull-down
xclamp_n clamp_d clampon vin vss sg13_hv_nmos w=4u l=0.5u ng=1 $ completes gate
xr_clamp clamp_d gate vss rppd w=0.5u l=58u $ 30 kohm: the gate rises at about 20 uA at disable, so the Miller capacitor cannot lift VOUT
.ends power_stage
