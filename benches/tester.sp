priclasse tester bench: VTEST read through the mux with RF on, DETREF then DET
*
* We run five VDD steps (0.4 to 1.2 V by 0.2 V) rather than nine, because each
* 14 ns level costs about 35 s of CPU at tt; the steps in between are covered
* by the envelope bench's detector rows.
*
* Each level: carrier from 0 with the mux on DETREF, where VTEST has settled
* from the operating point; the tester reads it over 5 to 7 ns. At 7 ns TSEL
* moves to DET. The tester's 50 pF behind about 2 kohm of mux would take about
* 0.5 us to settle, so the tester's force relay holds VTEST at DET's present
* value from 7 to 10 ns, and the tester reads VTEST over 11 to 14 ns once the
* relay is open. The drift over that window shows a bad precharge.
.include $ROOT/cells/priclasse.spice

xdut rfin rfout vddpin vdrv vaux 0 ten tsel0 tsel1 vtest band priclasse

* drive from 50 ohm, 2.6 GHz trapezoid
vrf rfsrc 0 pulse(-0.51 0.51 0 50p 50p 142.3p 384.615p)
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

* tester: TEN high, TSEL 01 (DETREF) until 7 ns, then 00 (DET)
vten tensrc 0 dc {vdd}
rten tensrc ten 1k
vtsel0 tsel0src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
rtsel0 tsel0src tsel0 1k
vtsel1 tsel1src 0 dc 0
rtsel1 tsel1src tsel1 1k

* BAND low: 2.6 GHz
vband bandsrc 0 dc 0
rband bandsrc band 1k
rtester vtest 0 10meg
ctester vtest 0 50p

* the tester's force relay, 10 ohm onto DET's present value while hold is 1
bforce 0 vtest i=0.1*(v(xdut.xanalog.det)-v(vtest))*v(hold)
vhold hold 0 pwl(0 0 7n 0 7.01n 1 10n 1 10.01n 0)

rload rfout 0 50

.options method=gear reltol=1e-4 rshunt=1e12 noopiter

.control
set num_threads=1
save v(rfout) v(vddpin) v(vtest) v(xdut.xanalog.det) v(xdut.xanalog.detref)

foreach level 0 1 2 3 4
  let supply = 0.4 + 0.2 * $level
  alter vsupply dc = $&supply
  tran 1p 14n 0 2p
  let out = v(rfout)
  let vddpin = v(vddpin)
  let vtest = v(vtest)
  let det = v(xdut.xanalog.det)
  let detref = v(xdut.xanalog.detref)
  write tester_{$level}.raw out vddpin vtest det detref
  destroy all
end
rusage time
.endc
.end
