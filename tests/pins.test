# Port check of drawn cells

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib pins.tcl]
set cases [file join $root tests cases pins]
set good [slurp [file join $cases rx_icmfb_pair.mag]]

# Make a build folder with the pair's sizing, netlist and a given layout text
proc build_with {name layout} {
    set build [makeDirectory $name]
    file mkdir [file join $build layout] [file join $build xschem]
    file copy -force [file join $::root tests cases rx_icmfb_pair.sizing.tcl] [file join $build sizing.tcl]
    file copy -force [file join $::cases rx_icmfb_pair.spice] [file join $build xschem rx_icmfb_pair.spice]
    if {$layout ne ""} {
        spill [file join $build layout rx_icmfb_pair.mag] $layout
    }
    return $build
}

test pins-1.1 {the layout's ports in index order} -body {
    ::ilot::pins::layout_ports [file join $cases rx_icmfb_pair.mag]
} -result {inp inn dp dn tail vss}

test pins-1.2 {ports that match the schematic pass} -body {
    ::ilot::pins::check [build_with pins_good $good]
} -result rx_icmfb_pair

test pins-2.1 {a missing port label fails and names it} -body {
    ::ilot::pins::check [build_with pins_missing [regsub {rlabel metal3 3500 0 3580 80 0 tail\nport 5 nsew\n} $good {}]]
} -returnCodes error -match glob -result {*rx_icmfb_pair.mag: ports {inp inn dp dn vss} differ from the schematic's {inp inn dp dn tail vss} (missing {tail}, extra {})}

test pins-2.2 {two ports in swapped order fail} -body {
    ::ilot::pins::check [build_with pins_swapped [string map {"0 inp\nport 1" "0 inp\nport 2" "0 inn\nport 2" "0 inn\nport 1"} $good]]
} -returnCodes error -match glob -result {*ports {inn inp dp dn tail vss} differ from the schematic's*(missing {}, extra {})}

test pins-2.3 {an extra port fails and names it} -body {
    ::ilot::pins::check [build_with pins_extra [string map {"<< end >>" "rlabel metal3 0 0 80 80 0 vdd\nport 7 nsew\n<< end >>"} $good]]
} -returnCodes error -match glob -result {*(missing {}, extra {vdd})}

test pins-2.4 {a port index given twice fails} -body {
    ::ilot::pins::layout_ports [spill [file join [makeDirectory pins_twice] twice.mag] [string map {"port 2 nsew" "port 1 nsew"} $good]]
} -returnCodes error -match glob -result {*twice.mag: port index 1 is given to both inp and inn}

test pins-2.5 {a layout without ports fails} -body {
    ::ilot::pins::check [build_with pins_none "magic\ntech sky130A\n<< end >>\n"]
} -returnCodes error -match glob -result {*rx_icmfb_pair.mag: has no ports}

test pins-2.6 {a missing layout fails} -body {
    ::ilot::pins::check [build_with pins_absent ""]
} -returnCodes error -match glob -result {*rx_icmfb_pair.mag: no such layout}

finish
