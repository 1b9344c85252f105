# Tests of the README's results table

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc table {args} {
    exec [info nameofexecutable] scripts/results_table.tcl "run T" tests/cases/results_config.toml {*}$args 2>@1
}

test results-1 {a row at two corners, mismatch samples shown as their range} -body {
    set lines [split [table tests/cases/results_good.csv] \n]
    lindex $lines 2
} -result {| results_config.span | at least 100 deg | 123.3 |  |  | 64.6 to 92.9 | schematic, run T |}

test results-2 {both bounds, and a layout figure on a line of its own} -body {
    set lines [split [table tests/cases/results_good.csv] \n]
    list [llength $lines] [lindex $lines 3]
} -result {4 {| results_config.tuning | 5.481 to 6.119 GHz |  |  | 6.044 |  | layout, run T |}}

test results-3 {a garbled value fails} -body {
    table tests/cases/results_garbled.csv
} -returnCodes error -match glob -result {*cannot read line*}

test results-4 {a row that has no limit fails} -body {
    table tests/cases/results_unknown_row.csv
} -returnCodes error -match glob -result {*row supply has no limit*}

test results-5 {a file of no values fails} -body {
    table tests/cases/results_header_only.csv
} -returnCodes error -match glob -result {*no values*}

test results-6 {a missing file fails} -body {
    table tests/cases/results_missing.csv
} -returnCodes error -match glob -result {*cannot read*}

test results-7 {a sample without its number is an unknown corner} -body {
    table tests/cases/results_bad_sample.csv
} -returnCodes error -match glob -result {*unknown corner*}

cleanupTests
