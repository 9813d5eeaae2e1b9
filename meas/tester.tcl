#!/usr/bin/env tclsh
# tester bench figures from tester_<level>.raw

source [file join [file dirname [info script]] figures.tcl]

namespace eval tester {}

# Mean of a waveform over a window that the samples must cover.
proc tester::window_mean {times values window} {
    lassign $window start stop
    if {$stop <= $start} {
        error "empty reading window \[$start, $stop\]"
    }
    if {[lindex $times 0] > $start + 1e-15 || [lindex $times end] < $stop - 1e-15} {
        error "reading window \[$start, $stop\] is outside the data \[[lindex $times 0], [lindex $times end]\]"
    }
    return [rf::mean $times $values $start $stop]
}

# Reads every level: VTEST on DETREF and on DET, their difference over the
# detector gain against the output amplitude over the last periods of the
# level, and VTEST's drift across the DET window (its last tenth against its
# first tenth).
proc tester::measure {options} {
    set directory [dict get $options dir]
    set gain [dict get $options det-gain]
    if {![string is double -strict $gain] || $gain <= 0} {
        error "the detector's nominal gain must be given (--det-gain)"
    }
    set reference_window [dict get $options reference-window]
    set detector_window [dict get $options detector-window]
    lassign $detector_window read_start read_stop
    set tenth [expr {($read_stop - $read_start) / 10.0}]
    set period [expr {1.0 / $figures::carrier}]

    set supplies {}
    set amplitudes {}
    set readings {}
    set drift_worst 0.0
    for {set level 0} {$level < [dict get $options levels]} {incr level} {
        set plot [raw::read [file join $directory tester_$level.raw]]
        set times [raw::vector $plot time]
        set vtest [raw::vector $plot vtest]
        set stop [lindex $times end]
        set start [expr {$stop - [dict get $options periods] * $period}]

        lassign [rf::fundamental $times [raw::vector $plot out] $figures::carrier $start $stop] amplitude
        lappend amplitudes $amplitude
        lappend supplies [rf::mean $times [raw::vector $plot vddpin] $start $stop]

        # the tester's two readings
        set on_reference [tester::window_mean $times $vtest $reference_window]
        set on_detector [tester::window_mean $times $vtest $detector_window]
        lappend readings [expr {($on_detector - $on_reference) / $gain}]

        set first [tester::window_mean $times $vtest [list $read_start [expr {$read_start + $tenth}]]]
        set last [tester::window_mean $times $vtest [list [expr {$read_stop - $tenth}] $read_stop]]
        set drift [expr {$last - $first}]
        if {abs($drift) > abs($drift_worst)} {
            set drift_worst $drift
        }
    }
    if {[lindex $supplies end] != [lindex [lsort -real $supplies] end]} {
        error "the last level must be the highest VDD"
    }
    return [dict create \
        tester_error_pct [rf::detector_error_pct $supplies $readings $amplitudes] \
        tester_drift_mv [expr {1e3 * $drift_worst}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run {
        set options [figures::options $argv [list dir [figures::run_folder] levels 5 det-gain 0 periods 10 \
            reference-window {5e-9 7e-9} detector-window {11e-9 14e-9}]]
        dict for {name value} [tester::measure $options] {
            figures::print $name $value
        }
    }
}
