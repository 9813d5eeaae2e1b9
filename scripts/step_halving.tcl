#!/usr/bin/env tclsh
# envelope bench at 2 ps and at 1 ps maximum step; prints both AM-PM figures
# and the largest change of the output phase at any level

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root meas figures.tcl]

figures::run {
    set options [figures::options $argv {config signoff/priclasse.toml corner tt det-gain 0.583}]
    set corner [dict get $options corner]

    # two copies of the bench that differ in their step alone; copies, so that
    # signoff runs them at the corner only, with no mismatch samples
    file mkdir build/halving build/cfg
    set channel [open benches/envelope.sp]
    set deck [read $channel]
    close $channel
    if {[regsub -line {^set maxstep = 2p$} $deck {set maxstep = 1p} fine] != 1} {
        error "benches/envelope.sp has no 'set maxstep = 2p' line"
    }
    foreach {bench text} [list envelope_coarse $deck envelope_fine $fine] {
        set channel [open build/halving/$bench.sp w]
        puts -nonewline $channel $text
        close $channel
    }

    set channel [open build/cfg/halving.toml w]
    puts $channel "include = \"[dict get $options config]\""
    foreach bench {envelope_coarse envelope_fine} {
        puts $channel "\[\[bench\]\]\nname = \"$bench\"\ndeck = \"build/halving/$bench.sp\""
    }
    close $channel

    set folders {}
    foreach bench {envelope_coarse envelope_fine} {
        file delete -force build/halving/$bench
        exec signoff sim build/cfg/halving.toml $bench --corner $corner --out build/halving/$bench >@ stdout 2>@ stderr
        set folder build/halving/$bench/spec/$bench/$corner
        if {![file isdirectory $folder]} {
            error "no run folder for $bench at $corner"
        }
        lappend folders $folder
    }
    exec tclsh meas/halving.tcl --coarse [lindex $folders 0] --fine [lindex $folders 1] \
        --det-gain [dict get $options det-gain] >@ stdout 2>@ stderr
}
