# Tests of the measurement library

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]

# The ngspice record is made from its deck at test time, so that no waveform is committed.
proc rc_lag_table {} {
    global here cases
    set folder [file join $here .. build tests]
    file mkdir $folder
    file copy -force [file join $cases rc_lag.cir] $folder
    set previous [pwd]
    cd $folder
    try {
        exec ngspice -b rc_lag.cir 2>@1
    } finally {
        cd $previous
    }
    return [file join $folder rc_lag.txt]
}

# Signals and matchers

set pi [expr {acos(-1.0)}]
set f_ref 5.8e9

# Transient-like time points with uneven steps of 2 to 6 ps.
proc uneven_times {stop} {
    set steps {3e-12 5e-12 4e-12 2e-12 6e-12}
    set times {}
    set time 0.0
    set index 0
    while {$time <= $stop} {
        lappend times $time
        set time [expr {$time + [lindex $steps [expr {$index % 5}]]}]
        incr index
    }
    return $times
}

proc sine {times amplitude freq phase_deg {offset 0.0}} {
    global pi
    lmap time $times {
        expr {$offset + $amplitude * cos(2.0 * $pi * $freq * $time + $phase_deg * $pi / 180.0)}
    }
}

# Locked phases from the forward law, so the inverse is not used to make its own answer.
proc law_record {dfl k phi0 thetas} {
    global pi
    set detunings {}
    set phases {}
    foreach theta $thetas {
        set angle [expr {$theta * $pi / 180.0}]
        lappend detunings [expr {$dfl * sqrt(1.0 - $k * $k) * sin($angle) / (1.0 + $k * cos($angle))}]
        lappend phases [expr {$phi0 + $theta}]
    }
    return [list $detunings $phases]
}

# Expected is a list of {value tolerance} pairs, one per actual value.
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair target tolerance
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

set times [uneven_times 12e-9]
set reference [sine $times 0.2 $f_ref 0]

# The fit of the synthetic record takes about a second, so it is made once.
set law_thetas {-70 -60 -50 -40 -30 -20 -10 0 10 20 30 40 50 60 70}
lassign [law_record 105e6 0.37 20 $law_thetas] law_detunings law_phases
proc law_fit {} {
    global law_detunings law_phases law_fit_result
    if {![info exists law_fit_result]} {
        set law_fit_result [measure::fit_lock $law_detunings $law_phases]
    }
    return $law_fit_result
}

# read_table

test read_table-1 {columns by vector name, ngspice number forms} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    list [dict keys $table] [dict get $table v(out_p)] [dict get $table v(rf_in)]
} -result {{time v(out_p) v(rf_in)} {0.00000000e+00 1.234e-09 -4.00000000e-01} {-0.0 2.50000000e-01 5.00000000e-01}}

test read_table-2 {a record written by ngspice} -body {
    set table [measure::read_table [rc_lag_table]]
    list [dict keys $table] [llength [dict get $table time]] [llength [dict get $table v(out)]]
} -result {{time v(in) v(out)} 608 608}

test read_table-3 {missing file} -body {
    measure::read_table [file join $cases nokit_missing.txt]
} -returnCodes error -match glob -result {no such table file*}

test read_table-4 {empty file} -body {
    measure::read_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*file is empty}

test read_table-5 {header without rows} -body {
    measure::read_table [file join $cases table_header_only.txt]
} -returnCodes error -match glob -result {*no data rows}

test read_table-6 {rows without a header} -body {
    measure::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test read_table-7 {row with a missing column} -body {
    measure::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 columns, header has 3}

test read_table-8 {nan entry} -body {
    measure::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*non-numeric entry 'nan'}

test read_table-9 {garbled number} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*non-numeric entry '1.0e-0x'}

# window

test window-1 {samples inside the closed interval} -body {
    measure::window {0 1 2 3 4} {10 11 12 13 14} 1 3
} -result {{1 2 3} {11 12 13}}

test window-2 {fewer than two samples} -body {
    measure::window {0 1 2 3 4} {10 11 12 13 14} 1.5 2.5
} -returnCodes error -match glob -result {*holds 1 samples*}

test window-3 {lists of unequal length} -body {
    measure::window {0 1 2 3} {10 11 12} 0 3
} -returnCodes error -match glob -result {*differ in length*}

test window-4 {time running backwards} -body {
    measure::window {0 2 1 3} {10 11 12 13} 0 3
} -returnCodes error -match glob -result {*do not increase*}

test window-5 {garbled value} -body {
    measure::window {0 1 2} {10 x 12} 0 2
} -returnCodes error -match glob -result {*not a number*}

test window-6 {empty record} -body {
    measure::window {} {} 0 2
} -returnCodes error -match glob -result {*at least 2*}

# phasor

test phasor-1 {1 V peak at +30 degrees on uneven steps} -body {
    set result [measure::phasor $times [sine $times 1.0 $f_ref 30] $f_ref 1e-9 10]
    list [dict get $result amplitude] [dict get $result phase_deg]
} -match within -result {{1.0 0.01} {30.0 0.5}}

test phasor-2 {negative phase keeps its sign} -body {
    set result [measure::phasor $times [sine $times 0.5 $f_ref -45] $f_ref 2.1e-9 7]
    list [dict get $result amplitude] [dict get $result phase_deg]
} -match within -result {{0.5 0.005} {-45.0 0.5}}

test phasor-3 {offset and third harmonic are rejected} -body {
    set values [lmap fundamental [sine $times 1.0 $f_ref 60] third [sine $times 0.3 [expr {3 * $f_ref}] 10] {
        expr {0.6 + $fundamental + $third}
    }]
    set result [measure::phasor $times $values $f_ref 1e-9 10]
    list [dict get $result amplitude] [dict get $result phase_deg]
} -match within -result {{1.0 0.01} {60.0 0.5}}

test phasor-4 {window starting before the record} -body {
    measure::phasor $times [sine $times 1.0 $f_ref 0] $f_ref -1e-10 4
} -returnCodes error -match glob -result {*outside the record*}

test phasor-5 {window ending after the record} -body {
    measure::phasor $times [sine $times 1.0 $f_ref 0] $f_ref 11e-9 10
} -returnCodes error -match glob -result {*outside the record*}

test phasor-6 {periods not a whole number} -body {
    measure::phasor $times [sine $times 1.0 $f_ref 0] $f_ref 1e-9 2.5
} -returnCodes error -match glob -result {periods must be a whole number*}

test phasor-7 {zero frequency} -body {
    measure::phasor $times [sine $times 1.0 $f_ref 0] 0 1e-9 2
} -returnCodes error -match glob -result {freq must be positive*}

test phasor-8 {empty values} -body {
    measure::phasor $times {} $f_ref 1e-9 2
} -returnCodes error -match glob -result {values needs at least 2*}

# phase_against

test phase_against-1 {output leading by 30 degrees} -body {
    measure::phase_against $times [sine $times 0.8 $f_ref 10] $times [sine $times 0.2 $f_ref -20] $f_ref 1e-9 10
} -match within -result {{30.0 0.5}}

test phase_against-2 {output lagging by 30 degrees} -body {
    measure::phase_against $times [sine $times 0.8 $f_ref -50] $times [sine $times 0.2 $f_ref -20] $f_ref 1e-9 10
} -match within -result {{-30.0 0.5}}

test phase_against-3 {difference wrapped into (-180, 180]} -body {
    measure::phase_against $times [sine $times 0.8 $f_ref 170] $times [sine $times 0.2 $f_ref -100] $f_ref 1e-9 10
} -match within -result {{-90.0 0.5}}

test phase_against-4 {RC low-pass in ngspice lags its input by 30 degrees} -body {
    set table [measure::read_table [rc_lag_table]]
    set record_times [dict get $table time]
    measure::phase_against $record_times [dict get $table v(out)] $record_times [dict get $table v(in)] $f_ref 1e-9 10
} -match within -result {{-30.0 0.5}}

test phase_against-5 {dead reference} -body {
    measure::phase_against $times [sine $times 0.8 $f_ref 0] $times [lmap time $times {expr 0.0}] $f_ref 1e-9 10
} -returnCodes error -match glob -result {reference has no component*}

test phase_against-6 {reference record of another length} -body {
    measure::phase_against $times [sine $times 0.8 $f_ref 0] [lrange $times 0 end-1] $reference $f_ref 1e-9 10
} -returnCodes error -match glob -result {*differ in length*}

# power_dbm

test power_dbm-1 {0.3162 V peak into 50 ohm is 0 dBm} -body {
    measure::power_dbm 0.3162 50
} -match within -result {{0.0 0.01}}

test power_dbm-2 {0.2236 V peak is the rms of 0 dBm, so 3 dB less} -body {
    measure::power_dbm 0.2236 50
} -match within -result {{-3.01 0.01}}

test power_dbm-3 {1 V peak into 50 ohm is 10 mW} -body {
    measure::power_dbm 1.0 50
} -match within -result {{10.0 0.01}}

test power_dbm-4 {zero amplitude} -body {
    measure::power_dbm 0 50
} -returnCodes error -match glob -result {amplitude must be positive*}

test power_dbm-5 {negative resistance} -body {
    measure::power_dbm 0.3 -50
} -returnCodes error -match glob -result {resistance must be positive*}

test power_dbm-6 {missing amplitude} -body {
    measure::power_dbm {} 50
} -returnCodes error -match glob -result {amplitude is not a number*}

# frequency

test frequency-1 {5.8 GHz on an offset, uneven steps} -body {
    measure::frequency $times [sine $times 0.4 $f_ref 25 0.6] 1e-9 11e-9
} -match within -result {{5.8e9 5.8e6}}

test frequency-2 {2.9 GHz is not read as its double} -body {
    measure::frequency $times [sine $times 0.4 2.9e9 0] 1e-9 11e-9
} -match within -result {{2.9e9 2.9e6}}

test frequency-3 {two crossings are too few} -body {
    measure::frequency $times [sine $times 0.4 $f_ref 0] 1e-9 1.3e-9
} -returnCodes error -match glob -result {*rising crossings*needs 3}

test frequency-4 {flat line} -body {
    measure::frequency $times [lmap time $times {expr 0.6}] 1e-9 11e-9
} -returnCodes error -match glob -result {0 rising crossings*}

# locked

test locked-1 {steady phase is locked} -body {
    set result [measure::locked $times [sine $times 0.8 $f_ref 40] $reference $f_ref]
    list [dict get $result locked] [dict get $result drift_deg] [dict get $result amplitude]
} -match within -result {{1 0} {0.0 0.1} {0.8 0.01}}

test locked-2 {2 MHz beat drifts 3.5 degrees over 28 periods} -body {
    set result [measure::locked $times [sine $times 0.8 [expr {$f_ref + 2e6}] 40] $reference $f_ref]
    list [dict get $result locked] [dict get $result drift_deg]
} -match within -result {{0 0} {3.48 0.1}}

test locked-3 {beat below the reference} -body {
    set result [measure::locked $times [sine $times 0.8 [expr {$f_ref - 20e6}] 40] $reference $f_ref]
    list [dict get $result locked] [dict get $result drift_deg]
} -match within -result {{0 0} {34.8 0.5}}

test locked-4 {dead output is not locked} -body {
    dict get [measure::locked $times [lmap time $times {expr 0.0}] $reference $f_ref] locked
} -result 0

test locked-5 {record shorter than 5 ns} -body {
    set short [lrange $times 0 999]
    measure::locked $short [sine $short 0.8 $f_ref 0] [sine $short 0.2 $f_ref 0] $f_ref
} -returnCodes error -match glob -result {record is shorter*}

test locked-6 {missing reference} -body {
    measure::locked $times [sine $times 0.8 $f_ref 0] {} $f_ref
} -returnCodes error -match glob -result {values needs at least 2*}

# adler_theta

test adler_theta-1 {strong injection, k 0.37 and x 0.7} -body {
    measure::adler_theta 0.7 0.37
} -match within -result {{62.1 0.1}}

test adler_theta-2 {odd in x} -body {
    measure::adler_theta -0.7 0.37
} -match within -result {{-62.1 0.1}}

test adler_theta-3 {weak injection is asin x} -body {
    measure::adler_theta 0.5 1e-6
} -match within -result {{30.0 0.01}}

test adler_theta-4 {lock edge at 180 - acos k} -body {
    measure::adler_theta 0.9999999999 0.37
} -match within -result {{111.72 0.1}}

test adler_theta-5 {x of 1 is out of lock} -body {
    measure::adler_theta 1.0 0.37
} -returnCodes error -match glob -result {*outside the locking range}

test adler_theta-6 {x below -1 is out of lock} -body {
    measure::adler_theta -1.2 0.37
} -returnCodes error -match glob -result {*outside the locking range}

test adler_theta-7 {k of 1} -body {
    measure::adler_theta 0.5 1.0
} -returnCodes error -match glob -result {injection ratio k*}

test adler_theta-8 {garbled x} -body {
    measure::adler_theta 0.5x 0.37
} -returnCodes error -match glob -result {x is not a number*}

# fit_lock

test fit_lock-1 {synthetic record of known dfL, k and phi0} -body {
    set fit [law_fit]
    list [dict get $fit dfl_hz] [dict get $fit k] [dict get $fit phi0_deg] [dict get $fit rms_deg]
} -match within -result {{105e6 0.5e6} {0.37 0.005} {20.0 0.1} {0.0 0.01}}

test fit_lock-2 {phase noise of 0.3 degrees} -body {
    set noisy [lmap phase $law_phases sign {1 -1 -1 1 1 -1 1 -1 -1 1 1 -1 1 -1 1} {
        expr {$phase + 0.3 * $sign}
    }]
    set fit [measure::fit_lock $law_detunings $noisy]
    list [dict get $fit dfl_hz] [dict get $fit k] [dict get $fit rms_deg]
} -match within -result {{105e6 2e6} {0.37 0.03} {0.3 0.1}}

test fit_lock-3 {phases wrapping through 180 degrees} -body {
    lassign [law_record 130e6 0.3 170 {-75 -50 -20 0 20 50 75}] detunings phases
    set fit [measure::fit_lock $detunings [lmap phase $phases {measure::wrap_deg $phase}]]
    list [dict get $fit dfl_hz] [dict get $fit k] [dict get $fit phi0_deg]
} -match within -result {{130e6 0.5e6} {0.3 0.005} {170.0 0.1}}

test fit_lock-4 {phases within 20 degrees do not fix k} -body {
    lassign [law_record 105e6 0.37 20 {-20 -15 -10 -5 0 5 10 15 20}] detunings phases
    measure::fit_lock $detunings $phases
} -returnCodes error -match glob -result {k is not determined*}

test fit_lock-5 {curved part reached on one side only} -body {
    lassign [law_record 105e6 0.37 20 {-20 -10 0 10 20 40 60 70}] detunings phases
    measure::fit_lock $detunings $phases
} -returnCodes error -match glob -result {k is not determined*}

test fit_lock-6 {phase falling with detuning has the wrong sign} -body {
    measure::fit_lock $law_detunings [lmap phase $law_phases {expr {40.0 - $phase}}]
} -returnCodes error -match glob -result {k is not determined*}

test fit_lock-7 {too few points} -body {
    measure::fit_lock {-50e6 0 50e6} {-40 0 40}
} -returnCodes error -match glob -result {detunings needs at least 4*}

test fit_lock-8 {lists of unequal length} -body {
    measure::fit_lock {-50e6 -20e6 0 20e6 50e6} {-40 -15 0 15}
} -returnCodes error -match glob -result {*differ in length}

test fit_lock-9 {garbled phase} -body {
    measure::fit_lock {-50e6 -20e6 0 20e6} {-40 -15 zero 15}
} -returnCodes error -match glob -result {*not a number*}

# Edge search

proc judge_band {centre half_width frequency} {
    expr {abs($frequency - $centre) < $half_width}
}

# counts the calls of a judge
proc judge_counted {counter args} {
    upvar #0 $counter count
    incr count
    {*}$args
}

test bisect_edge-1 {the fitted record of dfL = 105 MHz gives 210 +-2 MHz within 8 calls an edge} -body {
    set dfl [dict get [law_fit] dfl_hz]
    set judge [list judge_band 5.8e9 $dfl]
    set low [measure::bisect_edge low 5.76e9 5.504e9 $judge 2e6]
    set high [measure::bisect_edge high 5.84e9 6.096e9 $judge 2e6]
    list [expr {([dict get $high edge_hz] - [dict get $low edge_hz]) / 1e6}] \
        [expr {[dict get $low calls] <= 8 && [dict get $high calls] <= 8}]
} -match within -result {{210.0 2.0} {1 0}}

test bisect_edge-2 {an off-centre range: each edge on its own side, not mirrored} -body {
    set judge [list judge_band 5.78e9 130e6]
    set low [measure::bisect_edge low 5.76e9 5.504e9 $judge 2e6]
    set high [measure::bisect_edge high 5.84e9 6.096e9 $judge 2e6]
    list [expr {[dict get $low edge_hz] / 1e6}] [expr {[dict get $high edge_hz] / 1e6}]
} -match within -result {{5650.0 1.0} {5910.0 1.0}}

test bisect_edge-3 {the edge lies between the last locked and unlocked probes, 2 MHz apart} -body {
    set result [measure::bisect_edge high 5.84e9 6.096e9 [list judge_band 5.8e9 123.4e6] 2e6]
    list [expr {[dict get $result locked_hz] < 5.9234e9 && [dict get $result unlocked_hz] >= 5.9234e9}] \
        [expr {abs([dict get $result unlocked_hz] - [dict get $result locked_hz]) <= 2e6}]
} -result {1 1}

test bisect_edge-4 {an edge just outside the inner end costs one more call to confirm that end} -body {
    set ::calls 0
    set result [measure::bisect_edge high 5.84e9 6.096e9 [list judge_counted ::calls judge_band 5.8e9 41e6] 2e6]
    list [dict get $result calls] $::calls [expr {[dict get $result edge_hz] / 1e6}]
} -match within -result {{8 0} {8 0} {5841.0 1.0}}

test bisect_edge-5 {an edge inside the inner end fails} -body {
    measure::bisect_edge high 5.84e9 6.096e9 [list judge_band 5.8e9 30e6] 2e6
} -returnCodes error -match glob -result {*inner end is not locked}

test bisect_edge-6 {an edge beyond the outer end fails} -body {
    measure::bisect_edge low 5.76e9 5.504e9 [list judge_band 5.8e9 400e6] 2e6
} -returnCodes error -match glob -result {*outer end is locked}

test bisect_edge-7 {too few calls for the resolution fail} -body {
    measure::bisect_edge high 5.84e9 6.096e9 [list judge_band 5.8e9 105e6] 2e6 6
} -returnCodes error -match glob -result {high edge still bracketed*after 6 judge calls}

test bisect_edge-8 {a bracket that runs inward fails} -body {
    measure::bisect_edge high 6.096e9 5.84e9 [list judge_band 5.8e9 105e6] 2e6
} -returnCodes error -match glob -result {the high bracket must run outward*}

test bisect_edge-9 {judge with a non-boolean answer} -body {
    measure::bisect_edge high 5.84e9 6.096e9 {apply {{frequency} {return maybe}}} 2e6
} -returnCodes error -match glob -result {judge returned 'maybe'*}

test bisect_edge-10 {unknown side} -body {
    measure::bisect_edge top 5.84e9 6.096e9 [list judge_band 5.8e9 105e6] 2e6
} -returnCodes error -match glob -result {side must be low or high*}

test bisect_edge-11 {missing judge} -body {
    measure::bisect_edge high 5.84e9 6.096e9 {} 2e6
} -returnCodes error -match glob -result {no judge command}

test bisect_edge-12 {garbled bracket} -body {
    measure::bisect_edge high 5.84e9 lots [list judge_band 5.8e9 105e6] 2e6
} -returnCodes error -match glob -result {*not a number*}

# span_deg and overlap

test span_deg-1 {low to high end, signed} -body {
    list [measure::span_deg -67 67] [measure::span_deg 67 -67]
} -result {134.0 -134.0}

test span_deg-2 {span across 180 degrees} -body {
    measure::span_deg 170 -170
} -match within -result {{20.0 1e-9}}

test span_deg-3 {missing end} -body {
    measure::span_deg {} 10
} -returnCodes error -match glob -result {low phase is not a number*}

test overlap-1 {134 degrees on every quadrant} -body {
    set result [measure::overlap {11 {-22 112} 01 {68 202} 00 {158 -68} 10 {-112 22}}]
    list [dict get $result overlap_deg] [dict get $result pair]
} -result {44.0 11-01}

test overlap-2 {narrow code 00 sets the least overlap} -body {
    set result [measure::overlap {11 {-22 112} 01 {68 202} 00 {165 -75} 10 {-112 22}}]
    list [dict get $result overlap_deg] [dict get $result pair]
} -result {37.0 01-00}

test overlap-3 {codes 11 and 10 in one quadrant} -body {
    measure::overlap {11 {-22 112} 01 {68 202} 00 {158 -68} 10 {-22 112}}
} -returnCodes error -match glob -result {code 10 sits at 0.0 degrees*}

test overlap-4 {Q+ and Q- exchanged} -body {
    measure::overlap {11 {-22 112} 01 {-112 22} 00 {158 -68} 10 {68 202}}
} -returnCodes error -match glob -result {code 01 sits at -90.0 degrees*}

test overlap-5 {missing code} -body {
    measure::overlap {11 {-22 112} 01 {68 202} 00 {158 -68} 12 {-112 22}}
} -returnCodes error -match glob -result {code 10 is missing}

test overlap-6 {garbled phase} -body {
    measure::overlap {11 {-22 112} 01 {68 none} 00 {158 -68} 10 {-112 22}}
} -returnCodes error -match glob -result {high phase is not a number*}

# Worst cases and spread

test worst_min-1 {least value in either order} -body {
    list [measure::worst_min {a -5.2 b -6.1}] [measure::worst_min {b -6.1 a -5.2}]
} -result {{key b value -6.1} {key b value -6.1}}

test worst_max-1 {greatest value in either order} -body {
    list [measure::worst_max {a -5.2 b -6.1}] [measure::worst_max {b -6.1 a -5.2}]
} -result {{key a value -5.2} {key a value -5.2}}

test worst_min-2 {empty dict} -body {
    measure::worst_min {}
} -returnCodes error -result {no values to choose from}

test worst_max-2 {non-numeric value} -body {
    measure::worst_max {a -5.2 b unlocked}
} -returnCodes error -match glob -result {value of b is not a number*}

test worst_max-3 {not a dict} -body {
    measure::worst_max {a -5.2 b}
} -returnCodes error -match glob -result {not a dict*}

test spread_db-1 {max minus min} -body {
    measure::spread_db {-4.5 -5.7 -5.0}
} -match within -result {{1.2 1e-9}}

test spread_db-2 {one value has no spread} -body {
    measure::spread_db {-4.5}
} -returnCodes error -match glob -result {values needs at least 2*}

test spread_db-3 {garbled value} -body {
    measure::spread_db {-4.5 -5.7 n/a}
} -returnCodes error -match glob -result {*not a number*}

# tank of 1.2 nH and 630 fF (5.788 GHz) with 400 ohm of loss (2.5 mS), and a pair of gm = 15 mS a device
proc tank_sweep {{sign 1}} {
    set pi [expr {acos(-1.0)}]
    set frequencies {}
    set conductances {}
    set susceptances {}
    for {set i 0} {$i <= 80} {incr i} {
        set f [expr {4e9 + $i * 50e6}]
        set w [expr {2 * $pi * $f}]
        lappend frequencies $f
        lappend conductances [expr {$sign * (1 / 400.0 - 7.5e-3)}]
        lappend susceptances [expr {$sign * ($w * 630e-15 - 1 / ($w * 1.2e-9))}]
    }
    return [list $frequencies $conductances $susceptances]
}

test startup_margin-1 {known tank: margin 3 at 5.788 GHz} -body {
    lassign [tank_sweep] f g b
    set result [measure::startup_margin $f $g $b 15e-3]
    list [format %.3f [dict get $result margin]] [format %.3f [expr {[dict get $result frequency_hz] / 1e9}]] \
        [format %.2f [expr {[dict get $result loss_s] * 1e3}]]
} -result {3.000 5.788 2.50}

test startup_margin-2 {a sweep of reversed sign has no parallel resonance} -body {
    lassign [tank_sweep -1] f g b
    measure::startup_margin $f $g $b 15e-3
} -returnCodes error -match glob -result {no parallel resonance*}

test startup_margin-3 {gm too small for the measured conductance} -body {
    lassign [tank_sweep] f g b
    measure::startup_margin $f $g $b 8e-3
} -returnCodes error -match glob -result {*do not belong together}

test startup_margin-4 {garbled entry} -body {
    lassign [tank_sweep] f g b
    measure::startup_margin $f [lreplace $g 3 3 nan] $b 15e-3
} -returnCodes error -match glob -result {*not a number*}

test startup_margin-5 {lists of unequal length} -body {
    lassign [tank_sweep] f g b
    measure::startup_margin $f [lrange $g 1 end] $b 15e-3
} -returnCodes error -match glob -result {*differ in length}

test startup_margin-6 {no transconductance} -body {
    lassign [tank_sweep] f g b
    measure::startup_margin $f $g $b 0
} -returnCodes error -match glob -result {transconductance must be positive*}

test startup_margin-7 {empty sweep} -body {
    measure::startup_margin {} {} {} 15e-3
} -returnCodes error -match glob -result {frequencies needs at least 2*}

cleanupTests
