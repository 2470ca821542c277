# Ring voltage-swing controller

source [file join [file dirname [info script]] ring_ota.tcl]

namespace eval ring_swing {}

proc ring_swing::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc ring_swing::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a square of the given half size around a point
proc ring_swing::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ring_swing::via1 {x y} {
    square metal1 $x $y 0.19
    square metal2 $x $y 0.19
    square via1 $x $y 0.13
}

proc ring_swing::via2 {x y} {
    square metal2 $x $y 0.23
    square metal3 $x $y 0.23
    square via2 $x $y 0.14
}

proc ring_swing::via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

proc ring_swing::clear {cell} {
    load $cell
    box -1000um -1000um 1000um 1000um
    select area
    delete
    erase labels
}

proc ring_swing::device {cell device parameters} {
    clear $cell
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    sky130::sky130_fd_pr__${device}_draw [dict merge $defaults $parameters]
    save $cell
}

proc ring_swing::place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc ring_swing::pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    set rectangle [list $layer]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend rectangle [expr {round($value * 200) / 200.0}]
    }
    return $rectangle
}

proc draw_ring_swing {} {
    puts "Drawing ring_swing"
    draw_ring_ota

    # Draw the device cells
    set mos {nf 1 guard 0}
    ring_swing::device ring_swing_load pfet_01v8 [dict merge $mos {w 1 l 0.3 topc 1 botc 0}]
    ring_swing::device ring_swing_pair nfet_01v8_lvt [dict merge $mos {w 1 l 0.15 topc 0 botc 1}]
    ring_swing::device ring_swing_tail nfet_01v8 [dict merge $mos {w 4 l 0.3 topc 1 botc 0}]
    ring_swing::device ring_swing_tuned nfet_01v8 [dict merge $mos {w 1 l 1 topc 1 botc 0}]
    ring_swing::device ring_swing_resistor res_high_po_0p69 {w 0.69 l 9.35 nx 8 guard 0}
    ring_swing::device ring_swing_cap cap_mim_m3_1 {w 14 l 14}

    ring_swing::clear ring_swing

    set width 31.8
    set height 16.6
    set rail [expr {$height - 0.6}]

    # Lanes beside the amplifier
    set vlow_x 14.8
    set vpb_x 15.6
    set vlow_turn_y 11.5
    set vlow_port_x 12.5

    # Device columns
    set pair_x 16.8
    set load_x 16.8
    set tail_x 17.4
    set tuned_x 19.0
    set vbn_x 20.3
    set vtn_x 21.1

    # Resistor array: eight pieces of 9.35 um at the generator's 1.17 um pitch
    set array_x 26.74
    set array_y 7.855
    set pitch 1.17

    # Cap placed so its metal3 starts 1.4 um right of the top plate island
    set cap_x 23.53
    set cap_y 8.4

    # Place the amplifier, the devices, the resistors and the cap
    ring_swing::place ring_ota 0 0
    ring_swing::place ring_swing_load $load_x 14.58
    ring_swing::place ring_swing_pair $pair_x 8.345
    ring_swing::place ring_swing_tail $tail_x 3.455
    ring_swing::place ring_swing_tuned $tuned_x 1.955
    ring_swing::place ring_swing_resistor $array_x $array_y
    ring_swing::place ring_swing_cap $cap_x $cap_y

    # Draw the supply rails with their taps
    ring_swing::rect metal1 0 0 $width 0.6
    foreach layer {psubdiff locali} {
        ring_swing::rect $layer 14.8 0.1 [expr {$width - 0.3}] 0.5
    }
    foreach layer {psubdiffcont viali} {
        ring_swing::rect $layer 14.95 0.21 [expr {$width - 0.45}] 0.39
    }
    ring_swing::rect metal1 0 $rail $width $height
    ring_swing::rect nwell 15.95 13.2 18.0 $height
    foreach layer {nsubdiff locali} {
        ring_swing::rect $layer 16.2 16.08 17.7 16.42
    }
    foreach layer {nsubdiffcont viali} {
        ring_swing::rect $layer 16.35 16.165 17.55 16.335
    }

    # Tie the amplifier supply up to the top rail
    ring_swing::rect metal1 0.3 10.8 1.3 [expr {$rail + 0.1}]

    # Run a vdd strap under the vpb lane
    ring_swing::rect metal1 15.3 5.6 15.9 [expr {$rail + 0.1}]

    # Run a vss strap under the vbn and vtn lanes
    ring_swing::rect metal1 19.65 0.5 21.5 13.6

    # Tie the nmos sources to vss
    ring_swing::rect metal1 [expr {$tail_x - 0.41}] 0.5 [expr {$tail_x - 0.18}] 1.4
    ring_swing::rect metal1 [expr {$tuned_x + 0.53}] 0.5 [expr {$tuned_x + 0.76}] 1.4

    # Join the tail drains (s)
    ring_swing::rect metal1 [expr {$tail_x + 0.18}] 1.6 [expr {$tuned_x - 0.53}] 2.0

    # Wire s from the pair device down to the tail
    ring_swing::rect metal1 [expr {$pair_x + 0.105}] 8.0 [expr {$pair_x + 0.53}] 9.0
    ring_swing::rect metal1 [expr {$pair_x + 0.30}] 6.8 [expr {$pair_x + 0.53}] 9.0
    ring_swing::rect metal1 [expr {$pair_x + 0.30}] 6.8 [expr {$tail_x + 0.52}] 7.1
    ring_swing::rect metal1 [expr {$tail_x + 0.29}] 5.1 [expr {$tail_x + 0.52}] 7.1
    ring_swing::rect metal1 [expr {$tail_x + 0.18}] 4.5 [expr {$tail_x + 0.52}] 5.3

    # Tie the pair gate and the load source to the vdd strap
    ring_swing::rect metal1 15.9 7.61 [expr {$pair_x + 0.145}] 7.84
    ring_swing::rect metal1 15.9 14.2 [expr {$load_x - 0.18}] 14.6

    # Wire y from the load down to the pair device
    ring_swing::rect metal1 [expr {$load_x + 0.18}] 9.8 [expr {$load_x + 0.41}] 14.6
    ring_swing::rect metal1 [expr {$pair_x - 0.335}] 9.8 [expr {$load_x + 0.41}] 10.1
    ring_swing::rect metal1 [expr {$pair_x - 0.335}] 8.6 [expr {$pair_x - 0.105}] 10.1

    # Wire y from the load to the last resistor piece
    set first_piece [expr {$array_x + 3.5 * $pitch}]
    set last_piece [expr {$array_x - 3.5 * $pitch}]
    ring_swing::rect metal1 [expr {$load_x + 0.18}] 14.2 [expr {$last_piece + 0.295}] 14.6

    # Join the resistor pieces in series, alternating bottom and top heads
    set head 0.295
    set bottom [expr {$array_y - 6.725}]
    set top [expr {$array_y + 6.725}]
    for {set piece 0} {$piece < 7} {incr piece} {
        set right [expr {$first_piece - $piece * $pitch}]
        set left [expr {$right - $pitch}]
        if {$piece % 2 == 0} {
            ring_swing::rect metal1 [expr {$left - $head}] $bottom [expr {$right + $head}] [expr {$bottom + 0.59}]
        } else {
            ring_swing::rect metal1 [expr {$left - $head}] [expr {$top - 0.59}] [expr {$right + $head}] $top
        }
    }
    ring_swing::rect metal1 [expr {$first_piece - $head}] [expr {$top - 0.59}] [expr {$first_piece + $head}] [expr {$rail + 0.1}]

    # Bring the amplifier input (y) to the pair device through a metal2 spine
    set spine_x 16.39
    ring_swing::via1 14.25 4.3
    ring_swing::rect metal1 14.06 4.11 [expr {$spine_x + 0.19}] 4.49
    ring_swing::via1 $spine_x 4.3
    ring_swing::rect metal2 [expr {$spine_x - 0.19}] 4.3 [expr {$spine_x + 0.19}] 8.5
    ring_swing::via1 $spine_x 8.5

    # Wire vpb from the amplifier output up its lane
    ring_swing::rect metal2 14.0 3.31 [expr {$vpb_x + 0.19}] 3.69
    ring_swing::rect metal2 [expr {$vpb_x - 0.19}] 3.31 [expr {$vpb_x + 0.19}] $height

    # Wire vpb to the load gate
    ring_swing::via1 $load_x 15.3
    ring_swing::rect metal2 $vpb_x 15.11 $load_x 15.49

    # Take vpb to the cap top plate through a metal3 island
    set island_x 13.85
    ring_swing::rect metal3 13.5 12.3 14.2 13.9
    ring_swing::via2 $island_x 12.7
    ring_swing::via3 $island_x 13.5
    ring_swing::rect metal2 $island_x 12.51 $vpb_x 12.89
    ring_swing::rect metal4 13.6 13.2 [expr {$cap_x - 6.9}] 13.8

    # Take the cap bottom plate (vdd) up to the top rail
    ring_swing::rect metal3 24.0 [expr {$cap_y + 7.0}] 31.0 [expr {$height - 0.1}]
    foreach x {24.4 26.0 27.6 29.2} {
        ring_swing::via1 $x 16.3
        ring_swing::via2 [expr {$x + 0.8}] 16.3
        ring_swing::rect metal2 $x 16.07 [expr {$x + 0.8}] 16.53
    }

    # Wire vlow from the amplifier to its port
    ring_swing::rect metal2 14.0 4.93 [expr {$vlow_x + 0.19}] 5.31
    ring_swing::rect metal2 [expr {$vlow_x - 0.19}] 4.93 [expr {$vlow_x + 0.19}] [expr {$vlow_turn_y + 0.19}]
    ring_swing::rect metal2 [expr {$vlow_port_x - 0.19}] [expr {$vlow_turn_y - 0.19}] [expr {$vlow_x + 0.19}] [expr {$vlow_turn_y + 0.19}]
    ring_swing::rect metal2 [expr {$vlow_port_x - 0.19}] [expr {$vlow_turn_y - 0.19}] [expr {$vlow_port_x + 0.19}] $height

    # Wire vbn and vtn from the tail gates up their lanes
    ring_swing::via1 [expr {$tail_x - 0.1}] 5.65
    ring_swing::rect metal2 [expr {$tail_x - 0.1}] 5.46 [expr {$vbn_x + 0.19}] 5.84
    ring_swing::rect metal2 [expr {$vbn_x - 0.19}] 5.46 [expr {$vbn_x + 0.19}] $height
    ring_swing::via1 $tuned_x 2.57
    ring_swing::rect metal2 $tuned_x 2.38 [expr {$vtn_x + 0.19}] 2.76
    ring_swing::rect metal2 [expr {$vtn_x - 0.19}] 2.38 [expr {$vtn_x + 0.19}] $height

    # Label the ports
    set edge [expr {$height - 0.4}]
    set pins [dict create]
    foreach {name x} [list vlow $vlow_port_x vpb $vpb_x vbn $vbn_x vtn $vtn_x] {
        dict set pins $name [ring_swing::pin $name metal2 [expr {$x - 0.19}] $edge [expr {$x + 0.19}] $height]
    }
    dict set pins vdd [ring_swing::pin vdd metal1 0 $rail $width $height]
    dict set pins vss [ring_swing::pin vss metal1 0 0 $width 0.6]

    save ring_swing

    set ::leaf_size(ring_swing) [list $width $height]
    set ::leaf_pins(ring_swing) $pins
    set ::leaf_mim(ring_swing) [list [list [expr {$cap_x - 7.73}] [expr {$cap_y - 7.0}] [expr {$cap_x + 6.27}] [expr {$cap_y + 7.0}]]]
    puts "Saved ring_swing, $width x $height um"
}
