# Testbench schematics and decks

namespace eval ::ilot::benches {
    variable here [file normalize [file dirname [info script]]]
    # Pins of xschem's own devices symbols, in the order that their format netlists them
    variable symbols {
        vsource {file devices/vsource.sym pins {p {0 -30} m {0 30}}}
        isource {file devices/isource.sym pins {p {0 -30} m {0 30}}}
        capa {file devices/capa.sym pins {p {0 -30} m {0 30}}}
        switch {file devices/switch_ngspice.sym pins {P {0 -30} M {0 30} CP {-40 0} CM {-40 20}}}
    }
    variable settings {set undo_type memory; set top_is_subckt 0; set lvs_netlist 0; set spiceprefix 1; set bespice_listen_port {}}
}

# Report a fault and stop, naming the file at fault
proc ::ilot::benches::fail {file message} {
    return -code error -errorcode {ILOT BENCHES} "$file: $message"
}

# Return the namespace that describes a sizing's testbenches, by its topology
proc ::ilot::benches::kind {sizing} {
    variable here
    set topology [expr {[dict exists $sizing topology] ? [dict get $sizing topology] : "folded_cascode"}]
    switch -- $topology {
        folded_cascode {
            if {[info commands ::ilot::benches::describe] eq ""} {
                source [file join [file dirname $here] topologies folded_cascode benches.tcl]
            }
            return ::ilot::benches
        }
        delta_vbe {
            if {[info commands ::ilot::tsense::benches::describe] eq ""} {
                source [file join [file dirname $here] topologies delta_vbe benches.tcl]
            }
            return ::ilot::tsense::benches
        }
        default {
            fail sizing "topology '$topology' has no testbenches"
        }
    }
}

# Return the benches that a sizing can drive, none when it holds no cell for its block
proc ::ilot::benches::wanted {file sizing} {
    set kind [kind $sizing]
    set names [set ${kind}::names]
    set ports [set ${kind}::ports]
    set block [dict get $sizing block]
    if {![dict exists $sizing cells $block]} {
        return {}
    }
    set found [dict get $sizing cells $block ports]
    if {$found ne $ports} {
        fail $file "block $block has ports {$found}, but the testbenches drive {$ports} in that order"
    }

    # Refuse a cmstep schedule or a readout before anything is written
    if {$kind ne "::ilot::benches"} {
        foreach name $names {
            try {
                ${kind}::describe $name $sizing
            } trap {ILOT BENCHES} message {
                fail $file $message
            }
        }
    }
    if {"cmstep" in $names} {
        if {![dict exists $sizing timing]} {
            fail $file "holds no timing, which the cmstep testbench takes its read schedule from"
        }
        try {
            schedule [dict get $sizing timing]
        } trap {ILOT BENCHES} message {
            fail $file $message
        }
    }
    return $names
}

# Format a number for a deck
proc ::ilot::benches::number {value} {
    return [format %.10g $value]
}








# Escape a value for a double-quoted xschem attribute
proc ::ilot::benches::quoted {value} {
    return "\"[string map {\\ \\\\ \" \\\" \{ \\\{ \} \\\}} $value]\""
}

# Return a wire led away from a pin, ended by a ground symbol or a net label
proc ::ilot::benches::lead {x y pin net label} {
    if {$net ne "GND"} {
        return [::ilot::xschem::labelled_wire $x $y $pin $net $label]
    }
    lassign $pin px py
    set dx [expr {abs($px) >= abs($py) ? ($px < 0 ? -40 : 40) : 0}]
    set dy [expr {$dx == 0 ? ($py < 0 ? -40 : 40) : 0}]
    set x1 [::ilot::xschem::number [expr {$x + $px}]]
    set y1 [::ilot::xschem::number [expr {$y + $py}]]
    set x2 [::ilot::xschem::number [expr {$x + $px + $dx}]]
    set y2 [::ilot::xschem::number [expr {$y + $py + $dy}]]
    set text "N $x1 $y1 $x2 $y2 {lab=GND}\n"
    append text "C {devices/gnd.sym} $x2 $y2 0 0 {name=$label lab=GND}\n"
    return $text
}

# Write a bench schematic from its description
proc ::ilot::benches::write_schematic {file description block block_pins} {
    variable symbols
    set text "v {xschem version=3.4.5 file_version=1.2}\n"
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
    set taken [lmap element [dict get $description elements] {lindex $element 0}]
    set labels 0

    # Place the block instances on the top row and the rest below, eight to a row
    set count 0
    set duts 0
    foreach element [dict get $description elements] {
        lassign $element name kind nets value
        if {$kind eq "dut"} {
            set x [expr {$duts * 400}]
            set y -300
            incr duts
            set pins $block_pins
            append text "C {$block.sym} $x $y 0 0 {name=$name}\n"
            set order [dict keys $block_pins]
        } else {
            set x [expr {($count % 8) * 200}]
            set y [expr {($count / 8) * 200}]
            incr count
            set symbol [dict get $symbols $kind]
            set pins [dict get $symbol pins]
            set attributes [list name=$name]
            if {$kind eq "switch"} {
                lappend attributes model=rsw
            } else {
                lappend attributes value=[quoted $value]
            }
            append text "C {[dict get $symbol file]} $x $y 0 0 {[join $attributes]}\n"
            set order [dict keys $pins]
        }
        foreach pin $order net $nets {
            set label [::ilot::xschem::fresh_name l [incr labels] $taken]
            lappend taken $label
            append text [lead $x $y [dict get $pins $pin] $net $label]
        }
    }

    # Show the analysis and measures below the circuit
    set y [expr {(($count + 7) / 8) * 200 + 100}]
    append text "C {devices/code_shown.sym} 0 $y 0 0 {name=control only_toplevel=true value=[quoted [dict get $description control]]}\n"
    ::ilot::xschem::write_file $file $text
}

# Write the bench schematics into a folder that holds the block's symbol
proc ::ilot::benches::write {folder sizing benches} {
    if {[llength $benches] == 0} {
        return
    }
    set block [dict get $sizing block]
    set block_pins [::ilot::xschem::symbol_pins [file join $folder $block.sym]]
    foreach name $benches {
        write_schematic [file join $folder bench_$name.sch] [[kind $sizing]::describe $name $sizing] $block $block_pins
    }
}

# Netlist one bench with xschem, give the deck its title line and check it
proc ::ilot::benches::netlist {rcfile folder sizing name} {
    variable settings
    set schematic [file join $folder bench_$name.sch]
    set spice [file join $folder bench_$name.spice]
    set log [file join $folder bench_$name.log]
    file delete -force $spice
    set status [catch {
        exec xschem -n -s -q -x -r --rcfile $rcfile --tcl $settings \
            -o $folder --netlist_filename bench_$name.spice $schematic \
            < /dev/null >& $log
    } message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail $schematic "xschem exited with status [lindex $code 2][::ilot::xschem::log_excerpt $log]"
        }
        fail $schematic "could not run xschem: $message"
    }
    if {![file isfile $spice]} {
        fail $schematic "xschem exited with success but wrote no netlist $spice[::ilot::xschem::log_excerpt $log]"
    }
    set description [[kind $sizing]::describe $name $sizing]
    set text [::ilot::xschem::read_file $spice netlist]
    ::ilot::xschem::write_file $spice "* [dict get $description title]\n$text"
    check_deck $spice $sizing $name
}

# Return the lines of a deck outside its subckt definitions, and the subckt names
proc ::ilot::benches::top_lines {spice} {
    set lines {}
    set subckts {}
    set inside 0
    foreach line [::ilot::xschem::logical_lines $spice] {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            lappend subckts [lindex $line 1]
            set inside 1
        } elseif {$word eq ".ends"} {
            set inside 0
        } elseif {!$inside} {
            lappend lines $line
        }
    }
    return [list $lines $subckts]
}

# Check a bench deck: its title, every element on its nets, no conditions of its own, its figures
proc ::ilot::benches::check_deck {spice sizing name} {
    set kind [kind $sizing]
    set conditions [set ${kind}::conditions]
    set figures [set ${kind}::figures]
    set block [dict get $sizing block]
    set description [${kind}::describe $name $sizing]
    set text [::ilot::xschem::read_file $spice deck]
    if {[string first "* [dict get $description title]\n" $text] != 0} {
        fail $spice "deck does not begin with its title line"
    }
    if {[regexp -line {^.*IS MISSING.*$} $text line]} {
        fail $spice "xschem could not find a symbol: [string trim $line]"
    }
    lassign [top_lines $spice] lines subckts

    # Hold the element lines to the description, and keep the control block aside
    set found {}
    set control 0
    foreach line $lines {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".control"} {
            set control 1
        } elseif {$word eq ".endc"} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {$word in {.param .lib .include .inc .temp .option .options}} {
            fail $spice "deck holds '$line', but the conditions, models and temperature come from the corner"
        } elseif {[string index $word 0] ne "."} {
            dict set found $word [lrange [::ilot::xschem::spice_words $line] 1 end]
        }
    }
    foreach element [dict get $description elements] {
        lassign $element element_name kind nets
        set key [string tolower [expr {$kind eq "dut" ? "x$element_name" : $element_name}]]
        if {![dict exists $found $key]} {
            fail $spice "element $key is missing"
        }
        set words [dict get $found $key]
        set got [lrange $words 0 [expr {[llength $nets] - 1}]]
        if {[string tolower $got] ne [string tolower $nets]} {
            fail $spice "element $key connects {$got}, not {$nets}"
        }
        if {$kind eq "dut" && [lindex $words [llength $nets]] ne $block} {
            fail $spice "element $key calls [lindex $words [llength $nets]], not $block"
        }
        dict unset found $key
    }
    if {[dict size $found] > 0} {
        fail $spice "deck holds elements that the bench does not describe: [dict keys $found]"
    }

    # Allow only the block and the cells it places as subckts
    set allowed [concat [list $block] [::ilot::xschem::placed_cells $sizing $block]]
    foreach subckt $subckts {
        if {$subckt ni $allowed} {
            fail $spice "deck defines subckt $subckt, which is not a cell of the block"
        }
    }
    foreach figure [dict get $figures $name] {
        if {![regexp -line "^\\s*print\\M.*\\m$figure\\M" $text]} {
            fail $spice "deck prints no $figure"
        }
    }
    foreach condition [dict get $conditions $name] {
        if {![regexp [format {\{[^\}]*\m%s\M} $condition] $text]} {
            fail $spice "deck does not take {$condition} from the corner"
        }
    }
}
