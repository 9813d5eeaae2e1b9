#!/usr/bin/env tclsh
# Wall and CPU seconds of every tool run that signoff left under a folder

namespace eval ci_times {}

# CPU seconds that ngspice reports for its analyses ('rusage time' at the end
# of each deck), summed over every report in the text; -1 where there is none
proc ci_times::analysis_seconds {text} {
    set total 0.0
    set found 0
    foreach line [split $text "\n"] {
        if {![string match "Total analysis time*" $line]} {
            continue
        }
        if {![regexp {^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$} $line -> seconds]
            || ![string is double -strict $seconds] || $seconds < 0} {
            error "unreadable analysis time: $line"
        }
        set total [expr {$total + $seconds}]
        incr found
    }
    expr {$found ? $total : -1}
}

# The tool that a .cmd file names, past the cd and stdbuf
proc ci_times::tool {command} {
    if {![regexp {&&\s*(.*)$} [string trim $command] -> argv]} {
        error "unreadable command line: $command"
    }
    set words [regexp -all -inline {\S+} $argv]
    if {[lindex $words 0] eq "stdbuf"} {
        set words [lrange $words 2 end]
    }
    if {![llength $words]} {
        error "command line names no tool: $command"
    }
    file tail [lindex $words 0]
}

# Creation and last change of a file, in seconds. A tool's log is opened once
# the tool has a core, so its creation marks the start of the run itself.
proc ci_times::birth_and_change {path} {
    set fields [exec stat -c {%W %Y} $path]
    lassign $fields birth change
    if {![string is integer -strict $birth] || $birth <= 0} {
        error "the file system gives no creation time for $path"
    }
    list $birth $change
}

proc ci_times::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# One row a tool run: {run tool wall cpu start}. run is the log's folder below
# root, and start the log's creation in seconds from the first run's.
# An ngspice run's cpu is its own analysis time. A command bench's decks write
# logs of their own in its folder, with no .cmd beside them, and their analysis
# times go to the folder's first run of another tool. -1 where none is reported.
proc ci_times::runs {root} {
    set found {}
    set pending [list $root]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        lappend pending {*}[lsort [glob -nocomplain -type d -directory $folder *]]
        set commands [lsort [glob -nocomplain -type f -directory $folder *.cmd]]
        set orphan -1
        foreach other [lsort [glob -nocomplain -type f -directory $folder *.log]] {
            if {"$other.cmd" ni $commands} {
                set seconds [analysis_seconds [read_file $other]]
                if {$seconds >= 0} {
                    set orphan [expr {max($orphan, 0) + $seconds}]
                }
            }
        }
        foreach command $commands {
            set log [file rootname $command]
            if {![file exists $log]} {
                error "no log beside $command"
            }
            lassign [birth_and_change $log] birth change
            set tool [tool [read_file $command]]
            set cpu [analysis_seconds [read_file $log]]
            if {$tool ne "ngspice" && $orphan >= 0} {
                set cpu [expr {max($cpu, 0) + $orphan}]
                set orphan -1
            }
            set name [string range $folder [string length $root] end]
            set name [string trimleft "$name/[file tail $log]" /]
            lappend found [list $name $tool [expr {$change - $birth}] $cpu $birth]
        }
    }
    if {![llength $found]} {
        error "no tool run under $root"
    }
    set first [tcl::mathfunc::min {*}[lmap row $found {lindex $row 4}]]
    lmap row $found {lreplace $row 4 4 [expr {[lindex $row 4] - $first}]}
}

# Total and longest run of each group, where a group is the run's name up to
# its corner folder (config/spec/bench); {group count wall cpu longest_run longest_wall}
proc ci_times::groups {rows} {
    set order {}
    foreach row $rows {
        lassign $row name tool wall cpu
        set parts [file split $name]
        set group [file join {*}[lrange $parts 0 [expr {min(2, [llength $parts] - 2)}]]]
        if {![dict exists $order $group]} {
            dict set order $group [list 0 0 0 "" -1]
        }
        lassign [dict get $order $group] count walls cpus longest longest_wall
        incr count
        set walls [expr {$walls + $wall}]
        if {$cpu >= 0} {
            set cpus [expr {$cpus + $cpu}]
        }
        if {$wall > $longest_wall} {
            set longest $name
            set longest_wall $wall
        }
        dict set order $group [list $count $walls $cpus $longest $longest_wall]
    }
    set out {}
    dict for {group values} $order {
        lappend out [list $group {*}$values]
    }
    return $out
}

proc ci_times::table {rows} {
    set lines [list "| Run | Tool | Start (s) | Wall (s) | CPU (s) |" "|---|---|---|---|---|"]
    foreach row [lsort -integer -index 4 $rows] {
        lassign $row name tool wall cpu start
        lappend lines "| $name | $tool | $start | $wall | [expr {$cpu < 0 ? "not reported" : [format %.0f $cpu]}] |"
    }
    set wall 0
    set cpu 0.0
    foreach row $rows {
        set wall [expr {$wall + [lindex $row 2]}]
        if {[lindex $row 3] >= 0} {
            set cpu [expr {$cpu + [lindex $row 3]}]
        }
    }
    lappend lines "| all [llength $rows] runs | | | $wall | [format %.0f $cpu] |"
    lappend lines "" "| Bench | Runs | Wall (s) | CPU (s) | Longest run | Its wall (s) |" "|---|---|---|---|---|---|"
    foreach group [groups $rows] {
        lassign $group name count walls cpus longest longest_wall
        lappend lines "| $name | $count | $walls | [format %.0f $cpus] | $longest | $longest_wall |"
    }
    join $lines "\n"
}

# The run table that .ci/run prints, read back from a CI log: {run {wall cpu}}
proc ci_times::from_log {text} {
    set rows {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[string match "| Run | Tool | Start (s) | Wall (s) | CPU (s) |" $line]} {
            if {$inside || [dict size $rows]} {
                error "the CI log holds the run table twice"
            }
            set inside 1
            continue
        }
        if {!$inside || [string match "|---*" $line]} {
            continue
        }
        if {[string match "| all *" $line]} {
            set inside 0
            continue
        }
        if {[string trim $line] eq ""} {
            error "the run table ends without its total line"
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        lassign $cells name tool start wall cpu
        if {[llength $cells] != 5 || ![string is integer -strict $wall]
            || !([string is double -strict $cpu] || $cpu eq "not reported")} {
            error "unreadable run table line: $line"
        }
        dict set rows $name [list $wall [expr {$cpu eq "not reported" ? -1 : $cpu}]]
    }
    if {$inside || ![dict size $rows]} {
        error "the CI log holds no whole run table"
    }
    return $rows
}

# reStructuredText table of the runs of two CI logs, before and after
proc ci_times::compare {before after} {
    set names [dict keys $before]
    foreach name [dict keys $after] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    set show {{value} {expr {$value eq "" ? "" : $value < 0 ? "n/r" : [format %.0f $value]}}}
    set lines {}
    set totals {0 0 0 0}
    foreach name $names {
        set cells [list $name]
        foreach side [list $before $after] index {0 2} {
            if {[dict exists $side $name]} {
                lassign [dict get $side $name] wall cpu
                lset totals $index [expr {[lindex $totals $index] + $wall}]
                if {$cpu >= 0} {
                    lset totals [expr {$index + 1}] [expr {[lindex $totals [expr {$index + 1}]] + $cpu}]
                }
                lappend cells [apply $show $wall] [apply $show $cpu]
            } else {
                lappend cells "" ""
            }
        }
        lappend lines $cells
    }
    lappend lines [list "all runs" {*}[lmap total $totals {format %.0f $total}]]
    set header {Run {Wall before} {CPU before} {Wall after} {CPU after}}
    set widths [lmap cell $header {string length $cell}]
    foreach cells $lines {
        set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set out [list $rule [format_cells $header $widths] $rule]
    foreach cells $lines {
        lappend out [format_cells $cells $widths]
    }
    lappend out $rule
    join $out "\n"
}

proc ci_times::format_cells {cells widths} {
    string trimright [join [lmap cell $cells width $widths {format "%-${width}s" $cell}] " "]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] == 3 && [lindex $argv 0] eq "--compare"} {
        puts [ci_times::compare [ci_times::from_log [ci_times::read_file [lindex $argv 1]]] \
                  [ci_times::from_log [ci_times::read_file [lindex $argv 2]]]]
    } elseif {[llength $argv] == 1} {
        puts [ci_times::table [ci_times::runs [file normalize [lindex $argv 0]]]]
    } else {
        puts stderr "usage: tclsh scripts/ci_times.tcl SIGNOFF_FOLDER | --compare BEFORE_LOG AFTER_LOG"
        exit 2
    }
}
