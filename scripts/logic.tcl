#!/usr/bin/env tclsh
# test_decoder's Icarus benches: prints logic.mismatches and logic.unknown_outputs
#
# usage: tclsh scripts/logic.tcl [--design FILE]   (default rtl/test_decoder.sv)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set models [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
set design [file join $root rtl test_decoder.sv]
if {[llength $argv] == 2 && [lindex $argv 0] eq "--design"} {
    set design [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    fail "usage: tclsh scripts/logic.tcl \[--design FILE\]"
}
set sdf [file join $root rtl tb test_decoder_delays.sdf]
foreach file [concat $models [list $design $sdf]] {
    if {![file readable $file]} {
        fail "$file is missing"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Compile and run one bench, and return the value of its one figure line.
# The kit's models give the delay cells no delay of their own, so the benches
# run with specify paths on and take the delay cells' fastest corner from the
# SDF (-Tmin), which gives the shortest break before make.
proc bench {name figure} {
    global root work models design sdf
    set bench [file join $root rtl tb $name.sv]
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -gspecify -Tmin -Wno-timescale -o $image $bench $design {*}$models >& [file join $work $name.compile.log]}]} {
        fail "$name does not compile, see [file join $work $name.compile.log]"
    }
    if {[catch {exec vvp -n $image +sdf=$sdf > $log 2>@1} message]} {
        fail "$name stopped: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" $text]
    if {[llength $values] != 2} {
        fail "$name printed [expr {[llength $values] / 2}] values of $figure, see $log"
    }
    if {![regexp -line {\$finish called} $text]} {
        fail "$name did not finish, see $log"
    }
    foreach line [split $text "\n"] {
        if {[string match "mismatch at *" $line] || [string match "unknown output *" $line] || [string match "steps *" $line]} {
            puts "$name: $line"
        }
    }
    return [lindex $values 1]
}

set mismatches [bench test_decoder_tb mismatches]
set unknown [bench test_decoder_powerup_tb unknown_outputs]
puts "mismatches = $mismatches"
puts "unknown_outputs = $unknown"
