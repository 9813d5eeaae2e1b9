# signoff's results table (spec/table.md) and what each bench simulates, for the README, crossings and datasheet scripts

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The rows of signoff's table.md: a header, a rule, then one line per row.
proc table_rows {text} {
    set lines [lmap line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    if {[llength $lines] < 3 || ![string match "| Row | Limit | Worst |*" [lindex $lines 0]]} {
        error "not a signoff results table"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "unreadable table line: $line"
        }
        lappend rows $cells
    }
    return $rows
}

# What each bench simulates: the coil bench has no core, the loop bench only
# the core, and the rest the whole top level with the core extracted. Every
# bench of signoff/priclasse.toml extracts the drawn cells with capacitance
# only; wire resistance is extracted in the cells' own configurations.
proc netlist_of {bench} {
    switch -- $bench {
        coil {return "schematic"}
        loop {return "extracted core, capacitance only"}
        model {return "model"}
        logic - flow {return "logic"}
        default {return "extracted core, other blocks schematic"}
    }
}

# The benches with no figure line ("BENCH CORNER: name=value, ...") in a
# signoff sim log.
proc silent_benches {log benches corner} {
    set silent {}
    foreach bench $benches {
        if {![regexp -line "^$bench $corner: \\S+=" $log]} {
            lappend silent $bench
        }
    }
    return $silent
}
