# edge channels of the 2.4 GHz band, and the envelope script's file prefix

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# 2.412 GHz: 2.4 V at VDD 1.2 V, phase 10 to 14 deg; 2.484 GHz: 1.8 V, 10 to 17 deg
proc write_channels {directory {swap 0}} {
    set low [dict create frequency 2.412e9]
    set high [dict create frequency 2.484e9 amplitude_per_volt 1.5 phases_deg {10.0 12.0 14.0 16.0 17.0}]
    if {$swap} {
        lassign [list $low $high] high low
    }
    write_envelope $directory $low lo channel_levels.txt
    write_envelope $directory $high hi channel_levels.txt
}

# prefix

test envelope-prefix-known {--prefix reads its own levels, and the default still reads env} -body {
    set directory [scratch envelope_prefix]
    write_envelope $directory
    write_envelope $directory [dict create amplitude_per_volt 1.5 phases_deg {10.0 12.0 14.0 16.0 17.0}] lo channel_levels.txt
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5 --prefix lo --levels 5 --carrier 2.412e9] code output
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5] default_code default_output
    list $code [near [figure $output ampm_deg] 7.0 0.02] [near [figure $output pout_dbm] 15.105 0.01] \
        $default_code [near [figure $default_output ampm_deg] 4.0 0.02] [near [figure $default_output pout_dbm] 17.604 0.01]
} -result {0 1 1 0 1 1}

test envelope-prefix-missing {a prefix with no levels fails with no figure} -body {
    set directory [scratch envelope_prefix_missing]
    write_envelope $directory
    lassign [run_post envelope.tcl --dir $directory --det-gain 0.5 --prefix hi] code output
    list $code [regexp -line {^\w+ = } $output]
} -result {1 0}

# channels

test channels-post-known {each channel's Pout and AM-PM come from its own files} -body {
    set directory [scratch channels]
    write_channels $directory
    lassign [run_post channels.tcl --dir $directory --det-gain 0.5] code output
    list $code \
        [near [figure $output pout_2412_dbm] 17.604 0.01] \
        [near [figure $output ampm_2412_deg] 4.0 0.02] \
        [near [figure $output pout_2484_dbm] 15.105 0.01] \
        [near [figure $output ampm_2484_deg] 7.0 0.02]
} -result {0 1 1 1 1}

# Each channel's figures are taken at its own carrier, so files written the
# wrong way round read neither channel's known Pout.
test channels-post-swapped {swapped channels do not read the known figures} -body {
    set directory [scratch channels_swapped]
    write_channels $directory 1
    lassign [run_post channels.tcl --dir $directory --det-gain 0.5] code output
    list $code \
        [near [figure $output pout_2412_dbm] 15.105 0.05] \
        [near [figure $output pout_2484_dbm] 17.604 0.05]
} -result {0 0 0}

test channels-post-missing {a missing level of either channel fails with no figure} -body {
    set results {}
    foreach prefix {lo hi} {
        set directory [scratch channels_missing]
        write_channels $directory
        file delete [file join $directory ${prefix}_4.raw]
        lassign [run_post channels.tcl --dir $directory --det-gain 0.5] code output
        lappend results $code [regexp -line {^\w+ = } $output]
    }
    set results
} -result {1 0 1 0}

test channels-post-no-gain {the channels script needs the detector gain} -body {
    set directory [scratch channels_gain]
    write_channels $directory
    lindex [run_post channels.tcl --dir $directory] 0
} -result 1

file delete -force $::scratch_root
cleanupTests
