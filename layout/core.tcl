# Drawn core of priclasse: switch_pair and gate_control_core

# switch pair sizes (um)
set m1_finger 20
set m1_fingers 40
set m2_finger 20
set m2_fingers 60
set bus_height 10
set gate_strap 1.5
set spine_width 4

# generator pitches and offsets (um), read from the kit's drawn fingers
set pitch(lv) 0.51
set pitch(hv) 0.83
set strip_width(lv) 0.30
set strip_width(hv) 0.38

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# One finger row centred on x = 0 with its gate bar at the top. The ring is
# left open at the top (gtc 0, full_metal 0) so that the Metal1 gate plate can
# leave the row there; a closed ring would trap the gate bar.
proc finger_row {name device flavour finger fingers length cy} {
    global pitch
    set half_width [expr {$fingers / 2 * $pitch($flavour) + 0.51}]
    set half_height [expr {$finger / 2.0 + 0.59}]
    box values [expr {-$half_width}] [expr {$cy - $half_height}] \
        [expr {-$half_width}] [expr {$cy - $half_height}]
    magic::gencell sg13g2::$device $name w $finger l $length nf $fingers \
        conn_gates 1 viagate 0 guard 1 botc 1 gtc 0 full_metal 0
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {($k - $fingers / 2.0) * $pitch($flavour)}]
    }
    return $strips
}

# Metal2 and Metal3 over every contacted strip, stretched to the bus above
# (up) or below (down). Even strips are the outer ones.
proc strips {flavour strips finger cy even_to odd_to bus_below bus_above} {
    global strip_width
    set half [expr {$strip_width($flavour) / 2.0}]
    set bottom [expr {$cy - $finger / 2.0 + 0.07}]
    set top [expr {$cy + $finger / 2.0 - 0.07}]
    set k 0
    foreach x $strips {
        set way [expr {$k % 2 ? $odd_to : $even_to}]
        set x1 [expr {$x - $half}]
        set x2 [expr {$x + $half}]
        rect m3c $x1 [expr {$bottom + 0.05}] $x2 [expr {$top - 0.05}]
        if {$way eq "up"} {
            rect metal2 $x1 $bottom $x2 $bus_above
            rect metal3 $x1 $bottom $x2 $bus_above
        } else {
            rect metal2 $x1 $bus_below $x2 $top
            rect metal3 $x1 $bus_below $x2 $top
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

set row_height(lv) [expr {$m1_finger + 0.7 + $gate_strap + 1.2}]
set row_height(hv) [expr {$m2_finger + 0.7 + $gate_strap + 1.2}]
set m1_row_fingers [expr {$m1_fingers / 2}]
set m2_row_fingers [expr {$m2_fingers / 2}]
set m1_half [expr {$m1_row_fingers / 2 * $pitch(lv)}]
set m2_half [expr {$m2_row_fingers / 2 * $pitch(hv)}]
set half_span [expr {max($m1_half, $m2_half) + 1.0}]
set spine_gap 1.0
set left_spine [expr {-$half_span - $spine_gap - $spine_width}]
set right_spine [expr {$half_span + $spine_gap + $spine_width}]

# rows and buses from the bottom
set y 0
set bus_vss_low [list $y [expr {$y + $bus_height}]]
set y [expr {$y + $bus_height + 1.2 + $m1_finger / 2.0}]
set cy(a) $y
set y [expr {$y + $m1_finger / 2.0 + 0.70 + $gate_strap + 0.5}]
set bus_mid_low [list $y [expr {$y + $bus_height}]]
set y [expr {$y + $bus_height + 1.2 + $m2_finger / 2.0}]
set cy(b) $y
set y [expr {$y + $m2_finger / 2.0 + 0.70 + $gate_strap + 0.5}]
set bus_drain [list $y [expr {$y + $bus_height}]]
set y [expr {$y + $bus_height + 1.2 + $m2_finger / 2.0}]
set cy(c) $y
set y [expr {$y + $m2_finger / 2.0 + 0.70 + $gate_strap + 0.5}]
set bus_mid_high [list $y [expr {$y + $bus_height}]]
set y [expr {$y + $bus_height + 1.2 + $m1_finger / 2.0}]
set cy(d) $y
set y [expr {$y + $m1_finger / 2.0 + 0.70 + $gate_strap + 0.5}]
set bus_vss_high [list $y [expr {$y + $bus_height}]]

# M1 rows, sources on the outer strips
set strips_a [finger_row m1_low sg13_lv_nmos lv $m1_finger $m1_row_fingers 0.13 $cy(a)]
set strips_d [finger_row m1_high sg13_lv_nmos lv $m1_finger $m1_row_fingers 0.13 $cy(d)]

# M2 rows, drains on the inner strips
set strips_b [finger_row m2_low sg13_hv_nmos hv $m2_finger $m2_row_fingers 0.45 $cy(b)]
set strips_c [finger_row m2_high sg13_hv_nmos hv $m2_finger $m2_row_fingers 0.45 $cy(c)]

strips lv $strips_a $m1_finger $cy(a) down up [lindex $bus_vss_low 1] [lindex $bus_mid_low 0]
strips hv $strips_b $m2_finger $cy(b) down up [lindex $bus_mid_low 1] [lindex $bus_drain 0]
strips hv $strips_c $m2_finger $cy(c) up down [lindex $bus_drain 1] [lindex $bus_mid_high 0]
strips lv $strips_d $m1_finger $cy(d) up down [lindex $bus_mid_high 1] [lindex $bus_vss_high 0]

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
    rect $layer [expr {$right_spine - $spine_width}] $gate_low(b) $right_spine $gate_high(c)
}

# Both VSS buses and both MID buses are joined on TopMetal2, over the DRAIN bus
proc top_strap {x1 y1 x2 y2 joins} {
    rect metal7 $x1 $y1 $x2 $y2
    foreach span $joins {
        rect via6 [expr {$x1 + 0.5}] [expr {[lindex $span 0] + 0.5}] \
            [expr {$x2 - 0.5}] [expr {[lindex $span 1] - 0.5}]
    }
}
top_strap [expr {-$half_span}] [lindex $bus_vss_low 0] [expr {-$half_span + 6}] [lindex $bus_vss_high 1] \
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

# ports
set bus_label_x1 [expr {-$half_span + 1}]
set bus_label_x2 [expr {-$half_span + 3}]
port_label GSW metal1 $left_spine $gate_low(a) [expr {$left_spine + $spine_width}] [expr {$gate_low(a) + $gate_strap}] 1
port_label VG metal1 [expr {$right_spine - $spine_width}] $gate_low(b) $right_spine [expr {$gate_low(b) + $gate_strap}] 2
port_label MID metal6 $bus_label_x1 [expr {[lindex $bus_mid_low 0] + 1}] $bus_label_x2 [expr {[lindex $bus_mid_low 1] - 1}] 3
port_label DRAIN metal6 $bus_label_x1 [expr {[lindex $bus_drain 0] + 1}] $bus_label_x2 [expr {[lindex $bus_drain 1] - 1}] 4
port_label VSS metal6 $bus_label_x1 [expr {[lindex $bus_vss_low 0] + 1}] $bus_label_x2 [expr {[lindex $bus_vss_low 1] - 1}] 5

select top cell
writeall force
gds write ../gds/switch_pair.gds
quit -noprompt
