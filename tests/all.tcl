#!/usr/bin/env tclsh
# runs every test file; a failure fails unless tests/misses lists it

set here [file dirname [file normalize [info script]]]
set listed {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend listed [lindex $line 0]
        }
    }
    close $channel
}

set failed {}
set total 0
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count passed skipped failures]} {
        puts "[file tail $file]: no tcltest summary, counted as failed"
        lappend failed [file tail $file]
        continue
    }
    incr total $count
    if {$skipped > 0} {
        puts "[file tail $file]: $skipped skipped tests, counted as failed"
        lappend failed [file tail $file]
    }
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend failed $name
    }
    if {$failures > 0 && [llength [regexp -all -line {^==== \S+ FAILED} $output]] != $failures} {
        lappend failed [file tail $file]
    }
}

set unlisted {}
foreach name $failed {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
puts "tests: $total run, [llength $failed] failed, [llength $unlisted] not listed as misses"
exit [expr {[llength $unlisted] > 0}]
