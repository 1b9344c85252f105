# Tests of the settling measurements

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]

set pi [expr {acos(-1.0)}]
set f_ref 5.8e9

proc uniform_times {stop step} {
    set times {}
    for {set index 0} {$index * $step <= $stop} {incr index} { lappend times [expr {$index * $step}] }
    return $times
}

proc sine {times amplitude freq phase_deg} {
    global pi
    lmap time $times { expr {$amplitude * cos(2.0 * $pi * $freq * $time + $phase_deg * $pi / 180.0)} }
}

# a track of {time phase} with one phase before each switch time
proc steps_track {stop levels} {
    set track {}
    for {set time 1e-9} {$time <= $stop} {set time [expr {$time + 0.5e-9}]} {
        set phase 0.0
        foreach {until level} $levels {
            if {$time < $until} { set phase $level ; break }
        }
        lappend track [list $time $phase]
    }
    return $track
}

set times [uniform_times 4e-9 3e-12]
set reference [sine $times 0.2 $f_ref 0]

# phase_track

test track-ahead {an output 30 degrees ahead reads +30 in every period} -body {
    set track [measure::phase_track $times [sine $times 1.0 $f_ref 30] $reference $f_ref 0 3e-9]
    set worst 0.0
    foreach point $track { set worst [expr {max($worst, abs([lindex $point 1] - 30))}] }
    expr {[llength $track] == 17 && $worst < 0.5}
} -result 1

test track-faster {an output 100 MHz above the reference gains phase, 6.2 deg a period} -body {
    set track [measure::phase_track $times [sine $times 1.0 [expr {$f_ref + 100e6}] 0] $reference $f_ref 0 3e-9]
    set slope [expr {([lindex $track end 1] - [lindex $track 0 1]) / ([llength $track] - 1)}]
    expr {abs($slope - 360.0 * 100e6 / $f_ref) < 0.3}
} -result 1

test track-short {a window under two periods fails} -body {
    measure::phase_track $times [sine $times 1.0 $f_ref 0] $reference $f_ref 0 0.2e-9
} -returnCodes error -match glob -result {*fewer than 2 periods*}

test track-garbled {a garbled sample fails} -body {
    measure::phase_track $times [lreplace [sine $times 1.0 $f_ref 0] 5 5 x] $reference $f_ref 0 3e-9
} -returnCodes error -match glob -result {*}

# settle_time

test settle-step {a 50 degree error until 12 ns settles 10 ns after a start at 2 ns} -body {
    set time [measure::settle_time [steps_track 40e-9 {12e-9 50.0}] 2e-9 5]
    expr {abs($time - 10e-9) < 0.6e-9}
} -result 1

test settle-late-small {a late 6 degree excursion counts after an early large one} -body {
    set time [measure::settle_time [steps_track 40e-9 {5e-9 50.0 15e-9 0.0 16e-9 -6.0}] 2e-9 5]
    expr {abs($time - 14e-9) < 0.6e-9}
} -result 1

test settle-early-small {an early 6 degree excursion before a late large one: the large one counts} -body {
    set time [measure::settle_time [steps_track 40e-9 {5e-9 -6.0 15e-9 0.0 16e-9 50.0}] 2e-9 5]
    expr {abs($time - 14e-9) < 0.6e-9}
} -result 1

test settle-within {an error of 4 degrees is inside a 5 degree limit} -body {
    measure::settle_time [steps_track 40e-9 {12e-9 4.0}] 2e-9 5
} -result 0.0

test settle-final {the final value is the last 5 ns, not the first point} -body {
    set time [measure::settle_time [steps_track 40e-9 {20e-9 100.0 40.1e-9 90.0}] 0 5]
    expr {abs($time - 20e-9) < 0.6e-9}
} -result 1

test settle-never {a phase that still moves in the last 5 ns fails} -body {
    measure::settle_time [steps_track 40e-9 {38e-9 30.0}] 0 5
} -returnCodes error -match glob -result {*not locked by the end*}

test settle-32 {a record that settles at 32 ns reads 32 ns} -body {
    set time [measure::settle_time [steps_track 45e-9 {32e-9 40.0}] 0 5]
    expr {abs($time - 32e-9) < 0.6e-9}
} -result 1

# 10 + 60 exp(-t / 5 ns) is within 5 degrees of 10 from 5 ln 12 = 12.42 ns on
proc decay_track {stop} {
    set track {}
    for {set time 0.1e-9} {$time <= $stop} {set time [expr {$time + 0.1e-9}]} {
        lappend track [list $time [expr {10.0 + 60.0 * exp(-$time / 5e-9)}]]
    }
    return $track
}

test settle-decay {an exponential settling of 5 ns from 60 degrees reads 12.4 ns} -body {
    set time [measure::settle_time [decay_track 60e-9] 0 5]
    expr {abs($time - 12.42e-9) < 0.15e-9}
} -result 1

test settle-decay-start {the time counts from the start given, here 2 ns} -body {
    set time [measure::settle_time [decay_track 60e-9] 2e-9 5]
    expr {abs($time - 10.42e-9) < 0.15e-9}
} -result 1

test settle-slow-drift {a phase inside the 5 degree band but drifting 0.3 deg/ns at the end is not locked} -body {
    set track {}
    for {set time 0.5e-9} {$time <= 40e-9} {set time [expr {$time + 0.5e-9}]} {
        lappend track [list $time [expr {0.3e9 * $time}]]
    }
    measure::settle_time $track 0 5
} -returnCodes error -match glob -result {*not locked by the end*}

test settle-empty {an empty track fails} -body {
    measure::settle_time {} 0 5
} -returnCodes error -match glob -result {*at least 2*}

test settle-garbled {a garbled phase fails} -body {
    measure::settle_time {{1e-9 0} {2e-9 abc}} 0 5
} -returnCodes error -match glob -result {*}

# mean

test mean-offset {a sine on 0.3 V over whole periods averages 0.3} -body {
    set values [lmap v [sine $times 1.0 $f_ref 10] { expr {$v + 0.3} }]
    lassign [measure::window $times $values 0 [expr {20 / $f_ref}]] window_times window_values
    expr {abs([measure::mean $window_times $window_values] - 0.3) < 1e-3}
} -result 1

test mean-ramp {a ramp from 0 to 2 averages 1, not 2 or 0.5} -body {
    measure::mean {0 1 2 4} {0 0.5 1 2}
} -result 1.0

test mean-garbled {a missing value fails} -body {
    measure::mean {0 1 2} {0 1}
} -returnCodes error -match glob -result {*differ in length*}

# quadrant_error

proc quadrants {c11 c01 c00 c10} {
    set codes {}
    foreach code {11 01 00 10} centre [list $c11 $c01 $c00 $c10] {
        dict set codes $code [list [expr {$centre - 60}] [expr {$centre + 60}]]
    }
    return $codes
}

test quadrant-exact {the Control table's steps give no error} -body {
    format %.3f [dict get [measure::quadrant_error [quadrants 45 135 -135 -45]] error_deg]
} -result 0.000

test quadrant-one-off {code 01 at +100 from code 11 misses by 10, code 10 at -95 by 5: the larger wins} -body {
    set result [measure::quadrant_error [quadrants 0 100 180 -95]]
    list [format %.3f [dict get $result error_deg]] [dict get $result code]
} -result {10.000 01}

test quadrant-other-order {the same misses on the other codes: code 10 by 10 wins over 01 by 5} -body {
    set result [measure::quadrant_error [quadrants 0 95 180 -100]]
    list [format %.3f [dict get $result error_deg]] [dict get $result code]
} -result {10.000 10}

test quadrant-q-dead {code_q doing nothing puts code 10 on code 11: a 90 degree miss} -body {
    format %.1f [dict get [measure::quadrant_error [quadrants 45 135 135 45]] error_deg]
} -result 90.0

test quadrant-missing {a missing code fails} -body {
    measure::quadrant_error {11 {0 10} 01 {90 100} 00 {180 190}}
} -returnCodes error -match glob -result {*four codes*}

cleanupTests
