# margin of a figure against signoff's limit text

namespace eval margin {}

# Distance from the worst figure to the nearest bound of "at most X",
# "at least Y" or "at least Y, at most X": positive when met, negative when
# missed. Any other limit text, or a figure that is no number, fails.
proc margin::of {limit worst} {
    if {![string is double -strict $worst]} {
        error "figure '$worst' is no number"
    }
    set distances {}
    foreach part [split $limit ,] {
        set part [string trim $part]
        if {[regexp {^at most (\S+)$} $part -> bound] && [string is double -strict $bound]} {
            lappend distances [expr {$bound - $worst}]
        } elseif {[regexp {^at least (\S+)$} $part -> bound] && [string is double -strict $bound]} {
            lappend distances [expr {$worst - $bound}]
        } else {
            error "unreadable limit '$limit'"
        }
    }
    if {![llength $distances]} {
        error "empty limit"
    }
    return [tcl::mathfunc::min {*}$distances]
}
