# settle: enable rises with the reference on, each code at both Vtune ends
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]

set fref $bench::fref
set prepared [bench::trim_and_predict]
set ends [bench::ends [dict get $prepared map] [dict get $prepared fit dfl_hz] [dict get $prepared fit reach]]

# One run a state, from enable low at the operating point. The final phase is taken only from
# a state that is locked by the end of its record (under 1 deg of drift in its last 5 ns).
set enable_ns 2.0
set stop_ns 34.0
set times_ns {}
foreach name {low high} {
    set vtune [dict get $ends $name]
    if {$vtune eq ""} {
        puts "note: the $name end counts as unlocked, so its states have no settling time"
        continue
    }
    foreach code {11 01 00 10} {
        set body [bench::dut -vtune $vtune -code_i [string index $code 0] -code_q [string index $code 1] \
            -enable [list 0 0 $enable_ns 1]]
        set data [bench::run settle_${name}_$code $body $stop_ns {v(out_p) v(rf_source)}]
        set track [measure::phase_track [dict get $data time] [dict get $data v(out_p)] [dict get $data v(rf_source)] \
            $fref [expr {($enable_ns + 0.5) * 1e-9}] [expr {$stop_ns * 1e-9}]]
        if {[catch {measure::settle_time $track [expr {$enable_ns * 1e-9}] 5} seconds]} {
            puts "note: state ${name}_$code gives no settling time: $seconds"
            continue
        }
        dict set times_ns ${name}_$code [expr {$seconds * 1e9}]
        bench::figure time_${name}_${code}_ns [expr {$seconds * 1e9}]
    }
}
if {[dict size $times_ns] == 8} {
    bench::figure time_ns [dict get [measure::worst_max $times_ns] value]
} else {
    puts "note: [expr {8 - [dict size $times_ns]}] of 8 states have no settling time, so time_ns is not given"
}
bench::report_time
