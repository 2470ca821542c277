# Ring delay cell input load

# Source the delay cell's script for the shared ring_signal helpers. It only defines procs.
source [file join [file dirname [info script]] ring_cell.tcl]

proc draw_ring_input_load {} {
    set cell ring_input_load
    set pair [ring_signal::device ring_input_load_pair sky130_fd_pr__nfet_01v8_lvt \
        {w 1 l 0.15 nf 8 guard 0}]
    set diode [ring_signal::device ring_input_load_diode sky130_fd_pr__nfet_01v8 \
        {w 0.42 l 4 nf 1 guard 0 topc 1 botc 0}]
    ring_signal::open_cell $cell
    set ::leaf_pins($cell) [dict create]

    # Set the floorplan, with the pins at the delay cell's output heights
    set width 6.2
    set height 14.7
    set y_rail [expr {$height - 0.7}]
    set x_pair 2.6
    set x_vdd 4.95
    set x_tail 5.65
    set pins {inp 5.89 inn 9.0}

    # Draw the rails
    ring_signal::tap p 0.3 0.13 [expr {$width - 0.3}] 0.45 [list 0 0 $width 0.48]
    ring_signal::rect metal1 0 $y_rail $width $height

    # Place the pair halves with their gate straps at the pin heights
    set top [ring_signal::bounds [dict get $pair top]]
    set y_gate [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
    set strips [dict get $pair strips]
    set link [expr {$x_pair + [lindex $strips 0] - 0.475}]
    foreach {net y_pin} $pins {
        set y [expr {$y_pin - $y_gate}]
        ring_signal::place ring_input_load_pair $x_pair $y
        set upper [ring_signal::strap [dict get $pair top] $x_pair $y 0.14]
        set lower [ring_signal::strap [dict get $pair bottom] $x_pair $y $link]
        ring_signal::rect metal1 $link [lindex $lower 1] [expr {$link + 0.16}] [lindex $upper 3]
        ring_signal::via1 0.3 $y_pin
        ring_signal::bar [ring_signal::alternate $strips 0] $x_pair [expr {$y - 0.25}] "" [expr {$x_tail + 0.16}]
        ring_signal::bar [ring_signal::alternate $strips 1] $x_pair [expr {$y + 0.25}] "" $x_vdd
        ring_signal::via1 $x_vdd [expr {$y + 0.25}]
        lappend centres $y
    }

    # Run the drains up to the vdd rail
    ring_signal::rect metal1 [expr {$x_vdd - 0.13}] [expr {[lindex $centres 0] + 0.09}] \
        [expr {$x_vdd + 0.13}] [expr {$y_rail + 0.1}]

    # Tie the diode's source to vss and its gate and drain to the tail
    set strips [dict get $diode strips]
    set x_diode [expr {$x_tail - [lindex $strips 1]}]
    set y_diode 1.1
    set o_diode [ring_signal::origin $diode $y_diode]
    ring_signal::place ring_input_load_diode $x_diode $o_diode
    ring_signal::extend [list [lindex $strips 0]] $x_diode $y_diode 0.21 0.4
    set gate [ring_signal::strap [dict get $diode top] $x_diode $o_diode "" [expr {$x_tail + 0.115}]]
    ring_signal::rect metal1 [expr {$x_tail - 0.115}] [expr {$y_diode}] [expr {$x_tail + 0.115}] [lindex $gate 3]
    set y_via [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    ring_signal::via1 $x_tail $y_via
    ring_signal::rect metal2 [expr {$x_tail - 0.16}] $y_via [expr {$x_tail + 0.16}] [expr {[lindex $centres 1] - 0.09}]

    # Label the ports
    foreach {net y} $pins {
        ring_signal::pin $cell $net metal2 0 [expr {$y - 0.13}] 0.45 [expr {$y + 0.13}]
    }
    ring_signal::pin $cell vdd metal1 0 $y_rail $width $height
    ring_signal::pin $cell vss metal1 0 0 $width 0.48

    save $cell
    set ::leaf_size($cell) [list $width $height]
    set ::leaf_mim($cell) {}
}
