* priclasse top level

* gate control with its loop closed; the loop bench opens it at FB and TAP
.subckt gate_control VDD VG VREP VAUX VSS
xcore VDD VG VREP VAUX VSS tap tap gate_control_core
.ends gate_control

* Every analog block, with the test decoder's outputs as ports. The RF benches,
* where no decoder input moves, hold these ports at the decoder's levels and
* leave out its 92 static transistors.
.subckt priclasse_analog RFIN RFOUT VDD VDRV VAUX VSS VTEST BAND CH0 CH1 CH2 CH3 DETEN

* RF path
xdrv RFIN GSW VDRV VSS rf_driver
xsw GSW VG MID DRAIN VSS switch_pair
xnet DRAIN VDD RFOUT VSS output_network

* band select, low for 2.6 GHz
xls5 BAND BANDH BANDHB VDRV VAUX VSS level_shifter
xband DRAIN VDD BANDHB VAUX VSS band_switch

* gate-bias tracking
xgc VDD VG VREP VAUX VSS gate_control

* test path
xls0 CH0 C0 C0B VDRV VAUX VSS level_shifter
xls1 CH1 C1 C1B VDRV VAUX VSS level_shifter
xls2 CH2 C2 C2B VDRV VAUX VSS level_shifter
xls3 CH3 C3 C3B VDRV VAUX VSS level_shifter
xls4 DETEN ENH ENHB VDRV VAUX VSS level_shifter
xdet RFOUT ENHB DET DETREF VAUX VSS peak_detector
xmux DET DETREF VG VREP C0 C1 C2 C3 C0B C1B C2B C3B VTEST VAUX VSS test_mux

* wire loads, estimated from the floorplan, on the nets that leave the drawn core
xwgsw GSW VSS cparasitic c=15f
xwdrain DRAIN VSS cparasitic c=25f
xwrfout RFOUT VSS cparasitic c=30f
xwvdd VDD VSS cparasitic c=40f
xwvtest VTEST VSS cparasitic c=20f
xwband BANDHB VSS cparasitic c=10f
.ends priclasse_analog

* the macro: the analog blocks and the test decoder
.subckt priclasse RFIN RFOUT VDD VDRV VAUX VSS TEN TSEL0 TSEL1 VTEST BAND
xanalog RFIN RFOUT VDD VDRV VAUX VSS VTEST BAND CH0 CH1 CH2 CH3 DETEN priclasse_analog
xdec TEN TSEL0 TSEL1 CH0 CH1 CH2 CH3 DETEN VDRV VSS test_decoder
.ends priclasse
