# Tests of the xschem writer

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set here [file join $root tests]
source [file join $root lib xschem.tcl]
set case [file join $here cases rx_icmfb_pair.sizing.tcl]
set cell rx_icmfb_pair

# Return a fresh empty folder in the scratch folder
set folders 0
proc fresh_folder {} {
    makeDirectory xschem_[incr ::folders]
}

# Return a build folder whose sizing file is the case file
proc case_build {} {
    global case
    set build [fresh_folder]
    file copy $case [file join $build sizing.tcl]
    return $build
}

# Return a build folder whose sizing file sets the given dict
proc dict_build {sizing} {
    set build [fresh_folder]
    spill [file join $build sizing.tcl] "# Test sizing\nset sizing [list $sizing]\n"
    return $build
}

# Put a fake xschem running the given shell body first on PATH
proc fake_xschem {body} {
    global env saved_path
    set bin [fresh_folder]
    spill [file join $bin xschem] "#!/bin/sh\n$body\n"
    file attributes [file join $bin xschem] -permissions 0755
    set saved_path $env(PATH)
    set env(PATH) $bin:$env(PATH)
}

# Take the fake xschem off PATH, if it is on
proc real_xschem {} {
    global env saved_path
    if {[info exists saved_path]} {
        set env(PATH) $saved_path
        unset saved_path
    }
}

# Return the error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test xschem-1.1 {the subckt ports follow the sizing's port order} -setup {
    set build [case_build]
} -body {
    ::ilot::xschem::emit $build
    set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
    set want [dict get $sizing cells $cell ports]
    set got [::ilot::xschem::subckt_ports [file join $build xschem $cell.spice] $cell]
    expr {$got eq $want ? "same" : "got {$got}, want {$want}"}
} -result same

test xschem-1.2 {two device lines with total width, fingers, length, mult and model} -setup {
    set build [case_build]
} -body {
    ::ilot::xschem::emit $build
    set spice [file join $build xschem $cell.spice]
    lassign [::ilot::xschem::subckt_lines $spice $cell] header body
    set report [list lines [llength $body]]
    foreach device [::ilot::xschem::subckt_devices $spice $cell] {
        set params [dict get $device params]
        lappend report [dict get $device model] \
            [expr {[dict get $params w] == 112}] \
            [expr {[dict get $params nf] == 28}] \
            [expr {[dict get $params l] == 1.2}] \
            [expr {[dict get $params mult] == 1}]
    }
    set report
} -result {lines 2 sky130_fd_pr__nfet_g5v0d10v5 1 1 1 1 sky130_fd_pr__nfet_g5v0d10v5 1 1 1 1}

test xschem-1.3 {the pair devices connect the sizing's nets} -setup {
    set build [case_build]
} -body {
    ::ilot::xschem::emit $build
    set nodes {}
    foreach device [::ilot::xschem::subckt_devices [file join $build xschem $cell.spice] $cell] {
        lappend nodes [dict get $device name] [dict get $device nodes]
    }
    set nodes
} -result {Xm1 {dp inp tail vss} Xm2 {dn inn tail vss}}

test xschem-1.4 {schematic, symbol pins in port order, no wrapper, no partial folder} -setup {
    set build [case_build]
} -body {
    ::ilot::xschem::emit $build
    set folder [file join $build xschem]
    set pins [regexp -all -inline -line {^B 5 .*name=(\S+)} [slurp [file join $folder $cell.sym]]]
    set report [list [file isfile [file join $folder $cell.sch]]]
    lappend report [lmap {line name} $pins {set name}]
    lappend report [file exists [file join $build xschem.partial]]
    set controls {}
    foreach line [::ilot::xschem::logical_lines [file join $folder $cell.spice]] {
        set word [string tolower [lindex $line 0]]
        if {[string index $word 0] eq "."} {
            lappend controls $word
        }
    }
    lappend report $controls
} -result {1 {inp inn dp dn tail vss} 0 {.subckt .ends}}

test xschem-2.1 {a garbled sizing file fails, naming it, and leaves xschem/ untouched} -setup {
    set build [case_build]
} -body {
    ::ilot::xschem::emit $build
    set spice [file join $build xschem $cell.spice]
    set before [slurp $spice]
    set sizing_file [file join $build sizing.tcl]
    spill $sizing_file "set sizing \{format 1 kit\n"
    set message [message_of {::ilot::xschem::emit $build}]
    list [string first $sizing_file $message] [expr {[slurp $spice] eq $before}] \
        [file exists [file join $build xschem.partial]]
} -result {0 1 0}

test xschem-2.2 {a device of unknown type fails, naming the file and the type} -setup {
    set sizing [::ilot::sizing::read $case]
    dict set sizing cells $cell devices m2 type nfet_bogus
    set build [dict_build $sizing]
} -body {
    message_of {::ilot::xschem::emit $build}
} -match glob -result "[file join * sizing.tcl]: device 'm2' of '$cell' has unknown device type 'nfet_bogus'*"

test xschem-2.3 {a pnp device is drawn and netlisted as the kit's model of its emitter size} -setup {
    set sizing [::ilot::sizing::read $case]
    dict set sizing cells $cell devices q1 \
        {type pnp_05v5 role ref w 3.4 wf 3.4 nf 1 l 3.4 m 1 pins {c vss b vss e tail}}
    set build [dict_build $sizing]
} -body {
    list [message_of {::ilot::xschem::emit $build}] \
        [regexp -line {^Xq1 vss vss tail sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1} [slurp [file join $build xschem $cell.spice]]]
} -result {{no error} 1}

test xschem-2.4 {a missing sizing file fails, naming it} -setup {
    set build [fresh_folder]
} -body {
    message_of {::ilot::xschem::emit $build}
} -match glob -result "[file join * sizing.tcl]: no such sizing file"

test xschem-2.5 {xschem exiting with success but writing nothing fails and keeps xschem/} -setup {
    set build [case_build]
} -body {
    ::ilot::xschem::emit $build
    set spice [file join $build xschem $cell.spice]
    set before [slurp $spice]
    fake_xschem "exit 0"
    set message [message_of {::ilot::xschem::emit $build}]
    list [string match "*$cell.sch: xschem exited with success but wrote no netlist*" $message] \
        [expr {[slurp $spice] eq $before}]
} -cleanup {
    real_xschem
} -result {1 1}

test xschem-2.6 {xschem exiting with failure fails with its status} -setup {
    set build [case_build]
} -body {
    fake_xschem "echo 'Error: something broke' >&2; exit 3"
    set message [message_of {::ilot::xschem::emit $build}]
    list $message [file exists [file join $build xschem]]
} -cleanup {
    real_xschem
} -match glob -result [list "*$cell.sch: xschem exited with status 3 (Error: something broke; see *)" 0]

test xschem-3.1 {subckt_ports joins continuation lines and stops at parameters} -setup {
    set spice [file join [fresh_folder] cont.spice]
    spill $spice "* comment\n.subckt other a b\n.ends\n.SUBCKT cont a b\n* between\n+ c\n+ d w=1\nx1 a b c d other\n.ends\n"
} -body {
    ::ilot::xschem::subckt_ports $spice cont
} -result {a b c d}

test xschem-3.2 {subckt_ports fails on a missing cell, naming the file} -setup {
    set spice [file join [fresh_folder] none.spice]
    spill $spice ".subckt other a b\n.ends\n"
} -body {
    message_of {::ilot::xschem::subckt_ports $spice cont}
} -match glob -result "*none.spice: no .subckt cont"

set whole_case [file join $here cases rx_icmfb.sizing.tcl]
set block rx_icmfb

# Return a build folder whose sizing file is the whole OTA case
proc whole_build {} {
    global whole_case
    set build [fresh_folder]
    file copy $whole_case [file join $build sizing.tcl]
    return $build
}

# Copy a netlist with one substitution and return the copy
proc edited_netlist {spice from to} {
    set text [slurp $spice]
    if {[string first $from $text] < 0} {
        error "'$from' is not in $spice"
    }
    set copy [file join [fresh_folder] [file tail $spice]]
    spill $copy [string map [list $from $to] $text]
    return $copy
}

puts "emitting the whole OTA case once for the tests that read it"
set whole [whole_build]
::ilot::xschem::emit $whole
set whole_sizing [::ilot::sizing::read [file join $whole sizing.tcl]]
set top_spice [file join $whole xschem $block.spice]

test xschem-4.1 {the whole OTA writes both cells, and both netlists pass the check} -body {
    set report {}
    foreach cell {rx_icmfb_pair rx_icmfb} {
        foreach extension {sch sym spice} {
            lappend report [file isfile [file join $whole xschem $cell.$extension]]
        }
        ::ilot::xschem::check_netlist [file join $whole xschem $cell.spice] $whole_sizing $cell
        lappend report checked
    }
    set report
} -result {1 1 1 checked 1 1 1 checked}

test xschem-4.2 {the top netlist calls the pair with its nets and holds the pair's subckt} -body {
    set lines [lsearch -all -inline -nocase [::ilot::xschem::logical_lines $top_spice] {x*rx_icmfb_pair}]
    set subckts [lsearch -all -inline -nocase [::ilot::xschem::logical_lines $top_spice] {.subckt *}]
    list $lines [lmap line $subckts {lindex $line 1}]
} -result {{{Xxpair inp inn fold_p fold_n tail vss rx_icmfb_pair}} {rx_icmfb rx_icmfb_pair}}

test xschem-4.3 {every device of the top cell is a kit device with the sizing's total width and fingers} -body {
    set report {}
    foreach line [::ilot::xschem::subckt_devices $top_spice $block] {
        set name [string range [dict get $line name] 1 end]
        if {![dict exists $whole_sizing cells $block devices $name]} {
            continue
        }
        set device [dict get $whole_sizing cells $block devices $name]
        set params [dict get $line params]
        if {[dict get $line model] ne "sky130_fd_pr__[dict get $device type]"
                || [dict get $params w] != [dict get $device wf] * [dict get $device nf]
                || [dict get $params nf] != [dict get $device nf]} {
            lappend report $name
        }
        incr counted
    }
    list $counted $report
} -setup {
    set counted 0
} -result {22 {}}

test xschem-4.4 {the block symbol has the block's ports with their directions} -body {
    set pins [regexp -all -inline -line {name=(\w+) dir=(\w+)} [slurp [file join $whole xschem $block.sym]]]
    lmap {match name direction} $pins {list $name $direction}
} -result {{vdd inout} {vss inout} {ibias in} {inp in} {inn in} {out out}}

test xschem-4.5 {the top schematic places the pair through its own symbol} -body {
    regexp -all -inline -line {^C \{rx_icmfb_pair.sym\} .*$} [slurp [file join $whole xschem $block.sch]]
} -match glob -result {{C {rx_icmfb_pair.sym} * {name=xpair}}}

test xschem-4.6 {a device missing from the top netlist fails, naming it} -body {
    set line [lsearch -inline [split [slurp $top_spice] \n] {Xmtail *}]
    set copy [edited_netlist $top_spice "$line\n" ""]
    message_of {::ilot::xschem::check_netlist $copy $whole_sizing $block}
} -match glob -result "*$block.spice: device 'mtail' of '$block' is missing from subckt $block"

test xschem-4.7 {a device missing from the pair's subckt in the top netlist fails, naming it} -body {
    set lines [split [slurp $top_spice] \n]
    set index [lsearch $lines {Xm2 *}]
    set copy [edited_netlist $top_spice "[join [lrange $lines $index [expr {$index + 1}]] \n]\n" ""]
    message_of {::ilot::xschem::check_netlist $copy $whole_sizing $block}
} -match glob -result "*$block.spice: device 'm2' of 'rx_icmfb_pair' is missing from subckt rx_icmfb_pair"

test xschem-4.8 {a missing pair instance fails, naming it} -body {
    set copy [edited_netlist $top_spice "Xxpair inp inn fold_p fold_n tail vss rx_icmfb_pair\n" ""]
    message_of {::ilot::xschem::check_netlist $copy $whole_sizing $block}
} -match glob -result "*$block.spice: instance 'xpair' of '$block' is missing from subckt $block"

test xschem-4.9 {a pair instance on swapped nets fails, naming it} -body {
    set copy [edited_netlist $top_spice "Xxpair inp inn fold_p fold_n" "Xxpair inp inn fold_n fold_p"]
    message_of {::ilot::xschem::check_netlist $copy $whole_sizing $block}
} -match glob -result "*$block.spice: instance Xxpair of subckt $block connects {inp inn fold_n fold_p tail vss}, not {inp inn fold_p fold_n tail vss} (inp inn dp dn tail vss)"

test xschem-4.10 {an ideal element in the block fails} -body {
    set copy [edited_netlist $top_spice "Xxpair inp" "R1 out vss 1k\nXxpair inp"]
    message_of {::ilot::xschem::check_netlist $copy $whole_sizing $block}
} -match glob -result "*$block.spice: subckt $block holds 'R1 out vss 1k', which is neither a kit device nor a subcircuit instance"

test xschem-4.11 {a top netlist without the pair's subckt fails} -body {
    set text [slurp $top_spice]
    set copy [file join [fresh_folder] $block.spice]
    spill $copy [string range $text 0 [expr {[string first ".ends" $text] + 4}]]\n
    message_of {::ilot::xschem::check_netlist $copy $whole_sizing $block}
} -match glob -result "*$block.spice: netlist holds the subckts {rx_icmfb}, not {rx_icmfb rx_icmfb_pair}"

test xschem-4.12 {an instance of an unknown cell fails before any schematic is written} -setup {
    set sizing [::ilot::sizing::read $whole_case]
    dict set sizing cells $block instances xpair cell rx_icmfb_bias
    set build [dict_build $sizing]
} -body {
    list [message_of {::ilot::xschem::emit $build}] [file exists [file join $build xschem]]
} -match glob -result [list "[file join * sizing.tcl]: instance 'xpair' of '$block' places unknown cell 'rx_icmfb_bias'" 0]

test xschem-4.13 {each symbol's first line names the command that wrote it, ahead of the version} -body {
    lmap cell {rx_icmfb_pair rx_icmfb} {
        lrange [split [slurp [file join $whole xschem $cell.sym]] \n] 0 1
    }
} -result [lrepeat 2 {{# Written by: tclsh ilot.tcl emit xschem build/rx_icmfb} {v {xschem version=3.4.5 file_version=1.2}}}]

test xschem-4.14 {xschem reads the symbol past its comment, so the ac bench calls the block on six nets} -body {
    set spice [file join $whole xschem bench_ac.spice]
    lsearch -all -inline -nocase [::ilot::xschem::logical_lines $spice] {xdut *}
} -result {{Xdut vdd GND ibias inp fb out rx_icmfb}}

puts "drawing the temperature sensor's PNPs and resistor"

set sensor_sizing [::ilot::sizing::read [file join $here cases tsense probe_tsense.sizing.tcl]]
set sensor_devices [dict get $sensor_sizing cells probe_tsense devices]

test xschem-5.1 {the attributes of a PNP, a resistor and a MOS device} -body {
    lmap name {q8 rcore mpd} {
        ::ilot::xschem::attributes $name [dict get $sensor_devices $name]
    }
} -result {{name=q8 model=pnp_05v5_W0p68L0p68 m=8 spiceprefix=X} {name=rcore W=0.35 L=5.19 mult=1 model=res_xhigh_po spiceprefix=X} {name=mpd L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}}

test xschem-5.2 {the PNP model names the emitter's width and length} -body {
    list [::ilot::xschem::pnp_model [dict get $sensor_devices q1]] \
        [::ilot::xschem::pnp_model {type pnp_05v5 w 3.4 l 3.4}]
} -result {pnp_05v5_W0p68L0p68 pnp_05v5_W3p40L3p40}

test xschem-5.3 {each device's pin map names exactly the pins of its kit symbol} -body {
    set kit [::ilot::xschem::kit_dir $sensor_sizing]
    lmap {type map} $::ilot::xschem::symbol_pins {
        set pins [::ilot::xschem::symbol_pins [file join $kit [dict get $::ilot::xschem::symbols $type]]]
        list $type [expr {[lsort [dict values $map]] eq [lsort [dict keys $pins]]}]
    }
} -result {{nfet_g5v0d10v5 1} {pfet_g5v0d10v5 1} {pnp_05v5 1} {res_xhigh_po 1}}

puts "emitting the sensor case once for the tests that read it"
set sensor_build [dict_build $sensor_sizing]
::ilot::xschem::emit $sensor_build
set sensor_spice [file join $sensor_build xschem probe_tsense.spice]

test xschem-5.4 {the sensor's netlist calls the kit's PNP unit and resistor on the sizing's nets, and passes the check} -body {
    ::ilot::xschem::check_netlist $sensor_spice $sensor_sizing probe_tsense
    lsearch -all -inline -regexp [::ilot::xschem::logical_lines $sensor_spice] {^X(q8|rcore) }
} -result {{Xq8 vss vss ve8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8 mult=8} {Xrcore vr ve8 vss sky130_fd_pr__res_xhigh_po W=0.35 L=5.19 mult=1 m=1}}

test xschem-5.5 {a PNP on swapped pins, a PNP of another unit and a resistor of another length fail the check} -body {
    lmap {from to} {
        "Xq8 vss vss ve8" "Xq8 ve8 vss vss"
        "Xq8 vss vss ve8 sky130_fd_pr__pnp_05v5_W0p68L0p68" "Xq8 vss vss ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40"
        "W=0.35 L=5.19" "W=0.35 L=5.2"
    } {
        set copy [edited_netlist $sensor_spice $from $to]
        regsub {^.*probe_tsense\.spice: } [message_of {::ilot::xschem::check_netlist $copy $sensor_sizing probe_tsense}] {}
    }
} -result {{device Xq8 of subckt probe_tsense connects {ve8 vss vss}, not {vss vss ve8} (c b e)} {device Xq8 of subckt probe_tsense has model sky130_fd_pr__pnp_05v5_W3p40L3p40, not sky130_fd_pr__pnp_05v5_W0p68L0p68} {device Xrcore of subckt probe_tsense has l=5.2, not 5.19}}

finish
