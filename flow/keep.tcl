# the delay chain of the break before make and the DETEN buffer
set kept [get_cells {delay* detector_enable}]
if {[llength $kept] != 7} {
    error "keep.tcl: [llength $kept] of the 7 kept cells are in the netlist"
}
set_dont_touch $kept
