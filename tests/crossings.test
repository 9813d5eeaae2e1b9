# crossings record: which benches of a signoff sim log printed no figures

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root scripts tables.tcl]

set ::benches {envelope envelope_2g4 loop}

test silent-none {a log with every bench's figure line leaves none silent} -body {
    set log "envelope ss_hot_bcs: ampm_deg=7.3, pout_dbm=11.8\nloop ss_hot_bcs: pm_deg=57.3\nenvelope_2g4 ss_hot_bcs: pout_dbm=12.3\nrow pout, missed on the schematic: 11.8 dBm (at least 12) at ss_hot_bcs\n"
    silent_benches $log $::benches ss_hot_bcs
} -result {}

# envelope_2g4's line must not stand in for envelope's, nor another corner's for this one
test silent-prefix-and-corner {a bench counts only by its own name at its own corner} -body {
    set log "envelope_2g4 ss_hot_bcs: pout_dbm=12.3\nloop ff_hot_low: pm_deg=58.7\n"
    silent_benches $log $::benches ss_hot_bcs
} -result {envelope loop}

test silent-empty {an empty or garbled log leaves every bench silent} -body {
    list [silent_benches "" $::benches tt] [silent_benches "envelope tt: crashed\nloop tt:\n" $::benches tt]
} -result {{envelope envelope_2g4 loop} {envelope envelope_2g4 loop}}

file delete -force $::scratch_root
cleanupTests
