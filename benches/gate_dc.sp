priclasse gate control bench: DC error of VG against VDD plus VREP at VDD 1.2 V

vsupply supply 0 dc 1.2
rsupply supply vdd 0.5
vaux aux 0 {vaux}
xcore vdd vg vrep aux 0 tap tap gate_control_core

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let vg_error_mv = 1e3 * abs(v(vg) - v(vdd) - v(vrep))
echo "vg_error_mv = $&vg_error_mv"
rusage time
.endc
.end
