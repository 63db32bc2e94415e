# Pin use and direction of the LEF views

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Each OTA pin's direction and use, as place and route must read them
set expected {
    vdd {direction INOUT use POWER}
    vss {direction INOUT use GROUND}
    ibias {direction INPUT use ANALOG}
    inp {direction INPUT use ANALOG}
    inn {direction INPUT use ANALOG}
    out {direction OUTPUT use ANALOG}
}

# Return each pin of a LEF macro with its direction and use, none where the file gives none
proc lef_pins {file} {
    if {![file isfile $file]} {
        error "$file: no such LEF"
    }
    set pins {}
    set pin ""
    set number 0
    foreach line [split [slurp $file] \n] {
        incr number
        set word [lindex [regexp -inline {\S+} $line] 0]
        if {$word eq "PIN"} {
            if {$pin ne ""} {
                error "$file: line $number: PIN inside PIN $pin"
            }
            if {![regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} {
                error "$file: line $number: unparsed PIN line"
            }
            if {[dict exists $pins $pin]} {
                error "$file: line $number: PIN $pin is given twice"
            }
            dict set pins $pin {direction none use none}
        } elseif {$word in {DIRECTION USE} && $pin ne ""} {
            if {![regexp {^\s*(DIRECTION|USE)\s+([A-Z]+)\s*;\s*$} $line -> key value]} {
                error "$file: line $number: unparsed $word line"
            }
            dict set pins $pin [string tolower $key] $value
        } elseif {$word eq "END" && $pin ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $pin} {
            set pin ""
        }
    }
    if {$pin ne ""} {
        error "$file: PIN $pin has no END"
    }
    if {[dict size $pins] == 0} {
        error "$file: has no PIN"
    }
    return $pins
}

# Return each pin whose direction or use differs from the expected, or that is missing or extra
proc pin_faults {file expected} {
    set pins [lef_pins $file]
    set faults {}
    dict for {pin want} $expected {
        if {![dict exists $pins $pin]} {
            lappend faults "$pin missing"
        } elseif {[dict get $pins $pin] ne $want} {
            lappend faults "$pin [dict get $pins $pin]"
        }
    }
    foreach pin [dict keys $pins] {
        if {![dict exists $expected $pin]} {
            lappend faults "$pin extra"
        }
    }
    return $faults
}

# Write a LEF of one macro with the given pin lines
proc lef_case {name pins} {
    set text "VERSION 5.7 ;\nMACRO cell\n  CLASS BLOCK ;\n"
    foreach {pin lines} $pins {
        append text "  PIN $pin\n"
        foreach line $lines {
            append text "    $line ;\n"
        }
        append text "    PORT\n      LAYER met3 ;\n        RECT 0.000 0.000 0.400 0.400 ;\n    END\n  END $pin\n"
    }
    append text "END cell\nEND LIBRARY\n"
    return [spill [file join [makeDirectory lef_$name] cell.lef] $text]
}

# Give every expected pin its lines, with some replaced
proc lef_lines {replace} {
    set pins {}
    dict for {pin want} $::expected {
        dict set pins $pin [list "DIRECTION [dict get $want direction]" "USE [dict get $want use]"]
    }
    return [dict merge $pins $replace]
}

set views [lsort [glob -nocomplain -directory [file join $root views] *.lef]]

test lef-1.1 {both OTAs have a committed LEF view} -body {
    lmap view $views {file tail $view}
} -result {lrx_icmfb.lef rx_icmfb.lef}

foreach view $views {
    test lef-1.2.[file rootname [file tail $view]] "[file tail $view]: supplies are power and ground, and every pin has its direction" -body {
        pin_faults $view $expected
    } -result {}
}

test lef-2.1 {the expected pins pass} -body {
    pin_faults [lef_case good [lef_lines {}]] $expected
} -result {}

test lef-2.2 {pins without use or direction are named} -body {
    pin_faults [lef_case bare [lef_lines {vdd {} out {{USE ANALOG}}}]] $expected
} -result {{vdd direction none use none} {out direction none use ANALOG}}

test lef-2.3 {swapped supplies are both named} -body {
    pin_faults [lef_case swapped [lef_lines {vdd {{DIRECTION INOUT} {USE GROUND}} vss {{DIRECTION INOUT} {USE POWER}}}]] $expected
} -result {{vdd direction INOUT use GROUND} {vss direction INOUT use POWER}}

test lef-2.4 {an output taken for an input and an input for an output are both named} -body {
    pin_faults [lef_case reversed [lef_lines {inp {{DIRECTION OUTPUT} {USE ANALOG}} out {{DIRECTION INPUT} {USE ANALOG}}}]] $expected
} -result {{inp direction OUTPUT use ANALOG} {out direction INPUT use ANALOG}}

test lef-2.5 {a missing pin and an extra pin are named} -body {
    set pins [dict remove [lef_lines {extra {{DIRECTION INPUT} {USE ANALOG}}}] ibias]
    pin_faults [lef_case renamed $pins] $expected
} -result {{ibias missing} {extra extra}}

test lef-3.1 {a missing LEF fails} -body {
    lef_pins [file join [makeDirectory lef_absent] cell.lef]
} -returnCodes error -match glob -result {*cell.lef: no such LEF}

test lef-3.2 {a PIN without its END fails} -body {
    set file [lef_case open [lef_lines {}]]
    spill $file [string map {"END vdd\n" ""} [slurp $file]]
    lef_pins $file
} -returnCodes error -match glob -result {*: PIN inside PIN vdd}

test lef-3.3 {a pin given twice fails} -body {
    set file [lef_case twice [lef_lines {}]]
    spill $file [string map {"END cell\n" "  PIN vdd\n  END vdd\nEND cell\n"} [slurp $file]]
    lef_pins $file
} -returnCodes error -match glob -result {*: PIN vdd is given twice}

test lef-3.4 {a direction line without a value fails} -body {
    lef_pins [lef_case garbled [lef_lines {inn {DIRECTION}}]]
} -returnCodes error -match glob -result {*: unparsed DIRECTION line}

test lef-3.5 {a LEF without pins fails} -body {
    lef_pins [lef_case empty {}]
} -returnCodes error -match glob -result {*cell.lef: has no PIN}

test lef-3.6 {a file cut inside a pin fails} -body {
    set file [lef_case cut [lef_lines {}]]
    spill $file [string range [slurp $file] 0 [string first "END vdd" [slurp $file]]-1]
    lef_pins $file
} -returnCodes error -match glob -result {*: PIN vdd has no END}

finish
