# range: locking range at vcentre, edges predicted from the locking law and confirmed by short runs
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]

set fref $bench::fref
set prepared [bench::trim_and_predict]
set vcentre [dict get $prepared vcentre]
set dfl [dict get $prepared fit dfl_hz]

# 30 ns from a large kick, judged on the tank against the injection at its own frequency
proc judge {vcentre frequency} {
    set tag [format "confirm_%.0f" [expr {$frequency / 1e3}]]
    set body [bench::dut -vtune $vcentre -fref $frequency -kick_volts 0.3]
    set data [bench::run $tag $body 30 {v(xdut.tank_p) v(xdut.tank_n) v(rf_source)}]
    set times [dict get $data time]
    set difference [bench::tank_swing $data]
    set judgement [measure::locked $times $difference [dict get $data v(rf_source)] $frequency]
    puts [format "note: %.2f MHz %s (drift %.2f deg)" [expr {$frequency / 1e6}] \
        [expr {[dict get $judgement locked] ? "locked" : "not locked"}] [dict get $judgement drift_deg]]
    return [dict get $judgement locked]
}

# f0 at vcentre is the reference by the trim
set predicted [measure::predict_edges $fref $dfl]
set edges {}
foreach side {low high} {
    set result [measure::confirm_edge $side [dict get $predicted ${side}_hz] $dfl [list judge $vcentre] 14]
    dict set edges $side [dict get $result edge_hz]
    puts "note: $side edge [expr {[dict get $result confirmed] ? "confirmed" : "found by bisection"}] in [dict get $result calls] runs"
}

set low [expr {[dict get $edges low] / 1e6}]
set high [expr {[dict get $edges high] / 1e6}]
bench::figure low_mhz $low
bench::figure high_mhz $high
bench::figure width_mhz [expr {$high - $low}]
bench::figure centre_offset_mhz [expr {($low + $high) / 2 - $fref / 1e6}]
bench::report_time
