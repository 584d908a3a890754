.subckt en_logic vin vss en bias_ok vcore_ok amp_off_h clamp_h div_open_h ref_obs_h bgen bgenb ampen ampenb clampon clamponb divon divonb aton atonb

* en input
* A ratioed inverter switches near half of VIN, inside the pin's 0.3 to 0.7 VIN window.
xen_p en_b en vin vin sg13_hv_pmos w=1u l=0.4u
xen_n en_b en vss vss sg13_hv_nmos w=0.45u l=0.45u
xbgen_p bgen en_b vin vin sg13_hv_pmos w=2u l=0.4u $ drives every enable input
xbgen_n bgen en_b vss vss sg13_hv_nmos w=1u l=0.45u
xbgenb_p bgenb bgen vin vin sg13_hv_pmos w=2u l=0.4u
xbgenb_n bgenb bgen vss vss sg13_hv_nmos w=1u l=0.45u
xw_en en vss cparasitic c=50f

* all test lines low
xnor_ac_p1 nor_ac_stack amp_off_h vin vin sg13_hv_pmos w=1u l=0.4u
xnor_ac_p2 nor_ac clamp_h nor_ac_stack vin sg13_hv_pmos w=1u l=0.4u
xnor_ac_n1 nor_ac amp_off_h vss vss sg13_hv_nmos w=0.3u l=0.45u
xnor_ac_n2 nor_ac clamp_h vss vss sg13_hv_nmos w=0.3u l=0.45u
xnor_dr_p1 nor_dr_stack div_open_h vin vin sg13_hv_pmos w=1u l=0.4u
xnor_dr_p2 nor_dr ref_obs_h nor_dr_stack vin sg13_hv_pmos w=1u l=0.4u
xnor_dr_n1 nor_dr div_open_h vss vss sg13_hv_nmos w=0.3u l=0.45u
xnor_dr_n2 nor_dr ref_obs_h vss vss sg13_hv_nmos w=0.3u l=0.45u

* arm when all lines are low with vcore_ok high
xset_p1 set_b vcore_ok vin vin sg13_hv_pmos w=0.6u l=0.4u
xset_p2 set_b nor_ac vin vin sg13_hv_pmos w=0.6u l=0.4u
xset_p3 set_b nor_dr vin vin sg13_hv_pmos w=0.6u l=0.4u
xset_n1 set_b vcore_ok set_mid1 vss sg13_hv_nmos w=0.9u l=0.45u
xset_n2 set_mid1 nor_ac set_mid2 vss sg13_hv_nmos w=0.9u l=0.45u
xset_n3 set_mid2 nor_dr vss vss sg13_hv_nmos w=0.9u l=0.45u
xset_inv_p set set_b vin vin sg13_hv_pmos w=0.6u l=0.4u
xset_inv_n set set_b vss vss sg13_hv_nmos w=0.3u l=0.45u

* disarm while vcore_ok is low
* EN does not disarm, so a tester that holds VCORE in bypass keeps the mode through an EN pulse.
xreset_p reset vcore_ok vin vin sg13_hv_pmos w=0.6u l=0.4u
xreset_n reset vcore_ok vss vss sg13_hv_nmos w=0.6u l=0.45u

* arming latch, reset dominant
xarmed_p1 armed_stack reset vin vin sg13_hv_pmos w=1u l=0.4u
xarmed_p2 armed armed_b armed_stack vin sg13_hv_pmos w=1u l=0.4u
xarmed_n1 armed reset vss vss sg13_hv_nmos w=0.6u l=0.45u $ reset wins over the set side
xarmed_n2 armed armed_b vss vss sg13_hv_nmos w=0.3u l=0.45u
xarmedb_p1 armedb_stack set vin vin sg13_hv_pmos w=1u l=0.4u
xarmedb_p2 armed_b armed armedb_stack vin sg13_hv_pmos w=1u l=0.4u
xarmedb_n1 armed_b set vss vss sg13_hv_nmos w=0.3u l=0.45u
xarmedb_n2 armed_b armed vss vss sg13_hv_nmos w=0.3u l=0.45u

* armed test lines, inverted
xamp_keep_p1 amp_keep amp_off_h vin vin sg13_hv_pmos w=0.6u l=0.4u
xamp_keep_p2 amp_keep armed vin vin sg13_hv_pmos w=0.6u l=0.4u
xamp_keep_n1 amp_keep amp_off_h amp_keep_mid vss sg13_hv_nmos w=0.6u l=0.45u
xamp_keep_n2 amp_keep_mid armed vss vss sg13_hv_nmos w=0.6u l=0.45u
xclamp_keep_p1 clamp_keep clamp_h vin vin sg13_hv_pmos w=0.6u l=0.4u
xclamp_keep_p2 clamp_keep armed vin vin sg13_hv_pmos w=0.6u l=0.4u
xclamp_keep_n1 clamp_keep clamp_h clamp_keep_mid vss sg13_hv_nmos w=0.6u l=0.45u
xclamp_keep_n2 clamp_keep_mid armed vss vss sg13_hv_nmos w=0.6u l=0.45u

* amplifier enable
xampen_nand_p1 ampen_nand bgen vin vin sg13_hv_pmos w=0.6u l=0.4u
xampen_nand_p2 ampen_nand bias_ok vin vin sg13_hv_pmos w=0.6u l=0.4u
xampen_nand_p3 ampen_nand amp_keep vin vin sg13_hv_pmos w=0.6u l=0.4u
xampen_nand_n1 ampen_nand bgen ampen_mid1 vss sg13_hv_nmos w=0.9u l=0.45u
xampen_nand_n2 ampen_mid1 bias_ok ampen_mid2 vss sg13_hv_nmos w=0.9u l=0.45u
xampen_nand_n3 ampen_mid2 amp_keep vss vss sg13_hv_nmos w=0.9u l=0.45u

* weak drivers into 0.2 pF switch the amplifier over about 100 ns, which keeps the
* charge that its input pair injects into vref small.
xampen_p ampen ampen_nand vin vin sg13_hv_pmos w=0.3u l=4u $ weak, slow edge
xampen_n ampen ampen_nand vss vss sg13_hv_nmos w=0.3u l=4u $ weak, slow edge
xampen_slow ampen vss cap_cmim w=12u l=12u $ about 0.2 pF
xampenb_p ampenb ampen vin vin sg13_hv_pmos w=0.3u l=4u $ weak, slow edge
xampenb_n ampenb ampen vss vss sg13_hv_nmos w=0.3u l=4u $ weak, slow edge
xampenb_slow ampenb vss cap_cmim w=12u l=12u $ about 0.2 pF

* clamp, on unless en, bias_ok and no armed clamp request
* the pull-ups conduct from the first few hundred mV of VIN, and the capacitors hold
* clampon at VIN and clamponb at ground while a ramp is still below every threshold.
xclampon_p1 clampon bgen vin vin sg13_hv_pmos w=1u l=0.4u
xclampon_p2 clampon bias_ok vin vin sg13_hv_pmos w=1u l=0.4u
xclampon_p3 clampon clamp_keep vin vin sg13_hv_pmos w=1u l=0.4u
xclampon_n1 clampon bgen clampon_mid1 vss sg13_hv_nmos w=0.9u l=0.45u
xclampon_n2 clampon_mid1 bias_ok clampon_mid2 vss sg13_hv_nmos w=0.9u l=0.45u
xclampon_n3 clampon_mid2 clamp_keep vss vss sg13_hv_nmos w=0.9u l=0.45u
xclamponb_p clamponb clampon vin vin sg13_hv_pmos w=2u l=0.4u
xclamponb_n clamponb clampon vss vss sg13_hv_nmos w=1u l=0.45u
xhold_on vin clampon cap_cmim w=6u l=6u $ about 50 fF
xhold_onb clamponb vss cap_cmim w=6u l=6u

* divider
xdivon_p1 divon div_open_h vin vin sg13_hv_pmos w=1u l=0.4u
xdivon_p2 divon armed vin vin sg13_hv_pmos w=1u l=0.4u
xdivon_n1 divon div_open_h divon_mid vss sg13_hv_nmos w=1u l=0.45u
xdivon_n2 divon_mid armed vss vss sg13_hv_nmos w=1u l=0.45u
xdivonb_p divonb divon vin vin sg13_hv_pmos w=2u l=0.4u
xdivonb_n divonb divon vss vss sg13_hv_nmos w=1u l=0.45u

* test pin switch
xatonb_p1 atonb bgen vin vin sg13_hv_pmos w=1u l=0.4u
xatonb_p2 atonb ref_obs_h vin vin sg13_hv_pmos w=1u l=0.4u
xatonb_p3 atonb armed vin vin sg13_hv_pmos w=1u l=0.4u
xatonb_n1 atonb bgen atonb_mid1 vss sg13_hv_nmos w=0.9u l=0.45u
xatonb_n2 atonb_mid1 ref_obs_h atonb_mid2 vss sg13_hv_nmos w=0.9u l=0.45u
xatonb_n3 atonb_mid2 armed vss vss sg13_hv_nmos w=0.9u l=0.45u
xaton_p aton atonb vin vin sg13_hv_pmos w=2u l=0.4u
xaton_n aton atonb vss vss sg13_hv_nmos w=1u l=0.45u
.ends en_logic
