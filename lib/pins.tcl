# Port check of drawn cells

namespace eval ::ilot::pins {}

foreach library {sizing xschem} {
    if {[info commands ::ilot::${library}::read] eq "" && [info commands ::ilot::${library}::emit] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $library.tcl]
    }
}

# Report a fault and stop, naming the file at fault
proc ::ilot::pins::fail {file message} {
    return -code error -errorcode {ILOT PINS} "$file: $message"
}

# Return the ports of a Magic cell in their index order
proc ::ilot::pins::layout_ports {file} {
    if {![file isfile $file]} {
        fail $file "no such layout"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set ports {}
    foreach {-> name index} [regexp -all -inline {[rf]label \S+ (?:s )?-?\d+ -?\d+ -?\d+ -?\d+ [^\n]*?(\S+)\nport (\d+)} $text] {
        if {[dict exists $ports $index]} {
            fail $file "port index $index is given to both [dict get $ports $index] and $name"
        }
        dict set ports $index $name
    }
    if {[dict size $ports] == 0} {
        fail $file "has no ports"
    }
    set ordered {}
    foreach index [lsort -integer [dict keys $ports]] {
        lappend ordered [dict get $ports $index]
    }
    return $ordered
}

# Hold the ports of every drawn cell of a build to its schematic's, in order
proc ::ilot::pins::check {build} {
    set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
    set checked {}
    dict for {cell body} [dict get $sizing cells] {
        set layout [file join $build layout $cell.mag]
        set netlist [file join $build xschem $cell.spice]
        if {![file isfile $netlist]} {
            fail $netlist "no netlist of $cell"
        }
        set drawn [layout_ports $layout]
        set schematic [::ilot::xschem::subckt_ports $netlist $cell]
        if {$drawn ne $schematic} {
            set missing [lmap port $schematic {expr {$port in $drawn ? [continue] : $port}}]
            set extra [lmap port $drawn {expr {$port in $schematic ? [continue] : $port}}]
            fail $layout "ports {$drawn} differ from the schematic's {$schematic} (missing {$missing}, extra {$extra})"
        }
        puts "ports of $cell: [llength $drawn] labelled in the schematic's order"
        lappend checked $cell
    }
    return $checked
}
