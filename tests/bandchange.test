# band-change measurement: BAND toggles, settle times and stress

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set ::period [expr {1 / 2.6e9}]

# Time for an excess step*exp(-t/tau) to fall inside the 0.1 dB band.
proc amplitude_settle_ns {step tau} {
    set bound [expr {$step > 0 ? pow(10.0, 0.005) - 1.0 : 1.0 - pow(10.0, -0.005)}]
    return [expr {1e9 * $tau * log(abs($step) / $bound)}]
}

proc band_figures {overrides args} {
    set directory [scratch band]
    write_band $directory $overrides
    return [run_post bandchange.tcl --dir $directory {*}$args]
}

# Up: 0.8 V plus 50 % decaying with 2 ns (7.53 ns), down: 1 V less 40 %
# decaying with 1 ns (3.55 ns), each within one period.
test band-settle-known {amplitude settling after each toggle reads its analytic time} -body {
    lassign [band_figures {}] code output
    set up [amplitude_settle_ns 0.5 2e-9]
    set down [amplitude_settle_ns -0.4 1e-9]
    list $code [near [figure $output band_settle_up_ns] $up [expr {1e9 * $::period}]] \
        [near [figure $output band_settle_down_ns] $down [expr {1e9 * $::period}]] \
        [near [figure $output band_settle_ns] $up [expr {1e9 * $::period}]]
} -result {0 1 1 1}

test band-settle-both-orders {the slower toggle sets band_settle_ns in either order} -body {
    set results {}
    foreach {tau_up tau_down} {2e-9 1e-9 1e-9 2e-9} {
        lassign [band_figures [dict create tau_up $tau_up tau_down $tau_down]] code output
        set up [amplitude_settle_ns 0.5 $tau_up]
        set down [amplitude_settle_ns -0.4 $tau_down]
        lappend results $code [near [figure $output band_settle_up_ns] $up [expr {1e9 * $::period}]] \
            [near [figure $output band_settle_down_ns] $down [expr {1e9 * $::period}]] \
            [near [figure $output band_settle_ns] [expr {max($up, $down)}] [expr {1e9 * $::period}]]
    }
    set results
} -result {0 1 1 1 0 1 1 1}

# Amplitude constant in both bands; 10 deg of phase decaying with 1 ns after
# the up toggle leaves the 1 deg band after ln(10) ns. The same excess on the
# drive cancels, and 0.8 deg never leaves the band.
test band-settle-phase {a phase transient alone is caught against the drive} -body {
    set flat [dict create amplitude_high 1.0 step_up 0.0 step_down 0.0 phase_step_up_deg 10.0]
    lassign [band_figures $flat] code output
    lassign [band_figures [dict merge $flat {drive_follows 1}]] follow_code follow_output
    lassign [band_figures [dict merge $flat {phase_step_up_deg 0.8}]] small_code small_output
    list $code [near [figure $output band_settle_up_ns] [expr {log(10.0)}] [expr {1e9 * $::period}]] \
        [figure $output band_settle_down_ns] \
        $follow_code [figure $follow_output band_settle_up_ns] \
        $small_code [figure $small_output band_settle_up_ns]
} -result {0 1 0 0 0 0 0}

# Low band: drain 2.8 V, MID 1.2 V, bsw -0.3 to 1.6 V under 0.3 V; high band:
# drain 2.5 V, MID 1.3 V, bsw within 50 mV of 0 under 1.2 V.
test band-stress-known {stress over the whole run, each figure from its own band} -body {
    lassign [band_figures {}] code output
    list $code [near [figure $output drain_peak_v] 2.8 0.01] [near [figure $output mid_peak_v] 1.3 0.01] \
        [near [figure $output bsw_peak_v] 1.6 0.01] [near [figure $output bsw_dg_peak_v] 1.3 0.01] \
        [near [figure $output bsw_gd_peak_v] 1.25 0.01] [near [figure $output bsw_low_v] -0.3 0.01]
} -result {0 1 1 1 1 1 1}

test band-stress-both-orders {the band switch's worst figures are found with the bands swapped} -body {
    lassign [band_figures [dict create drain_peak_v {2.5 2.8} mid_peak_v {1.3 1.2} bsw_peak_v {0.05 1.6} \
        bsw_low_v {-0.05 -0.3} bsw_gate_v {1.2 0.3}]] code output
    list $code [near [figure $output drain_peak_v] 2.8 0.01] [near [figure $output mid_peak_v] 1.3 0.01] \
        [near [figure $output bsw_peak_v] 1.6 0.01] [near [figure $output bsw_dg_peak_v] 1.3 0.01] \
        [near [figure $output bsw_gd_peak_v] 1.25 0.01] [near [figure $output bsw_low_v] -0.3 0.01]
} -result {0 1 1 1 1 1 1}

# Time for X's excess step*exp(-t/tau) to fall inside the mean's band.
proc switch_settle_ns {step tau} {
    return [expr {1e9 * $tau * log(abs($step) / $bandchange::mean_v)}]
}

# X's mean is 0.65 V with BAND low and 0 with BAND high; up, it falls from
# 0.65 V with 1 ns (2.56 ns), down, it rises from 0 with 3 ns (7.69 ns).
test band-switch-settle-known {X's mean settling after each toggle reads its analytic time} -body {
    lassign [band_figures {bsw_tau_up 1e-9 bsw_tau_down 3e-9}] code output
    set period [expr {1e9 * $::period}]
    list $code [near [figure $output bsw_settle_up_ns] [switch_settle_ns 0.65 1e-9] $period] \
        [near [figure $output bsw_settle_down_ns] [switch_settle_ns 0.65 3e-9] $period] \
        [near [figure $output bsw_settle_ns] [switch_settle_ns 0.65 3e-9] $period] \
        [near [figure $output bsw_on_mean_v] 0.0 1e-3] [near [figure $output bsw_off_mean_v] 0.65 1e-3]
} -result {0 1 1 1 1 1}

test band-switch-settle-both-orders {the slower toggle sets bsw_settle_ns in either order} -body {
    set results {}
    set period [expr {1e9 * $::period}]
    foreach {tau_up tau_down} {3e-9 1e-9 1e-9 3e-9} {
        lassign [band_figures [dict create bsw_tau_up $tau_up bsw_tau_down $tau_down]] code output
        lappend results $code \
            [near [figure $output bsw_settle_up_ns] [switch_settle_ns 0.65 $tau_up] $period] \
            [near [figure $output bsw_settle_down_ns] [switch_settle_ns 0.65 $tau_down] $period] \
            [near [figure $output bsw_settle_ns] [switch_settle_ns 0.65 [expr {max($tau_up, $tau_down)}]] $period]
    }
    set results
} -result {0 1 1 1 0 1 1 1}

# A switch that never moves settles at once, and its two steady means agree.
test band-switch-stuck {X held in one state reads no settling and equal means} -body {
    lassign [band_figures {bsw_peak_v {0.05 0.05} bsw_low_v {-0.05 -0.05}}] code output
    list $code [figure $output bsw_settle_ns] [near [figure $output bsw_on_mean_v] 0.0 1e-3] \
        [near [figure $output bsw_off_mean_v] 0.0 1e-3]
} -result {0 0 1 1}

# Down, X rises with 8 ns and needs about 20 ns of the 25 ns before the run's
# end. Its steady-state window still moves, and taken as the steady state it
# would read about 16 ns.
test band-switch-drifting {X still moving at the run's end fails} -body {
    lassign [band_figures {bsw_tau_up 1e-9 bsw_tau_down 8e-9}] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*undecided: X*still moves*" $output]
} -result {1 0 1}

# X at 0 V but for 80 mV in its sixth period, too little to move a
# ten-period mean by a fifth of the tolerance. Eight ns hold 20 periods and
# leave the excursion inside the ten before the steady-state window; twelve
# leave fifteen settled periods and read six periods.
test band-switch-late {X settling too close to its steady-state window fails} -body {
    set times [uneven_times 12e-9 0.5e-12 3e-12 19]
    set period [expr {1 / 2.6e9}]
    set bump [lmap time $times {expr {$time >= 5 * $period && $time < 6 * $period ? 0.08 : 0.0}}]
    set late [catch {bandchange::mean_settle $times $bump 2.6e9 0.0 8e-9} message]
    lassign [bandchange::mean_settle $times $bump 2.6e9 0.0 12e-9] settle steady
    list $late [string match "*undecided: X*settles only*" $message] \
        [near $settle [expr {6 * $period}] 1e-15] [near $steady 0.0 1e-9]
} -result {1 1 1 1}

# Down, the output amplitude recovers with 8 ns, still 0.3 dB off at the end,
# or its phase with 8 ns from 10 deg, still 0.7 deg off.
test band-output-drifting {an output still moving at the run's end fails} -body {
    set results {}
    foreach drift {{tau_down 8e-9} {phase_step_down_deg 10.0 phase_tau_down 8e-9}} {
        lassign [band_figures $drift] code output
        lappend results $code [regexp -line {^\w+ = } $output] [string match "*undecided: the output*still moves*" $output]
    }
    set results
} -result {1 0 1 1 0 1}

test band-toggles-known {the toggles sit at BAND's half swing, in time order} -body {
    set times {0.0 1.0 2.0 3.0 4.0 5.0}
    lmap toggle [bandchange::toggles $times {0.0 0.0 1.2 1.2 0.0 0.0}] {
        list [format %.2f [lindex $toggle 0]] [lindex $toggle 1]
    }
} -result {{1.50 1} {3.50 -1}}

test band-no-toggle {BAND held low fails with no figure} -body {
    lassign [band_figures {band_edges {}}] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*rises 0 and falls 0*" $output]
} -result {1 0 1}

test band-two-rising {BAND rising twice fails with no figure} -body {
    lassign [band_figures {band_edges {5e-9 30e-9 45e-9}}] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*rises 2 and falls 1*" $output]
} -result {1 0 1}

# Cut at 40 ns, the down toggle leaves 26 periods: the settled stretch before
# the steady-state window is shorter than ten periods.
test band-undecided {a run that ends too soon after a toggle fails} -body {
    lassign [band_figures {stop 40e-9}] code output
    list $code [regexp -line {^\w+ = } $output] [string match "*undecided*" $output]
} -result {1 0 1}

test band-missing-vector {a missing vector fails with no figure} -body {
    set results {}
    foreach name {bswg band drive bsw} {
        lassign [band_figures [dict create omit $name]] code output
        lappend results $code [regexp -line {^\w+ = } $output]
    }
    set results
} -result {1 0 1 0 1 0 1 0}

test band-garbled {a garbled raw file fails with no figure} -body {
    set directory [scratch band_garbled]
    file copy [file join $::root tests cases garbled_raw.txt] [file join $directory band.raw]
    lassign [run_post bandchange.tcl --dir $directory] code output
    list $code [regexp -line {^\w+ = } $output]
} -result {1 0}

test band-missing-raw {a run folder without band.raw fails} -body {
    lindex [run_post bandchange.tcl --dir [scratch band_empty]] 0
} -result 1

test band-carrier-garbled {a carrier that is no positive number fails} -body {
    set directory [scratch band_carrier]
    write_band $directory
    list [lindex [run_post bandchange.tcl --dir $directory --carrier 2.6GHz] 0] \
        [lindex [run_post bandchange.tcl --dir $directory --carrier 0] 0]
} -result {1 1}

file delete -force $::scratch_root
cleanupTests
