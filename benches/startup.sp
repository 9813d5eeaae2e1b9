priclasse start-up in both power-up orders, RF off, then a burst of drive removed, at VDD 0.4 and 1.2 V

.include $ROOT/cells/priclasse.spice

.param level=0.4
.param ramp=100n
.param vaux_first=0

* split rails: VAUX at the other end of its range from VDRV (a row's at = vaux)
.csparam split_rails={abs(vaux - 2.75*vdd) > 0.1 ? 1 : 0}

* supplies, VDD present from the start
* VDRV rises in 1 us. With VDRV first, VAUX starts 1 us after VDRV is up; with
* VAUX first, VDRV starts 3 us after the VAUX ramp ends.
vsupply supply 0 dc {level}
rsupply supply vdd 0.5
vdrv vdrvsrc 0 pwl(0 0 {vaux_first*(ramp + 3u) + (1 - vaux_first)*1n} 0 {vaux_first*(ramp + 3u) + (1 - vaux_first)*1n + 1u} {vdd})
vaux vauxsrc 0 pwl(0 0 {(1 - vaux_first)*2u + vaux_first*1n} 0 {(1 - vaux_first)*2u + vaux_first*1n + ramp} {vaux})

* bond wires
lbdrv vdrvsrc vdrvb 1n
rbdrv vdrvb vdrv 0.2
lbaux vauxsrc vauxb 1n
rbaux vauxb vaux 0.2

* RF off until a 30-period burst at 20 us (the driver bias settles in about
* 5 ns), then the drive is removed. The VAUX-first runs leave the drive off,
* because the burst costs four fifths of a run and the driver's rest after it
* does not depend on the power-up order.
vrf rfsrc 0 pulse(-0.51 {0.51 - 1.02*vaux_first} 20u 50p 50p 142.3p 384.615p 30)
rrf rfsrc rfin 50
rload rfout 0 50
rten ten 0 1k
rtsel0 tsel0 0 1k
rtsel1 tsel1 0 1k
rband band 0 1k
rtester vtest 0 10meg
ctester vtest 0 50p

xdut rfin rfout vdd vdrv vaux 0 ten tsel0 tsel1 vtest band priclasse

* rshunt: 1 Tohm from every node to ground (3 pA at VAUX), so that the operating
* point converges at the cold corners
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vdd) v(vaux) v(vdrv) v(xdut.xanalog.vg) v(xdut.xanalog.vrep) v(xdut.xanalog.gsw) vsupply#branch vdrv#branch
save v(vtest) v(xdut.xanalog.det) v(xdut.xanalog.detref) v(xdut.xanalog.xmux.s2) v(xdut.xanalog.xmux.s3) v(xdut.xanalog.enh)
save v(xdut.xanalog.bandh) v(xdut.xanalog.c0) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.c3) v(xdut.xanalog.c0b) v(xdut.xanalog.c1b) v(xdut.xanalog.c2b) v(xdut.xanalog.c3b)
let complete = 1
let settle_worst = 0
let settle_vdrv_first = 0
let settle_vaux_first = 0
let y_absent_worst = 0
let vgs_absent_worst = -10
let idd_worst = 0
let idrv_worst = 0
let gsw_worst = 0
let vg_worst = 0

* At split rails only the level shifters' states with VDRV absent are new, and
* only the VAUX-first runs see them, so those run alone.
set orders = ( 0 1 )
if split_rails = 1
  set orders = ( 1 )
end

foreach order $orders
  if $order = 0
    set order_name = "VDRV first"
  else
    set order_name = "VAUX first"
  end
  foreach level 0.4 1.2
    foreach ramp 100n 10u
      alterparam vaux_first = $order
      alterparam level = $level
      alterparam ramp = $ramp
      * reset starts the analysis time anew, so the last circuit's is printed first
      rusage time
      reset
      tran 10n 25u 0 20n
      let finished = time[length(time) - 1] gt 24.99u
      if finished = 0
        let complete = 0
        echo "$order_name, VDD $level V, VAUX ramp $ramp: the transient stopped early"
      end

      * settling from VAUX at 90 %
      let aux_end = v(vaux)[length(v(vaux)) - 1]
      let aux_level = 0.9*aux_end
      let error = abs(v(xdut.xanalog.vg) - v(vdd) - v(xdut.xanalog.vrep))
      let aux_ready = -1
      let last_excursion = -1
      let error_end = 1
      meas tran aux_ready when v(vaux)=aux_level rise=1
      * the burst at 20 us moves VG on purpose, so settling is judged before it
      let error_before = error*(time lt 19.9u)
      meas tran last_excursion when error_before=0.02 cross=last
      meas tran error_end avg error from=24u to=25u
      meas tran vg_peak max v(xdut.xanalog.vg)
      if vg_peak gt vg_worst
        let vg_worst = vg_peak
      end
      if finished = 0 | aux_ready lt 0 | last_excursion lt 0 | error_end gt 0.02
        let complete = 0
        echo "$order_name, VDD $level V, VAUX ramp $ramp: VG never settled"
      else
        let settle = (last_excursion - aux_ready)*1e6
        if settle lt 0
          let settle = 0
        end
        echo "$order_name, VDD $level V, VAUX ramp $ramp: settled $&settle us after VAUX reached 90 %"
        if settle gt settle_worst
          let settle_worst = settle
        end
        if $order = 0
          if settle gt settle_vdrv_first
            let settle_vdrv_first = settle
          end
        else
          if settle gt settle_vaux_first
            let settle_vaux_first = settle
          end
        end
      end

      * with VDRV absent (under 1 V): the level shifter outputs Y from the start,
      * and once VAUX is at 90 % the gate-source voltage of each mux switch, taken
      * at whichever terminal is its source. Before VAUX is up, the PMOS switches
      * have their gates at VSS and pass VG and VREP while VDD is present.
      if $order = 1
        let absent = v(vdrv) lt 1
        let powered = absent*(v(vaux) gt aux_level)
        let pin = v(vtest)
        let y_worst = abs(v(xdut.xanalog.enh))
        foreach gate c0 c1 c2 c3 bandh
          let y_abs = abs(v(xdut.xanalog.$gate))
          let y_worst = (y_worst + y_abs + abs(y_worst - y_abs))/2
        end
        let vgs_worst = -10*powered
        foreach channel 0 1 2 3
          if $channel = 0
            let input = v(xdut.xanalog.det)
            let gate_n = v(xdut.xanalog.c0)
            let gate_p = v(xdut.xanalog.c0b)
          end
          if $channel = 1
            let input = v(xdut.xanalog.detref)
            let gate_n = v(xdut.xanalog.c1)
            let gate_p = v(xdut.xanalog.c1b)
          end
          if $channel = 2
            let input = v(xdut.xanalog.xmux.s2)
            let gate_n = v(xdut.xanalog.c2)
            let gate_p = v(xdut.xanalog.c2b)
          end
          if $channel = 3
            let input = v(xdut.xanalog.xmux.s3)
            let gate_n = v(xdut.xanalog.c3)
            let gate_p = v(xdut.xanalog.c3b)
          end
          let low_side = (pin + input - abs(pin - input))/2
          let high_side = (pin + input + abs(pin - input))/2
          let vgs_n = gate_n - low_side
          let vgs_p = high_side - gate_p
          let vgs_worst = (vgs_worst + vgs_n + abs(vgs_worst - vgs_n))/2
          let vgs_worst = (vgs_worst + vgs_p + abs(vgs_worst - vgs_p))/2
        end
        let y_absent = vecmax(y_worst*absent)
        let vgs_absent = vecmax(vgs_worst*powered - 10*(1 - powered))
        echo "$order_name, VDD $level V, VAUX ramp $ramp: with VDRV absent Y reaches $&y_absent V, the mux switches $&vgs_absent V of VGS"
        if y_absent gt y_absent_worst
          let y_absent_worst = y_absent
        end
        if vgs_absent gt vgs_absent_worst
          let vgs_absent_worst = vgs_absent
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
      meas tran gsw_idle max v(xdut.xanalog.gsw) from=24u to=25u
      echo "$order_name, VDD $level V, VAUX ramp $ramp: idle VDD $&idd_idle A, VDRV $&idrv_idle A, GSW $&gsw_idle V"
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
end

if complete = 1
  let idd_idle_ua = 1e6*idd_worst
  let idrv_idle_ma = 1e3*idrv_worst
  let gsw_idle_mv = 1e3*gsw_worst
  let shifter_y_absent_mv = 1e3*y_absent_worst
  let mux_vgs_absent_mv = 1e3*vgs_absent_worst
  echo "settle_us = $&settle_worst"
  if split_rails = 0
    echo "settle_vdrv_first_us = $&settle_vdrv_first"
  end
  echo "settle_vaux_first_us = $&settle_vaux_first"
  echo "shifter_y_absent_mv = $&shifter_y_absent_mv"
  echo "mux_vgs_absent_mv = $&mux_vgs_absent_mv"
  echo "idd_idle_ua = $&idd_idle_ua"
  echo "idrv_idle_ma = $&idrv_idle_ma"
  echo "gsw_idle_mv = $&gsw_idle_mv"
  echo "vg_peak_v = $&vg_worst"
end
rusage time
.endc
.end
