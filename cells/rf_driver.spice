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
* The edge charge comes from MIM, not MOS. With rfmode=1 the kit's PSP model puts
* a fixed 40 ohm of gate resistance (rgo) in series with every MOS instance
* whatever its size, and a 5 um channel also loses most of its capacitance
* above 2 GHz (AC runs of one 76 pF instance at tt). A cmim unit carries 55 mohm.
* 1 nH rings against the 38 pF of MIM near 820 MHz with 5.1 ohm characteristic
* impedance, and against all 350 pF near 270 MHz with 1.7 ohm. The MOS branch
* damps both with about 4.5 ohm, most of it the fingers' own rgo, so the layout
* must draw them as the kit's RF devices or put the difference in xrdamp.
* Each rfmode instance costs about as much simulation time as nine plain
* devices, so the branch has ten, and the envelope bench still runs about 40%
* longer than with plain fingers. With 20 instances and 1.3 ohm of rppd VDRV
* settled no sooner after the carrier's start (scratch runs of the driver,
* switch pair and network behind the wire at ss_cold).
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
xcdamp1 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1 ; 31 pF in 10 by 1 um fingers, under the MIM; ten give 310 pF and 4 ohm of rgo
xcdamp2 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1
xcdamp3 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1
xcdamp4 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1
xcdamp5 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1
xcdamp6 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1
xcdamp7 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1
xcdamp8 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1
xcdamp9 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1
xcdamp10 VSS dampcap VSS VSS sg13_lv_nmos w=2400u l=1u ng=240 rfmode=1
xrdamp VDRV dampcap VSS rppd w=400u l=0.5u b=0 ; 0.5 ohm, the branch's least drawn resistance
.ends rf_driver
