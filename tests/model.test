# envelope model fit: known coefficients, too few points, bad inputs

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root model fit.tcl]

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

# the network fit starts from these gate, on-resistance and capacitance values
set ::base {vrep 0.81 rm1 1.05 rm2 0.95 vt2 0.77 kmid 0.12 cd1 1.65e-12 mj 0.10}

# on-resistance

test ron-known-coefficients {a Ron surface with known coefficients is recovered} -body {
    set known {rm1 0.9 rm2 1.1 vt2 0.72 kmid 0.15}
    set points {}
    foreach supply {0.4 0.6 0.8 1.0 1.2} {
        foreach shift {-0.2 0.0 0.2} {
            set gate [expr {$supply + 0.8 + $shift}]
            lappend points [list $supply $gate [fit::ron $known $supply $gate]]
        }
    }
    set fitted [dict get [fit::fit_ron $points] params]
    lmap name {rm1 rm2 vt2 kmid} {expr {[relative [dict get $fitted $name] [dict get $known $name]] < 1e-3}}
} -result {1 1 1 1}

test ron-falls-with-gate {Ron falls as VG rises and rises as MID follows VDD} -body {
    set params {rm1 0.9 rm2 1.1 vt2 0.72 kmid 0.15}
    list [expr {[fit::ron $params 0.8 1.8] < [fit::ron $params 0.8 1.6]}] \
        [expr {[fit::ron $params 1.2 1.8] > [fit::ron $params 0.8 1.8]}]
} -result {1 1}

test ron-too-few-points {three Ron points cannot fix four coefficients} -body {
    fit::fit_ron {{0.4 1.2 3.5} {0.8 1.6 2.4} {1.2 2.0 2.0}}
} -returnCodes error -match glob -result {*needs at least 4 points*}

test ron-garbled-point {a Ron point that is not a number fails} -body {
    fit::fit_ron {{0.4 1.2 3.5} {0.6 1.4 abc} {0.8 1.6 2.4} {1.0 1.8 2.2} {1.2 2.0 2.0}}
} -returnCodes error -match glob -result {*not every value is a number*}

# drain capacitance

test capacitance-known-coefficients {a capacitance curve with known cd1 and mj is recovered} -body {
    set known {cd1 1.7e-12 mj 0.12}
    set points {}
    foreach supply {0.4 0.6 0.8 1.0 1.2} {
        lappend points [list $supply [fit::drain_capacitance $known $supply]]
    }
    set fitted [dict get [fit::fit_capacitance $points] params]
    list [expr {[relative [dict get $fitted cd1] 1.7e-12] < 1e-4}] [expr {abs([dict get $fitted mj] - 0.12) < 1e-4}]
} -result {1 1}

test capacitance-too-few-points {one capacitance point cannot fix two coefficients} -body {
    fit::fit_capacitance {{0.8 1.8e-12}}
} -returnCodes error -match glob -result {*needs at least 2 points*}

test capacitance-negative {a capacitance that is not positive fails} -body {
    fit::fit_capacitance {{0.4 2e-12} {0.8 -1e-12} {1.2 1.7e-12}}
} -returnCodes error -match glob -result {*positive*}

test swing-capacitance-step {a step from 3 pF to 1 pF halfway reads 2 pF over the swing} -body {
    set points {{0.0 3e-12} {0.5 3e-12} {0.5000001 1e-12} {1.0 1e-12}}
    format %.3f [expr {1e12 * [fit::swing_capacitance $points 1.0]}]
} -result 2.000

test swing-capacitance-short {capacitance points that stop short of the peak fail} -body {
    fit::swing_capacitance {{0.0 3e-12} {0.5 2e-12}} 1.0
} -returnCodes error -match glob -result {*do not span*}

# load network

test network-known-coefficients {RF levels made with known ke, kr, kc and ph0 are recovered} -body {
    set known [dict merge $::base {ke 1.34 kr 3.9 kc 1.05 ph0 147.4}]
    set levels {}
    foreach supply {0.4 0.6 0.8 1.0 1.2} {
        lappend levels [list $supply {*}[fit::response $known $supply]]
    }
    set fitted [dict get [fit::fit_network $::base $levels] params]
    lmap name {ke kr kc ph0} {expr {[relative [dict get $fitted $name] [dict get $known $name]] < 1e-3}}
} -result {1 1 1 1}

test network-phase-lags-with-ron {more on-resistance moves the output phase, and the fit follows its sign} -body {
    set low [dict merge $::base {ke 1.3 kr 2.0 kc 1.0 ph0 0.0}]
    set high [dict merge $::base {ke 1.3 kr 4.0 kc 1.0 ph0 0.0}]
    set shift [expr {[lindex [fit::response $high 0.8] 1] - [lindex [fit::response $low 0.8] 1]}]
    expr {abs($shift) > 0.5}
} -result 1

test network-amplitude-scales {ke scales the amplitude and leaves the phase} -body {
    set one [dict merge $::base {ke 1.0 kr 3.0 kc 1.0 ph0 10.0}]
    set two [dict merge $::base {ke 2.0 kr 3.0 kc 1.0 ph0 10.0}]
    lassign [fit::response $one 0.8] a1 p1
    lassign [fit::response $two 0.8] a2 p2
    list [format %.6f [expr {$a2 / $a1}]] [format %.6f [expr {$p2 - $p1}]]
} -result {2.000000 0.000000}

test network-too-few-levels {two RF levels are too few for the network fit} -body {
    fit::fit_network $::base {{0.4 0.42 93.6} {1.2 1.52 98.0}}
} -returnCodes error -match glob -result {*three or more levels*}

test network-garbled-level {an RF level that is not a number fails} -body {
    fit::fit_network $::base {{0.4 0.42 93.6} {0.8 nan 97.2} {1.2 1.52 98.0}}
} -returnCodes error -match glob -result {*not every value is a number*}

# gate loop

test slew-known-rate {the model's step slope gives back a known rate} -body {
    set tau 4e-9
    set rate 60e6
    set slope [expr {$rate * tanh(0.8 / ($rate * $tau))}]
    expr {[relative [fit::slew_rate $slope 0.8 $tau] $rate] < 1e-6}
} -result 1

test slew-unlimited {a slope at the pole's own step / tau shows no limit} -body {
    expr {[fit::slew_rate 200e6 0.8 4e-9] / 200e6}
} -result 10.0

test slew-garbled {a slope that is not a number fails} -body {
    fit::slew_rate abc 0.8 4e-9
} -returnCodes error -match glob -result {*not every value is a number*}

# comparison and mapping

test ampm-error-both-orders {the AM-PM error is the same whatever the level order} -body {
    set levels {{0.5 95.0 94.0} {0.7 96.5 96.0} {0.9 97.6 96.4} {1.1 98.0 97.4}}
    list [format %.3f [bench::ampm_error $levels]] [format %.3f [bench::ampm_error [lreverse $levels]]]
} -result {0.500 0.500}

test ampm-error-sign {a model curve mirrored about its reference reads twice its excursion} -body {
    format %.3f [bench::ampm_error {{0.5 95.0 95.0} {1.1 98.0 92.0}}]
} -result 6.000

test ampm-error-one-level {one level is no comparison} -body {
    bench::ampm_error {{0.5 95.0 94.0}}
} -returnCodes error -match glob -result {*two or more levels*}

# closed-loop levels 0.4 to 1.2 V, transistor and model phases equal
set ::closed {{0.4 93.6 93.6} {0.45 94.4 94.4} {0.7 96.9 96.9} {0.9 97.7 97.7} {1.15 98.2 98.2} {1.2 98.3 98.3}}

proc held_out {levels} {
    set result {}
    foreach level $levels {
        if {[lindex $level 0] in {0.45 0.7 0.9 1.15}} {
            lappend result $level
        }
    }
    return $result
}

proc model_at {levels supply shift} {
    lmap level $levels {
        if {[lindex $level 0] == $supply} {
            lset level 2 [expr {[lindex $level 2] + $shift}]
        }
        set level
    }
}

test agreement-matched {a model that equals the transistors agrees at every level} -body {
    dict map {name value} [bench::agreement [held_out $::closed] $::closed] {format %.3f $value}
} -result {held_out 0.000 curve 0.000 range 0.000 worst 0.000}

test agreement-end-segment-inward {the model 2 deg high at 0.4 V only, toward the curve's middle, fails} -body {
    set levels [model_at $::closed 0.4 2.0]
    set result [bench::agreement [held_out $levels] $levels]
    list [format %.3f [dict get $result held_out]] [format %.3f [dict get $result range]] \
        [format %.3f [dict get $result worst]] [expr {[dict get $result worst] > 1.5}]
} -result {0.000 0.800 2.000 1}

test agreement-end-segment-outward {the model 1.6 deg low at 0.4 V only widens its AM-PM and fails} -body {
    set levels [model_at $::closed 0.4 -1.6]
    set result [bench::agreement [held_out $levels] $levels]
    list [format %.3f [dict get $result range]] [format %.3f [dict get $result worst]] [expr {[dict get $result worst] > 1.5}]
} -result {1.600 1.600 1}

test agreement-top-segment {the model 1.7 deg low at 1.2 V only fails} -body {
    set levels [model_at $::closed 1.2 -1.7]
    expr {[dict get [bench::agreement [held_out $levels] $levels] worst] > 1.5}
} -result 1

test agreement-held-out-reference {the held-out levels are referenced at 0.45 V, the lowest of them} -body {
    set levels [model_at $::closed 0.45 1.0]
    format %.3f [dict get [bench::agreement [held_out $levels] $levels] held_out]
} -result 1.000

test range-error-both-orders {the AM-PM difference is the same whatever the level order} -body {
    set levels {{0.4 93.6 93.0} {0.7 96.9 96.1} {1.2 98.3 98.5}}
    list [format %.3f [bench::range_error $levels]] [format %.3f [bench::range_error [lreverse $levels]]]
} -result {0.800 0.800}

test range-error-wrapped {transistor phases across the 180 deg seam give their unwrapped range} -body {
    format %.3f [bench::range_error {{0.4 178.0 178.0} {0.8 -179.0 181.0} {1.2 -177.5 182.5}}]
} -result 0.000

test range-error-garbled {a compared level that is not a number fails} -body {
    bench::range_error {{0.4 93.6 93.6} {0.7 abc 96.9}}
} -returnCodes error -match glob -result {*not every value is a number*}

test range-error-one-level {one level is no AM-PM} -body {
    bench::range_error {{0.4 93.6 93.6}}
} -returnCodes error -match glob -result {*two or more levels*}

test inverse-amam {the inverse AM-AM interpolates and clamps at both ends} -body {
    set grid {{0.4 0.4} {0.8 1.0} {1.2 1.5}}
    list [bench::inverse $grid 0.7] [bench::inverse $grid 0.1] [bench::inverse $grid 2.0]
} -result {0.6 0.4 1.2}

# deck output

test records-parsed {an echoed record reads as a dict} -body {
    blocks::records "noise\nron vdd 0.4 vg 1.2 ohm 3.5\n" ron
} -result {{vdd 0.4 vg 1.2 ohm 3.5}}

test records-garbled {a record with a field that is not a number fails} -body {
    blocks::records "ron vdd 0.4 vg 1.2 ohm \n" ron
} -returnCodes error -match glob -result {*odd number of fields*}

test records-empty-value {a record whose value ngspice left out fails} -body {
    blocks::records "cap vdd 0.4 vg 1.2 v 0.1 f \$&cap\n" cap
} -returnCodes error -match glob -result {*not a number*}

test deck-needs-signoff {a block deck outside signoff fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    blocks::loop_deck 0.4 1.2
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

test rf-level-missing-raw {a missing RF raw file fails} -body {
    blocks::rf_level [file join [scratch model_missing] none.raw] 5
} -returnCodes error -match glob -result {*does not exist*}

test model-line-parameters {every coefficient the fit writes is a parameter of the Verilog-A model} -body {
    set channel [open [file join $::root model envelope.va]]
    set source [read $channel]
    close $channel
    set declared [regexp -all -inline {parameter real (\w+)} $source]
    set names [lmap {- name} $declared {set name}]
    set written {vrep tau rate_up rate_down rm1 rm2 vt2 kmid cd1 mj ke kr kc ph0}
    lmap name $written {expr {$name in $names}}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

file delete -force $::scratch_root
cleanupTests
