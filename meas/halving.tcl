#!/usr/bin/env tclsh
# step-halving check: output phase at each envelope level, 2 ps against 1 ps

source [file join [file dirname [info script]] envelope.tcl]

namespace eval halving {}

# Largest phase difference, level by level, between two envelope runs.
proc halving::compare {coarse fine} {
    if {[llength $coarse] != [llength $fine]} {
        error "the two runs hold different numbers of levels"
    }
    set worst 0.0
    foreach a $coarse b $fine {
        set difference [expr {abs([rf::wrap [expr {$a - $b}]])}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run {
        set options [figures::options $argv {coarse "" fine "" levels 9 det-gain 0 periods 10 load 50}]
        set results {}
        foreach run {coarse fine} {
            set settings $options
            dict set settings dir [dict get $options $run]
            dict unset settings coarse
            dict unset settings fine
            dict set results $run [envelope::measure $settings]
        }
        figures::print ampm_coarse_deg [dict get $results coarse figures ampm_deg]
        figures::print ampm_fine_deg [dict get $results fine figures ampm_deg]
        figures::print phase_change_deg [halving::compare \
            [dict get $results coarse phases] [dict get $results fine phases]]
    }
}
