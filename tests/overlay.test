# Tests of the kit overlay

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl kit_overlay.tcl]
set models [file join ihp-sg13g2 libs.tech ngspice models]
set patched {sg13g2_svaricaphv_mod.lib sg13g2_svaricaphv_mod_mismatch.lib}
if {[info exists env(KIT_ROOT)] && $env(KIT_ROOT) ne ""} {
    set installed [file normalize $env(KIT_ROOT)]
} else {
    set installed /opt/pdk
}
set scratch [makeDirectory overlay_scratch]

proc lines_of {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Every regular file of the overlay, below root, as relative paths; links are not followed.
proc real_files {root {prefix ""}} {
    set found {}
    foreach entry [glob -nocomplain -tails -directory [file join $root $prefix] * .*] {
        if {$entry in {. ..}} { continue }
        set path [file join $prefix $entry]
        set full [file join $root $path]
        if {[file type $full] eq "link"} { continue }
        if {[file isdirectory $full]} {
            lappend found {*}[real_files $root $path]
        } else {
            lappend found $path
        }
    }
    return [lsort $found]
}

# Every link of the overlay with the path it points to.
proc links_of {root {prefix ""}} {
    set found {}
    foreach entry [glob -nocomplain -tails -directory [file join $root $prefix] * .*] {
        if {$entry in {. ..}} { continue }
        set path [file join $prefix $entry]
        set full [file join $root $path]
        if {[file type $full] eq "link"} {
            lappend found $path [file readlink $full]
        } elseif {[file isdirectory $full]} {
            lappend found {*}[links_of $root $path]
        }
    }
    return $found
}

# a small stand-in kit with one wrapper card
proc fake_kit {root card_count} {
    set card ".model dsubw d is = 2.45E-17 vj = 0.1 cta = 1E-06"
    foreach name $::patched {
        set text "* wrapper\n"
        for {set i 0} {$i < $card_count} {incr i} { append text "$card\n" }
        append text ".ends\n"
        spill [file join $root $::models $name] $text
    }
    spill [file join $root $::models cornerMOSlv.lib] "* corners\n"
    spill [file join $root ihp-sg13g2 README.md] "kit\n"
}

set overlay [file join $scratch real]
set built [catch {exec tclsh $script $installed $overlay 2>@1} message]

test overlay-builds {the overlay of the installed kit builds} -body {
    list $built
} -result 0

test overlay-copies {every model file is a copy; everything else is a link} -body {
    real_files $overlay
} -result [lsort [lmap name [glob -tails -directory [file join $installed $models] *] {file join $models $name}]]

test overlay-copies-unchanged {every copied model file but the two wrappers equals the installed one} -body {
    set changed {}
    foreach path [real_files $overlay] {
        if {[file tail $path] in $patched} { continue }
        if {[join [lines_of [file join $installed $path]] \n] ne [join [lines_of [file join $overlay $path]] \n]} {
            lappend changed $path
        }
    }
    set changed
} -result {}

test overlay-links-point-home {each link points to the same path in the installed kit} -body {
    set wrong {}
    foreach {path target} [links_of $overlay] {
        if {$target ne [file join $installed $path]} { lappend wrong $path }
    }
    set wrong
} -result {}

test overlay-one-line-each {each copy differs from the installed file in exactly the dsubw line, by tlevc = 1} -body {
    set differences {}
    foreach name $patched {
        set original [lines_of [file join $installed $models $name]]
        set copy [lines_of [file join $overlay $models $name]]
        if {[llength $original] != [llength $copy]} { lappend differences "$name: line count" }
        foreach old $original new $copy {
            if {$old ne $new} { lappend differences [list $name [string range $new [string length $old] end] [regexp {^\.model dsubw d } $old]] }
        }
    }
    set differences
} -result [lmap name $patched {list $name { tlevc = 1} 1}]

test overlay-kit-untouched {the installed wrappers still lack tlevc} -body {
    lmap name $patched { regexp {tlevc} [join [lines_of [file join $installed $models $name]] \n] }
} -result {0 0}

# one varactor at 105 C: the installed wrapper stops, the overlay's runs
proc hot_varactor {root {first ""}} {
    set folder [file join $::scratch hot_[file tail [file dirname $root]]_[file tail $root]_[llength $first]]
    file mkdir $folder
    set deck [file join $folder hot.sp]
    set libs ""
    foreach name [concat $first cornerMOShv.lib] {
        append libs ".lib $root/ihp-sg13g2/libs.tech/ngspice/models/$name mos_tt\n"
    }
    spill $deck "* varactor at 105 C
${libs}
.temp 105
Xvaractor gate well gate 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=9
Vgate gate 0 sin(0.6 0.4 5.8e9)
Vwell well 0 0.8
.control
set num_threads=1
tran 1p 2n
print v(gate)\[100\]
.endc
.end
"
    set init [open [file join $folder .spiceinit] w]
    foreach osdi [lsort [glob -nocomplain $root/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] { puts $init "osdi $osdi" }
    close $init
    set ::env(SPICE_USERINIT_DIR) $folder
    catch {exec ngspice -b $deck 2>@1} output
    list [regexp {Timestep too small} $output] [regexp {v\(gate\)\[100\] = } $output]
}

test overlay-hot-installed {the installed varactor stops a transient at 105 C} -body {
    hot_varactor $installed
} -result {1 0}

test overlay-hot-overlay {the overlay's varactor runs it} -body {
    hot_varactor $overlay
} -result {0 1}

# Sign-off's header reads the low-voltage corners first, which once led ngspice from a linked
# file back to the installed wrapper.
test overlay-hot-overlay-header-order {the overlay's varactor runs it after the low-voltage corners} -body {
    hot_varactor $overlay cornerMOSlv.lib
} -result {0 1}

test overlay-no-card {a wrapper without the card fails and leaves no overlay} -body {
    fake_kit [file join $scratch none] 0
    set status [catch {exec tclsh $script [file join $scratch none] [file join $scratch none_overlay] 2>@1} message]
    list $status [string match "*found 0 times*" $message] [file exists [file join $scratch none_overlay]]
} -result {1 1 0}

test overlay-two-cards {a wrapper with the card twice fails} -body {
    fake_kit [file join $scratch twice] 2
    set status [catch {exec tclsh $script [file join $scratch twice] [file join $scratch twice_overlay] 2>@1} message]
    list $status [string match "*found 2 times*" $message]
} -result {1 1}

test overlay-one-card {a stand-in kit with one card gets exactly that line patched} -body {
    fake_kit [file join $scratch once] 1
    exec tclsh $script [file join $scratch once] [file join $scratch once_overlay]
    lindex [lines_of [file join $scratch once_overlay $models [lindex $patched 0]]] 1
} -result {.model dsubw d is = 2.45E-17 vj = 0.1 cta = 1E-06 tlevc = 1}

test overlay-wrong-kit {a root without the kit fails} -body {
    file mkdir [file join $scratch nokit]
    list [catch {exec tclsh $script [file join $scratch nokit] [file join $scratch nokit_overlay] 2>@1} message] \
        [string match "*holds no ihp-sg13g2 kit*" $message]
} -result {1 1}

removeDirectory overlay_scratch
cleanupTests
