# Oscillator core (coil outside): cross-coupled pair on an NMOS tail, varactors, tap feed
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/oscillator.tcl

# Device sizes, as in xschem/oscillator.sch (w per finger, um)
set pair_w 4.4;       set pair_l 0.13;   set pair_units 4    ;# M1, M2: 4 units of 2 fingers each
set tail_w 9.0;       set tail_l 0.25;   set tail_nf 18      ;# M6
set tdiode_nf 3                                              ;# M7, fingers as M6
set source_w 10.0;    set source_l 0.25; set source_nf 2    ;# M3: four parts of 2 fingers
set diode_w 10.0;     set diode_l 0.25;  set diode_nf 4      ;# M4
set sink_w 4.0;       set sink_l 0.5                         ;# M5
set var_w 9.5;        set var_l 0.8;     set var_nx 9; set var_count 3
set feed_w 16.0;      set feed_l 1.8                         ;# R1, rppd
set decap_w 20.0;     set decap_l 0.25;  set decap_nf 20     ;# M8

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout/tmp
cd build/layout
drc off
snap internal

# Via from the S/D strip of column i of a device at x0 onto an m3 bar
proc strip_via {x0 i nf l y height} {
    centred via2 [expr {$x0 + [column $i $nf $l]}] $y 0.2 $height
}

cellname create oscillator
load oscillator

set unit  [define sg13g2::sg13_lv_nmos w $pair_w l $pair_l nf 2 conn_gates 1]
set part  [define sg13g2::sg13_lv_pmos w $source_w l $source_l nf $source_nf conn_gates 1 guard 1]
set diode [define sg13g2::sg13_lv_pmos w $diode_w l $diode_l nf $diode_nf conn_gates 1 guard 1]
set sink  [define sg13g2::sg13_lv_nmos w $sink_w l $sink_l nf 1 guard 1]
set tail  [define sg13g2::sg13_lv_nmos w $tail_w l $tail_l nf $tail_nf conn_gates 1 guard 1]
set tdiode [define sg13g2::sg13_lv_nmos w $tail_w l $tail_l nf $tdiode_nf conn_gates 1 guard 1]
set feed  [define sg13g2::rppd w $feed_w l $feed_l bar 0 guard 0]
set decap [define sg13g2::sg13_lv_nmos w $decap_w l $decap_l nf $decap_nf conn_gates 1 guard 1]
# Magic's own SVaricap fails the kit's DRC deck, so the kit's PCell is drawn by KLayout and read
# in as it is. The PCell library writes temporary modules, so it gets a folder of its own.
set env(TMPDIR) [file normalize tmp]
file delete -force svaricap.gds
exec klayout -b -r $here/svaricap.py -rd target=svaricap.gds -rd cell=svaricap \
    -rd w=${var_w}u -rd l=${var_l}u -rd nx=$var_nx >& svaricap.log
gds readonly true
gds read svaricap.gds
set var svaricap
box values 0 0 0 0
getcell $var child 0 0 parent 0 0
lassign [box values] var_left var_bottom var_right var_top_edge
delete
set var_centre [list [expr {($var_left + $var_right) / 2}] [expr {($var_bottom + $var_top_edge) / 2}]]
set var_half [expr {($var_right - $var_left) / 2}]
# gate rails 0.79 um inside the top and bottom of the cell's box as Magic reads it,
# well contact 0.39 um from its left side
set rail_x [expr {($var_top_edge - $var_bottom) / 2 - 0.79}]
set well_offset [expr {$var_half - 0.39}]

# Cross-coupled pair
# Units of two fingers, drains outside and source in the middle, in the common-centroid
# order A B B A A B B A (A = M1, B = M2) between two dummies.
set order [list D]
for {set k 0} {$k < $pair_units / 2} {incr k} { lappend order A B B A }
lappend order D
set unit_pitch 1.8
set units [llength $order]
set gate_y [expr {$pair_w / 2.0 + 0.22}]
set strip_top [expr {$pair_w / 2.0 - 0.135}]
set ring_y [expr {$pair_w / 2.0 + 1.1}]
set ring_width 0.7
set track_y [expr {$ring_y + $ring_width + 0.9}]
set drain_y [expr {$pair_w * 0.3}]
set row_half [expr {($units - 1) / 2.0 * $unit_pitch}]
set bus_x 11.0
set bus_width 1.0

set a_x {}; set b_x {}
for {set k 0} {$k < $units} {incr k} {
    set x [expr {($k - ($units - 1) / 2.0) * $unit_pitch}]
    place $unit pair$k $x 0
    switch [lindex $order $k] {
        A { lappend a_x $x }
        B { lappend b_x $x }
        D {
            # dummy: drains, source and gates joined in m2, gates led out to the tap ring in m1
            rect m2 [expr {$x - 0.61}] [expr {$strip_top - 0.05}] [expr {$x + 0.61}] [expr {$gate_y + 0.1}]
            set outward [expr {$x < 0 ? -1 : 1}]
            set edge [expr {$x + $outward * 0.5}]
            set far [expr {$x + $outward * 1.9}]
            rect m1 [expr {min($edge, $far)}] [expr {$gate_y - 0.105}] [expr {max($edge, $far)}] [expr {$gate_y + 0.105}]
        }
    }
}

# substrate tap ring around the pair
set ring_x [expr {$row_half + 1.2}]
proc tap_ring {x1 y1 x2 y2 width diffusion contact} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $width}] $y2 [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}
tap_ring [expr {-$ring_x - $ring_width}] [expr {-$ring_y - $ring_width}] [expr {$ring_x + $ring_width}] [expr {$ring_y + $ring_width}] \
    $ring_width psd psc
rect pwell [expr {-$ring_x - $ring_width - 0.2}] [expr {-$ring_y - $ring_width - 0.2}] [expr {$ring_x + $ring_width + 0.2}] [expr {$ring_y + $ring_width + 0.2}]

# drain and source bars in m3: tank_p above, pair_source in the middle, tank_n below
set bar_height 0.8
rect m3 [expr {-$bus_x - $bus_width / 2}] [expr {$drain_y - $bar_height / 2}] [expr {[lindex $a_x end] + 0.8}] [expr {$drain_y + $bar_height / 2}]
rect m3 [expr {[lindex $a_x 0] - 0.8}] [expr {-$drain_y - $bar_height / 2}] [expr {$bus_x + $bus_width / 2}] [expr {-$drain_y + $bar_height / 2}]
rect m3 [expr {[lindex $a_x 0] - 0.8}] [expr {-$bar_height / 2}] [expr {[lindex $a_x end] + 0.8}] [expr {$bar_height / 2}]
foreach x $a_x {
    strip_via $x 0 2 $pair_l $drain_y 0.6
    strip_via $x 2 2 $pair_l $drain_y 0.6
    strip_via $x 1 2 $pair_l 0 0.6
}
foreach x $b_x {
    strip_via $x 0 2 $pair_l -$drain_y 0.6
    strip_via $x 2 2 $pair_l -$drain_y 0.6
    strip_via $x 1 2 $pair_l 0 0.6
}

# gate tracks: M1 gates (tank_n) from the top, M2 gates (tank_p) from the bottom
set track_height 0.6
rect m3 [expr {[lindex $a_x 0] - 0.3}] [expr {$track_y - $track_height / 2}] [expr {$bus_x + $bus_width / 2}] [expr {$track_y + $track_height / 2}]
rect m3 [expr {-$bus_x - $bus_width / 2}] [expr {-$track_y - $track_height / 2}] [expr {[lindex $b_x end] + 0.3}] [expr {-$track_y + $track_height / 2}]
foreach x $a_x {
    centred via2 $x $gate_y 0.4 0.2
    rect m3 [expr {$x - 0.3}] [expr {$gate_y - 0.2}] [expr {$x + 0.3}] $track_y
}
foreach x $b_x {
    centred via2 $x -$gate_y 0.4 0.2
    rect m3 [expr {$x - 0.3}] -$track_y [expr {$x + 0.3}] [expr {-$gate_y + 0.2}]
}

# Tail M6 on the axis below the pair, its diode M7 to the left and the bias sink M5 to the right
# The generator puts the gate bars w/2 + 0.22 um from the centre in m1 and m2, and the guard
# ring's metal 0.69 um beyond the outer strips.
set tail_half [expr {$tail_nf / 2.0 * [pitch $tail_l] + 0.69}]
set tdiode_half [expr {$tdiode_nf / 2.0 * [pitch $tail_l] + 0.69}]
set tail_gate_y [expr {$tail_w / 2.0 + 0.22}]
set tail_y [expr {-$track_y - $track_height / 2 - 3.0 - $tail_w / 2.0 - 0.8}]
set tdiode_x [expr {-$tail_half - 2.2 - $tdiode_half}]
set upper [expr {$tail_y + 2.2}]
set lower [expr {$tail_y - 2.2}]
place $tail tail 0 $tail_y
place $tdiode tdiode $tdiode_x $tail_y

# drains: pair_source over the tail, tail_gate over the diode; sources of both on one vss bar
rect m3 [expr {-$tail_half + 0.4}] [expr {$upper - 0.6}] [expr {$tail_half - 0.4}] [expr {$upper + 0.6}]
rect m3 [expr {$tdiode_x - $tdiode_half + 0.4}] [expr {$upper - 0.6}] [expr {$tdiode_x + $tdiode_half - 0.4}] [expr {$upper + 0.6}]
rect m3 [expr {$tdiode_x - $tdiode_half + 0.4}] [expr {$lower - 0.6}] [expr {$tail_half - 0.4}] [expr {$lower + 0.6}]
for {set i 0} {$i <= $tail_nf} {incr i} {
    strip_via 0 $i $tail_nf $tail_l [expr {$i % 2 ? $upper : $lower}] 1.0
}
for {set i 0} {$i <= $tdiode_nf} {incr i} {
    strip_via $tdiode_x $i $tdiode_nf $tail_l [expr {$i % 2 ? $upper : $lower}] 1.0
}

# gate bars of tail and diode joined in m2 at both ends, the diode's drain up to the upper one
foreach side {-1 1} {
    set y [expr {$tail_y + $side * $tail_gate_y}]
    rect m2 [expr {$tdiode_x - $tdiode_nf / 2.0 * [pitch $tail_l]}] [expr {$y - 0.145}] [expr {-$tail_half + 1.0}] [expr {$y + 0.145}]
}
rect m3 [expr {$tdiode_x - 0.3}] $upper [expr {$tdiode_x + 0.3}] [expr {$tail_y + $tail_gate_y + 0.2}]
centred via2 $tdiode_x [expr {$tail_y + $tail_gate_y}] 0.4 0.2

# vss bar down to both guard rings between the devices
set tie_x [expr {-$tail_half - 1.1}]
centred via2 $tie_x $lower 0.4 0.4
centred m2 $tie_x $lower 0.9 0.9
centred via1 $tie_x $lower 0.4 0.4
rect m1 [expr {$tdiode_x + $tdiode_half - 0.2}] [expr {$lower - 0.45}] [expr {-$tail_half + 0.2}] [expr {$lower + 0.45}]

# pair_source: the tail's drain bar up to the pair's source bar in m4 on the axis
centred via3 0 $upper 1.0 0.4
rect m4 -0.6 [expr {$upper - 0.4}] 0.6 0.4
centred via3 0 0 1.0 0.4
# tail guard ring up to the pair's tap ring
set tail_ring [expr {$tail_w / 2.0 + 0.55}]
foreach x [list [expr {-$tail_half + 2.0}] [expr {$tail_half - 2.0}]] {
    rect m1 [expr {$x - 0.4}] [expr {$tail_y + $tail_ring}] [expr {$x + 0.4}] [expr {-$ring_y - 0.2}]
}

set sink_x [expr {$tail_half + 4.0}]
place $sink sink $sink_x $tail_y
set sink_d [expr {$sink_x + [column 0 1 $sink_l]}]
set sink_s [expr {$sink_x + [column 1 1 $sink_l]}]
set sink_gate [expr {$sink_w / 2.0 + 0.22}]
# source to the guard ring (its metal 0.43 um to 0.59 um outside the outer strips),
# guard ring to the tail's guard
set sink_ring [expr {$sink_s - $sink_x + 0.45}]
rect m2 [expr {$sink_s - 0.1}] [expr {$tail_y - 0.3}] [expr {$sink_x + $sink_ring + 1.2}] [expr {$tail_y + 0.3}]
rect m1 [expr {$sink_x + $sink_ring}] [expr {$tail_y - 0.3}] [expr {$sink_x + $sink_ring + 1.2}] [expr {$tail_y + 0.3}]
centred via1 [expr {$sink_x + $sink_ring + 0.85}] $tail_y 0.4 0.4
rect m1 [expr {$tail_half - 0.2}] [expr {$tail_y - 0.3}] [expr {$sink_x - $sink_ring}] [expr {$tail_y + 0.3}]
# the unused upper gate contact alone is below the m2 minimum area
rect m2 [expr {$sink_x - 0.1}] [expr {$tail_y + $sink_w / 2.0 + 0.075}] [expr {$sink_x + 0.1}] [expr {$tail_y + $sink_w / 2.0 + 0.85}]
# gate out to the bias_n pin
rect m2 [expr {$sink_x - 0.3}] [expr {$tail_y - $sink_gate - 0.1}] [expr {$sink_x + 0.3}] [expr {$tail_y - 4.5}]
pin bias_n m2 $sink_x [expr {$tail_y - 4.2}]

# Varactors, turned so that G1 (tank_p) faces left and G2 (tank_n) right
set var_half_length [expr {$var_half - 0.8}]
set var_pitch [expr {2 * $var_half + 2.05}]
set var_base [expr {$track_y + 2.0 + $var_half}]
set var_y {}
for {set k 0} {$k < $var_count} {incr k} {
    set y [expr {$var_base + $k * $var_pitch}]
    lappend var_y $y
    box values 0 0 0 0
    getcell $var 90 child [lindex $var_centre 0]um [lindex $var_centre 1]um parent 0um ${y}um
    identify var$k
    select clear
    foreach side {-1 1} {
        set x [expr {$side * $rail_x}]
        centred via1 $x $y 0.2 [expr {2 * $var_half_length - 1.0}]
        centred m2 $x $y 0.3 [expr {2 * $var_half_length - 0.9}]
        foreach offset [list [expr {2.2 - $var_half_length}] 0.0 [expr {$var_half_length - 2.2}]] {
            set inner [expr {$x - $side * 0.15}]
            set outer [expr {$side * $bus_x}]
            rect m2 [expr {min($inner, $outer)}] [expr {$y + $offset - 0.5}] [expr {max($inner, $outer)}] [expr {$y + $offset + 0.5}]
        }
    }
    # well contact (vtune) led up into the gap above
    set w_top [expr {$y + $well_offset}]
    rect m1 -0.48 [expr {$w_top - 0.05}] 0.48 [expr {$w_top + 1.5}]
    centred via1 -0.2 [expr {$w_top + 1.0}] 0.4 0.4
    rect m2 -0.5 [expr {$w_top + 0.7}] 0.9 [expr {$w_top + 1.3}]
    centred via2 0.55 [expr {$w_top + 1.0}] 0.4 0.4
}
set var_top [expr {[lindex $var_y end] + $var_half}]

# tank buses, m2, mirrored about x = 0
foreach {side name} {-1 tank_p 1 tank_n} {
    set x [expr {$side * $bus_x}]
    rect m2 [expr {$x - $bus_width / 2}] -6.0 [expr {$x + $bus_width / 2}] [expr {$var_top + 2.0}]
    centred via2 $x [expr {$side * -$drain_y}] 0.6 0.6
    centred via2 $x [expr {$side * $track_y}] 0.6 0.4
    pin $name m2 $x [expr {$var_top + 1.5}]
}
# vtune bus, m3, from the lowest well contact to the pin on the left
set vtune_y [expr {$var_top + 1.5}]
rect m3 0.25 [expr {[lindex $var_y 0] + $well_offset + 0.7}] 0.85 [expr {$vtune_y + 0.3}]
rect m3 -$bus_x [expr {$vtune_y - 0.3}] 0.85 [expr {$vtune_y + 0.3}]
pin vtune m3 [expr {-$bus_x + 0.5}] $vtune_y

# Tail mirror: M3 in four parts, the diode M4 between the lower two
set part_nf $source_nf
set part_half [expr {$part_nf / 2.0 * [pitch $source_l] + 0.97}]
set diode_half [expr {$diode_nf / 2.0 * [pitch $diode_l] + 0.97}]
set part_x [expr {$diode_half + 1.5 + $part_half}]
set p_half [expr {$source_w / 2.0 + 1.05}]
set row1 [expr {$vtune_y + 1.5 + $p_half}]
set row2 [expr {$row1 + 2 * $p_half + 1.5}]
place $part source0 -$part_x $row1
place $diode diode 0 $row1
place $part source1 $part_x $row1
place $part source2 -$part_x $row2
place $part source3 $part_x $row2

# m3 bars over each row: vdd on even columns, tail_gate on odd ones, source_gate on the diode's odd ones
set edge [expr {$part_x + $part_half}]
set p_gate [expr {$source_w / 2.0 + 0.22}]
set levels {-3.6 vdd -1.2 tap 1.2 vdd 3.6 tap}
foreach row [list $row1 $row2] {
    foreach {offset net} $levels {
        set y [expr {$row + $offset}]
        if {$row == $row1 && $net eq "tap" && $offset > 0} {
            # the diode's own bar takes this level
            rect m3 [expr {-$edge + 0.4}] [expr {$y - 0.7}] [expr {-$diode_half + 0.3}] [expr {$y + 0.7}]
            rect m3 [expr {$diode_half - 0.3}] [expr {$y - 0.7}] [expr {$edge - 0.4}] [expr {$y + 0.7}]
            rect m3 [expr {-$diode_half + 0.8}] [expr {$y - 0.7}] [expr {$diode_half - 0.8}] [expr {$y + 0.7}]
            for {set i 1} {$i < $diode_nf} {incr i 2} { strip_via 0 $i $diode_nf $diode_l $y 1.2 }
        } else {
            # vdd bars reach the spines at both sides, tap bars stop short of them
            set reach [expr {$net eq "vdd" ? $edge : $edge - 0.4}]
            rect m3 [expr {-$reach}] [expr {$y - 0.7}] $reach [expr {$y + 0.7}]
        }
        set first [expr {$net eq "vdd" ? 0 : 1}]
        foreach x [list -$part_x $part_x] {
            for {set i $first} {$i <= $part_nf} {incr i 2} { strip_via $x $i $part_nf $source_l $y 1.2 }
        }
        if {$row == $row1 && $net eq "vdd"} {
            for {set i 0} {$i <= $diode_nf} {incr i 2} { strip_via 0 $i $diode_nf $diode_l $y 1.2 }
        }
    }
    # gate lines, m2, across the whole row at both ends of the fingers
    foreach side {-1 1} {
        set y [expr {$row + $side * $p_gate}]
        rect m2 [expr {-$edge + 0.9}] [expr {$y - 0.1}] [expr {$edge - 0.9}] [expr {$y + 0.1}]
    }
}
# guard rings to vdd: outer parts at the spines, the diode through its neighbours
foreach row [list $row1 $row2] {
    foreach side {-1 1} {
        set x [expr {$side * $edge}]
        rect m1 [expr {min($x - $side * 0.45, $x + $side * 0.6)}] [expr {$row - 0.5}] [expr {max($x - $side * 0.45, $x + $side * 0.6)}] [expr {$row + 0.5}]
        centred via1 [expr {$x + $side * 0.3}] $row 0.4 0.4
        rect m2 [expr {min($x, $x + $side * 1.2)}] [expr {$row - 0.4}] [expr {max($x, $x + $side * 1.2)}] [expr {$row + 0.4}]
        centred via2 [expr {$x + $side * 0.9}] $row 0.4 0.4
    }
}
foreach side {-1 1} {
    set a [expr {$side * ($diode_half - 0.45)}]
    set b [expr {$side * ($diode_half + 1.5 + 0.45)}]
    rect m1 [expr {min($a, $b)}] [expr {$row1 - 0.5}] [expr {max($a, $b)}] [expr {$row1 + 0.5}]
}

# diode drain bar to its gate line
rect m3 -0.3 [expr {$row1 + 3.6}] 0.3 [expr {$row1 + $p_gate + 0.2}]
centred via2 0 [expr {$row1 + $p_gate}] 0.4 0.2

# vdd spines at both sides, tail_gate straps in m4 at the inner ends of the parts
foreach side {-1 1} {
    set x [expr {$side * ($edge + 0.6)}]
    rect m3 [expr {$x - 0.6}] [expr {$row1 - 4.3}] [expr {$x + 0.6}] [expr {$row2 + 4.3}]
    set x [expr {$side * ($part_x - $part_half + 1.5)}]
    rect m4 [expr {$x - 0.6}] [expr {$row1 - 1.2 - 0.6}] [expr {$x + 0.6}] [expr {$row2 + $p_half + 2.0}]
    foreach y [list [expr {$row1 - 1.2}] [expr {$row2 - 1.2}] [expr {$row2 + 3.6}]] {
        centred via3 $x $y 0.8 0.8
    }
}
set tap_x [expr {$part_x - $part_half + 1.5}]
set tap_y [expr {$row2 + $p_half + 1.4}]
rect m4 [expr {-$tap_x - 0.6}] [expr {$tap_y - 0.6}] [expr {$tap_x + 0.6}] [expr {$tap_y + 0.6}]

# tail_gate down the left side in m4 to the diode M7
rect m4 [expr {$tdiode_x - 0.4}] [expr {$tap_y - 0.6}] [expr {-$tap_x}] [expr {$tap_y + 0.6}]
rect m4 [expr {$tdiode_x - 0.4}] [expr {$upper - 0.4}] [expr {$tdiode_x + 0.4}] [expr {$tap_y + 0.6}]
centred via3 $tdiode_x $upper 0.4 0.4

# Feed R1 above the mirror: vdd spines to its lower contacts, tap from its upper ones
set head [expr {$feed_l / 2.0 + 0.28}]
set feed_y [expr {$tap_y + 2.6 + $head}]
place $feed feed 0 $feed_y
set feed_low [expr {$feed_y - $head}]
set feed_high [expr {$feed_y + $head}]
foreach side {-1 1} {
    set x [expr {$side * ($edge + 0.6)}]
    rect m3 [expr {$x - 0.6}] [expr {$row2 + 4.3}] [expr {$x + 0.6}] [expr {$feed_low + 0.3}]
}
rect m3 [expr {-$edge - 1.2}] [expr {$feed_low - 0.3}] [expr {$edge + 1.2}] [expr {$feed_low + 0.3}]
centred via2 0 $feed_low [expr {$feed_w - 1.0}] 0.2
rect m3 [expr {-$feed_w / 2.0 + 0.3}] [expr {$feed_high - 0.3}] [expr {$feed_w / 2.0 - 0.3}] [expr {$feed_high + 0.3}]
centred via2 0 $feed_high [expr {$feed_w - 1.0}] 0.2
pin tap m3 0 $feed_high

# Decoupling M8 above the feed: gates on tap, drains, sources and ring on vss, which comes up
# the left side in m1 from the pair's tap ring
set decap_half [expr {$decap_nf / 2.0 * [pitch $decap_l] + 0.69}]
set decap_gate [expr {$decap_w / 2.0 + 0.22}]
set decap_y [expr {$feed_high + 2.2 + $decap_w / 2.0 + 0.8}]
place $decap decap 0 $decap_y
rect m3 -0.3 $feed_high 0.3 [expr {$decap_y - $decap_gate + 0.2}]
centred via2 0 [expr {$decap_y - $decap_gate}] 0.4 0.2
set vss_x [expr {-$bus_x - 2.5}]
foreach offset {-2.4 0.0 2.4} {
    set y [expr {$decap_y + $offset}]
    rect m3 $vss_x [expr {$y - 0.6}] [expr {$decap_half - 0.4}] [expr {$y + 0.6}]
    for {set i 0} {$i <= $decap_nf} {incr i} { strip_via 0 $i $decap_nf $decap_l $y 1.0 }
    centred via2 [expr {$vss_x + 0.4}] $y 0.4 0.4
    centred m2 [expr {$vss_x + 0.4}] $y 0.8 0.8
    centred via1 [expr {$vss_x + 0.4}] $y 0.4 0.4
}
rect m1 [expr {$vss_x - 0.1}] [expr {-0.4}] [expr {$vss_x + 0.9}] [expr {$decap_y + 3.0}]
rect m1 [expr {$vss_x}] -0.4 [expr {-$ring_x - $ring_width + 0.3}] 0.4
rect m1 [expr {$vss_x}] [expr {$decap_y - 0.4}] [expr {-$decap_half + 0.2}] [expr {$decap_y + 0.4}]
pin vdd m3 [expr {-$edge - 0.6}] [expr {$row2 + 3.0}]

# source_gate: gate lines of both rows and the sink's drain, m4 outside the right spine
set gate_x [expr {$edge + 2.6}]
foreach y [list [expr {$row1 - $p_gate}] [expr {$row1 + $p_gate}] [expr {$row2 - $p_gate}] [expr {$row2 + $p_gate}]] {
    rect m2 [expr {$edge - 1.0}] [expr {$y - 0.1}] [expr {$gate_x - 0.2}] [expr {$y + 0.1}]
    centred via2 [expr {$gate_x - 0.5}] $y 0.4 0.2
    rect m3 [expr {$gate_x - 0.8}] [expr {$y - 0.2}] [expr {$gate_x + 0.8}] [expr {$y + 0.2}]
    centred via3 [expr {$gate_x + 0.45}] $y 0.4 0.2
}
rect m4 [expr {$gate_x + 0.05}] [expr {$tail_y - 0.4}] [expr {$gate_x + 0.85}] [expr {$row2 + $p_gate + 0.3}]
centred via2 $sink_d [expr {$tail_y + 0.5}] 0.2 0.6
rect m3 [expr {$sink_d - 0.3}] [expr {$tail_y + 0.1}] [expr {$sink_d + 0.3}] [expr {$tail_y + 2.2}]
centred via3 $sink_d [expr {$tail_y + 1.9}] 0.4 0.4
# the sink sits left of the m4 line when the tail is narrow, so the bar spans both ways
rect m4 [expr {min($gate_x + 0.05, $sink_d - 0.3)}] [expr {$tail_y + 1.5}] [expr {max($gate_x + 0.85, $sink_d + 0.3)}] [expr {$tail_y + 2.3}]

# inner nets named for the extraction
box values [lindex $a_x 0]um 0um [lindex $a_x 0]um 0um
label pair_source c m3
box values [expr {$gate_x + 0.45}]um [expr {$tail_y + 5.0}]um [expr {$gate_x + 0.45}]um [expr {$tail_y + 5.0}]um
label source_gate c m4
box values [expr {$tdiode_x}]um [expr {$tail_y + 6.0}]um [expr {$tdiode_x}]um [expr {$tail_y + 6.0}]um
label tail_gate c m4

# vss pin on the pair's tap ring
pin vss m1 0 [expr {-$ring_y - $ring_width / 2}]

select top cell
puts "oscillator bounding box (um): [box values]"
save oscillator
writeall force
gds write oscillator_magic.gds
quit -noprompt
