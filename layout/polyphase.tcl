# Two-stage RC-CR polyphase filter: one section cell (a p and an n lane) placed for I and for Q
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/polyphase.tcl

# Device sizes, as in xschem/polyphase.sch (um)
set block_c 31.6                              ;# C1, C2: DC blocks
set hold_w 0.5;    set hold_l 1.66            ;# R1, R2: hold the filter at vss
set stage_w 4.0;   set stage_l 5.89           ;# R10 to R23
set first_c 7.1                               ;# C10 to C13
set second_c 6.2                              ;# C20 to C23

source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
drc off
snap internal

# label pads (um) for pin and net of layout/draw.tcl
set pin_pad 0.4

# Stacks from a metal 3 point (x, y) up to metal 5, stepping by direction (+1 or -1) in x
proc up_to_m5 {x y direction} {
    set x3 [expr {$x + $direction * 0.9}]
    set x4 [expr {$x + $direction * 1.8}]
    rect m3 [expr {$x - $direction * 0.4}] [expr {$y - 0.4}] [expr {$x3 + $direction * 0.4}] [expr {$y + 0.4}]
    centred via3 $x3 $y 0.5 0.5
    rect m4 [expr {$x3 - $direction * 0.4}] [expr {$y - 0.4}] [expr {$x4 + $direction * 0.4}] [expr {$y + 0.4}]
    centred via4 $x4 $y 0.5 0.5
    return $x4
}

# From a metal 6 pad at (x, y) down to metal 3, stepping by direction in x; returns the m3 x
proc down_to_m3 {x y direction} {
    centred m6 $x $y 2.6 2.6
    centred via5 $x $y 1.7 1.7
    set x4 [expr {$x + $direction * 1.5}]
    set x3 [expr {$x + $direction * 2.4}]
    rect m5 [expr {$x - $direction * 1.05}] [expr {$y - 1.05}] [expr {$x4 + $direction * 0.4}] [expr {$y + 1.05}]
    centred via4 $x4 $y 0.5 0.5
    rect m4 [expr {$x4 - $direction * 0.4}] [expr {$y - 0.4}] [expr {$x3 + $direction * 0.4}] [expr {$y + 0.4}]
    centred via3 $x3 $y 0.5 0.5
    centred m3 $x3 $y 0.8 0.8
    return $x3
}

# Geometry
set channel 5.0                               ;# half width of the bus channel on the axis
set resistor_x [expr {$channel + 3.0}]        ;# resistor column, from the axis
set cap_x [expr {$resistor_x + 7.5}]          ;# capacitor column
set second_y 11.0                             ;# second stage row above the first
set head [expr {$stage_l / 2.0 + 0.24}]       ;# resistor terminal from its centre
set y_tap 5.5
set out_tap 16.0
set c1_tap -6.3
set c2_tap 18.8
set section_pitch 29.5
# bus x positions: y2/y0 innermost, then y1/y3, a_p/a_n outermost
set bus_inner 0.9;  set bus_middle 2.1;  set bus_outer 3.3

set stage_r [define sg13g2::rppd w $stage_w l $stage_l bar 0 guard 0]
set first [define sg13g2::cap_cmim w $first_c l $first_c]
set second [define sg13g2::cap_cmim w $second_c l $second_c]
set hold_r [define sg13g2::rppd w $hold_w l $hold_l bar 0]

# Magic's generator stops at 30 um, so the DC blocks are drawn by its own routine in a cell of their own
cellname create polyphase_block
load polyphase_block
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $block_c l $block_c doports 0]]
save polyphase_block
set dc_block polyphase_block

# Section: a lane on each side, mirrored; every tap ends in metal 3 at the channel's edge
cellname create polyphase_section
load polyphase_section
foreach side {-1 1} {
    set xr [expr {$side * $resistor_x}]
    set xc [expr {$side * $cap_x}]
    set inward [expr {-$side}]
    set edge [expr {$side * $channel}]
    place $stage_r r1_$side $xr 0
    place $stage_r r2_$side $xr $second_y
    place $first c1_$side $xc 0
    place $second c2_$side $xc $second_y

    # first resistor's input
    centred m2 $xr -$head 1.0 0.5
    centred via2 $xr -$head 0.4 0.4
    rect m3 $xr [expr {-$head - 0.4}] $edge [expr {-$head + 0.4}]

    # middle node: both resistors, the first capacitor's bottom plate, and a tap
    rect m2 [expr {$xr - 0.5}] [expr {$head - 0.2}] [expr {$xr + 0.5}] [expr {$second_y - $head + 0.2}]
    centred via2 $xr $y_tap 0.4 0.4
    rect m3 $xr [expr {$y_tap - 0.4}] $edge [expr {$y_tap + 0.4}]
    set x5 [up_to_m5 $xr $y_tap $side]
    rect m5 [expr {$x5 - $side * 0.4}] [expr {$y_tap - 0.4}] $xc [expr {$y_tap + 0.4}]
    rect m5 [expr {$xc - 1.0}] 3.5 [expr {$xc + 1.0}] [expr {$y_tap + 0.4}]

    # output: second resistor's far end and the second capacitor's bottom plate
    rect m2 [expr {$xr - 0.5}] [expr {$second_y + $head - 0.2}] [expr {$xr + 0.5}] [expr {$out_tap + 0.4}]
    centred via2 $xr $out_tap 0.4 0.4
    set x5 [up_to_m5 $xr $out_tap $side]
    rect m5 [expr {$x5 - $side * 0.4}] [expr {$out_tap - 0.4}] $xc [expr {$out_tap + 0.4}]
    rect m5 [expr {$xc - 1.0}] [expr {$second_y + 3.0}] [expr {$xc + 1.0}] [expr {$out_tap + 0.4}]

    # top plates down to metal 3 taps, below the first row and above the second
    rect m6 [expr {$xc - 0.9}] -2.0 [expr {$xc + 0.9}] [expr {$c1_tap - 0.85}]
    set x3 [down_to_m3 $xc $c1_tap $inward]
    rect m3 $x3 [expr {$c1_tap - 0.4}] $edge [expr {$c1_tap + 0.4}]
    rect m6 [expr {$xc - 0.9}] [expr {$second_y + 2.0}] [expr {$xc + 0.9}] [expr {$c2_tap + 0.85}]
    set x3 [down_to_m3 $xc $c2_tap $inward]
    rect m3 $x3 [expr {$c2_tap - 0.4}] $edge [expr {$c2_tap + 0.4}]
}
save polyphase_section

# Top: I section below, Q section above, buses in the channel
cellname create polyphase
load polyphase
set i_y 0.0
set q_y $section_pitch
place polyphase_section section_i 0 $i_y
place polyphase_section section_q 0 $q_y

set plate_half [expr {$block_c / 2.0 + 0.6}]
set block_y [expr {$i_y + $c1_tap - 2.5 - $plate_half}]
set hold_y [expr {$block_y - $plate_half - 3.0}]
set hold_head [expr {$hold_l / 2.0 + 0.24}]
set bus_bottom [expr {$hold_y + $hold_head - 0.3}]
set bus_top [expr {$q_y + $c2_tap + 0.5}]
foreach {x name bottom} [list -$bus_outer a_p $bus_bottom $bus_outer a_n $bus_bottom \
                             -$bus_middle y1 [expr {$i_y + $y_tap - 0.5}] $bus_middle y3 [expr {$i_y + $y_tap - 0.5}] \
                             -$bus_inner y2 [expr {$i_y + $c2_tap - 0.5}] $bus_inner y0 [expr {$i_y + $c2_tap - 0.5}]] {
    set top [expr {$name eq "y1" || $name eq "y3" ? $q_y + $c2_tap + 0.5 : $name eq "y2" || $name eq "y0" ? $q_y + $y_tap + 0.5 : $q_y + $c1_tap + 0.5}]
    if {$name eq "a_p" || $name eq "a_n"} { set top [expr {$q_y - $head + 0.5}] }
    rect m4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
}

# Tap from the channel edge on one side to a bus, in metal 3 with a via at the bus
proc tap {side y bus_x} {
    global channel
    rect m3 [expr {$side * $channel}] [expr {$y - 0.4}] $bus_x [expr {$y + 0.4}]
    centred via3 $bus_x $y 0.5 0.5
}

# Crossing taps from the right side go over the channel in metal 5
proc cross {y bus_x} {
    global channel
    set x [expr {$channel - 0.5}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] $channel [expr {$y + 0.4}]
    centred via3 $x $y 0.5 0.5
    centred m4 $x $y 0.8 0.8
    centred via4 $x $y 0.5 0.5
    rect m5 [expr {$x + 0.4}] [expr {$y - 0.4}] [expr {$bus_x - 0.4}] [expr {$y + 0.4}]
    centred via4 $bus_x $y 0.5 0.5
}

# I section: left lane i_p (R and C from a_p), right lane i_n (from a_n), C2 from y0 and y2
tap -1 [expr {$i_y - $head}] -$bus_outer
tap 1 [expr {$i_y - $head}] $bus_outer
tap -1 [expr {$i_y + $c1_tap}] -$bus_outer
tap 1 [expr {$i_y + $c1_tap}] $bus_outer
tap -1 [expr {$i_y + $y_tap}] -$bus_middle
tap 1 [expr {$i_y + $y_tap}] $bus_middle
tap -1 [expr {$i_y + $c2_tap}] $bus_inner
cross [expr {$i_y + $c2_tap}] -$bus_inner

# Q section: left lane q_p (R from a_n, C from a_p), right lane q_n, C2 from y1 and y3
tap -1 [expr {$q_y - $head}] $bus_outer
cross [expr {$q_y - $head}] -$bus_outer
tap -1 [expr {$q_y + $c1_tap}] -$bus_outer
tap 1 [expr {$q_y + $c1_tap}] $bus_outer
tap -1 [expr {$q_y + $y_tap}] -$bus_inner
tap 1 [expr {$q_y + $y_tap}] $bus_inner
tap -1 [expr {$q_y + $c2_tap}] -$bus_middle
tap 1 [expr {$q_y + $c2_tap}] $bus_middle

# DC blocks below the sections, bottom plates to a_p and a_n
set block_x [expr {$channel + 0.2 + $plate_half}]
foreach {side name} {-1 a_p 1 a_n} {
    set x [expr {$side * $block_x}]
    place $dc_block block_$name $x $block_y
    set bus [expr {$side * $bus_outer}]
    rect m5 [expr {$bus - $side * 0.4}] [expr {$block_y - 0.5}] [expr {$side * ($channel + 0.6)}] [expr {$block_y + 0.5}]
    centred via4 $bus $block_y 0.5 0.5
}
pin buf_p m6 -$block_x $block_y
pin buf_n m6 $block_x $block_y

# Hold resistors on the buses below the DC blocks, far ends and guard rings to vss
foreach {side name} {-1 a_p 1 a_n} {
    set x [expr {$side * $bus_outer}]
    place $hold_r hold_$name $x $hold_y
    centred m2 $x [expr {$hold_y + $hold_head}] 0.4 0.4
    centred via2 $x [expr {$hold_y + $hold_head}] 0.3 0.3
    centred m3 $x [expr {$hold_y + $hold_head}] 0.6 0.6
    centred via3 $x [expr {$hold_y + $hold_head}] 0.4 0.4
    centred m2 $x [expr {$hold_y - $hold_head}] 0.4 0.4
    rect m1 [expr {$x - 0.23}] [expr {$hold_y - $hold_head}] [expr {$x + 0.23}] [expr {$hold_y - 1.85}]
}
rect m1 -$bus_outer [expr {$hold_y - 2.0}] $bus_outer [expr {$hold_y - 1.6}]
pin vss m1 0 [expr {$hold_y - 1.8}]

# outputs at the lanes' output stacks, buses named
foreach {name x y} [list i_p -$resistor_x [expr {$i_y + $out_tap}] i_n $resistor_x [expr {$i_y + $out_tap}] \
                        q_p -$resistor_x [expr {$q_y + $out_tap}] q_n $resistor_x [expr {$q_y + $out_tap}]] {
    pin $name m3 $x $y
}
foreach {name x y} [list a_p -$bus_outer [expr {$block_y + 3.0}] a_n $bus_outer [expr {$block_y + 3.0}] \
                        y1 -$bus_middle [expr {$i_y + 10.0}] y3 $bus_middle [expr {$i_y + 10.0}] \
                        y2 -$bus_inner [expr {$q_y + 0.0}] y0 $bus_inner [expr {$q_y + 0.0}]] {
    net $name m4 $x $y
}

select top cell
puts "polyphase bounding box (um): [box values]"
save polyphase
writeall force
gds write polyphase_magic.gds
quit -noprompt
