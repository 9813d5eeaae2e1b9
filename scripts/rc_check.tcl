#!/usr/bin/env tclsh
# Envelope bench with the drawn core extracted with wire resistance against
# capacitance only, at tt and ff_cold; the table goes into doc/layout.rst

namespace eval rc_check {
    variable corners {tt ff_cold}

    # row, unit, largest allowed difference between the two extractions
    variable rows {
        gate_ripple mV  10
        mid_peak    V   0.02
        pout        dBm 0.1
        ampm        deg 0.3
        drain_eff   %   {}
    }
    variable labels {
        gate_ripple "VG ripple"
        mid_peak    "MID peak"
        pout        "Pout"
        ampm        "AM-PM"
        drain_eff   "drain efficiency"
    }
}

# The same configuration with wire resistance on both drawn cells
proc rc_check::rc_config {text} {
    set out {}
    set marked {}
    set in_cell 0
    set in_bench 0
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\[} $line]} {
            set in_cell [regexp {^\s*\[\[cell\]\]\s*$} $line]
            set in_bench [regexp {^\s*\[\[bench\]\]\s*$} $line]
        }
        if {$in_cell && [regexp {^\s*parasitics\s*=} $line]} {
            error "a \[\[cell\]\] already sets parasitics: $line"
        }
        lappend out $line

        # An envelope level takes about 3.5 minutes with wire resistance, so
        # the nine levels pass signoff's default 30-minute limit at ff_cold.
        if {$in_bench && [regexp {^\s*name\s*=\s*"envelope"\s*$} $line]} {
            lappend out "minutes = 90"
        }
        if {$in_cell && [regexp {^\s*name\s*=\s*"(switch_pair|gate_control_core)"\s*$} $line -> cell]} {
            lappend out "parasitics = \"rc\""
            lappend marked $cell
        }
    }
    foreach cell {switch_pair gate_control_core} {
        if {$cell ni $marked} {
            error "no \[\[cell\]\] entry for $cell"
        }
    }
    return [join $out "\n"]
}

# Row values of one corner from a signoff values.csv
proc rc_check::read_values {path corner} {
    variable rows
    if {![file readable $path]} {
        error "no values file: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unexpected header in $path: [lindex $lines 0]"
    }
    set names [lmap {row unit tolerance} $rows {set row}]
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        if {$where ne $corner || $row ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$row at $corner is not a number in $path: $value"
        }
        dict set values $row $value
    }
    foreach {row unit tolerance} $rows {
        if {![dict exists $values $row]} {
            error "no $row at $corner in $path"
        }
    }
    return $values
}

# Difference rc minus c of each row, and whether it is within its tolerance
proc rc_check::compare {capacitive resistive} {
    variable rows
    set result {}
    foreach {row unit tolerance} $rows {
        set difference [expr {[dict get $resistive $row] - [dict get $capacitive $row]}]
        if {$tolerance eq ""} {
            set within ""
        } else {
            set within [expr {abs($difference) <= $tolerance}]
        }
        dict set result $row [list $difference $within]
    }
    return $result
}

# reStructuredText table; results is a dict corner -> {c values rc values}
proc rc_check::table {results} {
    variable rows
    variable labels
    variable corners
    set header [list Figure Unit]
    foreach corner $corners {
        lappend header "$corner C" "$corner RC" "$corner diff"
    }
    lappend header Tolerance
    set body {}
    foreach {row unit tolerance} $rows {
        set line [list [dict get $labels $row] $unit]
        foreach corner $corners {
            lassign [dict get $results $corner] capacitive resistive
            lassign [dict get [compare $capacitive $resistive] $row] difference within
            lappend line [format %.4g [dict get $capacitive $row]] [format %.4g [dict get $resistive $row]]
            set text [format %+.3g $difference]
            if {$within eq "0"} {
                append text " (over)"
            }
            lappend line $text
        }
        lappend line [expr {$tolerance eq "" ? "none" : $tolerance}]
        lappend body $line
    }

    set widths {}
    foreach column [lsort -integer [lsearch -all $header *]] {
        set width [string length [lindex $header $column]]
        foreach line $body {
            set width [expr {max($width, [string length [lindex $line $column]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule [format_line $header $widths] $rule]
    foreach line $body {
        lappend lines [format_line $line $widths]
    }
    lappend lines $rule
    return [join $lines "\n"]
}

proc rc_check::format_line {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format "%-*s" $width $cell]
    }
    return [string trimright [join $parts " "]]
}

# Replaces the text between the two marker comments
proc rc_check::replace_block {document block} {
    set begin ".. rc-check: begin, generated by scripts/rc_check.tcl (make rc-check)"
    set end ".. rc-check: end"
    set first [string first $begin $document]
    set last [string first $end $document]
    if {$first < 0 || $last < $first} {
        error "the document has no rc-check markers"
    }
    set head [string range $document 0 [expr {$first + [string length $begin] - 1}]]
    return "$head\n\n$block\n\n[string range $document $last end]"
}

# Runs every command at once and waits for all; any failure fails
proc rc_check::run_all {commands} {
    variable pending
    variable failures
    set pending 0
    set failures {}
    foreach {name command log} $commands {
        set channel [open [list |sh -c "$command >$log 2>&1"] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list rc_check::finished $channel $name]
        incr pending
    }
    while {$pending > 0} {
        vwait rc_check::pending
    }
    if {[llength $failures]} {
        error "runs failed: [join $failures {, }]"
    }
}

proc rc_check::finished {channel name} {
    variable pending
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name ($message)"
    }
    incr pending -1
}

proc rc_check::main {arguments} {
    variable corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root meas figures.tcl]
    set options [figures::options $arguments {config signoff/priclasse.toml reuse 0 doc doc/layout.rst}]
    set config [dict get $options config]

    file mkdir build/rc
    set channel [open $config]
    set text [read $channel]
    close $channel
    set rc_config build/rc/priclasse_rc.toml
    set channel [open $rc_config w]
    puts -nonewline $channel [rc_config $text]
    close $channel

    # --reuse 1 keeps every run of build/rc that has all its rows and
    # reruns the others
    set commands {}
    foreach corner $corners {
        foreach {kind path} [list c $config rc $rc_config] {
            set out build/rc/${kind}_$corner
            if {![dict get $options reuse] || [catch {read_values $out/spec/values.csv $corner}]} {
                file delete -force $out
                lappend commands ${kind}_$corner \
                    "signoff sim $path envelope --corner $corner --samples 0 --out $out" $out.log
            }
        }
    }
    if {[llength $commands]} {
        run_all $commands
    }

    set results {}
    set dates {}
    foreach corner $corners {
        set pair {}
        foreach kind {c rc} {
            set path build/rc/${kind}_$corner/spec/values.csv
            lappend pair [read_values $path $corner]
            lappend dates [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
        }
        dict set results $corner $pair
    }
    set commit [exec git rev-parse --short HEAD]
    set dirty [expr {[exec git status --porcelain -- cells layout benches] ne "" ? " with uncommitted changes to the core" : ""}]
    set block "The envelope bench at tt and ff_cold, run by ``make rc-check`` on\n"
    append block "[lindex [lsort $dates] end] (commit $commit$dirty, no mismatch samples), with both\n"
    append block "drawn cells extracted with capacitance only (C) and with wire\n"
    append block "resistance (RC). The other blocks are schematics.\n\n"
    append block [table $results]
    set channel [open [dict get $options doc]]
    set document [read $channel]
    close $channel
    set channel [open [dict get $options doc] w]
    puts -nonewline $channel [replace_block $document $block]
    close $channel
    puts $block
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rc_check::main $argv} message]} {
        puts stderr "rc-check failed: $message"
        exit 1
    }
}
