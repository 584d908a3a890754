.subckt bandgap vin vss en enb kick vref

* current mirror
* Every ratio is built from whole units of w=32u l=32u (1.4 uA each): eight into branch A,
* one into branch B and four into the output. Each branch has its own cascode, so the units
* see the same drain voltage at every supply and vraw keeps its current at 1.6 V.
* The cascodes share the units' gate. Sixteen times the unit's W/L, they leave each unit the
* difference of the two gate drives, 0.25 V (slow) to 0.35 V (fast), about two saturation
* voltages, and they follow pg through the start-up without a bias branch of their own.
xmirror_a ca pg vin vin sg13_hv_pmos w=256u l=32u ng=8
xmirror_b cb pg vin vin sg13_hv_pmos w=32u l=32u
xmirror_out cout pg vin vin sg13_hv_pmos w=128u l=32u ng=4
xcascode_a na pg ca ca sg13_hv_pmos w=256u l=2u ng=8
xcascode_b nb pg cb cb sg13_hv_pmos w=32u l=2u
xcascode_out vraw pg cout cout sg13_hv_pmos w=128u l=2u ng=4
xmirror_tail nbias pg vin vin sg13_hv_pmos w=16u l=32u ; half unit
xmirror_cascode vc pg vin vin sg13_hv_pmos w=8u l=32u ; quarter unit
xpg_off pg en vin vin sg13_hv_pmos w=1u l=0.5u
xcompensation pg vin cap_cmim w=75u l=75u

* core
* density ratio 56: 24 units at eight times the current of 168 units
xr2a na vss vss rppd w=1u l=362.5u
xr2b nb vss vss rppd w=1u l=2900u
xr1 nb nb2 vss rppd w=2u l=1462u ; wide for matching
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
xq1_13 na na vss vss npn13G2 Nx=1 selft=0
xq1_14 na na vss vss npn13G2 Nx=1 selft=0
xq1_15 na na vss vss npn13G2 Nx=1 selft=0
xq1_16 na na vss vss npn13G2 Nx=1 selft=0
xq1_17 na na vss vss npn13G2 Nx=1 selft=0
xq1_18 na na vss vss npn13G2 Nx=1 selft=0
xq1_19 na na vss vss npn13G2 Nx=1 selft=0
xq1_20 na na vss vss npn13G2 Nx=1 selft=0
xq1_21 na na vss vss npn13G2 Nx=1 selft=0
xq1_22 na na vss vss npn13G2 Nx=1 selft=0
xq1_23 na na vss vss npn13G2 Nx=1 selft=0
xq1_24 na na vss vss npn13G2 Nx=1 selft=0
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
xq2_97 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_98 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_99 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_100 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_101 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_102 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_103 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_104 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_105 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_106 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_107 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_108 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_109 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_110 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_111 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_112 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_113 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_114 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_115 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_116 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_117 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_118 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_119 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_120 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_121 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_122 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_123 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_124 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_125 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_126 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_127 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_128 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_129 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_130 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_131 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_132 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_133 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_134 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_135 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_136 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_137 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_138 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_139 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_140 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_141 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_142 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_143 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_144 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_145 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_146 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_147 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_148 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_149 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_150 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_151 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_152 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_153 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_154 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_155 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_156 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_157 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_158 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_159 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_160 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_161 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_162 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_163 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_164 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_165 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_166 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_167 nb2 nb2 vss vss npn13G2 Nx=1 selft=0
xq2_168 nb2 nb2 vss vss npn13G2 Nx=1 selft=0

* loop amplifier
* Each input-referred millivolt moves vref by about 5 mV, so the pair, the loads and the sink
* are sized for offset. A larger input pair loads nb and costs phase margin.
xM1 d1 nb tail vss sg13_lv_nmos w=80u l=10u ng=8
xM2 d2 na tail vss sg13_lv_nmos w=80u l=10u ng=8
xtail tail nbias vss vss sg13_hv_nmos w=8u l=4u ng=2
xtail_ref nbias nbias vss vss sg13_hv_nmos w=4u l=4u
xcascode1 l1 vc d1 vss sg13_hv_nmos w=20u l=2u ; holds d1 below 1.5 V
xcascode2 l2 vc d2 vss sg13_hv_nmos w=20u l=2u
xload1 l1 l1 vin vin sg13_hv_pmos w=48u l=12u ng=4
xload2 l2 l2 vin vin sg13_hv_pmos w=48u l=12u ng=4
xsource pg l1 vin vin sg13_hv_pmos w=48u l=12u ng=4
xmirror2 nsink l2 vin vin sg13_hv_pmos w=48u l=12u ng=4
xsink_ref nsink nsink sink_ref_source vss sg13_hv_nmos w=16u l=16u
xsink pg nsink sink_source vss sg13_hv_nmos w=16u l=16u
xr_sink_ref sink_ref_source vss vss rppd w=0.5u l=480u ; about 0.15 V
xr_sink sink_source vss vss rppd w=0.5u l=480u

* amplifier cascode bias
xstack vc vc s1 vss sg13_hv_nmos w=4u l=2u
xstack_lv s1 s1 tail vss sg13_lv_nmos w=1u l=2u

* start-up sense
* The sense collector feeds a PMOS diode through its cascode, so the npn never saturates.
xsense1 sense na vss vss npn13G2 Nx=1 selft=0 ; one unit against the 24 of Q1
xsense_cascode sense_pd vc sense vss sg13_hv_nmos w=2u l=1u
xsense_pdiode sense_pd sense_pd vin vin sg13_hv_pmos w=1u l=2u
xsense_pmirror sense_nd sense_pd vin vin sg13_hv_pmos w=1u l=2u
xsense_ndiode sense_nd sense_nd vss vss sg13_hv_nmos w=1u l=2u
xkick_off kick sense_nd vss vss sg13_hv_nmos w=8u l=2u ng=2 ; must beat the start-up pull-up at 3.6 V

* kick
xkick pg kick ks vss sg13_hv_nmos w=10u l=1u
xr_kick ks vss vss rppd w=0.5u l=300u ; about 4 uA into the 50 pF of pg

* disable
* The cascode sources are held at VIN, so they need no charge when the units turn on. Left
* floating, they were coupled to -0.8 V by pg's fall, and charging them held the core back
* for 1.5 us while the kick went on, so vref overshot further (slow, 3.6 V, -40 C).
xca_off ca en vin vin sg13_hv_pmos w=1u l=0.5u
xcb_off cb en vin vin sg13_hv_pmos w=1u l=0.5u
xcout_off cout en vin vin sg13_hv_pmos w=1u l=0.5u
xvc_off vc enb vss vss sg13_hv_nmos w=1u l=0.5u
xbias_off nbias enb vss vss sg13_hv_nmos w=1u l=0.5u
xd1_off d1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xd2_off d2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsense_off sense enb vss vss sg13_hv_nmos w=1u l=0.5u ; no current while disabled, so the sense nodes are pinned
xsense_pd_off sense_pd en vin vin sg13_hv_pmos w=1u l=0.5u
xsense_nd_off sense_nd enb vss vss sg13_hv_nmos w=1u l=0.5u

* output and filter
xr3 vraw vss vss rppd w=2u l=1392u ; four units into a quarter of R3, about 180 kohm, for the tester's load on ATEST
xfilter vraw vref vss rppd w=1u l=77u ; about 20 kohm
xcfilter vref vss cap_cmim w=13u l=13u

* wire loads
xw_na na vss cparasitic c=20f
xw_nb nb vss cparasitic c=20f
xw_pg pg vss cparasitic c=30f
xw_vraw vraw vss cparasitic c=20f
xctail tail vss cap_cmim w=12u l=12u
.ends bandgap
