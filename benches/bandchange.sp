priclasse band-change bench: BAND toggled up and down with RF on in mission mode, VDD 0.8 V
.include $ROOT/cells/priclasse.spice

xdut rfin rfout vddpin vdrv vaux 0 vtest band ch0 ch1 ch2 ch3 deten priclasse_analog

* drive from 50 ohm, 2.6 GHz trapezoid
vrf rfsrc 0 pulse(-0.51 0.51 0 50p 50p 142.3p 384.615p)
rrf rfsrc rfin 50

* drain supply
vsupply vsupply 0 dc 0.8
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

* BAND low while the carrier starts, up at 14 ns and down at 44 ns, then 50 ns
* of carrier to the end. After each toggle the measurement needs the settle
* time, ten settled periods and ten periods of steady state that agree with
* the ten before them, so these windows decide settle times up to about 22 ns
* after the rise and 42 ns after the fall. That is stricter than the rows'
* 100 ns: a slower settling reads as undecided and fails. The fall gets the
* longer window because X returns to VDD through xrbias.
vband bandsrc 0 pulse(0 {vdd} 14n 100p 100p 30n 1u)
rband bandsrc band 1k
rtester vtest 0 10meg
ctester vtest 0 50p

rload rfout 0 50

* rshunt: 1 Tohm from every node to ground (3 pA at VAUX), so that the operating
* point converges at the cold corners
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(rfout) v(rfsrc) v(band) v(xdut.drain) v(xdut.mid) v(xdut.xband.x) v(xdut.xband.gate)
tran 1p 94.2n 0 2p
let out = v(rfout)
let drive = v(rfsrc)
let drain = v(xdut.drain)
let mid = v(xdut.mid)
let bsw = v(xdut.xband.x)
let bswg = v(xdut.xband.gate)
let band = v(band)
write band.raw out drive drain mid bsw bswg band
rusage time
.endc
.end
