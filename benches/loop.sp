gate control loop, broken and closed, at VDD 0.4, 0.8 and 1.2 V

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
rdraina draina vdda 2
xpaira gswa vga mida draina 0 switch_pair

* closed loop, driven through the VDD source
vsupplyb supplyb 0 dc 0.8 ac 1
rsupplyb supplyb vddb 0.5
cdecoupleb vddb 0 50p
vauxb auxb 0 {vaux}
xgateb vddb vgb vrepb auxb 0 gate_control
vswitchb switchb 0 {vdd}
rswitchb switchb gswb 10
rdrainb drainb vddb 2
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

foreach level 0.4 0.8 1.2
  alter vsupplya dc = $level
  alter vsupplyb dc = $level

  * operating point
  op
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

* figures, worst level
let vrep_excursion_mv = 1e3*abs(vrep_high - vrep_low)
let vg_error_mv = 1e3*error_worst
let iaux_ma = 1e3*iaux_worst
echo "vrep_excursion_mv = $&vrep_excursion_mv"
echo "vg_error_mv = $&vg_error_mv"
echo "iaux_ma = $&iaux_ma"
if complete = 1
  let ugf_mhz = crossover_worst/1e6
  let track_bw_mhz = track_worst/1e6
  echo "pm_deg = $&margin_worst"
  echo "ugf_mhz = $&ugf_mhz"
  echo "track_bw_mhz = $&track_bw_mhz"
end
.endc
.end
