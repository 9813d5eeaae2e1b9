priclasse switch pair bench: on-resistance with GSW at the driver rail and VG 1.9 V

vgate gsw 0 {vdd}
vcascode vg 0 1.9
vdrain drain 0 0.1
xpair gsw vg mid drain 0 switch_pair

.control
set num_threads=1
op
let ron_ohm = -0.1 / i(vdrain)
echo "ron_ohm = $&ron_ohm"
rusage time
.endc
.end
