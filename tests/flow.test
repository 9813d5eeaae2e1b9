# test decoder flow: its figures and the SPICE netlist from its final Verilog

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root flow run.tcl]
source [file join $::root flow netlist.tcl]

proc case_path {name} {
    return [file join $::root tests cases $name]
}

proc scratch_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A cut of the kit's library: pins in the kit's order, and a fill cell
# without devices.
set ::library {
.subckt sg13g2_nand2_1 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 X n1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
}

proc final_netlist {} {
    return [netlist::read_file [case_path decoder_final.v]]
}

# figures

test flow-figures-known {the figures are read from their own keys, not their neighbours} -body {
    flow::figures [case_path flow_report.json] [case_path flow_route.json]
} -result {setup_slack_ns 3.25 hold_slack_ns 0.0625 route_violations 3}

test flow-figures-setup-hold-apart {setup and hold slack are not swapped} -body {
    set report [scratch_file swapped.json {{"finish__timing__setup__ws": 0.0625, "finish__timing__hold__ws": 3.25}}]
    set figures [flow::figures $report [case_path flow_route.json]]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {0.0625 3.25}

test flow-figures-negative {a negative slack is kept with its sign} -body {
    set report [scratch_file negative.json {{"finish__timing__setup__ws": -0.5, "finish__timing__hold__ws": -0.02}}]
    dict get [flow::figures $report [case_path flow_route.json]] setup_slack_ns
} -result -0.5

test flow-figures-missing-report {a missing report fails} -body {
    flow::figures [file join $::scratch_root none.json] [case_path flow_route.json]
} -returnCodes error -match glob -result {*none.json is missing}

test flow-figures-missing-key {a report without the hold slack fails} -body {
    set report [scratch_file nohold.json {{"finish__timing__setup__ws": 1.0}}]
    flow::figures $report [case_path flow_route.json]
} -returnCodes error -match glob -result {*has no finish__timing__hold__ws}

test flow-figures-missing-route {route metrics with only the per-iteration counts fail} -body {
    set route [scratch_file iterations.json {{"detailedroute__route__drc_errors__iter:0": 0}}]
    flow::figures [case_path flow_report.json] $route
} -returnCodes error -match glob -result {*has no detailedroute__route__drc_errors}

test flow-figures-garbled {a report that is not JSON fails} -body {
    set report [scratch_file garbled.json "finish__timing__setup__ws 1.0\n"]
    flow::figures $report [case_path flow_route.json]
} -returnCodes error -match glob -result {*is not JSON*}

test flow-figures-not-number {a figure that is not a number fails} -body {
    set report [scratch_file text.json {{"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 1.0}}]
    flow::figures $report [case_path flow_route.json]
} -returnCodes error -match glob -result {*is not a number: N/A}

# netlist

test netlist-library-devices {the library reader counts devices and keeps the pin order} -body {
    set cells [netlist::library $::library]
    list [dict get $cells sg13g2_nand2_1] [dict get $cells sg13g2_fill_2] [dict get $cells sg13g2_buf_1]
} -result {{{Y A B VDD VSS} 4} {{VDD VSS} 0} {{X A VDD VSS} 4}}

test netlist-pin-order {pins land in the library's order whatever the Verilog's, power on VDRV and VSS} -body {
    set text [netlist::spice [netlist::verilog [final_netlist] test_decoder] [netlist::library $::library] decoder_final.v]
    lsearch -inline -all [split $text "\n"] x*
} -result {{x_5_ _1_ TSEL0 select_late_0 VDRV VSS sg13g2_nand2_1} {x_9_ CH3 TEN _1_ VDRV VSS sg13g2_nor2_1} {xdelay0_c select_late_0 TSEL0 VDRV VSS sg13g2_dlygate4sd3_1} {xdetector_enable DETEN TEN VDRV VSS sg13g2_buf_1}}

test netlist-header {the first line says the file is generated and by what, and the ports are the cell's} -body {
    set lines [split [netlist::spice [netlist::verilog [final_netlist] test_decoder] [netlist::library $::library] decoder_final.v] "\n"]
    list [string match "* Generated by flow/netlist.tcl from decoder_final.v*" [lindex $lines 0]] \
        [lsearch -inline [lrange $lines 1 end] .subckt*] [lindex $lines end-1]
} -result {1 {.subckt test_decoder TEN TSEL0 TSEL1 CH0 CH1 CH2 CH3 DETEN VDRV VSS} {.ends test_decoder}}

test netlist-fill-dropped {a cell without devices is left out} -body {
    set text [netlist::spice [netlist::verilog [final_netlist] test_decoder] [netlist::library $::library] decoder_final.v]
    list [string match *FILLER* $text] [string match *fill_2* $text]
} -result {0 0}

test netlist-assign-fails {a port joined to another by an assign fails} -body {
    set text [string map {"endmodule" " assign DETEN = TEN;\nendmodule"} [final_netlist]]
    netlist::verilog $text test_decoder
} -returnCodes error -match glob -result {unsupported statement*assign DETEN = TEN}

test netlist-unknown-cell {a cell that the library lacks fails} -body {
    set text [string map {sg13g2_nor2_1 sg13g2_nor2_9} [final_netlist]]
    netlist::spice [netlist::verilog $text test_decoder] [netlist::library $::library] decoder_final.v
} -returnCodes error -match glob -result {cell sg13g2_nor2_9 of _9_ is not in the kit's SPICE library}

test netlist-missing-pin {an instance without one of its cell's pins fails} -body {
    set text [string map {".B(_1_)," ""} [final_netlist]]
    netlist::spice [netlist::verilog $text test_decoder] [netlist::library $::library] decoder_final.v
} -returnCodes error -match glob -result {pin B of _9_ is missing*}

test netlist-wrong-ports {a module with other ports fails} -body {
    set text [string map {"CH3,\n" "CH9,\n"} [final_netlist]]
    netlist::spice [netlist::verilog $text test_decoder] [netlist::library $::library] decoder_final.v
} -returnCodes error -match glob -result {the netlist's ports*}

test netlist-no-module {a file without the decoder fails} -body {
    netlist::verilog "module other (A);\n input A;\nendmodule\n" test_decoder
} -returnCodes error -result {no module test_decoder in the netlist}

test netlist-node-names {escaped bus bits become plain node names} -body {
    list [netlist::node {\select_late[1] }] [netlist::node TEN]
} -result {select_late_1 TEN}

cleanupTests
