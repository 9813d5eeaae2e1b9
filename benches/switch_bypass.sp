priclasse switch pair bench: impedance of the cascode gate's bypass at 2.6 GHz

* M2 is held on as in the switch's on phase: GSW at the driver rail, VG at
* 1.9 V through 1 Mohm and DRAIN and MID near ground. One ampere of AC is
* driven into the VG port, which is drawn on M2's gate spine, so v(vg) is the
* impedance from M2's gate spine to the VSS port through the extracted wiring,
* with Cbyp and M2's own gate capacitance in parallel.
vgate gsw 0 {vdd}
vbias bias 0 1.9
rbias bias vg 1meg
iprobe 0 vg dc 0 ac 1
vdrain drain 0 0
xpair gsw vg mid drain 0 switch_pair

.control
set num_threads=1
ac lin 1 2.6e9 2.6e9
let zgate_ohm = mag(v(vg))
echo "zgate_ohm = $&zgate_ohm"
rusage time
.endc
.end
