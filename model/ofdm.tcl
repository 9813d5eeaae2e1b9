# 64-QAM OFDM of WLAN form: generator, receiver and EVM

namespace eval ofdm {
    variable pi [expr {acos(-1.0)}]
    variable size 64
    variable prefix 16
    variable rate 20e6
    # pilots at -21, -7, 7, 21; the other 48 of -26..26 (no DC) carry data
    variable pilots {-21 -7 7 21}
}

proc ofdm::used {} {
    set result {}
    for {set k -26} {$k <= 26} {incr k} {
        if {$k != 0} {
            lappend result $k
        }
    }
    return $result
}

proc ofdm::data_carriers {} {
    variable pilots
    set result {}
    foreach k [ofdm::used] {
        if {$k ni $pilots} {
            lappend result $k
        }
    }
    return $result
}

# Radix-2 FFT of a list of {re im}; sign -1 forward, +1 inverse (unscaled).
proc ofdm::fft {values sign} {
    variable pi
    set n [llength $values]
    if {$n & ($n - 1)} {
        error "FFT length $n is not a power of two"
    }
    # bit-reversed order
    set bits 0
    while {(1 << $bits) < $n} {
        incr bits
    }
    set data [lrepeat $n {0.0 0.0}]
    for {set k 0} {$k < $n} {incr k} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$k & (1 << $b)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}]
            }
        }
        lset data $reversed [lindex $values $k]
    }
    for {set length 2} {$length <= $n} {set length [expr {$length * 2}]} {
        set half [expr {$length / 2}]
        for {set start 0} {$start < $n} {incr start $length} {
            for {set k 0} {$k < $half} {incr k} {
                set angle [expr {$sign * 2.0 * $pi * $k / $length}]
                set wr [expr {cos($angle)}]
                set wi [expr {sin($angle)}]
                lassign [lindex $data [expr {$start + $k}]] ar ai
                lassign [lindex $data [expr {$start + $k + $half}]] br bi
                set tr [expr {$br * $wr - $bi * $wi}]
                set ti [expr {$br * $wi + $bi * $wr}]
                lset data [expr {$start + $k}] [list [expr {$ar + $tr}] [expr {$ai + $ti}]]
                lset data [expr {$start + $k + $half}] [list [expr {$ar - $tr}] [expr {$ai - $ti}]]
            }
        }
    }
    return $data
}

# Seeded generator. Returns a dict: symbols (per OFDM symbol, the {re im} of
# each used carrier in ofdm::used order), samples ({re im} at 20 MHz, cyclic
# prefix included), rms of the samples.
proc ofdm::generate {count seed} {
    variable size
    variable prefix
    variable pilots
    if {![string is integer -strict $count] || $count < 1} {
        error "the OFDM symbol count must be a positive integer"
    }
    set levels {-7 -5 -3 -1 1 3 5 7}
    set norm [expr {sqrt(42.0)}]
    expr {srand($seed)}
    set symbols {}
    set samples {}
    for {set s 0} {$s < $count} {incr s} {
        set bins [lrepeat $size {0.0 0.0}]
        set row {}
        foreach k [ofdm::used] {
            if {$k in $pilots} {
                set value [list [expr {1.0}] 0.0]
            } else {
                set i [lindex $levels [expr {int(rand() * 8)}]]
                set q [lindex $levels [expr {int(rand() * 8)}]]
                set value [list [expr {$i / $norm}] [expr {$q / $norm}]]
            }
            lappend row $value
            lset bins [expr {($k + $size) % $size}] $value
        }
        lappend symbols $row
        set time [ofdm::fft $bins 1]
        set time [lmap value $time {list [expr {[lindex $value 0] / $size}] [expr {[lindex $value 1] / $size}]}]
        lappend samples {*}[lrange $time [expr {$size - $prefix}] end] {*}$time
    }
    set power 0.0
    foreach value $samples {
        lassign $value re im
        set power [expr {$power + $re * $re + $im * $im}]
    }
    return [dict create symbols $symbols samples $samples \
        rms [expr {sqrt($power / [llength $samples])}]]
}

# Receiver: removes each cyclic prefix, FFTs, and returns the used carriers of
# every symbol in ofdm::used order.
proc ofdm::receive {samples} {
    variable size
    variable prefix
    set length [expr {$size + $prefix}]
    if {[llength $samples] == 0 || [llength $samples] % $length} {
        error "the received stream holds [llength $samples] samples, not a whole number of $length-sample symbols"
    }
    set result {}
    for {set start 0} {$start < [llength $samples]} {incr start $length} {
        set body [lrange $samples [expr {$start + $prefix}] [expr {$start + $length - 1}]]
        set bins [ofdm::fft $body -1]
        set row {}
        foreach k [ofdm::used] {
            lassign [lindex $bins [expr {($k + $size) % $size}]] re im
            lappend row [list $re $im]
        }
        lappend result $row
    }
    return $result
}

# EVM in dB over the data carriers, after one best-fit complex gain.
# Returns {evm_db received}, received being the data symbols divided by the gain.
proc ofdm::evm {ideal received} {
    if {[llength $ideal] != [llength $received] || [llength $ideal] == 0} {
        error "ideal and received hold [llength $ideal] and [llength $received] symbols"
    }
    set used [ofdm::used]
    set positions {}
    foreach k [ofdm::data_carriers] {
        lappend positions [lsearch -exact $used $k]
    }
    set pairs {}
    foreach ideal_row $ideal received_row $received {
        if {[llength $ideal_row] != [llength $used] || [llength $received_row] != [llength $used]} {
            error "a symbol does not hold the [llength $used] used carriers"
        }
        foreach position $positions {
            lappend pairs [lindex $ideal_row $position] [lindex $received_row $position]
        }
    }
    return [ofdm::evm_points $pairs]
}

# pairs: flat list of ideal and received {re im}. One complex gain
# g = sum(y x*) / sum(|x|^2), then EVM = rms(y/g - x) / rms(x).
proc ofdm::evm_points {pairs} {
    set cross_re 0.0
    set cross_im 0.0
    set power 0.0
    foreach {x y} $pairs {
        if {[llength $x] != 2 || [llength $y] != 2} {
            error "a symbol is {re im}: $x $y"
        }
        lassign $x xr xi
        lassign $y yr yi
        foreach value [list $xr $xi $yr $yi] {
            if {![string is double -strict $value] || $value != $value} {
                error "a symbol value is not a number: $value"
            }
        }
        set cross_re [expr {$cross_re + $yr * $xr + $yi * $xi}]
        set cross_im [expr {$cross_im + $yi * $xr - $yr * $xi}]
        set power [expr {$power + $xr * $xr + $xi * $xi}]
    }
    if {$power <= 0} {
        error "the ideal symbols hold no power"
    }
    set gr [expr {$cross_re / $power}]
    set gi [expr {$cross_im / $power}]
    set magnitude [expr {$gr * $gr + $gi * $gi}]
    if {$magnitude <= 0} {
        error "the received symbols do not correlate with the ideal ones"
    }
    set error 0.0
    set corrected {}
    foreach {x y} $pairs {
        lassign $x xr xi
        lassign $y yr yi
        set zr [expr {($yr * $gr + $yi * $gi) / $magnitude}]
        set zi [expr {($yi * $gr - $yr * $gi) / $magnitude}]
        lappend corrected [list $zr $zi]
        set error [expr {$error + ($zr - $xr) ** 2 + ($zi - $xi) ** 2}]
    }
    if {$error <= 0} {
        return [list -300.0 $corrected]
    }
    return [list [expr {10.0 * log10($error / $power)}] $corrected]
}

# Linear interpolation of a sampled waveform at the given times.
proc ofdm::resample {times values instants} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    if {[lindex $instants 0] < [lindex $times 0] - 1e-15 || [lindex $instants end] > [lindex $times end] + 1e-15} {
        error "the sample instants run outside the waveform"
    }
    foreach instant $instants {
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 <= $t0} {
            lappend result $v1
        } else {
            set share [expr {min(1.0, max(0.0, ($instant - $t0) / ($t1 - $t0)))}]
            lappend result [expr {$v0 + $share * ($v1 - $v0)}]
        }
    }
    return $result
}

# Recombines the output amplitude with the ideal phase of each sample plus the
# output phase (deg) that the channel adds.
proc ofdm::recombine {samples amplitudes phases} {
    variable pi
    if {[llength $samples] != [llength $amplitudes] || [llength $samples] != [llength $phases]} {
        error "samples, amplitudes and phases differ in length"
    }
    set result {}
    foreach value $samples amplitude $amplitudes phase $phases {
        lassign $value re im
        set angle [expr {atan2($im, $re) + $phase * $pi / 180.0}]
        lappend result [list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]]
    }
    return $result
}

# Writes symbols, one "I Q" line each.
proc ofdm::write_points {path points} {
    set channel [open $path w]
    foreach point $points {
        puts $channel [format "%.6f %.6f" {*}$point]
    }
    close $channel
}

# Reads symbols written by ofdm::write_points; any other line fails.
proc ofdm::read_points {path} {
    if {![file exists $path]} {
        error "symbol file $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split [string trim $text] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
            error "symbol file $path: line '$line' is not 'I Q'"
        }
        lappend points $fields
    }
    if {[llength $points] == 0} {
        error "symbol file $path holds no symbols"
    }
    return $points
}
