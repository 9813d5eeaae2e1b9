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
xroff in VDRV VSS rppd w=2u l=114u ; 15 kohm

* xroff was a 10 kohm rhigh, whose spread differs from rppd's. With bcs
* resistors the ratio moved the GSW duty from 52% to 42% at ss_hot and cost
* 1.2 dB of Pout. A 10 kohm rppd pulled too hard at ss_cold, where the duty
* fell to 26%. At 15 kohm the duty is 52 to 55% at ss_cold, tt and the bcs
* crossing (scratch envelope runs).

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

* VDRV decoupling beside xp4/xp5
* The last two stages draw about 5.3 pC from VDRV every period at tt (13.7 mA at
* 2.6 GHz), most of it in the 35 ps rising edge of GSW. Thin-oxide gate
* capacitance at 12.6 fF/um2 holds that edge to about 70 mV with 76 pF, and the
* bond wire refills it between edges. 1 nH against 76 pF rings at 580 MHz with
* 3.6 ohm characteristic impedance, so an equal MOS capacitor in series with
* 5 ohm damps it. With the driver, switch pair and network alone behind 1 nH and
* 0.2 ohm, a scratch run at tt read 24 mV peak to peak on VDRV over the last ten
* periods of a 12 ns burst, against 34 mV for twice the undamped capacitance.
xcdec VSS VDRV VSS VSS sg13_lv_nmos w=1200u l=5u ng=60 ; 76 pF, 20 um by 5 um fingers
xcdamp VSS dampcap VSS VSS sg13_lv_nmos w=1200u l=5u ng=60 ; same as xcdec
xrdamp VDRV dampcap VSS rppd w=50u l=0.7u b=0 ; 5 ohm, near the 3.6 ohm of 1 nH against 76 pF
.ends rf_driver
