# Datasheet writer

namespace eval ::ilot::datasheet {
    variable here [file normalize [file dirname [info script]]]
    variable project [file dirname [file dirname $here]]
    variable samples 40
    variable seed 11
    variable predicted {gm_pair_ms {Pair gm} mS gain_db {DC gain} dB ugb_mhz {UGB with wiring} MHz
        ugb_schematic_mhz {UGB without wiring} MHz}
    # The prediction check's figures, each named after the prediction it is held to
    variable compared {gm_pair_ms {Pair gm} mS gain_db {DC gain} dB ugb_mhz {UGB, schematic without wiring} MHz}

    # Data that each run appends to its bench's control block, and the figures it must print
    variable outputs {
        ac {lines {{wrdata loop.dat loop_db loop_deg}} data loop.dat
            columns {frequency loop_db loop_deg} required {gain_db ugb_mhz pm_deg}}
        cmstep {lines {{wrdata cmstep.dat cm1 cm2 deviation1 deviation2} {print band}} data cmstep.dat
            columns {time cm1 cm2 deviation1 deviation2} required {read1_ns read2_ns settled1 settled2 band}}
        offset {lines {} data "" columns {} required {vos_mv}}
    }

    # What the sizing file does not say about a kind of block, after the architecture, keyed by a pattern
    # of block names. Port functions may name a condition of the offset corner as @name@, and that corner as @corner@.
    variable blocks {
        *_icmfb {
            title "ICMFB OTA"
            design {is the input common-mode feedback OTA of an ultrasound receive front end. It is a single-ended\
                folded cascode on the SKY130 5 V devices. The NMOS input pair folds into PMOS current sources with\
                PMOS cascodes, and the output is taken from a wide-swing NMOS cascode mirror. Every bias voltage is\
                made inside the block from the current that `ibias` sinks.}
            use {You hold `inp` at vcm and close the loop from `out` through the read network of the ADC\
                (C_CM on `out`, C_SNS on `inn`), as the `cmstep` testbench does.}
            ports {
                vdd {supply "supply, @vdd@ at @corner@"}
                vss {supply "ground and substrate"}
                ibias {input "reference current into the block (@iref@)"}
                inp {input "common-mode reference, held at vcm (@vcm@)"}
                inn {input "sensed common mode from C_SNS"}
                out {output "drives C_CM"}
            }
        }
    }
}

foreach library {bench op lut report results} {
    if {[info commands ::ilot::${library}::fail] eq ""} {
        source [file join $::ilot::datasheet::project lib $library.tcl]
    }
}
namespace eval ::ilot::datasheet {
    namespace import ::ilot::run::finite ::ilot::run::processors ::ilot::results::*
}

# Bench results

# Return the candidates for a row's worst from a figure of the bench summary, each as {where value}
#
# A row over mismatch samples takes its samples alone and any other row its corners
# alone, as the bench command judges them, so a row over samples without any has none.
proc ::ilot::datasheet::bench_candidates {row entry} {
    if {![::ilot::bench::sampled_row $row]} {
        return [::ilot::bench::row_candidates $row [dict get $entry corners] {}]
    }
    set candidates {}
    dict for {corner samples} [dict get $entry samples] {
        set count [llength $samples]
        if {$count == 0} {
            continue
        }
        if {![dict exists $row statistic]} {
            set index 0
            foreach value $samples {
                lappend candidates [list "$corner, sample [incr index] of $count" $value]
            }
            continue
        }
        lassign [::ilot::bench::statistics $samples] mean sigma
        lappend candidates [list "$corner, mean − 3σ of $count samples" [expr {$mean - 3 * $sigma}]]
        lappend candidates [list "$corner, mean + 3σ of $count samples" [expr {$mean + 3 * $sigma}]]
    }
    return $candidates
}

# Check a figure of the bench summary: a finite value at each of the run's corners, and whole sets of samples
proc ::ilot::datasheet::check_bench_figure {file figure entry corners mc} {
    foreach key {corners samples} {
        if {![dict exists $entry $key] || [catch {dict size [dict get $entry $key]}]} {
            fail $file "figure $figure has no object '$key'"
        }
    }
    # A value is keyed by its corner, and by the conditions of a row's at after a space
    set taken [lmap where [dict keys [dict get $entry corners]] {lindex [split $where " "] 0}]
    foreach corner $corners {
        if {$corner ni $taken} {
            fail $file "has no value of $figure at $corner, one of the run's corners"
        }
    }
    dict for {where value} [dict get $entry corners] {
        if {[lindex [split $where " "] 0] ni $corners} {
            fail $file "gives $figure at $where, which is not one of the run's corners ([join $corners {, }])"
        }
        if {![finite $value]} {
            fail $file "gives $figure at $where as '$value', not a finite number"
        }
    }
    dict for {corner samples} [dict get $entry samples] {
        if {[catch {llength $samples} count]} {
            fail $file "gives the samples of $figure at $corner as '$samples', not a list"
        }
        if {$count != $mc} {
            fail $file "holds $count samples of $figure at $corner, but the run took $mc"
        }
        foreach value $samples {
            if {![finite $value]} {
                fail $file "gives a sample of $figure at $corner as '$value', not a finite number"
            }
        }
    }
}

# Read the bench command's summary, returning it with each row's values as {where value unit netlist} entries,
# and the rows that it did not run with why
#
# A row of a bench that the run did not take gets no values. Each row's worst
# is worked out again from the figures and held to the summary's own when the
# run was judged against the same limits file, so a summary that was edited
# or joined from two runs fails.
proc ::ilot::datasheet::read_summary {file block rows limits_file} {
    set summary [read_json $file "bench summary"]
    foreach key {format block command written netlist netlist_kind limits benches corners mc seed
            sample_corners sample_seeds runs figures rows inputs} {
        if {![dict exists $summary $key]} {
            fail $file "has no '$key', so it is not a whole bench summary"
        }
    }
    if {[dict get $summary format] ne $::ilot::bench::summary_format} {
        fail $file "is of format '[dict get $summary format]', not $::ilot::bench::summary_format"
    }
    if {[dict get $summary block] ne $block} {
        fail $file "is the bench run of '[dict get $summary block]', not of $block"
    }
    if {[dict get $summary netlist_kind] ni {schematic "extracted layout"}} {
        fail $file "gives the netlist kind '[dict get $summary netlist_kind]', not schematic or extracted layout"
    }
    foreach key {mc seed runs} {
        if {![regexp {^[0-9]+$} [dict get $summary $key]]} {
            fail $file "gives $key as '[dict get $summary $key]', not a whole number"
        }
    }
    set corners [dict get $summary corners]
    set mc [dict get $summary mc]
    if {[llength $corners] == 0} {
        fail $file "names no corner"
    }
    foreach key {figures inputs} {
        if {[catch {dict size [dict get $summary $key]}]} {
            fail $file "'$key' is not an object"
        }
    }

    # Check every figure, and the samples of each sample corner
    set figures [dict get $summary figures]
    dict for {figure entry} $figures {
        check_bench_figure $file $figure $entry $corners $mc
    }
    # A summary written before sample_benches took samples of the offset bench only
    set sample_benches [expr {[dict exists $summary sample_benches] ? [dict get $summary sample_benches] : {offset}}]
    if {$mc == 0} {
        set sample_benches {}
    }
    dict set summary sample_benches $sample_benches
    dict for {figure entry} $figures {
        if {[lindex [split $figure .] 0] ni $sample_benches} {
            continue
        }
        foreach corner [dict get $summary sample_corners] {
            if {![dict exists $entry samples $corner]} {
                fail $file "has no samples of $figure at $corner, though the run took $mc there"
            }
        }
    }

    # Gather each row's values from the benches that the run took; a row over samples of a run without any is not run
    set netlist [expr {[dict get $summary netlist_kind] eq "schematic" ? "schematic" : "layout"}]
    set values {}
    set not_run {}
    foreach row $rows {
        lassign [::ilot::bench::row_figure $row] bench
        set figure [join [::ilot::bench::row_figure $row] .]
        if {$bench ni [dict get $summary benches]} {
            continue
        }
        if {![dict exists $figures $figure]} {
            fail $file "has no figure $figure, though the run took the bench $bench"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set candidates [bench_candidates $row [dict get $figures $figure]]
        if {[llength $candidates] == 0} {
            dict set not_run [dict get $row name] [expr {[::ilot::bench::sampled_row $row] ? "no samples" : "no run under its at"}]
        }
        foreach candidate $candidates {
            dict lappend values [dict get $row name] [concat $candidate [list $unit $netlist]]
        }
    }

    # Hold each row's worst to the summary's
    if {[file normalize [dict get $summary limits]] eq [file normalize $limits_file]} {
        set by_name {}
        foreach row $rows {
            dict set by_name [dict get $row name] $row
        }
        foreach entry [dict get $summary rows] {
            if {[catch {dict get $entry name} name] || ![dict exists $entry measured]} {
                fail $file "has a row without its name or its 'measured'"
            }
            if {![string is true -strict [dict get $entry measured]] || ![dict exists $by_name $name]
                    || [dict exists $not_run $name]} {
                continue
            }
            if {![dict exists $values $name]} {
                fail $file "judges the row '$name', but holds none of its figures"
            }
            if {![dict exists $entry worst] || ![finite [dict get $entry worst]]} {
                fail $file "row '$name' has no finite worst value"
            }
            set worst [dict get $entry worst]
            set value [dict get [judge [dict get $by_name $name] [dict get $values $name]] value]
            if {abs($value - $worst) > 1e-6 * max(abs($worst), 1e-12)} {
                fail $file "gives the worst of '$name' as $worst, but its own figures give $value, so they come from different runs"
            }
        }
    }
    return [list $summary $values $not_run]
}

# Return the inputs of a bench run that changed since, each as "path (why)"
proc ::ilot::datasheet::changed_bench_inputs {summary} {
    set changed {}
    dict for {path hash} [dict get $summary inputs] {
        set shown [::ilot::bench::shown $path]
        if {![file isfile $path]} {
            lappend changed "`$shown` (gone)"
        } elseif {[catch {exec sha256sum $path 2>@1} line] || [lindex $line 0] ne $hash} {
            lappend changed "`$shown` (changed)"
        }
    }
    return $changed
}

# Results for the specification table

# Return the results that the specification table comes from, as a dict
#
# The last sign-off run is taken when either of its files is there, and the
# bench command's last run otherwise. With neither, the one line of the error
# names both places. The rows of the limits file are read unless given.
proc ::ilot::datasheet::read_results {build {rows {}}} {
    variable project
    set build [file normalize $build]
    set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
    set block [dict get $sizing block]
    set limits_file [file join $project signoff $block.limits.toml]
    if {[llength $rows] == 0} {
        set rows [::ilot::bench::spec_rows $limits_file]
    }
    set signoff [file join [file dirname $build] signoff $block]
    set report_file [file join $signoff report.json]
    set values_file [file join $signoff spec values.csv]
    set summary_file [file join $build bench summary.json]
    set spare_file [file join $build bench summary_no_samples.json]
    set results [dict create block $block rows $rows limits_file $limits_file signoff $signoff \
        report_file $report_file values_file $values_file summary_file $summary_file \
        bench_too [file isfile $summary_file] not_run {} spare {} layout [has_layout $project $block]]

    # Take the sign-off run first
    if {[file isfile $report_file] || [file isfile $values_file]} {
        set report [read_report $report_file $block $rows]
        set values [read_values $values_file $rows]
        set judged {}
        foreach row $rows {
            dict set judged [dict get $row name] [judge $row [dict get $values [dict get $row name]]]
        }
        check_figures $values_file $report $rows $judged
        set netlists [lsort -unique [concat {*}[lmap {name entries} $values {lmap entry $entries {lindex $entry 3}}]]]
        return [dict merge $results [dict create kind signoff report $report values $values judged $judged \
            netlists $netlists changed [changed_inputs $report [file dirname [file dirname $build]]]]]
    }
    if {![file isfile $summary_file]} {
        return -code error -errorcode {ILOT DATASHEET} "no sign-off run in [::ilot::bench::shown $report_file]\
            and no bench run in [::ilot::bench::shown $summary_file], so there is nothing to write the datasheet of $block from\
            (run signoff run signoff/$block.toml or tclsh ilot.tcl bench [::ilot::bench::shown $build] first)"
    }

    # Take the bench command's last run otherwise, or its last run with samples when a run without any followed it
    lassign [read_summary $summary_file $block $rows $limits_file] summary values not_run
    if {[file isfile $spare_file]} {
        dict set results spare [spare_summary $spare_file]
    }
    set judged {}
    foreach row $rows {
        set name [dict get $row name]
        if {[dict exists $values $name]} {
            dict set judged $name [judge $row [dict get $values $name]]
        }
    }
    set netlists [list [expr {[dict get $summary netlist_kind] eq "schematic" ? "schematic" : "layout"}]]
    return [dict merge $results [dict create kind bench summary $summary values $values judged $judged \
        netlists $netlists changed [changed_bench_inputs $summary] not_run $not_run]]
}

# Return what the datasheet says of a later bench run without samples, whose summary bench wrote beside
# the summary with samples: its file, command and time, each "" when it can't be read
proc ::ilot::datasheet::spare_summary {file} {
    set spare [dict create file $file command "" written ""]
    if {![catch {read_json $file "bench summary"} summary]} {
        foreach key {command written} {
            if {[dict exists $summary $key]} {
                dict set spare $key [dict get $summary $key]
            }
        }
    }
    return $spare
}

# Operating point

# Return the devices, the values and the log of the op run at a corner, running it when its log is missing or old
proc ::ilot::datasheet::operating_point {build sizing corner} {
    set block [dict get $sizing block]
    set sizing_file [file join $build sizing.tcl]
    set log [file join $build op $corner op.log]
    set netlist [file join $build xschem $block.spice]
    if {![file isfile $netlist]} {
        fail $netlist "no block netlist (run tclsh ilot.tcl emit xschem [::ilot::bench::shown $build] first)"
    }
    if {![file isfile $log] || [file mtime $log] < [file mtime $netlist]} {
        puts "datasheet: no op log at $corner newer than [::ilot::bench::shown $netlist], running the op"
        flush stdout
        ::ilot::op::run $build [list $corner]
    }
    set devices [::ilot::op::devices $sizing_file $sizing $block]
    set measured [::ilot::op::parse $log [::ilot::xschem::read_file $log "ngspice log"] $devices]
    return [list $devices $measured $log]
}

# Return the pins of every device of a cell on the nets of the top cell, by the op run's device names
proc ::ilot::datasheet::flat_pins {sizing cell {path {}} {ports {}}} {
    set body [dict get $sizing cells $cell]
    set found {}
    dict for {name device} [dict get $body devices] {
        set pins {}
        dict for {pin net} [dict get $device pins] {
            dict set pins $pin [outer_net $net $path $ports]
        }
        dict set found [join [concat $path [list $name]] .] $pins
    }
    dict for {name instance} [::ilot::sizing::instances $body] {
        set inner {}
        foreach {port net} [dict get $instance pins] {
            dict set inner $port [outer_net $net $path $ports]
        }
        set found [dict merge $found [flat_pins $sizing [dict get $instance cell] [concat $path [list $name]] $inner]]
    }
    return $found
}

# Return the top-cell name of a net inside a placed cell
proc ::ilot::datasheet::outer_net {net path ports} {
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    if {[llength $path] == 0} {
        return $net
    }
    return [join [concat $path [list $net]] .]
}

# Solve the node voltages of an op run from each device's Vds and Vgs, starting from the ground net
proc ::ilot::datasheet::node_voltages {pins measured ground} {
    set known [dict create $ground 0.0]
    set changed 1
    while {$changed} {
        set changed 0
        dict for {name nets} $pins {
            if {![dict exists $measured devices $name]} {
                continue
            }
            set values [dict get $measured devices $name]
            set source [dict get $nets s]
            set relations [list [dict get $nets d] vds [dict get $nets g] vgs]
            if {![dict exists $known $source]} {
                foreach {net key} $relations {
                    if {[dict exists $known $net]} {
                        dict set known $source [expr {[dict get $known $net] - [dict get $values $key]}]
                        set changed 1
                        break
                    }
                }
            }
            if {[dict exists $known $source]} {
                foreach {net key} $relations {
                    if {![dict exists $known $net]} {
                        dict set known $net [expr {[dict get $known $source] + [dict get $values $key]}]
                        set changed 1
                    }
                }
            }
        }
    }
    return $known
}

# Return the name, device entry and op values of the first pair device, with its Vsb
proc ::ilot::datasheet::pair_point {sizing devices measured log} {
    set block [dict get $sizing block]
    set pair ""
    foreach device $devices {
        if {[dict get $device role] eq "pair"} {
            set pair [dict get $device name]
            break
        }
    }
    if {$pair eq ""} {
        fail $log "the op run has no device of role pair"
    }
    set path [lrange [split $pair .] 0 end-1]
    set cell $block
    foreach name $path {
        set cell [dict get $sizing cells $cell instances $name cell]
    }
    set entry [dict get $sizing cells $cell devices [lindex [split $pair .] end]]
    set pins [dict get [flat_pins $sizing $block] $pair]
    set voltages [node_voltages [flat_pins $sizing $block] $measured vss]
    foreach pin {s b} {
        if {![dict exists $voltages [dict get $pins $pin]]} {
            fail $log "the voltage of net [dict get $pins $pin] can't be solved from the devices' Vds and Vgs"
        }
    }
    set vsb [expr {[dict get $voltages [dict get $pins s]] - [dict get $voltages [dict get $pins b]]}]
    return [dict create name $pair device $entry values [dict get $measured devices $pair] vsb $vsb]
}

# Simulation runs for the plots

# Return the 40 offset samples at a corner of the bench command's last run, as {samples seeds netlist}, or nothing
proc ::ilot::datasheet::bench_samples {build typical} {
    variable samples
    set file [file join $build bench values.csv]
    if {![file isfile $file]} {
        return ""
    }
    set found {}
    set seeds {}
    foreach line [lrange [split [::ilot::xschem::read_file $file "bench values"] \n] 1 end] {
        lassign [split $line ,] bench run corner seed figure value
        if {$bench eq "offset" && $corner eq $typical && $seed ne "" && $figure eq "vos_mv"} {
            if {![finite $value]} {
                fail $file "sample $run has vos_mv '$value', not a finite number"
            }
            lappend found $value
            lappend seeds $seed
        }
    }
    if {[llength $found] != $samples} {
        return ""
    }

    # Take the netlist from the deck of the first sample, and skip results older than it
    set deck [file join $build bench offset ${typical}_s1 bench.spice]
    set netlist ""
    if {[file isfile $deck]} {
        regexp -line {^\.include\s+(\S+)} [::ilot::xschem::read_file $deck "bench deck"] -> netlist
    }
    if {$netlist eq "" || ![file isfile $netlist] || [file mtime $netlist] > [file mtime $file]} {
        return ""
    }
    return [list $found [lsort -integer $seeds] $netlist]
}

# Run the ac decks at each corner and the cmstep deck at the typical corner for their data,
# and the offset samples there when asked
proc ::ilot::datasheet::simulate {build sizing netlist library limits_file corners typical with_samples} {
    variable samples
    variable seed
    variable outputs
    set block [dict get $sizing block]
    set picked [::ilot::bench::pick_corners $limits_file $corners]
    set typical_corner [lindex [::ilot::bench::pick_corners $limits_file [list $typical]] 0]

    # Plan one run a corner of ac, one cmstep at the typical corner and the samples
    set plan {}
    foreach corner $picked {
        lappend plan [list ac $corner [dict get $corner name] "" ""]
    }
    lappend plan [list cmstep $typical_corner $typical "" ""]
    if {$with_samples} {
        for {set index 1} {$index <= $samples} {incr index} {
            lappend plan [list offset $typical_corner ${typical}_s$index [::ilot::bench::sample_seed $seed $index] $typical]
        }
    }

    # Read each deck once, with the corner parameters it must not set
    set corner_params {vdd}
    foreach corner [concat $picked [list $typical_corner]] {
        if {[dict exists $corner params]} {
            lappend corner_params {*}[lmap key [dict keys [dict get $corner params]] {string tolower $key}]
        }
    }
    set corner_params [lsort -unique $corner_params]
    set decks {}
    foreach entry $plan {
        set bench [lindex $entry 0]
        if {[dict exists $decks $bench]} {
            continue
        }
        set file [file join $build xschem bench_$bench.spice]
        if {![file isfile $file]} {
            fail $file "no deck for the bench $bench"
        }
        lassign [::ilot::bench::read_deck $file $block [dict keys [dict get $sizing cells]] $corner_params] title body
        dict set decks $bench [list $title [append_control $file $body [dict get $outputs $bench lines]]]
    }

    # Write one folder a run
    set runs {}
    foreach entry $plan {
        lassign $entry bench corner label sample_seed sample_corner
        lassign [dict get $decks $bench] title body
        set folder [file join $build datasheet $bench $label]
        file delete -force $folder
        file mkdir $folder
        ::ilot::xschem::write_file [file join $folder .spiceinit] $::ilot::bench::spiceinit
        ::ilot::xschem::write_file [file join $folder bench.spice] \
            [::ilot::bench::deck $title "$bench at $label" $library $corner $netlist $body $sample_seed]
        lappend runs [dict create bench $bench label $label corner [dict get $corner name] \
            sample_corner $sample_corner seed $sample_seed folder $folder \
            required [dict get $outputs $bench required]]
    }
    set jobs [expr {min([processors], [llength $runs])}]
    puts "datasheet: [llength $runs] runs on [::ilot::bench::shown $netlist], $jobs at once"
    flush stdout
    set outcomes [::ilot::bench::run_all $runs $jobs]
    set errors {}
    foreach outcome $outcomes {
        if {[lindex $outcome 0] eq "error"} {
            lappend errors [lindex $outcome 1]
        }
    }
    if {[llength $errors] > 0} {
        return -code error -errorcode {ILOT DATASHEET} \
            "[llength $errors] of [llength $runs] datasheet runs failed:\n[join $errors \n]"
    }
    set results {}
    foreach run $runs outcome $outcomes {
        lappend results [dict merge $run [dict create figures [lindex $outcome 1]]]
    }
    return $results
}

# Read a data file of wrdata, checking its column names and that every value is a number
proc ::ilot::datasheet::read_data {file columns} {
    if {![file isfile $file]} {
        fail $file "no data file (the run wrote none)"
    }
    set lines [split [string trim [::ilot::xschem::read_file $file "data file"]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $columns} {
        fail $file "line 1 names the columns '$names', not '$columns'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $columns]} {
            fail $file "line $number does not hold [llength $columns] values"
        }
        foreach value $line {
            if {![finite $value]} {
                fail $file "line $number holds '$value', not a finite number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail $file "holds [llength $rows] rows of data, too few to plot"
    }
    return $rows
}

# Plots

# Plot the loop gain and phase of each corner from its data file
proc ::ilot::datasheet::plot_loop {image files title} {
    set magnitude {}
    set phase {}
    dict for {corner file} $files {
        read_data $file {frequency loop_db loop_deg}
        lappend magnitude "[quoted $file] skip 1 using 1:2 with lines linewidth 2 title [quoted $corner]"
        lappend phase "[quoted $file] skip 1 using 1:3 with lines linewidth 2 title [quoted $corner]"
    }
    set script "set multiplot layout 2,1 title [quoted $title]\n"
    append script "set logscale x\nset grid\nset key top right\n"
    append script "set xtics ('1' 1, '10' 10, '100' 100, '1k' 1e3, '10k' 1e4, '100k' 1e5, '1M' 1e6, '10M' 1e7, '100M' 1e8, '1G' 1e9, '10G' 1e10)\n"
    append script "set ylabel 'Loop gain (dB)'\n"
    append script "plot [join $magnitude {, }], 0 with lines linecolor rgb 'black' dashtype 2 notitle\n"
    append script "set ylabel 'Loop phase (deg)'\nset xlabel 'Frequency (Hz)'\n"
    append script "plot [join $phase {, }]\n"
    append script "unset multiplot"
    return [gnuplot $image $script]
}

# Plot the common mode of both reads and its distance from the final value
#
# starts holds the time in ns at which each read begins, band the settling band in mV.
proc ::ilot::datasheet::plot_cmstep {image file starts band title} {
    read_data $file {time cm1 cm2 deviation1 deviation2}
    lassign $starts first second
    set data [quoted $file]
    set script "set multiplot layout 2,1 title [quoted $title]\nset grid\n"
    append script "set ylabel 'Common mode (V)'\nset xlabel 'Time (ns)'\n"
    append script "plot $data skip 1 using (\$1*1e9):2 with lines linewidth 2 title 'read 1 (channel A)',\
        $data skip 1 using (\$1*1e9):3 with lines linewidth 2 title 'read 2 (channel B)'\n"
    append script "set logscale y\nset yrange \[0.01:500\]\nset xrange \[0:100\]\n"
    append script "set ylabel 'Distance from final value (mV)'\nset xlabel 'Time from the start of the read (ns)'\n"
    append script "plot $data skip 1 using (\$1*1e9-$first):(\$1*1e9 >= $first ? \$4*1e3 : 1/0) with lines linewidth 2 title 'read 1',\
        $data skip 1 using (\$1*1e9-$second):(\$1*1e9 >= $second ? \$5*1e3 : 1/0) with lines linewidth 2 title 'read 2',\
        $band with lines linecolor rgb 'black' dashtype 2 title [quoted [format "settling band, %.3g mV" $band]]\n"
    append script "unset multiplot"
    return [gnuplot $image $script]
}

# Plot the histogram of offset samples with their mean, mean +- 3 sigma and the limits
proc ::ilot::datasheet::plot_offset {image samples limits title} {
    if {[llength $samples] < 2} {
        fail $image "needs at least two offset samples, not [llength $samples]"
    }
    lassign [::ilot::bench::statistics $samples] mean sigma
    lassign $limits low high

    # Count the samples in bins of 0.5 mV
    set width 0.5
    set counts {}
    foreach sample $samples {
        set bin [expr {$width * (floor($sample / $width) + 0.5)}]
        dict incr counts [format %.4f $bin]
    }
    set text ""
    foreach bin [lsort -real [dict keys $counts]] {
        append text "$bin [dict get $counts $bin]\n"
    }
    set data [file rootname $image].dat
    ::ilot::xschem::write_file $data $text
    set top [expr {int(1.5 * [tcl::mathfunc::max {*}[dict values $counts]]) + 2}]
    set script "set title [quoted $title]\nset grid\nset style fill solid 0.5\nset boxwidth $width\n"
    append script "set xlabel 'Input offset (mV)'\nset ylabel 'Samples'\nset yrange \[0:$top\]\n"
    append script "set xrange \[[expr {min($low, $mean - 3 * $sigma) - 1}]:[expr {max($high, $mean + 3 * $sigma) + 1}]\]\n"
    append script "set arrow from $low,0 to $low,$top nohead linecolor rgb 'red' linewidth 2\n"
    append script "set arrow from $high,0 to $high,$top nohead linecolor rgb 'red' linewidth 2\n"
    foreach bound [list [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]] {
        append script "set arrow from $bound,0 to $bound,$top nohead linecolor rgb 'black' dashtype 2\n"
    }
    append script "set arrow from $mean,0 to $mean,$top nohead linecolor rgb 'black'\n"
    append script "plot [quoted $data] using 1:2 with boxes title [quoted "[llength $samples] samples"],\
        NaN with lines linecolor rgb 'black' title [quoted [format "mean %.2f mV" $mean]],\
        NaN with lines linecolor rgb 'black' dashtype 2 title [quoted [format "mean - 3 sigma, mean + 3 sigma (%.2f, %.2f mV)" \
            [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]],\
        NaN with lines linecolor rgb 'red' linewidth 2 title [quoted "limits ($low, $high mV)"]"
    return [gnuplot $image $script]
}

# Plot gm/ID against ID/W of each corner's curve, with the operating point as a mark
#
# curves holds a data file of ID/W in uA/um and gm/ID for each corner, point the
# operating point at the corner of the op run as {ID/W gm/ID}.
proc ::ilot::datasheet::plot_gm_id {image curves point op_corner title} {
    set lines {}
    dict for {corner file} $curves {
        read_data $file {id_w_ua gm_id}
        lappend lines "[quoted $file] skip 1 using 1:2 with lines linewidth 2 title [quoted "table at $corner"]"
    }
    lassign $point id_w gm_id
    set script "set title [quoted $title]\nset grid\nset logscale x\nset format x '%g'\nset key bottom left\n"
    append script "set xlabel 'ID/W (uA/um)'\nset ylabel 'gm/ID (1/V)'\n"
    append script "plot [join $lines {, }], '-' using 1:2 with points pointtype 7 pointsize 1.5 linecolor rgb 'black'\
        title [quoted [format "op run at %s, %.3g uA/um and %.3g 1/V" $op_corner $id_w $gm_id]]\n$id_w $gm_id\ne"
    return [gnuplot $image $script]
}

# Write a gm/ID curve from a lookup table in steps of 10 mV of VGS
proc ::ilot::datasheet::write_curve {file table l vds vsb} {
    set grid [dict get $table vgs]
    set low [lindex $grid 0]
    set count [expr {int(round(([lindex $grid end] - $low) / 0.01))}]
    set text "id_w_ua gm_id\n"
    for {set step 0} {$step <= $count} {incr step} {
        set point [::ilot::lut::at $table $l [expr {$low + 0.01 * $step}] $vds $vsb]
        append text [format "%.6g %.6g\n" [expr {1e6 * [dict get $point id_w]}] [dict get $point gm_id]]
    }
    ::ilot::xschem::write_file $file $text
    return $file
}

# Text

# Return the specification table
#
# not_run gives why each row that the run took the bench of was not run.
proc ::ilot::datasheet::spec_table {rows judged {not_run {}}} {
    set text "| Row | Limit | Worst | Where | Margin | Status |\n|---|---|---|---|---|---|\n"
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        if {![dict exists $judged $name]} {
            set status [expr {[dict exists $not_run $name] ? "not run ([dict get $not_run $name])" : "not measured"}]
            append text "| [string toupper $about 0 0] (`$name`) | [limit_text $row] | – | – | – | $status |\n"
            continue
        }
        dict with judged $name {
            if {$relative eq ""} {
                set shown_margin [with_unit $margin $unit]
            } else {
                set shown_margin [format "%.1f %%" [expr {100 * $relative}]]
            }
            set status [expr {$met ? "met" : "missed"}]
            if {$stretch} {
                append status " (stretch)"
            }
            append text "| [string toupper $about 0 0] (`$name`) | [limit_text $row] | [with_unit $value $unit] | $where\
                | $shown_margin | $status |\n"
        }
    }
    return $text
}

# Return the prediction table, with the simulated values when the check passed them in
#
# Each simulated figure is set against the prediction that the check holds it to,
# so the simulated UGB of the schematic meets the UGB predicted without wiring.
proc ::ilot::datasheet::prediction_table {sizing corners checked} {
    variable predicted
    variable compared
    set text ""
    if {[dict size $checked] == 0} {
        append text "| Corner |"
        foreach {key name unit} $predicted {
            append text " $name ($unit) |"
        }
        append text "\n|---|[string repeat ---| [expr {[llength $predicted] / 3}]]\n"
        foreach corner $corners {
            append text "| $corner |"
            foreach {key name unit} $predicted {
                set value ""
                if {[dict exists $sizing predictions $corner $key]} {
                    set value [dict get $sizing predictions $corner $key]
                }
                append text " [shown_prediction $value] |"
            }
            append text "\n"
        }
        return $text
    }
    append text "| Corner | Figure | Predicted | Simulated | Difference |\n|---|---|---|---|---|\n"
    foreach corner $corners {
        foreach {key name unit} $compared {
            set guess [shown_prediction [::ilot::report::prediction $sizing $corner $key]]
            set value ""
            if {[dict exists $checked $corner $key]} {
                set value [dict get $checked $corner $key]
            }
            set simulated [expr {[finite $value] ? [number $value] : "none"}]
            set difference "–"
            if {[finite $value] && [finite $guess]} {
                if {$unit eq "dB"} {
                    set difference [format "%+.2f dB" [expr {$value - $guess}]]
                } elseif {$guess != 0} {
                    set difference [format "%+.1f %%" [expr {100.0 * ($value - $guess) / abs($guess)}]]
                }
            }
            append text "| $corner | $name ($unit) | $guess | $simulated | $difference |\n"
        }
    }
    return $text
}

# Return a prediction as the table gives it, or "none" when it is missing or not a finite number
proc ::ilot::datasheet::shown_prediction {value} {
    if {![finite $value]} {
        return none
    }
    return [number $value]
}

# Return the device table, with gm/ID and region from the op run at a corner and its temperature
proc ::ilot::datasheet::device_table {sizing devices measured corner temp} {
    set entries [flat_entries $sizing [dict get $sizing block]]
    set text "| Device | Type | Role | W (µm) | L (µm) | Fingers | gm/ID at $corner (1/V) | Region at $corner |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    foreach row [::ilot::op::rows $devices $measured $temp] {
        set name [dict get $row name]
        set entry [dict get $entries $name]
        set fingers [dict get $entry nf]
        if {[dict get $entry m] != 1} {
            append fingers " × [dict get $entry m]"
        }
        set region [dict get {sat saturation weak "weak inversion" triode triode stack "in a bias stack, not judged" inverted "capacitor, inverted" depleted "capacitor, depleted"} \
            [dict get $row region]]
        set gm_id [expr {[dict get $row id_ua] > 0 ? [format %.1f [expr {[dict get $row gm_us] / [dict get $row id_ua]}]] : "–"}]
        append text "| `$name` | [dict get $entry type] | [dict get $entry role] | [number [dict get $entry w]]\
            | [number [dict get $entry l]] | $fingers | $gm_id | $region |\n"
    }
    return $text
}

# Return every device entry of a cell and the cells it places, by the op run's device names
proc ::ilot::datasheet::flat_entries {sizing cell {path {}}} {
    set body [dict get $sizing cells $cell]
    set found {}
    dict for {name device} [dict get $body devices] {
        dict set found [join [concat $path [list $name]] .] $device
    }
    dict for {name instance} [::ilot::sizing::instances $body] {
        set found [dict merge $found [flat_entries $sizing [dict get $instance cell] [concat $path [list $name]]]]
    }
    return $found
}

# Return the offset and design corners as the text names them
proc ::ilot::datasheet::corner_names {offset design} {
    if {$offset eq $design} {
        return "$offset, both the offset and the design corner of the specification"
    }
    return "$offset, the offset corner of the specification, and $design, its design corner"
}

# Return a condition of a corner as text
proc ::ilot::datasheet::condition {corner key} {
    set value [expr {$key eq "vdd" ? [dict get $corner vdd] : [dict get $corner params $key]}]
    switch -- $key {
        vdd - vcm - vstep {return "[number $value] V"}
        iref {return "[number [expr {1e6 * $value}]] µA"}
        default {return "[number [expr {1e12 * $value}]] pF"}
    }
}

# Return the names of netlist kinds as the text gives them
proc ::ilot::datasheet::netlist_names {kinds} {
    return [lmap kind $kinds {expr {$kind eq "layout" ? "the extracted layout" : "the $kind"}}]
}

# Return the paragraph that opens the datasheet: the run of the specification table and whether the block is signed off
proc ::ilot::datasheet::status_text {results} {
    set block [dict get $results block]
    set signoff [::ilot::bench::shown [dict get $results signoff]]
    set summary_file [::ilot::bench::shown [dict get $results summary_file]]
    set kinds [series [netlist_names [dict get $results netlists]]]
    if {[dict get $results kind] eq "signoff"} {
        set verdict [dict get $results report verdict]
        set text "The specification table and the area come from the sign-off run in `$signoff`\
            (`signoff run signoff/$block.toml`) on $kinds, whose verdict was SIGNOFF $verdict"
        if {$verdict eq "PASS"} {
            append text "."
        } else {
            append text ", so $block is not signed off."
        }
        if {[dict get $results bench_too]} {
            append text " A bench command run (`$summary_file`) is there too, and the sign-off run is used in its place."
        }
        return "$text\n"
    }

    # Name the bench run's corners, samples and seed
    set summary [dict get $results summary]
    set mc [dict get $summary mc]
    set text "**$block is not signed off.** No sign-off run exists in `$signoff`, so the specification table comes from\
        [bench_run_name $results], `[dict get $summary command]`, on $kinds (`[::ilot::bench::shown [dict get $summary netlist]]`).\
        It ran the benches [series [dict get $summary benches]] at [series [dict get $summary corners]]"
    if {$mc > 0} {
        lassign [dict get $summary sample_seeds] first last
        append text ", and $mc mismatch samples of [series [dict get $summary sample_benches]] at [series [dict get $summary sample_corners]]\
            with seed [dict get $summary seed] (sample seeds $first to $last)"
    } else {
        append text ", without mismatch samples"
    }
    append text ". Its summary is `$summary_file`, written at [dict get $summary written]."
    set spare [dict get $results spare]
    if {[dict size $spare] > 0} {
        append text " A later run without mismatch samples[expr {[dict get $spare command] eq "" ? "" : ", `[dict get $spare command]`,"}]\
            left its summary in `[::ilot::bench::shown [dict get $spare file]]`[expr {[dict get $spare written] eq "" ? "" : " at [dict get $spare written]"}],\
            and it is not used, because it judged no row over samples."
    }
    set not_run [lmap name [dict keys [dict get $results not_run]] {string cat ` $name `}]
    if {[llength $not_run] > 0} {
        append text " That run took no samples, so [series $not_run] [expr {[llength $not_run] > 1 ? "were" : "was"}] not run."
    }
    set open {}
    foreach row [dict get $results rows] {
        set name [dict get $row name]
        if {![dict exists $results judged $name] && ![dict exists $results not_run $name]} {
            lappend open `$name`
        }
    }
    if {[llength $open] > 0} {
        append text " The bench command does not measure [series $open], so [expr {[llength $open] > 1 ? "these rows are" : "that row is"}] left open."
    }
    return "$text\n"
}

# Return how the text names the bench run that the specification table comes from
proc ::ilot::datasheet::bench_run_name {results} {
    if {[dict size [dict get $results spare]] > 0} {
        return "the bench command's last run with mismatch samples"
    }
    return "the bench command's last run"
}

# Writer

# Read the model check's table, and return its verdict and its rows, each {content corner extracted model unit error tolerance verdict}
proc ::ilot::datasheet::read_model_check {file} {
    if {[catch {open $file r} channel]} {
        fail $file "can't be read"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![regexp {^# verdict: (PASS|FAIL)$} [lindex $lines 1] -> verdict]} {
        fail $file "has no verdict line"
    }
    if {[lindex $lines 2] ne "content\tcorner\textracted\tmodel\tunit\terror\ttolerance\tverdict"} {
        fail $file "has no column line"
    }
    set rows {}
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 8 || [lindex $fields end] ni {PASS FAIL {no value}}} {
            fail $file "line $number is not a row of eight columns: $line"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        fail $file "holds no rows"
    }
    return [list $verdict $rows]
}

# Return the Views section: the committed views, the model check's rows at the given corners, and how to load the model
proc ::ilot::datasheet::views_section {build block origin corners limits_file design} {
    set file [file join $build model check.tsv]
    set command "tclsh ilot.tcl check model [::ilot::bench::shown $build]"
    set text "## Views\n\n"
    append text "The block is handed over with these views under `views/`. Sign-off compares each with the one that a fresh build writes.\n\n"
    append text "| View | Made by |\n|---|---|\n"
    append text "| `$block.sym` | `tclsh ilot.tcl emit xschem [::ilot::bench::shown $build]` |\n"
    append text "| `$block.lef` | Magic's `lef write -hide` in `ilot_layout.tcl` |\n"
    append text "| `$block.va` | `tclsh ilot.tcl emit model [::ilot::bench::shown $build]`, from runs of the extracted netlist |\n\n"
    if {![file isfile $file]} {
        if {$origin eq "signoff"} {
            fail $file "no model check of this build (run $command first)"
        }
        append text "The behavioural model has not been checked in this build, so no table is given (run `$command`).\n"
        return $text
    }
    lassign [read_model_check $file] verdict rows

    # Number the processes as the model does, and give the card the design corner's process
    set processes [::ilot::limits::processes [::ilot::limits::corners $limits_file]]
    set numbered [::ilot::limits::numbered $processes]
    set design_process [dict get [lindex [::ilot::limits::pick $limits_file [list $design]] 0] process]
    append text "The Verilog-A model holds, for each sign-off corner, the gain, two poles, the output current limits of\
        each edge, the swing limits, the input capacitances and the supply current. It takes its process from the\
        `process` parameter ($numbered, and [lindex $processes 0] when it is not given) and then the nearest sign-off\
        corner of that process in V(vdd, vss) and temperature, with no interpolation, so it matches the extracted\
        block at the sign-off corners only. `$command` runs each bench on the extracted netlist and on the model.\
        Its verdict is $verdict, and these are its rows at [join $corners { and }].\n\n"
    append text "| Content | Corner | Extracted | Model | Unit | Error | Tolerance | Verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        if {[lindex $row 1] in $corners} {
            append text "| [join $row { | }] |\n"
        }
    }
    append text "\nTo use the model in ngspice, compile it with OpenVAF and load the library in `.spiceinit`:\n\n"
    append text "```\nopenvaf views/$block.va -o $block.osdi\necho 'osdi $block.osdi' >> .spiceinit\n```\n\n"
    append text "In the netlist, give the module a model card with the process of the corners that you simulate, and place\
        it with an `N` line, ports in the order of the block. This card picks the $design_process corners:\n\n"
    append text "```\n.model ${block}_model $block process=[lsearch $processes $design_process]\nNdut vdd vss ibias inp inn out ${block}_model\n```\n"
    return $text
}

# Write the datasheet of a build, and return the page
#
# From a sign-off run of the extracted layout the page goes into doc/datasheets
# under root, and from any other run into the build as datasheet.md with its plots
# beside it. checked holds the simulated values of the prediction check, as a dict
# of corner to {gm_pair_ms gain_db ugb_mhz}. Every input is read and every plot is
# drawn before the old datasheet is replaced.
proc ::ilot::datasheet::write {build {root ""} {checked {}}} {
    global env
    variable project
    variable blocks
    if {$root eq ""} {
        set root $project
    }
    if {[catch {dict size $checked}]} {
        return -code error -errorcode {ILOT DATASHEET} "the prediction check's values are not a dict: $checked"
    }
    set shown_build [::ilot::bench::shown $build]
    set build [file normalize $build]
    set sizing_file [file join $build sizing.tcl]
    set sizing [::ilot::sizing::read $sizing_file]
    set block [dict get $sizing block]
    set about ""
    dict for {pattern description} $blocks {
        if {[string match $pattern $block]} {
            set about $description
            break
        }
    }
    if {$about eq ""} {
        fail $sizing_file "block $block has no description in the datasheet writer (known: [dict keys $blocks])"
    }
    set limits_file [file join $project signoff $block.limits.toml]
    set rows [::ilot::bench::spec_rows $limits_file]

    # Name the reference's two diodes, which the Ports section gives
    set reference {}
    foreach role {ref_cascode ref} {
        set names [::ilot::sizing::devices_with_role $sizing $block $role]
        if {[llength $names] != 1} {
            fail $sizing_file "no single device of role $role, which the text on ibias names"
        }
        lappend reference `[lindex $names 0]`
    }

    # Take the typical figures at the offset corner, and the loop gain and predictions there and at the design corner
    set typical [lindex [::ilot::op::sizing_corners $sizing_file $sizing {offset}] 0]
    set design [lindex [::ilot::op::sizing_corners $sizing_file $sizing {design}] 0]
    set corners [::ilot::report::corners_of $sizing_file $sizing]
    set typical_corner [lindex [::ilot::limits::pick $limits_file [list $typical]] 0]

    # Take the limits of the offset row for the histogram
    set offset_limits ""
    foreach row $rows {
        if {[lindex [::ilot::bench::row_figure $row] 0] eq "offset" && [dict exists $row min] && [dict exists $row max]} {
            set offset_limits [list [dict get $row min] [dict get $row max]]
        }
    }
    if {$offset_limits eq ""} {
        fail $limits_file "no two-sided row of the offset bench, which the histogram marks"
    }
    puts "datasheet: $block from [::ilot::bench::shown $sizing_file]"
    flush stdout

    # Check the ports against the block's port table
    set ports [dict get $sizing ports]
    foreach port $ports {
        if {![dict exists $about ports $port]} {
            fail $sizing_file "port $port of $block is not in the datasheet writer's port table ([dict keys [dict get $about ports]])"
        }
    }

    # Read the last sign-off run, or the bench command's last run
    set spec_results [read_results $build $rows]
    set origin [dict get $spec_results kind]
    set judged [dict get $spec_results judged]
    set netlists [dict get $spec_results netlists]
    set changed [dict get $spec_results changed]
    lassign [commit $project] hash dirty
    if {$origin eq "signoff"} {
        set report [dict get $spec_results report]
        set report_file [dict get $spec_results report_file]
        puts "datasheet: sign-off [dict get $report verdict] in [::ilot::bench::shown $report_file], [llength $rows] rows"
    } else {
        set summary [dict get $spec_results summary]
        puts "datasheet: no sign-off run, so the rows come from [bench_run_name $spec_results], `[dict get $summary command]`\
            ([dict get $summary mc] samples), in [::ilot::bench::shown [dict get $spec_results summary_file]],\
            [dict size $judged] of [llength $rows] rows judged"
        set spare [dict get $spec_results spare]
        if {[dict size $spare] > 0} {
            puts "datasheet: not used: the later run without samples in [::ilot::bench::shown [dict get $spare file]]"
        }
        foreach {name reason} [dict get $spec_results not_run] {
            puts "datasheet: row $name not run ($reason)"
        }
    }
    flush stdout

    # Operating point at the offset corner
    lassign [operating_point $build $sizing $typical] devices measured op_log
    set pair [pair_point $sizing $devices $measured $op_log]

    # Simulate the plots' data
    set library [file join $env(PDK_ROOT) [dict get $sizing kit] libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fail $library "no combined model library in the kit"
    }
    lassign [::ilot::bench::pick_netlist $build $block 0] netlist netlist_kind
    set bench_samples [bench_samples $build $typical]
    set results [simulate $build $sizing $netlist $library $limits_file $corners $typical [expr {$bench_samples eq ""}]]
    if {$bench_samples ne ""} {
        lassign $bench_samples offsets seeds sample_netlist
        set sample_source "the bench command's last run (`[::ilot::bench::shown [file join $build bench values.csv]]`)"
    } else {
        set offsets {}
        set seeds {}
        foreach result $results {
            if {[dict get $result bench] eq "offset"} {
                lappend offsets [dict get $result figures vos_mv]
                lappend seeds [dict get $result seed]
            }
        }
        set sample_netlist $netlist
        set sample_source "runs of the offset deck for this datasheet"
    }

    # Draw the plots into the build first
    set staging [file join $build datasheet plots]
    file delete -force $staging
    file mkdir $staging
    set loop_files {}
    set figures {}
    set cmstep_figures {}
    foreach result $results {
        set bench [dict get $result bench]
        if {$bench eq "ac"} {
            dict set loop_files [dict get $result corner] [file join [dict get $result folder] loop.dat]
            dict set figures [dict get $result corner] [dict get $result figures]
        } elseif {$bench eq "cmstep"} {
            set cmstep_file [file join [dict get $result folder] cmstep.dat]
            set cmstep_figures [dict get $result figures]
        }
    }
    set kind_text [expr {$netlist_kind eq "schematic" ? "schematic" : "extracted layout"}]
    set images {}
    lappend images [plot_loop [file join $staging ${block}_loop.png] $loop_files \
        "Loop gain of $block in unity feedback ($kind_text)"]
    set starts {}
    foreach read {1 2} {
        lappend starts [expr {1e9 * [dict get $cmstep_figures settled$read] - [dict get $cmstep_figures read${read}_ns]}]
    }
    set band_mv [expr {1e3 * [dict get $cmstep_figures band]}]
    lappend images [plot_cmstep [file join $staging ${block}_cmstep.png] $cmstep_file $starts $band_mv \
        "Common mode of the ADC nodes in cmstep at $typical ($kind_text)"]
    lappend images [plot_offset [file join $staging ${block}_offset.png] $offsets $offset_limits \
        "Input offset of $block, [llength $offsets] mismatch samples at $typical"]

    # Draw gm/ID of the pair's device at its own Vds and Vsb
    set device [dict get $pair device]
    set type [dict get $device type]
    set length [dict get $device l]
    set vds [expr {abs([dict get $pair values vds])}]
    set vsb [expr {abs([dict get $pair vsb])}]
    set curves {}
    foreach corner $corners {
        set picked [lindex [::ilot::limits::pick $limits_file [list $corner]] 0]
        set table [::ilot::lut::load [file join $project luts] $type [dict get $device wf] \
            [dict get $picked process] [dict get $picked temp]]
        dict set curves $corner [write_curve [file join $build datasheet gm_id_$corner.dat] $table $length $vds $vsb]
        if {$corner eq $typical} {
            set typical_table $table
        }
    }
    set width [expr {[dict get $device w] * [dict get $device m]}]
    set pair_id_w [expr {1e6 * abs([dict get $pair values id]) / $width}]
    set pair_gm_id [expr {abs([dict get $pair values gm] / [dict get $pair values id])}]
    lappend images [plot_gm_id [file join $staging ${block}_gm_id.png] $curves [list $pair_id_w $pair_gm_id] $typical \
        [format "gm/ID of %s at L = %g um, Vds = %.2f V, Vsb = %.2f V" $type $length $vds $vsb]]
    set table_point [::ilot::lut::vgs_for_id_w $typical_table $length [expr {1e-6 * $pair_id_w}] $vds $vsb]
    set table_gm_id [dict get $table_point gm_id]

    # Compose the text
    set text "<!-- Written by: tclsh ilot.tcl report $shown_build -->\n"
    append text "# $block, the [dict get $about title]\n\n"
    append text "[status_text $spec_results]\n"

    # Name the run and the netlist of each group of figures
    set schematic [file join $build xschem $block.spice]
    set kind_of [dict create $netlist [expr {$netlist_kind eq "schematic" ? "the schematic" : "the extracted layout"}]]
    dict set kind_of $schematic "the schematic"
    set sample_kind [expr {[dict exists $kind_of $sample_netlist] ? [dict get $kind_of $sample_netlist] : "the netlist"}]
    append text "| Figures | Run | Netlist |\n|---|---|---|\n"
    if {$origin eq "signoff"} {
        append text "| Specification table | the sign-off run in `[::ilot::bench::shown [dict get $spec_results signoff]]`\
            | [series [netlist_names $netlists]] |\n"
        append text "| Area | the same sign-off run | the drawn layout |\n"
    } else {
        append text "| Specification table | [bench_run_name $spec_results], `[dict get $summary command]`\
            | [series [netlist_names $netlists]] (`[::ilot::bench::shown [dict get $summary netlist]]`) |\n"
        append text "| Area | none, because only sign-off measures it | – |\n"
    }
    append text "| Loop gain and common-mode step | runs of this datasheet at [join $corners { and }]\
        | [dict get $kind_of $netlist] (`[::ilot::bench::shown $netlist]`) |\n"
    append text "| Offset histogram | $sample_source | $sample_kind (`[::ilot::bench::shown $sample_netlist]`) |\n"
    if {[dict size $checked] == 0} {
        append text "| Predictions | none simulated, because no prediction check was passed in | – |\n"
    } else {
        append text "| Predictions | the prediction check at [join [dict keys $checked] { and }]\
            | the schematic (`[::ilot::bench::shown $schematic]`) |\n"
    }
    append text "| Devices and gm/ID | the op run at $typical (`[::ilot::bench::shown $op_log]`)\
        | the schematic (`[::ilot::bench::shown $schematic]`) |\n\n"
    set pair_names {}
    foreach row $devices {
        if {[dict get $row role] eq "pair"} {
            lappend pair_names `[dict get $row name]`
        }
    }
    set tail ""
    foreach row [::ilot::op::rows $devices $measured [dict get $typical_corner temp]] {
        if {[dict get $row role] eq "tail"} {
            set tail [format " and %.1f µA in the tail (`%s`)" [dict get $row id_ua] [dict get $row name]]
        }
    }
    append text "`$block` [string map {"\n" " "} [dict get $about design]]\
        The input pair ([join $pair_names { and }])\
        has [dict get $device nf] fingers of [number [dict get $device wf]] µm at L = [number $length] µm in each device.\
        At $typical the op run of the schematic gives [format %.1f [dict get $measured idd_ua]] µA from `vdd`, the reference included,$tail.\n\n"
    append text "[string map {"\n" " "} [dict get $about use]] The testbenches take vcm = [condition $typical_corner vcm]\
        and `ibias` = [condition $typical_corner iref]. The `ac`, `noise` and `offset` testbenches put `cload`\
        ([condition $typical_corner cload]) on `out`. `cmstep` loads `out` with the read network alone, and the settling\
        row holds for that load.\n\n"

    # Ports
    append text "## Ports\n\n| Port | Direction | Function |\n|---|---|---|\n"
    foreach port $ports {
        lassign [dict get $about ports $port] direction function
        set map {}
        foreach key {vdd vcm iref} {
            lappend map @$key@ [condition $typical_corner $key]
        }
        lappend map @corner@ $typical
        append text "| `$port` | $direction | [string map $map $function] |\n"
    }

    # Say what the reference must do, with the UGB row's margin where the run judged it
    if {[dict exists $judged ugb] && [dict get $judged ugb relative] ne ""} {
        set ugb_text [format "with the UGB row's margin of %.1f %% at %s a reference that runs low can miss that row" \
            [expr {100 * [dict get $judged ugb relative]}] [dict get $judged ugb where]]
    } else {
        set ugb_text "a reference that runs low can miss the UGB row"
    }
    append text "\n`ibias` must sink [condition $typical_corner iref]. Every row is\
        [expr {$origin eq "signoff" ? "signed off" : "measured"}] at exactly that current, and the UGB falls with it,\
        so $ugb_text. The pin sits two NMOS gate-source voltages ([join $reference { on }]) above `vss`, so the source\
        that feeds it must keep its current with only the rest of the supply across it.\n"

    # Specification
    append text "\n## Specification\n\n"
    if {$origin eq "signoff"} {
        append text "Every row below comes from the last sign-off run on [series [netlist_names $netlists]]."
    } else {
        append text "Every row below comes from [bench_run_name $spec_results] on [series [netlist_names $netlists]],\
            judged against `signoff/$block.limits.toml`. The block is not signed off, and a row that the bench command\
            does not measure, or a row over mismatch samples of a run that took none, is left open."
    }
    append text " The worst value is the least for a lower limit, the greatest for an upper limit and the one farthest from the middle\
        for a two-sided row. The margin is taken to the limit that binds, relative to it. The offset row is judged on the mean\
        and three sigma of its mismatch samples, so its two values are mean − 3σ and mean + 3σ. A stretch row gates nothing.\n\n"
    append text [spec_table $rows $judged [dict get $spec_results not_run]]

    # Plots
    append text "\n## Loop gain\n\n"
    append text "The `ac` testbench breaks the unity-feedback loop at `out` with Tian's double injection.\
        These runs use the [expr {$netlist_kind eq "schematic" ? "schematic, because no extracted netlist exists" : "extracted layout"}]\
        (`[::ilot::bench::shown $netlist]`), at [corner_names $typical $design].\n\n"
    append text "| Corner | DC gain (dB) | UGB (MHz) | Phase margin (°) |\n|---|---|---|---|\n"
    foreach corner $corners {
        append text "| $corner | [number [dict get $figures $corner gain_db]] | [number [dict get $figures $corner ugb_mhz]]\
            | [number [dict get $figures $corner pm_deg]] |\n"
    }
    append text "\n!\[Loop gain and phase at [join $corners { and }]\]([file tail [lindex $images 0]])\n\n"

    append text "## Common-mode step\n\n"
    append text "The `cmstep` testbench drives the two reads of the read phase at $typical on the same netlist.\
        Read 1 starts from the reset state with channel A's nodes vstep above vcm. Read 2 follows a cut-off read\
        and the reset slot, with channel B's nodes vstep below vcm. The lower panel shows how far the common mode\
        of each read is from its own final value, and the dashed line is the settling band of 0.5 % of vstep.\
        Read 1 settles in [number [dict get $cmstep_figures read1_ns]] ns and read 2 in\
        [number [dict get $cmstep_figures read2_ns]] ns.\n\n"
    append text "!\[Common mode of both reads at $typical\]([file tail [lindex $images 1]])\n\n"

    lassign [::ilot::bench::statistics $offsets] mean sigma
    if {$origin eq "signoff"} {
        set sample_note "Sign-off draws its own samples, so its figures in the specification table differ."
    } elseif {$bench_samples ne ""} {
        set sample_note "The specification table judges the same run's samples."
    } elseif {[dict get $summary mc] == 0} {
        set sample_note "The bench command's run took no samples, so the specification table leaves the offset row not run."
    } else {
        set sample_note "The specification table judges the bench command's own samples, so its figures differ."
    }
    append text "## Offset\n\n"
    append text [format "The %d mismatch samples at %s (seeds %s to %s) come from %s on \`%s\`.\
        Their mean is %.2f mV and their sigma %.2f mV, so mean − 3σ is %.2f mV and mean + 3σ is %.2f mV.\
        %s\n\n" \
        [llength $offsets] $typical [lindex $seeds 0] [lindex $seeds end] $sample_source \
        [::ilot::bench::shown $sample_netlist] $mean $sigma [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] $sample_note]
    append text "!\[Histogram of the offset samples\]([file tail [lindex $images 2]])\n\n"

    # Predictions
    append text "## Predictions\n\n"
    if {[dict size $checked] == 0} {
        append text "The sizer predicts these figures from the lookup tables. No prediction check was passed in,\
            so the table holds the predictions only. The UGB with wiring counts the wiring allowances of the\
            layout, and the UGB without wiring sets them to zero, as the schematic has none.\n\n"
    } else {
        append text "The sizer predicts these figures from the lookup tables, and the prediction check simulates\
            them on the schematic (the op run for the pair's gm, the `ac` testbench for the gain and the UGB).\
            The schematic has no wiring, so its UGB is compared with the UGB that the sizer predicts with every\
            wiring allowance at zero.\n\n"
    }
    append text [prediction_table $sizing $corners $checked]

    # Devices
    append text "\n## Devices\n\n"
    append text "Every finger is [number [dict get $device wf]] µm wide. The gm/ID and the region come from the op run\
        of the schematic at $typical, the offset corner (`[::ilot::bench::shown $op_log]`). A device is in saturation when\
        |Vds| − |Vdsat| is at least 50 mV, and the lower members of a bias stack are not judged.\
        A MOS capacitor is judged by its gate, which must lie at least 0.2 V past Vth.\n\n"
    append text [device_table $sizing $devices $measured $typical [dict get $typical_corner temp]]
    append text [format "\nThe plot gives gm/ID against ID/W of one %s finger at the pair's length from the lookup tables\
        at %s, at the pair's own Vds and Vsb at %s. At the pair's current density (%.3g µA/µm) the table at %s\
        gives a gm/ID of %.2f 1/V, and the op run gives %.2f 1/V (%+.1f %%).\n\n" \
        $type [join $corners { and }] $typical $pair_id_w $typical $table_gm_id $pair_gm_id \
        [expr {100.0 * ($table_gm_id - $pair_gm_id) / $pair_gm_id}]]
    append text "!\[gm/ID against ID/W of the pair's device\]([file tail [lindex $images 3]])\n\n"

    # Area
    append text "## Area\n\n"
    if {$origin eq "signoff"} {
        append text "| Cell | Area (µm²) |\n|---|---|\n"
        foreach key [lsort [dict keys [dict get $report figures] *.area_um2]] {
            append text "| `[string range $key 0 end-9]` | [number [dict get $report figures $key]] |\n"
        }
    } else {
        append text "Only sign-off measures the area, and no sign-off run exists yet.\n"
    }

    # Views
    append text "\n" [views_section $build $block $origin $corners $limits_file $design]

    # Origin of the figures
    append text "\n## Where the figures come from\n\n"
    if {$origin eq "signoff"} {
        set verdict [dict get $report verdict]
        set passed {}
        set open {}
        set other {}
        dict for {check result} [dict get $report checks] {
            switch -- [dict get $result status] {
                pass {lappend passed $check}
                n/a {lappend open $check}
                default {lappend other "$check ([dict get $result status])"}
            }
        }
        set version [expr {[dict exists $report version] ? " [dict get $report version]" : ""}]
        append text "The specification table and the area come from `signoff run signoff/$block.toml` (signoff$version),\
            whose verdict was SIGNOFF $verdict for $block. The checks [series $passed] passed"
        if {[llength $other] > 0} {
            append text ", [series $other] did not"
        }
        if {[llength $open] > 0} {
            append text ", and [series $open] did not apply"
        }
        append text "."
        if {[dict exists $report not_run] && [llength [dict get $report not_run]] > 0} {
            append text " These checks did not run: [series [dict get $report not_run]]."
        }
        append text "\n"
        set written [clock format [file mtime $report_file] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
        if {[dict exists $report date]} {
            append text "The report is dated [dict get $report date].\n"
        } else {
            append text "The report carries no date, and its file was written at $written.\n"
        }
        if {[llength $changed] > 0} {
            append text "These inputs of that run have changed since: [join $changed {, }].\n"
        } elseif {[dict exists $report inputs] && [dict size [dict get $report inputs]] > 0} {
            append text "Its [dict size [dict get $report inputs]] inputs (layouts, netlists, decks and fault patches) are unchanged.\n"
        }
    } else {
        set limits_used [dict get $summary limits]
        append text "The specification table comes from `[dict get $summary command]` ([dict get $summary runs] runs),\
            whose summary `[::ilot::bench::shown [dict get $spec_results summary_file]]` was written at [dict get $summary written]."
        if {[file normalize $limits_used] ne [file normalize [dict get $spec_results limits_file]]} {
            append text " That run judged its rows against `[::ilot::bench::shown $limits_used]`, and this datasheet judges\
                the same figures against `signoff/$block.limits.toml`."
        }
        append text " The block is signed off only when `signoff run signoff/$block.toml` ends in SIGNOFF PASS.\n"
        if {[llength $changed] > 0} {
            append text "These inputs of that run have changed since: [join $changed {, }].\n"
        } else {
            append text "Its [dict size [dict get $summary inputs]] inputs (the netlist, the sizing file and the limits file) are unchanged.\n"
        }
    }
    append text "The loop gain, the common-mode step, the device table and the gm/ID plot come from runs of this datasheet\
        on the files of the build at commit $hash[expr {$dirty ? " with local changes" : ""}].\n"

    # Replace the plots and then the page, in doc/datasheets from a sign-off run of the extracted layout only
    lassign [place $root $build $block $origin $netlists [dict get $spec_results layout]] folder name reason
    if {$reason eq ""} {
        set said " from the sign-off run in [::ilot::bench::shown [dict get $spec_results signoff]]\
            (SIGNOFF [dict get $report verdict], on [series [netlist_names $netlists]])"
    } else {
        set source [expr {$origin eq "signoff" ? "the sign-off run in [::ilot::bench::shown [dict get $spec_results signoff]]"
            : "[bench_run_name $spec_results], `[dict get $summary command]`"}]
        set said " beside it from $source, and left [::ilot::bench::shown [file join $root doc datasheets $block.md]]\
            as it was, because $reason"
    }
    return [publish $folder $name $text $images $said]
}
