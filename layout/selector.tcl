# Selector: one path cell (switches, three limiter stages and the output pair) placed for I and,
# flipped, for Q, with the shared loads, bleeds, DC blocks and bias between them
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/selector.tcl

# Device sizes, as in xschem/selector.sch (w per finger, um)
set switch_w 3.0;   set switch_nf 2                           ;# M1 to M8
set hold_w 0.5;     set hold_l 18.97                          ;# Rs
set bias_w 1.0;     set bias_l 3.58                           ;# Ra, Rc, Rb, Rg, Rv
set upper_w 1.0;    set upper_l 5.5                           ;# Ru, Rw
# stage: pair finger w, units of 2 fingers a side, tail fingers by row, bleed fingers (2 um)
set stages {
    first  {pair_w 4.0 units 2 tail {50} bleed 8 load upper cap 14.1 bias vbl}
    middle {pair_w 4.0 units 2 tail {38} bleed 4 load upper cap 20.0 bias vbl}
    driver {pair_w 3.0 units 4 tail {55} bleed 4 load bias  cap 20.0 bias vbl}
    output {pair_w 5.0 units 4 tail {80 80} bleed 0 load none cap 25.0 bias vbp}
}
set tail_w 4.0
set out_load_w 12.0; set out_load_l 11.28                     ;# Rlp, Rln
set out_bleed_nf 33                                           ;# Mblp, Mbln, 4 um fingers
set block_c {62.2 62.2}                                       ;# Cop, Con

source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
drc off
snap internal

# label pads (um) for pin and net of layout/draw.tcl
set pin_pad 0.5; set net_pad 0.3

# Height of a pair's drain bars above and below its source bar, as far out as the gate stubs
# allow, because the drains' coupling to the tail node costs gain
proc drain_y {w} { expr {$w / 2.0 - 0.5} }

# Via stack straight up from metal low to metal high at (x, y)
proc via_up {x y low high} {
    for {set n $low} {$n < $high} {incr n} {
        centred m$n $x $y 0.7 0.7
        centred via$n $x $y 0.4 0.4
        centred m[expr {$n + 1}] $x $y 0.7 0.7
    }
}

# Gate bar of a device (m2) onto an m3 pad at (x, y)
proc gate_via {x y} {
    centred via2 $x $y 0.4 0.2
    centred m3 $x $y 0.6 0.5
}

# Resistor head (m2 pad) onto m3 at (x, y)
proc head_via {x y} {
    centred m2 $x $y 0.6 0.6
    centred via2 $x $y 0.3 0.3
    centred m3 $x $y 0.6 0.6
}

proc tap_ring {x1 y1 x2 y2 width diffusion contact} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $width}] $y2 [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}

# A cap's top plate (m6) down to an m4 pad below its bottom plate, at (x, y)
proc plate_tap {x plate_bottom y} {
    rect m6 [expr {$x - 0.9}] [expr {$plate_bottom + 1.5}] [expr {$x + 0.9}] $y
    centred m6 $x $y 2.6 2.6
    centred via5 $x $y 1.7 1.7
    centred m5 $x $y 2.2 2.2
    centred via4 $x $y 0.5 0.5
    centred m4 $x $y 0.8 0.8
}

# Axis spines (m4) shared by both path cells and the middle band
set spine [dict create vss -3.0 vbl -1.8 ntb -0.6 vbp 0.6 vdd 1.8 pbl 3.0]
set strap_x 4.2

# Devices
set switch  [define sg13g2::sg13_lv_nmos w $switch_w l 0.13 nf $switch_nf conn_gates 1 guard 1]
set hold    [define sg13g2::rppd w $hold_w l $hold_l bar 0 guard 0]
set bias_r  [define sg13g2::rppd w $bias_w l $bias_l bar 0 guard 0]
set upper_r [define sg13g2::rppd w $upper_w l $upper_l bar 0 guard 0]
dict for {name stage} $stages {
    dict with stage {
        set def($name,unit) [define sg13g2::sg13_lv_nmos w $pair_w l 0.13 nf 2 conn_gates 1]
        foreach nf [lsort -unique $tail] {
            set def($name,tail,$nf) [define sg13g2::sg13_lv_nmos w $tail_w l 0.13 nf $nf conn_gates 1 guard 1]
        }
        if {$bleed > 0} {
            set def($name,bleed) [define sg13g2::sg13_lv_pmos w 2.0 l 0.13 nf $bleed conn_gates 1 guard 1]
        }
        set def($name,cap) [define sg13g2::cap_cmim w $cap l $cap]
    }
}

# Path cell
# Lanes run up both sides of the axis, mirrored. The left lane's device in each pair is A and
# the right lane's is B, and each lane's drain feeds the next stage on its own side:
#   left:  si_p ai_p | ui_n ci_n | wi_p bi_p | vi_n gi_n | dp
#   right: si_n ai_n | ui_p ci_p | wi_n bi_n | vi_p gi_p | dn
cellname create selector_path
load selector_path

set unit_pitch 1.8
set bar 0.6

proc spine_x {name} {
    global spine
    return [dict get $spine $name]
}

# One stage at pair row height py. The input cap's top plate is reached at its tap (returned),
# the drains leave on m4 risers at -+riser_x (returned).
proc dims {name} {
    global stages unit_pitch tail_w
    set stage [dict get $stages $name]
    dict with stage {}
    set count [expr {2 * $units + 2}]
    set row_half [expr {($count - 1) / 2.0 * $unit_pitch}]
    set ring_x [expr {$row_half + 1.2}]
    set ring_y [expr {$pair_w / 2.0 + 1.1}]
    set track_y [expr {$ring_y + 0.7 + 0.9}]
    set riser_x [expr {$ring_x + 0.7 + 1.0}]
    set side_x [expr {$riser_x + 2.2}]
    set plate_half [expr {$cap / 2.0 + 0.6}]
    set tail_half [expr {[tcl::mathfunc::max {*}$tail] / 2.0 * 0.51 + 0.8}]
    set cap_x [expr {max($side_x + 1.8, $tail_half + 1.5) + $plate_half}]
    set tap_x [expr {$cap_x - $plate_half + 2.0}]
    set below [expr {$track_y + 0.3 + 3.5 + ([llength $tail] - 1) * ($tail_w + 3.2) + $tail_w / 2.0 + 1.6}]
    # loads row: bleed at load_y, rail above it, load resistor from the drain bar up
    set load_y [expr {$track_y + 0.3 + 2.2}]
    set load_l [dict get {upper 5.5 bias 3.58 none 0} $load]
    set above [expr {$bleed > 0 ? $load_y - 0.45 + $load_l + 0.48 + 0.6 : $track_y + 0.6}]
    set bleed_half [expr {$bleed / 2.0 * 0.51 + 0.75}]
    return [dict merge $stage [dict create count $count row_half $row_half ring_x $ring_x ring_y $ring_y \
        track_y $track_y riser_x $riser_x side_x $side_x plate_half $plate_half cap_x $cap_x tap_x $tap_x \
        below $below load_y $load_y load_l $load_l above $above bleed_half $bleed_half]]
}

proc stage {name py} {
    global def unit_pitch bar strap_x tail_w bias_r upper_r
    set sizes [dims $name]
    dict with sizes {}
    set l 0.13
    set order [list D]
    for {set k 0} {$k < $units / 2} {incr k} { lappend order A B B A }
    lappend order D
    set gate_y [expr {$pair_w / 2.0 + 0.22}]
    set strip_top [expr {$pair_w / 2.0 - 0.135}]
    set drain_y [drain_y $pair_w]
    set track_end [expr {$cap_x - $plate_half + 1.2}]

    set a_x {}; set b_x {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {($k - ($count - 1) / 2.0) * $unit_pitch}]
        place $def($name,unit) ${name}_unit$k $x $py
        switch [lindex $order $k] {
            A { lappend a_x $x }
            B { lappend b_x $x }
            D {
                rect m2 [expr {$x - 0.61}] [expr {$py + $strip_top - 0.05}] [expr {$x + 0.61}] [expr {$py + $gate_y + 0.1}]
                set outward [expr {$x < 0 ? -1 : 1}]
                rect m1 [expr {$x + $outward * 0.5}] [expr {$py + $gate_y - 0.105}] [expr {$x + $outward * 1.9}] [expr {$py + $gate_y + 0.105}]
            }
        }
    }
    tap_ring [expr {-$ring_x - 0.7}] [expr {$py - $ring_y - 0.7}] [expr {$ring_x + 0.7}] [expr {$py + $ring_y + 0.7}] 0.7 psd psc
    rect pwell [expr {-$ring_x - 0.9}] [expr {$py - $ring_y - 0.9}] [expr {$ring_x + 0.9}] [expr {$py + $ring_y + 0.9}]

    # drain bars: A above to the left, B below to the right; common source in the middle
    set inner [expr {max($row_half - $unit_pitch, $strap_x) + 0.4}]
    rect m3 [expr {-$riser_x - 0.35}] [expr {$py + $drain_y - 0.25}] [expr {[lindex $a_x end] + 0.5}] [expr {$py + $drain_y + 0.25}]
    rect m3 [expr {[lindex $b_x 0] - 0.5}] [expr {$py - $drain_y - 0.25}] [expr {$riser_x + 0.35}] [expr {$py - $drain_y + 0.25}]
    rect m3 -$inner [expr {$py - 0.2}] $inner [expr {$py + 0.2}]
    foreach x $a_x {
        strip_vias $x 2 $l {0 2} [expr {$py + $drain_y}] 0.3
        strip_vias $x 2 $l {1} $py 0.2
    }
    foreach x $b_x {
        strip_vias $x 2 $l {0 2} [expr {$py - $drain_y}] 0.3
        strip_vias $x 2 $l {1} $py 0.2
    }

    # gate tracks: A from above to the left cap, B from below to the right cap
    rect m3 -$track_end [expr {$py + $track_y - $bar / 2}] [expr {[lindex $a_x end] + 0.3}] [expr {$py + $track_y + $bar / 2}]
    rect m3 [expr {[lindex $b_x 0] - 0.3}] [expr {$py - $track_y - $bar / 2}] $track_end [expr {$py - $track_y + $bar / 2}]
    foreach x $a_x {
        centred via2 $x [expr {$py + $gate_y}] 0.4 0.2
        rect m3 [expr {$x - 0.43}] [expr {$py + $gate_y - 0.2}] [expr {$x + 0.43}] [expr {$py + $track_y}]
    }
    foreach x $b_x {
        centred via2 $x [expr {$py - $gate_y}] 0.4 0.2
        rect m3 [expr {$x - 0.43}] [expr {$py - $track_y}] [expr {$x + 0.43}] [expr {$py - $gate_y + 0.2}]
    }

    # ring to vss through m1 straps down to the tail's guard ring
    set tail_ring_top [expr {$py - $track_y - 3.8 + $tail_w / 2.0 + 0.59}]
    foreach side {-1 1} {
        set x [expr {$side * ($ring_x + 0.35)}]
        rect m1 [expr {$x - 0.3}] [expr {$tail_ring_top - 0.04}] [expr {$x + 0.3}] [expr {$py - $ring_y - 0.3}]
    }

    # drain risers from the bars
    centred via3 -$riser_x [expr {$py + $drain_y}] 0.4 0.4
    centred via3 $riser_x [expr {$py - $drain_y}] 0.4 0.4

    # coupling caps, their bottom plates on the gate tracks
    foreach side {-1 1} {
        place $def($name,cap) ${name}_cap$side [expr {$side * $cap_x}] $py
    }
    set bottom_x [expr {$track_end - 0.35}]
    via_up -$bottom_x [expr {$py + $track_y}] 3 5
    via_up $bottom_x [expr {$py - $track_y}] 3 5

    # gate resistors: gate end on the track, bias end up to m5 and in to the spine
    set head [expr {3.58 / 2.0 + 0.24}]
    set bias_x [spine_x $bias]
    foreach {side gate_end bias_end track} [list -1 $head -$head $track_y 1 -$head $head -$track_y] {
        set x [expr {$side * $side_x}]
        place $bias_r ${name}_gate$side $x $py
        head_via $x [expr {$py + $gate_end}]
        rect m3 [expr {$x - 0.3}] [expr {$py + $gate_end}] [expr {$x + 0.3}] [expr {$py + $track}]
        head_via $x [expr {$py + $bias_end}]
        via_up $x [expr {$py + $bias_end}] 3 5
        rect m5 $x [expr {$py + $bias_end - 0.35}] $bias_x [expr {$py + $bias_end + 0.35}]
        via_up $bias_x [expr {$py + $bias_end}] 4 5
    }

    # tails below, strips alternating vss and tail, straps up to the common source
    set tail_y [expr {$py - $track_y - 0.3 - 3.5}]
    set tail_gate [expr {$tail_w / 2.0 + 0.22}]
    set lowest $tail_y
    foreach nf $tail {
        set half [expr {$nf / 2.0 * [pitch $l]}]
        place $def($name,tail,$nf) ${name}_tail$nf$tail_y 0 $tail_y
        strip_vias 0 $nf $l [columns 0 $nf] [expr {$tail_y - 0.9}] 0.4
        strip_vias 0 $nf $l [columns 1 $nf] [expr {$tail_y + 0.9}] 0.4
        rect m3 [expr {-$half - 0.1}] [expr {$tail_y - 0.9 - $bar / 2}] [expr {$half + 0.1}] [expr {$tail_y - 0.9 + $bar / 2}]
        rect m3 [expr {-$half - 0.1}] [expr {$tail_y + 0.9 - $bar / 2}] [expr {$half + 0.1}] [expr {$tail_y + 0.9 + $bar / 2}]
        foreach side {-1 1} {
            centred via3 [expr {$side * $strap_x}] [expr {$tail_y + 0.9}] 0.4 0.4
        }
        gate_via [spine_x ntb] [expr {$tail_y + $tail_gate}]
        centred via3 [spine_x ntb] [expr {$tail_y + $tail_gate}] 0.4 0.4
        centred via3 [spine_x vss] [expr {$tail_y - 0.9}] 0.4 0.4
        # guard ring to vss below the row
        set ring_bottom [expr {$tail_y - $tail_w / 2.0 - 0.59}]
        rect m1 [expr {[spine_x vss] - 0.35}] [expr {$ring_bottom - 0.8}] [expr {[spine_x vss] + 0.35}] [expr {$ring_bottom + 0.08}]
        via_up [spine_x vss] [expr {$ring_bottom - 0.6}] 1 4
        set lowest $tail_y
        set tail_y [expr {$tail_y - $tail_w - 3.2}]
    }
    foreach side {-1 1} {
        rect m4 [expr {$side * $strap_x - 0.35}] [expr {$lowest + 0.55}] [expr {$side * $strap_x + 0.35}] [expr {$py + 0.35}]
        centred via3 [expr {$side * $strap_x}] $py 0.4 0.4
    }

    # input cap taps, below each cap on its inner side
    set tap_y [expr {$py - $plate_half - 2.2}]
    foreach side {-1 1} {
        plate_tap [expr {$side * $tap_x}] [expr {$py - $plate_half}] $tap_y
    }
    if {$bleed == 0} { return }

    # loads row: bleed and load of each lane, drains on a bar into the riser, vdd rail above
    set y [expr {$py + $load_y}]
    set rail [expr {$y + 2.3}]
    set bleed_x [expr {4.1 + $bleed_half}]
    set load_x [expr {max($riser_x + 1.4, $bleed_x + $bleed_half + 1.2)}]
    set resistor [dict get [list upper $upper_r bias $bias_r] $load]
    set load_head [expr {$load_l / 2.0 + 0.24}]
    set load_centre [expr {$y - 0.45 + $load_head}]
    set gate_x [expr {$bleed_x - $bleed / 2.0 * 0.51 + 0.5}]
    foreach side {-1 1} {
        set x [expr {$side * $bleed_x}]
        place $def($name,bleed) ${name}_bleed$side $x $y
        strip_vias $x $bleed $l [columns 1 $bleed] [expr {$y - 0.45}] 0.3
        strip_vias $x $bleed $l [columns 0 $bleed] [expr {$y + 0.45}] 0.3
        set half [expr {$bleed / 2.0 * 0.51}]
        rect m3 [expr {$x - $side * ($half + 0.1)}] [expr {$y - 0.65}] [expr {$side * ($load_x + 0.3)}] [expr {$y - 0.25}]
        rect m3 [expr {$x - $half - 0.1}] [expr {$y + 0.25}] [expr {$x + $half + 0.1}] [expr {$y + 0.65}]
        rect m3 [expr {$x - 0.3}] [expr {$y + 0.25}] [expr {$x + 0.3}] $rail
        centred via3 [expr {$side * $riser_x}] [expr {$y - 0.45}] 0.4 0.4
        # n-well ring up to the rail
        set ring_x [expr {$x + $side * 0.6}]
        rect m1 [expr {$ring_x - 0.3}] [expr {$y + 1.51}] [expr {$ring_x + 0.3}] [expr {$rail + 0.35}]
        via_up $ring_x $rail 1 3
        # bleed gates (pbl) from the lower gate bar to m5 and in to the spine
        set gx [expr {$side * $gate_x}]
        gate_via $gx [expr {$y - 1.22}]
        via_up $gx [expr {$y - 1.22}] 3 5
        rect m5 $gx [expr {$y - 1.57}] [spine_x pbl] [expr {$y - 0.87}]
        via_up [spine_x pbl] [expr {$y - 1.22}] 4 5
        # load from the drain bar up to the rail
        set lx [expr {$side * $load_x}]
        place $resistor ${name}_load$side $lx $load_centre
        head_via $lx [expr {$y - 0.45}]
        head_via $lx [expr {$load_centre + $load_head}]
        rect m3 [expr {$lx - 0.3}] $rail [expr {$lx + 0.3}] [expr {$load_centre + $load_head}]
    }
    rect m3 [expr {-$load_x - 0.3}] [expr {$rail - 0.3}] [expr {$load_x + 0.3}] [expr {$rail + 0.3}]
    centred via3 [spine_x vdd] $rail 0.4 0.4
}

# Stages from the bottom up. Each pair row sits high enough that the centre column clears the
# stage below and that the input cap's tap clears the cap below.
set names [dict keys $stages]
set previous ""
set py 0.0
foreach name $names {
    set d($name) [dims $name]
    if {$previous ne ""} {
        set centre [expr {$py + [dict get $d($previous) above] + 1.5 + [dict get $d($name) below]}]
        set sides [expr {$py + [dict get $d($previous) plate_half] + 4.0 + [dict get $d($name) plate_half]}]
        set py [expr {max($centre, $sides)}]
    }
    set row($name) $py
    stage $name $py
    set previous $name
}

# drains up to the next stage's cap taps, the last ones to the cell's top edge
set top [expr {$row(output) + [dict get $d(output) plate_half] + 1.0}]
foreach name [lrange $names 0 end] next [concat [lrange $names 1 end] {{}}] {
    set riser [dict get $d($name) riser_x]
    set drain_y [drain_y [dict get $d($name) pair_w]]
    if {$next eq ""} {
        set end $top
    } else {
        set end [expr {$row($next) - [dict get $d($next) plate_half] - 2.2}]
        set tap [dict get $d($next) tap_x]
    }
    foreach side {-1 1} {
        set x [expr {$side * $riser}]
        rect m4 [expr {$x - 0.35}] [expr {$row($name) - $side * $drain_y - 0.35}] [expr {$x + 0.35}] [expr {$end + 0.35}]
        if {$next ne ""} {
            via_up $x $end 4 5
            rect m5 $x [expr {$end - 0.35}] [expr {$side * $tap}] [expr {$end + 0.35}]
        }
    }
}

# Inner nets of the I path, named in the top cell for both paths (q for i in the Q path)
set lanes {
    first  {ai_p ai_n t1i ui_n ui_p}
    middle {ci_n ci_p tmi wi_p wi_n}
    driver {bi_p bi_n t2i vi_n vi_p}
    output {gi_n gi_p t3i {} {}}
}
set path_nets {}
foreach name $names {
    lassign [dict get $lanes $name] left right tail left_drain right_drain
    set riser [dict get $d($name) riser_x]
    set track [dict get $d($name) track_y]
    set drain_y [drain_y [dict get $d($name) pair_w]]
    lappend path_nets $left m3 [expr {-$riser - 1.0}] [expr {$row($name) + $track}]
    lappend path_nets $right m3 [expr {$riser + 1.0}] [expr {$row($name) - $track}]
    lappend path_nets $tail m3 0.0 $row($name)
    if {$left_drain ne ""} {
        lappend path_nets $left_drain m3 [expr {-$riser + 0.8}] [expr {$row($name) + $drain_y}]
        lappend path_nets $right_drain m3 [expr {$riser - 0.8}] [expr {$row($name) - $drain_y}]
    }
}

# Switches: M1 (i_p) and M2 (i_n) on straight inside, M4 (i_n) and M3 (i_p) on cross outside.
# Each lane's two switches drive its si bar, which rises to the first cap's tap.
set first_tap_x [dict get $d(first) tap_x]
set first_tap_y [expr {$row(first) - [dict get $d(first) plate_half] - 2.2}]
set hold_head [expr {$hold_l / 2.0 + 0.24}]
set sw_y [expr {$first_tap_y - 2.0 * $hold_head + 3.0}]
set rail_y [expr {$sw_y - 3.0}]
set input_y(i_p) [expr {$sw_y - 5.0}]
set input_y(i_n) [expr {$sw_y - 6.2}]
set straight_y [expr {$sw_y + 3.2}]
set cross_y [expr {$sw_y + 4.4}]
set hold_x [expr {$first_tap_x + 2.8}]
set switch_gate [expr {$switch_w / 2.0 + 0.22}]
foreach {x input drive} [list -5.5 i_p straight 5.5 i_n straight -9.5 i_n cross 9.5 i_p cross] {
    place $switch switch$x $x $sw_y
    strip_vias $x 2 0.13 {0 2} [expr {$sw_y + 0.6}] 0.3
    strip_vias $x 2 0.13 {1} [expr {$sw_y - 0.6}] 0.3
    centred m3 $x [expr {$sw_y - 0.6}] 0.6 0.6
    centred via3 $x [expr {$sw_y - 0.6}] 0.4 0.4
    rect m4 [expr {$x - 0.3}] [expr {$input_y($input) - 0.3}] [expr {$x + 0.3}] [expr {$sw_y - 0.3}]
    centred via3 $x $input_y($input) 0.4 0.4
    gate_via $x [expr {$sw_y + $switch_gate}]
    if {$drive eq "straight"} {
        rect m3 [expr {$x - 0.3}] [expr {$sw_y + $switch_gate}] [expr {$x + 0.3}] $straight_y
    } else {
        centred via3 $x [expr {$sw_y + $switch_gate}] 0.4 0.4
        rect m4 [expr {$x - 0.3}] [expr {$sw_y + $switch_gate - 0.3}] [expr {$x + 0.3}] [expr {$cross_y + 0.3}]
        centred via3 $x $cross_y 0.4 0.4
    }
    # guard ring down to the vss rail
    set ring_x [expr {$x - 0.7}]
    rect m1 [expr {$ring_x - 0.3}] [expr {$rail_y - 0.35}] [expr {$ring_x + 0.3}] [expr {$sw_y - $switch_w / 2.0 - 0.51}]
    via_up $ring_x $rail_y 1 3
}
rect m3 -9.8 [expr {$straight_y - 0.3}] 9.8 [expr {$straight_y + 0.3}]
rect m3 -9.8 [expr {$cross_y - 0.3}] 9.8 [expr {$cross_y + 0.3}]
rect m3 -5.8 [expr {$input_y(i_p) - 0.3}] 9.8 [expr {$input_y(i_p) + 0.3}]
rect m3 -9.8 [expr {$input_y(i_n) - 0.3}] 5.8 [expr {$input_y(i_n) + 0.3}]
rect m3 [expr {-$hold_x - 0.3}] [expr {$rail_y - 0.3}] [expr {$hold_x + 0.3}] [expr {$rail_y + 0.3}]
foreach side {-1 1} {
    set x [expr {$side * $first_tap_x}]
    rect m3 [expr {$side * 4.8}] [expr {$sw_y + 0.35}] [expr {$x + $side * 0.35}] [expr {$sw_y + 0.85}]
    centred via3 $x [expr {$sw_y + 0.6}] 0.4 0.4
    rect m4 [expr {$x - 0.35}] [expr {$sw_y + 0.25}] [expr {$x + 0.35}] $first_tap_y
    # hold resistor from the tap down to the vss rail
    set hx [expr {$side * $hold_x}]
    place $hold hold$side $hx [expr {$first_tap_y - $hold_head}]
    head_via $hx $first_tap_y
    rect m3 $hx [expr {$first_tap_y - 0.3}] $x [expr {$first_tap_y + 0.3}]
    centred via3 $x $first_tap_y 0.4 0.4
    head_via $hx $rail_y
}

# Spines up the axis, vss from the switch rail
set bottom [expr {$row(first) - [dict get $d(first) below]}]
dict for {name x} $spine {
    set from [expr {$name eq "vss" ? $rail_y - 0.3 : $bottom}]
    rect m4 [expr {$x - 0.3}] $from [expr {$x + 0.3}] $top
}
centred via3 [spine_x vss] $rail_y 0.4 0.4

lappend path_nets si_p m4 -$first_tap_x $first_tap_y si_n m4 $first_tap_x $first_tap_y
save selector_path

# Middle band between the I path (below) and the Q path (flipped, above), centred at band_y.
# Row A holds the PMOS references, row 0 the shared loads and bleeds, row B the NMOS references,
# and the tap leg runs down a column right of the spines.
cellname create selector
load selector
set band_y [expr {$top + 30.0}]
set band_top [expr {$band_y + 26.5}]
set q_origin [expr {$top + $band_top}]
place selector_path path_i 0 0
place selector_path path_q 0 $q_origin v

set out_riser [dict get $d(output) riser_x]
foreach side {-1 1} {
    rect m4 [expr {$side * $out_riser - 0.35}] $top [expr {$side * $out_riser + 0.35}] $band_top
}
dict for {name x} $spine {
    rect m4 [expr {$x - 0.3}] $top [expr {$x + 0.3}] $band_top
}

set pmos_w 4.0
set row_a [expr {$band_y + 9.5}]
set row_b [expr {$band_y - 10.0}]
set y0 $band_y

# PMOS guard ring (top side at ring_top) to an m3 bar at bar_y, from above the ring
proc ring_to_bar {x ring_top bar_y} {
    rect m1 [expr {$x - 0.3}] [expr {$ring_top - 0.08}] [expr {$x + 0.3}] [expr {$ring_top + 1.2}]
    via_up $x [expr {$ring_top + 1.0}] 1 3
    rect m3 [expr {$x - 0.3}] $bar_y [expr {$x + 0.3}] [expr {$ring_top + 1.0}]
}

# NMOS guard ring (bottom side at ring_bottom) down to an m3 line at line_y
proc ring_to_line {x ring_bottom line_y} {
    rect m1 [expr {$x - 0.3}] [expr {$line_y - 0.35}] [expr {$x + 0.3}] [expr {$ring_bottom + 0.08}]
    via_up $x $line_y 1 3
}

# Row A: Mrd (pref diode), Mbld (pbl diode), Mrf (ntb feed)
set mrd [define sg13g2::sg13_lv_pmos w 4.0 l 0.25 nf 20 conn_gates 1 guard 1]
set mbld [define sg13g2::sg13_lv_pmos w 5.0 l 0.13 nf 2 conn_gates 1 guard 1]
set mrf [define sg13g2::sg13_lv_pmos w 4.0 l 0.25 nf 31 conn_gates 1 guard 1]
set pref_y [expr {$row_a - 3.8}]
foreach {device name x nf l w} [list $mrd mrd -16.0 20 0.25 4.0 $mbld mbld -5.5 2 0.13 5.0 $mrf mrf 21.0 31 0.25 4.0] {
    place $device $name $x $row_a
    strip_vias $x $nf $l [columns 0 $nf] [expr {$row_a + 0.9}] 0.4
    strip_vias $x $nf $l [columns 1 $nf] [expr {$row_a - 0.9}] 0.4
    set half [expr {$nf / 2.0 * [pitch $l]}]
    set gate [expr {$w / 2.0 + 0.22}]
    if {$name ne "mbld"} {
        rect m3 [expr {$x - $half - 0.1}] [expr {$row_a - 1.2}] [expr {$x + $half + 0.1}] [expr {$row_a - 0.6}]
    } else {
        rect m3 [expr {$x - 0.8}] [expr {$row_a - 1.2}] [expr {$x + 0.8}] [expr {$row_a - 0.6}]
    }
    gate_via $x [expr {$row_a - $gate}]
    ring_to_bar $x [expr {$row_a + $w / 2.0 + 0.59}] [expr {$row_a + 0.9}]
    switch $name {
        mrd { rect m3 [expr {$x - 0.3}] $pref_y [expr {$x + 0.3}] [expr {$row_a - 0.9}] }
        mbld {
            rect m3 [expr {$x - 0.3}] [expr {$row_a - $gate}] [expr {$x + 0.3}] [expr {$row_a - 0.9}]
            rect m3 $x [expr {$row_a - $gate - 0.3}] [expr {[spine_x pbl] + 0.3}] [expr {$row_a - $gate + 0.3}]
            centred via3 [spine_x pbl] [expr {$row_a - $gate}] 0.4 0.4
        }
        mrf {
            rect m3 [expr {$x - 0.3}] $pref_y [expr {$x + 0.3}] [expr {$row_a - $gate}]
            rect m3 [expr {[spine_x ntb] - 0.3}] [expr {$row_a - 1.2}] [expr {$x - $half}] [expr {$row_a - 0.6}]
            centred via3 [spine_x ntb] [expr {$row_a - 0.9}] 0.4 0.4
        }
    }
}
rect m3 -16.0 [expr {$pref_y - 0.3}] 21.0 [expr {$pref_y + 0.3}]
rect m3 -22.6 [expr {$row_a + 0.6}] 31.3 [expr {$row_a + 1.2}]
centred via3 [spine_x vdd] [expr {$row_a + 0.9}] 0.4 0.4

# Row 0: the shared loads and bleeds on dp (left) and dn (right), DC blocks outside
set out_bleed [define sg13g2::sg13_lv_pmos w 4.0 l 0.13 nf $out_bleed_nf conn_gates 1 guard 1]
set out_load [define sg13g2::rppd w $out_load_w l $out_load_l bar 0 guard 0]
# Magic's generator stops at 30 um, so the DC blocks are drawn by its own routine in cells of their own
foreach side {-1 1} size $block_c {
    cellname create selector_block$side
    load selector_block$side
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size doports 0]]
    save selector_block$side
    set block_half($side) [expr {$size / 2.0 + 0.6}]
}
load selector
set bleed_half [expr {$out_bleed_nf / 2.0 * 0.51}]
set load_head [expr {$out_load_l / 2.0 + 0.24}]
set block_x [expr {51.0 + [tcl::mathfunc::max {*}$block_c] / 2.0 + 0.6}]
set pbl_y [expr {$y0 - 3.2}]
foreach side {-1 1} {
    set x [expr {$side * 20.5}]
    place $out_bleed out_bleed$side $x $y0
    strip_vias $x $out_bleed_nf 0.13 [columns 1 $out_bleed_nf] [expr {$y0 - 0.9}] 0.4
    strip_vias $x $out_bleed_nf 0.13 [columns 0 $out_bleed_nf] [expr {$y0 + 0.9}] 0.4
    foreach dx {-6.0 0.0 6.0} {
        gate_via [expr {$x + $dx}] [expr {$y0 - 2.22}]
        rect m3 [expr {$x + $dx - 0.3}] $pbl_y [expr {$x + $dx + 0.3}] [expr {$y0 - 2.22}]
    }
    ring_to_bar $x [expr {$y0 + 2.59}] [expr {$y0 + 0.9}]
    # drain bar from the riser out to the load and the DC block's tap
    set lx [expr {$side * 38.0}]
    set tap [expr {$side * 46.6}]
    rect m3 [expr {$side * ($out_riser - 0.35)}] [expr {$y0 - 1.2}] [expr {$tap + $side * 0.4}] [expr {$y0 - 0.6}]
    centred via3 [expr {$side * $out_riser}] [expr {$y0 - 0.9}] 0.4 0.4
    place $out_load out_load$side $lx $y0 90
    centred m2 [expr {$lx - $side * $load_head}] [expr {$y0 - 0.9}] 0.5 0.6
    centred via2 [expr {$lx - $side * $load_head}] [expr {$y0 - 0.9}] 0.3 0.3
    centred m2 [expr {$lx + $side * $load_head}] [expr {$y0 + 0.9}] 0.5 0.6
    centred via2 [expr {$lx + $side * $load_head}] [expr {$y0 + 0.9}] 0.3 0.3
    # DC block: top plate on the drain, bottom plate is the output
    set bx [expr {$side * $block_x}]
    place selector_block$side block$side $bx $y0
    via_up $tap [expr {$y0 - 0.9}] 3 4
    centred via4 $tap [expr {$y0 - 0.9}] 0.5 0.5
    centred m5 $tap [expr {$y0 - 0.9}] 2.2 2.2
    centred via5 $tap [expr {$y0 - 0.9}] 1.7 1.7
    centred m6 $tap [expr {$y0 - 0.9}] 2.6 2.6
    rect m6 $tap [expr {$y0 - 1.8}] [expr {$bx - $side * ($block_half($side) - 1.5)}] [expr {$y0}]
}
rect m3 -44.2 [expr {$y0 + 0.6}] 44.2 [expr {$y0 + 1.2}]
centred via3 [spine_x vdd] [expr {$y0 + 0.9}] 0.4 0.4
rect m3 -26.8 [expr {$pbl_y - 0.3}] 26.8 [expr {$pbl_y + 0.3}]
centred via3 [spine_x pbl] $pbl_y 0.4 0.4

# Row B: Mrs and Mbls as sink units of 2 fingers, Mtd (ntb diode) left of the spines
proc sink {def x y} {
    place $def sink$x $x $y
    strip_vias $x 2 0.5 {1} $y 0.4
    centred m3 $x $y 0.6 0.6
    return [unit_gates $x $y 1.0 0.5]
}
set unit [define sg13g2::sg13_lv_nmos w 1.0 l 0.5 nf 2 guard 1]
set vss_y [expr {$row_b - 4.0}]
set bias_y [expr {$band_y - 29.0}]
foreach x {-26.0 -22.5 -18.5 -15.0} {
    set gate_x [sink $unit $x $row_b]
    centred m3 $gate_x [expr {$row_b - 1.9}] 0.6 0.6
    centred via3 $gate_x [expr {$row_b - 1.9}] 0.4 0.4
    rect m4 [expr {$gate_x - 0.3}] [expr {$bias_y - 0.3}] [expr {$gate_x + 0.3}] [expr {$row_b - 1.6}]
    centred via3 $gate_x $bias_y 0.4 0.4
    ring_to_line [expr {$x - 0.7}] [expr {$row_b - 1.09}] $vss_y
}
# pref from Mrs up to row A, pbl from Mbls across to the spine
rect m3 -26.0 [expr {$row_b - 0.3}] -22.5 [expr {$row_b + 0.3}]
centred via3 -24.0 $row_b 0.4 0.4
rect m4 -24.3 [expr {$row_b - 0.3}] -23.7 [expr {$pref_y + 0.3}]
centred via3 -24.0 $pref_y 0.4 0.4
rect m3 -24.3 [expr {$pref_y - 0.3}] -16.0 [expr {$pref_y + 0.3}]
rect m3 -18.5 [expr {$row_b - 0.3}] [expr {[spine_x pbl] + 0.3}] [expr {$row_b + 0.3}]
centred via3 [spine_x pbl] $row_b 0.4 0.4

set mtd [define sg13g2::sg13_lv_nmos w 4.0 l 0.13 nf 10 conn_gates 1 guard 1]
set x -7.5
place $mtd mtd $x $row_b
strip_vias $x 10 0.13 [columns 1 10] [expr {$row_b + 0.9}] 0.4
strip_vias $x 10 0.13 [columns 0 10] [expr {$row_b - 0.9}] 0.4
rect m3 [expr {$x - 2.65}] [expr {$row_b + 0.6}] [expr {[spine_x ntb] + 0.3}] [expr {$row_b + 1.2}]
rect m3 [expr {$x - 2.65}] [expr {$row_b - 1.2}] [expr {[spine_x vss] + 0.3}] [expr {$row_b - 0.6}]
gate_via $x [expr {$row_b + 2.22}]
rect m3 [expr {$x - 0.3}] [expr {$row_b + 0.9}] [expr {$x + 0.3}] [expr {$row_b + 2.22}]
centred via3 [spine_x ntb] [expr {$row_b + 0.9}] 0.4 0.4
centred via3 [spine_x vss] [expr {$row_b - 0.9}] 0.4 0.4
ring_to_line $x [expr {$row_b - 2.59}] $vss_y
rect m3 -26.8 [expr {$vss_y - 0.3}] [expr {[spine_x vss] + 0.3}] [expr {$vss_y + 0.3}]
centred via3 [spine_x vss] $vss_y 0.4 0.4

# Tap leg, top down: Rtu (vdd to vbp), Rta (vbp to vbl), Rtb (vbl to ntbr), Mtr, Mts
set leg_x 7.0
set rtu [define sg13g2::rppd w 1.4 l 2.5 bar 0 guard 0]
set rta [define sg13g2::rppd w 5.6 l 3.73 bar 0 guard 0]
set rtb [define sg13g2::rppd w 5.6 l 26.6 bar 0 guard 0]
set leg {}
set y [expr {$band_y + 25.5}]
foreach {device length} [list $rtu 2.5 $rta 3.73 $rtb 26.6] {
    set head [expr {$length / 2.0 + 0.24}]
    place $device leg$length $leg_x [expr {$y - $head}]
    head_via $leg_x $y
    head_via $leg_x [expr {$y - 2.0 * $head}]
    lappend leg $y [expr {$y - 2.0 * $head}]
    set y [expr {$y - 2.0 * $head - 1.5}]
}
lassign $leg rtu_top rtu_bottom rta_top rta_bottom rtb_top rtb_bottom
foreach {upper lower name} [list $rtu_bottom $rta_top vbp $rta_bottom $rtb_top vbl] {
    rect m3 [expr {$leg_x - 0.3}] $lower [expr {$leg_x + 0.3}] $upper
    set mid [expr {($upper + $lower) / 2.0}]
    rect m3 [spine_x $name] [expr {$mid - 0.3}] $leg_x [expr {$mid + 0.3}]
    centred via3 [spine_x $name] $mid 0.4 0.4
}
rect m3 [spine_x vdd] [expr {$rtu_top - 0.3}] $leg_x [expr {$rtu_top + 0.3}]
centred via3 [spine_x vdd] $rtu_top 0.4 0.4

set mtr_nf 11
set mts_nf 6
set mtr [define sg13g2::sg13_lv_nmos w 4.0 l 0.13 nf $mtr_nf conn_gates 1 guard 1]
set mts [define sg13g2::sg13_lv_nmos w 5.0 l 0.13 nf $mts_nf conn_gates 1 guard 1]
set mtr_y [expr {$rtb_bottom - 3.8}]
set mts_y [expr {$mtr_y - 7.5}]
place $mtr mtr $leg_x $mtr_y
place $mts mts $leg_x $mts_y
foreach {y nf} [list $mtr_y $mtr_nf $mts_y $mts_nf] {
    strip_vias $leg_x $nf 0.13 [columns 1 $nf] [expr {$y + 0.9}] 0.4
    strip_vias $leg_x $nf 0.13 [columns 0 $nf] [expr {$y - 0.9}] 0.4
    set half [expr {$nf / 2.0 * 0.51 + 0.1}]
    rect m3 [expr {$leg_x - $half}] [expr {$y + 0.6}] [expr {$leg_x + $half}] [expr {$y + 1.2}]
    rect m3 [expr {$leg_x - $half}] [expr {$y - 1.2}] [expr {$leg_x + $half}] [expr {$y - 0.6}]
    # guard ring out to the left, then to the vss spine
    set ring_x [expr {$leg_x - $nf / 2.0 * 0.51 - 0.51}]
    rect m1 [expr {$ring_x - 0.9}] [expr {$y - 0.2}] [expr {$ring_x + 0.08}] [expr {$y + 0.2}]
    via_up [expr {$ring_x - 0.8}] $y 1 3
    rect m3 [spine_x vss] [expr {$y - 0.3}] [expr {$ring_x - 0.8}] [expr {$y + 0.3}]
    centred via3 [spine_x vss] $y 0.4 0.4
}
# Mtr: diode from Rtb, source down to Mts's drain; Mts: source to vss, gate to bias_n
set mtr_gate [expr {$mtr_y + 2.22}]
gate_via $leg_x $mtr_gate
rect m3 [expr {$leg_x - 0.3}] [expr {$mtr_y + 0.9}] [expr {$leg_x + 0.3}] $rtb_bottom
rect m3 [expr {$leg_x + 0.6}] [expr {$mts_y + 0.9}] [expr {$leg_x + 1.2}] [expr {$mtr_y - 0.9}]
set mts_gate [expr {$mts_y - 2.72}]
gate_via $leg_x $mts_gate
rect m3 [expr {$leg_x - 0.3}] $bias_y [expr {$leg_x + 0.3}] $mts_gate
rect m3 [expr {[spine_x vss] - 0.3}] [expr {$mts_y - 1.2}] [expr {$leg_x - 1.1}] [expr {$mts_y - 0.6}]
centred via3 [spine_x vss] [expr {$mts_y - 0.9}] 0.4 0.4
rect m3 -26.0 [expr {$bias_y - 0.3}] [expr {$leg_x + 0.3}] [expr {$bias_y + 0.3}]

# Ports
pin bias_n m3 -10.0 $bias_y
centred m3 -20.0 [expr {$bias_y - 2.0}] 0.6 0.6
pin bias_p m3 -20.0 [expr {$bias_y - 2.0}]
pin vdd m3 -40.0 [expr {$y0 + 0.9}]
pin vss m3 -20.0 $vss_y
pin out_p m5 [expr {-$block_x - $block_half(-1) + 1.0}] $y0
pin out_n m5 [expr {$block_x + $block_half(1) - 1.0}] $y0
foreach {name local} [list i_p $input_y(i_p) i_n $input_y(i_n) i_straight $straight_y i_cross $cross_y] {
    pin $name m3 0 $local
}
foreach {name local} [list q_p $input_y(i_p) q_n $input_y(i_n) q_straight $straight_y q_cross $cross_y] {
    pin $name m3 0 [expr {$q_origin - $local}]
}

# inner nets named for the extraction
foreach {name layer x y} $path_nets {
    net $name $layer $x $y
    net [regsub {i(_[pn])?$} $name {q\1}] $layer $x [expr {$q_origin - $y}]
}
foreach {name layer x y} [list ntbr m3 $leg_x [expr {$mtr_y + 0.9}] ntbs m3 [expr {$leg_x + 0.9}] [expr {$mts_y + 0.9}] \
                              dp m3 -30.0 [expr {$y0 - 0.9}] dn m3 30.0 [expr {$y0 - 0.9}] \
                              pbl m3 -20.0 $pbl_y pref m3 0.0 $pref_y ntb m4 [spine_x ntb] $band_y \
                              vbl m4 [spine_x vbl] $band_y vbp m4 [spine_x vbp] $band_y] {
    net $name $layer $x $y
}

select top cell
puts "selector bounding box (um): [box values]"
save selector
writeall force
gds write selector_magic.gds
quit -noprompt
