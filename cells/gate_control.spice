* cascode gate control, VG = VDD + VREP

.subckt gate_control_core VDD VG VREP VAUX VSS FB TAP

* bias reference
* The reference current is VGS(xref1)/rref. VGS rises when slow and cold,
* so the current holds at ss_cold where a resistor-only bias would sag.
xref1 nb na VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 ; 0.75 V of VGS at 25 uA
xref2 pb nb na VSS sg13_hv_nmos w=10u l=0.6u ng=1 ; matches xref1
xrref na VSS VSS rppd w=1u l=118u ; 30 kohm, rppd for its small spread and TC
xrefp1 pb pb VAUX VAUX sg13_hv_pmos w=10u l=0.5u ng=1 ; 25 uA, the mirror's 10 um reference finger
xrefp2 nb pb VAUX VAUX sg13_hv_pmos w=10u l=0.5u ng=1 ; matches xrefp1
xcpb VAUX pb cap_cmim w=30u l=30u ; 1.35 pF holds the bias line when the output slews

* start-up
* su stays high until the reference runs, and xsu3 then pulls the bias line
* through 10 um of length, which limits the kick to about 20 uA.
xsu1 su VSS VAUX VAUX sg13_hv_pmos w=0.5u l=40u ng=1 ; pull-up, 2 uA at most
xsu2 su na VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; overpowers xsu1 once na reaches VGS
xsu3 pb su VSS VSS sg13_hv_nmos w=1u l=10u ng=1 ; weak, off in normal operation

* threshold replica
* VREP is the replica's VGS near threshold plus 0.09 V across xrdrop. The drop is
* the bias current, VGS(xref1)/rref mirrored, times an rppd of the rref type, so it
* is a fixed fraction of a VGS at every corner. The extra overdrive lowers the
* output phase most at high VDD and flattens AM-PM (ideal-gate scratch runs at tt:
* AM-PM 7.0 deg at VG = VDD + 0.71 V, 6.7 at +0.1 V, 5.1 at +0.2 V), but MID's peak
* rises about 0.93 V per volt of it: 0.15 V gave 1.54 V at ff_cold, over the 1.5 V
* rating, so 0.09 V is the most that keeps MID near 1.48 V there.
xrepp VREP pb VAUX VAUX sg13_hv_pmos w=150u l=0.5u ng=3 ; 375 uA in three 50 um fingers: a tester pin on VREP then moves it under 40 mV
xrdrop VREP rd VSS rppd w=4u l=3.42u ; 240 ohm, 0.09 V at 375 uA, 0.12 of VGS(xref1) at every corner
xrep rd rd VSS VSS sg13_hv_nmos w=240u l=0.45u ng=8 ; eight of M2's 30 um fingers at M2's L, 1.6 uA/um near threshold
* VREP decoupling, eighteen 30 um units (the kit's largest cmim), 24.7 pF (22 pF at bcs)
xcrep1 VREP VSS cap_cmim w=30u l=30u
xcrep2 VREP VSS cap_cmim w=30u l=30u
xcrep3 VREP VSS cap_cmim w=30u l=30u
xcrep4 VREP VSS cap_cmim w=30u l=30u
xcrep5 VREP VSS cap_cmim w=30u l=30u
xcrep6 VREP VSS cap_cmim w=30u l=30u
xcrep7 VREP VSS cap_cmim w=30u l=30u
xcrep8 VREP VSS cap_cmim w=30u l=30u
xcrep9 VREP VSS cap_cmim w=30u l=30u
xcrep10 VREP VSS cap_cmim w=30u l=30u
xcrep11 VREP VSS cap_cmim w=30u l=30u
xcrep12 VREP VSS cap_cmim w=30u l=30u
xcrep13 VREP VSS cap_cmim w=30u l=30u
xcrep14 VREP VSS cap_cmim w=30u l=30u
xcrep15 VREP VSS cap_cmim w=30u l=30u
xcrep16 VREP VSS cap_cmim w=30u l=30u
xcrep17 VREP VSS cap_cmim w=30u l=30u
xcrep18 VREP VSS cap_cmim w=30u l=30u

* adder, plus input
xrsum1 VDD plus VSS rhigh w=1u l=212u ; 310 kohm, 1.3 uA of replica load change over the envelope
xrsum2 VREP plus VSS rhigh w=1u l=212u ; equal to xrsum1
xcsum1 VDD plus cap_cmim w=18u l=18u ; 0.49 pF, several times the input gate, ratio held above 1 MHz
xcsum2 VREP plus cap_cmim w=18u l=18u ; equal to xcsum1

* feedback divider
xrfb1 out TAP VSS rhigh w=1u l=212u ; same as the adder, so the gain is exactly 2
xrfb2 TAP VSS VSS rhigh w=1u l=212u
xcfb1 out TAP cap_cmim w=18u l=18u ; same as the adder
xcfb2 TAP VSS cap_cmim w=18u l=18u

* first stage
xtail tail pb VAUX VAUX sg13_hv_pmos w=60u l=0.5u ng=2 ; 150 uA
xin1 d1 FB tail tail sg13_hv_pmos w=80u l=0.5u ng=2 ; gm 0.76 mS, body on tail for headroom at 1 V common mode
xin2 o1 plus tail tail sg13_hv_pmos w=80u l=0.5u ng=2 ; matches xin1, common centroid
xld1 d1 d1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2 ; same current density as xout
xld2 o1 d1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2

* second stage
xout out o1 VSS VSS sg13_hv_nmos w=200u l=0.6u ng=4 ; ten times xld2, gm 7 mS
xoutp out pg VAUX VAUX sg13_hv_pmos w=300u l=0.5u ng=6 ; 0.79 mA at rest
xcab1 o1 pg cap_cmim w=26u l=26u ; two of 1 pF couple the first stage onto the pull-up, class AB when slewing
xcab2 o1 pg cap_cmim w=26u l=26u
xrab pg pb VSS rhigh w=1u l=212u ; 310 kohm holds the pull-up's rest current, 0.7 us with xcab
xrz o1 cz VSS rppd w=1u l=30u ; 7.8 kohm, zero near the output pole that Cbyp sets through Riso
xcc cz out cap_cmim w=28u l=28u ; 1.18 pF, loop crossover 22 to 34 MHz over the corners

* isolation
* Cbyp sits in the switch pair beside M2's gates, so only Riso is here.
xriso out VG VSS rppd w=20u l=1u ; 16.5 ohm, pole with Cbyp and M2's gate at 113 MHz (96 at wcs)
.ends gate_control_core
