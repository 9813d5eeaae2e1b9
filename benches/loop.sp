gate control loop, broken and closed, at VDD 0.4, 0.8 and 1.2 V
.include $ROOT/cells/priclasse.spice

* loop broken at the inverting input
vsupplya supplya 0 dc 0.8
rsupplya supplya vdda 0.5
cdecouplea vdda 0 50p
vauxa auxa 0 {vaux}
xgatea vdda vga vrepa auxa 0 fba tapa gate_control_core
lbreak tapa fba 1e6
cbreak fba inject 1
vinject inject 0 dc 0 ac 1
vswitcha switcha 0 {vdd}
rswitcha switcha gswa 10
* M1 held on; 20 ohm draws about the RF path's average 55 mA at VDD 1.2 V
rdraina draina vdda 20
xpaira gswa vga mida draina 0 switch_pair

* closed loop, driven through the VDD source; the transient is a full-scale
* 20 MHz envelope, 0.8 V +-0.4 V at the VDD node
vsupplyb supplyb 0 dc 0.8 ac 1 sin(0.8 0.41 20meg 0 0 0)
rsupplyb supplyb vddb 0.5
cdecoupleb vddb 0 50p
vauxb auxb 0 {vaux}
xgateb vddb vgb vrepb auxb 0 gate_control
vswitchb switchb 0 {vdd}
rswitchb switchb gswb 10
rdrainb drainb vddb 20
xpairb gswb vgb midb drainb 0 switch_pair

.options method=gear reltol=1e-4

.control
set num_threads=1
let complete = 1
let margin_worst = 1e3
let crossover_worst = 1e12
let track_worst = 1e12
let error_worst = 0
let iaux_worst = 0
let vrep_low = 0
let vrep_high = 0
let level_offset_worst = 0

foreach level 0.4 0.8 1.2
  alter vsupplya dc = $level
  alter vsupplyb dc = $level

  * operating point, then each source trimmed so that its VDD node sits at the level
  op
  let trima = $level + $level - v(vdda)
  let trimb = $level + $level - v(vddb)
  alter vsupplya dc = trima
  alter vsupplyb dc = trimb
  op
  let levela = v(vdda)
  let levelb = v(vddb)
  echo "VDD $level V: VDD node $&levela V broken, $&levelb V closed"
  let offset = max(abs(levela - $level), abs(levelb - $level))
  if offset gt level_offset_worst
    let level_offset_worst = offset
  end
  let vrep = v(vrepb)
  let error = abs(v(vgb) - v(vddb) - v(vrepb))
  let iaux = -i(vauxb)
  echo "VDD $level V: VREP $&vrep V, VG error $&error V, VAUX current $&iaux A"
  if $level = 0.4
    let vrep_low = vrep
  end
  if $level = 1.2
    let vrep_high = vrep
  end
  if error gt error_worst
    let error_worst = error
  end
  if iaux gt iaux_worst
    let iaux_worst = iaux
  end

  * loop gain and tracking
  ac dec 40 10k 10g
  let gain = -v(tapa)/v(fba)
  let gain_db = db(gain)
  let gain_phase = 180/pi*cph(gain)
  let track_db = db(v(vgb)/v(vddb))
  let crossover_hz = -1
  let crossover_phase_deg = -1e3
  let track_low_db = -1e3
  let track_corner_hz = -1
  meas ac crossover_hz when gain_db=0
  meas ac crossover_phase_deg find gain_phase when gain_db=0
  meas ac track_low_db find track_db at=100k
  let track_level = track_low_db - 3
  meas ac track_corner_hz when track_db=track_level fall=1
  * broken-loop gain and phase for the datasheet
  if $level = 1.2
    wrdata loop_gain.txt gain_db gain_phase
  end
  if crossover_hz lt 0 | crossover_phase_deg lt -900 | track_corner_hz lt 0
    let complete = 0
    echo "VDD $level V: a loop measurement failed"
  else
    let margin = 180 + crossover_phase_deg
    echo "VDD $level V: phase margin $&margin deg, crossover $&crossover_hz Hz, tracking $&track_corner_hz Hz"
    if margin lt margin_worst
      let margin_worst = margin
    end
    if crossover_hz lt crossover_worst
      let crossover_worst = crossover_hz
    end
    if track_corner_hz lt track_worst
      let track_worst = track_corner_hz
    end
  end
  destroy all
end

* large-signal tracking: 0.4 V of 20 MHz at the VDD node, VG's fundamental against
* VDD's over the last two periods, and VG's fastest edges
* The broken copy's 1 MH and 1 F stall the transient at ss_cold, so it runs
* closed as well; only the closed copy is read.
alter vsupplyb dc = 0.8
alter lbreak = 1e-9
alter cbreak = 1e-15
tran 0.2n 150n 0 0.2n
let complete_tran = time[length(time) - 1] gt 149.9n
if complete_tran = 0
  let complete = 0
  echo "20 MHz tracking: the transient stopped early"
end
let vg_cos = v(vgb)*cos(2*pi*20e6*time)
let vg_sin = v(vgb)*sin(2*pi*20e6*time)
let vdd_cos = v(vddb)*cos(2*pi*20e6*time)
let vdd_sin = v(vddb)*sin(2*pi*20e6*time)
let slope = deriv(v(vgb))
meas tran vg_c integ vg_cos from=50n to=150n
meas tran vg_s integ vg_sin from=50n to=150n
meas tran vdd_c integ vdd_cos from=50n to=150n
meas tran vdd_s integ vdd_sin from=50n to=150n
meas tran slew_up max slope from=50n to=150n
meas tran slew_down min slope from=50n to=150n
let vg_amplitude = 2*sqrt(vg_c^2 + vg_s^2)/100n
let vdd_amplitude = 2*sqrt(vdd_c^2 + vdd_s^2)/100n
let track_20mhz_db = db(vg_amplitude/vdd_amplitude)
let slew_up_v_us = slew_up/1e6
let slew_down_v_us = -slew_down/1e6
echo "20 MHz tracking: VDD node amplitude $&vdd_amplitude V, VG $&vg_amplitude V"
echo "slew_up_v_us = $&slew_up_v_us"
echo "slew_down_v_us = $&slew_down_v_us"

* figures, worst level
let vrep_excursion_mv = 1e3*abs(vrep_high - vrep_low)
let vg_error_mv = 1e3*error_worst
let iaux_ma = 1e3*iaux_worst
echo "vrep_excursion_mv = $&vrep_excursion_mv"
echo "vg_error_mv = $&vg_error_mv"
echo "iaux_ma = $&iaux_ma"
let level_offset_mv = 1e3*level_offset_worst
echo "level_offset_mv = $&level_offset_mv"
if complete = 1
  echo "track_20mhz_db = $&track_20mhz_db"
  let ugf_mhz = crossover_worst/1e6
  let track_bw_mhz = track_worst/1e6
  echo "pm_deg = $&margin_worst"
  echo "ugf_mhz = $&ugf_mhz"
  echo "track_bw_mhz = $&track_bw_mhz"
end
rusage time
.endc
.end
