# Ring tuning current input

namespace eval ring_tune {}

proc ring_tune::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc ring_tune::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ring_tune::via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ring_tune::clear {cell} {
    load $cell
    box -1000um -1000um 1000um 1000um
    select area
    delete
    erase labels
}

proc ring_tune::device {cell device parameters} {
    clear $cell
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    sky130::sky130_fd_pr__${device}_draw [dict merge $defaults $parameters]
    save $cell
}

proc ring_tune::place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc ring_tune::pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    set rectangle [list $layer]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend rectangle [expr {round($value * 200) / 200.0}]
    }
    return $rectangle
}

proc draw_ring_tune {} {
    puts "Drawing ring_tune"
    # Draw the device cells
    # Each m=8 pfet is one eight-finger device and the m=4 nfet one four-finger
    # device, and LVS merges the fingers back into the schematic's multipliers.
    set pfet {w 4 l 1 nf 8 guard 0}
    ring_tune::device ring_tune_diode pfet_01v8_lvt [dict merge $pfet {topc 0 botc 1}]
    ring_tune::device ring_tune_copy pfet_01v8_lvt [dict merge $pfet {topc 1 botc 0}]
    ring_tune::device ring_tune_sink nfet_01v8 {w 1 l 1 nf 4 guard 0 topc 1 botc 0}

    ring_tune::clear ring_tune

    set width 13.5
    set height 14.4
    set rail [expr {$height - 0.6}]
    set finger 1.29

    # Columns and rows
    set pmos_x 6.0
    set sink_x 8.5
    set vtn_x 12.5
    set sink_y 1.955
    set copy_y 6.33
    set diode_y 11.34
    set copy_mid 6.15
    set diode_mid 11.52

    # Place the devices
    ring_tune::place ring_tune_sink $sink_x $sink_y
    ring_tune::place ring_tune_copy $pmos_x $copy_y
    ring_tune::place ring_tune_diode $pmos_x $diode_y

    # Draw the supply rails with their taps
    ring_tune::rect metal1 0 0 $width 0.6
    foreach layer {psubdiff locali} {
        ring_tune::rect $layer 0.3 0.1 [expr {$width - 0.3}] 0.5
    }
    foreach layer {psubdiffcont viali} {
        ring_tune::rect $layer 0.45 0.21 [expr {$width - 0.45}] 0.39
    }
    ring_tune::rect metal1 0 $rail $width $height
    ring_tune::rect nwell 0.3 3.2 11.7 $height
    foreach layer {nsubdiff locali} {
        ring_tune::rect $layer 0.6 13.9 11.4 14.2
        ring_tune::rect $layer 0.6 3.4 11.4 3.75
    }
    foreach layer {nsubdiffcont viali} {
        ring_tune::rect $layer 0.75 13.965 11.25 14.135
        ring_tune::rect $layer 0.75 3.49 11.25 3.66
    }

    # Draw the middle vdd strap and tie it to the top rail
    ring_tune::rect metal1 0 3.3 11.7 3.85
    ring_tune::rect metal1 0 3.3 0.5 $rail

    # Run a vss strap under the vtn lane
    ring_tune::rect metal1 12.0 0.5 13.0 13.4

    # Tie the sources to their supplies
    foreach k {0 2 4} {
        set x [expr {$sink_x + ($k - 2) * $finger}]
        ring_tune::rect metal1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] 1.4
    }
    foreach k {0 2 4 6 8} {
        set x [expr {$pmos_x + ($k - 4) * $finger}]
        ring_tune::rect metal1 [expr {$x - 0.115}] 3.8 [expr {$x + 0.115}] 4.3
        ring_tune::rect metal1 [expr {$x - 0.115}] 13.4 [expr {$x + 0.115}] [expr {$rail + 0.1}]
    }

    # Join the sink gates to its drains (vtn)
    ring_tune::rect metal1 [expr {$sink_x - 2.355}] 2.46 [expr {$sink_x + 2.355}] 2.69
    foreach k {1 3} {
        set x [expr {$sink_x + ($k - 2) * $finger}]
        ring_tune::rect metal1 [expr {$x - 0.115}] 2.2 [expr {$x + 0.115}] 2.69
    }

    # Join the gates of both pmos rows (itune)
    # The two rows of gate pads stand 0.5 um apart to keep their poly 0.21 um apart.
    ring_tune::rect metal1 [expr {$pmos_x - 4.935}] 8.355 [expr {$pmos_x + 4.935}] 9.315

    # Strap the pmos drains on metal2
    foreach k {1 3 5 7} {
        set x [expr {$pmos_x + ($k - 4) * $finger}]
        ring_tune::via1 $x $copy_mid
        ring_tune::via1 $x $diode_mid
    }
    set first_drain [expr {$pmos_x - 3 * $finger - 0.19}]
    set last_drain [expr {$pmos_x + 3 * $finger + 0.19}]
    ring_tune::rect metal2 $first_drain [expr {$diode_mid - 0.19}] $last_drain [expr {$diode_mid + 0.19}]
    ring_tune::rect metal2 $first_drain [expr {$copy_mid - 0.19}] [expr {$vtn_x + 0.19}] [expr {$copy_mid + 0.19}]

    # Tie the diode drains down to the gates
    set gate_x [expr {$pmos_x + $finger}]
    ring_tune::via1 $gate_x 8.835
    ring_tune::rect metal2 [expr {$gate_x - 0.19}] 8.835 [expr {$gate_x + 0.19}] $diode_mid

    # Bring itune up to its port
    set itune_x [expr {$pmos_x - $finger}]
    ring_tune::rect metal2 [expr {$itune_x - 0.19}] $diode_mid [expr {$itune_x + 0.19}] $height

    # Bring vtn from the sink up its lane
    set sink_via [expr {$sink_x + 2.0}]
    ring_tune::via1 $sink_via 2.57
    ring_tune::rect metal2 $sink_via 2.38 [expr {$vtn_x + 0.19}] 2.76
    ring_tune::rect metal2 [expr {$vtn_x - 0.19}] 2.38 [expr {$vtn_x + 0.19}] $height

    # Label the ports
    set edge [expr {$height - 0.4}]
    set pins [dict create]
    foreach {name x} [list itune $itune_x vtn $vtn_x] {
        dict set pins $name [ring_tune::pin $name metal2 [expr {$x - 0.19}] $edge [expr {$x + 0.19}] $height]
    }
    dict set pins vdd [ring_tune::pin vdd metal1 0 $rail $width $height]
    dict set pins vss [ring_tune::pin vss metal1 0 0 $width 0.6]

    save ring_tune

    set ::leaf_size(ring_tune) [list $width $height]
    set ::leaf_pins(ring_tune) $pins
    set ::leaf_mim(ring_tune) [list]
    puts "Saved ring_tune, $width x $height um"
}
