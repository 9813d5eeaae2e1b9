#!/usr/bin/env tclsh
# modulated bench figures from mod.raw

source [file join [file dirname [info script]] figures.tcl]

# the bench's sweep: settling at 0.4 V, then up and back down
namespace eval modulated {
    variable start 8e-9
    variable stop 88e-9
}

# AM-PM over a continuous sweep: one-period sliding DFT of output and drive.
proc modulated::measure {options} {
    set plot [raw::read [file join [dict get $options dir] mod.raw]]
    set times [raw::vector $plot time]
    set start [dict get $options start]
    set stop [dict get $options stop]

    set output [rf::sliding $times [raw::vector $plot out] $figures::carrier $start $stop]
    set drive [rf::sliding $times [raw::vector $plot drive] $figures::carrier $start $stop]
    set output_phases {}
    set drive_phases {}
    set amplitudes {}
    foreach window $output reference $drive {
        lappend amplitudes [lindex $window 1]
        lappend output_phases [lindex $window 2]
        lappend drive_phases [lindex $reference 2]
    }
    return [dict create ampm_deg [rf::ampm $output_phases $drive_phases] \
        amplitude_min_v [lindex [lsort -real $amplitudes] 0] amplitude_max_v [lindex [lsort -real $amplitudes] end]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run {
        set options [figures::options $argv [list dir [figures::run_folder] start $modulated::start stop $modulated::stop]]
        dict for {name value} [modulated::measure $options] {
            figures::print $name $value
        }
    }
}
