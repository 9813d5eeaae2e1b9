# datasheet plot script: its readers and a whole run on synthetic folders

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root scripts plots.tcl]

proc write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# A run folder as signoff leaves it: levels.txt per envelope corner, the
# broken loop's gain per loop corner (a 1 MHz pole, 60 dB), and the model's symbols.
proc synthetic_run {name corners {with_symbols 1}} {
    set run [scratch $name]
    foreach corner $corners {
        write_lines [file join $run envelope $corner levels.txt] {
            "# envelope levels: vdd_v amplitude_v phase_deg pout_dbm drain_eff_pct det_diff_v det_reading_v"
            "0.4 0.8 30.0 8.06 16.0 0.4 0.8"
            "0.8 1.6 33.0 14.08 32.0 0.8 1.6"
            "1.2 2.4 34.0 17.60 48.0 1.2 2.4"
        }
        set lines {}
        for {set k 0} {$k <= 40} {incr k} {
            set frequency [expr {1e4 * 10 ** ($k / 8.0)}]
            set ratio [expr {$frequency / 1e6}]
            set gain [expr {60.0 - 10.0 * log10(1.0 + $ratio * $ratio)}]
            set phase [expr {-atan($ratio) * 180.0 / $::pi}]
            lappend lines "$frequency $gain $frequency $phase"
        }
        write_lines [file join $run loop $corner loop_gain.txt] $lines
    }
    if {$with_symbols} {
        file mkdir [file join $run model tt]
        file copy [file join $::root tests cases evm_symbols.txt] [file join $run model tt evm_symbols.txt]
    }
    return $run
}

test plots-table-known {the symbol file reads as 128 rows of I and Q} -body {
    set rows [plots::read_table [file join $::root tests cases evm_symbols.txt] 2 1]
    list [llength $rows] [lindex $rows 0] [lindex $rows 64]
} -result {128 {-1.0501 -1.0501} {-1.1101 -1.0501}}

test plots-table-garbled {a word in a number column fails and names the line} -body {
    set directory [scratch plots_garbled]
    write_lines [file join $directory levels.txt] {"# header" "0.4 0.8 30 8 16 0.4 0.8" "0.8 1.6 oops 14 32 0.8 1.6"}
    plots::read_table [file join $directory levels.txt] 7 2
} -returnCodes error -match glob -result {*line 3: not a number: oops}

test plots-table-short-row {a row with a column missing fails} -body {
    set directory [scratch plots_short]
    write_lines [file join $directory loop_gain.txt] {"1e4 60 1e4"}
    plots::read_table [file join $directory loop_gain.txt] 4 1
} -returnCodes error -match glob -result {*4 columns expected, found 3}

test plots-table-empty {a table with no rows fails} -body {
    set directory [scratch plots_empty]
    write_lines [file join $directory evm_symbols.txt] {"# I Q"}
    plots::read_table [file join $directory evm_symbols.txt] 2 1
} -returnCodes error -match glob -result {*0 rows, at least 1 expected}

# AM-PM is plotted against the highest level's phase, whichever row holds it.
test plots-levels-both-orders {the phase is taken against the highest VDD level in either order} -body {
    set results {}
    foreach order {forward reverse} {
        set run [scratch plots_levels_$order]
        set rows {"0.4 0.8 30.0 8 16 0.4 0.8" "0.8 1.6 33.0 14 32 0.8 1.6" "1.2 2.4 34.0 17.6 48 1.2 2.4"}
        if {$order eq "reverse"} {
            set rows [lreverse $rows]
        }
        write_lines [file join $run envelope tt levels.txt] $rows
        set channel [open [plots::levels $run tt $run]]
        set lines [split [string trim [read $channel]] "\n"]
        close $channel
        lappend results [lmap line $lines {format %.1f [lindex $line 2]}]
    }
    set results
} -result {{-4.0 -1.0 0.0} {-4.0 -1.0 0.0}}

test plots-whole-run {every plot is made from a synthetic run} -body {
    set run [synthetic_run plots_run {tt ss_hot ss_cold ff_cold}]
    set out [file join $run doc]
    set code [catch {exec [info nameofexecutable] [file join $::root scripts plots.tcl] \
        --run $run --out $out --work [file join $run work] 2>@1} output]
    list $code [lmap name {envelope power detector loop evm} {
        expr {[file exists [file join $out $name.png]] && [file size [file join $out $name.png]] > 1000}
    }]
} -result {0 {1 1 1 1 1}}

test plots-missing-symbols {a run without the model's symbol file fails and makes no plot} -body {
    set run [synthetic_run plots_no_symbols {tt ss_hot ss_cold ff_cold} 0]
    set out [file join $run doc]
    set code [catch {exec [info nameofexecutable] [file join $::root scripts plots.tcl] \
        --run $run --out $out --work [file join $run work] 2>@1} output]
    list $code [string match "*missing input*model/tt/evm_symbols.txt*" $output] [glob -nocomplain -directory $out *.png]
} -result {1 1 {}}

test plots-missing-corner {a corner without its loop run fails} -body {
    set run [synthetic_run plots_no_corner {tt ss_hot ss_cold}]
    file mkdir [file join $run envelope ff_cold]
    file copy [file join $run envelope tt levels.txt] [file join $run envelope ff_cold levels.txt]
    set code [catch {exec [info nameofexecutable] [file join $::root scripts plots.tcl] \
        --run $run --out [file join $run doc] --work [file join $run work] 2>@1} output]
    list $code [string match "*missing input*loop/ff_cold/loop_gain.txt*" $output]
} -result {1 1}

file delete -force $::scratch_root
cleanupTests
