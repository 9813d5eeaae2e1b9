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
* 2.6 GHz), most of it in the 35 ps rising edge of GSW, and the bond wire
* (1 nH, 0.2 ohm in the benches) refills the rail between edges.
* The edge charge comes from MIM, not MOS: a 5 um thin-oxide channel keeps only
* 60 of its 76 pF at 2.5 GHz, and a cmim unit carries 55 mohm (AC runs at tt).
* 1 nH rings against the 38 pF of MIM near 820 MHz with 5.1 ohm characteristic
* impedance, and against all 350 pF near 270 MHz with 1.7 ohm, so a MOS branch
* behind 4.5 ohm of rppd damps both.
* The MOS branch has 1 um fingers, whose channel resistance is 25 times lower
* than that of 5 um fingers, so its corner sits far above the
* carrier, and it is simulated with the plain model. The kit's RF model
* (rfmode=1) adds a fixed 40 ohm of gate resistance to every instance whatever
* its size, which would hide the drawn damping resistor, and ten such instances
* made each envelope run about 40% slower for the same figures (AM-PM 4.9611
* against 4.9612 deg, ripple 48.97 against 48.90 mV, scratch runs at tt).
xcdec1 VDRV VSS cap_cmim w=30u l=30u ; 28 units of 1.35 pF, 38 pF: 49 mV of ripple at tt, 74 mV at ff_cold
xcdec2 VDRV VSS cap_cmim w=30u l=30u
xcdec3 VDRV VSS cap_cmim w=30u l=30u
xcdec4 VDRV VSS cap_cmim w=30u l=30u
xcdec5 VDRV VSS cap_cmim w=30u l=30u
xcdec6 VDRV VSS cap_cmim w=30u l=30u
xcdec7 VDRV VSS cap_cmim w=30u l=30u
xcdec8 VDRV VSS cap_cmim w=30u l=30u
xcdec9 VDRV VSS cap_cmim w=30u l=30u
xcdec10 VDRV VSS cap_cmim w=30u l=30u
xcdec11 VDRV VSS cap_cmim w=30u l=30u
xcdec12 VDRV VSS cap_cmim w=30u l=30u
xcdec13 VDRV VSS cap_cmim w=30u l=30u
xcdec14 VDRV VSS cap_cmim w=30u l=30u
xcdec15 VDRV VSS cap_cmim w=30u l=30u
xcdec16 VDRV VSS cap_cmim w=30u l=30u
xcdec17 VDRV VSS cap_cmim w=30u l=30u
xcdec18 VDRV VSS cap_cmim w=30u l=30u
xcdec19 VDRV VSS cap_cmim w=30u l=30u
xcdec20 VDRV VSS cap_cmim w=30u l=30u
xcdec21 VDRV VSS cap_cmim w=30u l=30u
xcdec22 VDRV VSS cap_cmim w=30u l=30u
xcdec23 VDRV VSS cap_cmim w=30u l=30u
xcdec24 VDRV VSS cap_cmim w=30u l=30u
xcdec25 VDRV VSS cap_cmim w=30u l=30u
xcdec26 VDRV VSS cap_cmim w=30u l=30u
xcdec27 VDRV VSS cap_cmim w=30u l=30u
xcdec28 VDRV VSS cap_cmim w=30u l=30u
xcdamp VSS dampcap VSS VSS sg13_lv_nmos w=24000u l=1u ng=2400 ; 310 pF in 10 by 1 um fingers, under the MIM
xrdamp VDRV dampcap VSS rppd w=50u l=0.6u b=0 ; 4.5 ohm, near the 5.1 and 1.7 ohm of the two resonances
.ends rf_driver
