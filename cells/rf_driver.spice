* switch driver, RFIN to the M1 gate
.subckt rf_driver RFIN GSW VDRV VSS

* 50 ohm termination and 1 pF coupling
xrterm RFIN VSS VSS rppd w=20u l=3.6u
xcin RFIN in cap_cmim w=26u l=26u

* Self-bias with 2.5 kohm around the first inverter. The 10 kohm pull toward VDRV lifts the
* input above the trip point, so with no drive in1 rests about 0.1 V low and GSW stays low,
* which keeps M1 off. The duty cost is about 2% and the later stages take it back.
* The two resistors and the 1 pF coupling set how fast the bias finds its level
* once the drive starts: it settles within about 5 ns here, against about 30 ns with
* 10 and 40 kohm (scratch runs at tt, VDD held at 0.4 V).
xrfb in1 in VSS rppd w=2u l=19u ; four of the 0.5 um strips in parallel, 2.5 kohm
xroff in VDRV VSS rhigh w=2u l=14.7u ; four strips, 10 kohm, same ratio to xrfb

* input inverter, wide p for equal edges from the 0.6 V input swing
xp1 in1 in VDRV VDRV sg13_lv_pmos w=72u l=0.13u ng=9
xn1 in1 in VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2

* strong p puts the trip above in1 at rest
xp2 in2 in1 VDRV VDRV sg13_lv_pmos w=60u l=0.13u ng=8
xn2 in2 in1 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=3

* taper of about 2.5
xp3 in3 in2 VDRV VDRV sg13_lv_pmos w=100u l=0.13u ng=13
xn3 in3 in2 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=5

* low trip, restores the GSW duty cycle
xp4 in4 in3 VDRV VDRV sg13_lv_pmos w=210u l=0.13u ng=27
xn4 in4 in3 VSS VSS sg13_lv_nmos w=120u l=0.13u ng=15

* sized for 48 ps edges into M1 at ss_hot
xp5 GSW in4 VDRV VDRV sg13_lv_pmos w=500u l=0.13u ng=63
xn5 GSW in4 VSS VSS sg13_lv_nmos w=180u l=0.13u ng=23
.ends rf_driver
