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

# Read the rectangles of one layer from a saved cell, in um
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

# Drop a via1 with its metal1 landing
proc ring_inject::via1 {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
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
    lassign [lindex $columns 0] first_x column_low column_high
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
    return $used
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
        set right -1e9
        foreach pad $pads {
            lassign $pad x1 y1 x2 y2
            set left [expr {min($left, $x1)}]
            set right [expr {max($right, $x2)}]
        }
        set low [expr {$y + $y1 - 0.03}]
        set high [expr {$y + $y2 + 0.03}]
        set strap_right [expr {$x + $right + 0.06}]
        if {$bar_x ne ""} {
            set strap_right [expr {$bar_x + 0.1}]
        }
        paint_box metal1 [expr {$x + $left - 0.06}] $low $strap_right $high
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
    ring_inject::make_device ring_inject_xm10 sky130_fd_pr__pfet_01v8_lvt {w 8 l 0.35 nf 4 guard 1 topc 1 botc 0}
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

    # Floorplan positions
    set height 27.4
    set rail 0.5
    set switch_y 10.0
    set series_x 3.8
    set upper_series_y 13.7
    set lower_series_y 6.3
    set switch_p_x 10.2
    set switch_n_x 13.75
    set divider_x 10.4
    set divider_y 21.9
    set cap_y 23.9
    set nw_cap_x 4.6
    set pw_cap_x 12.7

    # Place the series poly and the switch
    ring_inject::place ring_inject_series $series_x $upper_series_y 90
    ring_inject::place ring_inject_series $series_x $lower_series_y 90
    ring_inject::place ring_inject_xm10 $switch_p_x $switch_y
    ring_inject::place ring_inject_xm9 $switch_n_x $switch_y

    # Paint the deep n-well, its n-well ring and the isolated p-well
    # The deep n-well stays at least 4.5 um inside the left, top and bottom edges, so that
    # a neighbour's n-well (nwell.7) and the second copy of this cell (dnwell.3) keep clear.
    set deep_left 8.0
    set deep_right 16.13
    set deep_bottom 5.0
    set deep_top 15.0
    set hole_left [expr {$switch_p_x + 2.2}]
    set hole_right [expr {$deep_right - 1.03}]
    set hole_bottom [expr {$deep_bottom + 1.03}]
    set hole_top [expr {$deep_top - 1.03}]
    ring_inject::paint_box dnwell $deep_left $deep_bottom $deep_right $deep_top
    ring_inject::paint_box nwell [expr {$deep_left - 0.4}] [expr {$deep_bottom - 0.4}] \
        [expr {$deep_right + 0.4}] [expr {$deep_top + 0.4}]
    ring_inject::paint_box pwell $hole_left $hole_bottom $hole_right $hole_top

    # Place the divider and the two well caps
    ring_inject::place ring_inject_divider $divider_x $divider_y 90
    ring_inject::place ring_inject_cap $nw_cap_x $cap_y
    ring_inject::place ring_inject_cap $pw_cap_x $cap_y

    # Place the driver columns, left to right XM7/XM8, XM12/XM11, XM1/XM4 and XM3/XM6
    # The first column starts 4.5 um right of the deep n-well, the spacing that an n-well
    # on another net needs from it (nwell.7).
    set nmos_y 3.5
    set pmos_y 23.8
    set column_x 20.9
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
    set place_x(xm10) $switch_p_x
    set place_y(xm10) $switch_y
    set place_x(xm9) $switch_n_x
    set place_y(xm9) $switch_y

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
    ring_inject::paint_box nwell $driver_left $well_bottom [expr {$column_x}] $well_top

    puts "ring_inject: wiring supplies"

    # Draw the supply rails
    ring_inject::paint_box metal1 0 0 $width $rail
    ring_inject::paint_box metal1 0 [expr {$height - $rail}] $width $height

    # Tie every guard ring to its supply
    foreach name {xm8 xm11 xm4 xm6} {
        ring_inject::tie_guard $shape($name) $place_x($name) $place_y($name) bottom 0.25
    }
    foreach name {xm7 xm12 xm1 xm3} {
        ring_inject::tie_guard $shape($name) $place_x($name) $place_y($name) top [expr {$height - 0.25}]
    }

    # Strap the driver columns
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
    foreach pair {{xm4 xm1 inj 12.0} {xm6 xm3 q4 10.0}} {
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
    set a_y 11.1
    set b_y 8.8
    set switch_columns {}
    foreach column [dict get $shape(xm10) columns] {
        lappend switch_columns [expr {$switch_p_x + [lindex $column 0]}]
    }
    set xm9_columns {}
    foreach column [dict get $shape(xm9) columns] {
        lappend xm9_columns [expr {$switch_n_x + [lindex $column 0]}]
    }
    set series_inner_x [expr {$series_x + 2.9}]
    set series_outer_x [expr {$series_x - 2.7}]
    ring_inject::column_line $switch_columns 0 $a_y $series_inner_x [lindex $xm9_columns 0]
    ring_inject::column_line $switch_columns 1 $b_y $series_inner_x [lindex $xm9_columns 1]
    ring_inject::via1 [lindex $xm9_columns 0] $a_y
    ring_inject::via1 [lindex $xm9_columns 1] $b_y
    ring_inject::via1 $series_inner_x $a_y
    ring_inject::via1 $series_inner_x $b_y

    # Bring op and on to the left edge
    ring_inject::via1 $series_outer_x $upper_series_y
    ring_inject::via1 $series_outer_x $lower_series_y
    ring_inject::paint_box metal2 0 [expr {$upper_series_y - 0.13}] $series_outer_x [expr {$upper_series_y + 0.13}]
    ring_inject::paint_box metal2 0 [expr {$lower_series_y - 0.13}] $series_outer_x [expr {$lower_series_y + 0.13}]
    set pin(op) [list metal2 0 [expr {$upper_series_y - 0.13}] 0.4 [expr {$upper_series_y + 0.13}]]
    set pin(on) [list metal2 0 [expr {$lower_series_y - 0.13}] 0.4 [expr {$lower_series_y + 0.13}]]

    # Strap the switch gate and run injb to the driver
    set gate_pads [lsort -real -index 0 [dict get $shape(xm10) top_pads]]
    set injb_low [expr {$switch_y + [lindex $gate_pads 0 1] - 0.03}]
    set injb_high [expr {$switch_y + [lindex $gate_pads 0 3] + 0.03}]
    set injb_y [expr {($injb_low + $injb_high) / 2.0}]
    ring_inject::paint_box metal1 [expr {$switch_p_x + [lindex $gate_pads 0 0] - 0.06}] $injb_low \
        [expr {$injb_link_x + 0.13}] $injb_high
    ring_inject::via1 $injb_link_x $injb_y

    # Run injn from the driver down to the n-channel switch gate
    set xm9_pad [lindex [dict get $shape(xm9) top_pads] 0]
    set injn_drop_y 12.5
    ring_inject::paint_box metal2 [expr {$switch_n_x - 0.13}] [expr {$injb_y - 0.13}] \
        $injn_link_x [expr {$injb_y + 0.13}]
    ring_inject::paint_box metal2 [expr {$switch_n_x - 0.13}] [expr {$injn_drop_y - 0.13}] \
        [expr {$switch_n_x + 0.13}] [expr {$injb_y + 0.13}]
    ring_inject::via1 $switch_n_x $injn_drop_y
    ring_inject::paint_box metal1 [expr {$switch_n_x - 0.07}] [expr {$switch_y + [lindex $xm9_pad 1]}] \
        [expr {$switch_n_x + 0.07}] $injn_drop_y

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

    # Tie the isolated p-well through the XM9 guard ring
    lassign [dict get $shape(xm9) guard] guard_left guard_bottom guard_right guard_top
    set pw_x [expr {$switch_n_x + $guard_left + 0.24}]
    set pw_tap_y [expr {$switch_y + $guard_top - 0.085}]
    ring_inject::paint_box mcon [expr {$pw_x - 0.085}] [expr {$pw_tap_y - 0.085}] [expr {$pw_x + 0.085}] [expr {$pw_tap_y + 0.085}]
    ring_inject::paint_box metal1 [expr {$pw_x - 0.21}] [expr {$pw_tap_y - 0.145}] [expr {$pw_x + 0.21}] [expr {$pw_tap_y + 0.145}]
    ring_inject::via1 $pw_x $pw_tap_y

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
    ring_inject::paint_box metal1 [expr {$head_right_outer - 0.5}] [expr {$row_top - 0.125}] \
        $head_right_outer [expr {$height - $rail}]
    set bottom_row_y [expr {$row_top - 9 * $row_pitch}]
    set strap_left 16.0
    set strap_right 16.6
    ring_inject::paint_box metal1 [expr {$head_right_outer - 0.5}] [expr {$bottom_row_y - 0.125}] \
        17.25 [expr {$bottom_row_y + 0.125}]
    ring_inject::via1 17.05 $bottom_row_y
    ring_inject::via2 16.3 $bottom_row_y
    ring_inject::paint_box metal2 16.3 [expr {$bottom_row_y - 0.16}] 17.05 [expr {$bottom_row_y + 0.16}]

    # Take the pw cap's bottom plate down to vss in metal3
    set cap_bottom [expr {$cap_y - 2.7}]
    ring_inject::paint_box metal3 $strap_left 0 $strap_right [expr {$cap_bottom + 0.5}]
    ring_inject::via2 16.3 0.25
    ring_inject::via1 16.8 0.25
    ring_inject::paint_box metal2 16.3 0.09 16.8 0.41

    # Take the nw cap's bottom plate up to vdd
    set cap_top [expr {$cap_y + 2.7}]
    ring_inject::paint_box metal3 2.0 [expr {$cap_top - 0.1}] 2.6 [expr {$height - 0.05}]
    ring_inject::via2 2.3 [expr {$height - 0.25}]
    ring_inject::via1 2.9 [expr {$height - 0.25}]
    ring_inject::paint_box metal2 2.3 [expr {$height - 0.41}] 2.9 [expr {$height - 0.09}]

    # Bring nw from the cap top plate and the divider to the XM10 guard ring
    # The top plate leaves on metal4. Its metal3 island sits below the caps because
    # unrelated metal3 must stay 1.34 um from every cap (capm.11).
    set island_y 19.4
    set plate_bottom [expr {$cap_y - 2.305}]
    ring_inject::paint_box metal4 5.6 [expr {$island_y - 0.3}] 6.1 [expr {$plate_bottom + 0.2}]
    ring_inject::via3 5.85 [expr {$island_y - 0.1}]
    ring_inject::paint_box metal3 5.6 [expr {$island_y - 0.35}] 6.4 [expr {$island_y + 0.45}]
    ring_inject::via2 6.1 [expr {$island_y + 0.2}]
    ring_inject::paint_box metal2 6.1 [expr {$island_y + 0.07}] $nw_x [expr {$island_y + 0.33}]
    ring_inject::via1 $nw_x [expr {$island_y + 0.2}]
    ring_inject::paint_box metal1 [expr {$nw_x - 0.115}] $tap_low [expr {$nw_x + 0.115}] [expr {$joint_y(2) + 0.07}]
    ring_inject::paint_box metal1 [expr {$head_left_outer + 0.4}] [expr {$joint_y(2) - 0.07}] \
        [expr {$nw_x + 0.115}] [expr {$joint_y(2) + 0.07}]

    # Bring pw from the cap top plate and the divider to the XM9 guard ring
    set pw_island_x 13.15
    ring_inject::paint_box metal4 [expr {$pw_island_x - 0.3}] [expr {$island_y - 0.3}] \
        [expr {$pw_island_x + 0.2}] [expr {$plate_bottom + 0.2}]
    ring_inject::via3 [expr {$pw_island_x - 0.05}] [expr {$island_y - 0.1}]
    ring_inject::paint_box metal3 [expr {$pw_island_x - 0.3}] [expr {$island_y - 0.35}] \
        [expr {$pw_island_x + 0.5}] [expr {$island_y + 0.45}]
    ring_inject::via2 [expr {$pw_island_x + 0.2}] [expr {$island_y + 0.2}]
    ring_inject::paint_box metal2 [expr {$pw_x - 0.13}] $pw_tap_y [expr {$pw_x + 0.13}] [expr {$island_y + 0.33}]
    ring_inject::paint_box metal2 [expr {$pw_x - 0.13}] [expr {$island_y + 0.07}] \
        [expr {$head_right_outer - 0.12}] [expr {$island_y + 0.33}]
    ring_inject::paint_box metal2 [expr {$head_right_outer - 0.38}] [expr {$island_y + 0.07}] \
        [expr {$head_right_outer - 0.12}] $joint_y(5)
    ring_inject::via1 [expr {$head_right_outer - 0.25}] $joint_y(5)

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
    foreach cap_x [list $nw_cap_x $pw_cap_x] {
        set plate {}
        foreach value [list [expr {$cap_x - 3.43}] [expr {$cap_y - 2.7}] [expr {$cap_x + 3.43}] [expr {$cap_y + 2.7}]] {
            lappend plate [expr {double([ring_inject::micron $value])}]
        }
        lappend ::leaf_mim(ring_inject) $plate
    }
    puts "ring_inject: saved, size $width x $height um"
}
