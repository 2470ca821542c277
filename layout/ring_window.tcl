# Ring injection window comparator

# Source the delay cell's script for the shared ring_signal helpers. It only defines procs.
source [file join [file dirname [info script]] ring_cell.tcl]

proc draw_ring_window {} {
    set cell ring_window
    set input [ring_signal::device ring_window_input sky130_fd_pr__nfet_01v8 \
        {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}]
    set tail [ring_signal::device ring_window_tail sky130_fd_pr__nfet_01v8 \
        {w 3 l 0.3 nf 4 guard 0 topc 1 botc 0}]
    set mirror [ring_signal::device ring_window_mirror sky130_fd_pr__pfet_01v8 \
        {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}]
    set driver [ring_signal::device ring_window_driver sky130_fd_pr__pfet_01v8 \
        {w 1.68 l 0.15 nf 1 guard 0 topc 0 botc 1}]
    ring_signal::open_cell $cell
    set ::leaf_pins($cell) [dict create]

    # Set the floorplan, with inp and inn at the heights of the delay cell's outn and outp
    set width 6.4
    set height 14.7
    set y_rail [expr {$height - 0.7}]
    set x_input 1.3
    set x_tail 2.05
    set x_x 2.75
    set x_mirror [expr {$x_x + 0.22}]
    set x_copy [expr {$x_mirror + 1.05}]
    set x_y [expr {$x_copy + 0.22}]
    set x_driver [expr {$x_copy + 1.3}]
    set x_q [expr {$x_driver + 0.22}]
    set y_load 12.5
    set y_tail 2.35
    set y_sink 1.27
    set y_q 7.0
    set pins {inn 5.89 inp 9.0}

    # Draw rails, taps and the pmos well
    ring_signal::tap p 0.3 0.13 [expr {$width - 0.3}] 0.45 [list 0 0 $width 0.48]
    ring_signal::tap n 2.5 [expr {$height - 0.65}] [expr {$width - 0.5}] [expr {$height - 0.29}] \
        [list 0 $y_rail $width $height]
    ring_signal::rect nwell 2.2 [expr {$y_load - 1.45}] [expr {$width - 0.2}] [expr {$height - 0.11}]

    # Place the input pair with its gate straps at the pin heights
    set top [ring_signal::bounds [dict get $input top]]
    set y_gate [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
    set middle [dict get $input middle]
    lassign [dict get $input strips] source drain
    foreach {net y_pin} $pins x_drain [list $x_x $x_y] {
        set o [expr {$y_pin - $y_gate}]
        set y [expr {$o + $middle}]
        ring_signal::place ring_window_input $x_input $o
        ring_signal::strap [dict get $input top] $x_input $o 0.14
        ring_signal::via1 0.3 $y_pin
        ring_signal::via1 [expr {$x_input + $source}] [expr {$y - 0.2}]
        ring_signal::rect metal2 [expr {$x_input + $source}] [expr {$y - 0.33}] [expr {$x_tail + 0.16}] [expr {$y - 0.07}]
        ring_signal::rect metal1 [expr {$x_input + $drain - 0.115}] [expr {$y + 0.1}] [expr {$x_drain + 0.13}] [expr {$y + 0.36}]
        ring_signal::via1 $x_drain [expr {$y + 0.23}]
        lappend drains [expr {$y + 0.23}]
        lappend centres $y
    }

    # Wire the tail and bring vbn out to the right edge
    set strips [dict get $tail strips]
    set x_sink [expr {$x_tail - 0.15}]
    set o_tail [ring_signal::origin $tail $y_tail]
    ring_signal::place ring_window_tail $x_sink $o_tail
    ring_signal::extend [ring_signal::alternate $strips 0] $x_sink $y_tail 1.5 0.4
    ring_signal::bar [ring_signal::alternate $strips 1] $x_sink $y_tail "" ""
    ring_signal::rect metal2 [expr {$x_tail - 0.16}] $y_tail [expr {$x_tail + 0.16}] [expr {[lindex $centres 1] - 0.07}]
    ring_signal::rect metal2 [expr {$x_tail - 0.16}] [expr {$y_tail - 0.13}] [expr {$x_sink + [lindex $strips 3] + 0.16}] [expr {$y_tail + 0.32}]
    set gate [ring_signal::strap [dict get $tail top] $x_sink $o_tail "" [expr {$width - 0.14}]]
    set y_vbn [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    ring_signal::via1 [expr {$width - 0.3}] $y_vbn

    # Place the mirror and the output pmos and tie their sources to vdd
    set o_load [ring_signal::origin $mirror $y_load]
    set o_drive [ring_signal::origin $driver $y_load]
    ring_signal::place ring_window_mirror $x_mirror $o_load
    ring_signal::place ring_window_mirror $x_copy $o_load
    ring_signal::place ring_window_driver $x_driver $o_drive
    lassign [dict get $mirror strips] left right
    ring_signal::extend [list $right] $x_mirror $y_load 1.0 [expr {$y_rail + 0.1}]
    ring_signal::extend [list $left] $x_copy $y_load 1.0 [expr {$y_rail + 0.1}]
    lassign [dict get $driver strips] left right
    ring_signal::extend [list $left] $x_driver $y_load 0.84 [expr {$y_rail + 0.1}]
    ring_signal::via1 $x_x $y_load
    ring_signal::via1 $x_y $y_load
    ring_signal::via1 $x_q $y_load

    # Strap the mirror gates to x and the driver gate to y
    set mirror_gate [ring_signal::strap [dict get $mirror bottom] $x_mirror $o_load [expr {$x_x - 0.16}] \
        [expr {$x_copy + [lindex [ring_signal::bounds [dict get $mirror bottom]] 2] + 0.06}]]
    set y_mirror [expr {([lindex $mirror_gate 1] + [lindex $mirror_gate 3]) / 2.0}]
    ring_signal::via1 $x_x $y_mirror
    set driver_gate [ring_signal::strap [dict get $driver bottom] $x_driver $o_drive [expr {$x_driver - 0.46}]]
    set y_driver [expr {([lindex $driver_gate 1] + [lindex $driver_gate 3]) / 2.0}]
    set x_via [expr {$x_driver - 0.3}]
    ring_signal::via1 $x_via $y_driver
    ring_signal::rect metal2 $x_y [expr {$y_driver - 0.13}] $x_via [expr {$y_driver + 0.13}]

    # Run x and y up from the pair drains
    ring_signal::rect metal2 [expr {$x_x - 0.13}] [lindex $drains 0] [expr {$x_x + 0.13}] $y_load
    ring_signal::rect metal2 [expr {$x_y - 0.13}] [expr {$y_sink + 0.7}] [expr {$x_y + 0.13}] $y_load

    # Wire the output nmos to y and q
    lassign [dict get $input strips] left right
    set x_sink [expr {$x_q - $right}]
    set o_sink [ring_signal::origin $input $y_sink]
    ring_signal::place ring_window_input $x_sink $o_sink
    ring_signal::extend [list $left] $x_sink $y_sink 0.42 0.4
    set sink_gate [ring_signal::strap [dict get $input top] $x_sink $o_sink [expr {$x_y - 0.16}]]
    ring_signal::via1 $x_y [expr {([lindex $sink_gate 1] + [lindex $sink_gate 3]) / 2.0}]
    ring_signal::via1 $x_q $y_sink
    ring_signal::rect metal2 [expr {$x_q - 0.13}] $y_sink [expr {$x_q + 0.13}] $y_load
    ring_signal::rect metal2 $x_q [expr {$y_q - 0.13}] $width [expr {$y_q + 0.13}]

    # Label the ports
    foreach {net y} $pins {
        ring_signal::pin $cell $net metal2 0 [expr {$y - 0.13}] 0.45 [expr {$y + 0.13}]
    }
    ring_signal::pin $cell vbn metal2 [expr {$width - 0.45}] [expr {$y_vbn - 0.13}] $width [expr {$y_vbn + 0.13}]
    ring_signal::pin $cell q metal2 [expr {$width - 0.45}] [expr {$y_q - 0.13}] $width [expr {$y_q + 0.13}]
    ring_signal::pin $cell vdd metal1 0 $y_rail $width $height
    ring_signal::pin $cell vss metal1 0 0 $width 0.48

    save $cell
    set ::leaf_size($cell) [list $width $height]
    set ::leaf_mim($cell) {}
}
