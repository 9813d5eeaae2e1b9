* band switch: adds capacitance at the drain for the 2.4 GHz band

.subckt band_switch DRAIN VDD SELB VAUX VSS

* select, moved onto the drop's rail
* SELB swings to VAUX. Fed straight to the driver, it put VAUX plus its ripple
* across xdrvn's gate and from xdrvp's gate to drain (3.65 V at ff_cold in a
* scratch run). Two PMOS stages from the drop's rail hand the driver a select
* that swings from VSS to a threshold under VAUX. xbuf1's drain stops at BOT,
* about 0.4 V, so its gate to drain stays under VAUX by as much. No DC path
* hangs from SELB, so the level shifter still powers up with SELB high while
* VDRV is absent.
xbuf1 SN SELB top VAUX sg13_hv_pmos w=2u l=0.5u ng=1 ; rated length, drives only xbuf2's gate
xrsn SN BOT VSS rhigh w=1u l=68u ; 100 kohm, about 20 uA with BAND high; 290 kohm added 12 ns to X's return at tt
xrbot VAUX BOT VSS rhigh w=1u l=200u ; 290 kohm over 40 kohm, BOT at 0.12 of VAUX
xrbot2 BOT VSS VSS rhigh w=1u l=27u
xbuf2 SD SN top VAUX sg13_hv_pmos w=16u l=0.5u ng=2 ; rated length, holds SD at the drop's rail against xrsd, where 4 um let it sag at ss_hot
xrsd SD VSS VSS rhigh w=1u l=34u ; 50 kohm, about 50 uA with BAND low; 100 kohm delayed the switch's closing by about 10 ns at tt

* gate driver, VAUX domain
* The gate stops one threshold under VAUX, so that the on switch's gate to
* drain stays under 3.63 V when X swings below VSS at VAUX 3.63 V. The sink
* hangs from the drop in both bands, so that with the switch off xdrvp holds
* only VAUX less the drop from source to drain (3.53 V at ff_cold with the
* sink on the gate, scratch run).
xdrop top top VAUX VAUX sg13_hv_pmos w=16u l=0.5u ng=2 ; rated length, 0.8 to 0.9 V with the sink and the select stages (ff_cold)
xdrvp GATE SD top VAUX sg13_hv_pmos w=16u l=0.5u ng=2 ; rated length, twice the 8 um of L 0.45 um for the larger gate
xdrvn PULL SD VSS VSS sg13_hv_nmos w=16u l=0.6u ng=2 ; rated length, as wide as xdrvp
xsink top VSS VSS rhigh w=1u l=200u ; 290 kohm, pins the drop

* slow turn-off
* The switch is let go over about 10 ns, so that its channel charge drains to
* VSS through the channel itself. Let go in 1.3 ns, that charge pulled X to
* -0.61 V at tt in the band-change bench, and the rated length's larger
* channel made it worse than the 0.45 um switch's -0.38 V. The pull-up stays
* direct, so the switch still closes within a few ns.
xrgate GATE PULL VSS rppd w=1u l=14u ; 4 kohm, with the gate's 1.8 pF about 7 ns
xcgate GATE VSS cap_cmim w=26u l=26u ; 1 pF, holds the off gate against X's swing through Cgd, since xrgate parts it from xdrvn

* switched capacitor
* With 0.22 pF more at the drain, the 2.44 GHz band switches as the 2.6 GHz
* band does (same drain voltage at turn-on, within 0.03 of the peak).
xcadd DRAIN X cap_cmim w=12u l=12u ; 0.22 pF
xsw1 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1 ; rated length, twenty fingers, 1.35 times the 10 um at 0.45 um for the same resistance
xsw2 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw3 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw4 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw5 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw6 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw7 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw8 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw9 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw10 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw11 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw12 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw13 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw14 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw15 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw16 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw17 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw18 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw19 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1
xsw20 X GATE VSS VSS sg13_hv_nmos w=13.5u l=0.6u ng=1

* off-state bias
* X sits at VDD, the drain's mean, so that with the switch off it swings
* between about 0 and the drain's peak and its junction stays off
xrbias X VDD VSS rhigh w=1u l=7u ; 10 kohm, X within 50 mV of VDD 28 ns after BAND falls (tt), 10 ns of it the slow turn-off

* wire load
xwx X VSS cparasitic c=10f
.ends band_switch
