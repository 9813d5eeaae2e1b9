priclasse envelope bench at 2.44 GHz, BAND high: VDD stepped 0.4 to 1.2 V, test mode on DETREF
.include $ROOT/cells/priclasse.spice

xdut rfin rfout vddpin vdrv vaux 0 vtest band ch0 ch1 ch2 ch3 deten priclasse_analog

* drive from 50 ohm, 2.44 GHz trapezoid
vrf rfsrc 0 pulse(-0.51 0.51 0 50p 50p 154.918p 409.836p)
rrf rfsrc rfin 50

* modulated drain supply
vsupply vsupply 0 dc 1.2
rsupply vsupply vddpin 0.5

* rails
vdrv vdrvsrc 0 dc {vdd}
vaux vauxsrc 0 dc {vaux}

* bond wires
lbdrv vdrvsrc vdrvb 1n
rbdrv vdrvb vdrv 0.2
lbaux vauxsrc vauxb 1n
rbaux vauxb vaux 0.2

* test decoder's outputs for TEN high, TSEL 01 (mux on DETREF, detector on),
* through 1 kohm from the macro's VDRV and VSS
rch0 ch0 0 1k
rch1 vdrv ch1 1k
rch2 ch2 0 1k
rch3 ch3 0 1k
rdeten vdrv deten 1k

* BAND high: 2.4 GHz band
vband bandsrc 0 dc {vdd}
rband bandsrc band 1k
rtester vtest 0 10meg
ctester vtest 0 50p

rload rfout 0 50

* rshunt: 1 Tohm from every node to ground (3 pA at VAUX), so that the operating
* point of each level converges under mismatch
* noopiter: start each operating point with gmin stepping. With the flow's
* decoder, gmin stepping after a failed first Newton attempt also failed at 5 of
* the 18 ss levels, and the operating point fell back to a transient one.
.options method=gear reltol=1e-4 rshunt=1e12 noopiter

.control
set num_threads=1
set maxstep = 2p
save v(rfout) v(rfsrc) v(vddpin) v(vdrv) i(vsupply) i(vaux) i(vdrv) v(xdut.det) v(xdut.detref) v(xdut.drain) v(xdut.mid) v(xdut.vg) v(xdut.gsw) v(xdut.xband.x) v(xdut.xband.gate)
save v(vaux) v(xdut.bandhb) v(xdut.xband.sn) v(xdut.xband.sd) v(xdut.xband.top) v(xdut.xband.pull)

* 13 ns per level as in the 2.6 GHz bench, five levels 0.2 V apart. Twenty
* periods take 8.2 ns here, so the earlier window starts at 4.8 ns, where
* phase_settle_deg reads 0.05 deg at ss_cold (from a scratch run of 14 ns levels).
foreach level 0 1 2 3 4
  let supply = 0.4 + 0.2 * $level
  alter vsupply dc = $&supply
  tran 1p 13n 0 $maxstep
  let out = v(rfout)
  let drive = v(rfsrc)
  let vddpin = v(vddpin)
  let vdrv = v(vdrv)
  let idd = -i(vsupply)
  let iaux = -i(vaux)
  let idrv = -i(vdrv)
  let detdiff = v(xdut.det) - v(xdut.detref)
  let drain = v(xdut.drain)
  let mid = v(xdut.mid)
  let vg = v(xdut.vg)
  let gsw = v(xdut.gsw)
  let bsw = v(xdut.xband.x)
  let bswg = v(xdut.xband.gate)
  let vaux = v(vaux)
  let selb = v(xdut.bandhb)
  let bswsn = v(xdut.xband.sn)
  let bswsd = v(xdut.xband.sd)
  let bswtop = v(xdut.xband.top)
  let bswpull = v(xdut.xband.pull)
  write env_{$level}.raw out drive vddpin vdrv idd iaux idrv detdiff drain mid vg gsw bsw bswg vaux selb bswsn bswsd bswtop bswpull
  destroy all
end
rusage time
.endc
.end
