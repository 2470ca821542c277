# Ring band code inverters

namespace eval ring_bandinv {
    variable width 4.4
    variable height 4.1

    # gate x of each inverter, bit order
    variable gates {0.8 2.2 3.6}

    # device centres and the gate contact height
    variable nmos_y 1.0
    variable pmos_y 2.6
    variable contact_y 1.6
    variable contact_x 0.45
}

proc ring_bandinv::um {value} {
    return [format "%.3fum" $value]
}

proc ring_bandinv::rounded {values} {
    set result {}
    foreach value $values {
        if {[string is double -strict $value]} {
            set value [expr {round($value * 1000) / 1000.0}]
        }
        lappend result $value
    }
    return $result
}

proc ring_bandinv::paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ring_bandinv::clear_cell {name} {
    load $name
    box -100um -100um 100um 100um
    select area
    delete
    erase labels
    select clear
}

proc ring_bandinv::place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0um 0um parent [um $x] [um $y]
}

proc ring_bandinv::pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    return [rounded [list $layer $x1 $y1 $x2 $y2]]
}

# Tap strip under a rail, centred on y
proc ring_bandinv::tap {diffusion contact x1 x2 y} {
    paint_box $diffusion [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    paint_box locali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    paint_box $contact [expr {$x1 + 0.28}] [expr {$y - 0.085}] [expr {$x2 - 0.28}] [expr {$y + 0.085}]
    paint_box viali [expr {$x1 + 0.28}] [expr {$y - 0.085}] [expr {$x2 - 0.28}] [expr {$y + 0.085}]
}

proc ring_bandinv::draw_devices {} {
    clear_cell ring_bandinv_pmos
    box 0um 0um 0um 0um
    sky130::sky130_fd_pr__pfet_01v8_draw [dict merge \
        [sky130::sky130_fd_pr__pfet_01v8_defaults] \
        {w 1 l 0.15 nf 1 guard 0 topc 0 botc 0}]
    save ring_bandinv_pmos

    clear_cell ring_bandinv_nmos
    box 0um 0um 0um 0um
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge \
        [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        {w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 0}]
    save ring_bandinv_nmos
}

# One inverter around gate x, returning its input and output lines
proc ring_bandinv::inverter {x} {
    variable nmos_y
    variable pmos_y
    variable contact_y
    variable contact_x
    variable height
    place ring_bandinv_nmos $x $nmos_y
    place ring_bandinv_pmos $x $pmos_y

    # join the gates and bring them out to the right
    paint_box poly [expr {$x - 0.075}] [expr {$nmos_y + 0.3}] [expr {$x + 0.075}] [expr {$pmos_y - 0.58}]
    set contact [expr {$x + $contact_x}]
    paint_box poly $x [expr {$contact_y - 0.165}] [expr {$contact + 0.165}] [expr {$contact_y + 0.165}]
    paint_box polycont [expr {$contact - 0.085}] [expr {$contact_y - 0.085}] [expr {$contact + 0.085}] [expr {$contact_y + 0.085}]
    paint_box locali [expr {$contact - 0.085}] [expr {$contact_y - 0.165}] [expr {$contact + 0.085}] [expr {$contact_y + 0.165}]
    paint_box viali [expr {$contact - 0.085}] [expr {$contact_y - 0.085}] [expr {$contact + 0.085}] [expr {$contact_y + 0.085}]
    paint_box metal1 [expr {$contact - 0.145}] [expr {$contact_y - 0.17}] [expr {$contact + 0.145}] [expr {$contact_y + 0.17}]
    paint_box via1 [expr {$contact - 0.13}] [expr {$contact_y - 0.13}] [expr {$contact + 0.13}] [expr {$contact_y + 0.13}]
    paint_box metal2 [expr {$contact - 0.13}] [expr {$contact_y - 0.16}] [expr {$contact + 0.13}] $height

    # join the drains and take the output up
    set drain [expr {$x - 0.22}]
    paint_box metal1 [expr {$drain - 0.115}] [expr {$nmos_y + 0.2}] [expr {$drain + 0.115}] [expr {$pmos_y - 0.45}]
    paint_box metal1 [expr {$drain - 0.16}] [expr {$contact_y - 0.16}] [expr {$drain + 0.16}] [expr {$contact_y + 0.16}]
    paint_box via1 [expr {$drain - 0.13}] [expr {$contact_y - 0.13}] [expr {$drain + 0.13}] [expr {$contact_y + 0.13}]
    paint_box metal2 [expr {$drain - 0.13}] [expr {$contact_y - 0.16}] [expr {$drain + 0.13}] $height

    # sources to the rails
    set source [expr {$x + 0.22}]
    paint_box metal1 [expr {$source - 0.115}] 0.3 [expr {$source + 0.115}] [expr {$nmos_y - 0.2}]
    paint_box metal1 [expr {$source - 0.115}] [expr {$pmos_y + 0.45}] [expr {$source + 0.115}] [expr {$height - 0.3}]

    return [list \
        [list [expr {$contact - 0.13}] [expr {$contact_y - 0.16}] [expr {$contact + 0.13}] $height] \
        [list [expr {$drain - 0.13}] [expr {$contact_y - 0.16}] [expr {$drain + 0.13}] $height]]
}

proc draw_ring_bandinv {} {
    namespace upvar ring_bandinv width width height height gates gates pmos_y pmos_y
    set pins [dict create]

    puts "ring_bandinv: device cells"
    ring_bandinv::draw_devices
    ring_bandinv::clear_cell ring_bandinv

    # three inverters, bit 0 on the left
    puts "ring_bandinv: inverters"
    set lines {}
    foreach x $gates {
        lappend lines [ring_bandinv::inverter $x]
    }

    # rails with their taps, the well under vdd
    puts "ring_bandinv: rails and well"
    ring_bandinv::paint_box nwell 0.2 [expr {$pmos_y - 0.9}] [expr {$width - 0.2}] $height
    ring_bandinv::tap psubdiff psubdiffcont 0 $width 0.21
    ring_bandinv::tap nsubdiff nsubdiffcont 0.3 [expr {$width - 0.3}] [expr {$height - 0.27}]
    ring_bandinv::paint_box metal1 0 0 $width 0.42
    ring_bandinv::paint_box metal1 0 [expr {$height - 0.42}] $width $height

    # label the ports
    puts "ring_bandinv: ports"
    set bit 0
    foreach line $lines {
        dict set pins b$bit [ring_bandinv::pin b$bit metal2 {*}[lindex $line 0]]
        dict set pins n$bit [ring_bandinv::pin n$bit metal2 {*}[lindex $line 1]]
        incr bit
    }
    dict set pins vdd [ring_bandinv::pin vdd metal1 0 [expr {$height - 0.42}] $width $height]
    dict set pins vss [ring_bandinv::pin vss metal1 0 0 $width 0.42]

    # fix the outline
    box 0um 0um [ring_bandinv::um $width] [ring_bandinv::um $height]
    property FIXED_BBOX [box values]
    save ring_bandinv
    puts "ring_bandinv: saved, $width x $height um"

    set ::leaf_size(ring_bandinv) [list $width $height]
    set ::leaf_pins(ring_bandinv) $pins
    set ::leaf_mim(ring_bandinv) {}
}
