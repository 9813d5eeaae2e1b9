#!/usr/bin/env tclsh
# band-change bench figures from band.raw

source [file join [file dirname [info script]] figures.tcl]

namespace eval bandchange {
    variable steady_periods 10
    variable amplitude_db 0.1
    variable phase_deg 1.0
}

# The two BAND toggles at half its swing, as a list of {time sense} in time
# order. Exactly one rising and one falling toggle are accepted.
proc bandchange::toggles {times band} {
    if {[llength $times] != [llength $band] || [llength $times] < 2} {
        error "BAND needs two or more samples, as many as the time points"
    }
    set sorted [lsort -real $band]
    set level [expr {0.5 * ([lindex $sorted 0] + [lindex $sorted end])}]
    set found {}
    set rising 0
    set falling 0
    for {set k 0} {$k < [llength $times] - 1} {incr k} {
        set v0 [lindex $band $k]
        set v1 [lindex $band [expr {$k + 1}]]
        if {$v0 < $level && $v1 >= $level} {
            set sense 1
            incr rising
        } elseif {$v0 >= $level && $v1 < $level} {
            set sense -1
            incr falling
        } else {
            continue
        }
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        lappend found [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] $sense]
    }
    if {$rising != 1 || $falling != 1} {
        error "BAND must toggle up once and down once, it rises $rising and falls $falling times"
    }
    return $found
}

# Settle time after one toggle: the output's amplitude and phase against the
# drive, period by period from the toggle to end, are held against their
# mean over the last steady_periods periods. The settled stretch before that
# mean must itself span steady_periods, else the answer is undecided.
proc bandchange::settle {times out drive frequency toggle end} {
    variable steady_periods
    variable amplitude_db
    variable phase_deg
    set period [expr {1.0 / $frequency}]
    set output [rf::sliding $times $out $frequency $toggle $end]
    set reference [rf::sliding $times $drive $frequency $toggle $end]
    set count [llength $output]
    if {$count < 2 * $steady_periods} {
        error "only $count whole periods between the toggle at [format %.4g $toggle] s and [format %.4g $end] s"
    }

    # per-period amplitude and phase against the drive
    set amplitudes {}
    set phases {}
    foreach window $output drive_window $reference {
        lappend amplitudes [lindex $window 1]
        lappend phases [rf::wrap [expr {[lindex $window 2] - [lindex $drive_window 2]}]]
    }

    # steady state, its phase averaged about the first of its periods
    set first [expr {$count - $steady_periods}]
    set base [lindex $phases $first]
    set amplitude_sum 0.0
    set phase_sum 0.0
    for {set k $first} {$k < $count} {incr k} {
        set amplitude_sum [expr {$amplitude_sum + [lindex $amplitudes $k]}]
        set phase_sum [expr {$phase_sum + [rf::wrap [expr {[lindex $phases $k] - $base}]]}]
    }
    set steady_amplitude [expr {$amplitude_sum / $steady_periods}]
    set steady_phase [rf::wrap [expr {$base + $phase_sum / $steady_periods}]]
    if {$steady_amplitude <= 0} {
        error "no output after the toggle at [format %.4g $toggle] s"
    }

    # last period off the steady state
    set settled 0
    for {set k 0} {$k < $count} {incr k} {
        set amplitude [lindex $amplitudes $k]
        set phase_error [expr {abs([rf::wrap [expr {[lindex $phases $k] - $steady_phase}]])}]
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $steady_amplitude)) > $amplitude_db || $phase_error > $phase_deg} {
            set settled [expr {$k + 1}]
        }
    }
    if {$first - $settled < $steady_periods} {
        error "undecided: the toggle at [format %.4g $toggle] s settles only [expr {$first - $settled}] periods before its steady-state window"
    }
    return [expr {$settled * $period}]
}

proc bandchange::measure {options} {
    set carrier [figures::frequency [dict get $options carrier]]
    set plot [raw::read [file join [dict get $options dir] band.raw]]
    set times [raw::vector $plot time]
    set out [raw::vector $plot out]
    set drive [raw::vector $plot drive]
    set first [lindex $times 0]
    set last [lindex $times end]

    # settling after each toggle, until the next one or the run's end
    set toggles [bandchange::toggles $times [raw::vector $plot band]]
    foreach toggle $toggles next [lrange $toggles 1 end] {
        lassign $toggle time sense
        set end [expr {$next eq "" ? $last : [lindex $next 0]}]
        set settle($sense) [expr {1e9 * [bandchange::settle $times $out $drive $carrier $time $end]}]
    }
    set figures [dict create \
        band_settle_ns [expr {max($settle(1), $settle(-1))}] \
        band_settle_up_ns $settle(1) \
        band_settle_down_ns $settle(-1)]

    # device stress over the whole run
    dict set figures drain_peak_v [rf::peak $times [raw::vector $plot drain] $first $last]
    dict set figures mid_peak_v [rf::peak $times [raw::vector $plot mid] $first $last]
    return [dict merge $figures \
        [rf::switch_stress $times [raw::vector $plot bsw] [raw::vector $plot bswg] $first $last]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run {
        set options [figures::options $argv [list dir [figures::run_folder] carrier $figures::carrier]]
        dict for {name value} [bandchange::measure $options] {
            figures::print $name $value
        }
    }
}
