#!/usr/bin/env tclsh
# test_decoder through the stock OpenROAD flow, with its SPICE netlist
#
# usage: tclsh flow/run.tcl [--work DIR]   (default build/flow)

package require json

namespace eval flow {}

# The flow's figures from its final report and its detailed-route metrics,
# as a dict; a missing file or key fails.
proc flow::figures {report route} {
    set figures {}
    foreach {path key name} [list \
            $report finish__timing__setup__ws setup_slack_ns \
            $report finish__timing__hold__ws hold_slack_ns \
            $route detailedroute__route__drc_errors route_violations] {
        if {![file readable $path]} {
            error "$path is missing"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![json::validate $text] || [catch {json::json2dict $text} metrics]} {
            error "$path is not JSON"
        }
        if {![dict exists $metrics $key]} {
            error "$path has no $key"
        }
        set value [dict get $metrics $key]
        if {![string is double -strict $value]} {
            error "$key in $path is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--work"} {
        set work [file normalize [lindex $argv 1]]
    } elseif {[llength $argv] == 0} {
        set work [file join $root build flow]
    } else {
        puts stderr "usage: tclsh flow/run.tcl \[--work DIR\]"
        exit 2
    }
    set logs [file join $work logs ihp-sg13g2 test_decoder base]
    set results [file join $work results ihp-sg13g2 test_decoder base]
    set final [file join $results 6_final.v]

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            flow::fail "$name is not set to a folder"
        }
    }
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            flow::fail "$tool is not installed"
        }
    }

    # Every run starts from an empty work folder, so that nothing of an
    # earlier run reaches the reports.
    file delete -force $work
    file mkdir $work
    set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=1 \
        [file join $logs 6_report.log] $final]
    if {[catch {exec {*}$make > [file join $work make.log] 2>@1}]} {
        flow::fail "the flow stopped, see [file join $work make.log]"
    }

    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {[catch {exec [info nameofexecutable] [file join $root flow netlist.tcl] $final $library \
            [file join $work test_decoder.spice] 2>@1} message]} {
        flow::fail "no SPICE netlist: $message"
    }

    if {[catch {flow::figures [file join $logs 6_report.json] [file join $logs 5_2_route.json]} figures]} {
        flow::fail $figures
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
