# Results table of the README from sign-off's spec/values.csv:
#   tclsh scripts/results_table.tcl RUN_NAME CONFIG.toml VALUES.csv [CONFIG.toml VALUES.csv ...]
# Prints one markdown row for each specification row, a column for each corner.

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# limits of every [[spec]] in a configuration and in the limits files it includes
proc read_limits {path} {
    set limits {}
    set name ""
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*(.*)$} $line -> files]} {
            # paths are the project root's, as sign-off reads them
            foreach file [regexp -all -inline {"[^"]+"} $files] {
                set limits [dict merge $limits [read_limits [string trim $file \"]]]
            }
        } elseif {[string match {\[*} $line]} {
            set name ""
            set section $line
        } elseif {[info exists section] && $section eq {[[spec]]}} {
            if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
                dict set limits $name {}
            } elseif {$name ne "" && [regexp {^(min|max)\s*=\s*(\S+)} $line -> bound value]} {
                dict lappend limits $name [expr {$bound eq "min" ? "at least" : "at most"}] $value
            }
        }
    }
    return $limits
}

proc read_values {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: no header line 'row,where,value,unit,netlist'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { fail "$path: cannot read line '$line'" }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![string is double -strict $value]} {
            fail "$path: cannot read line '$line'"
        }
        lappend values [list $row $where $value $unit $netlist]
    }
    if {[llength $values] == 0} { fail "$path: no values" }
    return $values
}

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh scripts/results_table.tcl RUN_NAME CONFIG.toml VALUES.csv \[CONFIG.toml VALUES.csv ...\]"
    exit 2
}
set run [lindex $argv 0]
set corners {tt_1p20V_27C ss_1p14V_m40C ss_1p14V_105C ff_1p26V_m40C}

puts "| row | limit | [join $corners { | }] | netlist |"
puts "|[string repeat {---|} [expr {[llength $corners] + 3}]]"
foreach {config csv} [lrange $argv 1 end] {
    set limits [read_limits $config]
    set block [file rootname [file tail $config]]
    set table {}
    set order {}
    foreach entry [read_values $csv] {
        lassign $entry row where value unit netlist
        # a mismatch sample counts at its corner ("tt_1p20V_27C sample 3")
        regsub {^(\S+) sample \d+$} $where {\1} where
        if {$where ni $corners} { fail "$csv: unknown corner $where of row $row" }
        if {![dict exists $limits $row]} { fail "$csv: row $row has no limit in $config" }
        set key [list $row $netlist]
        if {$key ni $order} { lappend order $key }
        dict lappend table [list $row $netlist $where] [format %.4g $value]
        dict set units $key $unit
    }

    # several values of one row at a corner (mismatch samples, repeated runs) are shown as their range
    foreach key $order {
        lassign $key row netlist
        set cells {}
        foreach corner $corners {
            set cell [list $row $netlist $corner]
            set found [lsort -real -unique [expr {[dict exists $table $cell] ? [dict get $table $cell] : {}}]]
            switch [llength $found] {
                0 { lappend cells "" }
                1 { lappend cells [lindex $found 0] }
                default { lappend cells "[lindex $found 0] to [lindex $found end]" }
            }
        }
        set limit [join [dict get $limits $row] " "]
        regsub {^at least (\S+) at most (\S+)$} $limit {\1 to \2} limit
        puts "| $block.$row | $limit [dict get $units $key] | [join $cells { | }] | $netlist, $run |"
    }
}
