# Drawn core of priclasse: switch_pair and gate_control_core

# switch pair sizes (um)
set m1_finger 20
set m1_fingers 40
set m2_finger 30
set m2_fingers 60
set bus_height(vss) 20
set bus_height(mid) 10
set bus_height(drain) 20
set gate_strap 1.5
set spine_width 4
set vg_spine_width 6

# gate control sizes (um): total widths and finger counts as in the schematic
array set total {xtail 60 xin 80 xld 20 xout 200 xoutp 300 xrepp 150 xrep 240}
array set fingers {xtail 2 xin 2 xld 2 xout 4 xoutp 6 xrepp 3}
set reference_finger 10
set rhigh_length 212
set rref_length 118
set rz_length 30
set cap_unit 30
set vrep_cap_grid {3 3}
set vrep_cap_arrays 2
set coupling_unit 26
set coupling_grid {2 1}
set bypass_unit 30
set bypass_grid {12 5}
set bypass_gap 3

# Upper metal width over a strip: the lv pitch leaves 0.21 um between
# strips, and the hv one stays under the 0.39 um of the wide-metal rule (M2.e)
set strip_width(0.13) 0.30
set strip_width(0.45) 0.38

# Metals over each strip above Metal1
set strip_metals {metal2 metal3 metal4 metal5}

# On M2's strips, Metal4 and Metal5 cover only the half of the finger next to
# the strip's own bus, where its current is largest, and widen there. Drain
# and source then never carry them side by side: on both over the full
# length they tripled the DRAIN to MID capacitance (1.34 pF).
set thick_reach(0.13) 1.0
set thick_reach(0.45) 0.5
set thick_width(0.13) 0.30
set thick_width(0.45) 0.8

# Between a row and its bus only one net's strips run, at twice the pitch,
# so every metal widens there
set lead_width(0.13) 0.6
set lead_width(0.45) 1.2

# Source and drain contacts in segments. Magic's resistance extraction puts
# one node at the centre of each unbroken row of contact cuts or vias, with
# about 0.75 ohm through a diffusion contact row whatever its length, so a
# finger's whole current entered its strip at the middle. The middle segment
# is the generator's own contact (diffcov 20, its smallest); the gaps stay
# wider than the distance over which Magic merges cuts read back from GDS.
set contact_segments(0.13) 3
set contact_segments(0.45) 3
set contact_gap 2.2

# The kit's generator puts fingers at L + 0.38 um
proc pitch {length} {
    return [expr {$length + 0.38}]
}

proc finger {name} {
    global total fingers
    return [expr {$total($name) / $fingers($name)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via_stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# One finger row centred on x = 0 with its gate bar at the top. The ring is
# left open at the top (gtc 0, full_metal 0) so that the Metal1 gate plate can
# leave the row there; a closed ring would trap the gate bar.
proc finger_row {name device finger fingers length cy} {
    set half_width [expr {$fingers * [pitch $length] / 2.0 + 0.51}]
    set half_height [expr {$finger / 2.0 + 0.59}]
    box values [expr {-$half_width}] [expr {$cy - $half_height}] \
        [expr {-$half_width}] [expr {$cy - $half_height}]
    magic::gencell sg13g2::$device $name w $finger l $length nf $fingers \
        conn_gates 1 viagate 0 guard 1 botc 1 gtc 0 full_metal 0 \
        diffcov 20 viasrc 0 viadrn 0
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {($k - $fingers / 2.0) * [pitch $length]}]
    }
    return $strips
}

# Contact segments along a finger, from the bottom: the generator's middle
# contact and an equal number above and below it
proc segments {length finger cy} {
    global contact_segments contact_gap
    set extent [expr {$finger / 2.0 - 0.07}]
    set middle [expr {0.2 * $extent}]
    set outer [expr {($contact_segments($length) - 1) / 2}]
    if {$outer < 1 || $contact_segments($length) % 2 == 0} {
        error "contact_segments($length) must be odd and at least 3"
    }
    set step [expr {($extent - $middle - $outer * $contact_gap) / $outer}]
    set result {}
    for {set k $outer} {$k > 0} {incr k -1} {
        set y2 [expr {$cy - $middle - ($k - 1) * ($step + $contact_gap) - $contact_gap}]
        lappend result [list [expr {$y2 - $step}] $y2 outer]
    }
    lappend result [list [expr {$cy - $middle}] [expr {$cy + $middle}] middle]
    for {set k 1} {$k <= $outer} {incr k} {
        set y1 [expr {$cy + $middle + $k * $contact_gap + ($k - 1) * $step}]
        lappend result [list $y1 [expr {$y1 + $step}] outer]
    }
    return $result
}

# The contacts that the generator leaves out, Via1 over every segment, and
# Metal1 along the whole strip at the width that the generator draws over a
# contact. Via1 stays 0.06 um inside each segment's ends for the Metal1 end
# cap (V1.c1).
proc contacts {length strips finger cy} {
    set type [expr {$length < 0.4 ? "ndiffc" : "hvndiffc"}]
    set half_metal [expr {$length < 0.4 ? 0.15 : 0.13}]
    set extent [expr {$finger / 2.0 - 0.07}]
    foreach x $strips {
        rect metal1 [expr {$x - $half_metal}] [expr {$cy - $extent}] [expr {$x + $half_metal}] [expr {$cy + $extent}]
        foreach segment [segments $length $finger $cy] {
            lassign $segment y1 y2 kind
            if {$kind eq "outer"} {
                rect $type [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
            }
            rect m2c [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
        }
    }
}

# Upper metals over every contacted strip, stretched to the bus above
# (up) or below (down), with the via stack over each contact segment.
# Even strips are the outer ones.
proc strips {length strips finger cy even_to odd_to bus_below bus_above} {
    global strip_width strip_metals thick_reach thick_width lead_width
    set bottom [expr {$cy - $finger / 2.0 + 0.07}]
    set top [expr {$cy + $finger / 2.0 - 0.07}]
    set k 0
    foreach x $strips {
        set way [expr {$k % 2 ? $odd_to : $even_to}]
        set spans {}
        foreach layer $strip_metals {
            set reach 1.0
            set width $strip_width($length)
            if {$layer in {metal4 metal5}} {
                set reach $thick_reach($length)
                set width $thick_width($length)
            }

            # a short metal stops 0.3 um before the middle, clear of the other net's
            set inset [expr {$reach < 1.0 ? 0.3 : 0.0}]
            if {$way eq "up"} {
                set span [list [expr {$top - $reach * ($top - $bottom) + $inset}] $bus_above]
            } else {
                set span [list $bus_below [expr {$bottom + $reach * ($top - $bottom) - $inset}]]
            }
            rect $layer [expr {$x - $width / 2.0}] [lindex $span 0] [expr {$x + $width / 2.0}] [lindex $span 1]
            dict set spans $layer $span

            set lead [expr {$lead_width($length) / 2.0}]
            if {$way eq "up"} {
                rect $layer [expr {$x - $lead}] [expr {$top + 0.3}] [expr {$x + $lead}] $bus_above
            } else {
                rect $layer [expr {$x - $lead}] $bus_below [expr {$x + $lead}] [expr {$bottom - 0.3}]
            }
        }
        set half [expr {$strip_width($length) / 2.0}]
        foreach via {m3c via3 via4} layer {metal3 metal4 metal5} {
            lassign [dict get $spans $layer] low high
            foreach segment [segments $length $finger $cy] {
                lassign $segment y1 y2
                set y1 [expr {max($y1, $low) + 0.05}]
                set y2 [expr {min($y2, $high) - 0.05}]
                if {$y2 - $y1 > 0.4} {
                    rect $via [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
                }
            }
        }
        incr k
    }
}

# Gate plate over the top gate bar, then a strap out to one side
proc gate_strap {strips finger cy side spine_x} {
    global gate_strap
    set first [lindex $strips 0]
    set last [lindex $strips end]
    set y1 [expr {$cy + $finger / 2.0 + 0.14}]
    set y2 [expr {$cy + $finger / 2.0 + 0.70 + $gate_strap}]
    rect metal1 $first $y1 $last $y2
    if {$side eq "left"} {
        rect metal1 $spine_x [expr {$cy + $finger / 2.0 + 0.70}] $first $y2
    } else {
        rect metal1 $last [expr {$cy + $finger / 2.0 + 0.70}] $spine_x $y2
    }
}

# Bus: Metal2 to TopMetal1 with stacked vias over its whole area
proc bus {x1 y1 x2 y2} {
    foreach layer {metal2 metal3 metal4 metal5 metal6} {
        rect $layer $x1 $y1 $x2 $y2
    }
    rect m3c $x1 $y1 $x2 $y2
    rect via3 $x1 $y1 $x2 $y2
    rect via4 $x1 $y1 $x2 $y2

    # TopMetal1 must enclose TopVia1 by 0.42 um (TV1.d), the generated border is only 0.1 um
    rect via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}

# switch_pair
load switch_pair
cellname delete (UNNAMED)
box values 0 0 0 0

set m1_row_fingers [expr {$m1_fingers / 2}]
set m2_row_fingers [expr {$m2_fingers / 2}]
set m1_half [expr {$m1_row_fingers * [pitch 0.13] / 2.0}]
set m2_half [expr {$m2_row_fingers * [pitch 0.45] / 2.0}]
set half_span [expr {max($m1_half, $m2_half) + 1.0}]
set left_spine [expr {-$half_span - 3.0 - $spine_width}]
set right_spine [expr {$half_span + 1.0 + $vg_spine_width}]

# rows and buses from the bottom: each bus, then the finger row above it
set y 0
foreach {bus net row finger} [list bus_vss_low vss a $m1_finger bus_mid_low mid b $m2_finger \
        bus_drain drain c $m2_finger bus_mid_high mid d $m1_finger] {
    set $bus [list $y [expr {$y + $bus_height($net)}]]
    set y [expr {$y + $bus_height($net) + 1.2 + $finger / 2.0}]
    set cy($row) $y
    set y [expr {$y + $finger / 2.0 + 0.70 + $gate_strap + 0.5}]
}
set bus_vss_high [list $y [expr {$y + $bus_height(vss)}]]

# M1 rows, sources on the outer strips
set strips_a [finger_row m1_low sg13_lv_nmos $m1_finger $m1_row_fingers 0.13 $cy(a)]
set strips_d [finger_row m1_high sg13_lv_nmos $m1_finger $m1_row_fingers 0.13 $cy(d)]

# M2 rows, drains on the inner strips
set strips_b [finger_row m2_low sg13_hv_nmos $m2_finger $m2_row_fingers 0.45 $cy(b)]
set strips_c [finger_row m2_high sg13_hv_nmos $m2_finger $m2_row_fingers 0.45 $cy(c)]

contacts 0.13 $strips_a $m1_finger $cy(a)
contacts 0.13 $strips_d $m1_finger $cy(d)
contacts 0.45 $strips_b $m2_finger $cy(b)
contacts 0.45 $strips_c $m2_finger $cy(c)

strips 0.13 $strips_a $m1_finger $cy(a) down up [lindex $bus_vss_low 1] [lindex $bus_mid_low 0]
strips 0.45 $strips_b $m2_finger $cy(b) down up [lindex $bus_mid_low 1] [lindex $bus_drain 0]
strips 0.45 $strips_c $m2_finger $cy(c) up down [lindex $bus_drain 1] [lindex $bus_mid_high 0]
strips 0.13 $strips_d $m1_finger $cy(d) up down [lindex $bus_mid_high 1] [lindex $bus_vss_high 0]

# buses
foreach span [list $bus_vss_low $bus_mid_low $bus_drain $bus_mid_high $bus_vss_high] {
    bus [expr {-$half_span}] [lindex $span 0] $half_span [lindex $span 1]
}

# gates
gate_strap $strips_a $m1_finger $cy(a) left $left_spine
gate_strap $strips_d $m1_finger $cy(d) left $left_spine
gate_strap $strips_b $m2_finger $cy(b) right $right_spine
gate_strap $strips_c $m2_finger $cy(c) right $right_spine

set gate_low(a) [expr {$cy(a) + $m1_finger / 2.0 + 0.70}]
set gate_low(b) [expr {$cy(b) + $m2_finger / 2.0 + 0.70}]
set gate_high(c) [expr {$cy(c) + $m2_finger / 2.0 + 0.70 + $gate_strap}]
set gate_high(d) [expr {$cy(d) + $m1_finger / 2.0 + 0.70 + $gate_strap}]
foreach layer {metal1 m2c m3c} {
    rect $layer $left_spine $gate_low(a) [expr {$left_spine + $spine_width}] $gate_high(d)
}
set spine_x1 [expr {$right_spine - $vg_spine_width}]
via_stack {metal1 metal2 metal3 metal4 metal5} $spine_x1 $gate_low(b) $right_spine $gate_high(c)

# The cuts stay 0.2 um inside the spine's metals, for the end-cap enclosures (M2.c1 and siblings)
via_stack {m2c m3c via3 via4} [expr {$spine_x1 + 0.2}] [expr {$gate_low(b) + 0.2}] \
    [expr {$right_spine - 0.2}] [expr {$gate_high(c) - 0.2}]

# Both VSS buses and both MID buses are joined on TopMetal2, over the DRAIN bus
proc top_strap {x1 y1 x2 y2 joins} {
    rect metal7 $x1 $y1 $x2 $y2
    foreach span $joins {
        rect via6 [expr {$x1 + 0.5}] [expr {[lindex $span 0] + 0.5}] \
            [expr {$x2 - 0.5}] [expr {[lindex $span 1] - 0.5}]
    }
}
top_strap [expr {-$half_span - 2.6}] [lindex $bus_vss_low 0] [expr {$half_span - 9.5}] [lindex $bus_vss_high 1] \
    [list $bus_vss_low $bus_vss_high]
top_strap [expr {$half_span - 4}] [lindex $bus_mid_low 0] $half_span [lindex $bus_mid_high 1] \
    [list $bus_mid_low $bus_mid_high]

# Substrate tie from the lower M1 ring into the VSS bus. The stubs stay
# 0.2 um wide because wider Metal1 beside the ring needs 0.22 um (M1.e).
set ring_y [expr {$cy(a) - $m1_finger / 2.0 - 0.59}]
set bus_top [lindex $bus_vss_low 1]
rect m2c [expr {-$m1_half}] [expr {$bus_top - 0.8}] $m1_half [expr {$bus_top - 0.2}]
for {set x [expr {-$m1_half + 0.2}]} {$x + 0.3 <= $m1_half} {set x [expr {$x + 2.0}]} {
    rect metal1 $x [expr {$bus_top - 0.3}] [expr {$x + 0.2}] $ring_y
}

# The other rings reach the VSS strap through a via stack beside the row, so
# that M2's substrate is tied by metal and not only through the substrate.
proc ring_tie {ring_x cy} {
    set x2 [expr {$ring_x - 0.6}]
    set x1 [expr {$x2 - 2.4}]
    set y1 [expr {$cy - 1.2}]
    set y2 [expr {$cy + 1.2}]
    rect metal1 $x2 [expr {$cy - 0.1}] $ring_x [expr {$cy + 0.1}]
    via_stack {metal1 m2c m3c via3 via4 metal6} $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
    rect via6 [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}
ring_tie [expr {[lindex $strips_b 0] - 0.51}] $cy(b)
ring_tie [expr {[lindex $strips_c 0] - 0.51}] $cy(c)
ring_tie [expr {[lindex $strips_d 0] - 0.51}] $cy(d)

# Cbyp beside the VG spine. The top plates and the spine share one TopMetal1
# sheet, and the bottom plates one Metal5 sheet that joins both VSS buses, so
# M2's gate charge runs between its gates and Cbyp through wide metal only.
lassign $bypass_grid columns rows
set cell_top [lindex $bus_vss_high 1]
set bypass_x [expr {$right_spine + $bypass_gap}]
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim xcbyp w $bypass_unit l $bypass_unit nx $columns ny $rows
select cell xcbyp
set array_height [expr {[lindex [box values] 3] - [lindex [box values] 1]}]
move to $bypass_x [expr {($cell_top - $array_height) / 2.0}]
lassign [box values] cap_x1 cap_y1 cap_x2 cap_y2
rect metal5 $cap_x1 0 $cap_x2 $cell_top
foreach span [list $bus_vss_low $bus_vss_high] {
    lassign $span y1 y2
    via_stack {metal2 m3c via3 via4} $half_span $y1 [expr {$cap_x1 + 10}] $y2
}

# TopMetal1 stays 3 um clear of the buses' own TopMetal1 (TM1.b is 1.64 um)
set sheet_x [expr {$half_span + 3.0}]
rect metal6 $sheet_x $cap_y1 $cap_x2 $cap_y2
rect via5 [expr {$sheet_x + 0.45}] [expr {$gate_low(b) + 0.45}] [expr {$right_spine - 0.45}] [expr {$gate_high(c) - 0.45}]

# ports
set bus_label_x1 [expr {-$half_span + 1}]
set bus_label_x2 [expr {$half_span - 1}]
port_label GSW metal1 $left_spine $gate_low(a) [expr {$left_spine + $spine_width}] [expr {$gate_low(a) + $gate_strap}] 1
port_label VG metal1 [expr {$right_spine - $vg_spine_width}] $gate_low(b) $right_spine [expr {$gate_low(b) + $gate_strap}] 2
port_label MID metal6 $bus_label_x1 [expr {[lindex $bus_mid_low 0] + 1}] $bus_label_x2 [expr {[lindex $bus_mid_low 1] - 1}] 3
port_label DRAIN metal6 $bus_label_x1 [expr {[lindex $bus_drain 0] + 1}] $bus_label_x2 [expr {[lindex $bus_drain 1] - 1}] 4
port_label VSS metal6 $bus_label_x1 [expr {[lindex $bus_vss_low 0] + 1}] $bus_label_x2 [expr {[lindex $bus_vss_low 1] - 1}] 5

select top cell
gds write ../gds/switch_pair.gds

# gate_control_core
load gate_control_core
box values 0 0 0 0

# Every terminal rises to a Metal4 track of its net in one channel between the
# transistor row below and the resistor and capacitor row above. Risers from
# below are Metal3 and risers from above Metal5, so the two rows never collide.
set risers {}

proc riser {net x y from} {
    global risers
    lappend risers [list $net $x $y $from]
}

# One transistor with its gate plate on top, even strips strapped below,
# odd strips above, the gate pad on the left and the ring tap on the right
proc mos {name device length finger fingers x_left bottom top gate body} {
    set pitch [pitch $length]
    set half_width [expr {$fingers * $pitch / 2.0 + 0.51}]
    set cx [expr {$x_left + 1.6 + $half_width}]
    set half_finger [expr {$finger / 2.0}]
    box values [expr {$cx - $half_width}] [expr {-$half_finger - 0.59}] \
        [expr {$cx - $half_width}] [expr {-$half_finger - 0.59}]
    magic::gencell sg13g2::$device $name w $finger l $length nf $fingers \
        conn_gates 1 viagate 0 guard 1 botc 1 gtc 0 full_metal 0

    set bar_low [expr {-$half_finger - 1.5}]
    set bar_high [expr {$half_finger + 1.6}]
    set even {}
    set odd {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
        if {$k % 2} {
            lappend odd $x
            rect metal2 [expr {$x - 0.12}] [expr {$half_finger - 0.1}] [expr {$x + 0.12}] $bar_high
        } else {
            lappend even $x
            rect metal2 [expr {$x - 0.12}] [expr {$bar_low + 0.5}] [expr {$x + 0.12}] [expr {-$half_finger + 0.1}]
        }
    }

    # source and drain bars
    rect metal2 [expr {[lindex $even 0] - 0.15}] $bar_low [expr {[lindex $even end] + 0.15}] [expr {$bar_low + 0.5}]
    rect metal2 [expr {[lindex $odd 0] - 0.15}] $bar_high [expr {[lindex $odd end] + 0.15}] [expr {$bar_high + 0.5}]
    set x [lindex $even 0]
    rect m3c [expr {$x - 0.15}] $bar_low [expr {$x + 0.15}] [expr {$bar_low + 0.5}]
    riser $bottom $x $bar_low below
    set x [lindex $odd end]
    rect m3c [expr {$x - 0.15}] $bar_high [expr {$x + 0.15}] [expr {$bar_high + 0.5}]
    riser $top $x $bar_high below

    # gate plate, strap and pad
    set first [lindex $even 0]
    set last [expr {max([lindex $even end], [lindex $odd end])}]
    rect metal1 $first [expr {$half_finger + 0.14}] $last [expr {$half_finger + 1.3}]
    set pad [expr {$cx - $half_width - 1.0}]
    rect metal1 [expr {$pad - 0.3}] [expr {$half_finger + 0.75}] $first [expr {$half_finger + 1.3}]
    via_stack {m2c m3c} [expr {$pad - 0.3}] [expr {$half_finger + 0.7}] [expr {$pad + 0.3}] [expr {$half_finger + 1.3}]
    riser $gate $pad [expr {$half_finger + 0.7}] below

    # ring tap, a narrow stub because of M1.e beside the ring
    set ring [expr {$cx + $half_width}]
    rect metal1 $ring -0.1 [expr {$ring + 0.7}] 0.1
    via_stack {metal1 m2c m3c} [expr {$ring + 0.7}] -0.3 [expr {$ring + 1.3}] 0.3
    riser $body [expr {$ring + 1.0}] -0.3 below

    return [expr {$cx + $half_width + 1.6 + 1.5}]
}

# Places a generated cell with its lower left corner at x y and returns its box
proc place {x y} {
    move to $x $y
    return [box values]
}

# Resistor segment: the lower terminal lands below it. The upper one either
# lands above it (jumper), or turns right and drops beside the body (riser).
proc resistor {name device width length x y low high way} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name w $width l $length bar 0 guard 0
    select cell $name
    lassign [place $x $y] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    rect metal2 [expr {$cx - 0.3}] [expr {$y1 - 1.0}] [expr {$cx + 0.3}] [expr {$y1 + 0.3}]
    via_stack {m3c via3 via4} [expr {$cx - 0.3}] [expr {$y1 - 1.0}] [expr {$cx + 0.3}] [expr {$y1 - 0.4}]
    riser $low $cx [expr {$y1 - 1.0}] above
    if {$way eq "riser"} {
        set side [expr {$x2 + 0.5}]
        rect metal2 [expr {$cx - 0.3}] [expr {$y2 - 0.3}] [expr {$cx + 0.3}] [expr {$y2 + 1.0}]
        rect metal2 [expr {$cx - 0.3}] [expr {$y2 + 0.4}] [expr {$side + 0.3}] [expr {$y2 + 1.0}]
        via_stack {m3c via3 via4} [expr {$side - 0.3}] [expr {$y2 + 0.4}] [expr {$side + 0.3}] [expr {$y2 + 1.0}]
        rect metal5 [expr {$side - 0.15}] [expr {$y1 - 1.0}] [expr {$side + 0.15}] [expr {$y2 + 0.4}]
        riser $high $side [expr {$y1 - 1.0}] above
    }
    return [list $cx $y2]
}

# MIM capacitor or array: TopMetal1 plate brought out below to a Metal5
# island, bottom plate reached from its lower edge
proc capacitor {name size grid x y top bottom} {
    lassign $grid columns rows
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size nx $columns ny $rows
    select cell $name
    lassign [place $x $y] x1 y1 x2 y2
    set cx [expr {$x1 + ($size + 1.2) / 2.0}]

    # The generator leaves the units of an array apart, so both plates are joined here
    if {$columns * $rows > 1} {
        set pitch [expr {$size + 1.8}]
        set cy [expr {$y1 + 0.3 + ($size + 1.2) / 2.0}]
        set cx_last [expr {$cx + ($columns - 1) * $pitch}]
        set cy_last [expr {$cy + ($rows - 1) * $pitch}]
        rect metal5 $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {$cy + $j * $pitch}]
            rect metal6 $cx [expr {$y - 1.0}] $cx_last [expr {$y + 1.0}]
        }
        for {set i 0} {$i < $columns} {incr i} {
            set x [expr {$cx + $i * $pitch}]
            rect metal6 [expr {$x - 1.0}] $cy [expr {$x + 1.0}] $cy_last
        }
    }

    rect metal6 [expr {$cx - 1.0}] [expr {$y1 - 3.0}] [expr {$cx + 1.0}] [expr {$y1 + 2.0}]
    rect via5 [expr {$cx - 0.6}] [expr {$y1 - 2.6}] [expr {$cx + 0.6}] [expr {$y1 - 1.6}]
    riser $top $cx [expr {$y1 - 2.6}] above
    set tab [expr {$x2 - 1.5}]
    rect metal5 [expr {$tab - 0.15}] [expr {$y1 - 0.5}] [expr {$tab + 0.15}] [expr {$y1 + 0.5}]
    riser $bottom $tab [expr {$y1 - 0.5}] above
    return $x2
}

# transistor row: start-up, bias, first stage, output stage
set x 0
set x [mos xsu1 sg13_hv_pmos 40 0.5 1 $x su VAUX VSS VAUX]
set x [mos xsu2 sg13_hv_nmos 0.6 2 1 $x su VSS na VSS]
set x [mos xsu3 sg13_hv_nmos 10 1 1 $x pb VSS su VSS]
set x [mos xref1 sg13_hv_nmos 0.6 $reference_finger 1 $x nb VSS na VSS]
set x [mos xref2 sg13_hv_nmos 0.6 $reference_finger 1 $x pb na nb VSS]
set x [mos xrefp1 sg13_hv_pmos 0.5 $reference_finger 1 $x pb VAUX pb VAUX]
set x [mos xrefp2 sg13_hv_pmos 0.5 $reference_finger 1 $x nb VAUX pb VAUX]
set x [mos xtail sg13_hv_pmos 0.5 [finger xtail] $fingers(xtail) $x VAUX tail pb VAUX]

# input pair, common centroid between dummies
set pair_finger [finger xin]
set pair_units [expr {$fingers(xin) / 2}]
set x [mos xindummy1 sg13_hv_pmos 0.5 $pair_finger 1 $x tail tail tail tail]
set x [mos xin1a sg13_hv_pmos 0.5 $pair_finger $pair_units $x tail d1 FB tail]
set x [mos xin2a sg13_hv_pmos 0.5 $pair_finger $pair_units $x tail o1 plus tail]
set x [mos xin2b sg13_hv_pmos 0.5 $pair_finger $pair_units $x tail o1 plus tail]
set x [mos xin1b sg13_hv_pmos 0.5 $pair_finger $pair_units $x tail d1 FB tail]
set x [mos xindummy2 sg13_hv_pmos 0.5 $pair_finger 1 $x tail tail tail tail]

set x [mos xld1 sg13_hv_nmos 0.6 [finger xld] $fingers(xld) $x d1 VSS d1 VSS]
set x [mos xld2 sg13_hv_nmos 0.6 [finger xld] $fingers(xld) $x o1 VSS d1 VSS]
set x [mos xout sg13_hv_nmos 0.6 [finger xout] $fingers(xout) $x VSS out o1 VSS]
set x [mos xoutp sg13_hv_pmos 0.5 [finger xoutp] $fingers(xoutp) $x VAUX out pg VAUX]
set x [mos xrepp sg13_hv_pmos 0.5 [finger xrepp] $fingers(xrepp) $x VAUX VREP pb VAUX]

set row_right $x

# Channel tracks, bottom up. VSS and VAUX carry the cell's 1.5 mA over its
# whole width, and with wire resistance 1.5 um tracks put the replica's
# source about 30 mV above the VSS port, which VREP and VG then follow.
set tracks {
    VSS 6.0 VAUX 6.0 pb 0.4 pg 0.4 nb 0.4 na 0.4 su 0.4 rd 2.0 VREP 2.0 tail 0.4
    d1 0.4 o1 0.4 FB 0.4 plus 0.4 TAP 0.4 out 2.0 cz 0.4 VDD 0.4
}
set widest $m2_finger
foreach name [array names fingers] {
    set widest [expr {max($widest, [finger $name])}]
}
set y [expr {$widest / 2.0 + 3.0}]
foreach {net width} $tracks {
    set track($net) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + 0.5}]
}
set row_low [expr {$y + 5.0}]

# resistor row
set x 2
set x [expr {[capacitor xcpb $cap_unit {1 1} $x $row_low VAUX pb] + 3}]

set rref_left [resistor xrref1 rppd 1 [expr {$rref_length / 2.0}] $x $row_low na {} jumper]
set rref_right [resistor xrref2 rppd 1 [expr {$rref_length / 2.0}] [expr {$x + 2.5}] $row_low VSS {} jumper]
set x [expr {$x + 6}]

# Adder and feedback dividers, two segments each, mirrored about the centre
# (A B C D D C B A) between dummies; the upper ends meet in nested jumpers
resistor xrdummy1 rhigh 1 [expr {$rhigh_length / 2.0}] $x $row_low VSS VSS riser
set x [expr {$x + 2.5}]
set order {
    xrsum1a VDD xrsum2a VREP xrfb1a out xrfb2a TAP
    xrfb2b VSS xrfb1b TAP xrsum2b plus xrsum1b plus
}
set top_ends {}
foreach {name low_net} $order {
    lappend top_ends [resistor $name rhigh 1 [expr {$rhigh_length / 2.0}] $x $row_low $low_net {} jumper]
    set x [expr {$x + 2.5}]
}
resistor xrdummy2 rhigh 1 [expr {$rhigh_length / 2.0}] $x $row_low VSS VSS riser
set x [expr {$x + 4}]

# pull-up bias resistor, two segments
set rab_left [resistor xrab1 rhigh 1 [expr {$rhigh_length / 2.0}] $x $row_low pg {} jumper]
set rab_right [resistor xrab2 rhigh 1 [expr {$rhigh_length / 2.0}] [expr {$x + 2.5}] $row_low pb {} jumper]
set x [expr {$x + 6}]

proc jumper {left right level} {
    lassign $left x1 y
    lassign $right x2
    set y1 [expr {$y - 0.3}]
    set y2 [expr {$y + 0.8 * $level + 0.8}]
    rect metal2 [expr {$x1 - 0.15}] $y1 [expr {$x1 + 0.15}] [expr {$y2 + 0.4}]
    rect metal2 [expr {$x2 - 0.15}] $y1 [expr {$x2 + 0.15}] [expr {$y2 + 0.4}]
    rect metal2 [expr {$x1 - 0.15}] $y2 [expr {$x2 + 0.15}] [expr {$y2 + 0.4}]
}
for {set k 0} {$k < 4} {incr k} {
    jumper [lindex $top_ends $k] [lindex $top_ends [expr {7 - $k}]] [expr {3 - $k}]
}
jumper $rref_left $rref_right 0
jumper $rab_left $rab_right 0

# divider capacitors, output stage compensation, replica drop
set x [expr {[capacitor xcsum1 18 {1 1} $x $row_low VDD plus] + 3}]
set x [expr {[capacitor xcsum2 18 {1 1} $x $row_low VREP plus] + 3}]
set x [expr {[capacitor xcfb1 18 {1 1} $x $row_low out TAP] + 3}]
set x [expr {[capacitor xcfb2 18 {1 1} $x $row_low TAP VSS] + 3}]
resistor xrz rppd 1 $rz_length $x $row_low o1 cz riser
set x [expr {$x + 4}]
set x [expr {[capacitor xcc 28 {1 1} $x $row_low cz out] + 3}]
set x [expr {[capacitor xcab $coupling_unit $coupling_grid $x $row_low o1 pg] + 3}]

# The replica's 375 uA runs through xrdrop, so wire in series with it moves
# VREP: its stubs and 0.3 um risers added about 110 ohm (40 mV) on the rd
# side. Both heads are strapped over their width down to wide tracks.
lassign [resistor xrdrop rppd 4 3.42 $x $row_low rd {} jumper] drop_x drop_top
set drop_x1 [expr {$drop_x - 2.0}]
set drop_x2 [expr {$drop_x + 2.0}]
lassign $track(rd) rd_y1 rd_y2
lassign $track(VREP) vrep_y1 vrep_y2
rect metal2 $drop_x1 [expr {$row_low - 1.0}] $drop_x2 [expr {$row_low + 0.3}]
via_stack {m3c via3 via4} $drop_x1 [expr {$row_low - 1.0}] $drop_x2 [expr {$row_low - 0.4}]
rect metal5 $drop_x1 $rd_y1 $drop_x2 [expr {$row_low - 0.4}]
rect via4 $drop_x1 $rd_y1 $drop_x2 $rd_y2
set side_x1 [expr {$drop_x2 + 0.4}]
set side_x2 [expr {$drop_x2 + 1.9}]
rect metal2 $drop_x1 [expr {$drop_top - 0.3}] $side_x2 [expr {$drop_top + 1.0}]
via_stack {m3c via3 via4} $side_x1 [expr {$drop_top + 0.4}] $side_x2 [expr {$drop_top + 1.0}]
rect metal5 $side_x1 $vrep_y1 $side_x2 [expr {$drop_top + 0.4}]
rect via4 $side_x1 $vrep_y1 $side_x2 $vrep_y2
set x [expr {$x + 7}]
for {set k 1} {$k <= $vrep_cap_arrays} {incr k} {
    set x [expr {[capacitor xcrep$k $cap_unit $vrep_cap_grid $x $row_low VREP VSS] + 3}]
}

# Isolation resistor. Its wiring adds to its 16.5 ohm, so both heads are
# strapped over their whole 20 um: the lower one down to the out track on
# Metal5 with via arrays, the upper one up into the VG pad, where the port is.
lassign [resistor xriso rppd 20 1 $x $row_low out {} jumper] riso_x riso_top
set riso_x1 [expr {$riso_x - 10}]
set riso_x2 [expr {$riso_x + 10}]
set riso_bottom [expr {$riso_top - 1.86}]
rect metal2 $riso_x1 [expr {$riso_bottom - 1.0}] $riso_x2 [expr {$riso_bottom + 0.3}]
via_stack {m3c via3 via4} $riso_x1 [expr {$riso_bottom - 1.0}] $riso_x2 [expr {$riso_bottom - 0.4}]
lassign $track(out) out_y1 out_y2
rect metal5 $riso_x1 $out_y1 $riso_x2 [expr {$riso_bottom - 0.4}]
rect via4 $riso_x1 $out_y1 $riso_x2 $out_y2

# The out track runs about 300 um from the output stage to xriso, so a
# TopMetal1 strap over the channel carries the output current beside it.
# It stays 1.64 um (TM1.b) under the capacitors' TopMetal1 tabs.
set outp_x -1e9
foreach entry $risers {
    lassign $entry net riser_x riser_y from
    if {$net eq "out" && $from eq "below"} {
        set outp_x [expr {max($outp_x, $riser_x)}]
    }
}
set strap_y1 [expr {$out_y1 - 8.0}]
set strap_y2 [expr {$out_y2 + 2.0}]
rect metal6 [expr {$outp_x - 1.0}] $strap_y1 $riso_x2 $strap_y2
rect via5 [expr {$riso_x1 + 0.5}] [expr {$out_y1 + 0.5}] [expr {$riso_x2 - 0.5}] [expr {$strap_y2 - 0.5}]
via_stack {via4 metal5} [expr {$outp_x - 1.0}] $out_y1 [expr {$outp_x + 1.0}] $out_y2
rect via5 [expr {$outp_x - 0.5}] [expr {$out_y1 + 0.5}] [expr {$outp_x + 0.5}] [expr {$out_y2 - 0.5}]

set vg_pad [list $riso_x1 [expr {$riso_top + 0.4}] $riso_x2 [expr {$riso_top + 6.0}]]
rect metal2 $riso_x1 [expr {$riso_top - 0.3}] $riso_x2 [lindex $vg_pad 3]
via_stack {m3c via3 via4} {*}$vg_pad
set x [expr {$x + 23}]

# Replica in M2's finger with a dummy finger on each side, pushed to the
# right edge under Cbyp, which is the edge that faces the switch pair
set replica_fingers [expr {$total(xrep) / $m2_finger}]
set replica_span [expr {($replica_fingers + 2) * [pitch 0.45] + 6 * (0.51 + 1.6) + 3 * 1.5}]
set x [expr {max($x, $row_right + $replica_span) - $replica_span + 1.5}]
set x [mos xrepdummy1 sg13_hv_nmos 0.45 $m2_finger 1 $x VSS VSS VSS VSS]
set x [mos xrep sg13_hv_nmos 0.45 $m2_finger $replica_fingers $x VSS rd rd VSS]
set x [mos xrepdummy2 sg13_hv_nmos 0.45 $m2_finger 1 $x VSS VSS VSS VSS]

# risers and tracks
foreach {net width} $tracks {
    set low($net) 1e9
    set high($net) -1e9
}
foreach entry $risers {
    lassign $entry net x y from
    lassign $track($net) y1 y2
    if {$from eq "below"} {
        rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y2
        rect via3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    } else {
        rect metal5 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y
        rect via4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
    set low($net) [expr {min($low($net), $x)}]
    set high($net) [expr {max($high($net), $x)}]
}
set index 1
foreach net {VDD VG VREP VAUX VSS FB TAP} {
    if {$net eq "VG"} {
        port_label VG metal5 {*}$vg_pad $index
    } else {
        lassign $track($net) y1 y2
        set x1 [expr {min($low($net) - 0.5, -1.0)}]
        rect metal4 $x1 $y1 [expr {$high($net) + 0.5}] $y2
        port_label $net metal4 $x1 $y1 [expr {$x1 + 0.8}] $y2 $index
    }
    incr index
}
foreach {net width} $tracks {
    lassign $track($net) y1 y2
    rect metal4 [expr {$low($net) - 0.5}] $y1 [expr {$high($net) + 0.5}] $y2
}

select top cell
gds write ../gds/gate_control_core.gds

writeall force
quit -noprompt
