# Ring injection switch

namespace eval ring_inject {}

# Snap a coordinate to the 5 nm grid
proc ring_inject::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Format a coordinate as um
proc ring_inject::micron {value} {
    return [format %.3f [snap $value]]
}

# Paint one rectangle given in um
proc ring_inject::paint_box {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords "[micron $value]um"
    }
    box {*}$coords
    paint $layer
}

# Empty the edit cell before drawing into it
proc ring_inject::clear_cell {} {
    box -500um -500um 500um 500um
    select area
    delete
    erase labels
    select clear
}

# Read the rectangles of one layer from a saved cell, from 5 nm units to um
proc ring_inject::cell_rects {cell layer} {
    set handle [open [file join [pwd] $cell.mag] r]
    set text [read $handle]
    close $handle
    set rects {}
    set current ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set current $name
        } elseif {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return $rects
}

# Draw one kit device into a cell of its own
proc ring_inject::make_device {cell device parameters} {
    load $cell
    clear_cell
    select top cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    save $cell
    puts "ring_inject: drew $cell ($device $parameters)"
}

# Collect columns, gate pads and guard ring of a transistor cell
proc ring_inject::transistor_shape {cell} {
    set columns {}
    set pads {}
    foreach rect [cell_rects $cell viali] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 > 0.3} {
            lappend columns [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        } else {
            lappend pads $rect
        }
    }
    set columns [lsort -real -index 0 $columns]
    set column_middle [expr {([lindex $columns 0 1] + [lindex $columns 0 2]) / 2.0}]
    set top_pads {}
    set bottom_pads {}
    foreach pad $pads {
        if {[lindex $pad 1] > $column_middle} {
            lappend top_pads $pad
        } else {
            lappend bottom_pads $pad
        }
    }
    set guard_left 1e9
    set guard_right -1e9
    set guard_bottom 1e9
    set guard_top -1e9
    foreach rect [cell_rects $cell locali] {
        lassign $rect x1 y1 x2 y2
        set guard_left [expr {min($guard_left, $x1)}]
        set guard_right [expr {max($guard_right, $x2)}]
        set guard_bottom [expr {min($guard_bottom, $y1)}]
        set guard_top [expr {max($guard_top, $y2)}]
    }
    set well_left $guard_left
    set well_right $guard_right
    foreach layer {nwell pwell} {
        foreach rect [cell_rects $cell $layer] {
            set well_left [expr {min($well_left, [lindex $rect 0])}]
            set well_right [expr {max($well_right, [lindex $rect 2])}]
        }
    }
    return [dict create columns $columns top_pads $top_pads bottom_pads $bottom_pads \
        guard [list $guard_left $guard_bottom $guard_right $guard_top] \
        well [list $well_left $well_right]]
}

# Place a cell with its origin at x y
proc ring_inject::place {cell x y {orientation ""}} {
    set point [list "[micron $x]um" "[micron $y]um"]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent {*}$point
    } else {
        getcell $cell $orientation child 0 0 parent {*}$point
    }
}

# Drop a via1 with its landings, stretched along a vertical or horizontal wire
proc ring_inject::via1 {x y {along vertical}} {
    if {$along eq "vertical"} {
        set half_x 0.13
        set half_y 0.16
    } else {
        set half_x 0.16
        set half_y 0.13
    }
    paint_box metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    paint_box metal2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via2 with its landings
proc ring_inject::via2 {x y} {
    paint_box metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Drop a via3 with its landings
proc ring_inject::via3 {x y} {
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Tie a guard ring corner to a rail with mcon and metal1
proc ring_inject::tie_guard {shape x y corner rail_y} {
    lassign [dict get $shape guard] left bottom right top
    set tie_left [expr {$x + $left + 0.12}]
    set tie_right [expr {$x + $left + 0.35}]
    if {$corner eq "bottom"} {
        set segment_low [expr {$y + $bottom}]
    } else {
        set segment_low [expr {$y + $top - 0.17}]
    }
    set segment_high [expr {$segment_low + 0.17}]
    paint_box mcon [expr {$x + $left + 0.15}] $segment_low [expr {$x + $left + 0.32}] $segment_high
    paint_box metal1 $tie_left [expr {$segment_low - 0.06}] $tie_right [expr {$segment_high + 0.06}]
    if {$corner eq "bottom"} {
        paint_box metal1 $tie_left $rail_y $tie_right $segment_high
    } else {
        paint_box metal1 $tie_left $segment_low $tie_right $rail_y
    }
}

# Find the strap heights and column positions of a placed transistor
proc ring_inject::strap_columns {shape x y} {
    set columns [dict get $shape columns]
    set column_low [lindex $columns 0 1]
    set column_high [lindex $columns 0 2]
    set middle [expr {$y + ($column_low + $column_high) / 2.0}]
    set reach [expr {min(0.9, ($column_high - $column_low) / 2.0 - 0.2)}]
    set low [expr {$middle - $reach}]
    set high [expr {$middle + $reach}]
    set positions {}
    foreach column $columns {
        lappend positions [expr {$x + [lindex $column 0]}]
    }
    return [dict create low $low high $high positions $positions]
}

# Put vias on every other column and join them with one metal2 line
proc ring_inject::column_line {positions parity line_y {extend_left {}} {extend_right {}}} {
    set used {}
    set index 0
    foreach position $positions {
        if {$index % 2 == $parity} {
            via1 $position $line_y
            lappend used $position
        }
        incr index
    }
    set left [expr {[lindex $used 0] - 0.16}]
    set right [expr {[lindex $used end] + 0.16}]
    if {$extend_left ne ""} {
        set left [expr {min($left, $extend_left - 0.13)}]
    }
    if {$extend_right ne ""} {
        set right [expr {max($right, $extend_right + 0.13)}]
    }
    paint_box metal2 $left [expr {$line_y - 0.13}] $right [expr {$line_y + 0.13}]
}

# Strap the gate pads of a placed transistor
# The kit alternates the pads of short multi-finger gates between top and bottom, so
# each side gets its own metal1 strap, and the caller joins both with a bar at bar_x.
proc ring_inject::gate_straps {shape x y bar_x} {
    set straps {}
    foreach side {top_pads bottom_pads} {
        set pads [dict get $shape $side]
        if {[llength $pads] == 0} {
            continue
        }
        set left 1e9
        foreach pad $pads {
            lassign $pad x1 y1 x2 y2
            set left [expr {min($left, $x1)}]
        }
        set low [expr {$y + $y1 - 0.03}]
        set high [expr {$y + $y2 + 0.03}]
        paint_box metal1 [expr {$x + $left - 0.06}] $low [expr {$bar_x + 0.1}] $high
        lappend straps [list $low $high]
    }
    return $straps
}

proc draw_ring_inject {} {
    set cell ring_inject
    puts "ring_inject: drawing device cells"

    # Generate the device cells
    ring_inject::make_device ring_inject_series sky130_fd_pr__res_high_po_5p73 {l 2.1 nx 1 guard 0}
    ring_inject::make_device ring_inject_divider sky130_fd_pr__res_high_po_0p35 {l 7.5 nx 10 guard 0}
    ring_inject::make_device ring_inject_cap sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}
    ring_inject::make_device ring_inject_xm10 sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 8 guard 1 topc 1 botc 0}
    ring_inject::make_device ring_inject_xm9 sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.15 nf 1 guard 1 topc 1 botc 0}
    ring_inject::make_device ring_inject_xm6 sky130_fd_pr__nfet_01v8 {w 3.5 l 0.15 nf 6 guard 1}
    ring_inject::make_device ring_inject_xm4 sky130_fd_pr__nfet_01v8 {w 3.5 l 0.15 nf 4 guard 1}
    ring_inject::make_device ring_inject_xm8 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 1 topc 1 botc 0}
    ring_inject::make_device ring_inject_xm11 sky130_fd_pr__nfet_01v8 {w 1.68 l 0.15 nf 1 guard 1 topc 1 botc 0}
    ring_inject::make_device ring_inject_xm3 sky130_fd_pr__pfet_01v8 {w 3.75 l 0.15 nf 4 guard 1}
    ring_inject::make_device ring_inject_xm1 sky130_fd_pr__pfet_01v8 {w 2.5 l 0.15 nf 4 guard 1}
    ring_inject::make_device ring_inject_xm7 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 1 topc 0 botc 1}
    ring_inject::make_device ring_inject_xm12 sky130_fd_pr__pfet_01v8 {w 3.36 l 0.15 nf 1 guard 1 topc 0 botc 1}

    foreach name {xm10 xm9 xm6 xm4 xm8 xm11 xm3 xm1 xm7 xm12} {
        set shape($name) [ring_inject::transistor_shape ring_inject_$name]
    }

    load $cell
    ring_inject::clear_cell
    puts "ring_inject: placing devices"

    # Take op and on at the delay cell's output heights
    set op_y 5.89
    set on_y 9.0
    if {[info exists ::leaf_pins(ring_cell)]} {
        lassign [dict get $::leaf_pins(ring_cell) outp] layer x1 y1 x2 y2
        set op_y [ring_inject::snap [expr {($y1 + $y2) / 2.0}]]
        lassign [dict get $::leaf_pins(ring_cell) outn] layer x1 y1 x2 y2
        set on_y [ring_inject::snap [expr {($y1 + $y2) / 2.0}]]
    }
    if {$op_y < 1.2 || $op_y > 6.4 || $on_y < 8.6 || $on_y > 13.8} {
        error "ring_inject: output heights $op_y and $on_y miss the series poly heads"
    }
    puts "ring_inject: op at $op_y um, on at $on_y um"

    # Floorplan positions
    set height 15.0
    set rail 0.5
    set series_x 3.8
    set lower_series_y 3.8
    set upper_series_y 11.2
    set switch_y 7.5
    set switch_p_x 11.4
    set switch_n_x 17.5
    set divider_x 27.95
    set divider_y 7.5
    set nw_cap_x 26.95
    set nw_cap_y 11.7
    set pw_cap_x 29.3
    set pw_cap_y 3.3
    set nmos_y 3.4
    set pmos_y 11.5
    set nw_track_y 12.5
    set pw_track_y 3.0
    set injn_y $switch_y
    set driver_injb_y 8.2

    # Place the series poly, op side below, and the switch
    ring_inject::place ring_inject_series $series_x $lower_series_y 90
    ring_inject::place ring_inject_series $series_x $upper_series_y 90
    ring_inject::place ring_inject_xm10 $switch_p_x $switch_y
    ring_inject::place ring_inject_xm9 $switch_n_x $switch_y 90

    # Paint the deep n-well, its n-well ring and the isolated p-well
    # The deep n-well stays 4.5 um inside the left, top and bottom edges, so that a
    # neighbour's n-well (nwell.7) and the second copy of this cell (dnwell.3) keep clear.
    set deep_left 8.0
    set deep_right 21.18
    set deep_bottom 4.5
    set deep_top 10.5
    ring_inject::paint_box dnwell $deep_left $deep_bottom $deep_right $deep_top
    ring_inject::paint_box nwell [expr {$deep_left - 0.4}] [expr {$deep_bottom - 0.4}] \
        [expr {$deep_right + 0.4}] [expr {$deep_top + 0.4}]
    ring_inject::paint_box pwell [expr {$switch_p_x + 3.45}] [expr {$deep_bottom + 1.03}] \
        [expr {$deep_right - 1.03}] [expr {$deep_top - 1.03}]

    # Place the divider and the two well caps
    # The nw cap is mirrored so that its top plate leaves towards the divider's nw end.
    ring_inject::place ring_inject_divider $divider_x $divider_y 90
    ring_inject::place ring_inject_cap $nw_cap_x $nw_cap_y h
    ring_inject::place ring_inject_cap $pw_cap_x $pw_cap_y

    # Place the driver columns, left to right XM7/XM8, XM12/XM11, XM1/XM4 and XM3/XM6
    set column_x 35.0
    set column_pairs {{xm7 xm8 center} {xm12 xm11 center} {xm1 xm4 last} {xm3 xm6 last}}
    foreach pair $column_pairs {
        lassign $pair upper lower align
        if {$align eq "center"} {
            set upper_offset 0.0
            set lower_offset 0.0
        } else {
            set upper_offset [expr {-[lindex [dict get $shape($upper) columns] end 0]}]
            set lower_offset [expr {-[lindex [dict get $shape($lower) columns] end 0]}]
        }
        set left_extent [expr {min([lindex [dict get $shape($upper) well] 0] + $upper_offset, \
            [lindex [dict get $shape($lower) well] 0] + $lower_offset)}]
        set right_extent [expr {max([lindex [dict get $shape($upper) well] 1] + $upper_offset, \
            [lindex [dict get $shape($lower) well] 1] + $lower_offset)}]
        set anchor [expr {$column_x - $left_extent}]
        set place_x($upper) [ring_inject::snap [expr {$anchor + $upper_offset}]]
        set place_x($lower) [ring_inject::snap [expr {$anchor + $lower_offset}]]
        set place_y($upper) $pmos_y
        set place_y($lower) $nmos_y
        ring_inject::place ring_inject_$upper $place_x($upper) $pmos_y
        ring_inject::place ring_inject_$lower $place_x($lower) $nmos_y
        set column_x [ring_inject::snap [expr {$anchor + $right_extent}]]
    }
    set width [ring_inject::snap [expr {$column_x + 0.6}]]

    # Cover the driver p-channel devices with one n-well
    set well_bottom 1e9
    set well_top -1e9
    foreach name {xm7 xm12 xm1 xm3} {
        foreach rect [ring_inject::cell_rects ring_inject_$name nwell] {
            set well_bottom [expr {min($well_bottom, $pmos_y + [lindex $rect 1])}]
            set well_top [expr {max($well_top, $pmos_y + [lindex $rect 3])}]
        }
    }
    set driver_left [expr {$place_x(xm7) + [lindex [dict get $shape(xm7) well] 0]}]
    ring_inject::paint_box nwell $driver_left $well_bottom $column_x $well_top

    puts "ring_inject: wiring supplies"

    # Draw the supply rails
    ring_inject::paint_box metal1 0 0 $width $rail
    ring_inject::paint_box metal1 0 [expr {$height - $rail}] $width $height

    # Tie every driver guard ring to its supply
    foreach name {xm8 xm11 xm4 xm6} {
        ring_inject::tie_guard $shape($name) $place_x($name) $place_y($name) bottom 0.25
    }
    foreach name {xm7 xm12 xm1 xm3} {
        ring_inject::tie_guard $shape($name) $place_x($name) $place_y($name) top [expr {$height - 0.25}]
    }

    # Strap the driver sources to the rails
    foreach name {xm8 xm11 xm4 xm6 xm7 xm12 xm1 xm3} {
        set strap($name) [ring_inject::strap_columns $shape($name) $place_x($name) $place_y($name)]
    }
    foreach name {xm8 xm11 xm6} {
        set positions [dict get $strap($name) positions]
        set line_y [dict get $strap($name) low]
        ring_inject::column_line $positions 0 $line_y
        set drop_x [lindex $positions 0]
        ring_inject::paint_box metal2 [expr {$drop_x - 0.13}] 0.1 [expr {$drop_x + 0.13}] $line_y
        ring_inject::via1 $drop_x 0.25
    }
    foreach name {xm7 xm12 xm1 xm3} {
        set positions [dict get $strap($name) positions]
        set line_y [dict get $strap($name) high]
        ring_inject::column_line $positions 0 $line_y
        set rise_x [lindex $positions 0]
        ring_inject::paint_box metal2 [expr {$rise_x - 0.13}] $line_y [expr {$rise_x + 0.13}] [expr {$height - 0.1}]
        ring_inject::via1 $rise_x [expr {$height - 0.25}]
    }

    puts "ring_inject: wiring the driver"

    # Join mid2 between XM4 and XM6
    set mid2_y [dict get $strap(xm4) high]
    set xm4_positions [dict get $strap(xm4) positions]
    set xm6_positions [dict get $strap(xm6) positions]
    ring_inject::column_line $xm4_positions 0 $mid2_y "" [lindex $xm6_positions end-1]
    ring_inject::column_line $xm6_positions 1 $mid2_y

    # Join injb from XM4, XM1 and XM3
    set injb_link_x [expr {[lindex $xm4_positions 0] - 0.5}]
    set xm4_injb_y [dict get $strap(xm4) low]
    set pmos_injb_y [dict get $strap(xm1) low]
    ring_inject::column_line $xm4_positions 1 $xm4_injb_y $injb_link_x
    ring_inject::column_line [dict get $strap(xm1) positions] 1 $pmos_injb_y $injb_link_x \
        [lindex [dict get $strap(xm3) positions] end-1]
    ring_inject::column_line [dict get $strap(xm3) positions] 1 $pmos_injb_y
    ring_inject::paint_box metal2 [expr {$injb_link_x - 0.13}] [expr {$xm4_injb_y - 0.13}] \
        [expr {$injb_link_x + 0.13}] [expr {$pmos_injb_y + 0.13}]

    # Join injn from XM8 and XM7
    set xm8_positions [dict get $strap(xm8) positions]
    set injn_link_x [expr {[lindex $xm8_positions 0] - 0.5}]
    set xm8_injn_y [dict get $strap(xm8) high]
    set xm7_injn_y [dict get $strap(xm7) low]
    ring_inject::column_line $xm8_positions 1 $xm8_injn_y $injn_link_x
    ring_inject::column_line [dict get $strap(xm7) positions] 1 $xm7_injn_y $injn_link_x
    ring_inject::paint_box metal2 [expr {$injn_link_x - 0.13}] [expr {$xm8_injn_y - 0.13}] \
        [expr {$injn_link_x + 0.13}] [expr {$xm7_injn_y + 0.13}]

    # Join gate from XM11 and XM12 and take it to the top edge
    set xm11_positions [dict get $strap(xm11) positions]
    set gate_link_x [expr {[lindex $xm11_positions end] + 0.5}]
    set xm11_gate_y [dict get $strap(xm11) high]
    set xm12_gate_y [dict get $strap(xm12) low]
    ring_inject::column_line $xm11_positions 1 $xm11_gate_y "" $gate_link_x
    ring_inject::column_line [dict get $strap(xm12) positions] 1 $xm12_gate_y "" $gate_link_x
    ring_inject::paint_box metal2 [expr {$gate_link_x - 0.13}] [expr {$xm11_gate_y - 0.13}] \
        [expr {$gate_link_x + 0.13}] $height

    # Close the gates of the single-finger pairs
    foreach pair {{xm8 xm7} {xm11 xm12}} {
        lassign $pair lower upper
        set lower_pad [lindex [dict get $shape($lower) top_pads] 0]
        set upper_pad [lindex [dict get $shape($upper) bottom_pads] 0]
        set gate_x [expr {$place_x($lower) + ([lindex $lower_pad 0] + [lindex $lower_pad 2]) / 2.0}]
        ring_inject::paint_box metal1 [expr {$place_x($lower) + [lindex $lower_pad 0] - 0.06}] \
            [expr {$nmos_y + [lindex $lower_pad 1] - 0.03}] \
            [expr {$place_x($lower) + [lindex $lower_pad 2] + 0.06}] \
            [expr {$nmos_y + [lindex $lower_pad 3] + 0.03}]
        ring_inject::paint_box metal1 [expr {$place_x($upper) + [lindex $upper_pad 0] - 0.06}] \
            [expr {$pmos_y + [lindex $upper_pad 1] - 0.03}] \
            [expr {$place_x($upper) + [lindex $upper_pad 2] + 0.06}] \
            [expr {$pmos_y + [lindex $upper_pad 3] + 0.03}]
        ring_inject::paint_box metal1 [expr {$gate_x - 0.1}] [expr {$nmos_y + [lindex $lower_pad 1]}] \
            [expr {$gate_x + 0.1}] [expr {$pmos_y + [lindex $upper_pad 3]}]
    }

    # Close the gates of the multi-finger pairs with a bar on their right
    foreach pair {{xm4 xm1 inj 7.0} {xm6 xm3 q4 7.8}} {
        lassign $pair lower upper net pin_y
        set bar_x [expr {[lindex [dict get $strap($lower) positions] end] + 0.39}]
        set lower_straps [ring_inject::gate_straps $shape($lower) $place_x($lower) $nmos_y $bar_x]
        set upper_straps [ring_inject::gate_straps $shape($upper) $place_x($upper) $pmos_y $bar_x]
        set bar_bottom 1e9
        set bar_top -1e9
        foreach strap_span [concat $lower_straps $upper_straps] {
            set bar_bottom [expr {min($bar_bottom, [lindex $strap_span 0])}]
            set bar_top [expr {max($bar_top, [lindex $strap_span 1])}]
        }
        ring_inject::paint_box metal1 [expr {$bar_x - 0.1}] $bar_bottom [expr {$bar_x + 0.1}] $bar_top
        ring_inject::via1 $bar_x $pin_y
        ring_inject::paint_box metal2 [expr {$bar_x - 0.13}] [expr {$pin_y - 0.13}] $width [expr {$pin_y + 0.13}]
        set pin($net) [list metal2 [expr {$width - 0.4}] [expr {$pin_y - 0.13}] $width [expr {$pin_y + 0.13}]]
    }

    puts "ring_inject: wiring the switch"

    # Strap a on the even switch columns and b on the odd ones
    set a_y [expr {$switch_y - 1.5}]
    set b_y [expr {$switch_y + 1.5}]
    set switch_columns {}
    foreach column [dict get $shape(xm10) columns] {
        lappend switch_columns [expr {$switch_p_x + [lindex $column 0]}]
    }
    set a_drop_x [expr {$switch_n_x - 1.1}]
    set b_drop_x [expr {$switch_n_x + 0.5}]
    set series_inner_x [expr {$series_x + 2.9}]
    set series_outer_x [expr {$series_x - 2.7}]
    ring_inject::column_line $switch_columns 0 $a_y $series_inner_x $a_drop_x
    ring_inject::column_line $switch_columns 1 $b_y $series_inner_x $b_drop_x
    ring_inject::via1 $series_inner_x $a_y
    ring_inject::via1 $series_inner_x $b_y

    # Drop a and b onto the bars of the turned XM9
    set xm9_columns [dict get $shape(xm9) columns]
    set b_bar_y [expr {$switch_y - [lindex $xm9_columns 0 0]}]
    set a_bar_y [expr {$switch_y - [lindex $xm9_columns 1 0]}]
    ring_inject::paint_box metal2 [expr {$a_drop_x - 0.13}] [expr {$a_y - 0.13}] \
        [expr {$a_drop_x + 0.13}] [expr {$a_bar_y + 0.13}]
    ring_inject::via1 $a_drop_x $a_bar_y horizontal
    ring_inject::paint_box metal2 [expr {$b_drop_x - 0.13}] [expr {$b_bar_y - 0.13}] \
        [expr {$b_drop_x + 0.13}] [expr {$b_y + 0.13}]
    ring_inject::via1 $b_drop_x $b_bar_y horizontal

    # Bring op and on to the left edge
    ring_inject::via1 $series_outer_x $op_y
    ring_inject::via1 $series_outer_x $on_y
    ring_inject::paint_box metal2 0 [expr {$op_y - 0.13}] $series_outer_x [expr {$op_y + 0.13}]
    ring_inject::paint_box metal2 0 [expr {$on_y - 0.13}] $series_outer_x [expr {$on_y + 0.13}]
    set pin(op) [list metal2 0 [expr {$op_y - 0.13}] 0.4 [expr {$op_y + 0.13}]]
    set pin(on) [list metal2 0 [expr {$on_y - 0.13}] 0.4 [expr {$on_y + 0.13}]]

    # Strap the switch gate and run injb to the driver
    set gate_pads [lsort -real -index 0 [dict get $shape(xm10) top_pads]]
    set injb_low [expr {$switch_y + [lindex $gate_pads 0 1] - 0.03}]
    set injb_high [expr {$switch_y + [lindex $gate_pads 0 3] + 0.03}]
    set injb_y [expr {($injb_low + $injb_high) / 2.0}]
    set injb_via_x 20.9
    set injb_jog_x 34.6
    ring_inject::paint_box metal1 [expr {$switch_p_x + [lindex $gate_pads 0 0] - 0.06}] $injb_low \
        [expr {$injb_via_x + 0.13}] $injb_high
    ring_inject::via1 $injb_via_x $injb_y horizontal
    ring_inject::paint_box metal2 $injb_via_x [expr {$injb_y - 0.13}] [expr {$injb_jog_x + 0.13}] [expr {$injb_y + 0.13}]
    ring_inject::paint_box metal2 [expr {$injb_jog_x - 0.13}] [expr {$driver_injb_y - 0.13}] \
        [expr {$injb_jog_x + 0.13}] [expr {$injb_y + 0.13}]
    ring_inject::via1 $injb_jog_x $driver_injb_y
    ring_inject::paint_box metal1 $injb_jog_x [expr {$driver_injb_y - 0.115}] \
        [expr {$injb_link_x + 0.13}] [expr {$driver_injb_y + 0.115}]
    ring_inject::via1 $injb_link_x $driver_injb_y

    # Run injn from the n-channel switch gate to the driver
    lassign [lindex [dict get $shape(xm9) top_pads] 0] pad_left pad_bottom pad_right pad_top
    set injn_via_x 20.6
    ring_inject::paint_box metal1 [expr {$switch_n_x + $pad_bottom}] [expr {$injn_y - 0.1}] \
        [expr {$injn_via_x + 0.16}] [expr {$injn_y + 0.1}]
    ring_inject::via1 $injn_via_x $injn_y horizontal
    ring_inject::paint_box metal2 $injn_via_x [expr {$injn_y - 0.13}] $injn_link_x [expr {$injn_y + 0.13}]

    puts "ring_inject: wiring the well bias"

    # Tie the n-well ring through the left side of the XM10 guard ring
    lassign [dict get $shape(xm10) guard] guard_left guard_bottom guard_right guard_top
    set nw_x [expr {$switch_p_x + $guard_left + 0.085}]
    set tap_low [expr {$switch_y + $guard_bottom + 0.3}]
    set tap_high [expr {$switch_y + $guard_top - 0.3}]
    ring_inject::paint_box locali [expr {$nw_x - 0.085}] $tap_low [expr {$nw_x + 0.085}] $tap_high
    for {set tap_y [expr {$tap_low + 0.1}]} {$tap_y + 0.17 < $tap_high - 0.1} {set tap_y [expr {$tap_y + 0.36}]} {
        ring_inject::paint_box mcon [expr {$nw_x - 0.085}] $tap_y [expr {$nw_x + 0.085}] [expr {$tap_y + 0.17}]
    }
    ring_inject::paint_box metal1 [expr {$nw_x - 0.115}] $tap_low [expr {$nw_x + 0.115}] $nw_track_y
    ring_inject::via1 $nw_x $nw_track_y

    # Tie the isolated p-well through the lower side of the turned XM9 guard ring
    lassign [dict get $shape(xm9) guard] guard_left guard_bottom guard_right guard_top
    set pw_x [expr {$switch_n_x + 1.0}]
    set pw_tap_low [expr {$switch_y - $guard_right}]
    set pw_tap_high [expr {$pw_tap_low + 0.17}]
    ring_inject::paint_box locali [expr {$pw_x - 0.2}] $pw_tap_low [expr {$pw_x + 0.2}] $pw_tap_high
    ring_inject::paint_box mcon [expr {$pw_x - 0.085}] $pw_tap_low [expr {$pw_x + 0.085}] $pw_tap_high
    ring_inject::paint_box metal1 [expr {$pw_x - 0.2}] [expr {$pw_tap_low - 0.06}] \
        [expr {$pw_x + 0.2}] [expr {$pw_tap_high + 0.06}]
    ring_inject::paint_box metal1 [expr {$pw_x - 0.115}] $pw_track_y [expr {$pw_x + 0.115}] $pw_tap_high
    ring_inject::via1 $pw_x $pw_track_y

    # Join the divider rows in a snake
    set row_pitch 0.83
    set row_top [expr {$divider_y + 3.735}]
    set head_left_outer [expr {$divider_x - 5.8}]
    set head_right_outer [expr {$divider_x + 5.8}]
    for {set row 0} {$row < 9} {incr row} {
        set upper_row_y [expr {$row_top - $row * $row_pitch}]
        set lower_row_y [expr {$upper_row_y - $row_pitch}]
        if {$row % 2 == 0} {
            set joint_left $head_left_outer
        } else {
            set joint_left [expr {$head_right_outer - 0.5}]
        }
        ring_inject::paint_box metal1 $joint_left [expr {$lower_row_y - 0.125}] \
            [expr {$joint_left + 0.5}] [expr {$upper_row_y + 0.125}]
        set joint_y($row) [expr {($upper_row_y + $lower_row_y) / 2.0}]
    }

    # Connect the divider ends to the rails
    set bottom_row_y [expr {$row_top - 9 * $row_pitch}]
    ring_inject::paint_box metal1 [expr {$head_right_outer - 0.5}] [expr {$row_top - 0.125}] \
        $head_right_outer [expr {$height - $rail}]
    ring_inject::paint_box metal1 [expr {$head_right_outer - 0.5}] $rail \
        $head_right_outer [expr {$bottom_row_y + 0.125}]

    # Connect the cap bottom plates to the rails
    ring_inject::paint_box metal3 [expr {$nw_cap_x + 0.05}] [expr {$nw_cap_y + 2.6}] \
        [expr {$nw_cap_x + 0.65}] [expr {$height - 0.05}]
    ring_inject::via2 [expr {$nw_cap_x + 0.35}] [expr {$height - 0.3}]
    ring_inject::via1 [expr {$nw_cap_x + 0.95}] [expr {$height - 0.25}]
    ring_inject::paint_box metal2 [expr {$nw_cap_x + 0.35}] [expr {$height - 0.41}] \
        [expr {$nw_cap_x + 0.95}] [expr {$height - 0.11}]
    ring_inject::paint_box metal3 [expr {$pw_cap_x - 2.3}] 0.05 [expr {$pw_cap_x - 1.7}] [expr {$pw_cap_y - 2.6}]
    ring_inject::via2 [expr {$pw_cap_x - 2.0}] 0.3
    ring_inject::via1 [expr {$pw_cap_x - 1.4}] 0.25
    ring_inject::paint_box metal2 [expr {$pw_cap_x - 2.0}] 0.11 [expr {$pw_cap_x - 1.4}] 0.41

    # Bring nw from the switch and the cap top plate to the divider
    # Each top plate leaves on metal4 around the cap's own bottom-plate strip, and its metal3
    # island stays 0.42 um off the plates and 1.34 um off every cap (capm.11).
    set nw_link_x [expr {$head_left_outer - 0.3}]
    set nw_island_y 8.3
    ring_inject::paint_box metal2 $nw_x [expr {$nw_track_y - 0.13}] $nw_link_x [expr {$nw_track_y + 0.13}]
    ring_inject::via1 $nw_link_x $nw_track_y
    ring_inject::paint_box metal1 [expr {$nw_link_x - 0.115}] $nw_island_y [expr {$nw_link_x + 0.115}] $nw_track_y
    ring_inject::paint_box metal1 $nw_link_x [expr {$joint_y(2) - 0.07}] [expr {$head_left_outer + 0.4}] \
        [expr {$joint_y(2) + 0.07}]
    ring_inject::paint_box metal4 [expr {$nw_cap_x - 1.55}] [expr {$nw_island_y - 0.3}] \
        [expr {$nw_cap_x - 0.95}] [expr {$nw_cap_y - 2.1}]
    ring_inject::paint_box metal4 [expr {$nw_link_x + 0.75}] [expr {$nw_island_y - 0.3}] \
        [expr {$nw_cap_x - 0.95}] [expr {$nw_island_y + 0.3}]
    ring_inject::paint_box metal3 [expr {$nw_link_x + 0.1}] [expr {$nw_island_y - 0.35}] \
        [expr {$nw_link_x + 1.2}] [expr {$nw_island_y + 0.35}]
    ring_inject::via3 [expr {$nw_link_x + 0.95}] $nw_island_y
    ring_inject::via2 [expr {$nw_link_x + 0.4}] $nw_island_y
    ring_inject::via1 $nw_link_x $nw_island_y
    ring_inject::paint_box metal2 [expr {$nw_link_x - 0.13}] [expr {$nw_island_y - 0.19}] \
        [expr {$nw_link_x + 0.59}] [expr {$nw_island_y + 0.19}]

    # Bring pw from the switch and the cap top plate to the divider
    set pw_link_x [expr {$head_right_outer + 0.3}]
    set pw_island_y 6.6
    ring_inject::paint_box metal2 $pw_x [expr {$pw_track_y - 0.13}] $pw_link_x [expr {$pw_track_y + 0.13}]
    ring_inject::via1 $pw_link_x $pw_track_y
    ring_inject::paint_box metal1 [expr {$pw_link_x - 0.115}] $pw_track_y [expr {$pw_link_x + 0.115}] \
        [expr {$joint_y(5) + 0.07}]
    ring_inject::paint_box metal1 [expr {$head_right_outer - 0.4}] [expr {$joint_y(5) - 0.07}] \
        $pw_link_x [expr {$joint_y(5) + 0.07}]
    ring_inject::paint_box metal4 [expr {$pw_cap_x + 0.9}] [expr {$pw_cap_y + 2.1}] \
        [expr {$pw_cap_x + 1.5}] [expr {$pw_island_y + 0.3}]
    ring_inject::paint_box metal4 [expr {$pw_cap_x + 0.9}] [expr {$pw_island_y - 0.3}] \
        [expr {$pw_link_x - 0.45}] [expr {$pw_island_y + 0.3}]
    ring_inject::paint_box metal3 [expr {$pw_link_x - 0.9}] [expr {$pw_island_y - 0.35}] \
        [expr {$pw_link_x - 0.1}] [expr {$pw_island_y + 0.35}]
    ring_inject::via3 [expr {$pw_link_x - 0.65}] $pw_island_y
    ring_inject::via2 [expr {$pw_link_x - 0.3}] $pw_island_y
    ring_inject::via1 $pw_link_x $pw_island_y
    ring_inject::paint_box metal2 [expr {$pw_link_x - 0.49}] [expr {$pw_island_y - 0.19}] \
        [expr {$pw_link_x + 0.13}] [expr {$pw_island_y + 0.19}]

    puts "ring_inject: labelling ports"

    # Label the ports in the schematic's order
    set pin(gate) [list metal2 [expr {$gate_link_x - 0.13}] [expr {$height - 0.4}] [expr {$gate_link_x + 0.13}] $height]
    set pin(vdd) [list metal1 0 [expr {$height - $rail}] $width $height]
    set pin(vss) [list metal1 0 0 $width $rail]
    set ::leaf_pins(ring_inject) [dict create]
    set index 1
    foreach port {inj q4 op on gate vdd vss} {
        lassign $pin($port) layer x1 y1 x2 y2
        set rect [list $layer]
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend rect [expr {double([ring_inject::micron $value])}]
        }
        box {*}[lmap value [lrange $rect 1 end] {format %.3fum $value}]
        label $port center $layer
        port make $index
        dict set ::leaf_pins(ring_inject) $port $rect
        incr index
    }

    select clear
    save $cell
    set ::leaf_size(ring_inject) [list [expr {double([ring_inject::micron $width])}] $height]
    set ::leaf_mim(ring_inject) {}
    foreach center [list [list $nw_cap_x $nw_cap_y] [list $pw_cap_x $pw_cap_y]] {
        lassign $center cap_x cap_y
        set plate {}
        foreach value [list [expr {$cap_x - 3.43}] [expr {$cap_y - 2.7}] [expr {$cap_x + 3.43}] [expr {$cap_y + 2.7}]] {
            lappend plate [expr {double([ring_inject::micron $value])}]
        }
        lappend ::leaf_mim(ring_inject) $plate
    }
    puts "ring_inject: saved, size $width x $height um"
}
