# range: locking range at vcentre, each edge bisected inside a fixed bracket
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]

set fref $bench::fref
set vcentre [dict get [bench::trim] vcentre]
bench::figure vcentre_v $vcentre

# 30 ns from a large kick, judged on the tank against the injection at its own frequency
proc judge {vcentre frequency} {
    set tag [format "probe_%.0f" [expr {$frequency / 1e3}]]
    set body [bench::dut -vtune $vcentre -fref $frequency -kick_volts 0.3]
    set data [bench::run $tag $body 30 {v(xdut.tank_p) v(xdut.tank_n) v(rf_source)}]
    set times [dict get $data time]
    set difference [bench::tank_swing $data]
    set judgement [measure::locked $times $difference [dict get $data v(rf_source)] $frequency]
    puts [format "note: %.2f MHz %s (drift %.2f deg)" [expr {$frequency / 1e6}] \
        [expr {[dict get $judgement locked] ? "locked" : "not locked"}] [dict get $judgement drift_deg]]
    return [dict get $judgement locked]
}

# The bracket runs from 40 MHz to 296 MHz off the reference on each side, 256 MHz, so seven
# probes bring it to 2 MHz and an eighth is left to confirm an end that no probe has judged.
# A side of the range under 40 MHz or over 296 MHz then fails the bench instead of misleading it.
set edges {}
foreach {side direction} {low -1 high 1} {
    set inner [expr {$fref + $direction * 40e6}]
    set outer [expr {$fref + $direction * 296e6}]
    set result [measure::bisect_edge $side $inner $outer [list judge $vcentre] 2e6 8]
    dict set edges $side [dict get $result edge_hz]
    puts "note: $side edge between [format %.1f [expr {[dict get $result locked_hz] / 1e6}]] MHz (locked) and [format %.1f [expr {[dict get $result unlocked_hz] / 1e6}]] MHz, [dict get $result calls] runs"
}

set low [expr {[dict get $edges low] / 1e6}]
set high [expr {[dict get $edges high] / 1e6}]
bench::figure low_mhz $low
bench::figure high_mhz $high
bench::figure width_mhz [expr {$high - $low}]
bench::figure centre_offset_mhz [expr {($low + $high) / 2 - $fref / 1e6}]
bench::report_time
