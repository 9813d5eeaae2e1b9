priclasse start-up from VAUX, RF off, then a burst of drive removed, at VDD 0.4 and 1.2 V

.include $ROOT/cells/priclasse.spice

.param level=0.4
.param ramp=100n

* supplies
vsupply supply 0 dc {level}
rsupply supply vdd 0.5
vdrv vdrv 0 dc {vdd}
vaux vaux 0 pwl(0 0 {ramp} {vaux})

* RF off until a 30-period burst at 20 us (the driver bias settles in about
* 5 ns), then the drive is removed
vrf rfsrc 0 pulse(-0.51 0.51 20u 50p 50p 142.3p 384.615p 30)
rrf rfsrc rfin 50
rload rfout 0 50
rten ten 0 1k
rtsel0 tsel0 0 1k
rtsel1 tsel1 0 1k
rtester vtest 0 10meg
ctester vtest 0 50p

xdut rfin rfout vdd vdrv vaux 0 ten tsel0 tsel1 vtest priclasse

* rshunt: 1 Tohm from every node to ground (3 pA at VAUX), so that the operating
* point converges at the cold corners
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vdd) v(vaux) v(xdut.vg) v(xdut.vrep) v(xdut.gsw) vsupply#branch vdrv#branch
let complete = 1
let settle_worst = 0
let idd_worst = 0
let idrv_worst = 0
let gsw_worst = 0
let vg_worst = 0

foreach level 0.4 1.2
  foreach ramp 100n 10u
    alterparam level = $level
    alterparam ramp = $ramp
    reset
    tran 10n 25u 0 20n
    let finished = time[length(time) - 1] gt 24.99u
    if finished = 0
      let complete = 0
      echo "VDD $level V, VAUX ramp $ramp: the transient stopped early"
    end

    * settling from VAUX at 90 %
    let aux_end = v(vaux)[length(v(vaux)) - 1]
    let aux_level = 0.9*aux_end
    let error = abs(v(xdut.vg) - v(vdd) - v(xdut.vrep))
    let aux_ready = -1
    let last_excursion = -1
    let error_end = 1
    meas tran aux_ready when v(vaux)=aux_level rise=1
    * the burst at 20 us moves VG on purpose, so settling is judged before it
    let error_before = error*(time lt 19.9u)
    meas tran last_excursion when error_before=0.02 cross=last
    meas tran error_end avg error from=24u to=25u
    meas tran vg_peak max v(xdut.vg)
    if vg_peak gt vg_worst
      let vg_worst = vg_peak
    end
    if finished = 0 | aux_ready lt 0 | last_excursion lt 0 | error_end gt 0.02
      let complete = 0
      echo "VDD $level V, VAUX ramp $ramp: VG never settled"
    else
      let settle = (last_excursion - aux_ready)*1e6
      if settle lt 0
        let settle = 0
      end
      echo "VDD $level V, VAUX ramp $ramp: settled $&settle us after VAUX reached 90 %"
      if settle gt settle_worst
        let settle_worst = settle
      end
    end

    * idle at the end of the run
    let idd = -vsupply#branch
    let idrv = -vdrv#branch
    let idd_idle = 1
    let idrv_idle = 1
    let gsw_idle = 1e3
    meas tran idd_idle avg idd from=24u to=25u
    meas tran idrv_idle avg idrv from=24u to=25u
    meas tran gsw_idle max v(xdut.gsw) from=24u to=25u
    echo "VDD $level V, VAUX ramp $ramp: idle VDD $&idd_idle A, VDRV $&idrv_idle A, GSW $&gsw_idle V"
    if idd_idle gt idd_worst
      let idd_worst = idd_idle
    end
    if idrv_idle gt idrv_worst
      let idrv_worst = idrv_idle
    end
    if gsw_idle gt gsw_worst
      let gsw_worst = gsw_idle
    end
    destroy all
  end
end

if complete = 1
  let idd_idle_ua = 1e6*idd_worst
  let idrv_idle_ma = 1e3*idrv_worst
  let gsw_idle_mv = 1e3*gsw_worst
  echo "settle_us = $&settle_worst"
  echo "idd_idle_ua = $&idd_idle_ua"
  echo "idrv_idle_ma = $&idrv_idle_ma"
  echo "gsw_idle_mv = $&gsw_idle_mv"
  echo "vg_peak_v = $&vg_worst"
end
.endc
.end
