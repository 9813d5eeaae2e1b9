# OFDM generator, receiver and EVM

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root model ofdm.tcl]

# every 64-QAM point once, so the points sum to zero
proc qam_grid {} {
    set norm [expr {sqrt(42.0)}]
    set points {}
    foreach i {-7 -5 -3 -1 1 3 5 7} {
        foreach q {-7 -5 -3 -1 1 3 5 7} {
            lappend points [list [expr {$i / $norm}] [expr {$q / $norm}]]
        }
    }
    return $points
}

proc rotate {point degrees} {
    lassign $point re im
    set angle [expr {$degrees * $::pi / 180.0}]
    return [list [expr {$re * cos($angle) - $im * sin($angle)}] [expr {$re * sin($angle) + $im * cos($angle)}]]
}

test evm-ideal-channel {the generated envelope and phase through an ideal channel read under -60 dB} -body {
    set generated [ofdm::generate 4 1]
    set samples [dict get $generated samples]
    set amplitudes [lmap sample $samples {expr {hypot([lindex $sample 0], [lindex $sample 1])}}]
    set received [ofdm::receive [ofdm::recombine $samples $amplitudes [lrepeat [llength $samples] 0.0]]]
    expr {[lindex [ofdm::evm [dict get $generated symbols] $received] 0] < -60.0}
} -result 1

test evm-gain-and-rotation {a gain and a fixed phase through the channel are taken out by the fitted gain} -body {
    set generated [ofdm::generate 4 2]
    set samples [dict get $generated samples]
    set amplitudes [lmap sample $samples {expr {0.3 * hypot([lindex $sample 0], [lindex $sample 1])}}]
    set received [ofdm::receive [ofdm::recombine $samples $amplitudes [lrepeat [llength $samples] 37.0]]]
    expr {[lindex [ofdm::evm [dict get $generated symbols] $received] 0] < -60.0}
} -result 1

test evm-five-percent {an error vector of 5% of the rms symbol on every symbol reads -26.0 dB} -body {
    set pairs {}
    set error [list [expr {0.05 * 0.6}] [expr {0.05 * 0.8}]]
    foreach point [qam_grid] {
        lappend pairs $point [list [expr {[lindex $point 0] + [lindex $error 0]}] [expr {[lindex $point 1] + [lindex $error 1]}]]
    }
    format %.1f [lindex [ofdm::evm_points $pairs] 0]
} -result -26.0

test evm-ten-percent {twice the error vector reads 6 dB more} -body {
    set pairs {}
    foreach point [qam_grid] {
        lappend pairs $point [list [expr {[lindex $point 0] + 0.1}] [lindex $point 1]]
    }
    format %.1f [lindex [ofdm::evm_points $pairs] 0]
} -result -20.0

test evm-phase-split {+5 deg on half the symbols and -5 deg on the rest reads -21.2 dB} -body {
    set pairs {}
    foreach point [qam_grid] {
        lappend pairs $point [rotate $point 5.0]
    }
    foreach point [qam_grid] {
        lappend pairs $point [rotate $point -5.0]
    }
    format %.1f [lindex [ofdm::evm_points $pairs] 0]
} -result -21.2

test evm-phase-split-order {the split phase error reads the same in the other order} -body {
    set pairs {}
    foreach point [qam_grid] {
        lappend pairs $point [rotate $point -5.0]
    }
    foreach point [qam_grid] {
        lappend pairs $point [rotate $point 5.0]
    }
    format %.1f [lindex [ofdm::evm_points $pairs] 0]
} -result -21.2

test evm-garbled-symbol {a received symbol that is not a number fails} -body {
    ofdm::evm_points {{0.1 0.2} {0.1 abc}}
} -returnCodes error -match glob -result {*not a number*}

test evm-symbol-count {ideal and received streams of different lengths fail} -body {
    set generated [ofdm::generate 2 1]
    ofdm::evm [dict get $generated symbols] [lrange [dict get $generated symbols] 0 0]
} -returnCodes error -match glob -result {*hold 2 and 1 symbols*}

test receive-partial-symbol {a stream that is not whole symbols fails} -body {
    ofdm::receive [lrepeat 100 {0.0 0.0}]
} -returnCodes error -match glob -result {*not a whole number*}

test symbols-missing-file {a missing symbol file fails} -body {
    ofdm::read_points [file join [scratch evm_missing] none.txt]
} -returnCodes error -match glob -result {*does not exist*}

test symbols-garbled-file {a symbol file with a line that is not I Q fails} -body {
    set path [file join [scratch evm_garbled] symbols.txt]
    set channel [open $path w]
    puts $channel "0.1 0.2\n0.3 x\n"
    close $channel
    ofdm::read_points $path
} -returnCodes error -match glob -result {*is not 'I Q'*}

test symbols-round-trip {written symbols read back} -body {
    set path [file join [scratch evm_round] symbols.txt]
    ofdm::write_points $path {{0.1 -0.2} {0.3 0.4}}
    ofdm::read_points $path
} -result {{0.100000 -0.200000} {0.300000 0.400000}}

test fft-sign {a tone at +3 carriers lands in bin 3 forward, not bin 61} -body {
    set tone {}
    for {set n 0} {$n < 64} {incr n} {
        set angle [expr {2.0 * $::pi * 3 * $n / 64}]
        lappend tone [list [expr {cos($angle)}] [expr {sin($angle)}]]
    }
    set bins [ofdm::fft $tone -1]
    list [format %.3f [lindex $bins 3 0]] [format %.3f [expr {abs([lindex $bins 61 0])}]]
} -result {64.000 0.000}

test generator-form {the generator gives 48 data and 4 pilot carriers, 80 samples a symbol, the same for the same seed} -body {
    set first [ofdm::generate 3 7]
    set second [ofdm::generate 3 7]
    list [llength [ofdm::data_carriers]] [llength [ofdm::used]] \
        [expr {[llength [dict get $first samples]] / 3}] \
        [expr {[dict get $first samples] eq [dict get $second samples]}]
} -result {48 52 80 1}

test generator-count {a symbol count that is not a positive integer fails} -body {
    ofdm::generate 0 1
} -returnCodes error -match glob -result {*positive integer*}

file delete -force $::scratch_root
cleanupTests
