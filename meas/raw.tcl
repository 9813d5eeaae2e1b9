# ngspice binary raw file reader

namespace eval raw {
    namespace export read vector
}

# Returns a dict: plotname, flags, names (in file order), points, and
# vectors (name -> list of doubles). Only real plots are read, since every
# bench writes transient or operating-point data.
proc raw::read {path} {
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        if {[string first "Values:\n" $data] >= 0} {
            error "raw file $path is ASCII, the readers expect binary"
        }
        error "raw file $path has no Binary: section"
    }
    set header [string range $data 0 [expr {$marker - 1}]]
    set body [string range $data [expr {$marker + 8}] end]

    set plotname ""
    set flags ""
    set count -1
    set points -1
    set names {}
    set inVariables 0
    foreach line [split $header "\n"] {
        if {$inVariables} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] >= 3 && [string is integer -strict [lindex $fields 0]]} {
                if {[lindex $fields 0] != [llength $names]} {
                    error "raw file $path: variable index [lindex $fields 0] out of order"
                }
                lappend names [string tolower [lindex $fields 1]]
                continue
            }
            set inVariables 0
        }
        switch -regexp -matchvar match -- $line {
            {^Plotname:\s*(.*)$} { set plotname [lindex $match 1] }
            {^Flags:\s*(.*)$} { set flags [string trim [lindex $match 1]] }
            {^No\. Variables:\s*(\d+)\s*$} { set count [lindex $match 1] }
            {^No\. Points:\s*(\d+)\s*$} { set points [lindex $match 1] }
            {^Variables:\s*$} { set inVariables 1 }
        }
    }

    if {$count < 1 || $points < 0} {
        error "raw file $path: header lacks the variable or point count"
    }
    if {[llength $names] != $count} {
        error "raw file $path: header lists [llength $names] variables, expected $count"
    }
    if {![string match -nocase "*real*" $flags]} {
        error "raw file $path: flags '$flags' are not supported, only real data"
    }
    if {$points == 0} {
        error "raw file $path holds no points"
    }
    set needed [expr {8 * $count * $points}]
    if {[string length $body] < $needed} {
        error "raw file $path is truncated: [string length $body] bytes of data, expected $needed"
    }

    binary scan $body "q[expr {$count * $points}]" values
    if {[lsearch -glob -nocase $values "*nan*"] >= 0 || [lsearch -glob -nocase $values "*inf*"] >= 0} {
        error "raw file $path holds values that are not finite"
    }

    set vectors [dict create]
    for {set column 0} {$column < $count} {incr column} {
        set column_values {}
        for {set index $column} {$index < $count * $points} {incr index $count} {
            lappend column_values [lindex $values $index]
        }
        dict set vectors [lindex $names $column] $column_values
    }

    # time must rise; a garbled file usually breaks this first
    if {[lindex $names 0] eq "time"} {
        set previous -Inf
        foreach time [dict get $vectors time] {
            if {$time < $previous} {
                error "raw file $path: time runs backwards at $time"
            }
            set previous $time
        }
    }

    return [dict create plotname $plotname flags $flags names $names \
        points $points vectors $vectors]
}

# One vector by name, with a clear error when the bench did not save it.
# ngspice writes a let vector as v(name) or i(name), so both are tried.
proc raw::vector {plot name} {
    set key [string tolower $name]
    foreach candidate [list $key "v($key)" "i($key)"] {
        if {[dict exists $plot vectors $candidate]} {
            return [dict get $plot vectors $candidate]
        }
    }
    error "vector $name is not in the raw file (it holds [join [dict get $plot names] {, }])"
}
