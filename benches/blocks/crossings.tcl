# Each block's shortest bench at the crossings outside the sign-off corners:
#   tclsh benches/blocks/crossings.tcl JOBS
# Logs go to build/crossings, one a deck and corner; a run that fails is listed, never dropped,
# and any failure makes the exit status non-zero.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set corners {ff_1p14V_105C ss_1p26V_m40C ff_res_wcs ss_res_bcs}
# deck, and whether it needs every leaf netlist
set decks {
    benches/blocks/varactor_cv.sp 0
    benches/blocks/bias_settle.sp 0
    benches/blocks/control_table.sp 0
    benches/blocks/buffer_alone.sp 1
    benches/blocks/polyphase_alone.sp 1
    benches/blocks/chain.sp 0
    benches/blocks/oscillator_alone.sp 1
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

# A pool of run.tcl children on pipes, so that closing each one returns its exit status.
set next 0
set active 0
set results {}
proc start {} {
    global root folder queue next active
    if {$next >= [llength $queue]} { return }
    lassign [lindex $queue $next] deck whole corner
    incr next
    set log [file join $folder "[file rootname [file tail $deck]]_$corner.log"]
    set command [list [info nameofexecutable] [file join $root benches blocks run.tcl]]
    if {$whole} { lappend command -cells }
    lappend command [file join $root $deck] $corner
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel [open $log w] $deck $corner $log]
    incr active
}

proc finish {channel output deck corner log} {
    global results active
    puts -nonewline $output [read $channel]
    if {![eof $channel]} { return }
    close $output
    fconfigure $channel -blocking 1
    set verdict [expr {[catch {close $channel}] ? "FAILED" : "ran"}]
    lappend results [list $deck $corner $verdict $log]
    incr active -1
    start
}

for {set i 0} {$i < $jobs} {incr i} { start }
while {$active > 0} { vwait active }

set failed 0
foreach result [lsort -index 0 $results] {
    lassign $result deck corner verdict log
    puts [format "%-34s %-15s %-7s %s" [file tail $deck] $corner $verdict [file tail $log]]
    if {$verdict ne "ran"} { incr failed }
}
puts "[llength $results] runs, $failed failed; figures are in each log"
exit [expr {$failed > 0}]
