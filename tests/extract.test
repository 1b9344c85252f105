# Tests of the extraction's device reader and finger merge

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout devices.tcl]

proc deck {name} {
    set file [open [file join $::root tests cases $name]]
    set text [read $file]
    close $file
    return [split [regsub -all {\n\+} $text " "] "\n"]
}

test extract-1 {three fingers of one side become one device, the reversed one turned round} -body {
    lindex [dict get [devices::read [deck deck_fingers.cir] 1] devices] 1
} -result {XMG1 drain_p gate_p tail vss sg13_lv_nmos L=1.3e-07 W=1.5e-05 ng=3 AS=3.6e-12 AD=3.25e-12 PS=2.144e-05 PD=2.006e-05}

test extract-2 {the other side, another length and the resistor stay apart} -body {
    set devices [dict get [devices::read [deck deck_fingers.cir] 1] devices]
    list [llength $devices] [lindex $devices 0] [lindex $devices 2] [lindex $devices 3]
} -result {4 {XR6 vss tail vss rppd w=0.5u l=2u ps=0 b=0 m=1} {XMG2 drain_n gate_n tail vss sg13_lv_nmos L=1.3e-07 W=5e-06 ng=1 AS=9.5e-13 AD=9.5e-13 PS=5.38e-06 PD=5.38e-06} {XMG3 tail gate_n tail vss sg13_lv_nmos L=2.5e-07 W=2e-06 ng=1 AS=5e-13 AD=5e-13 PS=3e-06 PD=3e-06}}

test extract-3 {without merge every finger is its own device, and the ports are read} -body {
    set found [devices::read [deck deck_fingers.cir] 0]
    list [llength [dict get $found devices]] [lindex [dict get $found devices] 1] [dict get $found ports]
} -result {6 {XM2 tail gate_p drain_p vss sg13_lv_nmos L=0.13u W=5u AS=0.6p AD=0.95p PS=4u PD=5.38u} {vss gate_p gate_n drain_p drain_n tail}}

test extract-4 {a finger without W fails} -body {
    devices::read [deck deck_no_width.cir] 1
} -returnCodes error -match glob -result {a sg13_lv_nmos without L or W*}

test extract-5 {a garbled value fails} -body {
    devices::read [deck deck_garbled.cir] 1
} -returnCodes error -result {cannot read the value 5..0u}

test extract-6 {a device line cut short fails} -body {
    devices::read [deck deck_short.cir] 0
} -returnCodes error -match glob -result {cannot read the device line*}

proc schematic {name} {
    set lines {}
    foreach line [deck $name] {
        if {[regexp {^[A-Za-z]} $line]} { lappend lines $line }
    }
    return $lines
}

test extract-8 {merged devices take the schematic's names; two schematic devices of one key name neither} -body {
    set names [devices::schematic_names [schematic schematic_pair.spice]]
    lmap device [dict get [devices::read [deck deck_fingers.cir] 1 $names] devices] { lindex $device 0 }
} -result {XR6 XM1 XM2 XMG3}

test extract-9 {a schematic MOS without l fails} -body {
    devices::schematic_names [schematic schematic_no_length.spice]
} -returnCodes error -result {the schematic's XM1 has no l}

test extract-10 {a merged device that would take a name already used fails} -body {
    set key [lindex [devices::finger {tail gate_n tail vss} sg13_lv_nmos {L=0.25u W=2u}] 0]
    devices::read [deck deck_fingers.cir] 1 [dict create $key XR6]
} -returnCodes error -result {two devices are named xr6}

test extract-7 {values with and without a unit} -body {
    lmap text {2.5u 3 1e-15 40f} { format %.4g [devices::value $text] }
} -result {2.5e-06 3 1e-15 4e-14}

cleanupTests
