# shared helpers for the post scripts

source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] rf.tcl]

namespace eval figures {
    variable carrier 2.6e9
}

# Parses --name value pairs against a dict of defaults; unknown names fail.
proc figures::options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        error "options come in --name value pairs: $arguments"
    }
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} {
            error "unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    return $options
}

# A carrier given as an option: a positive number of hertz.
proc figures::frequency {value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "the carrier must be a positive frequency in Hz: $value"
    }
    return [expr {double($value)}]
}

# The run folder that signoff gives a post script, else the current one.
proc figures::run_folder {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    return .
}

proc figures::print {name value} {
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# Runs a post script body; any error ends it with exit code 1 and no figure.
proc figures::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "measurement failed: $message"
        exit 1
    }
}
