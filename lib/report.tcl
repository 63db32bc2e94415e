# Prediction check

namespace eval ::ilot::report {
    variable here [file normalize [file dirname [info script]]]
    # Each figure's error as {kind tolerance unit}, inclusive at the limit
    variable tolerances {
        gm_pair_ms {relative 0.20 %}
        gain_db {absolute 3.0 dB}
        ugb_mhz {relative 0.07 %}
        settle_ns {relative 0.10 %}
        ugb_extracted_mhz {relative 0.03 %}
        dvbe_mv {relative 0.05 %}
        core_ua {relative 0.05 %}
    }
    # Figures of each topology, and the corners of its sizing at which they are checked
    variable checked {
        folded_cascode {gm_pair_ms gain_db ugb_mhz settle_ns}
        delta_vbe {dvbe_mv core_ua}
    }
    variable checked_corners {
        folded_cascode {offset design}
        delta_vbe {design}
    }
    # Hold the simulated UGB to the sizer's UGB without wiring, because the check runs on the schematic.
    # 7 % lies between the committed sizing's -3.9 % and the -10 % of a sizer that leaves the input
    # capacitance out of the load.
    variable predicted_as {ugb_mhz ugb_schematic_mhz settle_ns settle_schematic_ns ugb_extracted_mhz ugb_mhz}
    variable ac_bench ac
    variable settle_bench cmstep
}

foreach library {sizing op bench} {
    if {[info commands ::ilot::${library}::read] eq "" && [info commands ::ilot::${library}::run] eq ""} {
        source [file join $::ilot::report::here $library.tcl]
    }
}
namespace eval ::ilot::report {
    namespace import ::ilot::run::finite ::ilot::run::processors
}

# Report a fault and stop, naming the file at fault
proc ::ilot::report::fail {file message} {
    return -code error -errorcode {ILOT REPORT} "$file: $message"
}

# Return why a value can't be judged, or "" when it is a finite number
proc ::ilot::report::fault_of {value what} {
    if {[string trim $value] eq ""} {
        return "no $what"
    }
    if {![string is double -strict $value]} {
        return "$what '$value' is not a number"
    }
    if {[catch {expr {abs($value)}}]} {
        return "$what is NaN"
    }
    if {![finite $value]} {
        return "$what is infinite ($value)"
    }
    return ""
}

# Judge one figure at one corner, returning the row as a dict
#
# A missing or empty value is passed as "". The row fails with a note when
# either value can't be judged, so no such row ever passes.
proc ::ilot::report::judge {figure corner predicted simulated} {
    variable tolerances
    if {![dict exists $tolerances $figure]} {
        return -code error -errorcode {ILOT REPORT} "no tolerance for the figure '$figure' (known: [dict keys $tolerances])"
    }
    lassign [dict get $tolerances $figure] kind tolerance unit
    set row [dict create figure $figure corner $corner predicted $predicted simulated $simulated \
        kind $kind tolerance $tolerance unit $unit error "" pass 0 note ""]

    set note [fault_of $predicted prediction]
    if {$note eq ""} {
        set note [fault_of $simulated "simulated value"]
        if {$note eq "no simulated value"} {
            set note "the simulation printed no value"
        }
    }
    if {$note eq "" && $kind eq "relative" && $predicted == 0} {
        set note "prediction is zero, so it has no relative error"
    }
    if {$note ne ""} {
        dict set row note $note
        return $row
    }

    if {$kind eq "relative"} {
        set error [expr {($simulated - $predicted) / abs(double($predicted))}]
    } else {
        set error [expr {double($simulated) - $predicted}]
    }
    dict set row error $error

    # Allow for rounding at the limit, which is inclusive
    dict set row pass [expr {abs($error) <= $tolerance * (1 + 1e-9)}]
    return $row
}

# Return the row of a figure with the largest error of either sign
#
# A row that has no error, because a value was missing, counts as the worst.
# Ties keep the first row.
proc ::ilot::report::worst {rows figure} {
    set picked ""
    set largest -1.0
    foreach row $rows {
        if {[dict get $row figure] ne $figure} {
            continue
        }
        set error [dict get $row error]
        set size [expr {$error eq "" ? Inf : abs($error)}]
        if {$picked eq "" || $size > $largest} {
            set picked $row
            set largest $size
        }
    }
    if {$picked eq ""} {
        return -code error -errorcode {ILOT REPORT} "no row of the figure '$figure'"
    }
    return $picked
}

# Return a prediction of the sizing dict for a simulated figure, or "" when it has none
proc ::ilot::report::prediction {sizing corner figure} {
    variable predicted_as
    if {[dict exists $predicted_as $figure]} {
        set figure [dict get $predicted_as $figure]
    }
    if {[catch {dict get $sizing predictions $corner $figure} value]} {
        return ""
    }
    return $value
}

# Judge every figure at every corner, figure by figure
#
# simulated holds a value for each corner and figure that the simulation printed.
proc ::ilot::report::judge_all {sizing corners simulated {figures {gm_pair_ms gain_db ugb_mhz}}} {
    set rows {}
    foreach figure $figures {
        foreach corner $corners {
            set value ""
            if {[dict exists $simulated $corner $figure]} {
                set value [dict get $simulated $corner $figure]
            }
            lappend rows [judge $figure $corner [prediction $sizing $corner $figure] $value]
        }
    }
    return $rows
}

# Return a value for the table, a number to four digits and anything else as it stands
proc ::ilot::report::shown {value} {
    if {$value eq ""} {
        return -
    }
    if {[finite $value]} {
        return [format %.4g $value]
    }
    return $value
}

# Return the text of an error in its unit, signed
proc ::ilot::report::error_text {row error} {
    if {[dict get $row kind] eq "relative"} {
        return [format "%+.1f %%" [expr {100 * $error}]]
    }
    return [format "%+.2f %s" $error [dict get $row unit]]
}

# Return the text of a row's tolerance
proc ::ilot::report::tolerance_text {row} {
    set tolerance [dict get $row tolerance]
    if {[dict get $row kind] eq "relative"} {
        return [format "%g %%" [expr {100 * $tolerance}]]
    }
    return [format "%g %s" $tolerance [dict get $row unit]]
}

# Return the table text and the failed rows, each as "figure at corner"
proc ::ilot::report::table {rows} {
    variable tolerances
    set format "%-11s %-8s %10s %10s %10s %9s  %s\n"
    set text [format $format figure corner predicted simulated error tolerance verdict]
    set failed {}
    foreach row $rows {
        dict with row {}
        set shown_error [expr {$error eq "" ? "-" : [error_text $row $error]}]
        set verdict [expr {$pass ? "PASS" : "FAIL"}]
        if {$note ne ""} {
            append verdict " ($note)"
        }
        append text [format $format $figure $corner [shown $predicted] [shown $simulated] \
            $shown_error [tolerance_text $row] $verdict]
        if {!$pass} {
            lappend failed "$figure at $corner"
        }
    }

    # Name the worst corner of each figure
    set worst_corners {}
    set figures {}
    foreach row $rows {
        if {[dict get $row figure] ni $figures} {
            lappend figures [dict get $row figure]
        }
    }
    foreach figure $figures {
        set row [worst $rows $figure]
        set error [dict get $row error]
        set detail [expr {$error eq "" ? [dict get $row note] : [error_text $row $error]}]
        lappend worst_corners "$figure [dict get $row corner] ($detail)"
    }
    append text "worst corner: [join $worst_corners {, }]\n"
    set count [llength $rows]
    if {[llength $failed] > 0} {
        append text "prediction check: FAIL, [llength $failed] of $count rows fail: [join $failed {, }]\n"
    } else {
        append text "prediction check: PASS, $count rows within tolerance\n"
    }
    return [list $text $failed]
}

# Write a run folder's files, emptying it first
proc ::ilot::report::prepare {folder files} {
    file delete -force $folder
    file mkdir $folder
    dict for {name text} $files {
        ::ilot::xschem::write_file [file join $folder $name] $text
    }
}

# Return the pair's gm in mS at each corner from an op run, and the faults of corners without one
proc ::ilot::report::simulate_op {build sizing_file sizing netlist library names} {
    set block [dict get $sizing block]
    set ports [dict get $sizing cells $block ports]
    if {[lsort $ports] ne [lsort $::ilot::op::bench_ports]} {
        fail $sizing_file "block $block has ports {$ports}, but the op testbench drives {$::ilot::op::bench_ports}"
    }
    set pair {}
    foreach device [::ilot::op::devices $sizing_file $sizing $block] {
        if {[dict get $device role] eq "pair"} {
            lappend pair $device
        }
    }
    if {[llength $pair] == 0} {
        fail $sizing_file "block $block has no device of role pair"
    }
    puts "report: pair gm from [join [lmap device $pair {dict get $device name}] { and }]"

    # Print the pair's values only, one folder a corner
    set corners [::ilot::op::pick_corners [limits_file $sizing] $names]
    set folders {}
    foreach corner $corners {
        set folder [file join $build report op [dict get $corner name]]
        # Set the compatibility mode in .spiceinit, because the models load before .control runs
        prepare $folder [dict create .spiceinit "set ngbehavior=hsa\n" \
            op.spice [::ilot::op::deck $corner $library $netlist $block $ports $pair]]
        lappend folders $folder
    }
    puts "report: op at [join $names {, }]"
    flush stdout
    set values {}
    set faults {}
    if {[catch {::ilot::op::run_decks $folders [expr {min([llength $folders], [processors])}]} logs]} {
        foreach corner $corners {
            dict set faults [dict get $corner name] gm_pair_ms $logs
        }
        return [list $values $faults]
    }
    foreach corner $corners log $logs {
        set name [dict get $corner name]
        if {[catch {::ilot::op::parse $log [::ilot::xschem::read_file $log "ngspice log"] $pair} measured]} {
            dict set faults $name gm_pair_ms $measured
            continue
        }
        set sum 0.0
        foreach device $pair {
            set sum [expr {$sum + abs([dict get $measured devices [dict get $device name] gm])}]
        }
        dict set values $name gm_pair_ms [expr {1e3 * $sum / [llength $pair]}]
        puts "report: op at $name: pair gm [format %.4g [dict get $values $name gm_pair_ms]] mS"
    }
    return [list $values $faults]
}

# Return some figures of one bench at each corner, the gain and UGB of ac by default, and the faults of corners without them
proc ::ilot::report::simulate_bench {build sizing netlist library names {bench ac} {figures {gain_db ugb_mhz}} {folder_name ""}} {
    if {$folder_name eq ""} {
        set folder_name $bench
    }
    set block [dict get $sizing block]
    set limits [limits_file $sizing]
    set corners [::ilot::bench::pick_corners $limits $names]
    set file [file join $build xschem bench_$bench.spice]
    if {![file isfile $file]} {
        fail $file "no deck for the bench $bench"
    }
    set corner_params {vdd}
    foreach corner $corners {
        if {[dict exists $corner params]} {
            foreach key [dict keys [dict get $corner params]] {
                lappend corner_params [string tolower $key]
            }
        }
    }
    lassign [::ilot::bench::read_deck $file $block [dict keys [dict get $sizing cells]] \
        [lsort -unique $corner_params]] title body

    # Write one folder a corner
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join $build report $folder_name $name]
        prepare $folder [dict create .spiceinit $::ilot::bench::spiceinit \
            bench.spice [::ilot::bench::deck $title "$bench at $name" $library $corner $netlist $body]]
        # Ask the parser for no figure, so a missing one fails its own row only
        lappend runs [dict create bench $bench label $name corner $name sample_corner "" seed "" \
            folder $folder required {}]
    }
    return [gather $runs $figures]
}

# Run the prepared runs and return each corner's figures and the faults of those it lacks
proc ::ilot::report::gather {runs figures} {
    set outcomes [::ilot::bench::run_all $runs [expr {min([llength $runs], [processors])}]]
    set values {}
    set faults {}
    foreach run $runs outcome $outcomes {
        set name [dict get $run corner]
        lassign $outcome kind detail
        foreach figure $figures {
            if {$kind eq "values" && [dict exists $detail $figure]} {
                dict set values $name $figure [dict get $detail $figure]
            } elseif {$kind eq "values"} {
                dict set faults $name $figure "[file join [dict get $run folder] bench.log]: no value printed for the figure '$figure'"
            } else {
                dict set faults $name $figure $detail
            }
        }
    }
    return [list $values $faults]
}

# Return the limits file of a block
proc ::ilot::report::limits_file {sizing} {
    variable here
    return [file join [file dirname $here] signoff [dict get $sizing block].limits.toml]
}

# Return the topology of a sizing, folded_cascode when it names none
proc ::ilot::report::topology {sizing} {
    if {[dict exists $sizing topology]} {
        return [dict get $sizing topology]
    }
    return folded_cascode
}

# Return the corners of a sizing at which its predictions are checked
proc ::ilot::report::corners_of {sizing_file sizing} {
    variable checked_corners
    set topology [topology $sizing]
    if {![dict exists $checked_corners $topology]} {
        fail $sizing_file "names the topology '$topology', which the prediction check does not know\
            (known: [dict keys $checked_corners])"
    }
    return [::ilot::op::sizing_corners $sizing_file $sizing [dict get $checked_corners $topology]]
}

# Simulate the schematic and judge its figures against the predictions
#
# Returns a dict of the table text, the failed rows, the rows and the simulated values.
proc ::ilot::report::check {build} {
    global env
    variable ac_bench
    variable settle_bench
    variable checked
    set build [file normalize $build]
    set sizing_file [file join $build sizing.tcl]
    set sizing [::ilot::sizing::read $sizing_file]
    set block [dict get $sizing block]
    if {![dict exists $sizing cells $block]} {
        fail $sizing_file "no cell for the block $block"
    }
    set corners [corners_of $sizing_file $sizing]
    lassign [::ilot::bench::pick_netlist $build $block 1] netlist
    ::ilot::xschem::check_netlist $netlist $sizing $block
    set library [file join $env(PDK_ROOT) [dict get $sizing kit] libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fail $library "no combined model library in the kit"
    }
    if {[topology $sizing] eq "delta_vbe"} {
        return [check_sensor $build $sizing $netlist $library $corners]
    }
    puts "report: op, $ac_bench and $settle_bench of $block at [join $corners {, }], the sizing's offset and design corners,\
        on [::ilot::bench::shown $netlist] (schematic)"
    flush stdout

    # Simulate, keeping each missing value as a fault of its row
    lassign [simulate_op $build $sizing_file $sizing $netlist $library $corners] op_values op_faults
    lassign [simulate_bench $build $sizing $netlist $library $corners $ac_bench] ac_values ac_faults
    lassign [simulate_bench $build $sizing $netlist $library $corners $settle_bench settle_ns] settle_values settle_faults
    set simulated $op_values
    set faults $op_faults
    foreach {values bench_faults} [list $ac_values $ac_faults $settle_values $settle_faults] {
        dict for {corner figures} $values {
            dict for {figure value} $figures {
                dict set simulated $corner $figure $value
            }
        }
        dict for {corner figures} $bench_faults {
            dict for {figure message} $figures {
                dict set faults $corner $figure $message
            }
        }
    }
    dict for {corner figures} $faults {
        dict for {figure message} $figures {
            puts "report: no $figure at $corner: $message"
        }
    }
    set rows [judge_all $sizing $corners $simulated [dict get $checked folded_cascode]]
    lappend rows [extracted_ugb $build $sizing $library]

    lassign [table $rows] text failed
    return [dict create text $text failed $failed rows $rows simulated $simulated]
}

# Return the row of the UGB of the extracted layout at the design corner, against the sizer's UGB with its wiring
#
# The sizer is sized with the wiring of its own extracted layout, so the two must agree within 3 %.
# A build without an extracted netlist fails the row.
proc ::ilot::report::extracted_ugb {build sizing library} {
    variable ac_bench
    set block [dict get $sizing block]
    set design [dict get $sizing corners design]
    set netlist [::ilot::sizing::extracted_netlist $build $block]
    set predicted [prediction $sizing $design ugb_extracted_mhz]
    if {![file isfile $netlist]} {
        set row [judge ugb_extracted_mhz $design $predicted ""]
        dict set row note "no extracted netlist [::ilot::bench::shown $netlist] (run signoff extract)"
        return $row
    }
    puts "report: $ac_bench of $block at $design on [::ilot::bench::shown $netlist] (extracted layout)"
    flush stdout
    lassign [simulate_bench $build $sizing $netlist $library [list $design] $ac_bench ugb_mhz ${ac_bench}_extracted] values faults
    set simulated ""
    if {[dict exists $values $design ugb_mhz]} {
        set simulated [dict get $values $design ugb_mhz]
    }
    return [judge ugb_extracted_mhz $design $predicted $simulated]
}

# Return delta VBE and the core current of a sensor at each corner from an op run, and the faults
#
# The core current is read in one head of the resistor, an element inside the kit's subckt,
# because ngspice turns the body's voltage-dependent expression into a behavioural source.
proc ::ilot::report::simulate_sensor {build sizing netlist library names} {
    set block [dict get $sizing block]
    set corners [::ilot::bench::pick_corners [limits_file $sizing] $names]
    set body "Vsupply vdd 0 {vdd}
Xdut vdd 0 ve1 ve8 vbe $block
.control
op
let dvbe_mv = (v(ve1) - v(ve8))*1e3
let core_ua = abs(@r.xdut.xrcore.rend1\[i\])*1e6
print dvbe_mv core_ua
.endc"
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join $build report op $name]
        prepare $folder [dict create .spiceinit $::ilot::bench::spiceinit \
            bench.spice [::ilot::bench::deck "Delta VBE and core current of $block" "op at $name" $library $corner $netlist $body]]
        lappend runs [dict create bench op label $name corner $name sample_corner "" seed "" folder $folder required {}]
    }
    return [gather $runs {dvbe_mv core_ua}]
}

# Check a sensor's predicted delta VBE and core current against an op run of its schematic at the given corners
proc ::ilot::report::check_sensor {build sizing netlist library corners} {
    variable checked
    puts "report: op of [dict get $sizing block] at [join $corners {, }], the sizing's design corner,\
        on [::ilot::bench::shown $netlist] (schematic)"
    flush stdout
    lassign [simulate_sensor $build $sizing $netlist $library $corners] simulated faults
    dict for {corner figures} $faults {
        dict for {figure message} $figures {
            puts "report: no $figure at $corner: $message"
        }
    }
    set rows [judge_all $sizing $corners $simulated [dict get $checked delta_vbe]]
    lassign [table $rows] text failed
    return [dict create text $text failed $failed rows $rows simulated $simulated]
}

# Run the report command: report build/B ?-check?
proc ::ilot::report::main {arguments} {
    set usage "usage: tclsh ilot.tcl report build/B ?-check?"
    set build [lindex $arguments 0]
    set options [lrange $arguments 1 end]
    if {$build eq "" || [string index $build 0] eq "-" || $options ni {{} -check}} {
        return -code error $usage
    }

    # Find the datasheet's results before simulating, so a missing or broken run fails at once
    if {$options ne "-check"} {
        set writer [load_writer $build]
        ${writer}::read_results $build
    }
    set result [check $build]
    puts ""
    puts -nonewline [dict get $result text]
    set failed [dict get $result failed]
    if {[llength $failed] > 0} {
        set message "prediction check of [file join $build sizing.tcl] failed ([join $failed {, }])"
        if {$options ne "-check"} {
            append message ", so no datasheet was written"
        }
        return -code error -errorcode {ILOT REPORT} $message
    }
    if {$options eq "-check"} {
        return
    }

    ${writer}::write $build "" [dict get $result simulated]
}

# Load the datasheet writer of a build's topology and return its namespace, failing when it is not there
proc ::ilot::report::load_writer {build} {
    variable here
    set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
    if {[topology $sizing] eq "delta_vbe"} {
        set writer [file join [file dirname $here] topologies delta_vbe datasheet.tcl]
        set space ::ilot::tsense::datasheet
    } else {
        set writer [file join [file dirname $here] topologies folded_cascode datasheet.tcl]
        set space ::ilot::datasheet
    }
    if {[info commands ${space}::write] eq "" && [file isfile $writer]} {
        source $writer
    }
    if {[info commands ${space}::write] eq ""} {
        fail $writer "no datasheet writer, so no datasheet was written"
    }
    return $space
}
