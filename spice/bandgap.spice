.subckt bandgap vin vss en enb kick vref

* current mirror
* the unit is 48u/24u: at 1.4 uA its overdrive is about 0.2 V, so the output branch keeps
* its saturation with vraw at 1.0 V from VIN of 1.6 V at ss and -40 C; a 12u/24u unit left
* it at the edge, and the reference's PSRR at 1 kHz there was 33 dB
xmirror_a na pg vin vin sg13_hv_pmos w=192u l=12u ng=8 ; eight units at half length, density ratio 64
xmirror_b nb pg vin vin sg13_hv_pmos w=48u l=24u ng=2 ; unit, large for matching to output
xmirror_out vraw pg vin vin sg13_hv_pmos w=192u l=24u ng=8 ; four units into a quarter of R3: the same vref at a quarter of the output resistance, for the tester's load on ATEST
xmirror_tail nbias pg vin vin sg13_hv_pmos w=24u l=24u ; half unit
xmirror_cascode vc pg vin vin sg13_hv_pmos w=12u l=24u ; quarter unit
xpg_off pg en vin vin sg13_hv_pmos w=1u l=0.5u
xcompensation pg vin cap_cmim w=25u l=25u ; dominant pole

* core
xr2a na vss vss rppd w=1u l=363u
xr2b nb vss vss rppd w=1u l=2900u
xr1 nb nb2 vss rppd w=1u l=787u
xq1_1 na na vss vss npn13G2 Nx=1 selft=0
xq1_2 na na vss vss npn13G2 Nx=1 selft=0
xq1_3 na na vss vss npn13G2 Nx=1 selft=0
xq1_4 na na vss vss npn13G2 Nx=1 selft=0
xq1_5 na na vss vss npn13G2 Nx=1 selft=0
xq1_6 na na vss vss npn13G2 Nx=1 selft=0
xq1_7 na na vss vss npn13G2 Nx=1 selft=0
xq1_8 na na vss vss npn13G2 Nx=1 selft=0
xq1_9 na na vss vss npn13G2 Nx=1 selft=0
xq1_10 na na vss vss npn13G2 Nx=1 selft=0
xq1_11 na na vss vss npn13G2 Nx=1 selft=0
xq1_12 na na vss vss npn13G2 Nx=1 selft=0
xq2_1 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_2 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_3 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_4 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_5 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_6 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_7 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_8 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_9 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_10 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_11 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_12 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_13 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_14 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_15 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_16 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_17 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_18 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_19 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_20 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_21 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_22 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_23 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_24 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_25 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_26 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_27 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_28 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_29 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_30 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_31 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_32 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_33 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_34 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_35 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_36 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_37 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_38 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_39 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_40 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_41 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_42 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_43 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_44 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_45 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_46 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_47 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_48 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_49 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_50 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_51 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_52 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_53 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_54 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_55 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_56 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_57 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_58 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_59 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_60 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_61 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_62 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_63 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_64 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_65 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_66 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_67 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_68 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_69 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_70 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_71 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_72 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_73 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_74 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_75 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_76 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_77 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_78 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_79 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_80 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_81 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_82 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_83 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_84 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_85 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_86 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_87 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_88 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_89 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_90 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_91 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_92 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_93 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_94 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_95 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_96 nb2 nb2 vss vss npn13G2 Nx=1 selft=0

* loop amplifier
xM1 d1 nb tail vss sg13_lv_nmos w=40u l=5u ng=4 ; long channel, low offset
xM2 d2 na tail vss sg13_lv_nmos w=40u l=5u ng=4
xtail tail nbias vss vss sg13_hv_nmos w=8u l=4u ng=2 ; twice the reference
xtail_ref nbias nbias vss vss sg13_hv_nmos w=4u l=4u
xcascode1 l1 vc d1 vss sg13_hv_nmos w=10u l=1u ; holds d1 below 1.5 V
xcascode2 l2 vc d2 vss sg13_hv_nmos w=10u l=1u
xload1 l1 l1 vin vin sg13_hv_pmos w=16u l=4u ng=2 ; weak inversion for headroom at 1.6 V
xload2 l2 l2 vin vin sg13_hv_pmos w=16u l=4u ng=2
xsource pg l1 vin vin sg13_hv_pmos w=8u l=4u ; half of the load, for phase margin
xmirror2 nsink l2 vin vin sg13_hv_pmos w=8u l=4u
xsink_ref nsink nsink sink_ref_source vss sg13_hv_nmos w=4u l=8u
xsink pg nsink sink_source vss sg13_hv_nmos w=4u l=8u
xr_sink_ref sink_ref_source vss vss rppd w=0.5u l=960u ; about 0.15 V, cuts the sink offset fivefold
xr_sink sink_source vss vss rppd w=0.5u l=960u

* cascode bias
xstack vc vc s1 vss sg13_hv_nmos w=4u l=2u ; denser than the cascodes
xstack_lv s1 s1 tail vss sg13_lv_nmos w=1u l=2u ; with the density step, about 0.2 V across each lv pair device

* start-up sense
* The sense collector sits at vc less a threshold under its cascode and feeds a PMOS diode,
* so the npn never saturates; a saturated sense npn stalled the simulator at -40 C and
* would draw base current from na. The mirrored current takes the kick down.
xsense1 sense na vss vss npn13G2 Nx=1 selft=0 ; one unit against the twelve of Q1, conducts only once Q1 does
xsense_cascode sense_pd vc sense vss sg13_hv_nmos w=2u l=1u ; keeps the sense collector near vc less a threshold
xsense_pdiode sense_pd sense_pd vin vin sg13_hv_pmos w=1u l=2u ; takes the sense current, about 1 uA
xsense_pmirror sense_nd sense_pd vin vin sg13_hv_pmos w=1u l=2u ; 1:1 copy
xsense_ndiode sense_nd sense_nd vss vss sg13_hv_nmos w=1u l=2u
xkick_off kick sense_nd vss vss sg13_hv_nmos w=8u l=2u ng=2 ; eight copies: the start-up pull-up grows to a few uA at 3.6 V and must still lose
xkick pg kick ks vss sg13_hv_nmos w=10u l=1u
xr_kick ks vss vss rppd w=0.5u l=385u ; about 3 uA at every corner

* disable
xvc_off vc enb vss vss sg13_hv_nmos w=1u l=0.5u
xbias_off nbias enb vss vss sg13_hv_nmos w=1u l=0.5u
xd1_off d1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xd2_off d2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsense_off sense enb vss vss sg13_hv_nmos w=1u l=0.5u ; the sense branch has no current while disabled, so its nodes are pinned
xsense_pd_off sense_pd en vin vin sg13_hv_pmos w=1u l=0.5u
xsense_nd_off sense_nd enb vss vss sg13_hv_nmos w=1u l=0.5u

* output and filter
xr3 vraw vss vss rppd w=1u l=694u ; a quarter of the 2775 squares that one unit would need, about 180 kohm
xfilter vraw vref vss rppd w=1u l=77u ; about 20 kohm: the amplifier's own soft-start filter does the filtering, and ATEST sees this resistance
xcfilter vref vss cap_cmim w=13u l=13u ; about 0.25 pF, decouples vref from the switches' edges

* wire loads
xw_na na vss cparasitic c=20f
xw_nb nb vss cparasitic c=20f
xw_pg pg vss cparasitic c=30f
xw_vraw vraw vss cparasitic c=20f
xctail tail vss cap_cmim w=12u l=12u
.ends bandgap
