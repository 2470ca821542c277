# Ring window comparator input load

# Source the delay cell's script for the shared ring_signal helpers. It only defines procs.
source [file join [file dirname [info script]] ring_cell.tcl]

proc draw_ring_window_load {} {
    set cell ring_window_load
    set input [ring_signal::device ring_window_load_input sky130_fd_pr__nfet_01v8 \
        {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}]
    set bleed [ring_signal::device ring_window_load_bleed sky130_fd_pr__nfet_01v8 \
        {w 0.42 l 2 nf 1 guard 0 topc 1 botc 0}]
    ring_signal::open_cell $cell
    set ::leaf_pins($cell) [dict create]

    # Set the floorplan, with the pins at the delay cell's output heights
    set width 3.9
    set height 14.7
    set y_rail [expr {$height - 0.7}]
    set x_input 1.3
    set x_vdd 2.2
    set x_tail 2.9
    set pins {inp 5.89 inn 9.0}

    # Draw the rails
    ring_signal::tap p 0.3 0.13 [expr {$width - 0.3}] 0.45 [list 0 0 $width 0.48]
    ring_signal::rect metal1 0 $y_rail $width $height

    # Place the input devices with their gate straps at the pin heights
    set top [ring_signal::bounds [dict get $input top]]
    set y_gate [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
    set middle [dict get $input middle]
    lassign [dict get $input strips] source drain
    foreach {net y_pin} $pins {
        set o [expr {$y_pin - $y_gate}]
        set y [expr {$o + $middle}]
        ring_signal::place ring_window_load_input $x_input $o
        ring_signal::strap [dict get $input top] $x_input $o 0.14
        ring_signal::via1 0.3 $y_pin
        ring_signal::via1 [expr {$x_input + $source}] [expr {$y - 0.2}]
        ring_signal::rect metal2 [expr {$x_input + $source}] [expr {$y - 0.33}] [expr {$x_tail + 0.16}] [expr {$y - 0.07}]
        ring_signal::rect metal1 [expr {$x_input + $drain - 0.115}] [expr {$y + 0.1}] [expr {$x_vdd + 0.13}] [expr {$y + 0.36}]
        lappend centres $y
    }

    # Run the drains up to the vdd rail
    ring_signal::rect metal1 [expr {$x_vdd - 0.13}] [expr {[lindex $centres 0] + 0.1}] \
        [expr {$x_vdd + 0.13}] [expr {$y_rail + 0.1}]

    # Wire the bleed device and bring vbn out to the right edge
    lassign [dict get $bleed strips] source drain
    set x_bleed [expr {$x_tail - $drain}]
    set y_bleed 1.1
    set o_bleed [ring_signal::origin $bleed $y_bleed]
    ring_signal::place ring_window_load_bleed $x_bleed $o_bleed
    ring_signal::extend [list $source] $x_bleed $y_bleed 0.21 0.4
    ring_signal::via1 $x_tail $y_bleed
    ring_signal::rect metal2 [expr {$x_tail - 0.16}] $y_bleed [expr {$x_tail + 0.16}] [expr {[lindex $centres 1] - 0.07}]
    set gate [ring_signal::strap [dict get $bleed top] $x_bleed $o_bleed "" [expr {$width - 0.14}]]
    set y_vbn [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    ring_signal::via1 [expr {$width - 0.3}] $y_vbn

    # Label the ports
    foreach {net y} $pins {
        ring_signal::pin $cell $net metal2 0 [expr {$y - 0.13}] 0.45 [expr {$y + 0.13}]
    }
    ring_signal::pin $cell vbn metal2 [expr {$width - 0.45}] [expr {$y_vbn - 0.13}] $width [expr {$y_vbn + 0.13}]
    ring_signal::pin $cell vdd metal1 0 $y_rail $width $height
    ring_signal::pin $cell vss metal1 0 0 $width 0.48

    save $cell
    set ::leaf_size($cell) [list $width $height]
    set ::leaf_mim($cell) {}
}
