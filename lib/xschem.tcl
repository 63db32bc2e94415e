# Xschem schematic writer and netlister

namespace eval ::ilot::xschem {
    variable here [file normalize [file dirname [info script]]]
    # Kit symbols
    variable symbols {
        nfet_g5v0d10v5 sky130_fd_pr/nfet_g5v0d10v5.sym
        pfet_g5v0d10v5 sky130_fd_pr/pfet_g5v0d10v5.sym
        pnp_05v5 sky130_fd_pr/pnp_05v5.sym
        res_xhigh_po sky130_fd_pr/res_xhigh_po.sym
    }
    # Each kit symbol's pin for a sizing pin, in the order of the kit's subckt
    variable symbol_pins {
        nfet_g5v0d10v5 {d D g G s S b B}
        pfet_g5v0d10v5 {d D g G s S b B}
        pnp_05v5 {c collector b base e emitter}
        res_xhigh_po {r0 M r1 P sub B}
    }
    # Keep undo in memory, because undo files on disk clash when many runs start at once.
    # Close the kit's TCP listener, which parallel runs would fight over.
    variable settings {set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1; set bespice_listen_port {}}
    variable files {sch sym spice}
}

source [file join $::ilot::xschem::here sizing.tcl]
source [file join $::ilot::xschem::here benches.tcl]

# Report a fault and stop, naming the file at fault
proc ::ilot::xschem::fail {file message} {
    return -code error -errorcode {ILOT XSCHEM} "$file: $message"
}

# Write and netlist every cell, replacing xschem/ only when all succeed
proc ::ilot::xschem::emit {build_dir} {
    variable files
    set build_dir [file normalize $build_dir]
    set sizing_file [file join $build_dir sizing.tcl]
    set sizing [::ilot::sizing::read $sizing_file]
    set kit_dir [kit_dir $sizing]
    set rcfile [file join $kit_dir xschemrc]
    if {![file isfile $rcfile]} {
        fail $rcfile "no xschemrc in the kit"
    }
    set cells [dict get $sizing cells]
    dict for {cell body} $cells {
        check_cell $sizing_file $cell $body
    }
    set benches [::ilot::benches::wanted $sizing_file $sizing]
    set partial [file join $build_dir xschem.partial]
    set final [file join $build_dir xschem]
    file delete -force $partial
    file mkdir $partial
    dict for {cell body} $cells {
        write_symbol [file join $partial $cell.sym] $sizing $cell
        write_schematic [file join $partial $cell.sch] $kit_dir $partial $sizing $cell
    }
    ::ilot::benches::write $partial $sizing $benches
    home_folder

    # Netlist from inside the folder, because xschem looks up a symbol
    # that is on no library path in its working folder
    set here [pwd]
    cd $partial
    try {
        dict for {cell body} $cells {
            netlist $rcfile $partial $sizing $cell
        }
        foreach bench $benches {
            ::ilot::benches::netlist $rcfile $partial $sizing $bench
        }
    } finally {
        cd $here
    }
    file mkdir $final
    set written {}
    dict for {cell body} $cells {
        relocate [file join $partial $cell.spice] $partial $final
        foreach extension $files {
            file rename -force [file join $partial $cell.$extension] [file join $final $cell.$extension]
        }
        lappend written [file join $final $cell.spice]
    }
    foreach bench $benches {
        relocate [file join $partial bench_$bench.spice] $partial $final
        foreach extension {sch spice} {
            file rename -force [file join $partial bench_$bench.$extension] [file join $final bench_$bench.$extension]
        }
        lappend written [file join $final bench_$bench.spice]
    }
    file delete -force $partial
    return $written
}

# Return the kit's xschem folder
proc ::ilot::xschem::kit_dir {sizing} {
    global env
    return [file join $env(PDK_ROOT) [dict get $sizing kit] libs.tech xschem]
}

# Check that a cell uses only names and devices this writer can draw
proc ::ilot::xschem::check_cell {file cell body} {
    variable symbols
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        fail $file "cell name '$cell' is not made of letters, digits and underscores"
    }
    foreach port [dict get $body ports] {
        if {![regexp {^[A-Za-z0-9_]+$} $port]} {
            fail $file "port '$port' of '$cell' is not made of letters, digits and underscores"
        }
    }
    dict for {name device} [dict get $body devices] {
        set type [dict get $device type]
        if {![dict exists $symbols $type]} {
            fail $file "device '$name' of '$cell' has type '$type', which the xschem writer can't draw yet (it draws [dict keys $symbols])"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            fail $file "device name '$name' of '$cell' is not made of letters, digits and underscores"
        }
        dict for {pin net} [dict get $device pins] {
            if {![regexp {^[A-Za-z0-9_]+$} $net]} {
                fail $file "net '$net' on pin $pin of device '$name' of '$cell' is not made of letters, digits and underscores"
            }
        }
    }
    dict for {name instance} [::ilot::sizing::instances $body] {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            fail $file "instance name '$name' of '$cell' is not made of letters, digits and underscores"
        }
    }
}

# Return every cell that a cell places, at any depth, in dict order
proc ::ilot::xschem::placed_cells {sizing cell} {
    set found {}
    dict for {name instance} [::ilot::sizing::instances [dict get $sizing cells $cell]] {
        set placed [dict get $instance cell]
        foreach below [concat [placed_cells $sizing $placed] [list $placed]] {
            if {$below ni $found} {
                lappend found $below
            }
        }
    }
    return [lmap name [dict keys [dict get $sizing cells]] {
        if {$name ni $found} continue
        set name
    }]
}

# Return the pins of a kit symbol as a dict name -> {x y}
proc ::ilot::xschem::symbol_pins {file} {
    set text [read_file $file "kit symbol"]
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 attributes]
                && [regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {[dict size $pins] == 0} {
        fail $file "kit symbol has no pins"
    }
    return $pins
}

# Format a number for a schematic attribute
proc ::ilot::xschem::number {value} {
    return [format %.12g [expr {double($value)}]]
}

# Return a name with the prefix that is not in taken
proc ::ilot::xschem::fresh_name {prefix index taken} {
    while {"$prefix$index" in $taken} {
        incr index
    }
    return $prefix$index
}

# Read a whole file, naming it on a failure
proc ::ilot::xschem::read_file {file what} {
    if {[catch {open $file r} channel]} {
        fail $file "can't read the $what: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Write a file in one go
proc ::ilot::xschem::write_file {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Write a cell's symbol in port order
proc ::ilot::xschem::write_symbol {file sizing cell} {
    set body [dict get $sizing cells $cell]
    set directions [::ilot::sizing::port_directions $sizing $cell]
    set left 0
    set right 0
    set pins {}
    foreach port [dict get $body ports] {
        set direction [dict get $directions $port]
        if {$direction eq "in"} {
            set y [expr {$left * 20}]
            incr left
            append pins "L 4 -80 $y -60 $y {}\n"
            append pins "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$port dir=$direction}\n"
            append pins "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            set y [expr {$right * 20}]
            incr right
            append pins "L 4 60 $y 80 $y {}\n"
            append pins "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$port dir=$direction}\n"
            append pins "T {$port} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
    }
    set bottom [expr {([tcl::mathfunc::max $left $right] - 1) * 20 + 20}]

    # Name the command on a comment line, which xschem skips on loading but drops on saving.
    # A first line that began with #! would make xschem take the file for a generator script.
    set text "# Written by: tclsh ilot.tcl emit xschem build/[dict get $sizing block]\n"
    append text "v {xschem version=3.4.5 file_version=1.2}\n"
    append text "G {}\n"
    append text "K {type=subcircuit\nformat=\"X@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"
    append text "P 4 5 -60 -20 60 -20 60 $bottom -60 $bottom -60 -20 {}\n"
    append text $pins
    append text "T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}\n"
    append text "T {@name} 0 [expr {$bottom + 5}] 0 0 0.2 0.2 {hcenter=true}\n"
    write_file $file $text
}

# Write a cell's schematic
proc ::ilot::xschem::write_schematic {file kit_dir partial sizing cell} {
    variable symbols
    set body [dict get $sizing cells $cell]
    set directions [::ilot::sizing::port_directions $sizing $cell]
    set devices [dict get $body devices]
    set taken [concat [dict keys $devices] [dict keys [::ilot::sizing::instances $body]]]
    set text "v {xschem version=3.4.5 file_version=1.2}\n"
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
    set index 0
    foreach port [dict get $body ports] {
        set symbol [dict get {in ipin out opin inout iopin} [dict get $directions $port]]
        set name [fresh_name p [incr index] $taken]
        lappend taken $name
        append text "C {devices/$symbol.sym} -300 [expr {$index * 30}] 0 0 {name=$name lab=$port}\n"
    }

    # Place the kit devices in rows of eight
    set labels 0
    set count 0
    dict for {name device} $devices {
        set x [expr {($count % 8) * 240}]
        set y [expr {($count / 8) * 200}]
        incr count
        set type [dict get $device type]
        set symbol [dict get $symbols $type]
        set pins [symbol_pins [file join $kit_dir $symbol]]
        append text "C {$symbol} $x $y 0 0 {[join [attributes $name $device]]}\n"
        dict for {pin net} [dict get $device pins] {
            set key [dict get $::ilot::xschem::symbol_pins $type $pin]
            if {![dict exists $pins $key]} {
                fail [file join $kit_dir $symbol] "kit symbol has no pin $key"
            }
            set label [fresh_name l [incr labels] $taken]
            lappend taken $label
            append text [labelled_wire $x $y [dict get $pins $key] $net $label]
        }
    }

    # Place the other cells in a row below, through their own symbols written beside this one
    set x 80
    set y [expr {(($count + 7) / 8) * 200 + 40}]
    dict for {name instance} [::ilot::sizing::instances $body] {
        set symbol [dict get $instance cell].sym
        set pins [symbol_pins [file join $partial $symbol]]
        append text "C {$symbol} $x $y 0 0 {name=$name}\n"
        foreach {pin net} [dict get $instance pins] {
            set label [fresh_name l [incr labels] $taken]
            lappend taken $label
            append text [labelled_wire $x $y [dict get $pins $pin] $net $label]
        }
        incr x 400
    }
    write_file $file $text
}

# Return the symbol attributes of a kit device
proc ::ilot::xschem::attributes {name device} {
    switch -- [dict get $device type] {
        pnp_05v5 {
            return [list name=$name model=[pnp_model $device] m=[format %d [dict get $device m]] spiceprefix=X]
        }
        res_xhigh_po {
            return [list name=$name W=[number [dict get $device w]] L=[number [dict get $device l]] \
                mult=[format %d [dict get $device m]] model=res_xhigh_po spiceprefix=X]
        }
        default {
            return [list name=$name L=[number [dict get $device l]] W=[number [dict get $device w]] \
                nf=[format %d [dict get $device nf]] mult=[format %d [dict get $device m]] \
                model=[dict get $device type] spiceprefix=X]
        }
    }
}

# Return the kit's model of a PNP unit, named by its emitter's width and length (pnp_05v5_W0p68L0p68)
proc ::ilot::xschem::pnp_model {device} {
    set size [string map {. p} "W[format %.2f [dict get $device w]]L[format %.2f [dict get $device l]]"]
    return pnp_05v5_$size
}

# Return a wire led away from a pin of a symbol placed at x y, labelled at its end
proc ::ilot::xschem::labelled_wire {x y pin net label} {
    lassign $pin px py
    # Lead the side pins of a generated symbol out sideways however low they sit
    if {abs($px) >= abs($py) || abs($px) >= 80} {
        set dx [expr {$px < 0 ? -40 : 40}]
        set dy 0
        set orientation [expr {$px < 0 ? "0 0" : "0 1"}]
    } else {
        set dx 0
        set dy [expr {$py < 0 ? -40 : 40}]
        set orientation [expr {$py < 0 ? "3 0" : "1 0"}]
    }
    set x1 [number [expr {$x + $px}]]
    set y1 [number [expr {$y + $py}]]
    set x2 [number [expr {$x + $px + $dx}]]
    set y2 [number [expr {$y + $py + $dy}]]
    set text "N $x1 $y1 $x2 $y2 {lab=$net}\n"
    append text "C {devices/lab_pin.sym} $x2 $y2 $orientation {name=$label sig_type=std_logic lab=$net}\n"
    return $text
}

# Make sure $HOME/.xschem exists: without it xschem may write no netlist
proc ::ilot::xschem::home_folder {} {
    global env
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        fail HOME "HOME is not set, and xschem needs a .xschem folder in it"
    }
    set folder [file join $env(HOME) .xschem]
    if {[catch {file mkdir $folder} message]} {
        fail $folder "can't make xschem's user folder: $message"
    }
}

# Netlist one cell's schematic with xschem and check the netlist
proc ::ilot::xschem::netlist {rcfile partial sizing cell} {
    variable settings
    set schematic [file join $partial $cell.sch]
    set spice [file join $partial $cell.spice]
    set log [file join $partial $cell.log]
    file delete -force $spice
    set start [clock seconds]
    set status [catch {
        exec xschem -n -s -q -x -r --rcfile $rcfile --tcl $settings \
            -o $partial --netlist_filename $cell.spice $schematic \
            < /dev/null >& $log
    } message options]
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                fail $schematic "xschem exited with status [lindex $code 2][log_excerpt $log]"
            }
            CHILDKILLED {
                fail $schematic "xschem was killed by [lindex $code 2][log_excerpt $log]"
            }
            default {
                fail $schematic "could not run xschem: $message"
            }
        }
    }
    if {![file isfile $spice]} {
        fail $schematic "xschem exited with success but wrote no netlist $spice[log_excerpt $log]"
    }
    if {[file mtime $spice] < $start} {
        fail $spice "netlist is older than this xschem run"
    }
    check_netlist $spice $sizing $cell
}

# Point the netlist's sch_path and sym_path comments away from xschem.partial
proc ::ilot::xschem::relocate {spice partial final} {
    set lines {}
    foreach line [split [read_file $spice netlist] \n] {
        foreach kind {sch_path sym_path} {
            set prefix "** $kind: $partial/"
            if {[string first $prefix $line] == 0} {
                set line "** $kind: $final/[string range $line [string length $prefix] end]"
            }
        }
        lappend lines $line
    }
    write_file $spice [join $lines \n]
}

# Return the lines of an xschem log that tell what went wrong
proc ::ilot::xschem::log_excerpt {log} {
    if {[catch {open $log r} channel]} {
        return ""
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set found [lsearch -all -inline -regexp -nocase $lines {error|not found|unable|missing|fail}]
    if {[llength $found] == 0} {
        set found [lrange $lines end end]
    }
    set found [lrange $found 0 2]
    if {[llength $found] == 0} {
        return " (see $log)"
    }
    return " ([join $found {; }]; see $log)"
}

# Check a cell's netlist against the sizing, with the subckts of the cells it places
proc ::ilot::xschem::check_netlist {spice sizing cell} {
    set text [read_file $spice netlist]
    if {[regexp -line {^.*IS MISSING.*$} $text line]} {
        fail $spice "xschem could not find a symbol: [string trim $line]"
    }
    set inside 0
    set subckts {}
    foreach line [logical_lines $spice] {
        set words [spice_words $line]
        set word [string tolower [lindex $words 0]]
        if {$word eq ".subckt"} {
            lappend subckts [lindex $words 1]
            set inside 1
        } elseif {$word eq ".ends"} {
            set inside 0
        } elseif {!$inside} {
            fail $spice "netlist holds more than the subckts: '$line'"
        }
    }
    set expected [concat [list $cell] [placed_cells $sizing $cell]]
    if {[lsort $subckts] ne [lsort $expected]} {
        fail $spice "netlist holds the subckts {$subckts}, not {$expected}"
    }
    foreach name $expected {
        check_subckt $spice $sizing $name
    }
}

# Check that a subckt holds exactly the devices and instances of its cell
proc ::ilot::xschem::check_subckt {spice sizing cell} {
    set body [dict get $sizing cells $cell]
    set ports [subckt_ports $spice $cell]
    if {$ports ne [dict get $body ports]} {
        fail $spice "subckt $cell has ports {$ports}, not the sizing's {[dict get $body ports]}"
    }

    # Allow only kit devices and subcircuit instances
    lassign [subckt_lines $spice $cell] header lines
    foreach line $lines {
        if {![string equal -nocase [string index $line 0] x]} {
            fail $spice "subckt $cell holds '$line', which is neither a kit device nor a subcircuit instance"
        }
    }

    set devices [dict get $body devices]
    set instances [::ilot::sizing::instances $body]
    set seen {}
    foreach line [subckt_devices $spice $cell] {
        set element [dict get $line name]
        set name [string range $element 1 end]
        if {$name in $seen} {
            fail $spice "subckt $cell holds $element twice"
        }
        lappend seen $name
        if {[dict exists $devices $name]} {
            check_device_line $spice $cell $line [dict get $devices $name]
        } elseif {[dict exists $instances $name]} {
            check_instance_line $spice $sizing $cell $line [dict get $instances $name]
        } else {
            fail $spice "subckt $cell holds $element, which is not in the sizing"
        }
    }
    foreach name [concat [dict keys $devices] [dict keys $instances]] {
        if {$name ni $seen} {
            set what [expr {[dict exists $devices $name] ? "device" : "instance"}]
            fail $spice "$what '$name' of '$cell' is missing from subckt $cell"
        }
    }
}

# Check a kit device line against its sizing entry
proc ::ilot::xschem::check_device_line {spice cell line device} {
    variable symbol_pins
    set where "device [dict get $line name] of subckt $cell"
    set type [dict get $device type]
    set model sky130_fd_pr__[expr {$type eq "pnp_05v5" ? [pnp_model $device] : $type}]
    if {[dict get $line model] ne $model} {
        fail $spice "$where has model [dict get $line model], not $model"
    }
    set order [dict keys [dict get $symbol_pins $type]]
    set nets [lmap pin $order {dict get $device pins $pin}]
    if {[dict get $line nodes] ne $nets} {
        fail $spice "$where connects {[dict get $line nodes]}, not {$nets} ($order)"
    }
    set params [dict get $line params]
    set checked [dict get {nfet_g5v0d10v5 {w w l l nf nf m mult} pfet_g5v0d10v5 {w w l l nf nf m mult}
        pnp_05v5 {m m} res_xhigh_po {w w l l m mult}} $type]
    foreach {key param} $checked {
        if {![dict exists $params $param]} {
            fail $spice "$where has no $param"
        }
        set value [dict get $params $param]
        set want [dict get $device $key]
        if {![string is double -strict $value] || abs($value - $want) > 1e-9 * abs($want)} {
            fail $spice "$where has $param=$value, not $want"
        }
    }
}

# Check a subcircuit instance line against its sizing entry
proc ::ilot::xschem::check_instance_line {spice sizing cell line instance} {
    set where "instance [dict get $line name] of subckt $cell"
    set placed [dict get $instance cell]
    if {[dict get $line model] ne $placed} {
        fail $spice "$where calls [dict get $line model], not $placed"
    }
    set nets [lmap port [dict get $sizing cells $placed ports] {
        dict get $instance pins $port
    }]
    if {[dict get $line nodes] ne $nets} {
        fail $spice "$where connects {[dict get $line nodes]}, not {$nets} ([dict get $sizing cells $placed ports])"
    }
}

# Return a SPICE file's logical lines, without comments
proc ::ilot::xschem::logical_lines {file} {
    set text [read_file $file netlist]
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $trimmed
        }
    }
    return $lines
}

# Split a SPICE line into words, keeping 'quoted expressions' whole
proc ::ilot::xschem::spice_words {line} {
    return [regexp -all -inline {(?:[^\s']|'[^']*')+} $line]
}

# Return the logical lines of a subckt: its header and its body
proc ::ilot::xschem::subckt_lines {spice_file cell} {
    set lines [logical_lines $spice_file]
    set header -1
    set index 0
    foreach line $lines {
        set words [spice_words $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            set header $index
            break
        }
        incr index
    }
    if {$header < 0} {
        fail $spice_file "no .subckt $cell"
    }
    set body {}
    foreach line [lrange $lines [expr {$header + 1}] end] {
        if {[string equal -nocase [lindex [spice_words $line] 0] .ends]} {
            return [list [lindex $lines $header] $body]
        }
        lappend body $line
    }
    fail $spice_file "subckt $cell has no .ends"
}

# Return the port list of the .subckt line of a cell
proc ::ilot::xschem::subckt_ports {spice_file cell} {
    lassign [subckt_lines $spice_file $cell] header
    set ports {}
    foreach word [lrange [spice_words $header] 2 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]
                || [string index $word 0] in {$ ;}} {
            break
        }
        lappend ports $word
    }
    return $ports
}

# Return a subckt's X instances as dicts of name, nodes, model and params
proc ::ilot::xschem::subckt_devices {spice_file cell} {
    lassign [subckt_lines $spice_file $cell] header body
    set devices {}
    foreach line $body {
        set words [spice_words $line]
        if {![string equal -nocase [string index [lindex $words 0] 0] x]} {
            continue
        }
        set positional {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        lappend devices [dict create name [lindex $words 0] \
            nodes [lrange $positional 0 end-1] model [lindex $positional end] \
            params $params]
    }
    return $devices
}
