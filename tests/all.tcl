# Runs every tests/*.test in its own tclsh and totals the test cases

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach test_file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $test_file]
    set status [catch {exec [info nameofexecutable] $test_file 2>@1} output]
    puts $output

    # A file that dies before cleanupTests prints no totals and counts as broken.
    set totals [regexp -line -inline \
        {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $output]
    if {$status != 0 || [llength $totals] == 0} {
        lappend broken $name
        continue
    }

    # A skipped test did not run, so it counts as failed.
    lassign $totals line total file_passed file_skipped file_failed
    incr passed $file_passed
    incr failed [expr {$file_failed + $file_skipped}]
}

if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    lappend broken "(no test files)"
}
if {[llength $broken] > 0} {
    puts "test files that could not be run: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
