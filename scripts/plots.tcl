#!/usr/bin/env tclsh
# Datasheet plots from the run folders of a signoff run (make plots).

source [file join [file dirname [file dirname [file normalize [info script]]]] meas figures.tcl]

namespace eval plots {
    variable styles {
        tt      {colour #000000 point 1}
        ss_hot  {colour #c0392b point 2}
        ss_cold {colour #2e6fbf point 6}
        ff_cold {colour #27955b point 4}
    }
}

# Rows of a whitespace table with exactly count numbers a line; lines that
# begin with # are comments. Fewer than least rows fail.
proc plots::read_table {path count least} {
    if {![file readable $path]} {
        error "missing input $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $number: $count columns expected, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: not a number: $field"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $least} {
        error "$path: [llength $rows] rows, at least $least expected"
    }
    return $rows
}

proc plots::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Envelope levels of one corner, with the phase taken against the highest
# VDD level's, as AM-PM is a range.
proc plots::levels {run corner work} {
    set rows [read_table [file join $run envelope $corner levels.txt] 7 2]
    set top [lindex [lsort -real -index 0 $rows] end]
    set reference [lindex $top 2]
    set out {}
    foreach row $rows {
        lassign $row vdd amplitude phase pout efficiency difference reading
        lappend out [list $vdd $amplitude [expr {$phase - $reference}] $pout $efficiency $difference $reading]
    }
    set path [file join $work levels_$corner.dat]
    write_data $path [lsort -real -index 0 $out]
    return $path
}

proc plots::loop_gain {run corner work} {
    set rows [read_table [file join $run loop $corner loop_gain.txt] 4 10]
    set out [lmap row $rows {
        lassign $row frequency gain - phase
        list $frequency $gain $phase
    }]
    set path [file join $work loop_$corner.dat]
    write_data $path $out
    return $path
}

# plot clause for one column pair, one line per corner
proc plots::curves {files using style} {
    variable styles
    set parts {}
    dict for {corner path} $files {
        if {![dict exists $styles $corner]} {
            error "no plot style for corner $corner"
        }
        set colour [dict get $styles $corner colour]
        set point [dict get $styles $corner point]
        lappend parts "'$path' using $using with $style lc rgb '$colour' pt $point ps 0.8 title '$corner' noenhanced"
    }
    return [join $parts ", "]
}

proc plots::gnuplot {work name script} {
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    exec gnuplot $path 2>@1
}

proc plots::terminal {out name width height} {
    return "set terminal pngcairo size $width,$height font 'Sans,9'\nset output '[file join $out $name.png]'"
}

proc plots::make {options} {
    set run [file normalize [dict get $options run]]
    set out [file normalize [dict get $options out]]
    set work [file normalize [dict get $options work]]
    if {![file isdirectory $run]} {
        error "no run folder $run"
    }
    file mkdir $out $work
    set corners [dict get $options corners]
    set evm [dict get $options evm]
    if {$evm eq ""} {
        set evm [file join $run model tt evm_symbols.txt]
    }

    # every input first, so that a missing one leaves no plot half made
    set levels {}
    set loops {}
    foreach corner $corners {
        dict set levels $corner [levels $run $corner $work]
        dict set loops $corner [loop_gain $run $corner $work]
    }
    set symbols [read_table $evm 2 1]
    set symbol_file [file join $work evm_symbols.dat]
    write_data $symbol_file $symbols

    # AM-PM and AM-AM
    gnuplot $work envelope "[terminal $out envelope 800 320]
set multiplot layout 1,2
set grid
set key bottom right
set xlabel 'VDD at the pin (V)'
set ylabel 'output phase against the 1.2 V level (deg)'
set title 'AM-PM'
plot [curves $levels 1:3 linespoints]
set key top left
set ylabel 'output amplitude (V)'
set title 'AM-AM'
plot [curves $levels 1:2 linespoints]
unset multiplot"

    # output power and drain efficiency
    gnuplot $work power "[terminal $out power 800 320]
set multiplot layout 1,2
set grid
set key bottom right
set xlabel 'VDD at the pin (V)'
set ylabel 'output power (dBm)'
set title 'Output power into 50 ohm'
plot [curves $levels 1:4 linespoints]
set ylabel 'drain efficiency (%)'
set title 'Drain efficiency'
plot [curves $levels 1:5 linespoints]
unset multiplot"

    # detector reading against the output amplitude, ideal line dashed
    gnuplot $work detector "[terminal $out detector 480 370]
set grid
set key top left
set xlabel 'output amplitude (V)'
set ylabel 'detector reading, (DET - DETREF) / gain (V)'
set title 'Test detector'
plot x with lines dt 2 lc rgb '#808080' title 'ideal', [curves $levels 2:7 linespoints]"

    # broken loop at VDD 1.2 V
    gnuplot $work loop "[terminal $out loop 800 320]
set multiplot layout 1,2
set grid
set logscale x
set format x '10^{%T}'
set xlabel 'frequency (Hz)'
set key top right
set ylabel 'loop gain (dB)'
set title 'Gate-control loop gain, VDD 1.2 V'
plot 0 with lines dt 2 lc rgb '#808080' notitle, [curves $loops 1:2 lines]
set key top right
set ylabel 'loop phase (deg)'
set title 'Gate-control loop phase, VDD 1.2 V'
plot -180 with lines dt 2 lc rgb '#808080' notitle, [curves $loops 1:3 lines]
unset multiplot"

    # constellation
    gnuplot $work evm "[terminal $out evm 400 400]
set size square
set grid
set xlabel 'I'
set ylabel 'Q'
set title 'Received symbols through the envelope model at tt, 64-QAM OFDM'
plot '$symbol_file' using 1:2 with points pt 7 ps 0.3 lc rgb '#2e6fbf' notitle"

    return [lmap name {envelope power detector loop evm} {file join $out $name.png}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run {
        set options [figures::options $argv [dict create \
            run build/signoff/priclasse/spec out doc work build/plots evm "" \
            corners {tt ss_hot ss_cold ff_cold}]]
        foreach path [plots::make $options] {
            puts "plots: [file size $path] bytes in $path"
        }
    }
}
