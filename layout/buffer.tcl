# Buffer: cascoded limiting pair with rppd loads, AC coupled from the tank, and its gate bias
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/buffer.tcl

# Device sizes, as in xschem/buffer.sch (w per finger, um)
set pair_w 10.0;     set pair_l 0.13;     set pair_units 4      ;# M1, M2: 4 units of 2 fingers each
set cascode_w 5.0;   set cascode_l 0.13;  set cascode_nf 16     ;# M3, M4
set tail_w 4.0;      set tail_l 0.13;     set tail_nf 55        ;# M5: two parts of 55 fingers
set diode_w 4.0;     set diode_l 0.13;    set diode_nf 6        ;# M7
set input_w 1.0;     set input_l 0.5;     set input_nf 2        ;# M6
set mirror_w 4.0;    set mirror_l 0.18;   set mirror_nf 10      ;# M8
set source_w 4.0;    set source_l 0.18;   set source_nf 26      ;# M10
set load_w 4.0;      set load_l 2.82                            ;# R3, R4
set gate_w 0.5;      set gate_l 3.3                             ;# R1, R2
set drop_w 1.0;      set drop_l 5.2                             ;# Rtntb
set coupling_c 16.0                                             ;# C1, C2
set tank_c 3.3                                                  ;# C3, C4

source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
drc off
snap internal

# Via stack from metal low to metal high at (x, y), each via one step further along x
proc stack {x y low high {step 0.8}} {
    for {set n $low} {$n < $high} {incr n} {
        set here [expr {$x + ($n - $low) * $step}]
        centred m$n $here $y 0.7 0.7
        centred via$n $here $y 0.4 0.4
        centred m[expr {$n + 1}] $here $y 0.7 0.7
        if {$n + 1 < $high} {
            rect m[expr {$n + 1}] $here [expr {$y - 0.35}] [expr {$here + $step}] [expr {$y + 0.35}]
        }
    }
    return [expr {$x + ($high - $low - 1) * $step}]
}

cellname create buffer
load buffer

set unit    [define sg13g2::sg13_lv_nmos w $pair_w l $pair_l nf 2 conn_gates 1]
set cascode [define sg13g2::sg13_lv_nmos w $cascode_w l $cascode_l nf $cascode_nf conn_gates 1]
set tail    [define sg13g2::sg13_lv_nmos w $tail_w l $tail_l nf $tail_nf conn_gates 1 guard 1]
set diode   [define sg13g2::sg13_lv_nmos w $diode_w l $diode_l nf $diode_nf conn_gates 1 guard 1]
# conn_gates would run M6's gate bar 0.1 um from its strips (M2.b), so its two gates are joined below
set input   [define sg13g2::sg13_lv_nmos w $input_w l $input_l nf $input_nf guard 1]
set mirror  [define sg13g2::sg13_lv_pmos w $mirror_w l $mirror_l nf $mirror_nf conn_gates 1 guard 1]
set source  [define sg13g2::sg13_lv_pmos w $source_w l $source_l nf $source_nf conn_gates 1 guard 1]
set load    [define sg13g2::rppd w $load_w l $load_l bar 0 guard 0]
set gate_r  [define sg13g2::rppd w $gate_w l $gate_l bar 0 guard 0]
set drop    [define sg13g2::rppd w $drop_w l $drop_l bar 0 guard 0]
set coupling [define sg13g2::cap_cmim w $coupling_c l $coupling_c]
set tank    [define sg13g2::cap_cmim w $tank_c l $tank_c]

# Row heights and side columns
set tail_y -13.0
set cascode_y 11.5
set load_y 17.5
set bias_y -20.5
set rail_y 20.1
set side_x 13.5          ;# gate resistors R1, R2
set cap_x 23.5           ;# C1 to C4
set riser_x 11.5         ;# cp and cn up to the cascodes

# Pair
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
            rect m1 [expr {$x + $outward * 0.5}] [expr {$gate_y - 0.105}] [expr {$x + $outward * 1.9}] [expr {$gate_y + 0.105}]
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

# drain and source bars in m3: cp above to the left, tail in the middle, cn below to the right
set bar_height 0.8
rect m3 [expr {-$riser_x - 0.4}] [expr {$drain_y - $bar_height / 2}] [expr {[lindex $a_x end] + 0.8}] [expr {$drain_y + $bar_height / 2}]
rect m3 [expr {[lindex $a_x 0] - 0.8}] [expr {-$drain_y - $bar_height / 2}] [expr {$riser_x + 0.4}] [expr {-$drain_y + $bar_height / 2}]
rect m3 [expr {[lindex $a_x 0] - 0.8}] [expr {-$bar_height / 2}] [expr {[lindex $a_x end] + 0.8}] [expr {$bar_height / 2}]
foreach x $a_x {
    strip_vias $x 2 $pair_l {0 2} $drain_y 0.6
    strip_vias $x 2 $pair_l {1} 0 0.6
}
foreach x $b_x {
    strip_vias $x 2 $pair_l {0 2} -$drain_y 0.6
    strip_vias $x 2 $pair_l {1} 0 0.6
}

# gate tracks: M1 gates (gp) from the top to the left, M2 gates (gn) from the bottom to the right
set track_height 0.6
set track_end [expr {$cap_x - 5.5}]
rect m3 -$track_end [expr {$track_y - $track_height / 2}] [expr {[lindex $a_x end] + 0.3}] [expr {$track_y + $track_height / 2}]
rect m3 [expr {[lindex $b_x 0] - 0.3}] [expr {-$track_y - $track_height / 2}] $track_end [expr {-$track_y + $track_height / 2}]
foreach x $a_x {
    centred via2 $x $gate_y 0.4 0.2
    rect m3 [expr {$x - 0.3}] [expr {$gate_y - 0.2}] [expr {$x + 0.3}] $track_y
}
foreach x $b_x {
    centred via2 $x -$gate_y 0.4 0.2
    rect m3 [expr {$x - 0.3}] -$track_y [expr {$x + 0.3}] [expr {-$gate_y + 0.2}]
}

# cp and cn risers to the cascode sources
foreach side {-1 1} {
    set x [expr {$side * $riser_x}]
    rect m4 [expr {$x - 0.35}] [expr {-$side * $drain_y - 0.35}] [expr {$x + 0.35}] [expr {$cascode_y - 1.2 + 0.35}]
    centred via3 $x [expr {-$side * $drain_y}] 0.4 0.4
    centred via3 $x [expr {$cascode_y - 1.2}] 0.4 0.4
}

# Cascodes: M3 left (cp to buf_n), M4 right (cn to buf_p), sources on even strips, gates to vdd
set cascode_x 6.0
set cascode_gate [expr {$cascode_w / 2.0 + 0.22}]
set cascode_half [expr {$cascode_nf / 2.0 * [pitch $cascode_l]}]
foreach side {-1 1} {
    set x [expr {$side * $cascode_x}]
    place $cascode cascode$side $x $cascode_y
    rect m3 [expr {$side * ($riser_x + 0.4)}] [expr {$cascode_y - 1.6}] [expr {$x - $side * ($cascode_half + 0.3)}] [expr {$cascode_y - 0.8}]
    strip_vias $x $cascode_nf $cascode_l [columns 0 $cascode_nf] [expr {$cascode_y - 1.2}] 0.6
    rect m3 [expr {$x - $cascode_half - 0.3}] [expr {$cascode_y + 0.8}] [expr {$x + $cascode_half + 0.3}] [expr {$cascode_y + 1.6}]
    strip_vias $x $cascode_nf $cascode_l [columns 1 $cascode_nf] [expr {$cascode_y + 1.2}] 0.6
    # gate line to the vdd rail from the outer end
    set gx [expr {$x + $side * 3.5}]
    centred via2 $gx [expr {$cascode_y + $cascode_gate}] 0.4 0.2
    rect m3 [expr {$gx - 0.3}] [expr {$cascode_y + $cascode_gate - 0.2}] [expr {$gx + 0.3}] $rail_y
}

# Loads: R4 above M3 (buf_n), R3 above M4 (buf_p), vdd at the top
set load_head [expr {$load_l / 2.0 + 0.24}]
foreach {side name} {-1 buf_n 1 buf_p} {
    set x [expr {$side * $cascode_x}]
    place $load load$side $x $load_y
    centred via2 $x [expr {$load_y - $load_head}] 0.4 0.3
    rect m3 [expr {$x - 0.4}] [expr {$cascode_y + 1.2}] [expr {$x + 0.4}] [expr {$load_y - $load_head + 0.3}]
    centred via2 $x [expr {$load_y + $load_head}] 0.4 0.3
    rect m3 [expr {$x - 0.4}] [expr {$load_y + $load_head - 0.3}] [expr {$x + 0.4}] $rail_y
    pin $name m3 $x [expr {$cascode_y + 3.5}]
}
rect m3 [expr {-$cascode_x - 4.0}] [expr {$rail_y - 0.4}] [expr {$cascode_x + 4.0}] [expr {$rail_y + 0.4}]
pin vdd m3 0 $rail_y

# Tail row: M5 in two mirrored parts, the diode M7 between them
# Strips alternate vss and tail; with an odd finger count the mirrored part starts on the
# other parity, so that both parts keep vss on their outer strips.
set tail_half [expr {$tail_nf / 2.0 * [pitch $tail_l]}]
set diode_half [expr {$diode_nf / 2.0 * [pitch $diode_l]}]
set tail_x [expr {$diode_half + 0.66 + 0.5 + $tail_half + 0.66}]
set tail_gate [expr {$tail_w / 2.0 + 0.22}]
set tail_ring [expr {$tail_w / 2.0 + 0.59}]
place $diode diode 0 $tail_y
foreach side {-1 1} {
    set x [expr {$side * $tail_x}]
    place $tail tail$side $x $tail_y
    set vss_first [expr {$side < 0 ? 0 : 1}]
    strip_vias $x $tail_nf $tail_l [columns $vss_first $tail_nf] [expr {$tail_y - 0.9}] 0.6
    strip_vias $x $tail_nf $tail_l [columns [expr {1 - $vss_first}] $tail_nf] [expr {$tail_y + 0.9}] 0.6
    rect m3 [expr {$x - $tail_half - 0.1}] [expr {$tail_y + 0.5}] [expr {$x + $tail_half + 0.1}] [expr {$tail_y + 1.3}]
    # tail up to the pair's common source
    set strap [expr {$side * 4.5}]
    rect m4 [expr {$strap - 0.35}] [expr {$tail_y + 0.55}] [expr {$strap + 0.35}] 0.35
    centred via3 $strap [expr {$tail_y + 0.9}] 0.4 0.4
    centred via3 $strap 0 0.4 0.4
}
set row_end [expr {$tail_x + $tail_half + 0.9}]
rect m3 -$row_end [expr {$tail_y - 1.3}] $row_end [expr {$tail_y - 0.5}]
strip_vias 0 $diode_nf $diode_l [columns 0 $diode_nf] [expr {$tail_y - 0.9}] 0.6
strip_vias 0 $diode_nf $diode_l [columns 1 $diode_nf] [expr {$tail_y + 0.9}] 0.6
rect m3 [expr {-$diode_half - 0.1}] [expr {$tail_y + 0.5}] [expr {$diode_half + 0.1}] [expr {$tail_y + 1.3}]

# ntb: every gate of the row on one m2 line, the diode's drain onto it
rect m2 [expr {-$tail_x - $tail_half}] [expr {$tail_y + $tail_gate - 0.145}] [expr {$tail_x + $tail_half}] [expr {$tail_y + $tail_gate + 0.145}]
rect m3 -0.3 [expr {$tail_y + 0.9}] 0.3 [expr {$tail_y + $tail_gate + 0.2}]
centred via2 0 [expr {$tail_y + $tail_gate}] 0.4 0.2

# vss: m1 rail under the rings, joined to the source bar at both ends and beside the diode
# The rail keeps 0.38 um off the rings and meets them by short stubs, because merged with a
# ring it makes a wide line that the gate bars inside sit too close to (M1.e).
set rail_top [expr {$tail_y - $tail_ring - 0.38}]
rect m1 -$row_end [expr {$rail_top - 0.8}] $row_end $rail_top
foreach x [list 0 8.0 $tail_x 26.0] {
    foreach side {-1 1} {
        rect m1 [expr {$side * $x - 0.2}] $rail_top [expr {$side * $x + 0.2}] [expr {$tail_y - $tail_ring + 0.04}]
    }
}
foreach x [list -$row_end [expr {-$diode_half - 0.93}] [expr {$diode_half + 0.93}] $row_end] {
    set inward [expr {$x < 0 ? 1 : -1}]
    if {abs($x) > 10} { set x [expr {$x + $inward * 0.35}] }
    rect m3 [expr {$x - 0.3}] [expr {$rail_top - 1.2}] [expr {$x + 0.3}] [expr {$tail_y - 0.9}]
    centred via2 $x [expr {$rail_top - 1.0}] 0.4 0.4
    centred m2 $x [expr {$rail_top - 0.75}] 0.6 0.9
    centred via1 $x [expr {$rail_top - 0.5}] 0.4 0.4
}
pin vss m1 0 [expr {$rail_top - 0.4}]

# pair ring down to the tail rings
foreach side {-1 1} {
    set x [expr {$side * 9.0}]
    rect m1 [expr {$x - 0.4}] [expr {$tail_y + $tail_ring - 0.04}] [expr {$x + 0.4}] [expr {-$ring_y - $ring_width + 0.4}]
}

# Coupling and tank capacitors: C1 (gp) and C3 (vss) left, C2 (gn) and C4 right, tank on top
# C3 and C4 sit centred on the vss source bar, so that their bottom plates land on it
set tank_y [expr {$tail_y - 0.9}]
set link_y [expr {($tank_y + $tank_c / 2.0 - $coupling_c / 2.0) / 2.0}]
foreach {side gate_track name} [list -1 $track_y tank_p 1 -$track_y tank_n] {
    set x [expr {$side * $cap_x}]
    place $coupling coupling$side $x 0
    place $tank tank$side $x $tank_y
    stack [expr {$side * ($track_end - 0.3)}] $gate_track 3 5 [expr {$side * 0.8}]
    # C3, C4 bottom plates onto the vss source bar below them
    stack [expr {$x + $side * 0.8}] [expr {$tail_y - 0.9}] 3 5 [expr {-$side * 0.8}]
    rect m6 [expr {$x - 0.9}] $tank_y [expr {$x + 0.9}] [expr {-$coupling_c / 2.0 + 1.0}]
    pin $name m6 $x $link_y
}

# Gate resistors: R1 from gp (top) and R2 from gn (bottom) to vbg
set gate_head [expr {$gate_l / 2.0 + 0.24}]
foreach {side gate_end bias_end} [list -1 $gate_head -$gate_head 1 -$gate_head $gate_head] {
    set x [expr {$side * $side_x}]
    place $gate_r gate$side $x 0
    foreach y [list $gate_end $bias_end] {
        centred m2 $x $y 0.6 0.6
        centred via2 $x $y 0.4 0.4
    }
    set track [expr {$gate_end > 0 ? $track_y : -$track_y}]
    rect m3 [expr {$x - 0.3}] $gate_end [expr {$x + 0.3}] $track
    centred m3 $x $bias_end 0.7 0.7
    centred via3 $x $bias_end 0.4 0.4
}

# Bias row: M10 (vbg source) left, M8 (pref diode) and M6 (bias_n input) right, Rtntb at the side
set source_x -12.0
set mirror_x 3.5
set input_x 11.0
set drop_x 16.0
set input_y [expr {$bias_y - 1.0}]
set source_half [expr {$source_nf / 2.0 * [pitch $source_l]}]
set mirror_half [expr {$mirror_nf / 2.0 * [pitch $mirror_l]}]
set p_gate [expr {$source_w / 2.0 + 0.22}]
set p_ring [expr {$source_w / 2.0 + 0.59}]
place $source source $source_x $bias_y
place $mirror mirror $mirror_x $bias_y
place $input input $input_x $input_y
place $drop drop $drop_x $bias_y

# vdd bar over both sources, vbg and pref bars over the drains
rect m3 [expr {$source_x - $source_half - 0.1}] [expr {$bias_y + 0.6}] [expr {$mirror_x + $mirror_half + 0.1}] [expr {$bias_y + 1.4}]
strip_vias $source_x $source_nf $source_l [columns 0 $source_nf] [expr {$bias_y + 1.0}] 0.6
strip_vias $mirror_x $mirror_nf $mirror_l [columns 0 $mirror_nf] [expr {$bias_y + 1.0}] 0.6
rect m3 [expr {$source_x - $source_half - 0.1}] [expr {$bias_y - 1.4}] [expr {$source_x + $source_half + 0.1}] [expr {$bias_y - 0.6}]
strip_vias $source_x $source_nf $source_l [columns 1 $source_nf] [expr {$bias_y - 1.0}] 0.6
rect m3 [expr {$mirror_x - $mirror_half - 0.1}] [expr {$bias_y - 1.4}] [expr {$input_x - 0.9}] [expr {$bias_y - 0.6}]
rect m3 [expr {$input_x - 0.9}] [expr {$input_y - 0.25}] [expr {$input_x + 0.2}] [expr {$input_y + 0.25}]
strip_vias $mirror_x $mirror_nf $mirror_l [columns 1 $mirror_nf] [expr {$bias_y - 1.0}] 0.6
strip_vias $input_x $input_nf $input_l {1} $input_y 0.4

# pref: both PMOS gates on one m2 line, the diode's drain onto it
rect m2 [expr {$source_x - $source_half}] [expr {$bias_y - $p_gate - 0.145}] [expr {$mirror_x + $mirror_half}] [expr {$bias_y - $p_gate + 0.145}]
rect m3 [expr {$mirror_x - 0.3}] [expr {$bias_y - $p_gate - 0.2}] [expr {$mirror_x + 0.3}] [expr {$bias_y - 1.0}]
centred via2 $mirror_x [expr {$bias_y - $p_gate}] 0.4 0.2

# PMOS guard rings up to the vdd bar
foreach x [list [expr {$source_x + 4.0}] [expr {$mirror_x + 1.5}]] {
    rect m1 [expr {$x - 0.5}] [expr {$bias_y + $p_ring - 0.04}] [expr {$x + 0.5}] [expr {$bias_y + $p_ring + 0.75}]
    centred via1 $x [expr {$bias_y + $p_ring + 0.4}] 0.4 0.4
    rect m2 [expr {$x - 0.35}] [expr {$bias_y + $p_ring + 0.05}] [expr {$x + 1.15}] [expr {$bias_y + $p_ring + 0.75}]
    centred via2 [expr {$x + 0.8}] [expr {$bias_y + $p_ring + 0.4}] 0.4 0.4
    rect m3 [expr {$x + 0.5}] [expr {$bias_y + 1.0}] [expr {$x + 1.1}] [expr {$bias_y + $p_ring + 0.75}]
}

# vdd from the rail down the axis
rect m4 -0.5 [expr {$bias_y + 0.6}] 0.5 [expr {$rail_y + 0.4}]
centred via3 0 $rail_y 0.4 0.4
centred via3 0 [expr {$bias_y + 1.0}] 0.4 0.4

# M6: sources to its ring, ring up to the vss rail, gate out to bias_n
set input_ring [expr {$input_w / 2.0 + 0.59}]
rect m1 [expr {$input_x - 0.4}] [expr {$input_y + $input_ring - 0.04}] [expr {$input_x + 0.4}] [expr {$rail_top - 0.5}]
set gate_x [unit_gates $input_x $input_y $input_w $input_l]
set pin_y [expr {$bias_y - 7.0}]
rect m3 [expr {$gate_x - 0.3}] $pin_y [expr {$gate_x + 0.3}] [expr {$input_y - 1.6}]
pin bias_n m3 $gate_x [expr {$pin_y + 0.3}]

# bias_p is not used here
centred m3 -$input_x [expr {$pin_y + 0.3}] 0.6 0.6
pin bias_p m3 -$input_x [expr {$pin_y + 0.3}]

# vbg: M10's drain bar, R1 and R2 by m4 risers joined under the row in m5, Rtntb's top
set vbg_y [expr {$bias_y - 4.0}]
foreach side {-1 1} {
    set x [expr {$side * $side_x}]
    rect m4 [expr {$x - 0.35}] [expr {$vbg_y - 0.35}] [expr {$x + 0.35}] [expr {$side * $gate_head + 0.35}]
    centred via4 $x $vbg_y 0.4 0.4
}
rect m5 [expr {-$side_x - 0.35}] [expr {$vbg_y - 0.35}] [expr {$side_x + 0.35}] [expr {$vbg_y + 0.35}]
centred via3 -$side_x [expr {$bias_y - 1.0}] 0.4 0.4
set drop_head [expr {$drop_l / 2.0 + 0.24}]
foreach y [list [expr {$bias_y + $drop_head}] [expr {$bias_y - $drop_head}]] {
    centred m2 $drop_x $y 0.6 0.6
    centred via2 $drop_x $y 0.4 0.4
    centred m3 $drop_x $y 0.7 0.7
}
rect m3 $side_x [expr {$bias_y + $drop_head - 0.35}] $drop_x [expr {$bias_y + $drop_head + 0.35}]
centred via3 $side_x [expr {$bias_y + $drop_head}] 0.4 0.4

# ntb: from the diode's drain bar down beside the vdd line to Rtntb's lower end
set ntb_x 1.3
set ntb_y [expr {$bias_y - 5.5}]
centred via3 $ntb_x [expr {$tail_y + 0.9}] 0.4 0.4
rect m4 [expr {$ntb_x - 0.3}] [expr {$ntb_y - 0.3}] [expr {$ntb_x + 0.3}] [expr {$tail_y + 1.2}]
rect m4 [expr {$ntb_x - 0.3}] [expr {$ntb_y - 0.3}] [expr {$drop_x + 0.35}] [expr {$ntb_y + 0.3}]
rect m4 [expr {$drop_x - 0.35}] [expr {$ntb_y - 0.3}] [expr {$drop_x + 0.35}] [expr {$bias_y - $drop_head + 0.35}]
centred via3 $drop_x [expr {$bias_y - $drop_head}] 0.4 0.4

# inner nets named for the extraction
foreach {name layer x y} [list cp m4 -$riser_x 4.0 cn m4 $riser_x 4.0 tail m3 -3.6 0 \
                              gp m3 -$side_x $track_y gn m3 $side_x -$track_y \
                              ntb m2 [expr {$tail_x}] [expr {$tail_y + $tail_gate}] \
                              pref m2 [expr {$mirror_x - 2.0}] [expr {$bias_y - $p_gate}] \
                              vbg m5 0 $vbg_y] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

select top cell
puts "buffer bounding box (um): [box values]"
save buffer
writeall force
gds write buffer_magic.gds
quit -noprompt
