#!/usr/bin/env tclsh
# envelope bench at 2 ps and at 1 ps maximum step; prints both AM-PM figures
# and the largest change of the output phase at any level

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root meas figures.tcl]

figures::run {
    set options [figures::options $argv {config signoff/priclasse.toml corner tt det-gain 0.5}]
    set corner [dict get $options corner]

    # the fine deck differs from the bench in its step alone
    file mkdir build/halving build/cfg
    set channel [open benches/envelope.sp]
    set deck [read $channel]
    close $channel
    if {[regsub -line {^set maxstep = 2p$} $deck {set maxstep = 1p} fine] != 1} {
        error "benches/envelope.sp has no 'set maxstep = 2p' line"
    }
    set channel [open build/halving/envelope_fine.sp w]
    puts -nonewline $channel $fine
    close $channel

    set channel [open build/cfg/halving.toml w]
    puts $channel "include = \"[dict get $options config]\""
    puts $channel "\[\[bench\]\]\nname = \"envelope_fine\"\ndeck = \"build/halving/envelope_fine.sp\""
    close $channel

    foreach bench {envelope envelope_fine} {
        exec signoff sim build/cfg/halving.toml $bench --corner $corner >@ stdout 2>@ stderr
    }
    set folders {}
    foreach bench {envelope envelope_fine} {
        set found [glob -nocomplain -type d build/signoff/halving.sim.$bench/spec/$bench/$corner]
        if {[llength $found] != 1} {
            error "no run folder for $bench at $corner"
        }
        lappend folders [lindex $found 0]
    }
    exec tclsh meas/halving.tcl --coarse [lindex $folders 0] --fine [lindex $folders 1] \
        --det-gain [dict get $options det-gain] >@ stdout 2>@ stderr
}
