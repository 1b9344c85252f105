# Drawing helpers of the layout scripts, in um; a rectangle's corners may come in any order

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc centred {layer x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# a kit device from Magic's generator, as a cell to place
proc define {device args} {
    lappend args doports 0
    box values 0 0 0 0
    magic::gencell $device scratch {*}$args
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    return $def
}

proc place {def name x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# A port label on metal, and a plain label that names an inner net. Each sits on a square pad
# of pin_pad or net_pad um where a script sets one, so that the label lands on its own metal.
proc pin {name layer x y} {
    if {[info exists ::pin_pad]} { centred $layer $x $y $::pin_pad $::pin_pad }
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc net {name layer x y} {
    if {[info exists ::net_pad]} { centred $layer $x $y $::net_pad $::net_pad }
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# S/D strips of a device of nf fingers and length l: strip i's centre from the device's centre
proc pitch {l} { expr {$l + 0.38} }
proc column {i nf l} { expr {($i - $nf / 2.0) * [pitch $l]} }

# every second strip from the first: the drains or the sources
proc columns {first nf} {
    set list {}
    for {set i $first} {$i <= $nf} {incr i 2} { lappend list $i }
    return $list
}

# vias from the S/D strips of the given columns of a device at x0 onto an m3 bar at y
proc strip_vias {x0 nf l columns y height} {
    foreach i $columns {
        centred via2 [expr {$x0 + [column $i $nf $l]}] $y 0.2 $height
    }
}

# A two-finger unit of width w and length l at (x, y), as the generator draws it without
# conn_gates: both source strips out to the guard ring in m1, the two lower gate contacts joined
# in m1, the upper ones given m2 stubs for the minimum area, and the gate led 1.9 um down to a
# via2 pad. Returns the x of that gate wire.
proc unit_gates {x y w l} {
    set pitch [pitch $l]
    foreach side {-1 1} {
        set strip [expr {$x + $side * $pitch}]
        rect m1 $strip [expr {$y - 0.2}] [expr {$strip + $side * 0.59}] [expr {$y + 0.2}]
    }
    set contact_y [expr {$w / 2.0 + 0.22}]
    set contact_x [expr {$pitch / 2.0}]
    rect m1 [expr {$x - $contact_x - 0.215}] [expr {$y - $contact_y - 0.105}] [expr {$x + $contact_x + 0.215}] [expr {$y - $contact_y + 0.105}]
    foreach side {-1 1} {
        set cx [expr {$x + $side * $contact_x}]
        rect m2 [expr {$cx - 0.14}] [expr {$y + $contact_y - 0.145}] [expr {$cx + 0.14}] [expr {$y + $contact_y + 0.5}]
    }
    set gate_x [expr {$x + $contact_x}]
    rect m2 [expr {$gate_x - 0.14}] [expr {$y - $contact_y + 0.145}] [expr {$gate_x + 0.14}] [expr {$y - 1.9}]
    centred m2 $gate_x [expr {$y - 1.9}] 0.5 0.5
    centred via2 $gate_x [expr {$y - 1.9}] 0.3 0.3
    rect m2 [expr {$x - $contact_x - 0.14}] [expr {$y - $contact_y + 0.145}] [expr {$x - $contact_x + 0.14}] [expr {$y - $contact_y - 0.5}]
    return $gate_x
}
