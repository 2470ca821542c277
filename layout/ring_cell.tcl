# Ring delay cell

namespace eval ring_signal {}

# Format a length in microns
proc ring_signal::um {value} {
    return [format %.3fum $value]
}

# Paint one rectangle
proc ring_signal::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Open a cell and empty it
proc ring_signal::open_cell {name} {
    load $name
    box -500um -500um 500um 500um
    select area
    delete
    erase labels
    box 0um 0um 0um 0um
}

# Read the rectangles of a saved cell, in microns, by layer
proc ring_signal::shapes {name} {
    set file [open $name.mag]
    set text [read $file]
    close $file
    set unit 0.01
    set layer ""
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend found $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return $found
}

# Bounding box of a list of rectangles
proc ring_signal::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Draw one kit device into a cell of its own and return its geometry
proc ring_signal::device {name kind params} {
    open_cell $name
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $name
    set found [shapes $name]
    set geometry [dict create shapes $found]
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $found $layer]} {
            set strips {}
            foreach r [dict get $found $layer] {
                lappend strips [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
            }
            dict set geometry strips [lsort -real -unique $strips]
        }
    }
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $found $layer]} {
            lassign [bounds [dict get $found $layer]] x1 y1 x2 y2
            dict set geometry middle [expr {($y1 + $y2) / 2.0}]
        }
    }
    if {[dict exists $found polycont]} {
        set top {}; set bottom {}
        foreach r [dict get $found polycont] {
            if {[lindex $r 1] > 0} {lappend top $r} else {lappend bottom $r}
        }
        dict set geometry top $top
        dict set geometry bottom $bottom
    }
    return $geometry
}

# Origin height that puts a device's diffusion centre at y
proc ring_signal::origin {geometry y} {
    return [expr {$y - [dict get $geometry middle]}]
}

# Place a device cell with its origin at (x, y)
proc ring_signal::place {name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $name child 0 0 parent [um $x] [um $y]
    } else {
        getcell $name $orient child 0 0 parent [um $x] [um $y]
    }
}

# Gate strap over one row of contact pads, offset to (x, y)
proc ring_signal::strap {pads x y {left ""} {right ""}} {
    lassign [bounds $pads] x1 y1 x2 y2
    set x1 [expr {$x + $x1 - 0.06}]
    set x2 [expr {$x + $x2 + 0.06}]
    if {$left ne ""} {set x1 [expr {min($x1, $left)}]}
    if {$right ne ""} {set x2 [expr {max($x2, $right)}]}
    set y1 [expr {$y + $y1 - 0.03}]
    set y2 [expr {$y + $y2 + 0.03}]
    rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Via1 centred on a point, with landings wide enough on both metals
proc ring_signal::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via2 centred on a point
proc ring_signal::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Via3 centred on a point
proc ring_signal::via3 {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack from metal1 up to a metal3 island and metal4
proc ring_signal::stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
}

# Via1 on every listed strip at height y, joined by a metal2 bar
proc ring_signal::bar {strips x y {left ""} {right ""}} {
    set x1 1e9; set x2 -1e9
    foreach s $strips {
        via1 [expr {$x + $s}] $y
        set x1 [expr {min($x1, $x + $s - 0.13)}]
        set x2 [expr {max($x2, $x + $s + 0.13)}]
    }
    if {$left ne ""} {set x1 [expr {min($x1, $left)}]}
    if {$right ne ""} {set x2 [expr {max($x2, $right)}]}
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Metal1 from every listed strip of a device to a height
proc ring_signal::extend {strips x y half to} {
    foreach s $strips {
        set from [expr {$to < $y ? $y - $half : $y + $half}]
        rect metal1 [expr {$x + $s - 0.115}] [expr {min($from, $to)}] \
            [expr {$x + $s + 0.115}] [expr {max($from, $to)}]
    }
}

# Every other strip, starting at the first or the second
proc ring_signal::alternate {strips start} {
    set picked {}
    for {set i $start} {$i < [llength $strips]} {incr i 2} {
        lappend picked [lindex $strips $i]
    }
    return $picked
}

# Substrate or well tap strip with its metal1 rail
proc ring_signal::tap {kind x1 y1 x2 y2 rail} {
    if {$kind eq "n"} {
        set diff nsubdiff; set cont nsc
    } else {
        set diff psubdiff; set cont psc
    }
    set ymid [expr {($y1 + $y2) / 2.0}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.15}] [expr {$ymid - 0.085}] [expr {$x2 - 0.15}] [expr {$ymid + 0.085}]
    rect locali [expr {$x1 + 0.07}] [expr {$ymid - 0.085}] [expr {$x2 - 0.07}] [expr {$ymid + 0.085}]
    rect viali [expr {$x1 + 0.15}] [expr {$ymid - 0.085}] [expr {$x2 - 0.15}] [expr {$ymid + 0.085}]
    rect metal1 {*}$rail
}

# Label a port on a rectangle
proc ring_signal::pin {cell name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [expr {round($value * 1000) / 1000.0}]
    }
    dict set ::leaf_pins($cell) $name [list $layer {*}$corners]
}

proc draw_ring_cell {} {
    set cell ring_cell

    # Draw the device cells
    set pload [ring_signal::device ring_cell_load sky130_fd_pr__pfet_01v8 \
        {w 1 l 0.3 nf 8 guard 0 topc 0 botc 1}]
    set pair [ring_signal::device ring_cell_pair sky130_fd_pr__nfet_01v8_lvt \
        {w 1 l 0.15 nf 8 guard 0}]
    set tail [ring_signal::device ring_cell_tail sky130_fd_pr__nfet_01v8 \
        {w 4 l 0.3 nf 8 guard 0 topc 1 botc 0}]
    set trim [ring_signal::device ring_cell_trim sky130_fd_pr__nfet_01v8 \
        {w 1 l 1 nf 8 guard 0 topc 1 botc 0}]
    set res [ring_signal::device ring_cell_res sky130_fd_pr__res_high_po_0p69 \
        {l 8.79 guard 0}]
    set cap [ring_signal::device ring_cell_cap sky130_fd_pr__cap_mim_m3_1 \
        {w 1.41 l 1.41}]

    ring_signal::open_cell $cell
    set ::leaf_pins($cell) [dict create]

    # Set the floorplan
    set width 17.6
    set y_tail5 2.85
    set y_tail6 1.35
    set y_pair 7.15
    set y_res_n 9.0
    set y_res_p 11.2
    set y_load 13.2
    set height [expr {$y_load + 1.5}]
    set y_rail [expr {$height - 0.7}]
    set x_tail5 3.405
    set x_tail6 11.815
    set x_left 8.035
    set x_right 14.045
    set x_res 10.665
    set x_inn 3.33
    set x_inp 11.04
    set x_vdd 4.43
    set x_outp 5.13
    set x_outn 16.98
    set y_outp 5.89
    set y_source [expr {$y_pair - 0.33}]
    set y_drain [expr {$y_pair + 0.33}]

    # Draw rails and taps
    ring_signal::tap p 0.4 0.13 17.2 0.45 {0 0 17.6 0.48}
    ring_signal::tap n 0.6 [expr {$height - 0.58}] 17.0 [expr {$height - 0.22}] [list 0 $y_rail $width $height]
    ring_signal::rect nwell 0.3 [expr {$y_load - 1.25}] 17.3 [expr {$height - 0.04}]

    # Place the devices
    set o_tail5 [ring_signal::origin $tail $y_tail5]
    set o_tail6 [ring_signal::origin $trim $y_tail6]
    set o_pair [ring_signal::origin $pair $y_pair]
    set o_load [ring_signal::origin $pload $y_load]
    ring_signal::place ring_cell_tail $x_tail5 $o_tail5
    ring_signal::place ring_cell_trim $x_tail6 $o_tail6
    ring_signal::place ring_cell_pair $x_left $o_pair
    ring_signal::place ring_cell_pair $x_right $o_pair
    ring_signal::place ring_cell_load $x_left $o_load
    ring_signal::place ring_cell_load $x_right $o_load
    ring_signal::place ring_cell_res $x_res $y_res_n 90
    ring_signal::place ring_cell_res $x_res $y_res_p 90
    set x_cap_p 9.5
    set x_cap_n 14.0
    set y_cap 3.0
    ring_signal::place ring_cell_cap $x_cap_p $y_cap
    ring_signal::place ring_cell_cap $x_cap_n $y_cap

    # Tie tail sources to vss and join the drains
    set strips [dict get $tail strips]
    ring_signal::extend [ring_signal::alternate $strips 0] $x_tail5 $y_tail5 2.0 0.4
    ring_signal::bar [ring_signal::alternate $strips 1] $x_tail5 3.6 "" 6.435
    set strips [dict get $trim strips]
    ring_signal::extend [ring_signal::alternate $strips 0] $x_tail6 $y_tail6 0.5 0.4
    ring_signal::bar [ring_signal::alternate $strips 1] $x_tail6 $y_tail6 "" ""

    # Run the tail up to the pair sources
    ring_signal::rect metal2 6.115 3.47 6.435 [expr {$y_source + 0.13}]
    ring_signal::rect metal2 11.5 1.22 11.76 [expr {$y_source + 0.13}]

    # Bring the bias gates out to the left edge
    set vbn [ring_signal::strap [dict get $tail top] $x_tail5 $o_tail5 0.1]
    set y_vbn [expr {([lindex $vbn 1] + [lindex $vbn 3]) / 2.0}]
    ring_signal::via1 0.23 $y_vbn
    ring_signal::rect metal2 0 [expr {$y_vbn - 0.13}] 0.45 [expr {$y_vbn + 0.13}]
    set vtn [ring_signal::strap [dict get $trim top] $x_tail6 $o_tail6 6.05]
    set y_vtn [expr {([lindex $vtn 1] + [lindex $vtn 3]) / 2.0}]
    ring_signal::via1 6.21 $y_vtn
    ring_signal::rect metal2 0 [expr {$y_vtn - 0.13}] 6.37 [expr {$y_vtn + 0.13}]

    # Strap the pair gates on both sides and collect sources and drains on metal2
    set strips [dict get $pair strips]
    set sources [ring_signal::alternate $strips 0]
    set drains [ring_signal::alternate $strips 1]
    ring_signal::bar $sources $x_left $y_source "" ""
    ring_signal::bar $sources $x_right $y_source [expr {$x_left + 1.8}] ""
    ring_signal::bar $drains $x_left $y_drain $x_outp ""
    ring_signal::bar $drains $x_right $y_drain "" [expr {$x_outn + 0.13}]
    foreach {x edge} [list $x_left [expr {$x_inn - 0.13}] $x_right [expr {$x_inp - 0.13}]] {
        set link [expr {$x + [lindex $strips 0] - 0.475}]
        set top [ring_signal::strap [dict get $pair top] $x $o_pair [expr {min($edge, $link)}]]
        set bottom [ring_signal::strap [dict get $pair bottom] $x $o_pair $link]
        ring_signal::rect metal1 $link [lindex $bottom 1] [expr {$link + 0.16}] [lindex $top 3]
        set y_gate [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
    }

    # Run the inputs up to the top edge
    ring_signal::via1 $x_inn $y_gate
    ring_signal::rect metal2 [expr {$x_inn - 0.13}] [expr {$y_gate - 0.13}] [expr {$x_inn + 0.13}] $height
    ring_signal::via1 $x_inp $y_gate
    ring_signal::rect metal2 [expr {$x_inp - 0.13}] [expr {$y_gate - 0.13}] [expr {$x_inp + 0.13}] $height

    # Wire the loads to vdd, their drains and vpb
    set strips [dict get $pload strips]
    set y_load_drain [expr {$y_load + 0.25}]
    foreach x [list $x_left $x_right] {
        ring_signal::extend [ring_signal::alternate $strips 0] $x $y_load 0.5 [expr {$y_rail + 0.1}]
    }
    ring_signal::bar [ring_signal::alternate $strips 1] $x_left $y_load_drain $x_outp ""
    ring_signal::bar [ring_signal::alternate $strips 1] $x_right $y_load_drain "" [expr {$x_outn + 0.13}]
    set vpb [ring_signal::strap [dict get $pload bottom] $x_right $o_load]
    ring_signal::strap [dict get $pload bottom] $x_left $o_load 0.1 [lindex $vpb 0]
    set y_vpb [expr {([lindex $vpb 1] + [lindex $vpb 3]) / 2.0}]
    ring_signal::via1 0.23 $y_vpb
    ring_signal::rect metal2 0 [expr {$y_vpb - 0.13}] 0.45 [expr {$y_vpb + 0.13}]

    # Find the resistor heads
    set heads [dict get $res shapes metal1]
    set top {}
    foreach r $heads {if {[lindex $r 1] > 0} {lappend top $r}}
    lassign [ring_signal::bounds $top] hx1 hy1 hx2 hy2
    set head_far [expr {$x_res + $hy2}]
    set head_half [expr {($hx2 - $hx1) / 2.0}]

    # Join outp and take it out under the pair
    ring_signal::rect metal2 [expr {$x_outp - 0.13}] [expr {$y_outp - 0.13}] [expr {$x_outp + 0.13}] [expr {$y_load_drain + 0.13}]
    ring_signal::via1 $x_outp $y_res_p
    ring_signal::via1 $x_outp $y_outp
    ring_signal::rect metal1 [expr {$x_outp - 0.13}] [expr {$y_outp - 0.07}] [expr {$width - 0.14}] [expr {$y_outp + 0.07}]
    ring_signal::via1 [expr {$width - 0.27}] $y_outp
    ring_signal::rect metal2 [expr {$width - 0.4}] [expr {$y_outp - 0.13}] $width [expr {$y_outp + 0.13}]

    # Join outn and take it out to the right edge
    ring_signal::rect metal2 [expr {$x_outn - 0.13}] [expr {$y_drain - 0.13}] [expr {$x_outn + 0.13}] [expr {$y_load_drain + 0.13}]
    ring_signal::via1 $x_outn $y_res_n
    ring_signal::rect metal2 $x_outn [expr {$y_res_n - 0.13}] $width [expr {$y_res_n + 0.13}]

    # Tie the resistor heads to vdd
    ring_signal::via1 $x_vdd $y_res_n
    ring_signal::rect metal2 [expr {$x_vdd - 0.13}] [expr {$y_res_n - 0.13}] [expr {$x_vdd + 0.13}] [expr {$height - 0.1}]
    ring_signal::via1 $x_vdd [expr {$height - 0.35}]
    ring_signal::rect metal1 [expr {$head_far - 0.2}] [expr {$y_res_p - $head_half}] $width [expr {$y_res_p + $head_half}]
    ring_signal::rect metal1 [expr {$width - 0.28}] [expr {$y_res_p - $head_half}] $width [expr {$y_rail + 0.1}]

    # Tie the fixed loads to vss and the outputs
    set plate [ring_signal::bounds [dict get $cap shapes metal3]]
    set top_plate [ring_signal::bounds [dict get $cap shapes mimcapcontact]]
    set x_top [expr {([lindex $top_plate 0] + [lindex $top_plate 2]) / 2.0}]
    foreach {x_cap x_island y_island} [list $x_cap_p 8.77 $y_outp $x_cap_n [expr {$x_cap_n + $x_top}] $y_drain] {
        set px2 [expr {$x_cap + [lindex $plate 2]}]
        ring_signal::rect metal3 [expr {$px2 - 0.5}] 0.0 $px2 [expr {$y_cap + [lindex $plate 1]}]
        set x_via [expr {$px2 - 0.25}]
        ring_signal::via1 $x_via 0.24
        ring_signal::via2 $x_via 0.24
        ring_signal::rect metal2 [expr {$x_via - 0.15}] 0.09 [expr {$x_via + 0.15}] 0.39
        set tx [expr {$x_cap + ([lindex $top_plate 0] + [lindex $top_plate 2]) / 2.0}]
        ring_signal::rect metal4 [expr {$tx - 0.15}] $y_cap [expr {$tx + 0.15}] [expr {$y_island + 0.16}]
        ring_signal::rect metal4 [expr {min($tx, $x_island) - 0.16}] [expr {$y_island - 0.16}] \
            [expr {max($tx, $x_island) + 0.16}] [expr {$y_island + 0.16}]
        if {$y_island == $y_drain} {
            ring_signal::via2 $x_island $y_island
            ring_signal::rect metal3 [expr {$x_island - 0.3}] [expr {$y_island - 0.3}] [expr {$x_island + 0.3}] [expr {$y_island + 0.3}]
            ring_signal::via3 $x_island $y_island
        } else {
            ring_signal::stack $x_island $y_island
        }
    }

    # Label the ports
    ring_signal::pin $cell inp metal2 [expr {$x_inp - 0.13}] [expr {$height - 0.4}] [expr {$x_inp + 0.13}] $height
    ring_signal::pin $cell inn metal2 [expr {$x_inn - 0.13}] [expr {$height - 0.4}] [expr {$x_inn + 0.13}] $height
    ring_signal::pin $cell outp metal2 [expr {$width - 0.4}] [expr {$y_outp - 0.13}] $width [expr {$y_outp + 0.13}]
    ring_signal::pin $cell outn metal2 [expr {$width - 0.4}] [expr {$y_res_n - 0.13}] $width [expr {$y_res_n + 0.13}]
    ring_signal::pin $cell vpb metal2 0 [expr {$y_vpb - 0.13}] 0.45 [expr {$y_vpb + 0.13}]
    ring_signal::pin $cell vbn metal2 0 [expr {$y_vbn - 0.13}] 0.45 [expr {$y_vbn + 0.13}]
    ring_signal::pin $cell vtn metal2 0 [expr {$y_vtn - 0.13}] 0.45 [expr {$y_vtn + 0.13}]
    ring_signal::pin $cell vdd metal1 0 $y_rail $width $height
    ring_signal::pin $cell vss metal1 0 0 $width 0.48

    save $cell
    set ::leaf_size($cell) [list $width $height]
    set ::leaf_mim($cell) {}
    set capm [ring_signal::bounds [dict get $cap shapes mimcap]]
    foreach x [list $x_cap_p $x_cap_n] {
        set outline {}
        foreach value [list [expr {$x + [lindex $capm 0]}] [expr {$y_cap + [lindex $capm 1]}] \
            [expr {$x + [lindex $capm 2]}] [expr {$y_cap + [lindex $capm 3]}]] {
            lappend outline [expr {round($value * 1000) / 1000.0}]
        }
        lappend ::leaf_mim($cell) $outline
    }
}
