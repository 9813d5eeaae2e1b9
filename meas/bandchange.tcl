#!/usr/bin/env tclsh
# band-change bench figures from band.raw

source [file join [file dirname [info script]] figures.tcl]

namespace eval bandchange {
    variable steady_periods 10
    variable amplitude_db 0.1
    variable phase_deg 1.0
    variable mean_v 0.05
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

# Amplitude and phase averaged over steady_periods periods from index from,
# the phase about the first of them.
proc bandchange::average {amplitudes phases from} {
    variable steady_periods
    set base [lindex $phases $from]
    set amplitude_sum 0.0
    set phase_sum 0.0
    for {set k $from} {$k < $from + $steady_periods} {incr k} {
        set amplitude_sum [expr {$amplitude_sum + [lindex $amplitudes $k]}]
        set phase_sum [expr {$phase_sum + [rf::wrap [expr {[lindex $phases $k] - $base}]]}]
    }
    return [list [expr {$amplitude_sum / $steady_periods}] [rf::wrap [expr {$base + $phase_sum / $steady_periods}]]]
}

# Settle time after one toggle: the output's amplitude and phase against the
# drive, period by period from the toggle to end, are held against their
# mean over the last steady_periods periods. The settled stretch before that
# mean must itself span steady_periods, and the mean must agree with the
# steady_periods before it within a fifth of each tolerance, else the window
# is too short to tell and the answer is undecided.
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

    # steady state, and the periods before it
    set first [expr {$count - $steady_periods}]
    lassign [bandchange::average $amplitudes $phases $first] steady_amplitude steady_phase
    lassign [bandchange::average $amplitudes $phases [expr {$first - $steady_periods}]] earlier_amplitude earlier_phase
    if {$steady_amplitude <= 0 || $earlier_amplitude <= 0} {
        error "no output after the toggle at [format %.4g $toggle] s"
    }
    set amplitude_drift [expr {abs(20.0 * log10($earlier_amplitude / $steady_amplitude))}]
    set phase_drift [expr {abs([rf::wrap [expr {$earlier_phase - $steady_phase}]])}]
    if {$amplitude_drift > $amplitude_db / 5.0 || $phase_drift > $phase_deg / 5.0} {
        error "undecided: the output after the toggle at [format %.4g $toggle] s still moves by [format %.3g $amplitude_drift] dB and [format %.3g $phase_drift] deg over its last [expr {2 * $steady_periods}] periods"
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

# The same for the band switch's drain X: its mean, period by period from the
# toggle to end, against its mean over the last steady_periods periods, with
# the same rules. Returns {settle_time steady_mean}.
proc bandchange::mean_settle {times values frequency toggle end} {
    variable steady_periods
    variable mean_v
    set period [expr {1.0 / $frequency}]
    set means [lmap window [rf::period_means $times $values $frequency $toggle $end] {lindex $window 1}]
    set count [llength $means]
    if {$count < 2 * $steady_periods} {
        error "only $count whole periods of X between the toggle at [format %.4g $toggle] s and [format %.4g $end] s"
    }

    set first [expr {$count - $steady_periods}]
    set steady [expr {[tcl::mathop::+ {*}[lrange $means $first end]] / double($steady_periods)}]
    set earlier [expr {[tcl::mathop::+ {*}[lrange $means [expr {$first - $steady_periods}] [expr {$first - 1}]]] / double($steady_periods)}]
    if {abs($earlier - $steady) > $mean_v / 5.0} {
        error "undecided: X after the toggle at [format %.4g $toggle] s still moves by [format %.3g [expr {$steady - $earlier}]] V over its last [expr {2 * $steady_periods}] periods"
    }

    set settled 0
    for {set k 0} {$k < $count} {incr k} {
        if {abs([lindex $means $k] - $steady) > $mean_v} {
            set settled [expr {$k + 1}]
        }
    }
    if {$first - $settled < $steady_periods} {
        error "undecided: X after the toggle at [format %.4g $toggle] s settles only [expr {$first - $settled}] periods before its steady-state window"
    }
    return [list [expr {$settled * $period}] $steady]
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
    set bsw [raw::vector $plot bsw]
    set toggles [bandchange::toggles $times [raw::vector $plot band]]
    foreach toggle $toggles next [lrange $toggles 1 end] {
        lassign $toggle time sense
        set end [expr {$next eq "" ? $last : [lindex $next 0]}]
        set settle($sense) [expr {1e9 * [bandchange::settle $times $out $drive $carrier $time $end]}]
        lassign [bandchange::mean_settle $times $bsw $carrier $time $end] switch_settle steady($sense)
        set switch($sense) [expr {1e9 * $switch_settle}]
    }
    set figures [dict create \
        band_settle_ns [expr {max($settle(1), $settle(-1))}] \
        band_settle_up_ns $settle(1) \
        band_settle_down_ns $settle(-1) \
        bsw_settle_ns [expr {max($switch(1), $switch(-1))}] \
        bsw_settle_up_ns $switch(1) \
        bsw_settle_down_ns $switch(-1) \
        bsw_on_mean_v $steady(1) \
        bsw_off_mean_v $steady(-1)]

    # device stress over the whole run
    dict set figures drain_peak_v [rf::peak $times [raw::vector $plot drain] $first $last]
    dict set figures mid_peak_v [rf::peak $times [raw::vector $plot mid] $first $last]
    return [dict merge $figures \
        [rf::switch_stress $times $bsw [raw::vector $plot bswg] $first $last]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run {
        set options [figures::options $argv [list dir [figures::run_folder] carrier $figures::carrier]]
        dict for {name value} [bandchange::measure $options] {
            figures::print $name $value
        }
    }
}
