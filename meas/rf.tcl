# RF figures from uneven transient samples

namespace eval rf {
    variable pi [expr {acos(-1.0)}]
}

# Fundamental of a piecewise-linear waveform over [start, stop], taken as
# exact integrals of each linear segment against exp(-j w t), so ngspice's
# uneven time points need no resampling. Returns {amplitude phase_deg} for
# v(t) = amplitude * cos(w t + phase).
proc rf::fundamental {times values frequency start stop} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    if {$stop <= $start} {
        error "empty DFT window"
    }
    if {[lindex $times 0] > $start + 1e-15 || [lindex $times end] < $stop - 1e-15} {
        error "DFT window \[$start, $stop\] is outside the data \[[lindex $times 0], [lindex $times end]\]"
    }
    set omega [expr {2.0 * $pi * $frequency}]
    set real 0.0
    set imag 0.0
    set count [llength $times]
    for {set k 0} {$k < $count - 1} {incr k} {
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        if {$t1 <= $start || $t0 >= $stop || $t1 <= $t0} {
            continue
        }
        set v0 [lindex $values $k]
        set v1 [lindex $values [expr {$k + 1}]]

        # clip the segment to the window
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        if {$t0 < $start} {
            set v0 [expr {$v0 + $slope * ($start - $t0)}]
            set t0 $start
        }
        if {$t1 > $stop} {
            set v1 [expr {$v0 + $slope * ($stop - $t0)}]
            set t1 $stop
        }
        set h [expr {$t1 - $t0}]
        set x [expr {$omega * $h}]

        # I0 = integral of exp(-j w s), I1 = integral of s exp(-j w s), s in [0, h]
        if {$x < 1e-3} {
            set i0r $h
            set i0i [expr {-$omega * $h * $h / 2.0}]
            set i1r [expr {$h * $h / 2.0}]
            set i1i [expr {-$omega * $h * $h * $h / 3.0}]
        } else {
            set c [expr {cos($x)}]
            set s [expr {sin($x)}]
            set i0r [expr {$s / $omega}]
            set i0i [expr {($c - 1.0) / $omega}]
            # exp(-jx)(1 + jx) - 1, over w^2
            set i1r [expr {($c + $x * $s - 1.0) / ($omega * $omega)}]
            set i1i [expr {($x * $c - $s) / ($omega * $omega)}]
        }
        set slope [expr {($v1 - $v0) / $h}]
        set segr [expr {$v0 * $i0r + $slope * $i1r}]
        set segi [expr {$v0 * $i0i + $slope * $i1i}]

        # rotate by exp(-j w t0)
        set phase [expr {$omega * $t0}]
        set c0 [expr {cos($phase)}]
        set s0 [expr {sin($phase)}]
        set real [expr {$real + $segr * $c0 + $segi * $s0}]
        set imag [expr {$imag + $segi * $c0 - $segr * $s0}]
    }
    set scale [expr {2.0 / ($stop - $start)}]
    set real [expr {$real * $scale}]
    set imag [expr {$imag * $scale}]
    set amplitude [expr {hypot($real, $imag)}]
    set degrees [expr {atan2($imag, $real) * 180.0 / $pi}]
    return [list $amplitude $degrees]
}

# Wraps an angle into (-180, 180].
proc rf::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# Makes a phase sequence continuous, each step taken as the nearest turn.
proc rf::unwrap {phases} {
    if {[llength $phases] == 0} {
        error "no phases to unwrap"
    }
    set result [list [lindex $phases 0]]
    set previous [lindex $phases 0]
    foreach phase [lrange $phases 1 end] {
        set step [rf::wrap [expr {$phase - $previous}]]
        set previous [expr {$previous + $step}]
        lappend result $previous
    }
    return $result
}

# Largest minus smallest of a list.
proc rf::range {values} {
    if {[llength $values] < 2} {
        error "a range needs at least two values"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# AM-PM: range of the output phase against the drive phase over the levels.
proc rf::ampm {output_phases drive_phases} {
    if {[llength $output_phases] != [llength $drive_phases]} {
        error "output and drive phase lists differ in length"
    }
    set relative {}
    foreach out $output_phases drive $drive_phases {
        lappend relative [rf::wrap [expr {$out - $drive}]]
    }
    return [rf::range [rf::unwrap $relative]]
}

# Least-squares line through (x, y); returns {slope intercept}.
proc rf::line_fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        error "a line fit needs two equal lists of two or more values"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-30} {
        error "a line fit needs two distinct x values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# AM-AM: largest deviation of the amplitude from its least-squares line
# over VDD, in percent of the amplitude at the highest VDD.
proc rf::amam_pct {supplies amplitudes} {
    lassign [rf::line_fit $supplies $amplitudes] slope intercept
    set top [rf::at_highest $supplies $amplitudes]
    if {$top <= 0} {
        error "full-scale amplitude is not positive"
    }
    set worst 0.0
    foreach x $supplies y $amplitudes {
        set deviation [expr {abs($y - ($slope * $x + $intercept))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [expr {100.0 * $worst / $top}]
}

# The value that belongs to the highest supply.
proc rf::at_highest {supplies values} {
    set best 0
    for {set k 1} {$k < [llength $supplies]} {incr k} {
        if {[lindex $supplies $k] > [lindex $supplies $best]} {
            set best $k
        }
    }
    return [lindex $values $best]
}

# Power of a sine of the given amplitude into a resistor, in dBm.
proc rf::dbm {amplitude resistance} {
    if {$amplitude <= 0} {
        error "amplitude must be positive for dBm"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

# Mean of a piecewise-linear waveform over [start, stop].
proc rf::mean {times values start stop} {
    set sum 0.0
    set count [llength $times]
    for {set k 0} {$k < $count - 1} {incr k} {
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        if {$t1 <= $start || $t0 >= $stop || $t1 <= $t0} {
            continue
        }
        set v0 [lindex $values $k]
        set v1 [lindex $values [expr {$k + 1}]]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        if {$t0 < $start} {
            set v0 [expr {$v0 + $slope * ($start - $t0)}]
            set t0 $start
        }
        if {$t1 > $stop} {
            set v1 [expr {$v0 + $slope * ($stop - $t0)}]
            set t1 $stop
        }
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# Element-wise product of two lists.
proc rf::product {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a * $b}]
    }
    return $result
}

# Largest sample inside [start, stop].
proc rf::peak {times values start stop} {
    set best -Inf
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop && $value > $best} {
            set best $value
        }
    }
    if {$best == -Inf} {
        error "no samples in \[$start, $stop\]"
    }
    return $best
}

# Largest minus smallest sample inside [start, stop].
proc rf::peak_to_peak {times values start stop} {
    set negated [lmap value $values {expr {-$value}}]
    return [expr {[rf::peak $times $values $start $stop] + [rf::peak $times $negated $start $stop]}]
}

# Smallest rise between consecutive readings, ordered by supply.
proc rf::smallest_step {supplies readings} {
    if {[llength $supplies] != [llength $readings] || [llength $supplies] < 2} {
        error "steps need two equal lists of two or more values"
    }
    set order [lsort -real -indices $supplies]
    set smallest Inf
    for {set k 1} {$k < [llength $order]} {incr k} {
        set step [expr {[lindex $readings [lindex $order $k]] - [lindex $readings [lindex $order [expr {$k - 1}]]]}]
        if {$step < $smallest} {
            set smallest $step
        }
    }
    return $smallest
}

# Detector error: largest |reading - amplitude| in percent of full scale.
proc rf::detector_error_pct {supplies readings amplitudes} {
    if {[llength $readings] != [llength $amplitudes]} {
        error "detector readings and amplitudes differ in length"
    }
    set top [rf::at_highest $supplies $amplitudes]
    set worst 0.0
    foreach reading $readings amplitude $amplitudes {
        set error [expr {abs($reading - $amplitude)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {100.0 * $worst / $top}]
}

# Mean 10-90% rise and fall times and the duty cycle of a logic waveform
# that swings between low and high, over [start, stop].
proc rf::edges {times values low high start stop} {
    set swing [expr {$high - $low}]
    set levels [list [expr {$low + 0.1 * $swing}] [expr {$low + 0.5 * $swing}] [expr {$low + 0.9 * $swing}]]
    set crossings [dict create]
    foreach level $levels {
        dict set crossings $level {}
    }
    set count [llength $times]
    for {set k 0} {$k < $count - 1} {incr k} {
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        if {$t0 < $start || $t1 > $stop} {
            continue
        }
        set v0 [lindex $values $k]
        set v1 [lindex $values [expr {$k + 1}]]
        foreach level $levels {
            if {($v0 - $level) * ($v1 - $level) < 0 || ($v0 != $v1 && $v1 == $level)} {
                set when [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                set sense [expr {$v1 > $v0 ? 1 : -1}]
                dict lappend crossings $level [list $when $sense]
            }
        }
    }
    lassign $levels l10 l50 l90
    set rises {}
    set falls {}
    foreach crossing [dict get $crossings $l10] {
        lassign $crossing t10 sense
        if {$sense > 0} {
            set t90 [rf::next_crossing [dict get $crossings $l90] $t10 1]
            if {$t90 ne ""} { lappend rises [expr {$t90 - $t10}] }
        }
    }
    foreach crossing [dict get $crossings $l90] {
        lassign $crossing t90 sense
        if {$sense < 0} {
            set t10 [rf::next_crossing [dict get $crossings $l10] $t90 -1]
            if {$t10 ne ""} { lappend falls [expr {$t10 - $t90}] }
        }
    }
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        error "no complete edges between [format %.3g $low] and [format %.3g $high]"
    }

    # duty from whole periods between the first and last rising 50% crossing
    set up {}
    foreach crossing [dict get $crossings $l50] {
        lappend up $crossing
    }
    set firstRise ""
    set lastRise ""
    foreach crossing $up {
        lassign $crossing when sense
        if {$sense > 0} {
            if {$firstRise eq ""} { set firstRise $when }
            set lastRise $when
        }
    }
    if {$firstRise eq "" || $lastRise <= $firstRise} {
        error "fewer than two rising edges for the duty cycle"
    }
    set high_time 0.0
    set rising ""
    foreach crossing $up {
        lassign $crossing when sense
        if {$when < $firstRise || $when > $lastRise} { continue }
        if {$sense > 0} {
            set rising $when
        } elseif {$rising ne ""} {
            set high_time [expr {$high_time + $when - $rising}]
            set rising ""
        }
    }
    set duty [expr {100.0 * $high_time / ($lastRise - $firstRise)}]
    return [list [rf::average $rises] [rf::average $falls] $duty]
}

proc rf::next_crossing {crossings after sense} {
    foreach crossing $crossings {
        lassign $crossing when direction
        if {$when > $after && $direction == $sense} {
            return [expr {$when}]
        }
    }
    return ""
}

proc rf::average {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sliding DFT: one window of exactly one period, stepped by one period,
# from start until stop. Returns a list of {centre amplitude phase_deg}.
proc rf::sliding {times values frequency start stop} {
    set period [expr {1.0 / $frequency}]
    set result {}
    set count [expr {int(floor(($stop - $start) / $period + 1e-9))}]
    if {$count < 1} {
        error "the sliding window holds no whole period"
    }

    # walk the samples once, cutting them into one-period pieces
    set index 0
    set total [llength $times]
    for {set window 0} {$window < $count} {incr window} {
        set from [expr {$start + $window * $period}]
        set to [expr {$from + $period}]
        while {$index < $total - 1 && [lindex $times [expr {$index + 1}]] <= $from} {
            incr index
        }
        set last $index
        while {$last < $total - 1 && [lindex $times $last] < $to} {
            incr last
        }
        set pieceTimes [lrange $times $index $last]
        set pieceValues [lrange $values $index $last]
        lassign [rf::fundamental $pieceTimes $pieceValues $frequency $from $to] amplitude phase
        lappend result [list [expr {$from + $period / 2.0}] $amplitude $phase]
    }
    return $result
}

# Linear interpolation of a waveform at one time inside the samples.
proc rf::value_at {times values time} {
    set count [llength $times]
    if {$count == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the data"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 <= $t0} {
        return [lindex $values $high]
    }
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Largest value over [start, stop], the interpolated end points included.
proc rf::peak_between {times values start stop} {
    set best [expr {max([rf::value_at $times $values $start], [rf::value_at $times $values $stop])}]
    foreach time $times value $values {
        if {$time > $start && $time < $stop && $value > $best} {
            set best $value
        }
    }
    return $best
}

# Times at which a waveform crosses level upwards inside [start, stop].
proc rf::rising_crossings {times values level start stop} {
    set result {}
    set count [llength $times]
    for {set k 0} {$k < $count - 1} {incr k} {
        set v0 [lindex $values $k]
        set v1 [lindex $values [expr {$k + 1}]]
        if {!($v0 < $level && $v1 >= $level)} {
            continue
        }
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        set when [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$when >= $start && $when <= $stop} {
            lappend result $when
        }
    }
    return $result
}

# Drain at the switch's turn-on as a fraction of the drain's peak over the
# period that ends there, worst period of the window. Only rising gate
# crossings with a whole period of the window before them count, so the
# peak is always taken over a full cycle.
proc rf::turn_on_ratio {times drain gate threshold frequency start stop} {
    if {[llength $times] != [llength $drain] || [llength $times] != [llength $gate]} {
        error "time, drain and gate lists differ in length"
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "the carrier must be a positive frequency: $frequency"
    }
    set period [expr {1.0 / $frequency}]
    set worst ""
    foreach crossing [rf::rising_crossings $times $gate $threshold $start $stop] {
        set from [expr {$crossing - $period}]
        if {$from < $start - 1e-15} {
            continue
        }
        set peak [rf::peak_between $times $drain $from $crossing]
        if {$peak <= 0} {
            error "the drain's peak before the turn-on at $crossing is not positive"
        }
        set ratio [expr {[rf::value_at $times $drain $crossing] / $peak}]
        if {$worst eq "" || $ratio > $worst} {
            set worst $ratio
        }
    }
    if {$worst eq ""} {
        error "no rising gate crossing of [format %.3g $threshold] with a whole period before it in \[$start, $stop\]"
    }
    return $worst
}

# Band switch stress over [start, stop]: its drain bsw (to a source at VSS),
# drain to gate and gate to drain, and the lowest drain, where the
# drain-bulk junction turns on.
proc rf::switch_stress {times bsw bswg start stop} {
    if {[llength $bsw] != [llength $times] || [llength $bswg] != [llength $times]} {
        error "time, bsw and bswg lists differ in length"
    }
    set drain_gate {}
    set gate_drain {}
    set negated {}
    foreach drain $bsw gate $bswg {
        lappend drain_gate [expr {$drain - $gate}]
        lappend gate_drain [expr {$gate - $drain}]
        lappend negated [expr {-$drain}]
    }
    return [dict create \
        bsw_peak_v [rf::peak $times $bsw $start $stop] \
        bsw_dg_peak_v [rf::peak $times $drain_gate $start $stop] \
        bsw_gd_peak_v [rf::peak $times $gate_drain $start $stop] \
        bsw_low_v [expr {-[rf::peak $times $negated $start $stop]}]]
}

# Worst of two stress dicts: the lowest for *_low_v, else the largest.
proc rf::worst_stress {first second} {
    set result $first
    dict for {name value} $second {
        if {![dict exists $result $name]} {
            dict set result $name $value
        } elseif {[string match *_low_v $name]} {
            dict set result $name [expr {min([dict get $result $name], $value)}]
        } else {
            dict set result $name [expr {max([dict get $result $name], $value)}]
        }
    }
    return $result
}

# Largest VGS, VDS and VGD magnitudes over [start, stop] of a set of devices,
# each given as {name drain gate source} by node. nodes holds each node's
# waveform by name, and vss is 0 V.
proc rf::device_stress {times nodes devices start stop} {
    dict set nodes vss [lrepeat [llength $times] 0.0]
    dict for {name values} $nodes {
        if {[llength $values] != [llength $times]} {
            error "time and node $name lists differ in length"
        }
    }
    if {[llength $devices] == 0} {
        error "no devices to read"
    }
    set worst [dict create vgs {} vds {} vgd {}]
    foreach device $devices {
        if {[llength $device] != 4} {
            error "a device is {name drain gate source}: $device"
        }
        lassign $device name drain gate source
        foreach node [list $drain $gate $source] {
            if {![dict exists $nodes $node]} {
                error "device $name: no waveform for node $node"
            }
        }
        foreach {figure first second} [list vgs $gate $source vds $drain $source vgd $gate $drain] {
            set difference [lmap a [dict get $nodes $first] b [dict get $nodes $second] {expr {abs($a - $b)}}]
            set peak [rf::peak $times $difference $start $stop]
            if {[dict get $worst $figure] eq "" || $peak > [dict get $worst $figure]} {
                dict set worst $figure $peak
            }
        }
    }
    return [dict create \
        bsw_driver_vgs_peak_v [dict get $worst vgs] \
        bsw_driver_vds_peak_v [dict get $worst vds] \
        bsw_driver_vgd_peak_v [dict get $worst vgd]]
}

# Mean of each whole period from start until stop, as a list of
# {centre mean}, walking the samples once as rf::sliding does.
proc rf::period_means {times values frequency start stop} {
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    if {[lindex $times 0] > $start + 1e-15 || [lindex $times end] < $stop - 1e-15} {
        error "the window \[$start, $stop\] is outside the data \[[lindex $times 0], [lindex $times end]\]"
    }
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(($stop - $start) / $period + 1e-9))}]
    if {$count < 1} {
        error "the window holds no whole period"
    }
    set result {}
    set index 0
    set total [llength $times]
    for {set window 0} {$window < $count} {incr window} {
        set from [expr {$start + $window * $period}]
        set to [expr {$from + $period}]
        while {$index < $total - 1 && [lindex $times [expr {$index + 1}]] <= $from} {
            incr index
        }
        set last $index
        while {$last < $total - 1 && [lindex $times $last] < $to} {
            incr last
        }
        set mean [rf::mean [lrange $times $index $last] [lrange $values $index $last] $from $to]
        lappend result [list [expr {$from + $period / 2.0}] $mean]
    }
    return $result
}
