* cascode Class E switch
.subckt switch_pair GSW VG MID DRAIN VSS

* 800 um as 40 fingers of 20 um, 0.72 ohm at GSW 1.2 V (tt)
* The thin-oxide model has no gate resistance, so one instance of 40 fingers
* simulates as the 40 extracted fingers do.
xm1 MID GSW VSS VSS sg13_lv_nmos w=800u l=0.13u ng=40

* 1.8 mm as 60 single fingers of 30 um, 1.2 ohm at VG 1.9 V (tt)
* Each finger is its own instance, as extraction gives it, so the schematic
* carries the layout's gate resistance (about 142 ohm per 30 um finger in the
* kit's thick-oxide model). AM-PM grows about as 1/W of M2 (11.4 deg at
* 0.6 mm and 9.0 deg at 1.2 mm, tt), so M2 takes the whole 60-finger budget.
xm2_1 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_2 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_3 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_4 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_5 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_6 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_7 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_8 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_9 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_10 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_11 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_12 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_13 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_14 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_15 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_16 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_17 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_18 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_19 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_20 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_21 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_22 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_23 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_24 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_25 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_26 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_27 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_28 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_29 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_30 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_31 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_32 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_33 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_34 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_35 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_36 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_37 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_38 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_39 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_40 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_41 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_42 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_43 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_44 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_45 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_46 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_47 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_48 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_49 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_50 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_51 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_52 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_53 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_54 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_55 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_56 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_57 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_58 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_59 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
xm2_60 DRAIN VG MID VSS sg13_hv_nmos w=30u l=0.45u ng=1
.ends switch_pair
