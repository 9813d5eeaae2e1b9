#!/usr/bin/env tclsh
# model bench: block runs at the corner, the envelope model's fit, the model against the transistors, EVM

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas figures.tcl]
source [file join $here fit_math.tcl]
source [file join $here blocks.tcl]
source [file join $here ofdm.tcl]

namespace eval bench {
    # The fit uses the first list. The closed-loop runs take the second, which
    # holds the range's ends and levels that the fit did not use.
    variable fit_levels {0.4 0.6 0.8 1.0 1.2}
    variable check_levels {0.4 0.45 0.7 0.9 1.15 1.2}
    variable sweep {0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
    variable periods 5
    variable fit_stop 8n
    variable check_stop 10n

    # OFDM: 20 symbols, seed 1, envelope rms 5 dB below the amplitude at VDD 1.2 V
    variable symbols 20
    variable seed 1
    variable backoff_db 5.0
}

# Linear between points {x y} sorted by x, held at the end values outside them.
proc bench::interpolate {points x} {
    if {$x <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $points end 1]
}

# VG - VDD from the loop's operating points, linear between them.
proc bench::gate_offset {points supply} {
    return [bench::interpolate [lsort -real -index 0 $points] $supply]
}

# Compared levels {VDD transistor_deg model_deg}, sorted by VDD.
proc bench::compared {levels} {
    if {[llength $levels] < 2} {
        error "the AM-PM comparison needs two or more levels"
    }
    foreach level $levels {
        if {[llength $level] != 3} {
            error "a compared level is {VDD transistor_deg model_deg}: $level"
        }
        fit::numbers "compared level" $level
    }
    return [lsort -real -index 0 $levels]
}

# Largest difference between the model's and the transistors' phase, each
# referenced at the lowest VDD. levels: list of {VDD transistor_deg model_deg}.
proc bench::ampm_error {levels} {
    set levels [bench::compared $levels]
    lassign [lindex $levels 0] - transistor_reference model_reference
    set worst 0.0
    foreach level $levels {
        lassign $level - transistor model
        set difference [expr {($model - $model_reference) - [rf::wrap [expr {$transistor - $transistor_reference}]]}]
        set worst [expr {max($worst, abs($difference))}]
    }
    return $worst
}

# Difference between the model's and the transistors' AM-PM over the same
# levels, each the range of its unwrapped phase. levels as for ampm_error.
proc bench::range_error {levels} {
    set levels [bench::compared $levels]
    set transistor [rf::range [rf::unwrap [lmap level $levels {lindex $level 1}]]]
    set model [rf::range [lmap level $levels {lindex $level 2}]]
    return [expr {abs($model - $transistor)}]
}

# Agreement of the model with the closed-loop transistor runs. The phase is
# compared at the held-out levels, referenced at the lowest of them, and at
# every closed-loop level, referenced at the lowest, and the two AM-PM ranges
# over every closed-loop level. The range alone would miss a model whose phase
# at the lowest level is wrong toward the middle of the curve.
proc bench::agreement {held_out closed} {
    set result [dict create \
        held_out [bench::ampm_error $held_out] \
        curve [bench::ampm_error $closed] \
        range [bench::range_error $closed]]
    dict set result worst [tcl::mathfunc::max {*}[dict values $result]]
    return $result
}

proc bench::one {records what} {
    if {[llength $records] != 1} {
        error "expected one $what record from the deck, got [llength $records]"
    }
    return [lindex $records 0]
}

# Inverse AM-AM on the model's static grid {VDD amplitude}, clamped to the grid.
proc bench::inverse {grid amplitude} {
    return [bench::interpolate [lmap point $grid {lreverse $point}] $amplitude]
}

proc bench::main {} {
    variable fit_levels
    variable check_levels
    variable sweep
    variable periods
    set directory [figures::run_folder]

    # gate loop: VG - VDD, tracking pole, slew
    set output [blocks::run $directory model_loop [blocks::loop_deck 0.4 1.2]]
    set offsets {}
    foreach record [blocks::records $output level] {
        lappend offsets [list [dict get $record vdd] [expr {[dict get $record vg] - [dict get $record vdd]}]]
    }
    if {[llength $offsets] != 3} {
        error "the loop deck gave [llength $offsets] operating points, expected 3"
    }
    set vrep 0.0
    foreach point $offsets {
        set vrep [expr {$vrep + [lindex $point 1] / 3.0}]
    }
    set tracking [bench::one [blocks::records $output tracking] tracking]
    set corner [dict get $tracking corner_hz]
    if {$corner <= 0} {
        error "the loop's tracking corner is not positive: $corner"
    }
    set tau [expr {1.0 / (2.0 * $fit::pi * $corner)}]
    set step [bench::one [blocks::records $output step] step]
    set height [expr {[dict get $step high] - [dict get $step low]}]
    set rate_up [fit::slew_rate [dict get $step up_v_s] $height $tau]
    set rate_down [fit::slew_rate [expr {-[dict get $step down_v_s]}] $height $tau]
    set model [dict create vrep $vrep tau $tau rate_up $rate_up rate_down $rate_down]

    # RF path with VG from the bench at VDD + VREP
    set rf_levels {}
    foreach supply $fit_levels {
        lappend rf_levels [list $supply [expr {$supply + [bench::gate_offset $offsets $supply]}]]
    }
    blocks::run $directory model_rf [blocks::rf_deck model_rf $rf_levels $bench::fit_stop 0]
    set fitted_rf {}
    for {set k 0} {$k < [llength $rf_levels]} {incr k} {
        lappend fitted_rf [blocks::rf_level [file join $directory model_rf_$k.raw] $periods]
    }

    # switch pair: on-resistance around VDD + VREP, drain capacitance over each level's swing
    set onpoints {}
    set cpoints {}
    foreach level $fitted_rf target $fit_levels {
        set supply [dict get $level supply]
        set gate [expr {$supply + $vrep}]
        foreach shift {-0.2 0.0 0.2} {
            lappend onpoints [list [format %.4f $supply] [format %.4f [expr {$gate + $shift}]]]
        }
        set peak [dict get $level drain_peak]
        for {set k 0} {$k <= 8} {incr k} {
            lappend cpoints [list [format %.4f $supply] [format %.4f $gate] [format %.4f [expr {$peak * $k / 8.0}]]]
        }
    }
    set output [blocks::run $directory model_switch [blocks::switch_deck $onpoints $cpoints]]
    set ron_points {}
    foreach record [blocks::records $output ron] {
        lappend ron_points [list [dict get $record vdd] [dict get $record vg] [dict get $record ohm]]
    }
    if {[llength $ron_points] != [llength $onpoints]} {
        error "the switch deck gave [llength $ron_points] on-resistances for [llength $onpoints] points"
    }
    set ron_fit [fit::fit_ron $ron_points]
    set model [dict merge $model [dict get $ron_fit params]]

    set by_level [dict create]
    foreach record [blocks::records $output cap] {
        dict lappend by_level [dict get $record vdd] [list [dict get $record v] [dict get $record f]]
    }
    set swing_points {}
    foreach level $fitted_rf {
        set key [format %.4f [dict get $level supply]]
        if {![dict exists $by_level $key] || [llength [dict get $by_level $key]] != 9} {
            error "the switch deck gave no complete capacitance sweep at VDD $key"
        }
        lappend swing_points [list [dict get $level supply] \
            [fit::swing_capacitance [dict get $by_level $key] [dict get $level drain_peak]]]
    }
    set cap_fit [fit::fit_capacitance $swing_points]
    set model [dict merge $model [dict get $cap_fit params]]

    # load network coefficients against the RF path
    set network_levels {}
    foreach level $fitted_rf {
        lappend network_levels [list [dict get $level supply] [dict get $level amplitude] [dict get $level phase]]
    }
    set network_fit [fit::fit_network $model $network_levels]
    set model [dict get $network_fit params]

    # transistors with the loop closed, at the ends and the held-out levels
    set closed_levels [lmap supply $check_levels {list $supply 0}]
    blocks::run $directory model_check [blocks::rf_deck model_check $closed_levels $bench::check_stop 1]
    set checked {}
    for {set k 0} {$k < [llength $check_levels]} {incr k} {
        lappend checked [blocks::rf_level [file join $directory model_check_$k.raw] $periods]
    }

    # the model in ngspice: the levels of both runs, the sweep, and a grid for the inverse AM-AM
    set supplies {}
    foreach level [concat $fitted_rf $checked] {
        lappend supplies [format %.6f [dict get $level supply]]
    }
    set grid_supplies {}
    for {set k 0} {$k <= 80} {incr k} {
        lappend grid_supplies [format %.3f [expr {0.4 + 0.01 * $k}]]
    }
    set model_params [dict remove $model {*}[dict keys $fit::network]]
    set output [blocks::run $directory model_static [blocks::static_deck $model_params [concat $supplies $sweep $grid_supplies]]]
    set static [blocks::records $output static]
    if {[llength $static] != [llength $supplies] + [llength $sweep] + [llength $grid_supplies]} {
        error "the model deck gave [llength $static] static levels"
    }
    set at_levels [lrange $static 0 [expr {[llength $supplies] - 1}]]
    set at_sweep [lrange $static [llength $supplies] [expr {[llength $supplies] + [llength $sweep] - 1}]]
    set at_grid [lrange $static end-[expr {[llength $grid_supplies] - 1}] end]

    # AM-PM error: held-out levels, and the AM-PM over every closed-loop level
    set model_check [lrange $at_levels [llength $fitted_rf] end]
    set closed {}
    set held_out {}
    foreach level $checked record $model_check nominal $check_levels {
        set compared [list [dict get $level supply] [dict get $level phase] [dict get $record phase]]
        lappend closed $compared
        if {$nominal ni $fit_levels} {
            lappend held_out $compared
        }
    }
    set agreement [bench::agreement $held_out $closed]
    set model_ampm [rf::range [lmap record $at_sweep {dict get $record phase}]]
    set transistor_ampm [rf::range [rf::unwrap [lmap level $checked {dict get $level phase}]]]

    # per-level table
    set channel [open [file join $directory model_levels.txt] w]
    puts $channel "# source vdd_v transistor_amplitude_v transistor_phase_deg model_amplitude_v model_phase_deg transistor_drift_deg"
    foreach level [concat $fitted_rf $checked] record $at_levels \
            source [concat [lrepeat [llength $fitted_rf] fit] [lrepeat [llength $checked] check]] {
        puts $channel [format "%s %.4f %.5f %.4f %.5f %.4f %.4f" $source [dict get $level supply] \
            [dict get $level amplitude] [dict get $level phase] [dict get $record amplitude] [dict get $record phase] \
            [dict get $level drift]]
    }
    close $channel

    # EVM: OFDM envelope through the inverse AM-AM onto VDD, then the model
    set generated [ofdm::generate $bench::symbols $bench::seed]
    ofdm::write_points [file join $directory evm_ideal.txt] [concat {*}[dict get $generated symbols]]
    set grid [lmap record $at_grid {list [dict get $record vdd] [dict get $record amplitude]}]
    set full_scale [lindex $grid end 1]
    set scale [expr {$full_scale / [dict get $generated rms] / pow(10.0, $bench::backoff_db / 20.0)}]
    set period [expr {1.0 / $ofdm::rate}]
    set pwl {}
    set instants {}
    set index 0
    foreach sample [dict get $generated samples] {
        set wanted [expr {$scale * hypot([lindex $sample 0], [lindex $sample 1])}]
        lappend pwl [expr {$index * $period}] [bench::inverse $grid $wanted]
        lappend instants [expr {$index * $period}]
        incr index
    }
    set stop [expr {[lindex $instants end] + $period}]
    blocks::run $directory model_evm [blocks::evm_deck $model_params $pwl $stop 2n]
    set plot [raw::read [file join $directory model_evm.raw]]
    set times [raw::vector $plot time]
    set amplitudes [ofdm::resample $times [raw::vector $plot envelope_amplitude] $instants]
    set phases [ofdm::resample $times [raw::vector $plot envelope_phase] $instants]
    set received [ofdm::receive [ofdm::recombine [dict get $generated samples] $amplitudes $phases]]
    set ideal [ofdm::read_points [file join $directory evm_ideal.txt]]
    set ideal_rows {}
    set width [llength [ofdm::used]]
    for {set k 0} {$k < [llength $ideal]} {incr k $width} {
        lappend ideal_rows [lrange $ideal $k [expr {$k + $width - 1}]]
    }
    lassign [ofdm::evm $ideal_rows $received] evm constellation
    ofdm::write_points [file join $directory evm_symbols.txt] $constellation

    # figures
    figures::print ampm_error_deg [dict get $agreement worst]
    figures::print ampm_heldout_deg [dict get $agreement held_out]
    figures::print ampm_curve_error_deg [dict get $agreement curve]
    figures::print ampm_range_error_deg [dict get $agreement range]
    figures::print model_ampm_deg $model_ampm
    figures::print check_ampm_deg $transistor_ampm
    figures::print evm_db $evm
    set settle 0.0
    foreach level [concat $fitted_rf $checked] {
        set settle [expr {max($settle, [dict get $level drift])}]
    }
    figures::print rf_settle_deg $settle
    figures::print vrep_v $vrep
    figures::print tau_ns [expr {1e9 * $tau}]
    figures::print track_corner_mhz [expr {1e-6 * $corner}]
    figures::print rate_up_v_us [expr {1e-6 * $rate_up}]
    figures::print rate_down_v_us [expr {1e-6 * $rate_down}]
    figures::print rm1_ohm [dict get $model rm1]
    figures::print rm2_ohm_v [dict get $model rm2]
    figures::print vt2_v [dict get $model vt2]
    figures::print kmid [dict get $model kmid]
    figures::print ron_fit_rms_pct [dict get $ron_fit rms]
    figures::print cd1_pf [expr {1e12 * [dict get $model cd1]}]
    figures::print mj [dict get $model mj]
    figures::print cap_fit_rms_pct [dict get $cap_fit rms]
    figures::print ke [dict get $model ke]
    figures::print kr [dict get $model kr]
    figures::print kc [dict get $model kc]
    figures::print ph0_deg [dict get $model ph0]
    figures::print network_fit_rms [dict get $network_fit rms]

    # the .model line for the datasheet and later runs
    set channel [open [file join $directory envelope_model.spice] w]
    puts $channel "* envelope model fitted at corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {unknown}}]"
    puts $channel [blocks::model_line $model_params]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run bench::main
}
