# Ring dummy output load

# Source the delay cell's script for the shared ring_signal helpers. It only defines procs.
source [file join [file dirname [info script]] ring_cell.tcl]

proc draw_ring_dummy {} {
    set cell ring_dummy
    set cap [ring_signal::device ring_dummy_cap sky130_fd_pr__cap_mim_m3_1 {w 1.43 l 1.43}]
    ring_signal::open_cell $cell
    set ::leaf_pins($cell) [dict create]
    set ::leaf_mim($cell) {}

    # Set the outline, with the pins at the delay cell's output heights
    set capm [ring_signal::bounds [dict get $cap shapes mimcap]]
    set plate [ring_signal::bounds [dict get $cap shapes metal3]]
    set top_plate [ring_signal::bounds [dict get $cap shapes mimcapcontact]]
    set x_cap [expr {2.0 - [lindex $capm 0]}]
    set width [expr {$x_cap + [lindex $plate 2] + 0.2}]
    set pins {outp 5.89 outn 9.0}
    set height [expr {round((9.0 + [lindex $plate 3]) * 1000) / 1000.0}]

    # Draw the substrate tap under the vss rail
    ring_signal::tap p 0.3 0.13 [expr {$width - 0.3}] 0.45 [list 0 0 $width 0.48]

    # Reach each top plate from its pin through a metal3 island kept 1.34 um clear of the plates
    foreach {net y} $pins {
        ring_signal::place ring_dummy_cap $x_cap $y
        set outline {}
        foreach value [list [expr {$x_cap + [lindex $capm 0]}] [expr {$y + [lindex $capm 1]}] \
            [expr {$x_cap + [lindex $capm 2]}] [expr {$y + [lindex $capm 3]}]] {
            lappend outline [expr {round($value * 1000) / 1000.0}]
        }
        lappend ::leaf_mim($cell) $outline
        ring_signal::via2 0.3 $y
        ring_signal::rect metal3 0.0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}]
        ring_signal::via3 0.3 $y
        set tx [expr {$x_cap + ([lindex $top_plate 0] + [lindex $top_plate 2]) / 2.0}]
        ring_signal::rect metal4 0.3 [expr {$y - 0.15}] $tx [expr {$y + 0.15}]
    }

    # Tie the bottom plates to the vss rail
    set px2 [expr {$x_cap + [lindex $plate 2]}]
    ring_signal::rect metal3 [expr {$px2 - 0.5}] 0.0 $px2 [expr {9.0 + [lindex $plate 1] + 0.5}]
    set x_via [expr {$px2 - 0.25}]
    ring_signal::via1 $x_via 0.24
    ring_signal::via2 $x_via 0.24

    # Label the ports
    foreach {net y} $pins {
        ring_signal::pin $cell $net metal2 0 [expr {$y - 0.13}] 0.45 [expr {$y + 0.13}]
    }
    ring_signal::pin $cell vss metal1 0 0 $width 0.48

    save $cell
    set ::leaf_size($cell) [list [expr {round($width * 1000) / 1000.0}] $height]
}
