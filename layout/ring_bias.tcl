# Ring bias controller

source [file join [file dirname [info script]] ring_ota.tcl]

# Read the rectangles of one layer from a saved cell, in um
proc ring_bias_rects {cell layer} {
    set handle [open $cell.mag r]
    set text [read $handle]
    close $handle
    set unit 0.01
    if {[regexp {magscale 1 2} $text]} {set unit 0.005}
    set rects {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {[lindex $line 1] eq $layer}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value * $unit}}]
        }
    }
    return $rects
}

proc ring_bias_round {values} {
    return [lmap value $values {expr {round($value * 1000) / 1000.0}}]
}

# Snap a coordinate to the 5 nm grid
proc ring_bias_um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc ring_bias_paint {layer x1 y1 x2 y2} {
    box [ring_bias_um $x1] [ring_bias_um $y1] [ring_bias_um $x2] [ring_bias_um $y2]
    paint $layer
}

proc ring_bias_clear {cell} {
    load $cell
    box values -200000 -200000 200000 200000
    select area
    delete
    erase *
    erase labels
}

# Draw one kit device into a cell of its own and return its bounding box
proc ring_bias_device {cell device params} {
    ring_bias_clear $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    save $cell
    select top cell
    set bbox [lmap value [box values] {expr {$value * 0.005}}]
    set anchor [lrange $bbox 0 1]
    set handle [open $cell.mag r]
    set text [read $handle]
    close $handle
    if {[regexp {FIXED_BBOX (-?\d+) (-?\d+)} $text match fixed_x fixed_y]} {
        set unit [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
        set anchor [list [expr {$fixed_x * $unit}] [expr {$fixed_y * $unit}]]
    }
    return [concat $bbox $anchor]
}

# Place a device cell with its origin at (x, y)
# getcell aligns a cell's fixed bounding box, not its drawn one, to the box corner.
proc ring_bias_place {cell bbox x y} {
    lassign $bbox x1 y1 x2 y2 anchor_x anchor_y
    set left [ring_bias_um [expr {$x + $anchor_x}]]
    set bottom [ring_bias_um [expr {$y + $anchor_y}]]
    box $left $bottom $left $bottom
    getcell $cell
}

proc ring_bias_via1 {x y} {
    ring_bias_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    ring_bias_paint metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc ring_bias_via2 {x y} {
    ring_bias_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    ring_bias_paint metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc ring_bias_via3 {x y} {
    ring_bias_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    ring_bias_paint metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    ring_bias_paint metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Vertical metal1 stub from a device terminal to a track, with its via
proc ring_bias_stub {x y_from y_track} {
    set low [expr {min($y_from, $y_track) - 0.16}]
    set high [expr {max($y_from, $y_track) + 0.16}]
    ring_bias_paint metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    ring_bias_via1 $x $y_track
}

# Pack net spans onto as few tracks as possible, the first nets on tracks of their own
proc ring_bias_tracks {spans {first {}}} {
    set ends {}
    set result [dict create]
    foreach net $first {
        dict set result $net [llength $ends]
        lappend ends 1e9
    }
    set order [lsort -real -index 1 $spans]
    foreach span $order {
        if {[lindex $span 0] in $first} continue
        lassign $span net left right
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 1.0 < $left} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        dict set result $net $chosen
    }
    return [list [llength $ends] $result]
}

proc ring_bias_spans {pins} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] left right
            dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set result {}
    dict for {net span} $spans {
        lappend result [list $net {*}$span]
    }
    return $result
}

proc draw_ring_bias {} {
    set pitch 0.7

    # Resistors, snaked with both heads at the bottom
    # Fold lengths are set so that the l Magic extracts from the flattened GDS, which counts the bends,
    # is within 0.25 % of the schematic. The two-fold units come out 0.24 % long, the nearest a 10 nm
    # step allows, because fold lengths off that step extract several percent wrong.
    set xhigh sky130_fd_pr__res_xhigh_po_0p35
    set resistors {
        xr5  sky130_fd_pr__res_high_po_0p69 19.86 2 {vdd x}
        xr1  xhigh 20.611 8 {vdd r1}
        xr2  xhigh 20.611 8 {r1 r2}
        xr3  xhigh 20.611 8 {r2 vlow}
        xr4  xhigh 20.611 8 {vlow vss}
        xr7  xhigh 20.611 8 {nd ndf}
        xr6  xhigh 4.03 2 {vdd nd}
        xr8  xhigh 1.39 2 {vdd f1}
        xr9  xhigh 1.39 2 {f1 f2}
        xr10 xhigh 1.39 2 {f2 ftap}
        xr11 xhigh 1.39 2 {ftap fb}
    }

    # Transistors, gate contacts at the top only
    set transistors {
        xm2  sky130_fd_pr__nfet_01v8 {w 4 l 0.3 nf 1} vbn {vss s}
        xm5  sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 1} vbn {vss start}
        xm1  sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 nf 1} vdd {s x}
        xm12 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1} startb {vss start}
        xm7  sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1} start {vss startb}
        xm6  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1} start {vdd startb}
        xm8  sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1} start {vss fb}
        xm9  sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 1} start {ftap vlow}
        xm10 sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 nf 1} start {nd ndf}
        xm11 sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 nf 1} startb {nd ndf}
        xm3  sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 2} nd {vss nd vss}
        xm4  sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 2} ndf {vss x vss}
    }

    # Capacitors, top plate net first
    set capacitors {
        xc1 22 22 vbn vss
        xc6 17 17 vlow vss
        xc5 17 17 vlow vdd
        xc9 10 10 start vdd
        xc7 19 22 ndf nd
        xc8 3 22 ndf vss
    }

    # Draw device cells
    puts "ring_bias: drawing device cells"
    set bboxes [dict create]
    foreach {name device fold folds nets} $resistors {
        if {$device eq "xhigh"} {set device $xhigh}
        dict set bboxes $name [ring_bias_device ring_bias_$name $device \
            [list l $fold nx $folds snake 1 guard 0]]
    }
    # Give each pfet an n-tap ring of its own, and leave the nfets to the tap under the ground rail
    foreach {name device params gate strips} $transistors {
        set guard [string match *pfet* $device]
        dict set bboxes $name [ring_bias_device ring_bias_$name $device \
            [dict merge $params [list guard $guard topc 1 botc 0]]]
    }
    foreach {name cap_width cap_length top bottom} $capacitors {
        dict set bboxes $name [ring_bias_device ring_bias_$name sky130_fd_pr__cap_mim_m3_1 \
            [list w $cap_width l $cap_length]]
    }

    puts "ring_bias: drawing the amplifier"
    draw_ring_ota
    lassign $::leaf_size(ring_ota) ota_width ota_height

    ring_bias_clear ring_bias
    puts "ring_bias: placing devices"

    # Give each gate net that also needs the main channel a column, vbn first and vdd last
    set main_nets {vdd vbn vlow}
    foreach {name device fold folds nets} $resistors {lappend main_nets {*}$nets}
    foreach {name device params gate strips} $transistors {lappend main_nets {*}$strips}
    foreach {name cap_width cap_length top bottom} $capacitors {lappend main_nets $top $bottom}
    set gate_nets {vbn}
    foreach {name device params gate strips} $transistors {
        if {$gate ni $gate_nets && $gate in $main_nets} {lappend gate_nets $gate}
    }
    set gate_nets [concat [lsearch -all -inline -not $gate_nets vdd] vdd]
    set main_pins {}
    set column_pins {}
    set x 3.6
    foreach net $gate_nets {
        lappend column_pins [list $net $x]
        set x [expr {$x + 0.8}]
    }

    # Place transistors in a row, sources and drains down, gates up
    set x [expr {$x + 0.4}]
    set gate_pins {}
    set transistor_origin {}
    set row_height 0
    foreach {name device params gate strips} $transistors {
        lassign [dict get $bboxes $name] x1 y1 x2 y2
        set row_height [expr {max($row_height, $y2 - $y1)}]
        set origin [expr {$x - $x1}]
        dict set transistor_origin $name $origin
        set layer [expr {[string match *pfet* $device] ? "pdiffc" : "ndiffc"}]
        set contacts [lsort -real -index 0 [ring_bias_rects ring_bias_$name $layer]]
        foreach contact $contacts net $strips {
            lassign $contact cx1 cy1 cx2 cy2
            lappend main_pins [list $net [expr {$origin + ($cx1 + $cx2) / 2.0}] strip [expr {$cy1 - $y1}]]
        }
        if {[string match *pfet* $device]} {
            lassign [lindex [lsort -real -index 0 [ring_bias_rects ring_bias_$name nsubdiffcont]] 0] rx1 ry1 rx2 ry2
            lappend main_pins [list vdd [expr {$origin + $rx1 - 0.3}] ring \
                [expr {($ry1 + $ry2) / 2.0 - $y1}] [expr {$origin + $rx1}]]
        }
        set gates [ring_bias_rects ring_bias_$name polycont]
        set low [tcl::mathfunc::min {*}[lmap g $gates {lindex $g 0}]]
        set high [tcl::mathfunc::max {*}[lmap g $gates {lindex $g 2}]]
        lassign [lindex $gates 0] gx1 gy1 gx2 gy2
        lappend gate_pins [list $gate [expr {$origin + ($low + $high) / 2.0}] $name \
            [expr {($gy1 + $gy2) / 2.0 - $y1}] [expr {$origin + $low}] [expr {$origin + $high}]]
        set x [expr {$x + $x2 - $x1 + 1.2}]
    }

    # Keep a column for the amplifier's ground and leave room for its pins
    set ota_ground $x
    set ota_left [expr {$x + 0.6 - $ota_width}]
    set ota_right [expr {$ota_left + $ota_width}]

    # Take the amplifier's pins down beside its right edge, the highest one farthest out
    set ota_nets {inp x inn vlow out vbn}
    set ota_order [lsort -real -index 1 [lmap {port net} $ota_nets {
        list $port [lindex [dict get $::leaf_pins(ring_ota) $port] 2]}]]
    set ota_pins {}
    set offset 0.6
    foreach entry $ota_order {
        set port [lindex $entry 0]
        lassign [dict get $::leaf_pins(ring_ota) $port] layer px1 py1 px2 py2
        lappend ota_pins [list [dict get $ota_nets $port] [expr {$ota_right + $offset}] $py1 $py2]
        set offset [expr {$offset + 0.8}]
    }

    # Place resistors in a row, heads down
    set resistor_origin {}
    set x [expr {$ota_right + 3.2}]
    foreach {name device fold folds nets} $resistors {
        lassign [dict get $bboxes $name] x1 y1 x2 y2
        set origin [expr {$x - $x1}]
        dict set resistor_origin $name $origin
        set heads [lsort -real -index 0 [ring_bias_rects ring_bias_$name xpolycontact]]
        foreach head $heads net $nets {
            lassign $head hx1 hy1 hx2 hy2
            lappend main_pins [list $net [expr {$origin + ($hx1 + $hx2) / 2.0}] resistor [expr {$hy1 - $y1}]]
        }
        set x [expr {$x + $x2 - $x1 + 1.4}]
    }
    set right_edge [expr {$x - 1.4}]
    set resistor_height 0
    foreach {name device fold folds nets} $resistors {
        lassign [dict get $bboxes $name] x1 y1 x2 y2
        set resistor_height [expr {max($resistor_height, $y2 - $y1)}]
    }

    # Place capacitors in a row above
    set cap_drops {}
    set cap_origin {}
    set x 0.5
    foreach {name cap_width cap_length top bottom} $capacitors {
        lassign [dict get $bboxes $name] x1 y1 x2 y2
        set origin [expr {$x - $x1}]
        dict set cap_origin $name $origin
        lappend cap_drops [list $bottom [expr {$x + 0.5}] $name plate]
        lappend cap_drops [list $top [expr {$x + 0.2 + $cap_width / 2.0}] $name top]
        set x [expr {$x + $x2 - $x1 + 1.5}]
    }
    set right_edge [expr {max($right_edge, $x - 1.5)}]
    set width [expr {ceil(($right_edge + 0.5) * 10) / 10.0}]

    # Risers to the top edge
    set risers {vbn 0.6 vlow 1.6 vdd 2.6}

    # Assign tracks, vbn between the ground rail and the vss track
    set main_list {}
    foreach pin [concat $main_pins $column_pins] {lappend main_list [lrange $pin 0 1]}
    foreach pin $cap_drops {
        lassign $pin net drop_x name kind
        if {$kind eq "top"} {set drop_x [expr {$drop_x + 0.6}]}
        lappend main_list [list $net $drop_x]
    }
    foreach {net riser_x} $risers {lappend main_list [list $net $riser_x]}
    foreach pin $ota_pins {lappend main_list [lrange $pin 0 1]}
    lappend main_list [list vss $ota_ground]
    set gate_list {}
    foreach pin [concat $gate_pins $column_pins] {lappend gate_list [lrange $pin 0 1]}
    lassign [ring_bias_tracks [ring_bias_spans $main_list] {vbn vss}] main_count main_track
    lassign [ring_bias_tracks [ring_bias_spans $gate_list] {vbn}] gate_count gate_track
    puts "ring_bias: $main_count main and $gate_count gate tracks"

    # Set the heights of rows and channels
    set main_base 1.7
    set main_top [expr {$main_base + ($main_count - 1) * $pitch}]
    set resistor_base [expr {$main_top + 1.2}]
    set cap_base [expr {$main_top + 1.8}]
    set device_base [expr {$main_top + 1.0}]
    set gate_base [expr {$device_base + $row_height + 1.0}]
    set gate_top [expr {$gate_base + ($gate_count - 1) * $pitch}]
    set ota_base [expr {$gate_top + 1.0}]

    # Let the supply rail run over the capacitors and resistors, clear of the amplifier's own metal1
    set top_edge [expr {max($resistor_base + $resistor_height, $ota_base + $ota_height + 2.2)}]
    foreach {name cap_width cap_length top bottom} $capacitors {
        lassign [dict get $bboxes $name] x1 y1 x2 y2
        set top_edge [expr {max($top_edge, $cap_base + $y2 - $y1)}]
    }
    set height [expr {ceil(($top_edge + 0.2) * 10) / 10.0}]
    set main_y [dict create]
    dict for {net track} $main_track {
        dict set main_y $net [expr {$main_base + $track * $pitch}]
    }
    set gate_y [dict create]
    dict for {net track} $gate_track {
        dict set gate_y $net [expr {$gate_base + $track * $pitch}]
    }

    # Place the cells
    foreach {name device fold folds nets} $resistors {
        lassign [dict get $bboxes $name] x1 y1 x2 y2
        ring_bias_place ring_bias_$name [dict get $bboxes $name] \
            [dict get $resistor_origin $name] [expr {$resistor_base - $y1}]
    }
    foreach {name device params gate strips} $transistors {
        lassign [dict get $bboxes $name] x1 y1 x2 y2
        ring_bias_place ring_bias_$name [dict get $bboxes $name] \
            [dict get $transistor_origin $name] [expr {$device_base - $y1}]
    }
    foreach {name cap_width cap_length top bottom} $capacitors {
        lassign [dict get $bboxes $name] x1 y1 x2 y2
        ring_bias_place ring_bias_$name [dict get $bboxes $name] \
            [dict get $cap_origin $name] [expr {$cap_base - $y1}]
    }
    box [ring_bias_um $ota_left] [ring_bias_um $ota_base] [ring_bias_um $ota_left] [ring_bias_um $ota_base]
    getcell ring_ota child 0 0
    puts "ring_bias: wiring"

    # Draw the tracks
    foreach span [ring_bias_spans $main_list] {
        lassign $span net left right
        set y [dict get $main_y $net]
        ring_bias_paint metal2 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
    }
    foreach span [ring_bias_spans $gate_list] {
        lassign $span net left right
        set y [dict get $gate_y $net]
        ring_bias_paint metal2 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
    }

    # Connect resistor heads, drains, sources and the pfet wells down
    foreach pin $main_pins {
        lassign $pin net x kind local_y ring_edge
        set track [dict get $main_y $net]
        if {$kind eq "resistor"} {
            set y [expr {$resistor_base + $local_y}]
            ring_bias_paint locali [expr {$x - 0.175}] [expr {$y - 0.55}] [expr {$x + 0.175}] $y
            ring_bias_paint viali [expr {$x - 0.085}] [expr {$y - 0.4}] [expr {$x + 0.085}] [expr {$y - 0.23}]
            set y [expr {$y - 0.3}]
        } elseif {$kind eq "ring"} {
            set y [expr {$device_base + $local_y}]
            ring_bias_paint locali [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$ring_edge + 0.05}] [expr {$y + 0.17}]
            ring_bias_paint viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        } else {
            set y [expr {$device_base + $local_y + 0.1}]
        }
        ring_bias_stub $x $y $track
        if {$net eq "vss"} {ring_bias_stub $x 0.5 $track}
    }

    # Connect gates up
    foreach pin $gate_pins {
        lassign $pin net x name local_y low high
        set y [expr {$device_base + $local_y}]
        ring_bias_paint metal1 [expr {$low - 0.13}] [expr {$y - 0.13}] [expr {$high + 0.13}] [expr {$y + 0.13}]
        ring_bias_stub $x [expr {$y + 0.03}] [dict get $gate_y $net]
    }

    # Join the channels
    foreach pin $column_pins {
        lassign $pin net x
        ring_bias_stub $x [dict get $gate_y $net] [dict get $main_y $net]
        ring_bias_via1 $x [dict get $gate_y $net]
    }

    # Connect the amplifier
    foreach pin $ota_pins {
        lassign $pin net x y1 y2
        set y1 [expr {$ota_base + $y1}]
        set y2 [expr {$ota_base + $y2}]
        set y [expr {($y1 + $y2) / 2.0}]
        ring_bias_paint metal2 [expr {$ota_right - 0.2}] $y1 [expr {$x + 0.25}] $y2
        ring_bias_via1 $x $y
        ring_bias_stub $x $y [dict get $main_y $net]
    }
    lassign [dict get $::leaf_pins(ring_ota) vss] layer px1 py1 px2 py2
    ring_bias_stub $ota_ground [expr {$ota_base + ($py1 + $py2) / 2.0}] [dict get $main_y vss]
    ring_bias_stub $ota_ground 0.5 [dict get $main_y vss]
    lassign [dict get $::leaf_pins(ring_ota) vdd] layer px1 py1 px2 py2
    set ota_supply [expr {$ota_left + 1.0}]
    ring_bias_paint metal1 [expr {$ota_supply - 0.13}] [expr {$ota_base + $py1}] \
        [expr {$ota_supply + 0.13}] [expr {$height - 0.5}]

    # Drop capacitor plates to their tracks
    foreach pin $cap_drops {
        lassign $pin net x name kind
        set y [dict get $main_y $net]
        if {$kind eq "plate"} {
            ring_bias_paint metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$cap_base + 0.5}]
            ring_bias_via2 $x $y
            if {$net eq "vss"} {ring_bias_stub $x 0.5 $y}
        } else {
            ring_bias_paint metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$cap_base + 1.0}]
            ring_bias_via3 $x $y
            ring_bias_paint metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.82}] [expr {$y + 0.22}]
            ring_bias_via2 [expr {$x + 0.6}] $y
        }
    }

    # Supply rails, the ground rail over a substrate tap
    ring_bias_paint metal1 0 0 $width 1.0
    ring_bias_paint psubdiff 0.3 0.2 [expr {$width - 0.3}] 0.8
    ring_bias_paint psubdiffcont 0.45 0.415 [expr {$width - 0.45}] 0.585
    ring_bias_paint locali 0.4 0.33 [expr {$width - 0.4}] 0.67
    ring_bias_paint viali 0.5 0.415 [expr {$width - 0.5}] 0.585
    ring_bias_paint metal1 0 [expr {$height - 1.0}] $width $height

    # Run the risers up, vbn and vlow onto metal2 across the supply rail
    set pins [dict create]
    foreach {net x} $risers {
        set y [dict get $main_y $net]
        if {$net eq "vdd"} {
            ring_bias_stub $x [expr {$height - 0.5}] $y
        } else {
            set turn [expr {$height - 1.6}]
            ring_bias_stub $x $turn $y
            ring_bias_via1 $x $turn
            ring_bias_paint metal2 [expr {$x - 0.15}] [expr {$turn - 0.2}] [expr {$x + 0.15}] $height
            dict set pins $net [concat metal2 [ring_bias_round [list [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height]]]
        }
    }
    dict set pins vdd [concat metal1 [ring_bias_round [list 0 [expr {$height - 1.0}] $width $height]]]
    dict set pins vss [list metal1 0 0 $width 1.0]

    # Label the ports in schematic order
    set index 1
    foreach net {vbn vlow vdd vss} {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        box [ring_bias_um $x1] [ring_bias_um $y1] [ring_bias_um $x2] [ring_bias_um $y2]
        label $net c $layer
        port make $index
        incr index
    }

    select clear
    save ring_bias
    puts "ring_bias: $width x $height um"

    set ::leaf_size(ring_bias) [list $width $height]
    set ::leaf_pins(ring_bias) $pins
    set mims {}
    foreach {name cap_width cap_length top bottom} $capacitors {
        lassign [dict get $bboxes $name] x1 y1 x2 y2
        set ox [dict get $cap_origin $name]
        set oy [expr {$cap_base - $y1}]
        lappend mims [ring_bias_round [list [expr {$ox + $x1 + 0.2}] [expr {$oy + $y1 + 0.2}] \
            [expr {$ox + $x1 + 0.2 + $cap_width}] [expr {$oy + $y1 + 0.2 + $cap_length}]]]
    }
    set ::leaf_mim(ring_bias) $mims
}
