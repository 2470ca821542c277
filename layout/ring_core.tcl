# Ring oscillator core

foreach leaf {ring_cell ring_bank ring_input_load ring_window_load ring_window ring_dummy
              ring_inject ring_bias ring_swing ring_tune ring_bandinv} {
    source [file join [file dirname [info script]] $leaf.tcl]
}

namespace eval ring_core {
    # left channel, trunks from left to right
    variable vss_right 2.0
    variable vtn_x 1.0
    variable vbn_x 2.6
    variable vlow_x 3.5
    variable vdd_left 4.2
    variable vdd_right 6.2
    variable vpb_x 6.75
    variable column_x 7.4

    # gap between delay cell and bank, offsets of its vertical lines from the cell's right edge
    # The halves of a pair run on metal3 and metal4 in turn, which keeps their coupling small.
    variable drop_p 0.5
    variable drop_n 2.0
    variable return_p 3.5
    variable return_n 5.0
    variable bank_offset 5.8

    # input tracks over a delay cell's top edge, or under its lower edge when flipped
    variable track_p 15.2
    variable track_n 17.4
    variable track_under_p 0.8
    variable track_under_n 2.3

    # vdd strap, and the vbn line's centre outside a row's vss edge
    variable strap_height 0.6
    variable vbn_line 0.6

    # metal widths
    variable m2_width 0.28
    variable ring_width 0.3
    variable trunk_width 0.4
}

# Snap a length to the 5 nm grid and give it Magic's unit
proc ring_core::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc ring_core::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc ring_core::hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc ring_core::vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc ring_core::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ring_core::via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc ring_core::via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc ring_core::via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# Stack from a metal2 pin up to metal4 through a metal3 island large enough for its area rule
proc ring_core::stack {x y} {
    via2 $x $y
    square metal3 $x $y 0.25
    via3 $x $y
}

# Drop from metal2 to metal3, or on up to metal4
proc ring_core::landing {layer x y} {
    if {$layer eq "metal3"} {
        via2 $x $y
    } else {
        stack $x $y
    }
}

# Vertical ring line on metal3 or metal4 from a metal2 bridge to the height of an input track
proc ring_core::ring_line {layer x from to} {
    variable ring_width
    landing $layer $x $from
    set end [expr {$to > $from ? $to + $ring_width / 2.0 : $to - $ring_width / 2.0}]
    vline $layer $x $from $end $ring_width
}

# Tie a metal1 rail to a metal3 trunk over a span of x
proc ring_core::supply_stack {x1 x2 y1 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Place a leaf by its lower-left corner, upside down for orientation v
proc ring_core::place {cell x y {orientation ""}} {
    if {$orientation eq "v"} {
        getcell $cell v child 0 0 parent [um $x] [um [expr {$y + [height $cell]}]]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

# Rectangle of a leaf's port once the leaf is placed at x y
proc ring_core::pin {cell x y port {orientation ""}} {
    lassign [dict get $::leaf_pins($cell) $port] layer x1 y1 x2 y2
    if {$orientation eq "v"} {
        set height [lindex $::leaf_size($cell) 1]
        lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc ring_core::pin_y {cell x y port {orientation ""}} {
    lassign [pin $cell $x $y $port $orientation] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc ring_core::width {cell} {
    return [lindex $::leaf_size($cell) 0]
}

proc ring_core::height {cell} {
    return [lindex $::leaf_size($cell) 1]
}

# Heights of the metal4 bars that a saved cell brings out to its right edge, bottom first
# Magic splits a painted area into tiles, so touching tiles are merged first.
proc ring_core::right_edge_bars {cell layer} {
    set handle [open $cell.mag r]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set edge [expr {round([width $cell] / $scale)}]
    set inside 0
    set spans {}
    foreach line [split $text "\n"] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {[lindex $line 1] eq $layer}]
        } elseif {$inside && [lindex $line 0] eq "rect" && [lindex $line 3] == $edge} {
            lappend spans [list [lindex $line 2] [lindex $line 4]]
        }
    }
    set bars {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {[llength $bars] && $low <= [lindex $bars end 1]} {
            lset bars end 1 [expr {max($high, [lindex $bars end 1])}]
        } else {
            lappend bars [list $low $high]
        }
    }
    return [lmap bar $bars {expr {([lindex $bar 0] + [lindex $bar 1]) * $scale / 2.0}}]
}

proc ring_core::label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Place one delay stage with its bank, loads and switch, and wire what stays inside the row
# A flipped row hangs its leaves upside down from its top edge, so its outputs sit near the top.
# Returns the row's geometry for the wiring between rows.
proc ring_core::draw_row {y loads inject flip} {
    namespace upvar ::ring_core vtn_x vtn_x vbn_x vbn_x vdd_left vdd_left vdd_right vdd_right \
        vpb_x vpb_x column_x column_x bank_offset bank_offset strap_height strap_height \
        track_p track_p track_n track_n track_under_p track_under_p track_under_n track_under_n \
        vbn_line vbn_line m2_width m2_width ring_width ring_width
    set orient [expr {$flip ? "v" : ""}]
    set band [height ring_bank]
    if {$inject ne ""} {
        set band [expr {max($band, [height ring_inject])}]
    }
    set top [expr {$y + $band}]
    set row [dict create y $y top $top flip $flip]

    # Place the delay cell and its bank
    set right [expr {$column_x + [width ring_cell]}]
    set bank_x [expr {$right + $bank_offset}]
    set cell_y [base $y $top ring_cell $flip]
    set bank_y [base $y $top ring_bank $flip]
    place ring_cell $column_x $cell_y $orient
    place ring_bank $bank_x $bank_y $orient
    dict set row right $right
    dict set row bank_x $bank_x
    dict set row bank_y $bank_y
    dict set row cell_y $cell_y

    # Set the input tracks beside the cell's top edge, its lower edge when flipped
    lassign [pin ring_cell $column_x $cell_y inp $orient] x1 y1 x2 y2
    if {$flip} {
        dict set row track_inp [expr {$y1 - $track_under_p}]
        dict set row track_inn [expr {$y1 - $track_under_n}]
    } else {
        dict set row track_inp [expr {$y + $track_p}]
        dict set row track_inn [expr {$y + $track_n}]
    }

    # Bridge the outputs from the cell to the bank
    foreach port {outp outn} {
        lassign [pin ring_cell $column_x $cell_y $port $orient] x1 y1 x2 y2
        rect metal2 $x1 $y1 [expr {$bank_x + 0.1}] $y2
        dict set row $port [expr {($y1 + $y2) / 2.0}]
    }
    set high_p [dict get $row outp]
    set high_n [dict get $row outn]

    # Place the loads clear of the bank's plates
    set plate_right 0
    foreach plate $::leaf_mim(ring_bank) {
        set plate_right [expr {max($plate_right, [lindex $plate 2])}]
    }
    set bank_right [expr {$bank_x + [width ring_bank]}]
    set x [expr {max($bank_right + 0.3, $bank_x + $plate_right + 1.3)}]
    set placed_loads {}
    foreach load $loads {
        if {[string is double -strict $load]} {
            set x [expr {$x + $load}]
            continue
        }
        set load_y [base $y $top $load $flip]
        place $load $x $load_y $orient
        lappend placed_loads [list $load $x $load_y]
        set x [expr {$x + [width $load]}]
    }
    set end $x

    # Take both outputs off the bank's metal4 bars and over to the pin heights
    set bars {}
    foreach bar [right_edge_bars ring_bank metal4] {
        lappend bars [expr {$flip ? $bank_y + [height ring_bank] - $bar : $bank_y + $bar}]
    }
    set bars [lsort -real $bars]
    if {$high_p < $high_n} {
        lassign [list [lindex $bars 0] [lindex $bars end]] bar_p bar_n
    } else {
        lassign [list [lindex $bars end] [lindex $bars 0]] bar_p bar_n
    }
    set trunk_x [expr {[lindex $placed_loads 0 1] + 0.3}]
    foreach bar [list $bar_p $bar_n] high [list $high_p $high_n] {
        hline metal4 [expr {$bank_right - 0.1}] [expr {$trunk_x + 0.15}] $bar $ring_width
        vline metal4 $trunk_x $bar $high $ring_width
    }

    # Run the outputs over the loads, dropping onto every load's pins
    # A dummy load takes its bottom plates up to metal4 beside its caps, so the outputs pass
    # under and over a dummy that does not end the row.
    foreach entry $placed_loads {
        lassign $entry load x load_y
        set via_x [expr {$x + 0.3}]
        foreach high [list $high_p $high_n] {
            hline metal4 [expr {$trunk_x - 0.15}] [expr {$via_x + 0.15}] $high $ring_width
        }
        set trunk_x $via_x
        if {$load ne "ring_dummy"} {
            switch $load {
                ring_window {set ports {inn inp}}
                ring_inject {set ports {op on}}
                default {set ports {inp inn}}
            }
            foreach port $ports {
                stack $via_x [pin_y $load $x $load_y $port $orient]
            }
        } elseif {$entry ne [lindex $placed_loads end]} {
            set low_plate 1e9
            set high_plate -1e9
            foreach plate $::leaf_mim(ring_dummy) {
                foreach value [list [lindex $plate 1] [lindex $plate 3]] {
                    set value [expr {$flip ? $load_y + [height ring_dummy] - $value : $load_y + $value}]
                    set low_plate [expr {min($low_plate, $value)}]
                    set high_plate [expr {max($high_plate, $value)}]
                }
            }
            set next [lindex $placed_loads [expr {[lsearch -exact $placed_loads $entry] + 1}]]
            set next_x [expr {[lindex $next 1] + 0.3}]
            set lower [expr {min($high_p, $high_n)}]
            foreach high [list $high_p $high_n] {
                set pass [expr {$high == $lower ? $low_plate - 0.75 : $high_plate + 0.75}]
                vline metal4 $via_x $high $pass $ring_width
                hline metal4 [expr {$via_x - 0.15}] [expr {$next_x + 0.15}] $pass $ring_width
                vline metal4 $next_x $pass $high $ring_width
            }
            set trunk_x $next_x
        }
    }

    # Find the last load before the switch, and the switch itself
    set inject_entry {}
    set last_entry {}
    foreach entry $placed_loads {
        lassign $entry load x load_y
        if {$load eq "ring_inject"} {
            set inject_entry [dict create x $x y $load_y]
        } else {
            set last_entry $entry
        }
    }
    lassign $last_entry last_load last_x last_y
    set last_right [expr {$last_x + [width $last_load]}]
    dict set row trunk_x $trunk_x

    # Feed vbn to the window comparator or its load from a line beside the row's vss edge
    set line_y [expr {$flip ? $top + $vbn_line : $y - $vbn_line}]
    foreach entry $placed_loads {
        lassign $entry load x load_y
        if {$load ni {ring_window ring_window_load}} continue
        lassign [pin $load $x $load_y vbn $orient] x1 y1 x2 y2
        set drop_x [expr {$x2 + 0.25}]
        hline metal1 [expr {$vbn_x - 0.16}] [expr {$drop_x + 0.16}] $line_y 0.3
        via2 $vbn_x $line_y
        via1 $vbn_x $line_y
        via1 $drop_x $line_y
        vline metal2 $drop_x $line_y [expr {$flip ? $y1 - 0.01 : $y2 + 0.01}] $m2_width
        rect metal2 $x1 $y1 $drop_x $y2
    }

    if {$inject eq "switch"} {
        # Carry the window output around the switch to its q4 pin on metal3
        # The switch's caps take their plates up to metal4 between them, and metal3 must keep
        # clear of the plates, so the line passes beside the switch in the row's free band.
        lassign [pin ring_window $last_x $last_y q $orient] x1 y1 x2 y2
        set q_y [expr {($y1 + $y2) / 2.0}]
        set q_x [expr {$x2 + 0.75}]
        rect metal2 $x1 $y1 $q_x $y2
        set inject_y [dict get $inject_entry y]
        set inject_x [dict get $inject_entry x]
        set pass [expr {$flip ? $inject_y - 1.3 : $inject_y + [height ring_inject] + 1.3}]
        set turn_x [expr {$inject_x + [width ring_inject] - 0.25}]
        set q4_y [pin_y ring_inject $inject_x $inject_y q4 $orient]
        via2 $q_x $q_y
        vline metal3 $q_x $q_y $pass $ring_width
        hline metal3 [expr {$q_x - 0.15}] [expr {$turn_x + 0.15}] $pass $ring_width
        vline metal3 $turn_x $pass $q4_y $ring_width
        via2 $turn_x $q4_y
    } elseif {$inject eq "shadow"} {
        # Tie the copy's inputs to vss beside it
        set inject_y [dict get $inject_entry y]
        set inject_x [dict get $inject_entry x]
        set tie_x [expr {$end + 0.5}]
        set far $inject_y
        foreach port {inj q4} {
            lassign [pin ring_inject $inject_x $inject_y $port $orient] x1 y1 x2 y2
            rect metal2 $x1 $y1 [expr {$tie_x + 0.14}] $y2
            set far [expr {max($far, $y2)}]
        }
        set rail_y [expr {$flip ? $top - 0.21 : $y + 0.21}]
        vline metal2 $tie_x $rail_y $far $m2_width
        via1 $tie_x $rail_y
        set end [expr {$tie_x + 0.5}]
    }
    if {$inject ne ""} {
        dict set row inject_x [dict get $inject_entry x]
        dict set row inject_y [dict get $inject_entry y]
    }

    # Draw the vss rail along the row's vss edge
    if {$flip} {
        rect metal1 0 [expr {$top - 0.42}] $end $top
    } else {
        rect metal1 0 $y $end [expr {$y + 0.42}]
    }

    # Bring the bias nets across the left channel to the delay cell
    foreach port {vtn vbn vpb} trunk [list $vtn_x $vbn_x $vpb_x] {
        lassign [pin ring_cell $column_x $cell_y $port $orient] x1 y1 x2 y2
        rect metal2 $trunk $y1 [expr {$x1 + 0.1}] $y2
        via2 $trunk [expr {($y1 + $y2) / 2.0}]
    }

    # Extend the cell's vdd rail onto the vdd trunk
    lassign [pin ring_cell $column_x $cell_y vdd $orient] x1 y1 x2 y2
    rect metal1 $vdd_left $y1 $x1 $y2
    supply_stack [expr {$vdd_left + 0.1}] [expr {$vdd_right - 0.1}] [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]

    # Draw the row's vdd strap clear of the bank, and the loads' risers to it
    if {$flip} {
        set strap [expr {$y - 0.2 - $strap_height}]
    } else {
        set strap [expr {$top + 0.1}]
    }
    set strap_top [expr {$strap + $strap_height}]
    rect metal1 $vdd_left $strap $end $strap_top
    supply_stack [expr {$vdd_left + 0.1}] [expr {$vdd_right - 0.1}] [expr {$strap + 0.05}] [expr {$strap_top - 0.05}]
    foreach entry $placed_loads {
        lassign $entry load x load_y
        if {![dict exists $::leaf_pins($load) vdd]} continue
        lassign [pin $load $x $load_y vdd $orient] x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2.0}]
        if {$flip} {
            rect metal1 [expr {$middle - 0.5}] [expr {$strap_top - 0.01}] [expr {$middle + 0.5}] $y2
        } else {
            rect metal1 [expr {$middle - 0.5}] $y1 [expr {$middle + 0.5}] [expr {$strap + 0.01}]
        }
    }

    dict set row strap_top $strap_top
    dict set row end $end
    return $row
}

# Lower edge of a leaf in a row, at the row's bottom or hung from its top when flipped
proc ring_core::base {y top cell flip} {
    return [expr {$flip ? $top - [height $cell] : $y}]
}

proc draw_ring_core {} {
    namespace upvar ::ring_core vss_right vss_right vtn_x vtn_x vbn_x vbn_x vlow_x vlow_x \
        vdd_left vdd_left vdd_right vdd_right vpb_x vpb_x column_x column_x \
        drop_p drop_p drop_n drop_n return_p return_p return_n return_n \
        vbn_line vbn_line m2_width m2_width trunk_width trunk_width

    # Draw every leaf, the delay cell first because the bank reads its pins
    foreach leaf {ring_cell ring_bank ring_input_load ring_window_load ring_window ring_dummy
                  ring_inject ring_bias ring_swing ring_tune ring_bandinv} {
        draw_$leaf
    }

    puts "Drawing ring_core"
    load ring_core
    box -1000um -1000um 1000um 1000um
    select area
    delete
    erase labels
    select clear

    # Place the bias controller at the bottom, right of the vss trunk
    puts "ring_core: controllers"
    set bias_x [expr {$vss_right + 0.3}]
    ring_core::place ring_bias $bias_x 0
    set bias_top [ring_core::height ring_bias]
    set right_edge [expr {$bias_x + [ring_core::width ring_bias]}]

    # Keep the channel's metal3 clear of the bias controller's plates
    # Its vdd rail runs over its caps, so the metal3 above starts 1.6 um over the plates.
    set plate_top 0
    foreach plate $::leaf_mim(ring_bias) {
        set plate_top [expr {max($plate_top, [lindex $plate 3])}]
    }
    set clear_top [expr {max($bias_top, $plate_top + 1.6)}]
    set jog_vbn [expr {$clear_top + 0.25}]
    set jog_vlow [expr {$jog_vbn + 0.6}]

    # Place the swing controller, the tuning input and the band code inverters in a row above it
    set controls_y [expr {$jog_vlow + 0.8}]
    set swing_x $column_x
    set tune_x [expr {$swing_x + [ring_core::width ring_swing]}]
    set inverter_x [expr {$tune_x + [ring_core::width ring_tune] + 0.5}]
    ring_core::place ring_swing $swing_x $controls_y
    ring_core::place ring_tune $tune_x $controls_y
    ring_core::place ring_bandinv $inverter_x $controls_y
    set inverter_right [expr {$inverter_x + [ring_core::width ring_bandinv]}]
    set channel_y [expr {$controls_y + [ring_core::height ring_swing]}]

    # Set the channel's tracks over the row, bits 0 to 2 of the band code from the top down
    set track_vlow [expr {$channel_y + 0.5}]
    set track_vpb [expr {$channel_y + 1.1}]
    set track_vbn [expr {$channel_y + 1.7}]
    set track_vtn [expr {$channel_y + 2.3}]
    set code_tracks [list [expr {$channel_y + 4.3}] [expr {$channel_y + 3.6}] [expr {$channel_y + 2.9}]]

    # Stack the five rows from the shadow up to stage 1
    # Stages 1 and 4 hang upside down, so that the return from stage 4 starts near the top of its
    # row and ends under stage 1.
    # A row lists its loads from left to right, with the gaps between them in um.
    set rows {
        stage1 {ring_input_load ring_window_load 0.6 ring_dummy} "" 1
        stage2 {ring_window_load 0.6 ring_input_load} "" 0
        stage3 {ring_window_load 0.6 ring_dummy} "" 0
        stage4 {ring_input_load ring_dummy 0.6 ring_window 1.4 ring_inject} switch 1
        shadow {ring_input_load ring_input_load ring_window_load 1.4 ring_inject} shadow 0
    }

    # Keep the code tracks' metal3 clear of the shadow bank's plates
    set plate_bottom 1e9
    foreach plate $::leaf_mim(ring_bank) {
        set plate_bottom [expr {min($plate_bottom, [lindex $plate 1])}]
    }
    set y [expr {max([lindex $code_tracks 0] + 1.3, [lindex $code_tracks 0] + 1.6 - $plate_bottom)}]
    set stages {}
    foreach {name loads inject flip} $rows {
        lappend stages $name
        set row_loads($name) $loads
        set row_inject($name) $inject
        set row_flip($name) $flip
    }
    set previous_flip 0
    foreach name [lreverse $stages] {
        set flip $row_flip($name)

        # Share the strap under a flipped row, which lies 0.2 um below it, with the row below
        if {$flip && !$previous_flip} {
            set y [expr {$strap_top + 0.2}]
        }
        puts "ring_core: row $name at [format %.2f $y] um"
        set row($name) [ring_core::draw_row $y $row_loads($name) $row_inject($name) $flip]

        # Leave room for the next row's vbn line, shared with this row's when this one is flipped
        set strap_top [dict get $row($name) strap_top]
        if {$flip} {
            set y [expr {[dict get $row($name) top] + 2 * $vbn_line}]
        } else {
            set y [expr {$strap_top + 0.3 + $vbn_line + 0.15}]
        }
        set previous_flip $flip
        set right_edge [expr {max($right_edge, [dict get $row($name) end] + 0.5)}]
    }

    # Drop each stage's outputs to the next stage's inputs, stage 3's to stage 4 and the shadow
    puts "ring_core: ring wiring between rows"
    set right [dict get $row(stage1) right]
    foreach {from targets} {stage1 stage2 stage2 stage3 stage3 {stage4 shadow}} {
        foreach offset [list $drop_p $drop_n] output {outp outn} input {inp inn} layer {metal3 metal4} {
            set x [expr {$right + $offset}]
            set top [dict get $row($from) $output]
            foreach target $targets {
                set bottom [dict get $row($target) track_$input]
                ring_core::ring_line $layer $x $top $bottom
                ring_core::input_track $layer $x $row($target) $input
            }
        }
    }

    # Return stage 4's outputs to stage 1, crossed
    # op's line lies left of on's, so op's track under stage 1 ends before on's line begins.
    foreach offset [list $return_p $return_n] output {outp outn} input {inn inp} layer {metal3 metal4} {
        set x [expr {$right + $offset}]
        set bottom [dict get $row(stage4) $output]
        ring_core::ring_line $layer $x $bottom [dict get $row(stage1) track_$input]
        ring_core::input_track $layer $x $row(stage1) $input metal2
    }

    # Join the bank code trunks from row to row
    foreach {upper lower} {stage1 stage2 stage2 stage3 stage3 stage4 stage4 shadow} {
        foreach code {n0 n1 n2} {
            set lower_top [expr {[dict get $row($lower) bank_y] + [ring_core::height ring_bank]}]
            lassign [ring_core::pin ring_bank [dict get $row($lower) bank_x] [dict get $row($lower) bank_y] $code] x1 y1 x2 y2
            ring_core::rect metal2 $x1 [expr {$lower_top - 0.1}] $x2 [expr {[dict get $row($upper) bank_y] + 0.1}]
        }
    }

    # End the block over stage 1's vbn line, or over its strap when it is not flipped
    if {$row_flip(stage1)} {
        set top_edge [expr {[dict get $row(stage1) top] + 2 * $vbn_line}]
    } else {
        set top_edge [expr {[dict get $row(stage1) strap_top] + 0.3}]
    }

    # Run the supply trunks up the left channel
    puts "ring_core: trunks and controller wiring"
    ring_core::rect metal1 0 0 $vss_right $top_edge
    ring_core::rect metal1 0 0 [expr {$bias_x + 0.1}] 1.0
    set vdd_top [expr {$clear_top + 0.6}]
    ring_core::rect metal1 $vdd_left [expr {$bias_top - 0.5}] $vdd_right $vdd_top
    ring_core::rect metal3 $vdd_left $clear_top $vdd_right $top_edge
    ring_core::supply_stack [expr {$vdd_left + 0.1}] [expr {$vdd_right - 0.1}] $clear_top $vdd_top

    # Run the bias trunks up the left channel
    set orient [expr {$row_flip(stage1) ? "v" : ""}]
    set cell_y [dict get $row(stage1) cell_y]
    set vbn_top [ring_core::pin_y ring_cell $column_x $cell_y vbn $orient]
    if {$row_flip(stage1)} {
        set vbn_top [expr {max($vbn_top, [dict get $row(stage1) top] + $vbn_line)}]
    }
    ring_core::vline metal3 $vtn_x $track_vtn [ring_core::pin_y ring_cell $column_x $cell_y vtn $orient] $trunk_width
    ring_core::vline metal3 $vbn_x $jog_vbn $vbn_top $trunk_width
    ring_core::vline metal3 $vpb_x $track_vpb [ring_core::pin_y ring_cell $column_x $cell_y vpb $orient] $trunk_width
    ring_core::vline metal3 $vlow_x $jog_vlow $track_vlow $trunk_width

    # Bring vbn and vlow down to the bias controller's pins
    foreach port {vbn vlow} trunk [list $vbn_x $vlow_x] jog [list $jog_vbn $jog_vlow] {
        lassign [ring_core::pin ring_bias $bias_x 0 $port] x1 y1 x2 y2
        ring_core::via2 $trunk $jog
        ring_core::hline metal2 [expr {$trunk - 0.19}] $x2 $jog 0.38
        ring_core::rect metal2 $x1 [expr {$y2 - 0.1}] $x2 $jog
    }

    # Tie the swing controller's rails and the tuning input's vdd
    ring_core::rect metal1 0 $controls_y $swing_x [expr {$controls_y + 0.6}]
    lassign [ring_core::pin ring_swing $swing_x $controls_y vdd] x1 y1 x2 y2
    ring_core::rect metal1 $vdd_left $y1 $x1 $y2
    ring_core::supply_stack [expr {$vdd_left + 0.1}] [expr {$vdd_right - 0.1}] [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]
    lassign [ring_core::pin ring_tune $tune_x $controls_y vdd] x1 y1 x2 y2
    ring_core::rect metal1 $x1 $y1 [expr {$inverter_right + 0.5}] $channel_y

    # Tie the inverters' vss rail to the tuning input's and their vdd rail up to its vdd
    ring_core::rect metal1 [expr {$inverter_x - 0.6}] $controls_y $inverter_x [expr {$controls_y + 0.42}]
    lassign [ring_core::pin ring_bandinv $inverter_x $controls_y vdd] x1 y1 x2 y2
    ring_core::rect metal1 [expr {$x2 - 0.1}] $y1 [expr {$x2 + 0.5}] $y2
    ring_core::rect metal1 $x2 $y1 [expr {$x2 + 0.5}] $channel_y

    # Run the controllers' tracks from the trunks to their pins
    foreach {trunk track targets} [list \
        $vlow_x $track_vlow {ring_swing vlow} \
        $vpb_x $track_vpb {ring_swing vpb} \
        $vbn_x $track_vbn {ring_swing vbn} \
        $vtn_x $track_vtn {ring_swing vtn ring_tune vtn}] {
        ring_core::via2 $trunk $track
        set far $trunk
        foreach {cell port} $targets {
            set x0 [expr {$cell eq "ring_swing" ? $swing_x : $tune_x}]
            lassign [ring_core::pin $cell $x0 $controls_y $port] x1 y1 x2 y2
            ring_core::rect metal2 $x1 [expr {$y2 - 0.1}] $x2 [expr {$track + $m2_width / 2.0}]
            set far [expr {max($far, $x2)}]
        }
        ring_core::hline metal2 [expr {$trunk - 0.19}] $far $track $m2_width
    }

    # Take the code outputs on metal3 to the shadow bank's trunks, and the code inputs to the right edge
    set shadow_bank_x [dict get $row(shadow) bank_x]
    set shadow_bank_y [dict get $row(shadow) bank_y]
    foreach bit {0 1 2} track $code_tracks {
        lassign [ring_core::pin ring_bandinv $inverter_x $controls_y n$bit] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        ring_core::rect metal2 $x1 [expr {$y2 - 0.1}] $x2 $track
        ring_core::via2 $x $track
        lassign [ring_core::pin ring_bank $shadow_bank_x $shadow_bank_y n$bit] bx1 by1 bx2 by2
        set bank_code_x [expr {($bx1 + $bx2) / 2.0}]
        ring_core::hline metal3 $bank_code_x $x $track $trunk_width
        ring_core::via2 $bank_code_x $track
        ring_core::rect metal2 $bx1 $track $bx2 [expr {$by1 + 0.1}]

        lassign [ring_core::pin ring_bandinv $inverter_x $controls_y b$bit] x1 y1 x2 y2
        ring_core::rect metal2 $x1 [expr {$y2 - 0.1}] $x2 [expr {$track + $m2_width / 2.0}]
        ring_core::hline metal2 $x1 $right_edge $track $m2_width
        ring_core::label_port b$bit metal2 [expr {$right_edge - 0.4}] [expr {$track - 0.14}] $right_edge [expr {$track + 0.14}]
    }

    # Take itune to the right edge under the vtn track
    lassign [ring_core::pin ring_tune $tune_x $controls_y itune] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    ring_core::rect metal2 $x1 [expr {$y2 - 0.1}] $x2 [expr {$track_vpb + 0.19}]
    ring_core::via2 $x $track_vpb
    ring_core::hline metal3 [expr {$x - 0.2}] $right_edge $track_vpb $trunk_width
    ring_core::label_port itune metal3 [expr {$right_edge - 0.4}] [expr {$track_vpb - 0.2}] $right_edge [expr {$track_vpb + 0.2}]

    # Bring vbn out to the left edge
    set port_y [expr {$controls_y + 8.0}]
    ring_core::via2 $vbn_x $port_y
    ring_core::hline metal2 0 [expr {$vbn_x + 0.19}] $port_y $m2_width
    ring_core::label_port vbn metal2 0 [expr {$port_y - 0.14}] 0.4 [expr {$port_y + 0.14}]

    # Take the switch's inj and gate to the right edge
    set inject_x [dict get $row(stage4) inject_x]
    set inject_y [dict get $row(stage4) inject_y]
    set orient [expr {$row_flip(stage4) ? "v" : ""}]
    lassign [ring_core::pin ring_inject $inject_x $inject_y inj $orient] x1 y1 x2 y2
    ring_core::rect metal2 $x1 $y1 $right_edge $y2
    ring_core::label_port inj metal2 [expr {$right_edge - 0.4}] $y1 $right_edge $y2
    lassign [ring_core::pin ring_inject $inject_x $inject_y gate $orient] x1 y1 x2 y2
    if {$row_flip(stage4)} {
        set gate_y [expr {$y1 - 2.0}]
        ring_core::rect metal2 $x1 [expr {$gate_y - $m2_width / 2.0}] $x2 [expr {$y1 + 0.1}]
    } else {
        set gate_y [expr {$y2 + 0.7}]
        ring_core::rect metal2 $x1 [expr {$y2 - 0.1}] $x2 [expr {$gate_y + $m2_width / 2.0}]
    }
    ring_core::hline metal2 $x1 $right_edge $gate_y $m2_width
    ring_core::label_port gate metal2 [expr {$right_edge - 0.4}] [expr {$gate_y - 0.14}] $right_edge [expr {$gate_y + 0.14}]

    # Label the ring outputs that leave the block where their rows end
    set trunk_x [dict get $row(stage2) trunk_x]
    foreach name {cp cn} output {outp outn} {
        set high [dict get $row(stage2) $output]
        ring_core::label_port $name metal4 [expr {$trunk_x - 0.15}] [expr {$high - 0.15}] [expr {$trunk_x + 0.15}] [expr {$high + 0.15}]
    }
    set x [expr {[dict get $row(shadow) inject_x] + 0.3}]
    foreach name {dp dn} output {outp outn} {
        set high [dict get $row(shadow) $output]
        ring_core::label_port $name metal4 [expr {$x - 0.15}] [expr {$high - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    }

    # Label the supplies
    ring_core::label_port vdd metal3 $vdd_left [expr {$top_edge - 0.4}] $vdd_right $top_edge
    ring_core::label_port vss metal1 0 0 $vss_right 0.4

    # Fix the outline and save
    box 0um 0um [ring_core::um $right_edge] [ring_core::um $top_edge]
    property FIXED_BBOX [box values]
    save ring_core
    puts "Saved ring_core, [format %.2f $right_edge] x [format %.2f $top_edge] um"
}

# Run one input track from a vertical line to a delay cell's input pin on its top edge,
# or on its lower edge in a flipped row
# A track that crosses other vertical lines runs on metal2 instead of the line's own metal.
proc ring_core::input_track {layer x row port {track_layer ""}} {
    variable column_x
    variable m2_width
    variable ring_width
    set track_y [dict get $row track_$port]
    set flip [dict get $row flip]
    lassign [pin ring_cell $column_x [dict get $row cell_y] $port [expr {$flip ? "v" : ""}]] x1 y1 x2 y2
    set pin_x [expr {($x1 + $x2) / 2.0}]
    if {$track_layer eq "metal2"} {
        landing $layer $x $track_y
        hline metal2 $x1 $x $track_y $m2_width
    } else {
        hline $layer $pin_x [expr {$x + $ring_width / 2.0}] $track_y $ring_width
        landing $layer $pin_x $track_y
    }
    if {$flip} {
        rect metal2 $x1 [expr {$track_y - $m2_width / 2.0}] $x2 [expr {$y1 + 0.1}]
    } else {
        rect metal2 $x1 [expr {$y2 - 0.1}] $x2 [expr {$track_y + $m2_width / 2.0}]
    }
}
