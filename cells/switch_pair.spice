* cascode Class E switch
.subckt switch_pair GSW VG MID DRAIN VSS

* 800 um in 8 um fingers, about 0.8 ohm at GSW 1.2 V
xm1 MID GSW VSS VSS sg13_lv_nmos w=800u l=0.13u ng=100

* 2 mm in 10 um fingers, about 1.2 ohm at VG 1.9 V, sets most of the drain capacitance
* The kit's hv model adds its fixed gate resistance once per instance whatever ng is, which
* slows one wide instance to a 60 ps gate response. M2 is therefore 100 equal instances of
* two 10 um fingers, so the gate settles in about 10 ps (each: 20 um, M2's L of 0.45 um).
xm2_1 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_2 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_3 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_4 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_5 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_6 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_7 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_8 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_9 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_10 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_11 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_12 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_13 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_14 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_15 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_16 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_17 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_18 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_19 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_20 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_21 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_22 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_23 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_24 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_25 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_26 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_27 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_28 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_29 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_30 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_31 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_32 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_33 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_34 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_35 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_36 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_37 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_38 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_39 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_40 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_41 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_42 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_43 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_44 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_45 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_46 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_47 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_48 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_49 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_50 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_51 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_52 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_53 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_54 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_55 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_56 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_57 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_58 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_59 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_60 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_61 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_62 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_63 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_64 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_65 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_66 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_67 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_68 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_69 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_70 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_71 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_72 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_73 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_74 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_75 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_76 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_77 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_78 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_79 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_80 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_81 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_82 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_83 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_84 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_85 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_86 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_87 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_88 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_89 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_90 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_91 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_92 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_93 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_94 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_95 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_96 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_97 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_98 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_99 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
xm2_100 DRAIN VG MID VSS sg13_hv_nmos w=20u l=0.45u ng=2
.ends switch_pair
