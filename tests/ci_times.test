# CI timing table: analysis times, tool names, wall times and the longest run

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root scripts ci_times.tcl]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test analysis-sum {every report in a log is added} -body {
    ci_times::analysis_seconds "a = 1\nTotal analysis time (seconds) = 3.5\nx\nTotal analysis time (seconds) = 1.25\n"
} -result 4.75

test analysis-none {a log without a report gives -1, not 0} -body {
    ci_times::analysis_seconds "Total elapsed time (seconds) = 9\nlck_q = 10\n"
} -result -1

test analysis-garbled {an unreadable report fails} -body {
    ci_times::analysis_seconds "Total analysis time (seconds) = soon\n"
} -returnCodes error -match glob -result {unreadable analysis time*}

test tool-stdbuf {stdbuf and its option are passed over} -body {
    ci_times::tool "cd /x/y && stdbuf -oL ngspice -b /x/y/run.sp"
} -result ngspice

test tool-command {a command bench names its own tool} -body {
    ci_times::tool "cd /x && /usr/bin/tclsh model/fit.tcl"
} -result tclsh

test tool-garbled {a command line without the cd fails} -body {
    ci_times::tool "ngspice -b run.sp"
} -returnCodes error -match glob -result {unreadable command line*}

test groups-longest-both-orders {the longest run is found whichever comes first} -body {
    set short {p/spec/envelope/tt/run.log ngspice 120 118.0}
    set long {p/spec/envelope/ff_cold/run.log ngspice 300 290.0}
    list [ci_times::groups [list $short $long]] [ci_times::groups [list $long $short]]
} -result {{{p/spec/envelope 2 420 408.0 p/spec/envelope/ff_cold/run.log 300}} {{p/spec/envelope 2 420 408.0 p/spec/envelope/ff_cold/run.log 300}}}

test runs-folder {wall from the log's creation to its last change, CPU from its report} -setup {
    set folder [makeDirectory times]
    write_text [file join $folder p spec coil tt run.log] "Total analysis time (seconds) = 2.5\n"
    write_text [file join $folder p spec coil tt run.log.cmd] "cd /p && stdbuf -oL ngspice -b run.sp\n"
    set born [lindex [exec stat -c %W [file join $folder p spec coil tt run.log]] 0]
    file mtime [file join $folder p spec coil tt run.log] [expr {$born + 37}]
} -body {
    ci_times::runs $folder
} -cleanup {
    removeDirectory times
} -result {{p/spec/coil/tt/run.log ngspice 37 2.5 0}}

test runs-command-bench {a command bench takes the analysis times of its own decks' logs} -setup {
    set folder [makeDirectory times]
    write_text [file join $folder p spec model tt run.log] "fit done\n"
    write_text [file join $folder p spec model tt run.log.cmd] "cd /p && tclsh model/fit.tcl\n"
    write_text [file join $folder p spec model tt rf.log] "Total analysis time (seconds) = 4\n"
    write_text [file join $folder p spec model tt loop.log] "Total analysis time (seconds) = 6\n"
} -body {
    lindex [ci_times::runs $folder] 0 3
} -cleanup {
    removeDirectory times
} -result 10.0

test runs-start-order {start times count from the first run, whichever folder it is in} -setup {
    set folder [makeDirectory times]
    foreach corner {tt ff_cold} {
        write_text [file join $folder p spec coil $corner run.log] "Total analysis time (seconds) = 1\n"
        write_text [file join $folder p spec coil $corner run.log.cmd] "cd /p && ngspice -b run.sp\n"
    }
    set born [lindex [exec stat -c %W [file join $folder p spec coil tt run.log]] 0]
    set late [lindex [exec stat -c %W [file join $folder p spec coil ff_cold run.log]] 0]
} -body {
    # both logs are made within a second, so the starts are 0 and the difference
    set starts [lmap row [ci_times::runs $folder] {lindex $row 4}]
    list [lsort -integer $starts] [expr {abs($late - $born)}]
} -cleanup {
    removeDirectory times
} -match glob -result {{0 [01]} [01]}

test runs-missing-log {a .cmd without its log fails} -setup {
    set folder [makeDirectory times]
    write_text [file join $folder p spec coil tt run.log.cmd] "cd /p && ngspice -b run.sp\n"
} -body {
    ci_times::runs $folder
} -cleanup {
    removeDirectory times
} -returnCodes error -match glob -result {no log beside*}

test runs-empty {a folder without any tool run fails} -setup {
    set folder [makeDirectory times]
} -body {
    ci_times::runs $folder
} -cleanup {
    removeDirectory times
} -returnCodes error -match glob -result {no tool run under*}

set ::log_table "ci: start\n| Run | Tool | Start (s) | Wall (s) | CPU (s) |\n|---|---|---|---|---|\n| p/spec/envelope/tt/run.log | ngspice | 0 | 300 | 290 |\n| p/spec/logic/tt/run.log | tclsh | 5 | 20 | not reported |\n| all 2 runs | | | 320 | 290 |\n\n| Bench | Runs |\n"

test log-read {the run table comes back from a CI log} -body {
    ci_times::from_log $::log_table
} -result {p/spec/envelope/tt/run.log {300 290} p/spec/logic/tt/run.log {20 -1}}

test log-garbled {a run table line that is no number fails} -body {
    ci_times::from_log [string map {"| 300 |" "| soon |"} $::log_table]
} -returnCodes error -match glob -result {unreadable run table line*}

test log-cut {a table without its total line fails} -body {
    ci_times::from_log [string range $::log_table 0 [string first "| all" $::log_table]-1]
} -returnCodes error -match glob -result {*without its total line*}

test log-missing {a log without the table fails} -body {
    ci_times::from_log "ci: wall time 10 s\n"
} -returnCodes error -match glob -result {*no whole run table*}

test compare-sides {before and after stay in their own columns, with totals, and a run of one side only} -body {
    set lines [lrange [split [ci_times::compare {a {300 290} b {20 -1}} {a {100 95.4} c {7 6}}] "\n"] 3 6]
    set words [lmap line $lines {regexp -all -inline {\S+} $line}]
    # the lone 'after' run sits under the after column of run a
    list $words [expr {[string first 7 [lindex $lines 2]] == [string first 100 [lindex $lines 0]]}]
} -result {{{a 300 290 100 95} {b 20 n/r} {c 7 6} {all runs 320 290 107 101}} 1}

cleanupTests
