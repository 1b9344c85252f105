# startup: supply ramp, then enable, no injection, each code, and each code's start-up margin
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]

set vdd [bench::vdd]
set codes {11 01 00 10}
set pair {xdut.xoscillator.xm1 xdut.xoscillator.xm2}

# Pins for one code. The supply and enable are either on from the start or ramped.
proc pins {code vdd ramped} {
    if {$ramped} {
        set supply "pwl(0 0 2n \{vdd\})"
        set enable "pwl(0 0 4n 0 4.05n $vdd)"
    } else {
        set supply "dc \{vdd\}"
        set enable "dc $vdd"
    }
    return [join [list \
        "Vsupply vdd 0 $supply" \
        "Venable enable_source 0 $enable" \
        "Renable enable_source enable 100" \
        "Vcode_i code_i_source 0 dc [expr {[string index $code 0] * $vdd}]" \
        "Rcode_i code_i_source code_i 100" \
        "Vcode_q code_q_source 0 dc [expr {[string index $code 1] * $vdd}]" \
        "Rcode_q code_q_source code_q 100" \
        "Vtune_source vtune_source 0 dc [expr {$vdd / 2}]" \
        "Rtune vtune_source vtune 100" \
        "Rreference rf_in 0 50" \
        "Xdut vdd 0 rf_in vtune code_i code_q enable out_p out_n phase_shifter" \
        "Rload_p out_p 0 50" \
        "Rload_n out_n 0 50"] \n]
}

# small-signal margin at the enabled operating point
set margins {}
foreach code $codes {
    set queries [lmap device $pair { format {@n.%s.nsg13_lv_nmos[gm]} $device }]
    set result [bench::tank_admittance margin_$code [pins $code $vdd 0] $queries]
    set gm [expr {[tcl::mathop::+ {*}[dict values [dict get $result queries]]] / [llength $queries]}]
    set table [dict get $result table]
    set margin [measure::startup_margin [dict get $table frequency] [dict get $table conductance] [dict get $table susceptance] $gm]
    puts [format "note: code %s: pair gm %.2f mS a device, tank loss %.2f mS, resonance %.3f GHz" $code \
        [expr {$gm * 1e3}] [expr {[dict get $margin loss_s] * 1e3}] [expr {[dict get $margin frequency_hz] / 1e9}]]
    bench::figure margin_$code [dict get $margin margin]
    dict set margins $code [dict get $margin margin]
}
bench::figure margin_min [dict get [measure::worst_min $margins] value]

# Start from the supply ramp, seeded with a kT/C-sized differential charge at enable
# (60 uV differential). Gear damps a 5.8 GHz mode at steps of 20 ps or more, so the
# 50 ps runs show how much the start depends on the step.
set started {5p 0 50p 0}
foreach step {5p 50p} {
    foreach code $codes {
        set body [join [list [pins $code $vdd 1] [bench::kick 4.2 30e-6]] \n]
        set data [bench::run start_${code}_$step $body 30 {v(xdut.tank_p) v(xdut.tank_n) v(out_p)} $step]
        set times [dict get $data time]
        lassign [measure::window $times [bench::tank_swing $data] 27e-9 30e-9] - tank
        lassign [measure::window $times [dict get $data v(out_p)] 27e-9 30e-9] - output
        set tank_pp [expr {[tcl::mathfunc::max {*}$tank] - [tcl::mathfunc::min {*}$tank]}]
        set output_pp [expr {[tcl::mathfunc::max {*}$output] - [tcl::mathfunc::min {*}$output]}]
        puts [format "note: code %s, step %s: tank %.3f V pp, out_p %.3f V pp" $code $step $tank_pp $output_pp]
        if {$tank_pp > 0.4} { dict incr started $step }
    }
}
bench::figure started_codes [dict get $started 5p]
bench::figure started_codes_50ps [dict get $started 50p]
bench::report_time
