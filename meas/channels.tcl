#!/usr/bin/env tclsh
# edge channels of the 2.4 GHz band from lo_<level>.raw and hi_<level>.raw

source [file join [file dirname [info script]] envelope.tcl]

namespace eval channels {
    variable channels {lo 2.412e9 2412 hi 2.484e9 2484}
}

# Measures both channels and returns their Pout and AM-PM by name.
proc channels::measure {options} {
    variable channels
    set figures {}
    foreach {prefix carrier name} $channels {
        set settings [dict merge $options [dict create prefix $prefix carrier $carrier]]
        set result [dict get [envelope::measure $settings] figures]
        dict set figures pout_${name}_dbm [dict get $result pout_dbm]
        dict set figures ampm_${name}_deg [dict get $result ampm_deg]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run {
        set options [figures::options $argv [list dir [figures::run_folder] levels 5 det-gain 0 periods 10 load 50]]
        dict for {name value} [channels::measure $options] {
            figures::print $name $value
        }
    }
}
