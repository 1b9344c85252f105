# Each block's shortest bench at the crossings outside the sign-off corners:
#   tclsh benches/blocks/crossings.tcl JOBS
# Logs go to build/crossings, one a deck and corner; a run that fails is listed, never dropped.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set corners {ff_1p14V_105C ss_1p26V_m40C ff_res_wcs ss_res_bcs}
# deck, and whether it needs every leaf netlist
set decks {
    benches/blocks/varactor_cv.sp 0
    benches/blocks/bias_settle.sp 0
    benches/blocks/control_table.sp 0
    benches/blocks/chain.sp 0
    benches/startup.sp 1
}

if {[llength $argv] != 1 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 1} {
    puts stderr "usage: tclsh benches/blocks/crossings.tcl JOBS"
    exit 2
}
set jobs [lindex $argv 0]
set folder [file join $root build crossings]
file mkdir $folder

set queue {}
foreach corner $corners {
    foreach {deck whole} $decks {
        lappend queue [list $deck $whole $corner]
    }
}

# a pool of tclsh children, each one run of run.tcl
set running {}
set results {}
proc start {item} {
    global root folder running
    lassign $item deck whole corner
    set log [file join $folder "[file rootname [file tail $deck]]_$corner.log"]
    set command [list [info nameofexecutable] [file join $root benches blocks run.tcl]]
    if {$whole} { lappend command -cells }
    lappend command [file join $root $deck] $corner
    set pid [exec {*}$command > $log 2>@1 &]
    dict set running $pid [list $deck $corner $log]
}

proc reap {} {
    global running results
    while 1 {
        foreach pid [dict keys $running] {
            if {[catch {exec kill -0 $pid}]} {
                lassign [dict get $running $pid] deck corner log
                dict unset running $pid
                set text [read [set handle [open $log r]]]
                close $handle
                set verdict [expr {[regexp -line {^ngspice (failed|reported a failure)} $text] ? "FAILED" : "ran"}]
                lappend results [list $deck $corner $verdict $log]
                return
            }
        }
        after 2000
    }
}

foreach item $queue {
    if {[dict size $running] >= $jobs} { reap }
    start $item
}
while {[dict size $running] > 0} { reap }

set failed 0
foreach result [lsort -index 0 $results] {
    lassign $result deck corner verdict log
    puts [format "%-34s %-15s %-7s %s" [file tail $deck] $corner $verdict [file tail $log]]
    if {$verdict ne "ran"} { incr failed }
}
puts "[llength $results] runs, $failed failed to run; figures are in each log"
