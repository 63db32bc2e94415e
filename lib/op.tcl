# Operating-point sanity run

namespace eval ::ilot::op {
    variable here [file normalize [file dirname [info script]]]
    variable parameters {id gm vds vgs vdsat vth}
    variable mos_types {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable bench_ports {vdd vss ibias inp inn out}
    variable begin ilot_op_begin
    variable end ilot_op_end
    # Saturation margin on |Vds| - |Vdsat|, and the supply current tolerance
    variable margin 0.05
    # Least |Vgs| - |Vth| of a MOS capacitor, so it holds its full oxide capacitance
    variable cap_margin 0.2
    variable tolerance 0.10
}

source [file join $::ilot::op::here xschem.tcl]
source [file join $::ilot::op::here limits.tcl]
source [file join $::ilot::op::here run.tcl]
namespace eval ::ilot::op {
    namespace import ::ilot::run::finite ::ilot::run::processors
}

# Report a fault and stop, naming the file at fault
proc ::ilot::op::fail {file message} {
    return -code error -errorcode {ILOT OP} "$file: $message"
}

# Return the MOS devices of a cell and of the cells it places, in dict order
#
# The vector of a device is the name of the kit subckt's own MOS element
# under the testbench instance x1, which is where ngspice keeps its values.
proc ::ilot::op::devices {file sizing cell {path ""} {scope x1}} {
    variable mos_types
    set body [dict get $sizing cells $cell]
    set tops [stack_tops $file $cell [dict get $body devices]]
    set found {}
    dict for {name device} [dict get $body devices] {
        set type [dict get $device type]
        if {$type ni $mos_types} {
            fail $file "device '$name' of '$cell' has type '$type', which the op run can't judge (it judges $mos_types)"
        }
        set stack [expr {[dict exists $device stack] ? [dict get $device stack] : ""}]
        set judged [expr {$stack eq "" || [dict get $tops $stack] eq $name}]
        lappend found [dict create \
            name [join [concat $path [list $name]] .] \
            role [dict get $device role] \
            type $type \
            stack $stack \
            judged $judged \
            capacitor [expr {[dict exists $device use] && [dict get $device use] eq "capacitor"}] \
            vector [string tolower "m.$scope.x$name.msky130_fd_pr__$type"]]
    }
    dict for {name instance} [::ilot::sizing::instances $body] {
        lappend found {*}[devices $file $sizing [dict get $instance cell] \
            [concat $path [list $name]] [string tolower "$scope.x$name"]]
    }
    return $found
}

# Return each stack's top member, the one whose drain is the shared gate net
proc ::ilot::op::stack_tops {file cell devices} {
    set gates {}
    set tops {}
    dict for {name device} $devices {
        if {![dict exists $device stack]} {
            continue
        }
        set stack [dict get $device stack]
        set gate [dict get $device pins g]
        if {[dict exists $gates $stack] && [dict get $gates $stack] ne $gate} {
            fail $file "stack '$stack' of '$cell' has gates on both [dict get $gates $stack] and $gate"
        }
        dict set gates $stack $gate
        if {[dict get $device pins d] eq $gate} {
            dict lappend tops $stack $name
        }
    }
    dict for {stack gate} $gates {
        set members [expr {[dict exists $tops $stack] ? [dict get $tops $stack] : {}}]
        if {[llength $members] != 1} {
            fail $file "stack '$stack' of '$cell' has [llength $members] members with the drain on its gate net $gate, not one"
        }
        dict set tops $stack [lindex $members 0]
    }
    return $tops
}

# Return the sizing's corners of the given kinds (design, offset), in the order asked and each once
#
# A sizing file that an older sizer wrote has no corners, and fails instead of
# falling back on fixed corner names.
proc ::ilot::op::sizing_corners {file sizing kinds} {
    if {![dict exists $sizing corners]} {
        fail $file "has no corners entry, so an older sizer wrote it; run the sizer again\
            (tclsh ilot.tcl size ... -out [file dirname $file]) to record the specification's design and offset corners"
    }
    set corners [dict get $sizing corners]
    set names {}
    foreach kind $kinds {
        if {[catch {dict get $corners $kind} name]} {
            fail $file "corners {$corners} has no $kind corner; run the sizer again (tclsh ilot.tcl size ... -out [file dirname $file])"
        }
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Return the corners of a limits file picked by name, in the order asked
proc ::ilot::op::pick_corners {limits_file names} {
    set picked [::ilot::limits::pick $limits_file $names]
    foreach found $picked {
        set name [dict get $found name]
        foreach key {vcm cload iref} {
            if {![dict exists $found params $key] || ![finite [dict get $found params $key]]} {
                fail $limits_file "corner '$name' has no numeric params.$key"
            }
        }
    }
    return $picked
}

# Return the testbench deck of one corner
proc ::ilot::op::deck {corner library netlist block ports devices} {
    variable parameters
    variable begin
    variable end
    set params [dict get $corner params]

    # Tie out to inn for unity feedback, and vss to ground
    set nets {vdd vdd vss 0 ibias ibias inp inp inn out out out}
    set text "* Operating point of $block at corner [dict get $corner name]\n"
    append text ".lib $library [dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".include $netlist\n\n"
    append text "x1 [lmap port $ports {dict get $nets $port}] $block\n"
    append text "vdd vdd 0 [dict get $corner vdd]\n"
    append text "iref vdd ibias [dict get $params iref]\n"
    append text "vinp inp 0 [dict get $params vcm]\n"
    append text "cload out 0 [dict get $params cload]\n\n"
    append text ".control\nset ngbehavior=hsa\nop\necho $begin\nprint i(vdd)\n"
    foreach device $devices {
        foreach parameter $parameters {
            append text "print @[dict get $device vector]\[$parameter\]\n"
        }
    }
    append text "echo $end\n.endc\n.end\n"
    return $text
}

# Parse the printed values of one run into the supply current and each device's values
proc ::ilot::op::parse {log text devices} {
    variable parameters
    variable begin
    variable end
    if {[string trim $text] eq ""} {
        fail $log "ngspice wrote no output"
    }
    if {[regexp -line {^.*(simulation\(s\) aborted|Fatal|doAnalyses:).*$} $text line]} {
        fail $log "ngspice did not finish the op: [string trim $line]"
    }
    set lines [split $text \n]
    set first [lsearch -exact $lines $begin]
    set last [lsearch -exact $lines $end]
    if {$first < 0} {
        fail $log "no $begin line, so the op printed nothing"
    }
    if {$last < $first} {
        fail $log "no $end line after $begin, so the output stops early"
    }

    # Take every line between the markers as name = finite number
    set values {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            fail $log "unparsed line '$line'"
        }
        if {![finite $value]} {
            fail $log "'$name' has the value '$value', not a finite number"
        }
        dict set values [string tolower $name] $value
    }

    # Take the supply current as drawn from vdd, with iref in it
    if {![dict exists $values i(vdd)]} {
        fail $log "no supply current i(vdd)"
    }
    set measured [dict create idd_ua [expr {-1e6 * [dict get $values i(vdd)]}] devices {}]
    foreach device $devices {
        set name [dict get $device name]
        foreach parameter $parameters {
            set key "@[dict get $device vector]\[$parameter\]"
            if {![dict exists $values $key]} {
                fail $log "device '$name' has no $parameter ($key)"
            }
            dict set measured devices $name $parameter [dict get $values $key]
        }
    }
    return $measured
}

# Return the region of a device from its values at a temperature in degrees C
#
# triode  |Vds| < |Vdsat| + 0.05 V
# weak    |Vgs| < |Vth| and not triode; weak inversion with |Vds| under
#         4kT/q is triode, because its drain current still depends on Vds
# sat     otherwise
proc ::ilot::op::region {values temp} {
    variable margin
    set thermal [expr {4 * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set vds [expr {abs([dict get $values vds])}]
    set weak [expr {abs([dict get $values vgs]) < abs([dict get $values vth])}]
    if {$vds - abs([dict get $values vdsat]) < $margin || ($weak && $vds < $thermal)} {
        return triode
    }
    return [expr {$weak ? "weak" : "sat"}]
}

# Return the region of a MOS capacitor: inverted with its gate at least cap_margin past Vth, else depleted
proc ::ilot::op::capacitor_region {values} {
    variable cap_margin
    if {abs([dict get $values vgs]) - abs([dict get $values vth]) < $cap_margin} {
        return depleted
    }
    return inverted
}

# Return the table rows of a corner, with the region of each device
proc ::ilot::op::rows {devices measured temp} {
    set rows {}
    foreach device $devices {
        set name [dict get $device name]
        set values [dict get $measured devices $name]
        if {![dict get $device judged]} {
            set region stack
        } elseif {[dict get $device capacitor]} {
            set region [capacitor_region $values]
        } else {
            set region [region $values $temp]
        }
        lappend rows [dict create name $name role [dict get $device role] region $region \
            margin [expr {abs([dict get $values vds]) - abs([dict get $values vdsat])}] \
            gm_us [expr {1e6 * abs([dict get $values gm])}] \
            id_ua [expr {1e6 * abs([dict get $values id])}]]
    }
    return $rows
}

# Return the pass flag and the verdict text of a measured supply current
proc ::ilot::op::judge_supply {sizing corner idd_ua} {
    variable tolerance
    set measured [format "idd_ua %.1f" $idd_ua]
    if {![dict exists $sizing predictions $corner idd_ua]} {
        return [list 0 "$measured, no prediction for $corner"]
    }
    set predicted [dict get $sizing predictions $corner idd_ua]
    if {![finite $predicted] || $predicted <= 0} {
        return [list 0 "$measured, prediction '$predicted' is not a positive number"]
    }
    set error [expr {($idd_ua - $predicted) / $predicted}]
    set text [format "%s against %.1f predicted (%+.1f %%)" $measured $predicted [expr {100 * $error}]]
    return [list [expr {abs($error) <= $tolerance}] $text]
}

# Return the pass flag and the report text of one corner
proc ::ilot::op::report {sizing corner devices measured temp} {
    set rows [rows $devices $measured $temp]
    set text "op at $corner ([format %g $temp] C)\n"
    append text [format "%-12s %-18s %-7s %12s %10s %10s\n" device role region "Vds-Vdsat/V" "gm/uS" "Id/uA"]
    set failed {}
    set skipped 0
    foreach row $rows {
        dict with row {
            append text [format "%-12s %-18s %-7s %12.3f %10.2f %10.2f\n" $name $role $region $margin $gm_us $id_ua]
        }
        switch -- [dict get $row region] {
            stack {incr skipped}
            triode - depleted {lappend failed [dict get $row name]}
        }
    }
    lassign [judge_supply $sizing $corner [dict get $measured idd_ua]] supply_pass supply_text
    set pass [expr {[llength $failed] == 0 && $supply_pass}]
    set judged [expr {[llength $rows] - $skipped}]
    set verdict "$corner: [expr {$pass ? "PASS" : "FAIL"}], $judged devices judged"
    append verdict ", $skipped stack members below the top not judged"
    if {[llength $failed] > 0} {
        append verdict ", out of saturation or depleted: [join $failed {, }]"
    }
    append verdict ", $supply_text"
    append text "$verdict\n"
    return [list $pass $text]
}

# Run ngspice in each folder, at most jobs at once, and return each log's name
proc ::ilot::op::run_decks {folders jobs} {
    set faults [lsearch -all -inline -not [::ilot::run::pool $folders op.spice $jobs] {}]
    if {[llength $faults] > 0} {
        return -code error -errorcode {ILOT OP} [join $faults \n]
    }
    return [lmap folder $folders {file join $folder op.log}]
}

# Run the op at each corner and return the report text and the names of failed corners
#
# Without names the op runs at the sizing's offset and design corners.
proc ::ilot::op::run {build names {limits_file ""}} {
    global env
    variable here
    variable bench_ports
    set build [file normalize $build]
    set sizing_file [file join $build sizing.tcl]
    set sizing [::ilot::sizing::read $sizing_file]
    set block [dict get $sizing block]
    if {$limits_file eq ""} {
        set limits_file [file join [file dirname $here] signoff $block.limits.toml]
    }

    # Check the block before picking its corners
    if {![dict exists $sizing cells $block]} {
        fail $sizing_file "no cell for the block $block"
    }
    set ports [dict get $sizing cells $block ports]
    if {[lsort $ports] ne [lsort $bench_ports]} {
        fail $sizing_file "block $block has ports {$ports}, but the op testbench drives {$bench_ports}"
    }
    set chosen ""
    if {[llength $names] == 0} {
        set names [sizing_corners $sizing_file $sizing {offset design}]
        set chosen " (the sizing's offset and design corners)"
    }
    set corners [pick_corners $limits_file $names]

    # Check the netlist and the kit
    set netlist [file join $build xschem $block.spice]
    if {![file isfile $netlist]} {
        fail $netlist "no block netlist (run tclsh ilot.tcl emit xschem $build first)"
    }
    ::ilot::xschem::check_netlist $netlist $sizing $block
    set library [file join $env(PDK_ROOT) [dict get $sizing kit] libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fail $library "no combined model library in the kit"
    }
    set devices [devices $sizing_file $sizing $block]

    # Write one run folder a corner
    set folders {}
    foreach corner $corners {
        set folder [file join $build op [dict get $corner name]]
        file delete -force $folder
        file mkdir $folder
        # Set the compatibility mode in .spiceinit too, because the kit's models
        # are parsed before the .control block runs
        ::ilot::xschem::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\n"
        ::ilot::xschem::write_file [file join $folder op.spice] \
            [deck $corner $library $netlist $block $ports $devices]
        lappend folders $folder
    }
    set jobs [expr {min([llength $folders], [processors])}]
    puts "op: running ngspice at [join [lmap corner $corners {dict get $corner name}] {, }]$chosen, $jobs at once"
    flush stdout
    set logs [run_decks $folders $jobs]

    # Parse every log before judging any corner
    set measurements {}
    foreach corner $corners log $logs {
        lappend measurements [parse $log [::ilot::xschem::read_file $log "ngspice log"] $devices]
    }
    set text ""
    set failed {}
    foreach corner $corners measured $measurements {
        set name [dict get $corner name]
        lassign [report $sizing $name $devices $measured [dict get $corner temp]] pass report
        append text $report
        if {!$pass} {
            lappend failed $name
        }
    }
    return [list $text $failed]
}

# Run the op, print the tables and fail when any corner fails
proc ::ilot::op::main {build names {limits_file ""}} {
    lassign [run $build $names $limits_file] text failed
    puts -nonewline $text
    if {[llength $failed] > 0} {
        return -code error -errorcode {ILOT OP} "op failed at [join $failed {, }]"
    }
}
