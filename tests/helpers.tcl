# synthetic raw files for the measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root meas envelope.tcl]
source [file join $::root meas modulated.tcl]
source [file join $::root meas halving.tcl]
source [file join $::root meas margin.tcl]
source [file join $::root meas tester.tcl]
source [file join $::root meas bandchange.tcl]
source [file join $::root meas channels.tcl]

set ::pi [expr {acos(-1.0)}]

# scratch files go to a private folder, never into the work tree
set ::scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] priclasse-tests-[pid]]
file mkdir $::scratch_root
configure -tmpdir $::scratch_root

proc case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return [dict create {*}$text]
}

# Uneven time grid from 0 to stop, steps drawn between step_min and step_max.
proc uneven_times {stop step_min step_max seed} {
    expr {srand($seed)}
    set times {0.0}
    set time 0.0
    while {$time < $stop} {
        set time [expr {min($stop, $time + $step_min + rand() * ($step_max - $step_min))}]
        lappend times $time
    }
    return $times
}

# A sine whose phase moves by drift degrees per nanosecond.
proc drifting_sine {times amplitude frequency phase_deg drift} {
    set values {}
    foreach time $times {
        set phase [expr {($phase_deg + $drift * $time * 1e9) * $::pi / 180.0}]
        lappend values [expr {$amplitude * cos(2.0 * $::pi * $frequency * $time + $phase)}]
    }
    return $values
}

proc sine {times amplitude frequency phase_deg {offset 0.0}} {
    set values {}
    set phase [expr {$phase_deg * $::pi / 180.0}]
    foreach time $times {
        lappend values [expr {$offset + $amplitude * cos(2.0 * $::pi * $frequency * $time + $phase)}]
    }
    return $values
}

# Periodic trapezoid between 0 and high: rising edge at 0, 10-90 times given.
proc trapezoid {times high period rise fall high_fraction} {
    set ramp_up [expr {$rise / 0.8}]
    set ramp_down [expr {$fall / 0.8}]
    set top [expr {$high_fraction * $period - $ramp_up / 2.0 - $ramp_down / 2.0}]
    set values {}
    foreach time $times {
        set t [expr {fmod($time, $period)}]
        if {$t < $ramp_up} {
            set v [expr {$high * $t / $ramp_up}]
        } elseif {$t < $ramp_up + $top} {
            set v $high
        } elseif {$t < $ramp_up + $top + $ramp_down} {
            set v [expr {$high * (1.0 - ($t - $ramp_up - $top) / $ramp_down)}]
        } else {
            set v 0.0
        }
        lappend values $v
    }
    return $values
}

# Gate pulses between 0 and high, one per {rise fall} pair of 50% times,
# each edge a linear ramp of the given length.
proc gate_pulses {times pulses high ramp} {
    set values {}
    foreach time $times {
        set level 0.0
        foreach pulse $pulses {
            lassign $pulse rise fall
            set level [expr {$level + min(1.0, max(0.0, 0.5 + ($time - $rise) / $ramp)) \
                - min(1.0, max(0.0, 0.5 + ($time - $fall) / $ramp))}]
        }
        lappend values [expr {$high * $level}]
    }
    return $values
}

proc constant {times value} {
    return [lrepeat [llength $times] $value]
}

# Writes an ngspice-style binary raw file; vectors is a list of name values.
proc write_raw {path vectors} {
    set names [dict keys $vectors]
    set points [llength [dict get $vectors [lindex $names 0]]]
    set header "Title: synthetic\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        set kind [expr {$name eq "time" ? "time" : "voltage"}]
        append header "\t$index\t$name\t$kind\n"
        incr index
    }
    append header "Binary:\n"
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        foreach name $names {
            lappend rows [lindex [dict get $vectors $name] $point]
        }
    }
    set channel [open $path wb]
    puts -nonewline $channel [encoding convertto ascii $header]
    puts -nonewline $channel [binary format q* $rows]
    close $channel
}

# Nine envelope levels as the bench writes them, from envelope_levels.txt, or
# the levels of another case into <prefix>_<level>.raw.
proc write_envelope {directory {overrides {}} {prefix env} {levels envelope_levels.txt}} {
    set spec [dict merge [case $levels] $overrides]
    set frequency [dict get $spec frequency]
    set period [expr {1.0 / $frequency}]
    set level 0
    foreach supply [dict get $spec supplies] phase [dict get $spec phases_deg] \
            excess [dict get $spec detector_excess] drift [dict get $spec drift_deg_per_ns] \
            ripple [dict get $spec gate_ripple_v] rail_ripple [dict get $spec vdrv_ripple_v] \
            rise [dict get $spec gsw_rise] fall [dict get $spec gsw_fall] \
            drain_phase [dict get $spec drain_phase_deg] switch_peak [dict get $spec bsw_peak_v] \
            switch_low [dict get $spec bsw_low_v] switch_gate [dict get $spec bsw_gate_v] {
        set times [uneven_times [expr {20.8 / $frequency}] 0.5e-12 3e-12 [expr {11 + $level}]]
        set amplitude [expr {[dict get $spec amplitude_per_volt] * $supply}]
        set reading [expr {[dict get $spec detector_gain] * $amplitude * (1.0 + $excess)}]
        set gate [expr {$supply + [dict get $spec gate_base]}]
        set vectors [dict create \
            time $times \
            v(out) [drifting_sine $times $amplitude $frequency $phase $drift] \
            v(drive) [sine $times 0.632 $frequency [dict get $spec drive_phase_deg]] \
            v(vddpin) [constant $times $supply] \
            v(vdrv) [sine $times [expr {$rail_ripple / 2.0}] $frequency 45.0 1.2] \
            i(idd) [constant $times [dict get $spec supply_current]] \
            i(iaux) [constant $times [dict get $spec aux_current]] \
            i(idrv) [constant $times [dict get $spec driver_current]] \
            v(detdiff) [constant $times $reading] \
            v(drain) [sine $times [expr {[dict get $spec drain_peak] * $supply / 1.2 / 2.0}] $frequency $drain_phase [expr {[dict get $spec drain_peak] * $supply / 1.2 / 2.0}]] \
            v(mid) [sine $times [expr {[dict get $spec mid_peak] / 2.0}] $frequency 0.0 [expr {[dict get $spec mid_peak] / 2.0}]] \
            v(vg) [sine $times [expr {$ripple / 2.0}] $frequency 90.0 $gate] \
            v(gsw) [trapezoid $times 1.2 $period $rise $fall [dict get $spec gsw_high]] \
            v(bsw) [sine $times [expr {($switch_peak - $switch_low) / 2.0}] $frequency 0.0 [expr {($switch_peak + $switch_low) / 2.0}]] \
            v(bswg) [constant $times $switch_gate] \
            v(vaux) [constant $times [dict get $spec vaux_v]]]

        # the switch's gate driver, each node held at its level's value
        dict for {node value} [dict get $spec driver_nodes] {
            if {[dict exists $spec driver_levels $node]} {
                set value [lindex [dict get $spec driver_levels $node] $level]
            }
            dict set vectors v($node) [constant $times $value]
        }
        foreach name [dict get $spec omit] {
            dict unset vectors $name
        }
        write_raw [file join $directory ${prefix}_$level.raw] $vectors
        incr level
    }
    return $spec
}

# Five tester levels as the tester bench writes them, from tester_levels.txt:
# VTEST sits at the reference until 7 ns, moves to the reading at 10 ns and
# drifts by drift_v across 11 to 14 ns.
proc write_tester {directory {overrides {}}} {
    set spec [dict merge [case tester_levels.txt] $overrides]
    set frequency 2.6e9
    set reference [dict get $spec reference_v]
    set level 0
    foreach supply [dict get $spec supplies] excess [dict get $spec detector_excess] drift [dict get $spec drift_v] {
        set times [uneven_times 14e-9 0.5e-12 3e-12 [expr {31 + $level}]]
        set amplitude [expr {[dict get $spec amplitude_per_volt] * $supply}]
        set reading [expr {$reference + [dict get $spec detector_gain] * $amplitude * (1.0 + $excess)}]
        set vtest {}
        foreach time $times {
            if {$time < 7e-9} {
                lappend vtest $reference
            } elseif {$time < 10e-9} {
                lappend vtest [expr {$reference + ($reading - $reference) * ($time - 7e-9) / 3e-9}]
            } elseif {$time < 11e-9} {
                lappend vtest $reading
            } else {
                lappend vtest [expr {$reading + $drift * ($time - 11e-9) / 3e-9}]
            }
        }
        set vectors [dict create \
            time $times \
            v(out) [sine $times $amplitude $frequency 30.0] \
            v(vddpin) [constant $times $supply] \
            v(vtest) $vtest \
            v(det) [constant $times $reading] \
            v(detref) [constant $times $reference]]
        write_raw [file join $directory tester_$level.raw] $vectors
        incr level
    }
    return $spec
}

proc scratch {name} {
    set directory [file join [temporaryDirectory] $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# Runs a post script as the bench does; returns {exit_code output}.
proc run_post {script args} {
    set code [catch {exec [info nameofexecutable] [file join $::root meas $script] {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} { set status 1 }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "figure $name not printed"
    }
    return $value
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# X's mean as it leaves the old band's mean for the new one: the difference
# decays with bsw_tau_up or bsw_tau_down, none when that is zero.
proc band_switch_excess {spec time state} {
    set means {}
    foreach low [dict get $spec bsw_low_v] peak [dict get $spec bsw_peak_v] {
        lappend means [expr {0.5 * ($low + $peak)}]
    }
    if {$state} {
        set since [expr {$time - [dict get $spec toggle_up]}]
        set tau [dict get $spec bsw_tau_up]
    } else {
        set since [expr {$time - [dict get $spec toggle_down]}]
        set tau [dict get $spec bsw_tau_down]
    }
    if {$since < 0 || $tau <= 0} {
        return 0.0
    }
    set step [expr {[lindex $means [expr {1 - $state}]] - [lindex $means $state]}]
    return [expr {$step * exp(-$since / $tau)}]
}

# BAND toggled up and down as the band-change bench writes it, from
# band_change.txt: after each toggle the output's amplitude and phase step to
# the new band's and their excess decays with its own time constant.
proc write_band {directory {overrides {}}} {
    set spec [dict merge [case band_change.txt] $overrides]
    set frequency [dict get $spec frequency]
    set omega [expr {2.0 * $::pi * $frequency}]
    set up [dict get $spec toggle_up]
    set down [dict get $spec toggle_down]
    set ramp [dict get $spec band_ramp]
    set times [uneven_times [dict get $spec stop] 0.5e-12 3e-12 [dict get $spec seed]]
    set vectors [dict create time $times]
    foreach name {out drive drain mid bsw bswg band} {
        set $name {}
    }
    foreach time $times {
        # output amplitude and phase of the band in force
        if {$time < $up || $time >= $down} {
            set state 0
            set amplitude [dict get $spec amplitude_low]
            set phase [dict get $spec phase_low_deg]
            if {$time >= $down} {
                set decay [expr {exp(-($time - $down) / [dict get $spec tau_down])}]
                set amplitude [expr {$amplitude * (1.0 + [dict get $spec step_down] * $decay)}]
                set excess [expr {[dict get $spec phase_step_down_deg] * exp(-($time - $down) / [dict get $spec phase_tau_down])}]
            } else {
                set excess 0.0
            }
        } else {
            set state 1
            set decay [expr {exp(-($time - $up) / [dict get $spec tau_up])}]
            set amplitude [expr {[dict get $spec amplitude_high] * (1.0 + [dict get $spec step_up] * $decay)}]
            set phase [dict get $spec phase_high_deg]
            set excess [expr {[dict get $spec phase_step_up_deg] * exp(-($time - $up) / [dict get $spec phase_tau_up])}]
        }
        set drive_phase [dict get $spec drive_phase_deg]
        if {[dict get $spec drive_follows]} {
            set drive_phase [expr {$drive_phase + $excess}]
        }
        set carrier [expr {$omega * $time}]
        lappend out [expr {$amplitude * cos($carrier + ($phase + $excess) * $::pi / 180.0)}]
        lappend drive [expr {0.632 * cos($carrier + $drive_phase * $::pi / 180.0)}]

        # stress nodes, each between its low and peak of the band in force
        set swing [expr {0.5 * (1.0 + cos($carrier))}]
        lappend drain [expr {[lindex [dict get $spec drain_peak_v] $state] * $swing}]
        lappend mid [expr {[lindex [dict get $spec mid_peak_v] $state] * $swing}]
        set low [lindex [dict get $spec bsw_low_v] $state]
        lappend bsw [expr {$low + ([lindex [dict get $spec bsw_peak_v] $state] - $low) * $swing \
            + [band_switch_excess $spec $time $state]}]
        lappend bswg [lindex [dict get $spec bsw_gate_v] $state]

        # BAND, a ramp centred on each edge
        set level 0.0
        set sense 1
        foreach edge [dict get $spec band_edges] {
            set fraction [expr {min(1.0, max(0.0, 0.5 + ($time - $edge) / $ramp))}]
            set level [expr {$level + $sense * $fraction}]
            set sense [expr {-$sense}]
        }
        lappend band [expr {[dict get $spec band_high] * $level}]
    }
    foreach name {out drive drain mid bsw bswg band} {
        dict set vectors v($name) [set $name]
    }
    foreach name [dict get $spec omit] {
        dict unset vectors v($name)
    }
    write_raw [file join $directory band.raw] $vectors
    return $spec
}
