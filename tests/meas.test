# measurement code: raw reader, DFT, figures and post scripts

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# fundamental

test fundamental-known-sine {a known sine on uneven steps reads its amplitude and phase} -body {
    set spec [case known_sine.txt]
    set times [uneven_times [dict get $spec stop] [dict get $spec step_min] [dict get $spec step_max] [dict get $spec seed]]
    set values [sine $times [dict get $spec amplitude] [dict get $spec frequency] [dict get $spec phase_deg]]
    lassign [rf::fundamental $times $values [dict get $spec frequency] 0.0 [expr {10 / [dict get $spec frequency]}]] amplitude phase
    list [near $amplitude 0.8 1e-3] [near $phase 30.0 0.05]
} -result {1 1}

test fundamental-flipped-sign {the same sine with the phase sign flipped reads the opposite phase} -body {
    set spec [case known_sine.txt]
    set times [uneven_times [dict get $spec stop] [dict get $spec step_min] [dict get $spec step_max] [dict get $spec seed]]
    set values [sine $times [dict get $spec amplitude] [dict get $spec frequency] [expr {-[dict get $spec phase_deg]}]]
    lassign [rf::fundamental $times $values [dict get $spec frequency] 0.0 [expr {10 / [dict get $spec frequency]}]] amplitude phase
    list [near $phase -30.0 0.05] [near $phase 30.0 1.0]
} -result {1 0}

test fundamental-delay-lags {a quarter-period delay reads 90 degrees of lag} -body {
    set times [uneven_times 4e-9 0.5e-12 3e-12 3]
    set values {}
    foreach time $times {
        lappend values [expr {cos(2.0 * $::pi * 2.6e9 * ($time - 0.25 / 2.6e9))}]
    }
    lassign [rf::fundamental $times $values 2.6e9 0.0 [expr {10 / 2.6e9}]] amplitude phase
    near $phase -90.0 0.05
} -result 1

test fundamental-factor-two {twice the amplitude reads 6.02 dB more and fails a tight check} -body {
    set times [uneven_times 4e-9 0.5e-12 3e-12 5]
    lassign [rf::fundamental $times [sine $times 0.8 2.6e9 0.0] 2.6e9 0.0 [expr {10 / 2.6e9}]] single
    lassign [rf::fundamental $times [sine $times 1.6 2.6e9 0.0] 2.6e9 0.0 [expr {10 / 2.6e9}]] double
    set step [expr {[rf::dbm $double 50] - [rf::dbm $single 50]}]
    list [near $step 6.0206 0.01] [near [rf::dbm $double 50] [rf::dbm 0.8 50] 0.1]
} -result {1 0}

test fundamental-outside-data {a window outside the samples fails} -body {
    rf::fundamental {0 1e-9} {0 1} 2.6e9 0.0 2e-9
} -returnCodes error -match glob -result {*outside the data*}

# worst and range, in both orders

test ampm-range-both-orders {AM-PM is the phase range whatever the level order} -body {
    set out {10.0 13.0 8.0 11.0}
    set drive {0.0 0.0 0.0 0.0}
    list [rf::ampm $out $drive] [rf::ampm [lreverse $out] $drive]
} -result {5.0 5.0}

test ampm-against-drive {AM-PM takes the output phase against the drive phase} -body {
    rf::ampm {10.0 10.0 10.0} {0.0 -2.0 1.0}
} -result 3.0

test ampm-across-wrap {phases either side of 180 degrees give their true spread} -body {
    format %.3f [rf::ampm {179.0 -178.0 178.0} {0.0 0.0 0.0}]
} -result 4.000

test amam-both-orders {one amplitude off a straight line, in either order} -body {
    set supplies {0.4 0.6 0.8 1.0 1.2}
    set amplitudes {0.8 1.2 1.7 2.0 2.4}
    list [format %.4f [rf::amam_pct $supplies $amplitudes]] \
        [format %.4f [rf::amam_pct [lreverse $supplies] [lreverse $amplitudes]]]
} -result {3.3333 3.3333}

test smallest-step-both-orders {the smallest detector rise is found whatever the order} -body {
    set supplies {0.4 0.5 0.6 0.7}
    set readings {0.10 0.15 0.30 0.32}
    list [format %.3f [rf::smallest_step $supplies $readings]] \
        [format %.3f [rf::smallest_step [lreverse $supplies] [lreverse $readings]]]
} -result {0.020 0.020}

test smallest-step-falling {a falling reading gives a negative step} -body {
    format %.3f [rf::smallest_step {0.4 0.5 0.6} {0.10 0.30 0.25}]
} -result -0.050

test detector-error-both-orders {the largest detector error in either order} -body {
    set supplies {0.4 0.8 1.2}
    set readings {0.80 1.70 2.40}
    set amplitudes {0.80 1.60 2.40}
    list [format %.3f [rf::detector_error_pct $supplies $readings $amplitudes]] \
        [format %.3f [rf::detector_error_pct [lreverse $supplies] [lreverse $readings] [lreverse $amplitudes]]]
} -result {4.167 4.167}

test halving-both-orders {the largest phase change between two runs, either way round} -body {
    list [format %.3f [halving::compare {1.0 2.0 3.0} {1.1 2.0 2.95}]] \
        [format %.3f [halving::compare {1.1 2.0 2.95} {1.0 2.0 3.0}]]
} -result {0.100 0.100}

# edges

test edges-known {rise, fall and duty of a known trapezoid} -body {
    set period [expr {1 / 2.6e9}]
    set times [uneven_times 4e-9 0.2e-12 1e-12 9]
    set values [trapezoid $times 1.2 $period 30e-12 40e-12 0.45]
    lassign [rf::edges $times $values 0.0 1.2 0.0 4e-9] rise fall duty
    list [near $rise 30e-12 0.5e-12] [near $fall 40e-12 0.5e-12] [near $duty 45.0 0.2]
} -result {1 1 1}

test edges-swapped {swapped edge times read swapped} -body {
    set period [expr {1 / 2.6e9}]
    set times [uneven_times 4e-9 0.2e-12 1e-12 9]
    set values [trapezoid $times 1.2 $period 40e-12 30e-12 0.45]
    lassign [rf::edges $times $values 0.0 1.2 0.0 4e-9] rise fall
    list [near $rise 40e-12 0.5e-12] [near $fall 30e-12 0.5e-12]
} -result {1 1}

# sliding DFT

test sliding-phase-step {the sliding DFT follows a phase step between windows} -body {
    set period [expr {1 / 2.6e9}]
    set times [uneven_times [expr {20 * $period}] 0.5e-12 3e-12 4]
    set values {}
    foreach time $times {
        set phase [expr {$time < 10 * $period ? 0.0 : 6.0}]
        lappend values [expr {cos(2.0 * $::pi * 2.6e9 * $time + $phase * $::pi / 180.0)}]
    }
    set windows [rf::sliding $times $values 2.6e9 0.0 [expr {20 * $period}]]
    list [llength $windows] [near [lindex $windows 2 2] 0.0 0.05] [near [lindex $windows 15 2] 6.0 0.05]
} -result {20 1 1}

# raw reader

test raw-roundtrip {a written raw file reads back} -body {
    set directory [scratch roundtrip]
    write_raw [file join $directory a.raw] {time {0.0 1.0 2.0} v(out) {0.5 -0.5 0.25}}
    set plot [raw::read [file join $directory a.raw]]
    list [dict get $plot points] [raw::vector $plot out]
} -result {3 {0.5 -0.5 0.25}}

test raw-missing {a missing raw file fails} -body {
    raw::read [file join [temporaryDirectory] no_such_run env_0.raw]
} -returnCodes error -match glob -result {*does not exist*}

test raw-garbled {a raw file whose body is text fails} -body {
    raw::read [file join $::root tests cases garbled_raw.txt]
} -returnCodes error -match glob -result {*truncated*}

test raw-truncated {a raw file cut short fails} -body {
    set directory [scratch truncated]
    write_raw [file join $directory a.raw] {time {0.0 1.0 2.0} v(out) {0.5 -0.5 0.25}}
    set channel [open [file join $directory a.raw] rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $directory b.raw] wb]
    puts -nonewline $channel [string range $data 0 end-8]
    close $channel
    raw::read [file join $directory b.raw]
} -returnCodes error -match glob -result {*truncated*}

test raw-missing-vector {asking for a vector the bench did not save fails} -body {
    set directory [scratch vector]
    write_raw [file join $directory a.raw] {time {0.0 1.0} v(out) {0.0 1.0}}
    raw::vector [raw::read [file join $directory a.raw]] drain
} -returnCodes error -match glob -result {*not in the raw file*}

# post scripts end to end

test envelope-post-known {the envelope script reads known levels} -body {
    set directory [scratch envelope]
    write_envelope $directory
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
    list $code \
        [near [figure $output ampm_deg] 4.0 0.02] \
        [near [figure $output amam_pct] 0.0 0.05] \
        [near [figure $output pout_dbm] 17.604 0.01] \
        [near [figure $output drain_eff_pct] 48.0 0.1] \
        [near [figure $output iaux_ma] 1.2 1e-6] \
        [near [figure $output idrv_ma] 12.0 1e-6] \
        [near [figure $output det_error_pct] 1.75 0.01] \
        [near [figure $output det_step_min_mv] 79.0 0.01] \
        [near [figure $output drain_peak_v] 3.9 0.01] \
        [near [figure $output mid_peak_v] 1.1 0.01] \
        [near [figure $output m2_vdg_peak_v] 2.0 0.01] \
        [near [figure $output gsw_rise_ps] 30.0 1.0] \
        [near [figure $output gsw_fall_ps] 40.0 1.0] \
        [near [figure $output gsw_duty_pct] 45.0 0.3] \
        [near [figure $output phase_settle_deg] 0.0 0.01] \
        [near [figure $output vg_ripple_mv] 50.0 0.1] \
        [near [figure $output vdrv_ripple_mv] 40.0 0.1] \
        [near [figure $output drain_turn_on_ratio] 0.97673 1e-3] \
        [near [figure $output bsw_peak_v] 1.5 0.01] \
        [near [figure $output bsw_dg_peak_v] 1.3 0.01] \
        [near [figure $output bsw_gd_peak_v] 0.4 0.01] \
        [near [figure $output bsw_low_v] -0.2 0.01] \
        [near [figure $output bsw_mean_v] 0.65 1e-3] \
        [near [figure $output bsw_mean_to_vdd_v] -0.55 1e-3] \
        [near [figure $output bsw_driver_vgs_peak_v] 2.8 1e-6] \
        [near [figure $output bsw_driver_vds_peak_v] 2.7 1e-6] \
        [near [figure $output bsw_driver_vgd_peak_v] 2.9 1e-6]
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# The largest VDRV ripple of any level, whichever level holds it.
test envelope-post-rail-ripple-both-orders {the worst VDRV ripple is found in either order} -body {
    set results {}
    foreach ripples {{0.01 0.09 0.01 0.01 0.01 0.01 0.01 0.01 0.03} {0.01 0.03 0.01 0.01 0.01 0.01 0.01 0.01 0.09}} {
        set directory [scratch envelope_rail]
        write_envelope $directory [dict create vdrv_ripple_v $ripples]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output vdrv_ripple_mv] 90.0 0.1]
    }
    set results
} -result {0 1 0 1}

# GSW's slowest rise and slowest fall, each at a different level than the
# other, in either order; a fall slower than the rise stays a fall.
test envelope-post-edges-both-orders {the slowest GSW edges are found in either order} -body {
    set results {}
    foreach {rises falls} {
        {30e-12 30e-12 48e-12 30e-12 30e-12 30e-12 30e-12 30e-12 35e-12} {40e-12 40e-12 40e-12 40e-12 40e-12 40e-12 60e-12 40e-12 45e-12}
        {35e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 48e-12} {60e-12 40e-12 40e-12 40e-12 40e-12 40e-12 45e-12 40e-12 40e-12}
    } {
        set directory [scratch envelope_edges]
        write_envelope $directory [dict create gsw_rise $rises gsw_fall $falls]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output gsw_rise_ps] 48.0 1.0] [near [figure $output gsw_fall_ps] 60.0 1.0]
    }
    set results
} -result {0 1 1 0 1 1}

# The largest gate ripple of any level, whichever level holds it.
test envelope-post-ripple-both-orders {the worst gate ripple is found in either order} -body {
    set results {}
    foreach ripples {{0.02 0.02 0.02 0.02 0.08 0.02 0.02 0.02 0.03} {0.02 0.02 0.02 0.02 0.03 0.02 0.02 0.02 0.08}} {
        set directory [scratch envelope_ripple]
        write_envelope $directory [dict create gate_ripple_v $ripples]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output vg_ripple_mv] 80.0 0.1]
    }
    set results
} -result {0 1 0 1}

# One level's phase still moving: 0.2 deg/ns reads 0.77 deg between the ten
# periods before the window and the window; the same drift at another level,
# with a smaller one elsewhere, in either order, gives the same worst.
test envelope-post-drift-both-orders {a level that has not settled reads its phase drift} -body {
    set results {}
    foreach drifts {{0 0.2 0 0 0 0 -0.05 0 0} {0 0.05 0 0 0 0 -0.2 0 0}} {
        set directory [scratch envelope_drift]
        write_envelope $directory [dict create drift_deg_per_ns $drifts]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output phase_settle_deg] [expr {0.2 * 10 / 2.6}] 0.01]
    }
    set results
} -result {0 1 0 1}

test envelope-post-garbled {a garbled level fails with no figure} -body {
    set directory [scratch envelope_garbled]
    write_envelope $directory
    file copy -force [file join $::root tests cases garbled_raw.txt] [file join $directory env_4.raw]
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*measurement failed*" $output]
} -result {1 0 1}

test envelope-post-missing {a missing level fails with no figure} -body {
    set directory [scratch envelope_missing]
    write_envelope $directory
    file delete [file join $directory env_8.raw]
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
    list $code [regexp -line {^\w+ = } $output]
} -result {1 0}

# Per-level table: amplitude 2 V per volt of VDD, phase 30 to 34 deg against
# the drive, 0.1 A from VDD, so efficiency is 40 % per volt; level 3 (0.7 V)
# has its detector 3 % high.
test envelope-levels-known {the envelope script writes one known row per level} -body {
    set directory [scratch envelope_levels]
    write_envelope $directory
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
    set channel [open [file join $directory levels.txt]]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    lassign [lindex $lines 1] vdd amplitude phase pout efficiency difference reading
    lassign [lindex $lines 4] vdd3 amplitude3 phase3 pout3 efficiency3 difference3 reading3
    lassign [lindex $lines 9] vdd8 amplitude8 phase8 pout8 efficiency8
    list $code [llength $lines] [string match "# envelope levels: vdd_v amplitude_v phase_deg *" [lindex $lines 0]] \
        [near $vdd 0.4 1e-9] [near $amplitude 0.8 1e-3] [near $phase 30.0 0.05] \
        [near $pout [rf::dbm 0.8 50] 0.01] [near $efficiency 16.0 0.05] \
        [near $difference 0.4 1e-6] [near $reading 0.8 1e-6] \
        [near $vdd3 0.7 1e-9] [near $phase3 31.5 0.05] [near $difference3 0.721 1e-6] [near $reading3 1.442 1e-6] \
        [near $vdd8 1.2 1e-9] [near $amplitude8 2.4 1e-3] [near $phase8 34.0 0.05] \
        [near $pout8 17.604 0.01] [near $efficiency8 48.0 0.1]
} -result {0 10 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test envelope-levels-missing {a missing level leaves no table, not even an earlier one} -body {
    set directory [scratch envelope_levels_missing]
    write_envelope $directory
    set channel [open [file join $directory levels.txt] w]
    puts $channel "0.4 0.8 30 2.0 16 0.4 0.8"
    close $channel
    file delete [file join $directory env_3.raw]
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
    list $code [file exists [file join $directory levels.txt]]
} -result {1 0}

test envelope-post-no-gain {the envelope script needs the detector gain} -body {
    set directory [scratch envelope_gain]
    write_envelope $directory
    lindex [run_post envelope.tcl --dir $directory] 0
} -result 1

test modulated-post-known {the modulated script reads a phase drift across the sweep} -body {
    set directory [scratch modulated]
    set period [expr {1 / 2.6e9}]
    set times [uneven_times [expr {40 * $period}] 0.5e-12 3e-12 8]
    set out {}
    foreach time $times {
        set phase [expr {6.0 * $time / (40 * $period)}]
        lappend out [expr {(0.5 + 2e7 * $time) * cos(2.0 * $::pi * 2.6e9 * $time + $phase * $::pi / 180.0)}]
    }
    write_raw [file join $directory mod.raw] [dict create time $times v(out) $out v(drive) [sine $times 0.632 2.6e9 0.0]]
    lassign [run_post modulated.tcl --dir $directory --start 0 --stop [expr {40 * $period}]] code output
    list $code [near [figure $output ampm_deg] 5.85 0.05]
} -result {0 1}

# drain at turn-on

# Drain 1 - cos(wt), zero at every period's start and 2 at its middle; GSW's
# rising 50% point at 60 deg reads (1 - cos 60)/2 = 0.25 and at 90 deg 0.5.
# The falling 50% point lies 0.4 periods later (204 deg, 0.957).
proc turn_on_case {rises {scale 1.0} {offset 0.0}} {
    set period [expr {1 / 2.6e9}]
    set times [uneven_times [expr {3.2 * $period}] 0.2e-12 1e-12 13]
    set drain {}
    foreach time $times {
        lappend drain [expr {$offset + $scale * (1.0 - cos(2.0 * $::pi * 2.6e9 * $time))}]
    }
    set pulses [lmap rise $rises {list [expr {$rise * $period}] [expr {($rise + 0.4) * $period}]}]
    set gate [gate_pulses $times $pulses 1.2 20e-12]
    return [rf::turn_on_ratio $times $drain $gate 0.6 2.6e9 0.0 [expr {3 * $period}]]
}

test turn-on-known {GSW rising at 60 degrees reads the drain at a quarter of its peak} -body {
    set ratio [turn_on_case [list [expr {1.0 / 6}] [expr {1 + 1.0 / 6}] [expr {2 + 1.0 / 6}]]]
    list [near $ratio 0.25 1e-3] [near $ratio 0.957 0.1]
} -result {1 0}

test turn-on-edge-moved {GSW's edge moved from 60 to 90 degrees reads 0.25 more} -body {
    set early [turn_on_case [list [expr {1.0 / 6}] [expr {1 + 1.0 / 6}] [expr {2 + 1.0 / 6}]]]
    set late [turn_on_case {0.25 1.25 2.25}]
    list [near $early 0.25 1e-3] [near $late 0.5 1e-3] [near [expr {$late - $early}] 0.25 1e-3]
} -result {1 1 1}

test turn-on-scale-offset {twice the drain reads the same ratio, 1 V of offset reads (0.5 + 1)/(2 + 1)} -body {
    set rises [list [expr {1.0 / 6}] [expr {1 + 1.0 / 6}] [expr {2 + 1.0 / 6}]]
    list [near [turn_on_case $rises 2.0] 0.25 1e-3] [near [turn_on_case $rises 1.0 1.0] 0.5 1e-3]
} -result {1 1}

# The first edge (120 deg, 0.75) has no whole period before it in the window
# and is left out; of the other two the worse, 0.5, is taken in either order.
test turn-on-worst-both-orders {the worst period is found in either order} -body {
    set sixth [expr {1.0 / 6}]
    list [format %.3f [turn_on_case [list [expr {1.0 / 3}] [expr {1 + $sixth}] 2.25]]] \
        [format %.3f [turn_on_case [list [expr {1.0 / 3}] 1.25 [expr {2 + $sixth}]]]]
} -result {0.500 0.500}

test turn-on-no-crossing {a gate that never rises through the threshold fails} -body {
    set times [uneven_times 1.2e-9 0.5e-12 3e-12 14]
    rf::turn_on_ratio $times [sine $times 1.0 2.6e9 0.0 1.0] [constant $times 1.2] 0.6 2.6e9 0.0 1.2e-9
} -returnCodes error -match glob -result {*no rising gate crossing*}

test turn-on-no-whole-period {a rising edge with less than a period before it in the window fails} -body {
    set period [expr {1 / 2.6e9}]
    set times [uneven_times [expr {1.5 * $period}] 0.5e-12 3e-12 15]
    set gate [gate_pulses $times [list [list [expr {0.5 * $period}] [expr {0.9 * $period}]]] 1.2 20e-12]
    rf::turn_on_ratio $times [sine $times 1.0 2.6e9 0.0 1.0] $gate 0.6 2.6e9 0.0 [expr {1.5 * $period}]
} -returnCodes error -match glob -result {*no rising gate crossing*}

test turn-on-empty {empty waveforms fail} -body {
    rf::turn_on_ratio {} {} {} 0.6 2.6e9 0.0 1e-9
} -returnCodes error -match glob -result {*no rising gate crossing*}

test raw-no-points {a raw file that holds no points fails} -body {
    set directory [scratch no_points]
    write_raw [file join $directory a.raw] {time {} v(drain) {} v(gsw) {}}
    raw::read [file join $directory a.raw]
} -returnCodes error -match glob -result {*holds no points*}

# band switch stress

# bsw from -0.2 to 1.5 V under a gate at 0.2 V at every level but one.
test switch-stress-known {the band switch's peaks and its lowest drain} -body {
    set times [uneven_times 1e-9 0.5e-12 3e-12 16]
    set stress [rf::switch_stress $times [sine $times 0.85 2.6e9 0.0 0.65] [constant $times 0.2] 0.0 1e-9]
    lmap {name expected} {bsw_peak_v 1.5 bsw_dg_peak_v 1.3 bsw_gd_peak_v 0.4 bsw_low_v -0.2} {
        near [dict get $stress $name] $expected 1e-3
    }
} -result {1 1 1 1}

test switch-stress-worst {the worst of two stress sets, lowest for the junction} -body {
    rf::worst_stress {bsw_peak_v 1.5 bsw_low_v -0.2} {bsw_peak_v 1.2 bsw_low_v -0.4}
} -result {bsw_peak_v 1.5 bsw_low_v -0.4}

test envelope-post-switch-both-orders {the band switch's worst figures are found in either order} -body {
    set peaks {1.5 2.3 1.5 1.5 1.5 1.5 1.5 1.5 1.9}
    set lows {-0.2 -0.2 -0.3 -0.2 -0.2 -0.2 -0.45 -0.2 -0.2}
    set gates {0.2 0.9 0.2 1.2 0.2 0.2 0.2 0.2 -0.6}
    set results {}
    foreach order {forward reverse} {
        if {$order eq "reverse"} {
            set peaks [lreverse $peaks]
            set lows [lreverse $lows]
            set gates [lreverse $gates]
        }
        set directory [scratch envelope_switch]
        write_envelope $directory [dict create bsw_peak_v $peaks bsw_low_v $lows bsw_gate_v $gates]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output bsw_peak_v] 2.3 0.01] [near [figure $output bsw_dg_peak_v] 2.5 0.01] \
            [near [figure $output bsw_gd_peak_v] 1.4 0.01] [near [figure $output bsw_low_v] -0.45 0.01]
    }
    set results
} -result {0 1 1 1 1 0 1 1 1 1}

test envelope-post-switch-missing {a level without bsw or bswg fails with no figure} -body {
    set results {}
    foreach name {bsw bswg} {
        set directory [scratch envelope_switch_missing]
        write_envelope $directory [dict create omit [list v($name)]]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [regexp -line {^\w+ = } $output] [string match "*vector $name is not*" $output]
    }
    set results
} -result {1 0 1 1 0 1}

# X's mean per level, each with a 0.9 V swing about it.
proc switch_at_means {means} {
    set peaks [lmap mean $means {expr {$mean + 0.9}}]
    set lows [lmap mean $means {expr {$mean - 0.9}}]
    return [dict create bsw_peak_v $peaks bsw_low_v $lows]
}

# Off: X at VDD plus an offset; on: X at VSS plus an offset. The farthest
# keeps its sign, whichever end of the sweep it sits at.
test envelope-post-switch-mean-both-orders {X's mean against VDD and VSS, farthest level in either order} -body {
    set supplies {0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
    set offsets {0.01 0.02 -0.01 -0.08 0.0 0.03 0.05 0.0 0.01}
    set on_means {0.01 0.0 -0.04 0.02 0.01 0.0 0.0 0.03 0.0}
    set results {}
    foreach order {forward reverse} {
        if {$order eq "reverse"} {
            set offsets [lreverse $offsets]
            set on_means [lreverse $on_means]
        }
        set directory [scratch envelope_switch_mean]
        write_envelope $directory [switch_at_means [lmap supply $supplies offset $offsets {expr {$supply + $offset}}]]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output bsw_mean_to_vdd_v] -0.08 1e-3]
        write_envelope $directory [switch_at_means $on_means]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output bsw_mean_v] -0.04 1e-3]
    }
    set results
} -result {0 1 0 1 0 1 0 1}

# A switch stuck on with BAND low reads X's mean at VSS, so its offset from
# VDD is the whole of VDD at the top level.
test envelope-post-switch-stuck {X held at VSS reads minus VDD against VDD} -body {
    set directory [scratch envelope_switch_stuck]
    write_envelope $directory [switch_at_means [lrepeat 9 0.0]]
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
    list $code [near [figure $output bsw_mean_to_vdd_v] -1.2 1e-3] [near [figure $output bsw_mean_v] 0.0 1e-3]
} -result {0 1 1}

# gate driver stress

# Drain 1.0 V, gate 3.0 V and source 0.5 V read 2.5, 0.5 and 2.0 V, so a
# swapped terminal shows; a gate 0.3 V under VSS reads 0.3 V.
test device-stress-known {VGS, VDS and VGD of one device, and a node at VSS} -body {
    set times [uneven_times 1e-9 0.5e-12 3e-12 17]
    set nodes [dict create d [constant $times 1.0] g [constant $times 3.0] s [constant $times 0.5] \
        low [constant $times -0.3]]
    set one [rf::device_stress $times $nodes {{m1 d g s}} 0.0 1e-9]
    set grounded [rf::device_stress $times $nodes {{m2 vss low vss}} 0.0 1e-9]
    list [dict get $one bsw_driver_vgs_peak_v] [dict get $one bsw_driver_vds_peak_v] \
        [dict get $one bsw_driver_vgd_peak_v] [dict get $grounded bsw_driver_vgs_peak_v]
} -result {2.5 0.5 2.0 0.3}

# m1 has the larger VGS (2.5 V) and m2 the larger VDS (a 0.2 V sine on 3.0 V)
# and VGD (3.2 V), whichever comes first.
test device-stress-both-orders {each figure is the worst device's in either order} -body {
    set times [uneven_times 1e-9 0.5e-12 3e-12 17]
    set nodes [dict create d [constant $times 1.0] g [constant $times 3.0] s [constant $times 0.5] \
        d2 [sine $times 0.2 2.6e9 0.0 3.0] g2 [constant $times -0.2]]
    set results {}
    foreach devices {{{m1 d g s} {m2 d2 g2 vss}} {{m2 d2 g2 vss} {m1 d g s}}} {
        set stress [rf::device_stress $times $nodes $devices 0.0 1e-9]
        lappend results [near [dict get $stress bsw_driver_vgs_peak_v] 2.5 1e-9] \
            [near [dict get $stress bsw_driver_vds_peak_v] 3.2 1e-3] \
            [near [dict get $stress bsw_driver_vgd_peak_v] 3.4 1e-3]
    }
    set results
} -result {1 1 1 1 1 1}

test device-stress-garbled {a missing node, a short list, a bad device or none fails} -body {
    set times {0.0 1e-9 2e-9}
    set nodes [dict create d {1.0 1.0 1.0} g {3.0 3.0 3.0} s {0.5 0.5}]
    set results {}
    foreach devices {{{m1 d g x}} {{m1 d g s}} {{m1 d g}} {}} {
        lappend results [catch {rf::device_stress $times $nodes $devices 0.0 2e-9}]
    }
    dict set nodes s {0.5 0.5 0.5}
    lappend results [catch {rf::device_stress $times $nodes {{m1 d g s}} 0.0 2e-9} value] $value
} -result {1 1 1 1 0 {bsw_driver_vgs_peak_v 2.5 bsw_driver_vds_peak_v 0.5 bsw_driver_vgd_peak_v 2.0}}

# Level 3's select at 3.1 V sets the worst VGS, at xdrvn, and with the
# switch's gate at 0.2 V the worst VGD, 3.0 V from xdrvn's gate to its
# pull-down at 0.1 V; level 6's pull-down at 3.2 V sets the worst VDS.
test envelope-post-driver-both-orders {the driver's worst level is found in either order} -body {
    set selects {2.8 2.8 2.8 3.1 2.8 2.8 2.8 2.8 2.8}
    set pulls {0.1 0.1 0.1 0.1 0.1 0.1 3.2 0.1 0.1}
    set results {}
    foreach order {forward reverse} {
        if {$order eq "reverse"} {
            set selects [lreverse $selects]
            set pulls [lreverse $pulls]
        }
        set directory [scratch envelope_driver]
        write_envelope $directory [dict create driver_levels [dict create bswsd $selects bswpull $pulls]]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output bsw_driver_vgs_peak_v] 3.1 1e-6] \
            [near [figure $output bsw_driver_vds_peak_v] 3.2 1e-6] \
            [near [figure $output bsw_driver_vgd_peak_v] 3.0 1e-6]
    }
    set results
} -result {0 1 1 1 0 1 1 1}

test envelope-post-driver-missing {a level without one of the driver's nodes fails with no figure} -body {
    set results {}
    foreach name {vaux selb bswsn bswsd bswtop bswpull} {
        set directory [scratch envelope_driver_missing]
        write_envelope $directory [dict create omit [list v($name)]]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results [list $code [regexp -line {^\w+ = } $output] [string match "*vector $name is not*" $output]]
    }
    lsort -unique $results
} -result {{1 0 1}}

test envelope-post-driver-option {--driver 0 reads no driver vector, and a garbled value fails} -body {
    set directory [scratch envelope_driver_option]
    write_envelope $directory [dict create omit {v(vaux) v(selb) v(bswsn) v(bswsd) v(bswtop) v(bswpull)}]
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5 --driver 0] code output
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5 --driver yes] garbled_code garbled_output
    list $code [regexp -line {^bsw_driver_\w+ = } $output] [near [figure $output bsw_mean_v] 0.65 1e-3] \
        $garbled_code [regexp -line {^\w+ = } $garbled_output]
} -result {0 0 1 1 0}

# period means

# A ramp of 1 V/ns on an uneven grid: each period's mean is its centre's value.
test period-means-known {each period's mean of a ramp is the ramp at its centre} -body {
    set times [uneven_times 2e-9 0.5e-12 3e-12 18]
    set ramp [lmap time $times {expr {1e9 * $time}}]
    set means [rf::period_means $times $ramp 2.6e9 0.1e-9 1.9e-9]
    set period [expr {1.0 / 2.6e9}]
    set results [llength $means]
    foreach window $means {
        lassign $window centre mean
        lappend results [near $mean [expr {1e9 * $centre}] 1e-9]
    }
    lsort -unique [lrange $results 1 end]
} -result 1

test period-means-count {whole periods only, from the window's start} -body {
    set times [uneven_times 2e-9 0.5e-12 3e-12 18]
    set means [rf::period_means $times [constant $times 0.5] 2.6e9 0.1e-9 1.9e-9]
    list [llength $means] [format %.4e [lindex $means 0 0]]
} -result {4 2.9231e-10}

test period-means-outside {a window past the data fails} -body {
    set times [uneven_times 2e-9 0.5e-12 3e-12 18]
    rf::period_means $times [constant $times 0.5] 2.6e9 0.1e-9 3e-9
} -returnCodes error -match glob -result {*outside the data*}

# GSW's 50% point 18.75 ps after the drain's peak; only the last level counts,
# even where an earlier level's drain sits higher at turn-on.
test envelope-post-turn-on-last-level {drain_turn_on_ratio is taken at the highest VDD} -body {
    set results {}
    foreach phases {{0 0 0 0 0 0 0 0 -90} {0 0 0 -17.55 0 0 0 0 -90}} {
        set directory [scratch envelope_turn_on]
        write_envelope $directory [dict create drain_phase_deg $phases]
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output drain_turn_on_ratio] 0.65077 1e-3]
    }
    set results
} -result {0 1 0 1}

# carrier

test envelope-post-carrier {levels at 2.44 GHz read their known figures with --carrier 2.44e9 and wrong ones without} -body {
    set directory [scratch envelope_carrier]
    write_envelope $directory [dict create frequency 2.44e9]
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5 --carrier 2.44e9] code output
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] default_code default_output
    list $code [near [figure $output ampm_deg] 4.0 0.02] [near [figure $output pout_dbm] 17.604 0.01] \
        [near [figure $output gsw_duty_pct] 45.0 0.3] [near [figure $output drain_turn_on_ratio] 0.97948 1e-3] \
        $default_code [near [figure $default_output pout_dbm] 17.604 0.05]
} -result {0 1 1 1 1 0 0}

# At 2.44 GHz the drain peaks 20 ps after GSW's 50% point, inside the last
# 25 ps of the period before it, which a 2.6 GHz period leaves out.
test envelope-post-carrier-turn-on {the turn-on period follows --carrier} -body {
    set directory [scratch envelope_carrier_turn_on]
    set phase [expr {-360.0 * 2.44e9 * 38.75e-12}]
    write_envelope $directory [dict create frequency 2.44e9 drain_phase_deg [list 0 0 0 0 0 0 0 0 $phase]]
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5 --carrier 2.44e9] code output
    set expected [expr {pow(cos(2.0 * $::pi * 2.44e9 * 10e-12), 2)}]
    list $code [near [figure $output drain_turn_on_ratio] $expected 5e-4]
} -result {0 1}

test envelope-post-carrier-garbled {a carrier that is no positive number fails with no figure} -body {
    set directory [scratch envelope_carrier_garbled]
    write_envelope $directory
    set results {}
    foreach carrier {2.6GHz 0 -2.6e9} {
        lassign [run_post envelope.tcl --dir $directory --det-gain 0.5 --carrier $carrier] code output
        lappend results $code [regexp -line {^\w+ = } $output]
    }
    set results
} -result {1 0 1 0 1 0}

# README margins
test margin-at-most {an upper limit gives its distance above the figure} -body {
    list [near [margin::of "at most 8" 6.22] 1.78 1e-9] [near [margin::of "at most 8" 8.5] -0.5 1e-9]
} -result {1 1}

test margin-at-least {a lower limit gives its distance below the figure} -body {
    list [near [margin::of "at least 12" 12.795] 0.795 1e-9] [near [margin::of "at least 12" 11.0] -1.0 1e-9]
} -result {1 1}

test margin-window-both-sides {a window gives the nearer bound, from either side} -body {
    list [near [margin::of "at least 9.9, at most 10.1" 10.07] 0.03 1e-9] \
        [near [margin::of "at least 9.9, at most 10.1" 9.92] 0.02 1e-9]
} -result {1 1}

test margin-garbled {an unreadable limit or figure fails} -body {
    list [catch {margin::of "below 8" 6.0}] [catch {margin::of "at most 8" "not measured"}] \
        [catch {margin::of "at most eight" 6.0}]
} -result {1 1 1}

# tester bench

# Level 1 (0.6 V, 1.2 V amplitude) reads 3 % high, 0.036 V of the 2.4 V at 1.2 V.
test tester-post-known {the tester script reads known levels} -body {
    set directory [scratch tester]
    write_tester $directory
    lassign [run_post tester.tcl --dir $directory --det-gain 0.5] code output
    list $code [near [figure $output tester_error_pct] 1.5 0.01] [near [figure $output tester_drift_mv] 0.0 0.01]
} -result {0 1 1}

test tester-post-factor-two {half the detector gain reads the envelope twice over} -body {
    set directory [scratch tester_gain]
    write_tester $directory
    lassign [run_post tester.tcl --dir $directory --det-gain 0.25] code output
    list $code [near [figure $output tester_error_pct] 100.0 1.6]
} -result {0 1}

# DETREF and DET windows swapped: every reading turns negative.
test tester-post-swapped-windows {readings taken the wrong way round read a negative envelope} -body {
    set directory [scratch tester_swapped]
    write_tester $directory
    lassign [run_post tester.tcl --dir $directory --det-gain 0.5 \
        --reference-window {11e-9 14e-9} --detector-window {5e-9 7e-9}] code output
    list $code [expr {[figure $output tester_error_pct] > 190.0}]
} -result {0 1}

test tester-post-drift-both-orders {the largest drift is found in either order, with its sign} -body {
    set results {}
    foreach drifts {{0 -0.005 0 0.002 0} {0 0.002 0 -0.005 0}} {
        set directory [scratch tester_drift]
        write_tester $directory [dict create drift_v $drifts]
        lassign [run_post tester.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output tester_drift_mv] -4.5 0.05]
    }
    set results
} -result {0 1 0 1}

# 0.12 V off at 0.6 V against 0.06 V at 1.0 V, then 0.036 V against 0.12 V:
# 5 % of the 2.4 V full scale either way.
test tester-post-error-both-orders {the largest reading error is found in either order} -body {
    set results {}
    foreach excess {{0 0.1 0 -0.03 0} {0 0.03 0 -0.06 0}} {
        set directory [scratch tester_error]
        write_tester $directory [dict create detector_excess $excess]
        lassign [run_post tester.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [near [figure $output tester_error_pct] 5.0 0.01]
    }
    set results
} -result {0 1 0 1}

test tester-post-missing {a missing level fails with no figure} -body {
    set directory [scratch tester_missing]
    write_tester $directory
    file delete [file join $directory tester_4.raw]
    lassign [run_post tester.tcl --dir $directory --det-gain 0.5] code output
    list $code [regexp -line {^\w+ = } $output]
} -result {1 0}

test tester-post-garbled {a garbled level fails with no figure} -body {
    set directory [scratch tester_garbled]
    write_tester $directory
    file copy -force [file join $::root tests cases garbled_raw.txt] [file join $directory tester_2.raw]
    lassign [run_post tester.tcl --dir $directory --det-gain 0.5] code output
    list $code [regexp -line {^\w+ = } $output]
} -result {1 0}

test tester-post-window-outside {a reading window past the run's end fails} -body {
    set directory [scratch tester_outside]
    write_tester $directory
    lassign [run_post tester.tcl --dir $directory --det-gain 0.5 --detector-window {11e-9 16e-9}] code output
    list $code [regexp -line {^\w+ = } $output]
} -result {1 0}

test tester-post-no-gain {the tester script needs the detector gain} -body {
    set directory [scratch tester_no_gain]
    write_tester $directory
    lindex [run_post tester.tcl --dir $directory] 0
} -result 1

file delete -force $::scratch_root
cleanupTests
