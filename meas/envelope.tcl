#!/usr/bin/env tclsh
# envelope bench figures from env_<level>.raw, or <prefix>_<level>.raw

source [file join [file dirname [info script]] figures.tcl]

namespace eval envelope {
    # the band switch's gate driver as {name drain gate source}, by the
    # names under which the benches write its nodes
    variable driver_devices {
        {xbuf1 bswsn selb bswtop}
        {xbuf2 bswsd bswsn bswtop}
        {xdrop bswtop bswtop vaux}
        {xdrvp bswg bswsd bswtop}
        {xdrvn bswpull bswsd vss}
    }
}

# Reads every level and returns the bench's figures, plus the output phase
# against the drive at each level under the key phases and one row per level
# (VDD, amplitude, phase, Pout, drain efficiency, detector) under the key rows.
proc envelope::measure {options} {
    set directory [dict get $options dir]
    set gain [dict get $options det-gain]
    if {![string is double -strict $gain] || $gain <= 0} {
        error "the detector's nominal gain must be given (--det-gain)"
    }
    set levels [dict get $options levels]
    set load [dict get $options load]
    set carrier $figures::carrier
    if {[dict exists $options carrier]} {
        set carrier [figures::frequency [dict get $options carrier]]
    }
    set period [expr {1.0 / $carrier}]
    set prefix env
    if {[dict exists $options prefix]} {
        set prefix [dict get $options prefix]
    }
    set driver 0
    if {[dict exists $options driver]} {
        set driver [dict get $options driver]
        if {$driver ni {0 1}} {
            error "--driver takes 0 or 1: $driver"
        }
    }

    set supplies {}
    set amplitudes {}
    set output_phases {}
    set drive_phases {}
    set readings {}
    set raw_readings {}
    set powers {}
    set efficiencies {}
    set settle 0.0
    set gate_ripple 0.0
    set rail_ripple 0.0
    set slowest_rise 0.0
    set slowest_fall 0.0
    set peaks [dict create drain_peak_v -Inf mid_peak_v -Inf m2_vdg_peak_v -Inf]
    set switch_stress {}
    set switch_mean ""
    set switch_offset ""

    for {set level 0} {$level < $levels} {incr level} {
        set plot [raw::read [file join $directory ${prefix}_$level.raw]]
        set times [raw::vector $plot time]
        set stop [lindex $times end]
        set start [expr {$stop - [dict get $options periods] * $period}]

        # fundamentals against the drive
        lassign [rf::fundamental $times [raw::vector $plot out] $carrier $start $stop] amplitude output_phase
        lassign [rf::fundamental $times [raw::vector $plot drive] $carrier $start $stop] drive_amplitude drive_phase
        # the same over the ten periods before: a level that has not settled moves
        set earlier [expr {$start - [dict get $options periods] * $period}]
        lassign [rf::fundamental $times [raw::vector $plot out] $carrier $earlier $start] - earlier_output
        lassign [rf::fundamental $times [raw::vector $plot drive] $carrier $earlier $start] - earlier_drive
        set drift [expr {abs([rf::wrap [expr {($output_phase - $drive_phase) - ($earlier_output - $earlier_drive)}]])}]
        if {$drift > $settle} {
            set settle $drift
        }
        lappend supplies [rf::mean $times [raw::vector $plot vddpin] $start $stop]
        lappend amplitudes $amplitude
        lappend output_phases $output_phase
        lappend drive_phases $drive_phase

        # detector reading, held DC on DET and DETREF
        set difference [rf::mean $times [raw::vector $plot detdiff] $start $stop]
        lappend raw_readings $difference
        lappend readings [expr {$difference / $gain}]

        # power and drain efficiency at this level
        set pdc [rf::mean $times [rf::product [raw::vector $plot vddpin] [raw::vector $plot idd]] $start $stop]
        if {$pdc <= 0} {
            error "VDD delivers no power at level $level"
        }
        set pout [expr {$amplitude * $amplitude / (2.0 * $load)}]
        lappend powers [rf::dbm $amplitude $load]
        lappend efficiencies [expr {100.0 * $pout / $pdc}]

        # device stress over the whole level
        set first [lindex $times 0]
        set drain [raw::vector $plot drain]
        set vdg {}
        foreach d $drain g [raw::vector $plot vg] {
            lappend vdg [expr {$d - $g}]
        }
        foreach {name values} [list drain_peak_v $drain mid_peak_v [raw::vector $plot mid] m2_vdg_peak_v $vdg] {
            set peak [rf::peak $times $values $first $stop]
            if {$peak > [dict get $peaks $name]} {
                dict set peaks $name $peak
            }
        }
        set bsw [raw::vector $plot bsw]
        set bswg [raw::vector $plot bswg]
        set switch_stress [rf::worst_stress $switch_stress \
            [rf::switch_stress $times $bsw $bswg $first $stop]]
        if {$driver} {
            set nodes [dict create bswg $bswg]
            foreach name {vaux selb bswsn bswsd bswtop bswpull} {
                dict set nodes $name [raw::vector $plot $name]
            }
            set switch_stress [rf::worst_stress $switch_stress \
                [rf::device_stress $times $nodes $envelope::driver_devices $first $stop]]
        }

        # band switch state: X's mean, and its mean less VDD's, farthest out
        set mean [rf::mean $times $bsw $start $stop]
        if {$switch_mean eq "" || abs($mean) > abs($switch_mean)} {
            set switch_mean $mean
        }
        set offset [expr {$mean - [lindex $supplies end]}]
        if {$switch_offset eq "" || abs($offset) > abs($switch_offset)} {
            set switch_offset $offset
        }

        # cascode gate ripple at the carrier, peak to peak over the window
        set ripple [rf::peak_to_peak $times [raw::vector $plot vg] $start $stop]
        if {$ripple > $gate_ripple} {
            set gate_ripple $ripple
        }

        # driver rail at the macro's pin, and GSW's edges against its mean
        set rail [raw::vector $plot vdrv]
        set vdrv [rf::mean $times $rail $start $stop]
        set ripple [rf::peak_to_peak $times $rail $start $stop]
        if {$ripple > $rail_ripple} {
            set rail_ripple $ripple
        }
        lassign [rf::edges $times [raw::vector $plot gsw] 0.0 $vdrv $start $stop] rise fall duty
        if {$rise > $slowest_rise} {
            set slowest_rise $rise
        }
        if {$fall > $slowest_fall} {
            set slowest_fall $fall
        }

        # full-scale level: rail currents, GSW duty, drain at turn-on
        if {$level == $levels - 1} {
            set iaux [rf::mean $times [raw::vector $plot iaux] $start $stop]
            set idrv [rf::mean $times [raw::vector $plot idrv] $start $stop]
            set full_scale_duty $duty
            set turn_on [rf::turn_on_ratio $times $drain [raw::vector $plot gsw] \
                [expr {0.5 * $vdrv}] $carrier $start $stop]
        }
    }
    if {[lindex $supplies end] != [lindex [lsort -real $supplies] end]} {
        error "the last level must be the highest VDD"
    }

    set relative {}
    foreach out $output_phases drive $drive_phases {
        lappend relative [rf::wrap [expr {$out - $drive}]]
    }
    set figures [dict create \
        ampm_deg [rf::ampm $output_phases $drive_phases] \
        amam_pct [rf::amam_pct $supplies $amplitudes] \
        pout_dbm [lindex $powers end] \
        drain_eff_pct [lindex $efficiencies end] \
        iaux_ma [expr {1e3 * $iaux}] \
        idrv_ma [expr {1e3 * $idrv}] \
        det_error_pct [rf::detector_error_pct $supplies $readings $amplitudes] \
        det_step_min_mv [expr {1e3 * [rf::smallest_step $supplies $raw_readings]}]]
    dict for {name value} [dict merge $peaks $switch_stress] {
        dict set figures $name $value
    }
    dict set figures bsw_mean_v $switch_mean
    dict set figures bsw_mean_to_vdd_v $switch_offset
    dict set figures drain_turn_on_ratio $turn_on
    dict set figures gsw_rise_ps [expr {1e12 * $slowest_rise}]
    dict set figures gsw_fall_ps [expr {1e12 * $slowest_fall}]
    dict set figures gsw_duty_pct $full_scale_duty
    dict set figures phase_settle_deg $settle
    dict set figures vg_ripple_mv [expr {1e3 * $gate_ripple}]
    dict set figures vdrv_ripple_mv [expr {1e3 * $rail_ripple}]
    set phases [rf::unwrap $relative]
    set rows {}
    foreach supply $supplies amplitude $amplitudes phase $phases power $powers \
            efficiency $efficiencies difference $raw_readings reading $readings {
        lappend rows [list $supply $amplitude $phase $power $efficiency $difference $reading]
    }
    return [dict create figures $figures phases $phases supplies $supplies rows $rows]
}

# Writes the per-level table that the datasheet plots read.
proc envelope::write_levels {path rows} {
    set channel [open $path w]
    puts $channel "# envelope levels: vdd_v amplitude_v phase_deg pout_dbm drain_eff_pct det_diff_v det_reading_v"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run {
        set options [figures::options $argv [list dir [figures::run_folder] levels 9 det-gain 0 periods 10 load 50 carrier $figures::carrier prefix env driver 1]]
        set table [file join [dict get $options dir] levels.txt]
        file delete $table
        set result [envelope::measure $options]
        envelope::write_levels $table [dict get $result rows]
        dict for {name value} [dict get $result figures] {
            figures::print $name $value
        }
    }
}
