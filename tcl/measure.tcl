# Measurements on ngspice transient records for the phase shifter benches

namespace eval ::measure {
    variable pi [expr {acos(-1.0)}]
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Input checks

proc ::measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc ::measure::check_number {what value} {
    if {![is_number $value]} {
        error "$what is not a number: '$value'"
    }
}

proc ::measure::check_positive {what value} {
    check_number $what $value
    if {$value <= 0} {
        error "$what must be positive: $value"
    }
}

proc ::measure::check_numbers {what values {least 1}} {
    if {[catch {llength $values} count]} {
        error "$what is not a list"
    }
    if {$count < $least} {
        error "$what needs at least $least values, has $count"
    }
    foreach value $values {
        check_number "an entry of $what" $value
    }
}

proc ::measure::check_record {times values} {
    check_numbers times $times 2
    check_numbers values $values 2
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length ([llength $times] and [llength $values])"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "times do not increase at $time"
        }
        set previous $time
    }
}

# Angles

# Wraps an angle in degrees to (-180, 180].
proc ::measure::wrap_deg {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# Record file

# Reads a wrdata file (wr_singlescale, wr_vecnames) into a dict of vector name -> list.
proc ::measure::read_table {path} {
    if {![file isfile $path]} {
        error "no such table file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set table {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        if {[llength $names] == 0} {
            foreach field $fields {
                if {[is_number $field]} {
                    error "$path: line $line_number has no header of vector names"
                }
            }
            if {[llength $fields] < 2} {
                error "$path: header needs a time column and at least one vector"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$path: header repeats a vector name"
            }
            set names $fields
            foreach name $names {
                dict set table $name {}
            }
            continue
        }

        if {[llength $fields] != [llength $names]} {
            error "$path: line $line_number has [llength $fields] columns, header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![is_number $field]} {
                error "$path: line $line_number holds a non-numeric entry '$field'"
            }
            dict lappend table $name $field
        }
    }

    if {[llength $names] == 0} {
        error "$path: file is empty"
    }
    if {[llength [dict get $table [lindex $names 0]]] == 0} {
        error "$path: header but no data rows"
    }
    return $table
}

# Time windows

# Samples with t0 <= t <= t1, returned as a list {times values}.
proc ::measure::window {times values t0 t1} {
    check_record $times $values
    check_number t0 $t0
    check_number t1 $t1
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $t0 && $time <= $t1} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {[llength $window_times] < 2} {
        error "window \[$t0, $t1\] holds [llength $window_times] samples, needs 2"
    }
    return [list $window_times $window_values]
}

# Index i of the segment [t(i), t(i+1)] that holds time (times sorted, time inside the record).
proc ::measure::segment_index {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc ::measure::interpolate {times values index time} {
    set ta [lindex $times $index]
    set tb [lindex $times $index+1]
    set va [lindex $values $index]
    set vb [lindex $values $index+1]
    return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
}

# Fundamental

# Integrates v(t) exp(-j w t) by the trapezoid rule over the record's own time
# points, with both window ends interpolated linearly. Times are absolute, so
# phases taken over different windows can be compared.
proc ::measure::fundamental {times values freq t0 periods} {
    variable pi
    set period [expr {1.0 / $freq}]
    set t1 [expr {$t0 + $periods * $period}]

    # Round-off in t0 + periods/freq must not reject a window that ends on the last sample.
    set slack [expr {1e-6 * $period}]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t0 < $first - $slack || $t1 > $last + $slack} {
        error "window $t0 to $t1 runs outside the record ($first to $last)"
    }
    set t0 [expr {max($t0, $first)}]
    set t1 [expr {min($t1, $last)}]

    set start [segment_index $times $t0]
    set stop [segment_index $times $t1]
    set points_t [list $t0]
    set points_v [list [interpolate $times $values $start $t0]]
    for {set index [expr {$start + 1}]} {$index <= $stop} {incr index} {
        set time [lindex $times $index]
        if {$time > $t0 && $time < $t1} {
            lappend points_t $time
            lappend points_v [lindex $values $index]
        }
    }
    lappend points_t $t1
    lappend points_v [interpolate $times $values $stop $t1]

    set omega [expr {2.0 * $pi * $freq}]
    set real 0.0
    set imaginary 0.0
    set previous_t {}
    foreach time $points_t value $points_v {
        set c [expr {$value * cos($omega * $time)}]
        set s [expr {$value * sin($omega * $time)}]
        if {$previous_t ne {}} {
            set half_step [expr {0.5 * ($time - $previous_t)}]
            set real [expr {$real + $half_step * ($c + $previous_c)}]
            set imaginary [expr {$imaginary + $half_step * ($s + $previous_s)}]
        }
        set previous_t $time
        set previous_c $c
        set previous_s $s
    }
    set scale [expr {2.0 / ($t1 - $t0)}]
    set real [expr {$scale * $real}]
    set imaginary [expr {-$scale * $imaginary}]
    return [dict create amplitude [expr {hypot($real, $imaginary)}] \
        phase_deg [expr {atan2($imaginary, $real) * 180.0 / $pi}]]
}

proc ::measure::check_window_arguments {freq t0 periods} {
    check_positive freq $freq
    check_number t0 $t0
    if {![string is integer -strict $periods] || $periods < 1} {
        error "periods must be a whole number of at least 1: '$periods'"
    }
}

# Peak amplitude and phase of A cos(2 pi freq t + phase) over whole periods from t0: dict amplitude phase_deg.
proc ::measure::phasor {times values freq t0 periods} {
    check_record $times $values
    check_window_arguments $freq $t0 $periods
    return [fundamental $times $values $freq $t0 $periods]
}

proc ::measure::relative_phase {out_times out_values ref_times ref_values freq t0 periods} {
    set out [fundamental $out_times $out_values $freq $t0 $periods]
    set ref [fundamental $ref_times $ref_values $freq $t0 $periods]
    if {[dict get $ref amplitude] < 1e-9} {
        error "reference has no component at $freq Hz"
    }
    if {[dict get $out amplitude] < 1e-9} {
        error "output has no component at $freq Hz"
    }
    return [wrap_deg [expr {[dict get $out phase_deg] - [dict get $ref phase_deg]}]]
}

# Output phase minus reference phase in degrees, (-180, 180]; positive when the output is ahead.
proc ::measure::phase_against {out_times out_values ref_times ref_values freq t0 periods} {
    check_record $out_times $out_values
    check_record $ref_times $ref_values
    check_window_arguments $freq $t0 $periods
    return [relative_phase $out_times $out_values $ref_times $ref_values $freq $t0 $periods]
}

# Power and frequency

# Power in dBm of a sine of the given peak voltage into resistance (P = V^2 / 2R).
proc ::measure::power_dbm {amplitude_peak_volts resistance} {
    check_positive amplitude $amplitude_peak_volts
    check_positive resistance $resistance
    set watts [expr {$amplitude_peak_volts ** 2 / (2.0 * $resistance)}]
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# Mean frequency in Hz from the rising zero crossings between t0 and t1.
proc ::measure::frequency {times values t0 t1} {
    lassign [window $times $values $t0 $t1] window_times window_values

    # Time-weighted mean, because transient steps are uneven
    set area 0.0
    foreach ta [lrange $window_times 0 end-1] tb [lrange $window_times 1 end] \
            va [lrange $window_values 0 end-1] vb [lrange $window_values 1 end] {
        set area [expr {$area + 0.5 * ($tb - $ta) * ($va + $vb)}]
    }
    set mean [expr {$area / ([lindex $window_times end] - [lindex $window_times 0])}]

    set crossings {}
    foreach ta [lrange $window_times 0 end-1] tb [lrange $window_times 1 end] \
            va [lrange $window_values 0 end-1] vb [lrange $window_values 1 end] {
        set va [expr {$va - $mean}]
        set vb [expr {$vb - $mean}]
        if {$va < 0.0 && $vb >= 0.0} {
            lappend crossings [expr {$ta - $va * ($tb - $ta) / ($vb - $va)}]
        }
    }
    if {[llength $crossings] < 3} {
        error "[llength $crossings] rising crossings between $t0 and $t1, needs 3"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# Lock judgement

# Phase drift over the whole periods in the last span of the record: dict locked drift_deg amplitude.
proc ::measure::locked {times out_values ref_values freq {span 5e-9} {limit_deg 1.0}} {
    check_record $times $out_values
    check_record $times $ref_values
    check_positive freq $freq
    check_positive span $span
    check_positive limit $limit_deg

    set periods [expr {int(floor($span * $freq + 1e-9))}]
    if {$periods < 2} {
        error "span $span holds fewer than 2 periods of $freq Hz"
    }
    set t_end [lindex $times end]
    set t_start [expr {$t_end - $periods / double($freq)}]
    if {$t_start < [lindex $times 0]} {
        error "record is shorter than the span of $span s"
    }

    # One phase per period, unwrapped
    set phases {}
    set amplitude {}
    for {set index 0} {$index < $periods} {incr index} {
        set t0 [expr {$t_start + $index / double($freq)}]
        set out [fundamental $times $out_values $freq $t0 1]
        set ref [fundamental $times $ref_values $freq $t0 1]
        if {[dict get $ref amplitude] < 1e-9} {
            error "reference has no component at $freq Hz near $t0 s"
        }
        set phase [expr {[dict get $out phase_deg] - [dict get $ref phase_deg]}]
        if {[llength $phases] > 0} {
            set phase [expr {[lindex $phases end] + [wrap_deg [expr {$phase - [lindex $phases end]}]]}]
        }
        lappend phases $phase
        if {$amplitude eq {} || [dict get $out amplitude] < $amplitude} {
            set amplitude [dict get $out amplitude]
        }
    }
    set drift [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]

    # An output under 1 mV has no phase worth judging, so it is never called locked.
    set is_locked [expr {$drift < $limit_deg && $amplitude >= 1e-3}]
    return [dict create locked $is_locked drift_deg $drift amplitude $amplitude]
}

# Injection-locking law

# Locked phase in degrees from x = sqrt(1 - k^2) sin(theta) / (1 + k cos(theta)), branch through 0.
proc ::measure::adler_theta {x k} {
    check_number x $x
    check_number k $k
    if {$k < 0.0 || $k >= 1.0} {
        error "injection ratio k must be in \[0, 1): $k"
    }
    if {abs($x) >= 1.0} {
        error "detuning x = $x is outside the locking range"
    }
    return [theta $x $k]
}

# Solves R sin(theta - phi) = x with R = hypot(s, x k), phi = atan2(x k, s).
proc ::measure::theta {x k} {
    variable pi
    set s [expr {sqrt(1.0 - $k * $k)}]
    return [expr {(atan2($x * $k, $s) + asin($x / hypot($s, $x * $k))) * 180.0 / $pi}]
}

# Sum of squared phase errors with phi0 solved in closed form: list cost phi0_deg.
proc ::measure::lock_cost {detunings phases dfl k} {
    set residuals {}
    set sum_cos 0.0
    set sum_sin 0.0
    variable pi
    foreach detuning $detunings phase $phases {
        set x [expr {$detuning / $dfl}]
        if {abs($x) >= 1.0} {
            return [list Inf 0.0]
        }
        set residual [wrap_deg [expr {$phase - [theta $x $k]}]]
        lappend residuals $residual
        set sum_cos [expr {$sum_cos + cos($residual * $pi / 180.0)}]
        set sum_sin [expr {$sum_sin + sin($residual * $pi / 180.0)}]
    }
    set centre [expr {atan2($sum_sin, $sum_cos) * 180.0 / $pi}]
    set deviations {}
    set sum 0.0
    foreach residual $residuals {
        set deviation [wrap_deg [expr {$residual - $centre}]]
        lappend deviations $deviation
        set sum [expr {$sum + $deviation}]
    }
    set shift [expr {$sum / [llength $deviations]}]
    set cost 0.0
    foreach deviation $deviations {
        set cost [expr {$cost + ($deviation - $shift) ** 2}]
    }
    return [list $cost [wrap_deg [expr {$centre + $shift}]]]
}

# Golden-section search of a unimodal cost command over [low, high]: list argument cost.
proc ::measure::golden_search {command low high {steps 40}} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set cost_a [{*}$command $a]
    set cost_b [{*}$command $b]
    for {set step 0} {$step < $steps} {incr step} {
        if {$cost_a < $cost_b} {
            set high $b
            set b $a
            set cost_b $cost_a
            set a [expr {$high - $ratio * ($high - $low)}]
            set cost_a [{*}$command $a]
        } else {
            set low $a
            set a $b
            set cost_a $cost_b
            set b [expr {$low + $ratio * ($high - $low)}]
            set cost_b [{*}$command $b]
        }
    }
    if {$cost_a < $cost_b} {
        return [list $a $cost_a]
    }
    return [list $b $cost_b]
}

# Best cost over dfL for one k, with dfL = largest detuning / reach: list reach cost.
proc ::measure::best_reach {detunings phases k} {
    set largest [tcl::mathfunc::max {*}[lmap detuning $detunings {expr {abs($detuning)}}]]
    set command [list apply {{detunings phases k largest reach} {
        lindex [::measure::lock_cost $detunings $phases [expr {$largest / $reach}] $k] 0
    }} $detunings $phases $k $largest]

    set best_reach 0.025
    set best_cost Inf
    for {set step 1} {$step <= 40} {incr step} {
        set reach [expr {min(0.025 * $step, 0.999)}]
        set cost [{*}$command $reach]
        if {$cost < $best_cost} {
            set best_cost $cost
            set best_reach $reach
        }
    }
    set low [expr {max(0.001, $best_reach - 0.025)}]
    set high [expr {min(0.9999, $best_reach + 0.025)}]
    return [golden_search $command $low $high 30]
}

# Fits phase = phi0 + adler_theta(detuning / dfL, k): dict dfl_hz k phi0_deg rms_deg.
proc ::measure::fit_lock {detunings_hz phases_deg} {
    check_numbers detunings $detunings_hz 4
    check_numbers phases $phases_deg 4
    if {[llength $detunings_hz] != [llength $phases_deg]} {
        error "detunings and phases differ in length"
    }
    set largest [tcl::mathfunc::max {*}[lmap detuning $detunings_hz {expr {abs($detuning)}}]]
    if {$largest == 0} {
        error "every detuning is zero"
    }

    # Coarse k grid, then refine around the best
    set best_k {}
    set best_cost Inf
    for {set step 0} {$step <= 75} {incr step} {
        set k [expr {0.05 + 0.01 * $step}]
        set cost [lindex [best_reach $detunings_hz $phases_deg $k] 1]
        if {$cost < $best_cost} {
            set best_cost $cost
            set best_k $k
        }
    }
    set command [list apply {{detunings phases k} {
        lindex [::measure::best_reach $detunings $phases $k] 1
    }} $detunings_hz $phases_deg]
    set k [lindex [golden_search $command [expr {max(0.05, $best_k - 0.01)}] \
        [expr {min(0.8, $best_k + 0.01)}] 20] 0]
    lassign [best_reach $detunings_hz $phases_deg $k] reach cost
    set dfl [expr {$largest / $reach}]
    set phi0 [lindex [lock_cost $detunings_hz $phases_deg $dfl $k] 1]

    # Near the centre theta is about detuning (1 + k) / (dfL sqrt(1 - k^2)), so
    # small detunings fix only dfL sqrt((1 - k) / (1 + k)). We refuse the fit
    # unless the phases reach well into the curved part on both sides.
    set reached_high 0
    set reached_low 0
    foreach detuning $detunings_hz phase $phases_deg {
        set theta [wrap_deg [expr {$phase - $phi0}]]
        if {$detuning > 0 && $theta > 45.0} {
            set reached_high 1
        }
        if {$detuning < 0 && $theta < -45.0} {
            set reached_low 1
        }
    }
    if {!$reached_high || !$reached_low} {
        error "k is not determined: the phases need a point beyond 45 degrees of the centre on each side"
    }

    set rms [expr {sqrt($cost / [llength $detunings_hz])}]
    return [dict create dfl_hz $dfl k $k phi0_deg $phi0 rms_deg $rms]
}

# Edge search

proc ::measure::ask_judge {judge frequency} {
    set answer [{*}$judge $frequency]
    if {$answer ni {0 1}} {
        error "judge returned '$answer' at $frequency Hz, expected 0 or 1"
    }
    return $answer
}

# Bisects a lock edge inside the bracket from inner_hz (taken as locked) to outer_hz (taken as
# unlocked) until it is resolution_hz wide: dict edge_hz calls locked_hz unlocked_hz. An end of
# the bracket that no probe has judged is judged at the end, and one on the wrong side of the
# edge is an error, as is running out of calls. The judge takes a frequency and returns 1 when
# locked. Side is low or high.
proc ::measure::bisect_edge {side inner_hz outer_hz judge resolution_hz {max_calls 8}} {
    check_number inner $inner_hz
    check_number outer $outer_hz
    check_positive resolution $resolution_hz
    if {$side ni {low high}} {
        error "side must be low or high: '$side'"
    }
    if {($side eq "high" && $outer_hz <= $inner_hz) || ($side eq "low" && $outer_hz >= $inner_hz)} {
        error "the $side bracket must run outward from $inner_hz Hz, not to $outer_hz Hz"
    }
    if {![string is integer -strict $max_calls] || $max_calls < 1} {
        error "max_calls must be a whole number of at least 1: '$max_calls'"
    }
    if {[llength $judge] == 0} {
        error "no judge command"
    }

    set locked_hz $inner_hz
    set unlocked_hz $outer_hz
    set seen {0 0}
    set calls 0
    while {abs($unlocked_hz - $locked_hz) > $resolution_hz * (1 + 1e-9)} {
        if {$calls >= $max_calls} {
            error "$side edge still bracketed by [expr {abs($unlocked_hz - $locked_hz)}] Hz after $max_calls judge calls"
        }
        set middle [expr {0.5 * ($locked_hz + $unlocked_hz)}]
        incr calls
        set state [ask_judge $judge $middle]
        lset seen $state 1
        if {$state} {
            set locked_hz $middle
        } else {
            set unlocked_hz $middle
        }
    }

    # the bracket's own ends, where no probe has shown them
    foreach {state frequency words} [list 1 $inner_hz "inner end is not locked" 0 $outer_hz "outer end is locked"] {
        if {[lindex $seen $state]} { continue }
        if {$calls >= $max_calls} {
            error "$side edge: no judge call left to confirm the bracket's [lindex $words 0] end"
        }
        incr calls
        if {[ask_judge $judge $frequency] != $state} {
            error "$side edge: the bracket does not hold the edge, its $words"
        }
    }
    return [dict create edge_hz [expr {0.5 * ($locked_hz + $unlocked_hz)}] calls $calls \
        locked_hz $locked_hz unlocked_hz $unlocked_hz]
}

# Figures over states

# Phase moved from the low to the high Vtune end, wrapped to (-180, 180].
proc ::measure::span_deg {phase_low phase_high} {
    check_number "low phase" $phase_low
    check_number "high phase" $phase_high
    return [wrap_deg [expr {$phase_high - $phase_low}]]
}

# Largest miss of a code's step from code 11 against the Control table (01 +90, 00 180, 10 -90),
# from dict code -> {low_deg high_deg}: dict error_deg code offsets centres spans.
proc ::measure::quadrant_error {codes} {
    if {[catch {dict size $codes} size] || $size != 4} {
        error "codes must be a dict of the four codes 11 01 00 10"
    }
    foreach code {11 01 00 10} {
        if {![dict exists $codes $code]} {
            error "code $code is missing"
        }
        set ends [dict get $codes $code]
        if {[llength $ends] != 2} {
            error "code $code needs two phases {low high}: '$ends'"
        }
        lassign $ends low high
        set span [span_deg $low $high]
        dict set spans $code [expr {abs($span)}]
        dict set centres $code [wrap_deg [expr {$low + $span / 2.0}]]
    }

    # Quadrant order against code 11
    set reference [dict get $centres 11]
    set worst 0.0
    set worst_code 01
    foreach {code step} {01 90 00 180 10 -90} {
        set offset [wrap_deg [expr {[dict get $centres $code] - $reference}]]
        set miss [expr {abs([wrap_deg [expr {$offset - $step}]])}]
        dict set offsets $code $offset
        if {$miss > $worst} {
            set worst $miss
            set worst_code $code
        }
    }
    return [dict create error_deg $worst code $worst_code offsets $offsets centres $centres spans $spans]
}

# Least overlap of adjacent quadrants from dict code -> {low_deg high_deg}: dict overlap_deg pair.
# A code more than 20 degrees off the Control table's step from code 11 is an error.
proc ::measure::overlap {codes} {
    set quadrants [quadrant_error $codes]
    set centres [dict get $quadrants centres]
    set spans [dict get $quadrants spans]
    if {[dict get $quadrants error_deg] > 20.0} {
        set code [dict get $quadrants code]
        set step [dict get {01 90 00 180 10 -90} $code]
        error "code $code sits at [format %.1f [dict get $quadrants offsets $code]] degrees from code 11, expected $step"
    }

    set least {}
    foreach {code_a code_b} {11 01 01 00 00 10 10 11} {
        set distance [expr {abs([wrap_deg [expr {[dict get $centres $code_b] - [dict get $centres $code_a]}]])}]
        set value [expr {([dict get $spans $code_a] + [dict get $spans $code_b]) / 2.0 - $distance}]
        if {$least eq {} || $value < $least} {
            set least $value
            set pair $code_a-$code_b
        }
    }
    return [dict create overlap_deg $least pair $pair]
}

# Worst cases

proc ::measure::worst {values order} {
    if {[catch {dict size $values} size]} {
        error "not a dict of values: '$values'"
    }
    if {$size == 0} {
        error "no values to choose from"
    }
    set best_key {}
    dict for {key value} $values {
        check_number "value of $key" $value
        if {$best_key eq {} || $order * $value < $order * $best_value} {
            set best_key $key
            set best_value $value
        }
    }
    return [dict create key $best_key value $best_value]
}

# Least value of a dict and its key: dict key value.
proc ::measure::worst_min {values} {
    return [worst $values 1]
}

# Greatest value of a dict and its key: dict key value.
proc ::measure::worst_max {values} {
    return [worst $values -1]
}

# Greatest minus least of a list (at least two values).
proc ::measure::spread_db {values} {
    check_numbers values $values 2
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Settling

# Phase against the reference in each whole period from t0 to t1, unwrapped: list of {t_end phase_deg}.
proc ::measure::phase_track {times out_values ref_values freq t0 t1} {
    check_record $times $out_values
    check_record $times $ref_values
    check_positive freq $freq
    check_number t0 $t0
    check_number t1 $t1
    set periods [expr {int(floor(($t1 - $t0) * $freq + 1e-9))}]
    if {$periods < 2} {
        error "window $t0 to $t1 holds fewer than 2 periods of $freq Hz"
    }
    set track {}
    set previous {}
    for {set index 0} {$index < $periods} {incr index} {
        set start [expr {$t0 + $index / double($freq)}]
        set phase [relative_phase $times $out_values $times $ref_values $freq $start 1]
        if {$previous ne {}} {
            set phase [expr {$previous + [wrap_deg [expr {$phase - $previous}]]}]
        }
        lappend track [list [expr {$start + 1.0 / $freq}] $phase]
        set previous $phase
    }
    return $track
}

# Time from start until the tracked phase stays within limit_deg of its final value. The final
# value is taken only from a locked state: the phase must drift less than lock_deg over the last
# span seconds (the lock judgement of the benches), else the record gives no time.
proc ::measure::settle_time {track start limit_deg {span 5e-9} {lock_deg 1.0}} {
    if {[llength $track] < 2} { error "a settling track needs at least 2 points" }
    check_number start $start
    check_positive limit $limit_deg
    check_positive lock $lock_deg
    set t_end [lindex $track end 0]
    set tail {}
    foreach point $track {
        lassign $point time phase
        check_number time $time
        check_number phase $phase
        if {$time > $t_end - $span} { lappend tail $phase }
    }
    set drift [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    if {$drift >= $lock_deg} {
        error "not locked by the end of its record: the phase drifts [format %.2f $drift] deg over the last [expr {$span * 1e9}] ns"
    }
    set final [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
    set last_out {}
    foreach point $track {
        lassign $point time phase
        if {abs($phase - $final) > $limit_deg} { set last_out $time }
    }
    if {$last_out eq {}} { return 0.0 }
    return [expr {max(0.0, $last_out - $start)}]
}

# Time average of a record by the trapezoid rule.
proc ::measure::mean {times values} {
    check_record $times $values
    set area 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v1 + $v2) * ($t2 - $t1)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# Start-up margin

# Small-signal start-up margin of a cross-coupled pair from an AC sweep of the tank's
# differential admittance at the operating point, pair included, and the transconductance gm of
# one pair device. The parallel resonance is where the susceptance rises through zero. There the
# pair adds -gm/2 to the tank's own conductance, so the loss is the measured conductance plus
# gm/2 and the margin is gm/2 over that loss: dict frequency_hz conductance_s loss_s margin.
proc ::measure::startup_margin {frequencies conductances susceptances gm} {
    check_numbers frequencies $frequencies 2
    check_numbers conductances $conductances 2
    check_numbers susceptances $susceptances 2
    if {[llength $conductances] != [llength $frequencies] || [llength $susceptances] != [llength $frequencies]} {
        error "frequencies, conductances and susceptances differ in length"
    }
    check_positive "transconductance" $gm
    set previous [lindex $frequencies 0]
    foreach frequency [lrange $frequencies 1 end] {
        if {$frequency <= $previous} { error "frequencies do not increase at $frequency" }
        set previous $frequency
    }

    set count [llength $frequencies]
    for {set index 0} {$index + 1 < $count} {incr index} {
        set b0 [lindex $susceptances $index]
        set b1 [lindex $susceptances [expr {$index + 1}]]
        if {$b0 < 0 && $b1 >= 0} { break }
    }
    if {$index + 1 >= $count} {
        error "no parallel resonance in the sweep: the susceptance never rises through zero"
    }

    set share [expr {-$b0 / ($b1 - $b0)}]
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies [expr {$index + 1}]]
    set g0 [lindex $conductances $index]
    set g1 [lindex $conductances [expr {$index + 1}]]
    set frequency [expr {$f0 + $share * ($f1 - $f0)}]
    set conductance [expr {$g0 + $share * ($g1 - $g0)}]
    set loss [expr {$conductance + $gm / 2.0}]
    if {$loss <= 0} {
        error "the tank conductance [format %.3g $conductance] S is below -gm/2, so the sweep and gm do not belong together"
    }
    return [dict create frequency_hz $frequency conductance_s $conductance loss_s $loss margin [expr {$gm / 2.0 / $loss}]]
}
