# Devices of the kit's LVS deck netlist, with the parallel fingers of each MOS merged on request

namespace eval devices {}

proc devices::value {text} {
    if {![regexp {^([0-9.eE+-]+)([munpf]?)$} $text -> number unit] || ![string is double -strict $number]} {
        error "cannot read the value $text"
    }
    return [expr {$number * [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $unit]}]
}

proc devices::si {number} {
    return [format %.6g $number]
}

# One finger's W, areas and perimeters, keyed by what must agree for fingers to be one device
proc devices::finger {nodes model parameters} {
    lassign $nodes drain gate source bulk
    set sums {W 0.0 AS 0.0 AD 0.0 PS 0.0 PD 0.0}
    set length ""
    foreach parameter $parameters {
        if {![regexp {^(\w+)=(\S+)$} $parameter -> name text]} {
            error "cannot read the parameter $parameter of a $model"
        }
        set name [string toupper $name]
        if {$name eq "L"} {
            set length [value $text]
        } elseif {[dict exists $sums $name]} {
            dict set sums $name [value $text]
        } elseif {$parameter ne "rfmode=0"} {
            error "unexpected parameter $parameter of a $model"
        }
    }
    if {$length eq "" || [dict get $sums W] == 0.0} {
        error "a $model without L or W: $parameters"
    }
    return [list [list $model $length $gate $bulk [lsort [list $drain $source]]] $length $sums]
}

# The schematic's MOS devices by the key that their merged fingers will have, from the lines of
# its subcircuit (continuations joined). Two devices of one key name neither.
proc devices::schematic_names {lines} {
    set names {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^XM} [lindex $words 0]] || [llength $words] < 6} continue
        lassign $words name drain gate source bulk model
        if {![string match sg13_*_?mos $model]} continue
        if {![regexp -nocase {\sl=(\S+)} $line -> length]} {
            error "the schematic's $name has no l"
        }
        set key [list $model [value $length] $gate $bulk [lsort [list $drain $source]]]
        dict set names $key [expr {[dict exists $names $key] ? "" : $name}]
    }
    return $names
}

# Reads the deck's lines (continuations joined) and returns the dictionary {ports devices nets}.
# With merge set, the fingers of one MOS (same model, length, gate, bulk and pair of diffusions)
# become one device of ng fingers, their areas and perimeters summed on the side each is drawn
# on. It takes its name from names (devices::schematic_names) where the schematic has exactly
# one device of its key, so that benches can probe it as in the schematic, and is XMG1, XMG2
# and so on otherwise.
proc devices::read {lines merge {names {}}} {
    set devices {}
    set nets {}
    set ports {}
    set fingers {}
    set order {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt* $line]} {
            set ports [lrange $words 2 end]
            continue
        }
        if {![regexp {^([MRC])\$(\d+)$} [lindex $words 0] -> kind number]} continue
        set count [expr {$kind eq "M" || $kind eq "C" ? 4 : 3}]
        if {[llength $words] < $count + 2} {
            error "cannot read the device line $line"
        }
        set nodes [lrange $words 1 $count]
        set model [lindex $words [expr {$count + 1}]]
        set parameters [lrange $words [expr {$count + 2}] end]
        foreach node $nodes { dict set nets $node 1 }

        if {!($merge && $kind eq "M" && [string match sg13_*_?mos $model])} {
            lappend devices "X$kind$number [join $nodes] $model [join $parameters]"
            continue
        }
        lassign [finger $nodes $model $parameters] key length sums
        if {![dict exists $fingers $key]} {
            lappend order $key
            dict set fingers $key [list $nodes $model $length 0 {W 0.0 AS 0.0 AD 0.0 PS 0.0 PD 0.0}]
        }
        lassign [dict get $fingers $key] first - - fingers_so_far total
        # a finger drawn the other way round brings its source side to the merged drain
        if {[lindex $first 0] ne [lindex $nodes 0]} {
            set sums [dict create W [dict get $sums W] AS [dict get $sums AD] AD [dict get $sums AS] \
                          PS [dict get $sums PD] PD [dict get $sums PS]]
        }
        dict for {name number} $sums { dict set total $name [expr {[dict get $total $name] + $number}] }
        dict set fingers $key [list $first $model $length [incr fingers_so_far] $total]
    }

    set merged 0
    foreach key $order {
        lassign [dict get $fingers $key] nodes model length count sums
        set name XMG[incr merged]
        if {[dict exists $names $key] && [dict get $names $key] ne ""} {
            set name [dict get $names $key]
        }
        set line "$name [join $nodes] $model L=[si $length] W=[si [dict get $sums W]] ng=$count"
        foreach parameter {AS AD PS PD} { append line " $parameter=[si [dict get $sums $parameter]]" }
        lappend devices $line
    }

    set seen {}
    foreach device $devices {
        set name [string tolower [lindex $device 0]]
        if {[dict exists $seen $name]} {
            error "two devices are named $name"
        }
        dict set seen $name 1
    }
    return [dict create ports $ports devices $devices nets $nets]
}
