* band switch: adds capacitance at the drain for the 2.4 GHz band

.subckt band_switch DRAIN VDD SELB VAUX VSS

* gate driver, VAUX domain
* The gate stops one threshold under VAUX, so that the on switch's gate to
* drain stays under 3.63 V when X swings below VSS at VAUX 3.63 V.
xdrop top top VAUX VAUX sg13_hv_pmos w=8u l=0.45u ng=2 ; about 0.7 V at the sink's 8 uA
xdrvp GATE SELB top VAUX sg13_hv_pmos w=8u l=0.45u ng=2 ; gate at 2 V 6.5 ns after a rising BAND at tt, slowed by the drop
xdrvn GATE SELB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; holds the gate within 0.25 V of VSS against the drain's swing through Cgd
xsink GATE VSS VSS rhigh w=1u l=200u ; 290 kohm, pins the drop with the switch on

* switched capacitor
* With 0.22 pF more at the drain, the 2.44 GHz band switches as the 2.6 GHz
* band does (same drain voltage at turn-on, within 0.03 of the peak).
xcadd DRAIN X cap_cmim w=12u l=12u ; 0.22 pF
xsw1 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 ; twenty fingers, X within 0.2 V of VSS when on
xsw2 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw3 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw4 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw5 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw6 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw7 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw8 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw9 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw10 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw11 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw12 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw13 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw14 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw15 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw16 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw17 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw18 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw19 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
xsw20 X GATE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1

* off-state bias
* X sits at VDD, the drain's mean, so that with the switch off it swings
* between about 0 and the drain's peak and its junction stays off
xrbias X VDD VSS rhigh w=1u l=20u ; 29 kohm, 10 ns with X's capacitance after a band change

* wire load
xwx X VSS cparasitic c=10f
.ends band_switch
