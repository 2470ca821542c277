# Draw ring_core into a folder

set folder [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set here [file dirname [file normalize [info script]]]
file mkdir $folder

# Source from the root, draw in the folder
# Magic goes on after a failed command, so stop with an exit code instead.
if {[catch {
    source [file join $here ring_core.tcl]
    cd $folder
    puts "drawing ring_core into [pwd]"
    draw_ring_core
    load ring_core
    writeall force
} problem]} {
    puts stderr "draw.tcl: $problem"
    exit 1
}
if {![file exists ring_core.mag]} {
    puts stderr "draw.tcl: ring_core.mag was not written in [pwd]"
    exit 1
}
puts "ring_core drawn"
quit -noprompt
