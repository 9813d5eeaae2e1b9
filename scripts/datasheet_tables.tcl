#!/usr/bin/env tclsh
# Datasheet tables from the run folders of a whole signoff run (make datasheet-tables)

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] meas figures.tcl]
source [file join $here tables.tcl]
source [file join $here plots.tcl]

namespace eval datasheet {
    variable corners {tt ss_hot ss_cold ff_cold}

    # parameter, then the rows of the configuration that it gathers
    variable parameters {
        "AM-PM, VDD 0.4 to 1.2 V"                    {ampm ampm_mismatch}
        "AM-PM, VDD swept at 20 V/us"                {function}
        "AM-AM, deviation from the best-fit line"    {amam amam_mismatch}
        "Output power at VDD 1.2 V"                  {pout}
        "Drain efficiency at VDD 1.2 V"              {drain_eff}
        "VAUX current, RF on, VDD 1.2 V"             {iaux}
        "VDD current, no drive, VDD 1.2 V"           {idle_supply_current}
        "Gate-control phase margin, worst VDD"       {loop_pm}
        "Tracking bandwidth VDD to VG, worst VDD"    {loop_bw}
        "VG DC error against VDD + VREP"             {gate_tracking_error}
        "Start-up time from VAUX"                    {startup}
        "Cascode gate ripple at the carrier"         {gate_ripple}
        "DRAIN peak"                                 {drain_peak}
        "MID peak"                                   {mid_peak}
        "Detector reading error"                     {det_error det_error_mismatch}
        "Detector smallest step between VDD levels"  {det_monotonic}
        "Test path DC error into the tester"         {testpath_dc_error}
        "Model AM-PM against the transistors"        {model_agreement}
        "EVM, 64-QAM OFDM envelope"                  {evm_stretch}
    }

    variable channels {0 DET 00 1 DETREF 01 2 VG 10 3 VREP 11}
}

# name, figure, limit and unit of every [[spec]] block in the configuration files
proc datasheet::specs {paths} {
    set specs {}
    foreach path $paths {
        foreach block [lrange [split [string map [list {[[spec]]} \x01] [read_file $path]] \x01] 1 end] {
            set lines {}
            foreach line [split $block "\n"] {
                if {[string index $line 0] eq "\["} {
                    break
                }
                lappend lines $line
            }
            set block [join $lines "\n"]
            if {![regexp -line {^name = "([^"]+)"} $block -> name] ||
                    ![regexp -line {^figure = "([^"]+)"} $block -> figure]} {
                error "$path: a \[\[spec\]\] block without name or figure"
            }
            set limits {}
            if {[regexp -line {^min = (\S+)} $block -> low]} {
                lappend limits "at least $low"
            }
            if {[regexp -line {^max = (\S+)} $block -> high]} {
                lappend limits "at most $high"
            }
            set unit ""
            regexp -line {^unit = "([^"]*)"} $block -> unit
            dict set specs $name [dict create figure $figure limit [join $limits ", "] unit $unit \
                stretch [regexp -line {^stretch = true} $block]]
        }
    }
    return $specs
}

# values.csv: row, where, value, unit, netlist
proc datasheet::values {path} {
    set lines [split [string trim [read_file $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path is not a signoff values table"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unreadable line: $line"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "$path: $row at $where is not a number: $value"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc datasheet::number {value} {
    return [format %.4g $value]
}

proc datasheet::list_table {widths header rows} {
    set out [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            set line [expr {$first ? "   * - $cell" : "     - $cell"}]
            lappend out [string trimright $line]
            set first 0
        }
    }
    return $out
}

proc datasheet::electrical {values specs name} {
    variable parameters
    set rows {}
    dict for {parameter names} $parameters {
        set found {}
        foreach row $names {
            if {![dict exists $specs $row]} {
                error "no \[\[spec\]\] row named $row"
            }
            if {[dict exists $values $row]} {
                lappend found {*}[dict get $values $row]
            }
        }
        set spec [dict get $specs [lindex $names 0]]
        set limit [dict get $spec limit]
        if {[dict get $spec stretch]} {
            append limit " (stretch)"
        }
        set source [netlist_of [lindex [split [dict get $spec figure] .] 0]]
        if {[llength $found] == 0} {
            lappend rows [list $parameter "" "not yet measured" "" $limit [dict get $spec unit] $source]
            continue
        }
        set numbers [lsort -real [lmap entry $found {lindex $entry 1}]]
        set typical ""
        foreach entry $found {
            if {[lindex $entry 0] eq "tt"} {
                set typical [number [lindex $entry 1]]
            }
        }
        # a row measured once (at typical) has no spread to give
        if {[llength $found] == 1} {
            lappend rows [list $parameter "" $typical "" $limit [dict get $spec unit] $source]
        } else {
            lappend rows [list $parameter [number [lindex $numbers 0]] $typical [number [lindex $numbers end]] \
                $limit [dict get $spec unit] $source]
        }
    }
    return [concat [list "Figures from the $name, on the netlist that each row's Source names." ""] \
        [list_table "30 9 9 9 14 10 19" {Parameter Min Typ Max Limit Unit Source} $rows]]
}

# tester readings with RF off, from the testpath bench's log
proc datasheet::tester_static {run name} {
    variable corners
    variable channels
    set readings {}
    foreach corner $corners {
        set path [file join $run testpath $corner run.log]
        if {![file readable $path]} {
            error "missing input $path"
        }
        set text [read_file $path]
        foreach level {0.4 1.2} {
            foreach {channel - -} $channels {
                set pattern "^VDD $level V, precharge 0, channel $channel: reads (\\S+) V of"
                if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
                    error "$path: no reading for channel $channel at VDD $level V"
                }
                dict set readings $corner $level $channel $value
            }
        }
    }
    set rows {}
    foreach level {0.4 1.2} {
        foreach {channel signal select} $channels {
            set row [list $signal $select $level]
            foreach corner $corners {
                lappend row [format %.3f [dict get $readings $corner $level $channel]]
            }
            lappend rows $row
        }
    }
    return [concat [list "VTEST in volts with RF off, TEN high, 10 Mohm and 50 pF at the pin, from the testpath bench of the $name (extracted core, other blocks schematic)." ""] \
        [list_table "12 10 10 12 12 12 12" [concat {Channel TSEL[1:0] {VDD (V)}} $corners] $rows]]
}

# DET minus DETREF with RF on at each VDD step, from the envelope levels
proc datasheet::tester_detector {run name} {
    variable corners
    set columns {}
    foreach corner $corners {
        set rows [lsort -real -index 0 [plots::read_table [file join $run envelope $corner levels.txt] 7 2]]
        dict set columns $corner $rows
    }
    # the bench steps VDD from 0.4 to 1.2 V in 0.1 V behind 0.5 ohm
    set count 9
    foreach corner $corners {
        if {[llength [dict get $columns $corner]] != $count} {
            error "$corner has [llength [dict get $columns $corner]] envelope levels, not $count"
        }
    }
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set step [format %.1f [expr {0.4 + 0.1 * $index}]]
        set row [list $step [format %.3f [lindex [dict get $columns tt] $index 0]]]
        foreach corner $corners {
            lappend row [format %.0f [expr {1e3 * [lindex [dict get $columns $corner] $index 5]}]]
        }
        lappend rows $row
    }
    return [concat [list "DET minus DETREF in millivolts with the nominal drive on, from the envelope bench of the $name (extracted core, other blocks schematic)." ""] \
        [list_table "12 14 12 12 12 12" [concat {{VDD step (V)} {VDD pin, tt (V)}} $corners] $rows]]
}

proc datasheet::replace {text key lines} {
    set begin ".. datasheet: $key begin, generated by scripts/datasheet_tables.tcl"
    set end ".. datasheet: $key end"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "the document lacks the $key markers"
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n\n[join $lines \n]\n\n[string range $text $last end]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figures::run {
        set options [figures::options $argv [dict create run build/signoff/priclasse/spec name "" \
            doc doc/datasheet.rst config {signoff/priclasse.toml signoff/priclasse.limits.toml}]]
        if {[dict get $options name] eq ""} {
            error "--name must name the run that made the figures"
        }
        set run [dict get $options run]
        set name [dict get $options name]
        set specs [datasheet::specs [dict get $options config]]
        set values [datasheet::values [file join $run values.csv]]
        set text [read_file [dict get $options doc]]
        set text [datasheet::replace $text electrical [datasheet::electrical $values $specs $name]]
        set text [datasheet::replace $text tester-static [datasheet::tester_static $run $name]]
        set text [datasheet::replace $text tester-detector [datasheet::tester_detector $run $name]]
        set channel [open [dict get $options doc] w]
        puts -nonewline $channel $text
        close $channel
        puts "datasheet tables: written to [dict get $options doc]"
    }
}
