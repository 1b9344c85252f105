# Extracted netlist of a drawn block: devices from the kit's LVS deck, wiring capacitance from Magic
#   tclsh layout/extract.tcl LAYOUT.gds TOP TARGET.spice [-merge] [-ports SCHEMATIC.spice] [DEVICE_CELL ...]
#
# -ports puts the pins in the schematic's order, so that the level above can take the block, and
# with -merge names each merged device after the schematic's device of the same terminals.
# Magic does not know sg13_hv_svaricap, so the devices, varactors included, are taken from the
# kit's KLayout LVS deck, which reads their terminals, w, l and Nx from the drawn shapes. Magic
# adds the capacitance of the wires between the labelled nets (no resistance). The cells named
# after TARGET are devices whose own metal belongs to their model, as inside a MOS that Magic
# knows, so they are emptied before Magic extracts.

set device_cells [lassign $argv gds top target]
set schematic ""
set merge 0
set usage "usage: tclsh layout/extract.tcl LAYOUT.gds TOP TARGET.spice \[-merge\] \[-ports SCHEMATIC.spice\] \[DEVICE_CELL ...\]"
while {[string match -* [lindex $device_cells 0]]} {
    set device_cells [lassign $device_cells option]
    switch -- $option {
        -merge { set merge 1 }
        -ports {
            set device_cells [lassign $device_cells schematic]
            if {$schematic eq ""} { puts stderr $usage ; exit 2 }
        }
        default { puts stderr $usage ; exit 2 }
    }
}
if {$target eq ""} {
    puts stderr $usage
    exit 2
}
set gds [file normalize $gds]
set target [file normalize $target]
set work [file normalize [file join [file dirname $target] ${top}_extraction]]
file delete -force $work
file mkdir $work
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]

proc run {log args} {
    if {[catch {exec {*}$args < /dev/null >& $log}]} {
        puts stderr "failed: [join $args] (see $log)"
        exit 1
    }
}

proc read_lines {path} {
    set file [open $path]
    set text [read $file]
    close $file
    # join continuation lines
    return [split [regsub -all {\n\+} $text " "] "\n"]
}

# Devices, by the kit's LVS deck
set deck [file join $kit klayout tech lvs sg13g2.lvs]
set options [list input=$gds topcell=$top target_netlist=$work/deck.cir report=$work/deck.lvsdb \
                 run_mode=flat thr=1 net_only=true no_simplify=true top_lvl_pins=true]
set command [list klayout -b -r $deck]
foreach option $options { lappend command -rd $option }
run $work/deck.log {*}$command

# The schematic's subcircuit: its ports, the words its devices use, and its device lines
set wanted ""
set used {}
set schematic_lines {}
if {$schematic ne ""} {
    set inside 0
    foreach line [read_lines $schematic] {
        if {[regexp -nocase "^\\.subckt\\s+$top\\s+(.*)$" $line -> wanted]} {
            set inside 1
        } elseif {$inside && [string match -nocase .ends* $line]} {
            break
        } elseif {$inside && [regexp {^[A-Za-z]} $line]} {
            lappend schematic_lines $line
            foreach word [regexp -all -inline {\S+} $line] { dict set used $word 1 }
        }
    }
    if {$wanted eq ""} {
        puts stderr "$schematic has no .subckt $top"
        exit 1
    }
}

# With -merge, the parallel fingers of each MOS become one device of ng fingers, as LVS merges
# them and as the schematics give them, because ngspice's time grows with the device count.
# The kit's model card divides the fringe capacitance by ng, so merged fingers carry less gate
# capacitance than the same fingers apart (doc/layout.rst).
source [file join [file dirname [file normalize [info script]]] devices.tcl]
if {[catch {devices::read [read_lines $work/deck.cir] $merge [devices::schematic_names $schematic_lines]} found]} {
    puts stderr "$found (in $work/deck.cir)"
    exit 1
}
set ports [dict get $found ports]
set devices [dict get $found devices]
set nets [dict get $found nets]
if {[llength $devices] == 0} {
    puts stderr "the LVS deck found no device in $top (see $work/deck.log)"
    exit 1
}
foreach node [dict keys $nets] {
    if {[string match {$*} $node] || [string match {\\$*} $node]} {
        puts stderr "net $node of $top has no label; label it in the layout so that both extractions name it"
        exit 1
    }
}

# Wiring capacitance, by Magic on the flattened layout
set emptied ""
foreach cell $device_cells {
    append emptied "if {\[cellname list exists $cell\] == 0} { error {no cell $cell} }\nload $cell\nselect top cell\nerase *\n"
}
set script [open $work/magic.tcl w]
puts $script "drc off
gds read $gds
${emptied}load $top
select top cell
expand
flatten ${top}_flat
load ${top}_flat
cd $work
extract do local
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o magic.spice
quit -noprompt"
close $script
run $work/magic.log magic -dnull -noconsole -rcfile [file join $kit magic ihp-sg13g2.magicrc] $work/magic.tcl
# Magic ends with status 0 even when the script stops on an error
if {![file exists $work/magic.spice]} {
    puts stderr "Magic wrote no netlist (see $work/magic.log)"
    exit 1
}

set capacitors {}
set wire -1
set kept 0.0
set dropped 0.0
foreach line [read_lines $work/magic.spice] {
    # Magic marks a capacitor to the substrate '$ **FLOATING'
    set words [regexp -all -inline {\S+} [regsub {\s\$.*} $line ""]]
    if {![string match C* [lindex $words 0]] || [llength $words] != 4} continue
    lassign $words name a b text
    if {[catch {devices::value $text} farads]} {
        puts stderr "$farads (in $work/magic.spice)"
        exit 1
    }
    # Pieces of metal on no labelled net (the resistor's own poly, for one) are dropped.
    if {[dict exists $nets $a] && [dict exists $nets $b] && $a ne $b} {
        lappend capacitors [concat [lsort [list $a $b]] $farads]
        set kept [expr {$kept + $farads}]
    } else {
        set dropped [expr {$dropped + $farads}]
    }
}

# Magic lists the capacitors in another order on each build, and ngspice's rounding follows
# the order of the elements, so they are sorted to make two builds simulate alike.
set capacitors [lmap capacitor [lsort -index 1 [lsort -index 0 $capacitors]] {
    lassign $capacitor a b farads
    format "Cw%d %s %s %.6g" [incr wire] $a $b $farads
}]

# The level above instantiates the block by the schematic's ports, so they come in its order,
# and labelled inner nets that the deck brought out as pins stay inside.
if {$schematic ne ""} {
    # a port that no device of the schematic uses (the buffer's bias_p) has no pin to draw
    foreach port $wanted {
        if {$port ni $ports && [dict exists $used $port]} {
            puts stderr "port $port of the schematic is not a pin of the drawn $top"
            exit 1
        }
    }
    set ports $wanted
}

set file [open $target w]
puts $file "* $top, extracted: devices by the kit's LVS deck, wire capacitance by Magic"
puts $file [format "* %.4g fF of wiring kept, %.4g fF on unlabelled pieces dropped" [expr {$kept * 1e15}] [expr {$dropped * 1e15}]]
puts $file ".subckt $top [join $ports]"
puts $file [join $devices "\n"]
puts $file [join $capacitors "\n"]
puts $file ".ends $top"
close $file
puts [format "%s: %d devices, %d capacitors, %.4g fF kept, %.4g fF dropped" \
          $target [llength $devices] [llength $capacitors] [expr {$kept * 1e15}] [expr {$dropped * 1e15}]]
