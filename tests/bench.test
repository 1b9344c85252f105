# Tests of the trim and Vtune end helpers of the benches

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl bench.tcl]
source [file join $here cases ends_outside.tcl]
set env(SIGNOFF_VDD) 1.2

test vtune-for-point {5.8 GHz falls on the point at 0.6 V} -body {
    format %.4f [bench::vtune_for $gentle_map 5.8e9]
} -result 0.6000

test vtune-for-between {5.75 GHz lies halfway between 0.35 and 0.6 V} -body {
    format %.4f [bench::vtune_for $gentle_map 5.75e9]
} -result 0.4750

test vtune-for-outside {a target beyond the map fails} -body {
    bench::vtune_for $gentle_map 6.5e9
} -returnCodes error -match glob -result {*never crosses*}

test f0-at {f0 halfway between two points} -body {
    format %.4g [bench::f0_at $gentle_map 0.725]
} -result 5.85e+09

test f0-at-outside {a Vtune outside the map fails} -body {
    bench::f0_at $gentle_map 1.19
} -returnCodes error -match glob -result {*outside the f0 map*}

# f0 = 5.5 GHz + 0.5 GHz v^2 on a 0.5 V grid: the parabola is exact, a straight line is not
set curved_map {{0.0 5.5e9} {0.5 5.625e9} {1.0 6.0e9}}

test f0-at-curved {the map keeps its curvature: 5.53125 GHz at 0.25 V, not the line's 5.5625} -body {
    format %.6g [bench::f0_at $curved_map 0.25]
} -result 5.53125e+09

test vtune-for-curved {the inverse on the same map: 5.8 GHz at sqrt(0.6) = 0.7746 V within 5 mV} -body {
    expr {abs([bench::vtune_for $curved_map 5.8e9] - sqrt(0.6)) < 0.005}
} -result 1

test f0-at-two-points {a map of two points interpolates on the line} -body {
    format %.4g [bench::f0_at {{0.0 5.5e9} {1.0 6.0e9}} 0.5]
} -result 5.75e+09

test monotonic-falling {a map that falls somewhere fails} -body {
    bench::check_monotonic {{0.1 5.7e9} {0.2 5.8e9} {0.3 5.79e9}}
} -returnCodes error -match glob -result {*does not rise*}

test ends-inside {both ends of the gentle map lie at -+0.75 dfL inside the pin range, on its parabolas} -body {
    set ends [bench::ends $gentle_map 100e6]
    list [format %.4f [dict get $ends low]] [format %.4f [dict get $ends high]]
} -output {*} -match glob -result {0.4003 0.7997}

test ends-outside {an end below 0.05 V counts as unlocked and the other end stays} -body {
    set ends [bench::ends $steep_map 190e6]
    list [dict get $ends low] [format %.4f [dict get $ends high]]
} -output {*counts as unlocked*} -match glob -result {{} 0.5850}

test ends-reach-low {a low reach of 50 MHz pulls the low end in from 75 MHz and leaves the high end} -body {
    set ends [bench::ends $gentle_map 100e6 {low 50e6 high 0}]
    list [format %.4f [dict get $ends low]] [format %.4f [dict get $ends high]]
} -output {*low end moves in*} -match glob -result {0.4750 0.7997}

test ends-reach-high {a high reach of 50 MHz pulls the high end in, the other order} -body {
    set ends [bench::ends $gentle_map 100e6 {low 0 high 50e6}]
    list [format %.4f [dict get $ends low]] [format %.4f [dict get $ends high]]
} -output {*high end moves in*} -match glob -result {0.4003 0.7250}

test ends-reach-wider {a reach beyond 0.75 dfL changes nothing} -body {
    set ends [bench::ends $gentle_map 100e6 {low 90e6 high 90e6}]
    list [format %.4f [dict get $ends low]] [format %.4f [dict get $ends high]]
} -output {*} -match glob -result {0.4003 0.7997}

test ends-off-map {an end beyond the map counts as unlocked} -body {
    set ends [bench::ends $gentle_map 500e6]
    list [dict get $ends low] [dict get $ends high]
} -output {*outside the f0 map*} -match glob -result {{} {}}

test repeats-dropped {a repeated time keeps its later sample, and other points stay} -body {
    bench::drop_repeated_times {time {0 1 1 2} v {5 6 7 8}}
} -result {time {0 1 2} v {5 7 8}}

test repeats-none {a record without repeats is unchanged} -body {
    bench::drop_repeated_times {time {0 1 2} v {5 6 7}}
} -result {time {0 1 2} v {5 6 7}}

test repeats-no-time {a table without a time column fails} -body {
    bench::drop_repeated_times {v {5 6 7}}
} -returnCodes error -match glob -result {*time*}

cleanupTests
