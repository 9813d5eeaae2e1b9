# Adds the resistor marker layers that Magic leaves out of its GDS: EXTBlock
# (111/0) on rppd and rhigh, and nSD (7/0) on rhigh, each as the resistor's
# GatPoly box grown by 0.18 um, as the kit's PCells draw them.
# Usage: tclsh layout/resistor_layers.tcl FILE.gds

set path [lindex $argv 0]
set in [open $path rb]
set data [read $in]
close $in

proc gds_real {bytes} {
    binary scan $bytes Wu whole
    set first [expr {$whole >> 56}]
    set mantissa [expr {$whole & 0x00ffffffffffffff}]
    set exponent [expr {($first & 0x7f) - 64}]
    set value [expr {$mantissa / double(1 << 56) * pow(16, $exponent)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc boundary {layer box} {
    lassign $box x1 y1 x2 y2
    set xy [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
    return [binary format SccSccSSccSScc 4 0x08 0 6 0x0d 2 $layer 6 0x0e 2 0 \
        [expr {4 + [string length $xy]}] 0x10 3][set xy][binary format Scc 4 0x11 0]
}

set out {}
set position 0
set total [string length $data]
set cell {}
set layer -1
set datatype -1
set grow 0
set added 0
while {$position < $total} {
    binary scan $data @${position}Sucu length type
    set record [string range $data $position [expr {$position + $length - 1}]]
    set body [string range $record 4 end]
    switch -- $type {
        3 {
            set grow [expr {round(0.18e-6 / [gds_real [string range $body 8 15]])}]
        }
        6 {
            set cell [string trimright $body "\0"]
            set poly {}
        }
        13 { binary scan $body S layer }
        14 { binary scan $body S datatype }
        16 {
            if {$layer == 5 && $datatype == 0 && [regexp {^(rppd|rhigh)_} $cell]} {
                binary scan $body I* points
                foreach {x y} $points {
                    if {$poly eq {}} {
                        set poly [list $x $y $x $y]
                    }
                    lassign $poly x1 y1 x2 y2
                    set poly [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] \
                        [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
                }
            }
        }
        17 {
            set layer -1
            set datatype -1
        }
        7 {
            if {[regexp {^(rppd|rhigh)_} $cell]} {
                if {$poly eq {}} {
                    puts stderr "resistor_layers: no GatPoly in $cell"
                    exit 1
                }
                lassign $poly x1 y1 x2 y2
                set box [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
                    [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
                append out [boundary 111 $box]
                if {[string match rhigh_* $cell]} {
                    append out [boundary 7 $box]
                }
                incr added
            }
        }
    }
    append out $record
    if {$length == 0} break
    incr position $length
}

set file [open $path.tmp wb]
puts -nonewline $file $out
close $file
file rename -force $path.tmp $path
puts "resistor_layers: marked $added resistor cells in $path"
