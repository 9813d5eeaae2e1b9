# modulated bench: the sweep window and the AM-PM of a swept run

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A swept run as the modulated bench writes it: the output phase sits at
# early_deg while VDD settles, then rises by swing_deg with VDD and falls back,
# the rising branch hysteresis_deg above the falling one. The run stops cut
# seconds short of the sweep's end.
proc write_modulated {directory settle ramp swing hysteresis {early 0.0} {cut 0.0}} {
    set stop [expr {$settle + 2.0 * $ramp - $cut}]
    set times [uneven_times $stop 1e-12 4e-12 17]
    set out {}
    foreach time $times {
        set x [expr {($time - $settle) / $ramp}]
        if {$x < 0.0} {
            set phase $early
        } elseif {$x <= 1.0} {
            set phase [expr {$swing * $x + $hysteresis / 2.0}]
        } else {
            set phase [expr {$swing * (2.0 - $x) - $hysteresis / 2.0}]
        }
        lappend out [expr {0.5 * cos(2.0 * $::pi * 2.6e9 * $time + $phase * $::pi / 180.0)}]
    }
    write_raw [file join $directory mod.raw] [dict create time $times v(out) $out v(drive) [sine $times 0.632 2.6e9 0.0]]
}

# Seconds of a SPICE number with an n or p suffix.
proc spice_seconds {text} {
    if {![regexp {^([0-9.]+)([np]?)$} $text -> number suffix]} {
        error "not a time: $text"
    }
    return [expr {$number * [dict get {n 1e-9 p 1e-12 {} 1.0} $suffix]}]
}

# The sweep's corners and the transient's stop in benches/modulated.sp.
proc bench_sweep {} {
    set channel [open [file join $::root benches modulated.sp]]
    set deck [read $channel]
    close $channel
    if {![regexp -line {^vsupply\s.*pwl\(([^)]*)\)} $deck -> corners]} {
        error "no pwl on vsupply"
    }
    if {![regexp -line {^tran\s+\S+\s+(\S+)} $deck -> stop]} {
        error "no tran line"
    }
    set times {}
    foreach {time value} $corners {
        lappend times [spice_seconds $time]
    }
    return [list $times [spice_seconds $stop]]
}

test modulated-window-follows-bench {the script's window starts where the sweep starts and ends where the run ends} -body {
    lassign [bench_sweep] corners stop
    list [llength $corners] [near $modulated::start [lindex $corners 1] 1e-12] \
        [near $modulated::stop [lindex $corners 3] 1e-12] [near $modulated::stop $stop 1e-12]
} -result {4 1 1 1}

test modulated-default-window-known {a run of the bench's length reads the swing plus the hysteresis, and not the settling} -body {
    set directory [scratch modulated_known]
    set ramp [expr {($modulated::stop - $modulated::start) / 2.0}]
    write_modulated $directory $modulated::start $ramp 6.0 1.0 20.0
    lassign [run_post modulated.tcl --dir $directory] code output
    list $code [near [figure $output ampm_deg] 7.0 0.1]
} -result {0 1}

test modulated-factor-two {twice the swing reads 6 deg more, not the same} -body {
    set ramp [expr {($modulated::stop - $modulated::start) / 2.0}]
    set results {}
    foreach swing {6.0 12.0} {
        set directory [scratch modulated_swing_$swing]
        write_modulated $directory $modulated::start $ramp $swing 1.0
        lassign [run_post modulated.tcl --dir $directory] code output
        lappend results $code [figure $output ampm_deg]
    }
    lassign $results first_code first second_code second
    list $first_code $second_code [near $first 7.0 0.2] [near $second 13.0 0.2]
} -result {0 0 1 1}

test modulated-hysteresis-both-orders {the falling branch above or below the rising one reads the same range} -body {
    set ramp [expr {($modulated::stop - $modulated::start) / 2.0}]
    set results {}
    foreach hysteresis {1.5 -1.5} {
        set directory [scratch modulated_hysteresis]
        write_modulated $directory $modulated::start $ramp 4.0 $hysteresis
        lassign [run_post modulated.tcl --dir $directory] code output
        lappend results $code [near [figure $output ampm_deg] 5.5 0.1]
    }
    set results
} -result {0 1 0 1}

test modulated-settling-read {a window that starts at zero reads the settling offset} -body {
    set directory [scratch modulated_settling]
    set ramp [expr {($modulated::stop - $modulated::start) / 2.0}]
    write_modulated $directory $modulated::start $ramp 6.0 1.0 20.0
    lassign [run_post modulated.tcl --dir $directory --start 0] code output
    list $code [expr {[figure $output ampm_deg] > 19.0}]
} -result {0 1}

test modulated-run-cut-short {a run that stops before the sweep's end fails with no figure} -body {
    set directory [scratch modulated_short]
    set ramp [expr {($modulated::stop - $modulated::start) / 2.0}]
    write_modulated $directory $modulated::start $ramp 6.0 1.0 0.0 1e-9
    lassign [run_post modulated.tcl --dir $directory] code output
    list $code [regexp {ampm_deg =} $output] [string match {*outside the data*} $output]
} -result {1 0 1}

test modulated-missing {a missing mod.raw fails with no figure} -body {
    set directory [scratch modulated_missing]
    lassign [run_post modulated.tcl --dir $directory] code output
    list $code [regexp {ampm_deg =} $output]
} -result {1 0}

test modulated-garbled {a garbled mod.raw fails with no figure} -body {
    set directory [scratch modulated_garbled]
    file copy -force [file join $::root tests cases garbled_raw.txt] [file join $directory mod.raw]
    lassign [run_post modulated.tcl --dir $directory] code output
    list $code [regexp {ampm_deg =} $output]
} -result {1 0}

file delete -force $::scratch_root
cleanupTests
