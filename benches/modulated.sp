priclasse modulated bench: VDD swept 0.4 to 1.2 V and back in mission mode
.include $ROOT/cells/priclasse.spice

xdut rfin rfout vddpin vdrv vaux 0 vtest band ch0 ch1 ch2 ch3 deten priclasse_analog

* drive from 50 ohm, 2.6 GHz trapezoid
vrf rfsrc 0 pulse(-0.51 0.51 0 50p 50p 142.3p 384.615p)
rrf rfsrc rfin 50

* 20 ns settling at 0.4 V, then up and back down over 200 ns
vsupply vsupply 0 pwl(0 0.4 20n 0.4 120n 1.2 220n 0.4)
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
tran 1p 220n 0 2p
let out = v(rfout)
let drive = v(rfsrc)
write mod.raw out drive
rusage time
.endc
.end
