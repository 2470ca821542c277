# Ring band bank

namespace eval ring_bank {
    # unit grid, capacitor lower-left corners in um
    variable columns {0.8 5.09 10.18 14.47}
    variable rows {14.49 9.99 5.3 0.8}
    variable width 17.96
    variable height 18.0
    variable plate 2.69

    # rows drawn upside down, so that each pair of rows shares one ground line
    variable flipped {0 1 0 1}

    # code trunks, left edge of each line
    variable trunks {n0 8.35 n1 8.85 n2 9.35}
    variable trunk_width 0.26

    # gate of each slot, row by row from the top, and the pin slots
    variable codes {
        {n2 n2 n2 n2}
        {- n0 n1 n1}
        {- n0 n1 n1}
        {n2 n2 n2 n2}
    }
    variable pin_rows {outp 1 outn 2}

    # pin heights that keep the pin islands 1.34 um off the corner plates
    variable pin_low 5.08
    variable pin_high 12.9
    variable pin_spacing 1.3

    # switch origin inside the unit
    variable switch_x 0.75
    variable switch_y 0.725
}

proc ring_bank::um {value} {
    return [format "%.3fum" $value]
}

proc ring_bank::rounded {values} {
    set result {}
    foreach value $values {
        if {[string is double -strict $value]} {
            set value [expr {round($value * 1000) / 1000.0}]
        }
        lappend result $value
    }
    return $result
}

# Pin heights within the free slots, kept apart by the pin spacing and on the 5 nm grid
proc ring_bank::pin_heights {upper lower} {
    variable pin_low
    variable pin_high
    variable pin_spacing
    set upper [expr {min(max($upper, $pin_low + $pin_spacing), $pin_high)}]
    set lower [expr {min(max($lower, $pin_low), $pin_high - $pin_spacing)}]
    if {$upper - $lower < $pin_spacing} {
        set middle [expr {($upper + $lower) / 2.0}]
        set middle [expr {min(max($middle, $pin_low + $pin_spacing / 2.0), $pin_high - $pin_spacing / 2.0)}]
        set upper [expr {$middle + $pin_spacing / 2.0}]
        set lower [expr {$middle - $pin_spacing / 2.0}]
    }
    return [list [expr {round($upper * 200) / 200.0}] [expr {round($lower * 200) / 200.0}]]
}

proc ring_bank::paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ring_bank::clear_cell {name} {
    load $name
    box -200um -200um 200um 200um
    select area
    delete
    erase labels
    select clear
}

proc ring_bank::place {cell x y {child_x 0} {child_y 0} {orientation 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child [um $child_x] [um $child_y] parent [um $x] [um $y]
}

# Box given in unit coordinates, for a unit at x y that may be upside down
proc ring_bank::paint_unit_box {layer x y flip x1 y1 x2 y2} {
    variable plate
    if {$flip} {
        lassign [list [expr {$plate - $y2}] [expr {$plate - $y1}]] y1 y2
    }
    paint_box $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc ring_bank::pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    return [rounded [list $layer $x1 $y1 $x2 $y2]]
}

# Capacitor with its bottom plate trimmed to the plate outline
# Erase the generator's metal4 take-off of the bottom plate. The unit reaches that plate from
# below through via2, and the take-off would only add to the switch node.
proc ring_bank::draw_capacitor {} {
    variable plate
    clear_cell ring_bank_cap
    box 0um 0um 0um 0um
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $plate l $plate]]

    # locate the bottom plate
    set outline [property FIXED_BBOX]
    set left [expr {[lindex $outline 0] * 0.005}]
    set bottom [expr {[lindex $outline 1] * 0.005}]
    set right [expr {[lindex $outline 2] * 0.005}]

    # erase the take-off
    box [um $right] -10um 10um 10um
    erase via3
    erase metal3
    erase metal4
    save ring_bank_cap
    return [list [expr {$left + 0.2}] [expr {$bottom + 0.2}]]
}

proc ring_bank::draw_switch {} {
    clear_cell ring_bank_switch
    box 0um 0um 0um 0um
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge \
        [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}]
    save ring_bank_switch
}

# One capacitor and its switch, origin at the capacitor's lower-left corner
proc ring_bank::draw_unit {corner} {
    variable switch_x
    variable switch_y
    clear_cell ring_bank_unit
    place ring_bank_cap 0 0 {*}$corner
    place ring_bank_switch $switch_x $switch_y

    # drain down to the via stack
    set drain [expr {$switch_x - 0.22}]
    paint_box metal1 [expr {$drain - 0.115}] -0.1 [expr {$drain + 0.115}] [expr {$switch_y - 0.5}]
    paint_box metal1 [expr {$drain - 0.16}] -0.4 [expr {$drain + 0.16}] -0.08
    paint_box metal2 [expr {$drain - 0.19}] -0.38 [expr {$drain + 0.19}] -0.1

    # climb to the bottom plate beside the capacitor
    paint_box metal3 [expr {$drain - 0.2}] -0.44 [expr {$drain + 0.2}] -0.2
    paint_box via1 [expr {$drain - 0.13}] -0.37 [expr {$drain + 0.13}] -0.11
    paint_box via2 [expr {$drain - 0.14}] -0.38 [expr {$drain + 0.14}] -0.1

    # source out sideways, then down to the ground line
    # The step keeps the ground path 0.8 um from the drain's, so that it loads the switch node less.
    set source [expr {$switch_x + 0.22}]
    paint_box metal1 [expr {$source - 0.115}] -0.08 1.73 [expr {$switch_y - 0.525}]
    paint_box metal1 1.5 -0.94 1.73 -0.08
    save ring_bank_unit
}

# Ground line over a substrate tap, centred on y
proc ring_bank::ground_line {x1 x2 y {bottom ""}} {
    if {$bottom eq ""} {set bottom [expr {$y - 0.16}]}
    paint_box psubdiff [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    paint_box locali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    paint_box psubdiffcont [expr {$x1 + 0.28}] [expr {$y - 0.085}] [expr {$x2 - 0.28}] [expr {$y + 0.085}]
    paint_box viali [expr {$x1 + 0.28}] [expr {$y - 0.085}] [expr {$x2 - 0.28}] [expr {$y + 0.085}]
    paint_box metal1 $x1 $bottom $x2 [expr {$y + 0.16}]
}

proc ring_bank::trunk_edge {name} {
    variable trunks
    return [dict get $trunks $name]
}

# Gate line from a unit to its trunk, on the unit's own track or one track further in
proc ring_bank::gate_line {x y flip code column} {
    variable switch_x
    variable trunk_width
    set pad_left [expr {$switch_x - 0.145}]
    set pad_right [expr {$switch_x + 0.145}]
    set low 1.135
    if {$column == 0 || $column == 3} {
        # step over the neighbour's gate line
        paint_unit_box metal1 $x $y $flip $pad_left $low $pad_right 1.845
        set low 1.585
    }
    set high [expr {$low + 0.26}]
    set trunk_left [expr {[trunk_edge $code] - $x}]
    set trunk_right [expr {$trunk_left + $trunk_width}]
    if {$column < 2} {
        paint_unit_box metal1 $x $y $flip $pad_left $low [expr {$trunk_right + 0.03}] $high
    } else {
        paint_unit_box metal1 $x $y $flip [expr {$trunk_left - 0.03}] $low $pad_right $high
    }
    paint_unit_box via1 $x $y $flip $trunk_left $low $trunk_right $high
}

proc draw_ring_bank {} {
    namespace upvar ring_bank columns columns rows rows flipped flipped width width \
        height height plate plate trunks trunks trunk_width trunk_width codes codes
    set mims {}
    set order $ring_bank::pin_rows

    # place the pins level with the delay cell's outputs when they are known
    # Both cells are taken to share their bottom edge, where each has its vss rail.
    set heights [dict create]
    foreach {name row} $order {
        dict set heights $name [expr {[lindex $rows $row] + $plate / 2.0}]
    }
    if {[info exists ::leaf_pins(ring_cell)]} {
        foreach name {outp outn} {
            set rectangle [dict get $::leaf_pins(ring_cell) $name]
            dict set heights $name [expr {([lindex $rectangle 2] + [lindex $rectangle 4]) / 2.0}]
        }
        if {[dict get $heights outn] > [dict get $heights outp]} {
            set order {outn 1 outp 2}
        }
        set upper [lindex $order 0]
        set lower [lindex $order 2]
        lassign [ring_bank::pin_heights [dict get $heights $upper] [dict get $heights $lower]] high low
        dict set heights $upper $high
        dict set heights $lower $low
    }

    # draw the device cells
    puts "ring_bank: device cells"
    set corner [ring_bank::draw_capacitor]
    ring_bank::draw_switch
    ring_bank::draw_unit $corner

    puts "ring_bank: placing units"
    ring_bank::clear_cell ring_bank
    set units 0
    for {set row 0} {$row < 4} {incr row} {
        set y [lindex $rows $row]
        set flip [lindex $flipped $row]
        for {set column 0} {$column < 4} {incr column} {
            set code [lindex $codes $row $column]
            if {$code eq "-"} continue
            set x [lindex $columns $column]
            if {$flip} {
                ring_bank::place ring_bank_unit $x [expr {$y + $plate}] 0 0 v
            } else {
                ring_bank::place ring_bank_unit $x $y
            }
            lappend mims [ring_bank::rounded [list $x $y [expr {$x + $plate}] [expr {$y + $plate}]]]
            ring_bank::gate_line $x $y $flip $code $column
            incr units
        }
    }
    puts "ring_bank: $units units placed"

    # ground lines between the rows of each half, and the rail
    puts "ring_bank: ground"
    set left [lindex $columns 0]
    foreach {upper lower} {0 1 2 3} {
        set middle [expr {([lindex $rows $upper] + [lindex $rows $lower] + $plate) / 2.0}]
        ring_bank::ground_line $left $width $middle
    }
    set rail_top 0.42
    ring_bank::ground_line 0 $width 0.21 0
    set riser [expr {$width - 0.15}]
    set top_line [expr {([lindex $rows 0] + [lindex $rows 1] + $plate) / 2.0 + 0.16}]
    ring_bank::paint_box metal1 [expr {$riser - 0.4}] 0 $riser $top_line

    # code trunks through the whole height
    puts "ring_bank: code trunks"
    foreach {name x} $trunks {
        ring_bank::paint_box metal2 $x 0 [expr {$x + $trunk_width}] $height
    }

    # join the top plates of each half on metal4
    puts "ring_bank: output plates"
    set top_plate_low 0.195
    set top_plate_high 2.495
    for {set row 0} {$row < 4} {incr row} {
        set y [lindex $rows $row]
        set bar_low [expr {$y + 1.195}]
        set bar_high [expr {$y + 1.495}]
        set first [expr {[lindex $codes $row 0] eq "-" ? 1 : 0}]
        set start [expr {[lindex $columns $first] + $top_plate_high}]
        set stop [expr {[lindex $columns 3] + $top_plate_low}]
        ring_bank::paint_box metal4 $start $bar_low $stop $bar_high
    }
    foreach {upper lower} {0 1 2 3} {
        set x [lindex $columns 1]
        ring_bank::paint_box metal4 [expr {$x + 1.195}] [expr {[lindex $rows $lower] + $top_plate_high}] \
            [expr {$x + 1.495}] [expr {[lindex $rows $upper] + $top_plate_low}]
    }

    # take each half to its pin through a metal3 island in the free slot
    # The island sits 1.4 um in from the left edge so that it also clears a neighbour's plates
    # by the 1.34 um of capm.11.
    set pins [dict create]
    set island 1.65
    foreach {name row} $order {
        set bar [expr {[lindex $rows $row] + $plate / 2.0}]
        set y [dict get $heights $name]
        ring_bank::paint_box metal4 [expr {$island - 0.15}] [expr {$bar - 0.15}] \
            [expr {[lindex $columns 1] + $top_plate_low}] [expr {$bar + 0.15}]
        ring_bank::paint_box metal4 [expr {$island - 0.15}] [expr {min($y, $bar)}] \
            [expr {$island + 0.15}] [expr {max($y, $bar)}]
        ring_bank::paint_box metal4 [expr {$island - 0.25}] [expr {$y - 0.25}] [expr {$island + 0.25}] [expr {$y + 0.25}]
        ring_bank::paint_box metal3 [expr {$island - 0.25}] [expr {$y - 0.25}] [expr {$island + 0.25}] [expr {$y + 0.25}]
        ring_bank::paint_box via3 [expr {$island - 0.16}] [expr {$y - 0.16}] [expr {$island + 0.16}] [expr {$y + 0.16}]
        ring_bank::paint_box via2 [expr {$island - 0.14}] [expr {$y - 0.14}] [expr {$island + 0.14}] [expr {$y + 0.14}]
        ring_bank::paint_box metal2 0 [expr {$y - 0.14}] [expr {$island + 0.2}] [expr {$y + 0.14}]
        dict set pins $name [ring_bank::rounded [list metal2 0 [expr {$y - 0.14}] [expr {$island + 0.2}] [expr {$y + 0.14}]]]

        # The bar runs on to the right edge, where the row's loads can take the output on metal4.
        ring_bank::paint_box metal4 [expr {[lindex $columns 3] + $top_plate_high}] [expr {$bar - 0.15}] $width [expr {$bar + 0.15}]
    }

    # label the ports
    puts "ring_bank: ports"
    foreach name {outp outn} {
        ring_bank::pin $name {*}[dict get $pins $name]
    }
    foreach {name x} $trunks {
        dict set pins $name [ring_bank::pin $name metal2 $x 0 [expr {$x + $trunk_width}] $height]
    }
    dict set pins vss [ring_bank::pin vss metal1 0 0 $width $rail_top]

    # fix the outline
    box 0um 0um [ring_bank::um $width] [ring_bank::um $height]
    property FIXED_BBOX [box values]
    save ring_bank
    puts "ring_bank: saved, $width x $height um"

    set ::leaf_size(ring_bank) [list $width $height]
    set ::leaf_pins(ring_bank) $pins
    set ::leaf_mim(ring_bank) $mims
}
