# Ring controller amplifier

namespace eval ring_ota {}

# Snap a coordinate to the 5 nm grid
proc ring_ota::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc ring_ota::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ring_ota::via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ring_ota::clear {cell} {
    load $cell
    box -1000um -1000um 1000um 1000um
    select area
    delete
    erase labels
}

# Draw one kit device into a cell of its own
proc ring_ota::device {cell device parameters} {
    clear $cell
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    sky130::sky130_fd_pr__${device}_draw [dict merge $defaults $parameters]
    save $cell
}

proc ring_ota::place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc ring_ota::pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    set rectangle [list $layer]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend rectangle [expr {round($value * 200) / 200.0}]
    }
    return $rectangle
}

proc draw_ring_ota {} {
    puts "Drawing ring_ota"
    # Draw the device cells
    set mos {nf 1 guard 0 polycov 50}
    ring_ota::device ring_ota_nfet nfet_01v8 [dict merge $mos {w 1 l 1 topc 1 botc 0}]
    ring_ota::device ring_ota_pfet_mirror pfet_01v8 [dict merge $mos {w 2 l 1 topc 0 botc 1}]
    ring_ota::device ring_ota_pfet_tail pfet_01v8 [dict merge $mos {w 4 l 1 topc 0 botc 1}]
    ring_ota::device ring_ota_pfet_input pfet_01v8 [dict merge $mos {w 4 l 0.5 topc 0 botc 1}]
    ring_ota::device ring_ota_resistor res_xhigh_po_0p35 {w 0.35 l 4.665 guard 0}

    ring_ota::clear ring_ota

    # Columns of the resistor pieces and the devices
    set r1 0.6
    set r2 2.1
    set r3 3.6
    set x1 [expr {$r3 + 1.8}]
    set x2 [expr {$x1 + 2.0}]
    set x3 $x2
    set x4 [expr {$x3 + 2.0}]
    set x5 [expr {$x4 + 1.7}]
    set x6 [expr {$x5 + 2.0}]
    set x7 [expr {$x5 - 0.13}]
    set x8 [expr {$x6 - 0.24}]
    set width [expr {$x6 + 1.3}]
    set height 10.9

    # Rows: nmos diffusion 1.3 to 2.3, pmos diffusion from 5.75 up
    set nmos_y 1.955
    set mirror_y 6.57
    set wide_y 7.57
    set resistor_y 5.45
    set npad_y1 2.46
    set npad_y2 2.69
    set ppad_y1 5.315
    set ppad_y2 5.545

    # Place the devices
    foreach x [list $x1 $x2 $x7 $x8] {
        ring_ota::place ring_ota_nfet $x $nmos_y
    }
    ring_ota::place ring_ota_pfet_mirror $x3 $mirror_y
    ring_ota::place ring_ota_pfet_tail $x4 $wide_y
    ring_ota::place ring_ota_pfet_input $x5 $wide_y
    ring_ota::place ring_ota_pfet_input $x6 $wide_y
    foreach x [list $r1 $r2 $r3] {
        ring_ota::place ring_ota_resistor $x $resistor_y
    }

    # Draw the supply rails with their taps
    ring_ota::rect metal1 0 0 $width 0.6
    foreach layer {psubdiff locali} {
        ring_ota::rect $layer 0.3 0.1 [expr {$width - 0.3}] 0.5
    }
    foreach layer {psubdiffcont viali} {
        ring_ota::rect $layer 0.45 0.21 [expr {$width - 0.45}] 0.39
    }
    ring_ota::rect metal1 0 10.3 $width $height
    set well_left [expr {$x3 - 1.2}]
    set well_right [expr {$x6 + 1.0}]
    ring_ota::rect nwell $well_left 4.9 $well_right $height
    foreach layer {nsubdiff locali} {
        ring_ota::rect $layer [expr {$well_left + 0.4}] 10.35 [expr {$well_right - 0.4}] 10.7
    }
    foreach layer {nsubdiffcont viali} {
        ring_ota::rect $layer [expr {$well_left + 0.55}] 10.44 [expr {$well_right - 0.55}] 10.61
    }

    # Tie the nmos sources to vss
    foreach x [list $x1 $x2 $x7 $x8] {
        ring_ota::rect metal1 [expr {$x - 0.76}] 0.5 [expr {$x - 0.53}] 1.4
    }

    # Tie the pmos mirror sources to vdd
    ring_ota::rect metal1 [expr {$x3 - 0.76}] 7.6 [expr {$x3 - 0.53}] 10.4
    ring_ota::rect metal1 [expr {$x4 - 0.76}] 9.6 [expr {$x4 - 0.53}] 10.4

    # Join the resistor pieces in series
    # XR1 is drawn as three straight pieces of 4.665 um, which LVS merges, so the
    # resistor fits the height of the two device rows without bends.
    set head 0.125
    set bottom [expr {$resistor_y - 4.385}]
    set top [expr {$resistor_y + 4.385}]
    ring_ota::rect metal1 [expr {$r1 - $head}] $bottom [expr {$r2 + $head}] [expr {$bottom + 0.25}]
    ring_ota::rect metal1 [expr {$r2 - $head}] [expr {$top - 0.25}] [expr {$r3 + $head}] $top
    ring_ota::rect metal1 [expr {$r1 - $head}] [expr {$top - 0.25}] [expr {$r1 + $head}] 10.4

    # Wire nb from the resistor through the diode to the copy
    ring_ota::rect metal1 [expr {$r3 - $head}] $npad_y1 [expr {$x2 + 0.48}] $npad_y2
    ring_ota::rect metal1 [expr {$x1 + 0.53}] 2.2 [expr {$x1 + 0.76}] $npad_y2

    # Wire pb from the copy up to the pmos mirror
    ring_ota::rect metal1 [expr {$x2 + 0.53}] 1.3 [expr {$x2 + 0.87}] 2.3
    ring_ota::rect metal1 [expr {$x2 + 0.64}] 1.3 [expr {$x2 + 0.87}] 6.2
    ring_ota::rect metal1 [expr {$x3 + 0.53}] 5.75 [expr {$x3 + 0.87}] 6.2
    ring_ota::rect metal1 [expr {$x3 - 0.48}] $ppad_y1 [expr {$x4 + 0.48}] $ppad_y2

    # Wire da from the nmos diode up to the input device
    ring_ota::rect metal1 [expr {$x7 + 0.53}] 2.2 [expr {$x7 + 0.76}] $npad_y2
    ring_ota::rect metal1 [expr {$x7 - 0.48}] $npad_y1 [expr {$x8 + 0.48}] $npad_y2
    ring_ota::rect metal1 [expr {$x5 + 0.40}] 2.2 [expr {$x5 + 0.63}] 6.2
    ring_ota::rect metal1 [expr {$x5 + 0.28}] 5.7 [expr {$x5 + 0.63}] 6.2

    # Wire out from the nmos load up to the input device
    ring_ota::rect metal1 [expr {$x8 + 0.53}] 1.3 [expr {$x8 + 0.87}] 2.3
    ring_ota::rect metal1 [expr {$x6 + 0.40}] 1.3 [expr {$x6 + 0.63}] 6.2
    ring_ota::rect metal1 [expr {$x6 + 0.28}] 5.7 [expr {$x6 + 0.63}] 6.2

    # Join the tail drains and sources
    set tail_y 7.4
    ring_ota::rect metal1 [expr {$x4 + 0.53}] [expr {$tail_y - 0.2}] [expr {$x5 - 0.28}] [expr {$tail_y + 0.2}]
    ring_ota::rect metal1 [expr {$x6 - 0.75}] [expr {$tail_y - 0.2}] [expr {$x6 - 0.28}] [expr {$tail_y + 0.2}]
    set tail_left [expr {$x4 + 0.975}]
    set tail_right [expr {$x6 - 0.56}]
    ring_ota::via1 $tail_left $tail_y
    ring_ota::via1 $tail_right $tail_y
    ring_ota::rect metal2 $tail_left [expr {$tail_y - 0.19}] $tail_right [expr {$tail_y + 0.19}]

    # Bring the inputs and the output to the right edge
    set inn_y 5.12
    set inp_y 4.3
    set out_y 3.5
    ring_ota::rect metal1 [expr {$x5 - 0.19}] 4.93 [expr {$x5 + 0.19}] $ppad_y2
    ring_ota::rect metal1 [expr {$x6 - 0.19}] 4.93 [expr {$x6 + 0.19}] $ppad_y2
    ring_ota::via1 $x5 $inn_y
    ring_ota::via1 $x6 $inn_y
    ring_ota::rect metal2 [expr {$x5 - 0.19}] [expr {$inp_y - 0.19}] [expr {$x5 + 0.19}] $inn_y
    ring_ota::rect metal2 $x5 [expr {$inp_y - 0.19}] $width [expr {$inp_y + 0.19}]
    ring_ota::rect metal2 $x6 [expr {$inn_y - 0.19}] $width [expr {$inn_y + 0.19}]
    set out_x [expr {$x6 + 0.515}]
    ring_ota::via1 $out_x $out_y
    ring_ota::rect metal2 $out_x [expr {$out_y - 0.19}] $width [expr {$out_y + 0.19}]

    # Label the ports
    set edge [expr {$width - 0.4}]
    set pins [dict create]
    foreach {name y} [list inp $inp_y inn $inn_y out $out_y] {
        dict set pins $name [ring_ota::pin $name metal2 $edge [expr {$y - 0.19}] $width [expr {$y + 0.19}]]
    }
    dict set pins vdd [ring_ota::pin vdd metal1 0 10.3 $width $height]
    dict set pins vss [ring_ota::pin vss metal1 0 0 $width 0.6]

    save ring_ota

    set ::leaf_size(ring_ota) [list $width $height]
    set ::leaf_pins(ring_ota) $pins
    set ::leaf_mim(ring_ota) [list]
    puts "Saved ring_ota, $width x $height um"
}
