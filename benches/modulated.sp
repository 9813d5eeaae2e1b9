priclasse modulated bench: VDD swept 0.4 to 1.2 V and back in mission mode
.include $ROOT/cells/priclasse.spice

xdut rfin rfout vddpin vdrv vaux 0 vtest band ch0 ch1 ch2 ch3 deten priclasse_analog

* drive from 50 ohm, 2.6 GHz trapezoid
vrf rfsrc 0 pulse(-0.51 0.51 0 50p 50p 142.3p 384.615p)
rrf rfsrc rfin 50

* 8 ns at 0.4 V, then up and back down at 20 V/us, 40 ns each way. The output
* phase at 0.4 V is within 0.02 deg of its final value 8 ns after the carrier
* starts at every corner (envelope bench, first level). The gate loop tracks
* about 29 MHz at its slowest corner, and a full-scale 20 MHz envelope slews up
* to 50 V/us, so the sweep is still slower than the signal it stands for.
vsupply vsupply 0 pwl(0 0.4 8n 0.4 48n 1.2 88n 0.4)
rsupply vsupply vddpin 0.5

* rails
vdrv vdrvsrc 0 dc {vdd}
vaux vauxsrc 0 dc {vaux}

* bond wires
lbdrv vdrvsrc vdrvb 1n
rbdrv vdrvb vdrv 0.2
lbaux vauxsrc vauxb 1n
rbaux vauxb vaux 0.2

* test decoder's outputs in mission mode (TEN low): every channel and the
* detector enable low, through 1 kohm to VSS
rch0 ch0 0 1k
rch1 ch1 0 1k
rch2 ch2 0 1k
rch3 ch3 0 1k
rdeten deten 0 1k

* BAND low: 2.6 GHz
vband bandsrc 0 dc 0
rband bandsrc band 1k
rtester vtest 0 10meg
ctester vtest 0 50p

rload rfout 0 50

* rshunt: 1 Tohm from every node to ground (3 pA at VAUX), so that the operating
* point converges at the cold corners
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(rfout) v(rfsrc)
tran 1p 88n 0 2p
let out = v(rfout)
let drive = v(rfsrc)
write mod.raw out drive
rusage time
.endc
.end
