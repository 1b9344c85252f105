# lock: trim, predict the locking range, then lock all four codes at both Vtune ends
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]

set vdd [bench::vdd]
set fref $bench::fref

set prepared [bench::trim_and_predict]
set map [dict get $prepared map]
set dfl [dict get $prepared fit dfl_hz]

# Vtune ends, judged against the pin range
set ends [bench::ends $map $dfl [dict get $prepared fit reach]]

# One record for both ends: start from a kick, lock on code 11 at the low end, step the codes,
# then move to the high end on code 11 and step them again. Settling from enable is the settle
# bench's, so here the oscillator starts at full swing. A missing end keeps its place in the record with
# the other end's Vtune, and its states are not judged.
set codes {11 01 00 10}
set first_ns 26
set move_ns 26
set step_ns 7
set vtunes {}
foreach name {low high} {
    set vtune [dict get $ends $name]
    if {$vtune ne ""} { lappend vtunes $name $vtune }
}
set locked_states 0
set power {}
set supply {}
set phase_table {}
set tank_table {}
set harmonic {}
if {[dict size $vtunes] > 0} {
    set vtune_steps {}
    set code_i {}
    set code_q {}
    set stops {}
    set time 0.0
    foreach name {low high} {
        set vtune [expr {[dict exists $vtunes $name] ? [dict get $vtunes $name] : [lindex [dict values $vtunes] 0]}]
        lappend vtune_steps $time $vtune
        foreach code $codes {
            lappend code_i $time [string index $code 0]
            lappend code_q $time [string index $code 1]
            if {$time == 0.0} {
                set hold $first_ns
            } elseif {$code eq "11"} {
                set hold $move_ns
            } else {
                set hold $step_ns
            }
            set time [expr {$time + $hold}]
            lappend stops $name $code $time
        }
    }
    set body [bench::dut -vtune $vtune_steps -code_i $code_i -code_q $code_q -kick_volts 0.3]
    set data [bench::run ends $body $time {v(out_p) v(out_n) v(rf_source) i(vsupply) v(xdut.tank_p) v(xdut.tank_n)}]
    set times [dict get $data time]
    set output [dict get $data v(out_p)]
    set reference [dict get $data v(rf_source)]
    set current [dict get $data i(vsupply)]
    set tank [bench::tank_swing $data]

    foreach {name code stop} $stops {
        if {![dict exists $vtunes $name]} { continue }
        set end [expr {$stop * 1e-9}]
        lassign [bench::state $times $output $reference $end] phase locked drift amplitude
        set label ${name}_$code
        lassign [bench::state $times $tank $reference $end] tank_phase - - tank_amplitude
        dict set tank_table $code $name $tank_phase
        bench::figure tank_${label}_v $tank_amplitude
        bench::figure drift_${label}_deg $drift
        if {!$locked} {
            puts "note: state $label is not locked (drift [format %.2f $drift] deg over 5 ns)"
            continue
        }
        incr locked_states
        dict set phase_table $code $name $phase
        dict set power $label [measure::power_dbm $amplitude 50]
        lassign [bench::harmonics $times $output $end] second third
        dict set harmonic second $label $second
        dict set harmonic third $label $third
        lassign [measure::window $times $current [expr {$end - 5e-9}] $end] window_times window_current
        set mean [measure::mean $window_times $window_current]
        dict set supply $label [expr {-$mean * $vdd * 1e3}]
        bench::figure phase_${label}_deg $phase
        bench::figure pout_${label}_dbm [dict get $power $label]
    }
}

# figures
bench::figure locked_states $locked_states
if {[dict size $power] > 0} {
    bench::figure pout_min_dbm [dict get [measure::worst_min $power] value]
    bench::figure power_mw [dict get [measure::worst_max $supply] value]
}
if {[dict size $power] > 1} {
    bench::figure pout_spread_db [measure::spread_db [dict values $power]]
}
# harmonics of out_p against its fundamental, the worst state of each
foreach order {second third} {
    if {[dict exists $harmonic $order]} {
        bench::figure harmonic_${order}_dbc [dict get [measure::worst_max [dict get $harmonic $order]] value]
    }
}

set spans {}
set arcs {}
foreach code $codes {
    if {![dict exists $phase_table $code low] || ![dict exists $phase_table $code high]} { continue }
    set low [dict get $phase_table $code low]
    set high [dict get $phase_table $code high]
    dict set spans $code [expr {abs([measure::span_deg $low $high])}]
    dict set arcs $code [list $low $high]
}
# The tank's own span shows how much of the output's span the chain adds or takes (AM to PM).
if {[dict exists $tank_table 11 low] && [dict exists $tank_table 11 high]} {
    bench::figure span_tank_deg [expr {abs([measure::span_deg [dict get $tank_table 11 low] [dict get $tank_table 11 high]])}]
}
if {[dict size $spans] == 4} {
    bench::figure span_deg [dict get [measure::worst_min $spans] value]
}
if {$locked_states == 8} {
    bench::figure step_error_deg [dict get [measure::quadrant_error $arcs] error_deg]

    # no overlap figure when a code sits in the wrong quadrant
    if {[catch {measure::overlap $arcs} overlap]} {
        puts "note: no overlap figure: $overlap"
    } else {
        bench::figure overlap_deg [dict get $overlap overlap_deg]
    }
}
bench::report_time
