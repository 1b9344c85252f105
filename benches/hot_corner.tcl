# Stand-in for sign-off at ss_1p14V_105C, where the kit's varactor model stops every transient:
#   tclsh benches/hot_corner.tcl BENCH      (lock, range or settle)
# It runs the bench with a run-time copy of the kit's varactor wrapper whose well diode card gets
# tlevc = 1, the kit's own later fix, and holds each figure that a row names to that row's limit.
# Everything else (models, corner, netlists) is what sign-off would load.
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 1 || [lindex $argv 0] ni {lock range settle}} {
    puts stderr "usage: tclsh benches/hot_corner.tcl lock|range|settle"
    exit 2
}
set bench [lindex $argv 0]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# patched copy of the hv corner library and the varactor wrapper
set kit [file join $root build kit_hot]
file mkdir $kit
set wrapper [slurp [file join $models sg13g2_svaricaphv_mod.lib]]
if {[regsub -line {^(\.model dsubw d .*)$} $wrapper {\1 tlevc = 1} wrapper] != 1} {
    puts stderr "hot_corner: the kit's varactor wrapper has no single dsubw model card to patch"
    exit 1
}
spill [file join $kit sg13g2_svaricaphv_mod.lib] $wrapper
set corner_lib [slurp [file join $models cornerMOShv.lib]]
regsub -all -line {^(\s*\.include\s+)(sg13g2_svaricaphv_mod\.lib)\s*$} $corner_lib "\\1$kit/\\2" corner_lib
regsub -all -line {^(\s*\.include\s+)(sg13g2_moshv\w*\.lib)\s*$} $corner_lib "\\1$models/\\2" corner_lib
spill [file join $kit cornerMOShv.lib] $corner_lib

# the corner as sign-off gives it, with the patched hv library
set folder [file join $root build hot_corner $bench]
file delete -force $folder
file mkdir $folder
spill [file join $folder header.spice] [join [list \
    "* ss_1p14V_105C, varactor well diode with tlevc = 1" \
    ".lib $models/cornerMOSlv.lib mos_ss" \
    ".lib $kit/cornerMOShv.lib mos_ss" \
    ".lib $models/cornerRES.lib res_wcs" \
    ".lib $models/cornerCAP.lib cap_wcs" \
    ".lib $models/cornerHBT.lib hbt_wcs" \
    ".lib $models/cornerDIO.lib dio_ss" \
    ".include $models/sg13g2_bondpad.lib" \
    ".option seed=1 method=gear reltol=1e-4" \
    ".temp 105" \
    ".param vdd=1.14" ""] \n]

set cells {}
foreach cell {injector oscillator buffer polyphase selector bias control} {
    set path [file join $root build netlist $cell.spice]
    if {![file exists $path]} {
        puts stderr "hot_corner: $path is missing; run make netlists first"
        exit 1
    }
    append cells [slurp $path] \n
}
append cells ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
spill [file join $folder cells.spice] $cells

set init {}
foreach osdi [lsort [glob $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] { append init "osdi $osdi\n" }
spill [file join $folder .spiceinit] $init

array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
    SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_VDD 1.14 SIGNOFF_TEMP 105 \
    SIGNOFF_CORNER ss_1p14V_105C SPICE_USERINIT_DIR $folder]
cd $root
if {[catch {exec tclsh [file join benches $bench.tcl] 2>@1} output]} {
    puts $output
    puts stderr "hot_corner: the $bench bench failed"
    exit 1
}
puts $output

# each row of the specification whose figure this bench prints, against its limit
set limits [slurp [file join $root signoff phase_shifter.limits.toml]]
set missed 0
foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $limits] \x01] 1 end] {
    if {![regexp -line {^figure = "([^.]+)\.(\w+)"} $block - owner figure] || $owner ne $bench} { continue }
    regexp -line {^name = "(\w+)"} $block - row
    if {[regexp -line {^corners = } $block] && ![regexp {ss_1p14V_105C} $block]} { continue }
    if {![regexp -line "^$figure = (\\S+)" $output - value]} {
        puts "hot corner: $row has no figure $figure"
        incr missed
        continue
    }
    set verdict met
    if {[regexp -line {^min = (\S+)} $block - low] && $value < $low} { set verdict missed }
    if {[regexp -line {^max = (\S+)} $block - high] && $value > $high} { set verdict missed }
    if {$verdict eq "missed"} { incr missed }
    puts "hot corner: $row $verdict, $figure = $value"
}
exit [expr {$missed > 0}]
