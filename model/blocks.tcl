# block decks of the model fit, and their ngspice runs

namespace eval blocks {
    variable carrier 2.6e9
}

# Title line, the corner and the cells, as signoff hands them to a command bench.
proc blocks::head {title} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file exists $::env($name)]} {
            error "$name is not set or names no file; run this bench through signoff"
        }
    }
    return "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
}

# Runs one deck in the run folder. Fails on a non-zero exit, on an error line in
# the log, and on an operating point that fell back to a transient one.
proc blocks::run {directory name text} {
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    # raw files are written beside the deck
    set previous [pwd]
    cd $directory
    set failed [catch {exec ngspice -b -o $log $deck </dev/null 2>@1} message]
    cd $previous
    if {$failed} {
        error "ngspice failed on $name.sp: $message"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    foreach pattern {
        {(?i)^\s*error\M}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)transient op started}
        {(?i)measure.*failed}
        {(?i)no such vector}
    } {
        if {[regexp -line -- $pattern $output line]} {
            error "$name.sp: [string trim $line] (log $log)"
        }
    }
    return $output
}

# Lines "tag key value key value ..." that a deck echoes, as a list of dicts.
proc blocks::records {output tag} {
    set result {}
    foreach line [split $output "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $tag} {
            continue
        }
        set fields [lrange $fields 1 end]
        if {[llength $fields] % 2} {
            error "record '$line' has an odd number of fields"
        }
        foreach {key value} $fields {
            if {![string is double -strict $value]} {
                error "record '$line': $key is not a number"
            }
        }
        lappend result $fields
    }
    return $result
}

# gate loop

# Closed loop with the switch pair held on, as in the loop bench: operating points
# at three levels, AC tracking at the middle one, then a VDD step up and down.
proc blocks::loop_deck {step_low step_high} {
    set text [blocks::head "model fit: gate loop closed, switch pair held on"]
    append text [string map [list @LOW@ $step_low @HIGH@ $step_high] {
vsupply supply 0 dc 0.8 ac 1 pulse(@LOW@ @HIGH@ 20n 2n 2n 100n 250n)
rsupply supply vdd 0.5
cdecouple vdd 0 50p
vaux aux 0 {vaux}
xgate vdd vg vrep aux 0 tap tap gate_control_core
vswitch switch 0 {vdd}
rswitch switch gsw 10
* 20 ohm draws about the RF path's average current at VDD 1.2 V
rdrain drain vdd 20
xpair gsw vg mid drain 0 switch_pair

.options method=gear reltol=1e-4

.control
set num_threads=1
foreach level 0.4 0.8 1.2
  alter vsupply dc = $level
  op
  let supply = v(vdd)
  let gate = v(vg)
  let replica = v(vrep)
  echo "level vdd $&supply vg $&gate vrep $&replica"
  destroy all
end

alter vsupply dc = 0.8
ac dec 40 100k 2g
let track_db = db(v(vg)/v(vdd))
meas ac track_low find track_db at=100k
let track_level = track_low - 3
meas ac track_corner when track_db=track_level fall=1
echo "tracking low_db $&track_low corner_hz $&track_corner"
destroy all

alter vsupply dc = @LOW@
tran 0.2n 250n 0 0.2n
let slope = deriv(v(vg))
meas tran slope_up max slope from=15n to=120n
meas tran slope_down min slope from=120n to=250n
meas tran gate_low avg v(vg) from=10n to=20n
meas tran gate_high avg v(vg) from=100n to=120n
echo "step up_v_s $&slope_up down_v_s $&slope_down low $&gate_low high $&gate_high"
rusage time
.endc
.end
}]
    return $text
}

# switch pair

# On-resistance with M1 on and 20 ohm from the drain to a VDD-level source, at
# each {VDD VG} of onpoints. Then M1 off, and the drain's small-signal
# capacitance at 2.6 GHz for each {VDD VG Vdrain} of cpoints.
proc blocks::switch_deck {onpoints cpoints} {
    set text [blocks::head "model fit: switch pair on-resistance and drain capacitance"]
    append text {
vswitch switch 0 {vdd}
rswitch switch gsw 10
vgate gatesrc 0 dc 1.5
rgate gatesrc vg 1k
vdrain drainsrc 0 dc 0.8 ac 1
rdrain drainsrc drain 20
xpair gsw vg mid drain 0 switch_pair

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
}
    foreach point $onpoints {
        lassign $point supply gate
        append text "alter vdrain dc = $supply\nalter vgate dc = $gate\nop\n"
        append text "let ron = v(drain) / (($supply - v(drain)) / 20)\n"
        append text "echo \"ron vdd $supply vg $gate ohm \$&ron\"\ndestroy all\n"
    }
    append text "alter vswitch dc = 0\n"
    foreach point $cpoints {
        lassign $point supply gate drain
        append text "alter vdrain dc = $drain\nalter vgate dc = $gate\n"
        append text "ac lin 1 2.6g 2.6g\n"
        append text "let cap = imag(-i(vdrain) / v(drain)) / (2 * pi * 2.6e9)\n"
        append text "echo \"cap vdd $supply vg $gate v $drain f \$&cap\"\ndestroy all\n"
    }
    append text "rusage time\n.endc\n.end\n"
    return $text
}

# RF path

# Driver, switch pair and output network, driven as in the envelope bench, at
# each {VDD VG} of levels. With closed false, VG comes from a bench source
# through the gate control's Riso value (16.5 ohm), and Cbyp is the switch
# pair's own. With closed true, the gate control drives VG from the VDD pin.
proc blocks::rf_deck {prefix levels stop closed} {
    if {$closed} {
        set title "model fit: RF path with the gate loop closed"
        set gate "vaux aux 0 {vaux}\nxgate vddpin vg vrep aux 0 tap tap gate_control_core\n"
    } else {
        set title "model fit: RF path, VG from the bench"
        set gate "vgate gatesrc 0 dc 1.5\nrgate gatesrc vg 16.5\nvaux aux 0 {vaux}\n"
    }
    set text [blocks::head $title]
    append text [string map [list @GATE@ $gate] {
xdrv rfin gsw vdrv 0 rf_driver
xsw gsw vg mid drain 0 switch_pair
xnet drain vddpin rfout 0 output_network
xband drain vddpin aux aux 0 band_switch
@GATE@
vrf rfsrc 0 pulse(-0.51 0.51 0 50p 50p 142.3p 384.615p)
rrf rfsrc rfin 50
vsupply supply 0 dc 0.8
rsupply supply vddpin 0.5
vdrv vdrv 0 dc {vdd}
rload rfout 0 50

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(rfout) v(rfsrc) v(vddpin) v(drain) v(vg)
}]
    set index 0
    foreach level $levels {
        lassign $level supply gate
        append text "alter vsupply dc = $supply\n"
        if {!$closed} {
            append text "alter vgate dc = $gate\n"
        }
        append text "tran 1p $stop 0 2p\n"
        append text "let out = v(rfout)\nlet drive = v(rfsrc)\nlet vddpin = v(vddpin)\nlet drain = v(drain)\nlet vg = v(vg)\n"
        append text "write ${prefix}_$index.raw out drive vddpin drain vg\ndestroy all\n"
        incr index
    }
    append text "rusage time\n.endc\n.end\n"
    return $text
}

# Output fundamental against the drive over the last periods of a level, and
# the same over the periods before (settling), the mean VDD pin and the drain peak.
proc blocks::rf_level {path periods} {
    variable carrier
    set plot [raw::read $path]
    set times [raw::vector $plot time]
    set stop [lindex $times end]
    set span [expr {$periods / $carrier}]
    set start [expr {$stop - $span}]
    set earlier [expr {$start - $span}]
    set out [raw::vector $plot out]
    set drive [raw::vector $plot drive]
    lassign [rf::fundamental $times $out $carrier $start $stop] amplitude out_phase
    lassign [rf::fundamental $times $drive $carrier $start $stop] - drive_phase
    lassign [rf::fundamental $times $out $carrier $earlier $start] - early_out
    lassign [rf::fundamental $times $drive $carrier $earlier $start] - early_drive
    set phase [rf::wrap [expr {$out_phase - $drive_phase}]]
    set drift [expr {abs([rf::wrap [expr {$phase - ($early_out - $early_drive)}]])}]
    return [dict create \
        supply [rf::mean $times [raw::vector $plot vddpin] $start $stop] \
        gate [rf::mean $times [raw::vector $plot vg] $start $stop] \
        amplitude $amplitude phase $phase drift $drift \
        drain_peak [rf::peak $times [raw::vector $plot drain] $start $stop]]
}

# envelope model

# The fitted model's .model line; params are its parameters.
proc blocks::model_line {params} {
    set line ".model envmodel envelope"
    dict for {name value} $params {
        append line " $name=[format %.10g $value]"
    }
    return $line
}

# The fitted model at static VDD levels, each an operating point.
proc blocks::static_deck {params supplies} {
    set text "model fit: envelope model at static VDD levels\n[blocks::model_line $params]\n"
    append text "vsupply supply 0 dc 0.8\nrsupply supply vdd 0.5\n"
    append text "nenvelope vdd amplitude phase envmodel\n"
    append text "ramplitude amplitude 0 1meg\nrphase phase 0 1meg\n\n"
    append text ".control\nset num_threads=1\n"
    foreach supply $supplies {
        append text "alter vsupply dc = $supply\nop\n"
        append text "let level_amplitude = v(amplitude)\nlet level_phase = v(phase)\n"
        append text "echo \"static vdd $supply amplitude \$&level_amplitude phase \$&level_phase\"\ndestroy all\n"
    }
    append text "rusage time\n.endc\n.end\n"
    return $text
}

# The fitted model driven by a PWL VDD (time value pairs) through 0.5 ohm.
proc blocks::evm_deck {params pwl stop step} {
    set text "model fit: envelope model under the OFDM envelope\n[blocks::model_line $params]\n"
    append text "vsupply supply 0 pwl(\n"
    foreach {time value} $pwl {
        append text "+ [format %.6e $time] [format %.6f $value]\n"
    }
    append text "+ )\nrsupply supply vdd 0.5\n"
    append text "nenvelope vdd amplitude phase envmodel\n"
    append text "ramplitude amplitude 0 1meg\nrphase phase 0 1meg\n\n"
    append text ".control\nset num_threads=1\n"
    append text "tran $step $stop 0 $step\n"
    append text "let envelope_amplitude = v(amplitude)\nlet envelope_phase = v(phase)\nlet envelope_vdd = v(vdd)\n"
    append text "write model_evm.raw envelope_amplitude envelope_phase envelope_vdd\nrusage time\n.endc\n.end\n"
    return $text
}
