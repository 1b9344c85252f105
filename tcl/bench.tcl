# Whole-circuit transient runs for the command benches

namespace eval ::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable count 0
    variable analysis_seconds 0.0
    variable simulated_ns 0.0
    variable fref 5.8e9
    # tank capacitance a side, for the kT/C seed
    variable tank_farad 1.26e-12
}

proc ::bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set; run the bench through signoff (signoff sim signoff/phase_shifter.toml BENCH)"
    }
    return $::env($name)
}

proc ::bench::vdd {} { return [expr {double([env SIGNOFF_VDD])}] }

# Deck lines up to the circuit body: the corner, the cells and the top level.
proc ::bench::preamble {tag} {
    variable root
    return [list "* $tag" \
        ".include [env SIGNOFF_HEADER]" \
        ".include [env SIGNOFF_NETLIST]" \
        ".include $root/spice/coil.spice" \
        ".include $root/spice/wire_loads.spice" \
        ".include $root/spice/phase_shifter.spice"]
}

# Start of every control block: one thread, wrdata in one column per vector, and the tolerance
proc ::bench::control_head {} {
    return [list ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option method=gear reltol=1e-4"]
}

# Writes the deck tag.sp in the run folder, runs ngspice on it and returns its log.
proc ::bench::execute {tag lines} {
    set folder [env SIGNOFF_DIR]
    set deck [file join $folder "$tag.sp"]
    set log [file join $folder "$tag.log"]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "bench: ngspice failed on $tag: $message (log $log)"
    }
    set text [read_file $log]
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {(?m)^\s*Error} {(?m)^\s*ERROR} {doAnalyses: }} {
        if {[regexp -- $pattern $text]} {
            error "bench: ngspice reported a failure on $tag ([string trim $pattern]); see $log"
        }
    }
    return $text
}

# One ngspice transient: the deck text goes between the includes and the control block.
# Saves the listed vectors with wrdata and returns them as a dict.
proc ::bench::run {tag body stop_ns vectors {step 5p}} {
    variable count
    variable analysis_seconds
    variable simulated_ns
    incr count
    set data [file join [env SIGNOFF_DIR] "$tag.txt"]
    file delete -force $data

    set lines [concat [preamble $tag] [list $body] [control_head] [list \
        "save [join $vectors]" \
        "tran 1p ${stop_ns}n 0 $step" \
        "rusage all" \
        "wrdata $data [join $vectors]" \
        ".endc" \
        ".end"]]
    set text [execute $tag $lines]
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text - seconds]} {
        error "bench: ngspice gave no analysis time for $tag; see [file join [env SIGNOFF_DIR] $tag.log]"
    }
    set analysis_seconds [expr {$analysis_seconds + $seconds}]
    set simulated_ns [expr {$simulated_ns + $stop_ns}]
    return [drop_repeated_times [::measure::read_table $data]]
}

# Operating point, then the tank's differential admittance from 4 to 8 GHz through a 1 A AC
# probe between its sides. Each query is a device parameter at the operating point:
# dict queries {query value ...} table {frequency conductance susceptance}.
proc ::bench::tank_admittance {tag body queries} {
    variable count
    incr count
    set data [file join [env SIGNOFF_DIR] "$tag.txt"]
    file delete -force $data

    set lines [concat [preamble $tag] [list $body \
        "Iprobe xdut.tank_n xdut.tank_p dc 0 ac 1"] [control_head] [list "op"]]
    foreach query $queries { lappend lines "print $query" }
    lappend lines "ac lin 161 4g 8g" \
        "let admittance = 1 / (v(xdut.tank_p) - v(xdut.tank_n))" \
        "let conductance = real(admittance)" \
        "let susceptance = imag(admittance)" \
        "wrdata $data conductance susceptance" \
        ".endc" \
        ".end"
    set text [execute $tag $lines]

    set printed {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+) = (\S+)\s*$} $line - name value]} { dict set printed $name $value }
    }
    set values {}
    foreach query $queries {
        if {![dict exists $printed $query]} {
            error "bench: ngspice printed no value for $query on $tag"
        }
        ::measure::check_number $query [dict get $printed $query]
        dict set values $query [dict get $printed $query]
    }
    return [dict create queries $values table [::measure::read_table $data]]
}

# Runs, simulated time and ngspice's own analysis time of this bench, as figures.
proc ::bench::report_time {} {
    variable count
    variable analysis_seconds
    variable simulated_ns
    puts "note: $count ngspice runs, [format %.0f $simulated_ns] ns simulated"
    figure analysis_s $analysis_seconds
    if {$simulated_ns > 0} { figure analysis_s_per_ns [expr {$analysis_seconds / $simulated_ns}] }
}

# ngspice writes a time point twice at some breakpoints; the later sample stands.
proc ::bench::drop_repeated_times {table} {
    set times [dict get $table time]
    set keep {}
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        if {$index + 1 < $count && [lindex $times [expr {$index + 1}]] == [lindex $times $index]} { continue }
        lappend keep $index
    }
    set result {}
    dict for {name values} $table {
        dict set result $name [lmap index $keep {lindex $values $index}]
    }
    return $result
}

proc ::bench::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The device under test with its pins, 50 ohm loads and a 50 ohm reference source.
# Every stimulus is a PWL string in seconds and volts.
proc ::bench::dut {args} {
    variable fref
    array set option [list -rf 0.2 -fref $fref -vtune 0.6 -code_i 1 -code_q 1 -enable 1 -kick_ns 0.2 -kick_volts 0]
    array set option $args
    set vdd [vdd]

    set lines [list \
        "Vsupply vdd 0 dc \{vdd\}" \
        "Vreference rf_source 0 sin(0 $option(-rf) $option(-fref) 0 0 0)" \
        "Rreference rf_source rf_in 50" \
        "Vtune_source vtune_source 0 [level $option(-vtune)]" \
        "Rtune vtune_source vtune 100" \
        "Vcode_i code_i_source 0 [logic $option(-code_i) $vdd]" \
        "Rcode_i code_i_source code_i 100" \
        "Vcode_q code_q_source 0 [logic $option(-code_q) $vdd]" \
        "Rcode_q code_q_source code_q 100" \
        "Venable enable_source 0 [logic $option(-enable) $vdd]" \
        "Renable enable_source enable 100" \
        "Xdut vdd 0 rf_in vtune code_i code_q enable out_p out_n phase_shifter" \
        "Rload_p out_p 0 50" \
        "Rload_n out_n 0 50"]
    if {$option(-kick_volts) != 0} {
        lappend lines [kick $option(-kick_ns) $option(-kick_volts)]
    }
    return [join $lines \n]
}

# A level is a number or a list of {time_ns volts} steps.
proc ::bench::level {value} {
    if {[llength $value] == 1} { return "dc $value" }
    return "pwl([steps $value 20e-12])"
}

# A logic pin: 0/1, or a list of {time_ns bit} steps, with 50 ps edges.
proc ::bench::logic {value vdd} {
    if {[llength $value] == 1} { return "dc [expr {$value ? $vdd : 0}]" }
    set points {}
    foreach {time bit} $value { lappend points $time [expr {$bit ? $vdd : 0}] }
    return "pwl([steps $points 50e-12])"
}

proc ::bench::steps {points edge} {
    set out {}
    set last ""
    foreach {time volts} $points {
        set seconds [expr {$time * 1e-9}]
        if {$last ne ""} {
            lappend out [format %.6g [expr {$seconds}]] $last
            lappend out [format %.6g [expr {$seconds + $edge}]] $volts
        } else {
            lappend out 0 $volts
        }
        set last $volts
    }
    return [join $out " "]
}

# Differential charge on the tank. kT/C on 1.26 pF is about 60 uV; larger kicks stand in for a
# running oscillator where the start itself is not under test.
proc ::bench::kick {time_ns volts} {
    variable tank_farad
    set width 100e-12
    set current [expr {$volts * $tank_farad / $width}]
    set start [expr {$time_ns * 1e-9}]
    return "Ikick xdut.tank_n xdut.tank_p pwl(0 0 $start 0 [expr {$start + 1e-12}] $current [expr {$start + $width}] $current [expr {$start + $width + 1e-12}] 0)"
}

# Differential tank voltage of a run that saved both tank sides.
proc ::bench::tank_swing {data} {
    return [lmap p [dict get $data v(xdut.tank_p)] n [dict get $data v(xdut.tank_n)] {expr {$p - $n}}]
}

proc ::bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Free-running f0 over a Vtune staircase in one transient, started from a large kick.
# Returns a list of {vtune f0_hz} pairs in rising vtune.
proc ::bench::map_f0 {tag vtunes {step_ns 5} {settle_ns 2.5}} {
    # the first step holds 6 ns longer, for the amplitude to settle after the kick
    set steps {}
    set ends {}
    set time 0.0
    foreach vtune $vtunes {
        lappend steps $time $vtune
        set time [expr {$time + $step_ns + ($time == 0.0 ? 6 : 0)}]
        lappend ends $time
    }

    set body [dut -rf 0 -vtune $steps -kick_volts 0.3]
    set data [run $tag $body $time {v(xdut.tank_p) v(xdut.tank_n)}]
    set times [dict get $data time]
    set difference [tank_swing $data]

    set map {}
    foreach vtune $vtunes end $ends {
        set to [expr {$end * 1e-9}]
        set from [expr {$to - ($step_ns - $settle_ns) * 1e-9}]
        lappend map [list $vtune [::measure::frequency $times $difference $from $to]]
    }
    return $map
}

# Interpolation on a list of {x y} points, with x taken from column "from" and y from column "to"
# (0 Vtune, 1 f0): a parabola through the bracketing segment and its nearer neighbour, so that a
# map on a coarse grid keeps its curvature. A parabola that leaves the segment's y range falls
# back to the straight line. Returns "" outside the map.
proc ::bench::interpolate {map from to x} {
    set count [llength $map]
    for {set index 0} {$index + 1 < $count} {incr index} {
        set x1 [lindex $map $index $from]
        set x2 [lindex $map [expr {$index + 1}] $from]
        if {($x1 - $x) * ($x2 - $x) <= 0 && $x1 != $x2} { break }
    }
    if {$index + 1 >= $count} { return "" }
    set y1 [lindex $map $index $to]
    set y2 [lindex $map [expr {$index + 1}] $to]
    set line [expr {$y1 + ($x - $x1) * ($y2 - $y1) / ($x2 - $x1)}]

    # nearer neighbour of the segment
    set before [expr {$index - 1}]
    set after [expr {$index + 2}]
    set third ""
    if {$before >= 0 && $after < $count} {
        set third [expr {abs([lindex $map $before $from] - $x) <= abs([lindex $map $after $from] - $x) ? $before : $after}]
    } elseif {$before >= 0} {
        set third $before
    } elseif {$after < $count} {
        set third $after
    }
    if {$third eq ""} { return $line }
    set x3 [lindex $map $third $from]
    set y3 [lindex $map $third $to]
    if {$x3 == $x1 || $x3 == $x2} { return $line }

    set curve [expr {$y1 * ($x - $x2) * ($x - $x3) / (($x1 - $x2) * ($x1 - $x3)) \
        + $y2 * ($x - $x1) * ($x - $x3) / (($x2 - $x1) * ($x2 - $x3)) \
        + $y3 * ($x - $x1) * ($x - $x2) / (($x3 - $x1) * ($x3 - $x2))}]
    if {($curve - $y1) * ($curve - $y2) > 0} { return $line }
    return $curve
}

# Vtune at which the mapped f0 equals target, solved on the same parabolas as f0_at by 40
# bisections of the bracketing segment, so that f0_at gives the target back.
proc ::bench::vtune_for {map target} {
    set found 0
    foreach previous [lrange $map 0 end-1] point [lrange $map 1 end] {
        lassign $previous low f_low
        lassign $point high f_high
        if {($f_low - $target) * ($f_high - $target) <= 0 && $f_low != $f_high} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "bench: f0 never crosses [format %.4g [expr {$target / 1e9}]] GHz between [lindex $map 0 0] V and [lindex $map end 0] V"
    }
    set rising [expr {$f_high > $f_low}]
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {([interpolate $map 0 1 $middle] < $target) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# f0 at a Vtune.
proc ::bench::f0_at {map vtune} {
    set f0 [interpolate $map 0 1 $vtune]
    if {$f0 eq ""} { error "bench: Vtune $vtune V lies outside the f0 map" }
    return $f0
}

proc ::bench::check_monotonic {map} {
    set previous ""
    foreach point $map {
        if {$previous ne "" && [lindex $point 1] <= [lindex $previous 1]} {
            error "bench: f0 does not rise with Vtune between [lindex $previous 0] V and [lindex $point 0] V"
        }
        set previous $point
    }
}

# f0 map over the pin range in seven equal steps, and vcentre on it: dict vcentre map.
# The map's parabolas stay within about 2 MHz of a map on a grid twice as fine.
proc ::bench::trim {} {
    variable fref
    set vdd [vdd]
    set vtunes {}
    for {set i 0} {$i <= 7} {incr i} { lappend vtunes [format %.4f [expr {0.05 + $i * ($vdd - 0.1) / 7}]] }
    set map [map_f0 trim $vtunes]
    check_monotonic $map
    return [dict create vcentre [vtune_for $map $fref] map $map]
}

# Locked phase of the tank against the reference over a Vtune staircase of {vtune hold_ns}
# points: list of {vtune phase_deg locked drift_deg}. The first step holds 8 ns longer, for the start.
proc ::bench::lock_staircase {tag points} {
    variable fref
    set steps {}
    set ends {}
    set time 0.0
    foreach point $points {
        lassign $point vtune hold
        lappend steps $time $vtune
        set time [expr {$time + $hold + ($time == 0.0 ? 8 : 0)}]
        lappend ends $time
    }
    set body [dut -vtune $steps -kick_volts 0.3]
    set data [run $tag $body $time {v(xdut.tank_p) v(xdut.tank_n) v(rf_source)}]
    set times [dict get $data time]
    set difference [tank_swing $data]
    set reference [dict get $data v(rf_source)]

    set result {}
    foreach point $points end $ends {
        lappend result [concat [list [lindex $point 0]] [state $times $difference $reference [expr {$end * 1e-9}]]]
    }
    return $result
}

# Phase, lock and amplitude of one state whose record ends at end (seconds): list phase_deg locked drift_deg amplitude.
proc ::bench::state {times values reference end} {
    variable fref
    set from [expr {$end - 6e-9}]
    lassign [::measure::window $times $values $from $end] window_times window_values
    lassign [::measure::window $times $reference $from $end] - window_reference
    set judgement [::measure::locked $window_times $window_values $window_reference $fref]
    set periods [expr {int(floor(3e-9 * $fref))}]
    set t0 [expr {$end - ($periods + 0.5) / $fref}]
    set phase [::measure::phase_against $times $values $times $reference $fref $t0 $periods]
    set amplitude [dict get [::measure::phasor $times $values $fref $t0 $periods] amplitude]
    return [list $phase [dict get $judgement locked] [dict get $judgement drift_deg] $amplitude]
}

# Second and third harmonic against the fundamental, in dBc, over the last 3 ns before end.
proc ::bench::harmonics {times values end} {
    variable fref
    set periods [expr {int(floor(3e-9 * $fref))}]
    set t0 [expr {$end - ($periods + 0.5) / $fref}]
    set fundamental [dict get [::measure::phasor $times $values $fref $t0 $periods] amplitude]
    if {$fundamental <= 0} { error "bench: no fundamental for the harmonics" }
    set result {}
    foreach order {2 3} {
        set amplitude [dict get [::measure::phasor $times $values [expr {$order * $fref}] $t0 [expr {$order * $periods}]] amplitude]
        lappend result [expr {20.0 * log10(max($amplitude, 1e-12) / $fundamental)}]
    }
    return $result
}

# Vtune ends where f0 = fref -+ 0.75 dfL, each no further out than reach (dict low high, in Hz,
# a side missing or 0 sets no bound), the outermost detuning that locked in the prediction on
# that side: dict low high, each a Vtune or "" where the end falls outside the map or outside
# 0.05 V to vdd - 0.05 V and so counts as unlocked.
proc ::bench::ends {map dfl {reach {}}} {
    variable fref
    set vdd [vdd]
    set ends {}
    foreach {name share} {low -0.75 high 0.75} {
        set offset [expr {$share * $dfl}]
        if {[dict exists $reach $name] && [dict get $reach $name] > 0 && abs($offset) > [dict get $reach $name]} {
            puts "note: the $name end moves in from [format %.1f [expr {abs($offset) / 1e6}]] MHz to [format %.1f [expr {[dict get $reach $name] / 1e6}]] MHz, the outermost locked state of the prediction"
            set offset [expr {$share < 0 ? -[dict get $reach $name] : [dict get $reach $name]}]
        }
        set target [expr {$fref + $offset}]
        dict set ends $name ""
        if {[catch {vtune_for $map $target} vtune]} {
            puts "note: the $name end ([format %.1f [expr {$target / 1e6}]] MHz) lies outside the f0 map, so it counts as unlocked"
            continue
        }
        figure vtune_${name}_v $vtune
        if {$vtune < 0.05 || $vtune > $vdd - 0.05} {
            puts "note: the $name end at [format %.3f $vtune] V lies outside 0.05 V to vdd - 0.05 V, so it counts as unlocked"
            continue
        }
        dict set ends $name $vtune
    }
    return $ends
}

# Fits dfL and k to locked phases on both sides of the centre. Small detunings alone fix only
# dfL sqrt((1 - k) / (1 + k)), so the staircase reaches 150 MHz on each side: for a locking
# range of 90 to 250 MHz a side that leaves at least one locked state beyond 45 degrees, and the
# states beyond the edge are left out. Each side walks outward from 40 MHz, so that every
# state pulls in from a locked neighbour or, for +40 MHz, from near the centre, and the states
# near the edges hold longer, because the pull-in time grows as 1 / cos(theta).
proc ::bench::predict {map} {
    variable fref
    set points {}
    foreach {detuning hold} {-40e6 12 -80e6 12 -115e6 13 -150e6 13 40e6 14 80e6 12 115e6 13 150e6 13} {
        if {![catch {vtune_for $map [expr {$fref + $detuning}]} vtune]} {
            lappend points [list [format %.4f $vtune] $hold]
        }
    }
    set detunings {}
    set phases {}
    # A state still pulling in sits within a few degrees of its final phase, which the fit's
    # 5 deg rms bound absorbs, so the fit takes states that drift under 4 deg in their last 5 ns.
    # The reach on each side counts only states that are locked by the lock judgement.
    set reach {low 0 high 0}
    foreach point [lock_staircase predict $points] {
        lassign $point vtune phase locked drift
        set detuning [expr {[f0_at $map $vtune] - $fref}]
        puts [format "note: prediction at %+.0f MHz: phase %.2f deg, drift %.2f deg, %s" [expr {$detuning / 1e6}] $phase $drift [expr {$locked ? "locked" : "not locked"}]]
        if {$drift >= 4.0} { continue }
        lappend detunings $detuning
        lappend phases $phase
        set side [expr {$detuning < 0 ? "low" : "high"}]
        if {$locked && abs($detuning) > [dict get $reach $side]} { dict set reach $side [expr {abs($detuning)}] }
    }
    if {[llength $phases] < 4} {
        error "bench: only [llength $phases] states of the prediction staircase drift under 4 deg, too few to fit"
    }

    set fit [::measure::fit_lock $detunings $phases]
    if {[dict get $fit rms_deg] > 5} {
        error "bench: the locking law fits the locked phases only to [format %.1f [dict get $fit rms_deg]] deg rms"
    }
    figure dfl_mhz [expr {[dict get $fit dfl_hz] / 1e6}]
    figure k [dict get $fit k]
    figure fit_rms_deg [dict get $fit rms_deg]
    return [dict merge $fit [dict create reach $reach]]
}

# Trim, print vcentre and predict the locking range: dict map vcentre fit.
proc ::bench::trim_and_predict {} {
    set trim [trim]
    set vcentre [dict get $trim vcentre]
    figure vcentre_v $vcentre
    set fit [predict [dict get $trim map]]
    return [dict create map [dict get $trim map] vcentre $vcentre fit $fit]
}
