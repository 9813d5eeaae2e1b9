priclasse coil bench: Q of the output network's coils at 2.6 GHz

xcoil lck 0 l0 0 coil
ilck 0 lck dc 0 ac 1
il0 0 l0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.6e9 2.6e9
let lck_q = imag(v(lck)) / real(v(lck))
let l0_q = imag(v(l0)) / real(v(l0))
echo "lck_q = $&lck_q"
echo "l0_q = $&l0_q"
rusage time
.endc
.end
