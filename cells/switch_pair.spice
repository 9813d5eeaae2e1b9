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

* RF bypass of the cascode gate
* M2's channel charge, about 4.4 pF of gate at 1.8 mm, enters and leaves VG every
* carrier period, so Cbyp is about eighteen times that gate to hold the ripple
* under 100 mV at ff_cold. Sixty 30 um units (the kit's largest cmim), about
* 81 pF, drawn beside M2's gate spine so that the gate charge stays in this cell.
xcbyp1 VG VSS cap_cmim w=30u l=30u
xcbyp2 VG VSS cap_cmim w=30u l=30u
xcbyp3 VG VSS cap_cmim w=30u l=30u
xcbyp4 VG VSS cap_cmim w=30u l=30u
xcbyp5 VG VSS cap_cmim w=30u l=30u
xcbyp6 VG VSS cap_cmim w=30u l=30u
xcbyp7 VG VSS cap_cmim w=30u l=30u
xcbyp8 VG VSS cap_cmim w=30u l=30u
xcbyp9 VG VSS cap_cmim w=30u l=30u
xcbyp10 VG VSS cap_cmim w=30u l=30u
xcbyp11 VG VSS cap_cmim w=30u l=30u
xcbyp12 VG VSS cap_cmim w=30u l=30u
xcbyp13 VG VSS cap_cmim w=30u l=30u
xcbyp14 VG VSS cap_cmim w=30u l=30u
xcbyp15 VG VSS cap_cmim w=30u l=30u
xcbyp16 VG VSS cap_cmim w=30u l=30u
xcbyp17 VG VSS cap_cmim w=30u l=30u
xcbyp18 VG VSS cap_cmim w=30u l=30u
xcbyp19 VG VSS cap_cmim w=30u l=30u
xcbyp20 VG VSS cap_cmim w=30u l=30u
xcbyp21 VG VSS cap_cmim w=30u l=30u
xcbyp22 VG VSS cap_cmim w=30u l=30u
xcbyp23 VG VSS cap_cmim w=30u l=30u
xcbyp24 VG VSS cap_cmim w=30u l=30u
xcbyp25 VG VSS cap_cmim w=30u l=30u
xcbyp26 VG VSS cap_cmim w=30u l=30u
xcbyp27 VG VSS cap_cmim w=30u l=30u
xcbyp28 VG VSS cap_cmim w=30u l=30u
xcbyp29 VG VSS cap_cmim w=30u l=30u
xcbyp30 VG VSS cap_cmim w=30u l=30u
xcbyp31 VG VSS cap_cmim w=30u l=30u
xcbyp32 VG VSS cap_cmim w=30u l=30u
xcbyp33 VG VSS cap_cmim w=30u l=30u
xcbyp34 VG VSS cap_cmim w=30u l=30u
xcbyp35 VG VSS cap_cmim w=30u l=30u
xcbyp36 VG VSS cap_cmim w=30u l=30u
xcbyp37 VG VSS cap_cmim w=30u l=30u
xcbyp38 VG VSS cap_cmim w=30u l=30u
xcbyp39 VG VSS cap_cmim w=30u l=30u
xcbyp40 VG VSS cap_cmim w=30u l=30u
xcbyp41 VG VSS cap_cmim w=30u l=30u
xcbyp42 VG VSS cap_cmim w=30u l=30u
xcbyp43 VG VSS cap_cmim w=30u l=30u
xcbyp44 VG VSS cap_cmim w=30u l=30u
xcbyp45 VG VSS cap_cmim w=30u l=30u
xcbyp46 VG VSS cap_cmim w=30u l=30u
xcbyp47 VG VSS cap_cmim w=30u l=30u
xcbyp48 VG VSS cap_cmim w=30u l=30u
xcbyp49 VG VSS cap_cmim w=30u l=30u
xcbyp50 VG VSS cap_cmim w=30u l=30u
xcbyp51 VG VSS cap_cmim w=30u l=30u
xcbyp52 VG VSS cap_cmim w=30u l=30u
xcbyp53 VG VSS cap_cmim w=30u l=30u
xcbyp54 VG VSS cap_cmim w=30u l=30u
xcbyp55 VG VSS cap_cmim w=30u l=30u
xcbyp56 VG VSS cap_cmim w=30u l=30u
xcbyp57 VG VSS cap_cmim w=30u l=30u
xcbyp58 VG VSS cap_cmim w=30u l=30u
xcbyp59 VG VSS cap_cmim w=30u l=30u
xcbyp60 VG VSS cap_cmim w=30u l=30u
.ends switch_pair
