# least squares and the envelope model's static equations, as in model/envelope.va

namespace eval fit {
    variable pi [expr {acos(-1.0)}]

    # network values of cells/output_network.spice and cells/coil.spice
    variable network {
        freq 2.6e9 lfeed 1.7e-9 lseries 2e-9 qcoil 10 c0 5.4e-12
        cshunt 0.9e-12 cmatch 1.2e-12 rload 50
    }
}

# Solves the square system a x = b by Gaussian elimination with pivoting.
proc fit::solve {a b} {
    set n [llength $b]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-300} {
            error "singular system"
        }
        if {$pivot != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $col]
            lset b $col [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $a $row $col] / [lindex $a $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $col $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $col]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

# Levenberg-Marquardt on a residual command: {*}$residuals $params returns a
# list of residuals. start is a dict of name -> value, and only the names in
# free move. Returns {params rms}.
proc fit::least_squares {residuals start free {iterations 200}} {
    set params $start
    set r [{*}$residuals $params]
    set count [llength $r]
    if {$count < [llength $free]} {
        error "a fit of [llength $free] coefficients needs at least [llength $free] points, got $count"
    }
    foreach value $r {
        if {![string is double -strict $value] || $value != $value} {
            error "the residuals at the start are not numbers"
        }
    }
    set cost [fit::sumsq $r]
    set lambda 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # Jacobian by central differences, relative steps
        set jacobian {}
        foreach name $free {
            set value [dict get $params $name]
            set step [expr {abs($value) > 1e-30 ? 1e-6 * abs($value) : 1e-9}]
            set up [dict replace $params $name [expr {$value + $step}]]
            set down [dict replace $params $name [expr {$value - $step}]]
            set column {}
            foreach high [{*}$residuals $up] low [{*}$residuals $down] {
                lappend column [expr {($high - $low) / (2.0 * $step)}]
            }
            lappend jacobian $column
        }

        # normal equations, damped
        set n [llength $free]
        set normal {}
        set gradient {}
        for {set i 0} {$i < $n} {incr i} {
            set row {}
            for {set k 0} {$k < $n} {incr k} {
                set sum 0.0
                foreach x [lindex $jacobian $i] y [lindex $jacobian $k] {
                    set sum [expr {$sum + $x * $y}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach x [lindex $jacobian $i] value $r {
                set sum [expr {$sum - $x * $value}]
            }
            lappend gradient $sum
        }
        set improved 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set i 0} {$i < $n} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal + $lambda * ($diagonal > 0 ? $diagonal : 1.0)}]
            }
            if {[catch {fit::solve $damped $gradient} delta]} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            set trial $params
            foreach name $free change $delta {
                dict set trial $name [expr {[dict get $params $name] + $change}]
            }
            if {[catch {{*}$residuals $trial} trial_r] || [fit::not_finite $trial_r]} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            set trial_cost [fit::sumsq $trial_r]
            if {$trial_cost < $cost} {
                set improvement [expr {$cost - $trial_cost}]
                set params $trial
                set r $trial_r
                set cost $trial_cost
                set lambda [expr {max($lambda / 10.0, 1e-12)}]
                set improved 1
                break
            }
            set lambda [expr {$lambda * 10.0}]
        }
        if {!$improved || $improvement < 1e-14 * max($cost, 1e-30)} {
            break
        }
    }
    return [list $params [expr {sqrt($cost / $count)}]]
}

proc fit::sumsq {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

proc fit::not_finite {values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            return 1
        }
    }
    return 0
}

# Checks that every element of a list is a finite number.
proc fit::numbers {what values} {
    if {[llength $values] == 0} {
        error "$what: no values"
    }
    if {[fit::not_finite $values]} {
        error "$what: not every value is a number: $values"
    }
    return $values
}

# on-resistance

# Ron = rm1 + rm2 / (VG - vt2 - kmid VDD), the overdrive floored smoothly at about 10 mV
proc fit::ron {params supply gate} {
    dict with params {}
    set overdrive [expr {$gate - $vt2 - $kmid * $supply}]
    set overdrive [expr {0.5 * ($overdrive + sqrt($overdrive * $overdrive + 1e-4))}]
    return [expr {$rm1 + $rm2 / $overdrive}]
}

# points: list of {VDD VG Ron}
proc fit::fit_ron {points} {
    foreach point $points {
        if {[llength $point] != 3} {
            error "an on-resistance point is {VDD VG Ron}: $point"
        }
        fit::numbers "on-resistance point" $point
    }
    set start {rm1 0.5 rm2 0.5 vt2 0.6 kmid 0.0}
    lassign [fit::least_squares [list fit::ron_residuals $points] $start {rm1 rm2 vt2 kmid}] params rms
    return [dict create params $params rms $rms]
}

# relative error in percent
proc fit::ron_residuals {points params} {
    set result {}
    foreach point $points {
        lassign $point supply gate measured
        lappend result [expr {100.0 * ([fit::ron $params $supply $gate] - $measured) / $measured}]
    }
    return $result
}

# drain capacitance

# Large-signal drain capacitance against VDD, cd1 / VDD^mj (cd1 at VDD 1 V).
# Less of a wider swing lies below VG - VT, where the cascode conducts and
# MID's capacitance joins the drain's, so the capacitance falls with VDD.
proc fit::drain_capacitance {params supply} {
    dict with params {}
    return [expr {$cd1 / pow(max($supply, 0.05), $mj)}]
}

# points: list of {VDD C}. Fits cd1 and mj.
proc fit::fit_capacitance {points} {
    foreach point $points {
        if {[llength $point] != 2} {
            error "a capacitance point is {VDD C}: $point"
        }
        fit::numbers "capacitance point" $point
        if {[lindex $point 0] <= 0 || [lindex $point 1] <= 0} {
            error "a capacitance point needs a positive VDD and capacitance: $point"
        }
    }
    set values [lmap point $points {lindex $point 1}]
    set start [dict create cd1 [expr {[tcl::mathop::+ {*}$values] / [llength $values]}] mj 0.0]
    lassign [fit::least_squares [list fit::capacitance_residuals $points] $start {cd1 mj}] fitted rms
    if {[dict get $fitted cd1] <= 0} {
        error "the capacitance fit gave a capacitance that is not positive"
    }
    return [dict create params $fitted rms $rms]
}

proc fit::capacitance_residuals {points params} {
    set result {}
    foreach point $points {
        lassign $point supply measured
        lappend result [expr {100.0 * ([fit::drain_capacitance $params $supply] - $measured) / $measured}]
    }
    return $result
}

# Large-signal drain capacitance over a swing from 0 to peak: the charge over
# the swing, from small-signal points {V C} by the trapezoid rule.
proc fit::swing_capacitance {points peak} {
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        error "a swing capacitance needs two or more points"
    }
    if {[lindex $points 0 0] > 1e-3 || abs([lindex $points end 0] - $peak) > 1e-3} {
        error "the capacitance points do not span 0 to $peak V"
    }
    set charge 0.0
    set previous {}
    foreach point $points {
        fit::numbers "capacitance point" $point
        if {$previous ne ""} {
            lassign $previous v0 c0
            lassign $point v1 c1
            set charge [expr {$charge + 0.5 * ($c0 + $c1) * ($v1 - $v0)}]
        }
        set previous $point
    }
    return [expr {$charge / ([lindex $points end 0] - [lindex $points 0 0])}]
}

# load network

# Complex helpers on {re im}.
proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]]
}

proc fit::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# coil of reactance x: half its loss in series, shunted for Q exactly q
proc fit::coil {x q} {
    set r [expr {$x / (2.0 * $q)}]
    set shunt [expr {$q * ($r * $r + $x * $x) / ($x - $q * $r)}]
    return [fit::cdiv [fit::cmul [list $r $x] [list $shunt 0.0]] [list [expr {$r + $shunt}] $x]]
}

# Output amplitude (V) and phase (deg) at a static VDD, VG = VDD + vrep.
# params holds the gate, on-resistance, capacitance and fitted coefficients.
proc fit::response {params supply} {
    variable pi
    variable network
    set all [dict merge $network $params]
    dict with all {}
    set gate [expr {$supply + $vrep}]
    set ron [fit::ron $all $supply $gate]
    set cs [expr {$kc * [fit::drain_capacitance $all $supply] + $cshunt}]
    set omega [expr {2.0 * $pi * $freq}]

    set feed [fit::coil [expr {$omega * $lfeed}] $qcoil]
    set series [fit::coil [expr {$omega * $lseries}] $qcoil]
    set match [fit::cdiv [list $rload 0.0] [list 1.0 [expr {$omega * $rload * $cmatch}]]]
    set branch [fit::cadd [fit::cadd $series $match] [list 0.0 [expr {-1.0 / ($omega * $c0)}]]]
    set admittance [fit::cadd [list 0.0 [expr {$omega * $cs}]] [fit::cdiv {1.0 0.0} $feed]]
    set admittance [fit::cadd $admittance [fit::cdiv {1.0 0.0} $branch]]

    set drain [fit::cdiv {1.0 0.0} [fit::cadd {1.0 0.0} [fit::cmul [list [expr {$kr * $ron}] 0.0] $admittance]]]
    set out [fit::cmul $drain [fit::cdiv $match $branch]]
    lassign $out re im
    set amplitude [expr {$ke * $supply * hypot($re, $im)}]
    set phase [expr {atan2($im, $re) * 180.0 / $pi + $ph0}]
    return [list $amplitude $phase]
}

# levels: list of {VDD amplitude phase}; fits ke, kr, kc and ph0 with the rest
# of params held. Amplitude residuals are in percent of the largest amplitude,
# phase residuals in degrees.
proc fit::fit_network {params levels} {
    foreach level $levels {
        if {[llength $level] != 3} {
            error "a level is {VDD amplitude phase}: $level"
        }
        fit::numbers "RF level" $level
    }
    set largest 0.0
    foreach level $levels {
        set largest [expr {max($largest, [lindex $level 1])}]
    }
    if {$largest <= 0} {
        error "the RF levels hold no positive amplitude"
    }

    # start ke from the amplitudes, ph0 from the phase at the first level
    set start [dict merge $params {ke 1.0 kr 1.0 kc 1.0 ph0 0.0}]
    set sum_model 0.0
    set sum_measured 0.0
    foreach level $levels {
        lassign $level supply amplitude
        set sum_model [expr {$sum_model + [lindex [fit::response $start $supply] 0]}]
        set sum_measured [expr {$sum_measured + $amplitude}]
    }
    dict set start ke [expr {$sum_measured / $sum_model}]
    lassign [lindex $levels 0] supply - phase
    dict set start ph0 [expr {$phase - [lindex [fit::response $start $supply] 1]}]

    set free {ke kr kc ph0}
    if {[llength $levels] * 2 < [llength $free] || [llength $levels] < 3} {
        error "a network fit needs three or more levels, got [llength $levels]"
    }
    lassign [fit::least_squares [list fit::network_residuals $levels $largest] $start $free] fitted rms
    return [dict create params $fitted rms $rms]
}

proc fit::network_residuals {levels largest params} {
    if {[dict get $params kr] < 0 || [dict get $params kc] < 0 || [dict get $params ke] <= 0} {
        error "ke, kr and kc must stay positive"
    }
    set result {}
    foreach level $levels {
        lassign $level supply amplitude phase
        lassign [fit::response $params $supply] model_amplitude model_phase
        lappend result [expr {100.0 * ($model_amplitude - $amplitude) / $largest}]
        lappend result [expr {$model_phase - $phase}]
    }
    return $result
}

# gate loop

# Slew rate of the model's VG node, dV/dt = rate tanh(error / (rate tau)), that
# gives the transistors' steepest slope for a step of height step. A slope at or
# above the pole's own step / tau shows no limit, and the rate is then set ten
# times above it.
proc fit::slew_rate {slope step tau} {
    fit::numbers "slew inputs" [list $slope $step $tau]
    if {$slope <= 0 || $step <= 0 || $tau <= 0} {
        error "slope, step and tau must be positive"
    }
    set unlimited [expr {$step / $tau}]
    if {$slope >= 0.999 * $unlimited} {
        return [expr {10.0 * $unlimited}]
    }
    # the model's steepest slope rises with the rate, so bisect
    set low $slope
    set high [expr {1e3 * $unlimited}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {$middle * tanh($step / ($middle * $tau)) < $slope} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}
