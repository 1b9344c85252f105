# Runs a block bench at one of the project's corners, outside sign-off:
#   tclsh benches/blocks/run.tcl [-cells] DECK CORNER
# The deck's own .lib, .temp and vdd lines are replaced by the corner's. With -cells every
# leaf netlist in build/netlist and the coil model are included too, for decks of the whole circuit.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

set corners {
    tt_1p20V_27C  {mos_tt res_typ cap_typ 1.20 27}
    ss_1p14V_m40C {mos_ss res_wcs cap_wcs 1.14 -40}
    ss_1p14V_105C {mos_ss res_wcs cap_wcs 1.14 105}
    ff_1p26V_m40C {mos_ff res_bcs cap_bcs 1.26 -40}
    ff_1p14V_105C {mos_ff res_bcs cap_bcs 1.14 105}
    ss_1p26V_m40C {mos_ss res_wcs cap_wcs 1.26 -40}
    ff_res_wcs    {mos_ff res_wcs cap_wcs 1.20 27}
    ss_res_bcs    {mos_ss res_bcs cap_bcs 1.20 27}
    tt_res_wcs    {mos_tt res_wcs cap_wcs 1.20 27}
    tt_res_bcs    {mos_tt res_bcs cap_bcs 1.20 27}
}

set cells 0
if {[lindex $argv 0] eq "-cells"} {
    set cells 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2 || ![dict exists $corners [lindex $argv 1]]} {
    puts stderr "usage: tclsh benches/blocks/run.tcl \[-cells\] DECK CORNER, with CORNER one of [join [dict keys $corners] {, }]"
    exit 2
}
lassign $argv deck corner
lassign [dict get $corners $corner] mos res cap vdd temp
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

set handle [open $deck r]
set lines [split [read $handle] \n]
close $handle

# corner header after the title line
set header [list \
    ".lib $models/cornerMOSlv.lib $mos" \
    ".lib $models/cornerMOShv.lib $mos" \
    ".lib $models/cornerRES.lib $res" \
    ".lib $models/cornerCAP.lib $cap" \
    ".temp $temp" \
    ".param vdd=$vdd" \
    ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
if {$cells} {
    set netlists [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
    if {[llength $netlists] == 0} {
        puts stderr "no netlists in build/netlist; run make netlists first"
        exit 1
    }
    foreach netlist $netlists { lappend header ".include $netlist" }
    # the coil model, as the configurations' [spice] include gives it
    lappend header ".include [file join $root spice coil.spice]"
}
set body {}
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.(lib|temp)\s} $line]} { continue }
    if {[regexp -nocase {^\s*\.include\s+\S*sg13g2_stdcell\.spice} $line]} { continue }
    regsub -nocase {^(\s*\.param\s+)vdd\s*=\s*[^ ]+} $line {\1vdd_deck=0} line
    lappend body $line
}

set folder [file join $root build blocks [file rootname [file tail $deck]] $corner]
file mkdir $folder
set init [open [file join $folder .spiceinit] w]
foreach osdi [lsort [glob $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] { puts $init "osdi $osdi" }
close $init

set wrapped [file join $folder deck.sp]
set handle [open $wrapped w]
puts $handle [join [concat [list [lindex $lines 0]] $header $body] \n]
close $handle

cd $root
set env(SPICE_USERINIT_DIR) $folder
if {[catch {exec ngspice -b $wrapped 2>@1} output]} {
    puts $output
    puts stderr "ngspice failed on $deck at $corner"
    exit 1
}
puts $output
if {[regexp -line {^\s*(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!?$} $output line]} {
    puts stderr "ngspice reported a failure on $deck at $corner: $line"
    exit 1
}
