# Kit overlay: links to the installed kit and copies of its model files, with the varactor's well
# diode fixed for the hot corner
#   tclsh tcl/kit_overlay.tcl INSTALLED_PDK_ROOT OVERLAY_PDK_ROOT
#
# The installed sg13_hv_svaricap wrapper gives its well diode dsubw vj = 0.1 V without tlevc,
# so the junction potential crosses zero at 52.5 C and every transient above that stops.
# The kit's later release adds tlevc = 1 to that card, and we do the same in two copies.

set kit ihp-sg13g2
set models [file join libs.tech ngspice models]
set patched {sg13g2_svaricaphv_mod.lib sg13g2_svaricaphv_mod_mismatch.lib}
set card {^\.model dsubw d }
set fix " tlevc = 1"

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/kit_overlay.tcl INSTALLED_PDK_ROOT OVERLAY_PDK_ROOT"
    exit 2
}
lassign [lmap path $argv {file normalize $path}] installed overlay
if {![file isdirectory [file join $installed $kit $models]]} {
    puts stderr "overlay: $installed holds no $kit kit"
    exit 1
}

# Links every entry of source into target, except the folder on the path that goes to the
# models, whose files are all copied. ngspice reads a relative .include from the real folder of
# a linked file, and can carry that folder over to the next .lib file, even when that one is a
# plain copy. With the block benches' header, which reads the linked cornerMOSlv.lib first and
# nothing after the corner files, cornerMOShv.lib reached the installed varactor wrappers
# (doc/failures/overlay_include_folder.rst).
proc link_level {source target path copies} {
    file mkdir $target
    set next [lindex $path 0]
    foreach entry [lsort [glob -nocomplain -tails -directory $source *]] {
        if {$entry eq $next} { continue }
        if {[llength $path] == 0} {
            if {$entry ni $copies} {
                file copy [file join $source $entry] [file join $target $entry]
            }
            continue
        }
        file link -symbolic [file join $target $entry] [file join $source $entry]
    }
    if {[llength $path] > 0} {
        link_level [file join $source $next] [file join $target $next] [lrange $path 1 end] $copies
    }
}

set temporary $overlay.partial
file delete -force $temporary
link_level $installed $temporary [concat [list $kit] [file split $models]] $patched

# the two wrapper files: copies with the card fixed, and nothing else changed
foreach name $patched {
    set handle [open [file join $installed $kit $models $name] r]
    set lines [split [read $handle] \n]
    close $handle
    set hits [lsearch -all -regexp $lines $card]
    if {[llength $hits] != 1} {
        puts stderr "overlay: '.model dsubw d' found [llength $hits] times in $name, where exactly one is patched"
        file delete -force $temporary
        exit 1
    }
    set index [lindex $hits 0]
    lset lines $index "[lindex $lines $index]$fix"
    # a link here would write through to the installed kit
    set copy [file join $temporary $kit $models $name]
    if {[file exists $copy] || ![catch {file readlink $copy}]} {
        puts stderr "overlay: $copy exists before its copy is written"
        exit 1
    }
    set handle [open $copy w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

file delete -force $overlay
file rename $temporary $overlay
puts "overlay: $overlay (links to $installed, dsubw given$fix in [join $patched { and }])"
