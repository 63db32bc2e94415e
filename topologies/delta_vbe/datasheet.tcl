# Temperature sensor datasheet

namespace eval ::ilot::tsense::datasheet {
    variable here [file normalize [file dirname [info script]]]
    variable project [file dirname [file dirname $here]]
    variable sweep_bench sweep
    # A row's figure in the report is spec.NAME on the layout or spec.NAME.schematic on the schematic
    variable figure_suffixes {{} .schematic}
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
    variable sweep_columns {temp_up error_up temp_down error_down}
    variable supply_header {corner T/C ngspice/uA {card R/kohm} {with card/uA}}

    # Port directions and functions, with @name@ filled in from the sizing and its design corner
    variable ports {
        vdd {supply "supply, @vdd@ at @corner@"}
        vss {supply "ground, substrate and the PNP collectors and bases"}
        ve1 {output "emitter of the single PNP unit"}
        ve8 {output "emitter of the @ratio@ parallel PNP units, at the foot of the core resistor"}
        vbe {output "emitter of the VBE branch, one unit at @share@ of the core current"}
    }
}

foreach library {bench report results} {
    if {[info commands ::ilot::${library}::fail] eq ""} {
        source [file join $::ilot::tsense::datasheet::project lib $library.tcl]
    }
}
namespace eval ::ilot::tsense::datasheet {
    namespace import ::ilot::run::finite ::ilot::run::processors ::ilot::results::*
}

# Sign-off files

# Check that each row over mismatch samples has exactly its mean - 3 sigma and mean + 3 sigma in values.csv
#
# Both lines are labelled with the corner and the count of samples of the limits file.
proc ::ilot::tsense::datasheet::check_sample_rows {file rows values} {
    foreach row $rows {
        if {![dict exists $row samples]} {
            continue
        }
        set name [dict get $row name]
        set entries [dict get $values $name]
        set count [dict get $row samples]
        set labels [lsort -unique [lmap entry $entries {lindex $entry 0}]]
        if {[llength $entries] != 2 || [llength $labels] != 1
                || ![regexp "^(\\S+), 3sigma of $count samples\$" [lindex $labels 0] -> corner]} {
            fail $file "has no mean - 3 sigma and mean + 3 sigma of the $count samples of '$name'\
                (found [llength $entries] lines labelled '[join $labels {', '}]')"
        }
    }
}

# Read table.md as a dict of row name to its status, matching each row by its description
proc ::ilot::tsense::datasheet::read_table {file rows} {
    variable table_header
    if {![file isfile $file]} {
        fail $file "no sign-off table (run signoff run to write it)"
    }
    set cells {}
    foreach line [split [::ilot::xschem::read_file $file "sign-off table"] \n] {
        set line [string trim $line]
        if {[string index $line 0] ne "|" || [string match {|---*} $line]} {
            continue
        }
        lappend cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
    }
    if {[lindex $cells 0] ne $table_header} {
        fail $file "does not begin with the columns '[join $table_header { | }]'"
    }
    set statuses {}
    foreach row $rows {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set found [lsearch -exact -index 0 -inline [lrange $cells 1 end] $about]
        if {$found eq ""} {
            fail $file "has no line for the row '$name' ($about)"
        }
        if {[llength $found] != [llength $table_header]} {
            fail $file "the line of the row '$name' does not hold [llength $table_header] columns"
        }
        dict set statuses $name [lindex $found end]
    }
    return $statuses
}

# Read the mismatch samples of a row from the logs of the sign-off runs, with their seeds
proc ::ilot::tsense::datasheet::read_samples {signoff row corner} {
    lassign [::ilot::bench::row_figure $row] bench figure
    set samples {}
    set seeds {}
    for {set index 1} {$index <= [dict get $row samples]} {incr index} {
        set folder [file join $signoff spec $bench ${corner}_sample_$index]
        set log [file join $folder run.log]
        set deck [file join $folder run.sp]
        foreach file [list $log $deck] {
            if {![file isfile $file]} {
                fail $file "no file of sample $index of '[dict get $row name]', so the sign-off run is not whole"
            }
        }
        set values [::ilot::bench::parse $log [::ilot::xschem::read_file $log "ngspice log"] [list $figure]]
        lappend samples [dict get $values $figure]
        if {![regexp -line -nocase {^\.option\s+seed\s*=\s*(\d+)} [::ilot::xschem::read_file $deck "sample deck"] -> seed]} {
            fail $deck "sets no seed, so it is not a mismatch sample"
        }
        lappend seeds $seed
    }
    return [list $samples $seeds]
}

# Sizer's log

# Read the figures of the sizer's log that the datasheet quotes
proc ::ilot::tsense::datasheet::read_log {file} {
    variable supply_header
    if {![file isfile $file]} {
        fail $file "no sizer's log (run tclsh ilot.tcl size tsense first)"
    }
    set text [::ilot::xschem::read_file $file "sizer's log"]
    set patterns {
        resistance_kohm {^\s*R drawn, .*\s(\S+) kohm}
        startup_ff {^\s*start-up capacitor\s.*\s(\S+) fF against}
        compensation_ff {^\s*compensation, .*\s(\S+) fF at}
        slope_uv {^\s*delta VBE slope\s+(\S+) uV/K}
    }
    set log {}
    foreach {key pattern} $patterns {
        if {![regexp -line $pattern $text -> value] || ![finite $value]} {
            fail $file "has no line that gives $key"
        }
        dict set log $key $value
    }

    # Read the supply table with the card's coefficients
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\s*corner\s+T/C\s+ngspice/uA\s}]
    if {$start < 0 || [regexp -all -inline {\S+(?: \S+)*} [string trim [lindex $lines $start]]] ne $supply_header} {
        fail $file "has no supply table with the columns '[join $supply_header {, }]'"
    }
    set supply {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq ""} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5 || ![tcl::mathop::* {*}[lmap field [lrange $fields 1 end] {finite $field}]]} {
            fail $file "the supply table holds a line that is not a corner and four numbers: '[string trim $line]'"
        }
        lappend supply $fields
    }
    if {[llength $supply] == 0} {
        fail $file "the supply table holds no line"
    }
    dict set log supply $supply
    return $log
}

# Results

# Return the results of the last sign-off run, every file checked, as a dict
proc ::ilot::tsense::datasheet::read_results {build} {
    variable project
    variable figure_suffixes
    set build [file normalize $build]
    set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
    set block [dict get $sizing block]
    set limits_file [file join $project signoff $block.limits.toml]
    set rows [::ilot::bench::spec_rows $limits_file]
    set signoff [file join [file dirname $build] signoff $block]
    set report_file [file join $signoff report.json]
    set values_file [file join $signoff spec values.csv]
    set table_file [file join $signoff spec table.md]

    # Read the sign-off files
    set report [read_report $report_file $block $rows $figure_suffixes]
    set values [read_values $values_file $rows]
    check_sample_rows $values_file $rows $values
    set statuses [read_table $table_file $rows]

    # Judge each row and hold it to the report and to the table
    set judged {}
    foreach row $rows {
        dict set judged [dict get $row name] [judge $row [dict get $values [dict get $row name]]]
    }
    check_figures $values_file $report $rows $judged $figure_suffixes
    foreach row $rows {
        set name [dict get $row name]
        set result [dict get $judged $name]
        set key [figure_key $report $name $figure_suffixes]
        set status [dict get $statuses $name]
        if {![regexp {^(met|missed)\M} $status -> word] || ($word eq "met") != [dict get $result met]} {
            fail $table_file "gives '$name' the status '$status', but its worst value [dict get $result value] has a margin of\
                [dict get $result margin]"
        }
        dict set result status $status
        dict set result netlist [expr {[string match *.schematic $key] ? "schematic" : "layout"}]
        dict set judged $name $result
    }

    # Take each row over mismatch samples from its own runs' logs
    set samples {}
    foreach row $rows {
        if {![dict exists $row samples]} {
            continue
        }
        set name [dict get $row name]
        set entries [dict get $values $name]
        regexp {^(\S+),} [lindex $entries 0 0] -> corner
        lassign [read_samples $signoff $row $corner] found seeds
        lassign [::ilot::bench::statistics $found] mean sigma
        set bounds [lsort -real [lmap entry $entries {lindex $entry 1}]]
        foreach bound $bounds computed [list [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]] {
            if {abs($bound - $computed) > 1e-6 * max(abs($bound), 1e-12)} {
                fail $values_file "gives mean - 3 sigma and mean + 3 sigma of '$name' as [join $bounds { and }], but the\
                    [llength $found] sample logs give [format %.6g [expr {$mean - 3 * $sigma}]] and\
                    [format %.6g [expr {$mean + 3 * $sigma}]], so they come from different runs"
            }
        }
        dict set samples $name [dict create corner $corner values $found seeds $seeds mean $mean sigma $sigma]
    }

    set log [read_log [file join $build sizing.log]]
    return [dict create block $block rows $rows limits_file $limits_file signoff $signoff report_file $report_file \
        values_file $values_file table_file $table_file report $report values $values judged $judged samples $samples \
        log $log]
}

# Sweep runs

# Run the sweep deck at every corner of the limits file, each in its own folder, and return each run with its figures
proc ::ilot::tsense::datasheet::simulate {build sizing netlist library limits_file} {
    variable sweep_bench
    variable sweep_columns
    set block [dict get $sizing block]
    set picked [::ilot::bench::pick_corners $limits_file [lmap corner [::ilot::limits::corners $limits_file] {dict get $corner name}]]
    set corner_params {vdd}
    foreach corner $picked {
        if {[dict exists $corner params]} {
            lappend corner_params {*}[lmap key [dict keys [dict get $corner params]] {string tolower $key}]
        }
    }
    set file [file join $build xschem bench_$sweep_bench.spice]
    if {![file isfile $file]} {
        fail $file "no deck for the bench $sweep_bench (run tclsh ilot.tcl emit xschem [::ilot::bench::shown $build] first)"
    }
    lassign [::ilot::bench::read_deck $file $block [dict keys [dict get $sizing cells]] [lsort -unique $corner_params]] \
        - body
    set body [append_control $file $body [list "wrdata error.dat $sweep_columns"]]

    # Retitle the deck, because ngspice echoes the title and the log parser takes the word "error" in it for a crash
    set title "Sweep of $block over temperature after a one-point trim"

    # Write one folder a corner
    set runs {}
    foreach corner $picked {
        set name [dict get $corner name]
        set folder [file join $build datasheet $sweep_bench $name]
        file delete -force $folder
        file mkdir $folder
        ::ilot::xschem::write_file [file join $folder .spiceinit] $::ilot::bench::spiceinit
        ::ilot::xschem::write_file [file join $folder bench.spice] \
            [::ilot::bench::deck $title "$sweep_bench at $name" $library $corner $netlist $body]
        lappend runs [dict create bench $sweep_bench label $name corner $name sample_corner "" seed "" \
            folder $folder required {error_c} picked $corner]
    }
    set jobs [expr {min([processors], [llength $runs])}]
    puts "datasheet: [llength $runs] $sweep_bench runs on [::ilot::bench::shown $netlist], $jobs at once"
    flush stdout

    # Run them and stop on the first that failed
    set outcomes [::ilot::bench::run_all $runs $jobs]
    set errors [lmap outcome $outcomes {
        if {[lindex $outcome 0] ne "error"} continue
        lindex $outcome 1
    }]
    if {[llength $errors] > 0} {
        return -code error -errorcode {ILOT DATASHEET} \
            "[llength $errors] of [llength $runs] $sweep_bench runs of the datasheet failed, the first: [lindex $errors 0]"
    }
    return [lmap run $runs outcome $outcomes {dict merge $run [dict create figures [lindex $outcome 1]]}]
}

# Read a run's error data as {temperature error} pairs in rising temperature, held to the printed error
proc ::ilot::tsense::datasheet::read_sweep {file printed} {
    variable sweep_columns
    if {![file isfile $file]} {
        fail $file "no data file (the run wrote none)"
    }
    set lines [split [string trim [::ilot::xschem::read_file $file "data file"]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $names 1 end] ne $sweep_columns} {
        fail $file "line 1 names the columns '$names', not a scale and '$sweep_columns'"
    }

    # Merge the sweeps up and down, keeping one point at the trim
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail $file "line $number does not hold [llength $names] values"
        }
        foreach value $fields {
            if {![finite $value]} {
                fail $file "line $number holds '$value', not a finite number"
            }
        }
        lassign $fields - temp_up error_up temp_down error_down
        dict set points [format %.6g $temp_up] $error_up
        dict set points [format %.6g $temp_down] $error_down
    }
    if {[dict size $points] < 3} {
        fail $file "holds [dict size $points] temperatures, too few to plot"
    }
    set pairs [lsort -real -index 0 [lmap {temp error} $points {list $temp $error}]]

    # Check the data against the figure that the run printed
    set largest [tcl::mathfunc::max {*}[lmap pair $pairs {expr {abs([lindex $pair 1])}}]]
    if {abs($largest - $printed) > 1e-6 * max(abs($printed), 1e-12)} {
        fail $file "gives a largest error of $largest C, but the run printed error_c = $printed"
    }
    return $pairs
}

# Plots

# Plot the error after the trim against temperature, one curve a corner
#
# curves holds a list of {temperature error} pairs for each corner.
proc ::ilot::tsense::datasheet::plot_error {image curves trim title} {
    set lines {}
    dict for {corner pairs} $curves {
        set data [file rootname $image]_$corner.dat
        ::ilot::xschem::write_file $data "[join [lmap pair $pairs {join $pair { }}] \n]\n"
        lappend lines "[quoted $data] using 1:2 with linespoints linewidth 2 pointtype 7 title [quoted $corner]"
    }
    set script "set title [quoted $title]\nset grid\nset key outside right top\n"
    append script "set xlabel 'Temperature (C)'\nset ylabel 'Error after the trim (C)'\n"
    append script "set arrow from $trim, graph 0 to $trim, graph 1 nohead linecolor rgb 'black' dashtype 2\n"
    append script "set label [quoted "trim at $trim C"] at $trim, graph 0.95 offset 1,0\n"
    append script "plot [join $lines {, }], 0 with lines linecolor rgb 'black' notitle"
    return [gnuplot $image $script 800,520]
}

# Plot each mismatch sample's error with the mean, mean + 3 sigma and the limit
proc ::ilot::tsense::datasheet::plot_samples {image samples limit title} {
    if {[llength $samples] < 2} {
        fail $image "needs at least two samples, not [llength $samples]"
    }
    lassign [::ilot::bench::statistics $samples] mean sigma
    set high [expr {$mean + 3 * $sigma}]
    set count [llength $samples]
    set data [file rootname $image].dat
    set text ""
    set index 0
    foreach sample $samples {
        append text "[incr index] $sample\n"
    }
    ::ilot::xschem::write_file $data $text
    set top [expr {1.4 * max($high, $limit, [tcl::mathfunc::max {*}$samples])}]
    set script "set title [quoted $title]\nset grid ytics\nset key top left opaque\nset style fill solid 0.5\nset boxwidth 0.6\n"
    append script "set xlabel 'Sample'\nset ylabel 'Largest error after the trim (C)'\n"
    append script "set xrange \[0.4:[expr {$count + 0.6}]\]\nset yrange \[0:$top\]\nset xtics 1\n"
    append script "plot [quoted $data] using 1:2 with boxes title [quoted "$count samples"],\
        $mean with lines linecolor rgb 'black' linewidth 2 title [quoted [format "mean %.3g C" $mean]],\
        $high with lines linecolor rgb 'black' dashtype 2 linewidth 2 title [quoted [format "mean + 3 sigma %.3g C" $high]],\
        $limit with lines linecolor rgb 'red' linewidth 2 title [quoted "limit $limit C"]"
    return [gnuplot $image $script 800,520]
}

# Text

# Return where a worst value lies, in words
proc ::ilot::tsense::datasheet::where_text {row result} {
    set where [dict get $result where]
    if {[regexp {^(\S+), 3sigma of (\d+) samples$} $where -> corner count]} {
        set side [expr {[dict exists $row max] ? "+" : "−"}]
        return "$corner, mean $side 3σ of $count samples"
    }
    regsub -all {\s*\mtemp=(\S+)} $where { at \1 °C} where
    return $where
}

# Return the specification table
proc ::ilot::tsense::datasheet::spec_table {rows judged} {
    set text "| Row | Limit | Worst | Where | Margin | Status |\n|---|---|---|---|---|---|\n"
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set result [dict get $judged $name]
        set margin [with_unit [dict get $result margin] $unit]
        if {[dict get $result relative] ne ""} {
            append margin [format " (%.0f %%)" [expr {100 * [dict get $result relative]}]]
        }
        append text "| [string toupper $about 0 0] (`$name`) | [limit_text $row] | [with_unit [dict get $result value] $unit]\
            | [where_text $row $result] | $margin | [dict get $result status] |\n"
    }
    return $text
}

# Return the first device of a role in the block, failing when there is none
proc ::ilot::tsense::datasheet::device_of {sizing file role} {
    set devices [dict get $sizing cells [dict get $sizing block] devices]
    dict for {name device} $devices {
        if {[dict get $device role] eq $role} {
            return [dict merge $device [dict create name $name]]
        }
    }
    fail $file "the block has no device of role $role"
}

# Return the names of every device of a role, each in code type
proc ::ilot::tsense::datasheet::names_of {sizing role} {
    set names {}
    dict for {name device} [dict get $sizing cells [dict get $sizing block] devices] {
        if {[dict get $device role] eq $role} {
            lappend names `$name`
        }
    }
    return $names
}

# Return the kit's cell name of a PNP of the sizing
proc ::ilot::tsense::datasheet::pnp_cell {device} {
    set size [string map {. p} "W[dict get $device w]L[dict get $device l]"]
    return "sky130_fd_pr__[dict get $device type]_$size"
}

# Return the paragraphs of the design, from the sizing, its design corner and the sizer's log
proc ::ilot::tsense::datasheet::design_text {sizing file design log} {
    set block [dict get $sizing block]
    set readout [dict get $sizing readout]
    set predicted [dict get $sizing predictions $design]
    set single [device_of $sizing $file core_pnp]
    set parallel $single
    dict for {name device} [dict get $sizing cells $block devices] {
        if {[dict get $device role] eq "core_pnp" && [dict get $device m] > [dict get $parallel m]} {
            set parallel [dict merge $device [dict create name $name]]
        }
    }
    set branch [device_of $sizing $file vbe_pnp]
    set resistor [device_of $sizing $file core_resistor]
    set mirror [device_of $sizing $file mirror]
    set diode [device_of $sizing $file mirror_diode]
    set source [device_of $sizing $file vbe_source]
    set pair [device_of $sizing $file ota_pair]
    set driver [device_of $sizing $file driver]
    set startup [device_of $sizing $file startup]
    set compensation [device_of $sizing $file compensation]

    set text "`$block` is the temperature sensor of the probe chip. Its core is a ΔVBE loop on the kit's vertical PNP\
        `[pnp_cell $single]`, with one unit (`[dict get $single name]`) on `ve1` and [dict get $parallel m] units\
        in parallel (`[dict get $parallel name]`) on `ve8`, each with its base and collector on `vss`.\
        The core resistor `[dict get $resistor name]` is drawn in `sky130_fd_pr__[dict get $resistor type]`,\
        [number [dict get $resistor w]] µm wide and [number [dict get $resistor l]] µm long\
        ([number [dict get $log resistance_kohm]] kΩ), and lies in series with the [dict get $parallel m] units.\
        The core current is therefore ΔVBE over R, which the sizer puts at [number [dict get $predicted core_ua]] µA\
        at $design and [number [dict get $predicted temp_c]] °C with a ΔVBE of [number [dict get $predicted dvbe_mv]] mV.\n\n"
    append text "A PMOS mirror ([series [names_of $sizing mirror]], [dict get $mirror nf] fingers each of\
        [number [dict get $mirror wf]] µm at L = [number [dict get $mirror l]] µm) feeds both core branches from the\
        diode `[dict get $diode name]`, and `[dict get $source name]` ([dict get $source nf] of the same fingers)\
        feeds the VBE branch (`[dict get $branch name]` on `vbe`) at [number [dict get $readout vbe_share]] of the\
        core current.\
        The core OTA has a PMOS input pair ([series [names_of $sizing ota_pair]], [dict get $pair nf] fingers each)\
        and holds `ve1` at the top of the resistor. It drives the NMOS device `[dict get $driver name]`\
        ([dict get $driver nf] fingers at L = [number [dict get $driver l]] µm), which sinks the current of\
        `[dict get $diode name]` and so sets the mirror gate. A PMOS capacitor from `vdd` to the driver's gate\
        (`[dict get $startup name]`, [number [dict get $log startup_ff]] fF) lifts that gate while the supply ramps,\
        so the loop can't stay at zero current. An NMOS capacitor from the same gate to `vss`\
        (`[dict get $compensation name]`, [number [dict get $log compensation_ff]] fF) compensates the loop.\n\n"
    append text "You read ΔVBE between `ve1` and `ve8` and VBE at `vbe`. The readout forms\
        µ = α·ΔVBE / (VBE + α·ΔVBE) and gives the temperature as T = A·µ − 273.15 °C, with α =\
        [number [dict get $readout alpha]] and A = [number [dict get $readout scale]] K. The sizer fits both at $design over\
        [number [dict get $readout from]] to [number [dict get $readout to]] °C, and they are then held for every corner\
        and sample. The one-point trim at [number [dict get $readout trim]] °C adds to VBE a term in proportion to ΔVBE\
        that makes the reading exact there, and that term is held over the whole range. ΔVBE rises by\
        [number [dict get $log slope_uv]] µV/K in the kit's models, so α and A are fitted rather than taken from\
        the ideal (kT/q)·ln [dict get $readout ratio].\n"
    return $text
}

# Return the supply table of the sizer's log
proc ::ilot::tsense::datasheet::supply_table {log} {
    set text "| Corner | Temperature (°C) | Supply in ngspice (µA) | R with tc1 and tc2 (kΩ) | Supply with tc1 and tc2 (µA) |\n"
    append text "|---|---|---|---|---|\n"
    foreach line [dict get $log supply] {
        lassign $line corner temp simulated resistance card
        append text "| $corner | [number $temp] | [number $simulated] | [number $resistance] | [number $card] |\n"
    }
    return $text
}

# Return the prediction table of the check's simulated values at a corner
proc ::ilot::tsense::datasheet::prediction_table {sizing corner checked} {
    set text "| Figure | Predicted | Simulated | Difference | Tolerance |\n|---|---|---|---|---|\n"
    foreach {key name unit} {dvbe_mv ΔVBE mV core_ua {Core current} µA} {
        set row [::ilot::report::judge $key $corner [::ilot::report::prediction $sizing $corner $key] [dict get $checked $corner $key]]
        append text "| $name ($unit) | [number [dict get $row predicted]] | [number [dict get $row simulated]]\
            | [::ilot::report::error_text $row [dict get $row error]] | [::ilot::report::tolerance_text $row] |\n"
    }
    return $text
}

# Writer

# Write the datasheet of a sensor's build from its last sign-off run, and return the page
#
# The page goes into doc/datasheets under root when the run judged the extracted
# layout, or the schematic of a sensor that has no layout, and into the build as
# datasheet.md with its plots beside it otherwise.
#
# checked holds the prediction check's simulated values at the design corner. Every input is read
# and every plot drawn before the old datasheet is replaced.
proc ::ilot::tsense::datasheet::write {build {root ""} {checked {}}} {
    global env
    variable project
    variable ports
    variable sweep_bench
    if {$root eq ""} {
        set root $project
    }
    set shown_build [::ilot::bench::shown $build]
    set build [file normalize $build]
    set sizing_file [file join $build sizing.tcl]
    set sizing [::ilot::sizing::read $sizing_file]
    set block [dict get $sizing block]
    if {![dict exists $sizing topology] || [dict get $sizing topology] ne "delta_vbe"} {
        fail $sizing_file "is not a delta_vbe sizing, so the sensor's datasheet writer can't describe it"
    }
    foreach key {readout predictions} {
        if {![dict exists $sizing $key]} {
            fail $sizing_file "holds no $key"
        }
    }
    set design [lindex [::ilot::op::sizing_corners $sizing_file $sizing {design}] 0]
    if {![dict exists $sizing predictions $design]} {
        fail $sizing_file "holds no predictions at its design corner $design"
    }
    foreach port [dict get $sizing ports] {
        if {![dict exists $ports $port]} {
            fail $sizing_file "port $port of $block is not in the datasheet writer's port table ([dict keys $ports])"
        }
    }
    foreach key {dvbe_mv core_ua} {
        if {[catch {dict get $checked $design $key} value] || ![finite $value]} {
            return -code error -errorcode {ILOT DATASHEET} \
                "the prediction check passed in no simulated $key at $design, so no datasheet was written"
        }
    }
    puts "datasheet: $block from [::ilot::bench::shown $sizing_file]"
    flush stdout

    # Read the sign-off run
    set results [read_results $build]
    set rows [dict get $results rows]
    set judged [dict get $results judged]
    set report [dict get $results report]
    set log [dict get $results log]
    set limits_file [dict get $results limits_file]
    puts "datasheet: sign-off [dict get $report verdict] in [::ilot::bench::shown [dict get $results report_file]],\
        [llength $rows] rows"
    flush stdout
    lassign [commit $project] hash dirty
    set changed [changed_inputs $report [file dirname [file dirname $build]] {`}]

    # Simulate the error curves
    set library [file join $env(PDK_ROOT) [dict get $sizing kit] libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fail $library "no combined model library in the kit"
    }
    lassign [::ilot::bench::pick_netlist $build $block 1] netlist
    set runs [simulate $build $sizing $netlist $library $limits_file]
    set curves {}
    foreach run $runs {
        set corner [dict get $run corner]
        dict set curves $corner [read_sweep [file join [dict get $run folder] error.dat] [dict get $run figures error_c]]
    }

    # Draw the plots into the build first
    set readout [dict get $sizing readout]
    set staging [file join $build datasheet plots]
    file delete -force $staging
    file mkdir $staging
    set error_image [plot_error [file join $staging ${block}_error.png] $curves [dict get $readout trim] \
        "Error of $block after the one-point trim at [number [dict get $readout trim]] C (schematic)"]
    set images [list $error_image]
    set sample_rows {}
    foreach row $rows {
        if {[dict exists $row samples]} {
            lappend sample_rows $row
        }
    }
    if {[llength $sample_rows] != 1} {
        fail $limits_file "holds [llength $sample_rows] rows over mismatch samples, where the datasheet plots one"
    }
    set sample_row [lindex $sample_rows 0]
    set sample_name [dict get $sample_row name]
    set sampled [dict get $results samples $sample_name]
    set sample_bench [lindex [::ilot::bench::row_figure $sample_row] 0]
    set samples [dict get $sampled values]
    set sample_corner [dict get $sampled corner]
    set sample_image [plot_samples [file join $staging ${block}_mismatch.png] $samples [dict get $sample_row max] \
        "Error after the trim of [llength $samples] mismatch samples at $sample_corner (sign-off, schematic)"]
    lappend images $sample_image

    # Design and ports
    set design_corner [lindex [::ilot::bench::pick_corners $limits_file [list $design]] 0]
    set text "<!-- Written by: tclsh ilot.tcl report $shown_build -->\n"
    append text "# $block, the temperature sensor\n\n"
    append text [design_text $sizing $sizing_file $design $log]
    append text "\n## Ports\n\n| Port | Direction | Function |\n|---|---|---|\n"
    set map [list @vdd@ "[number [dict get $design_corner vdd]] V" @corner@ $design @ratio@ [dict get $readout ratio] \
        @share@ [number [dict get $readout vbe_share]]]
    foreach port [dict get $sizing ports] {
        lassign [dict get $ports $port] direction function
        append text "| `$port` | $direction | [string map $map $function] |\n"
    }

    # Specification
    set verdict [dict get $report verdict]
    append text "\n## Specification\n\n"
    set kinds [lsort -unique [lmap {name result} $judged {dict get $result netlist}]]
    if {$kinds eq "schematic"} {
        append text "Every row is judged on the schematic, because the layout with its trim is a later release. "
    } else {
        append text "The rows are judged on the [series [lmap kind $kinds {expr {$kind eq "layout" ? "extracted layout" : $kind}}]]. "
    }
    append text "The rows come from the last sign-off run, whose verdict was SIGNOFF $verdict"
    append text [expr {$verdict eq "PASS" ? ".\n\n" : ", so $block is not signed off.\n\n"}]
    append text [spec_table $rows $judged]
    set supply [dict get $log supply]
    set card_worst [lindex [lsort -real -decreasing -index 4 $supply] 0]
    set simulated_worst [lindex [lsort -real -decreasing -index 2 $supply] 0]
    append text "\nngspice does not scale the body of `res_xhigh_po` by the tc1 and tc2 of its model card, so the simulated\
        resistor is nearly flat over temperature and the simulated core current barely follows the resistor's\
        temperature coefficient. The supply row above is judged on that flat resistor. The sizer also works out the\
        supply current with the card's coefficients applied by hand, and this table comes from its log\
        (`[::ilot::bench::shown [file join $build sizing.log]]`). With the coefficients the supply current reaches\
        [number [lindex $card_worst 4]] µA at [lindex $card_worst 0] and [number [lindex $card_worst 1]] °C, against\
        [number [lindex $simulated_worst 2]] µA at the sizer's worst point in ngspice. The readout depends on R\
        through the current of the VBE branch, so the error rows, like the supply row, are judged on ngspice's flat\
        resistor and leave out the card's tc1 and tc2.\n\n"
    append text [supply_table $log]

    # Error after the trim
    set trim_values [dict get $results values trim_error]
    append text "\n## Error after the trim\n\n"
    append text "The plot gives the error after the trim against temperature at [series [dict keys $curves]], from runs\
        of the `$sweep_bench` testbench that this datasheet makes on the schematic\
        (`[::ilot::bench::shown [file join $build datasheet $sweep_bench]]`). The sweep starts at the trim temperature and\
        runs up and then down in steps of [number [dict get $readout step]] °C.\n\n"
    append text "| Corner | Largest error, these runs (°C) | At (°C) | Sign-off (°C) |\n|---|---|---|---|\n"
    set res_notes {}
    foreach run $runs {
        set corner [dict get $run corner]
        set largest [lindex [lsort -real -decreasing -index 1 [lmap pair [dict get $curves $corner] {
            list [lindex $pair 0] [expr {abs([lindex $pair 1])}]
        }]] 0]
        set signoff_value [lsearch -inline -exact -index 0 $trim_values $corner]
        set signoff_text [expr {$signoff_value eq "" ? "not judged at $corner" : [number [lindex $signoff_value 1]]}]
        append text "| $corner | [number [lindex $largest 1]] | [number [lindex $largest 0]] | $signoff_text |\n"
        set picked [dict get $run picked]
        set keys {}
        foreach key {res cap} {
            if {[dict exists $picked $key] && [dict get $picked $key] ni {nominal typical}} {
                lappend keys "$key [dict get $picked $key]"
            }
        }
        if {[llength $keys] > 0} {
            lappend res_notes "[series $keys] at $corner"
        }
    }
    if {[llength $res_notes] > 0} {
        append text "\nThese runs take the corners' resistor and capacitor sheets as sign-off does ([join $res_notes {, and }]).\n"
    }
    append text "\n!\[Error after the trim at [series [dict keys $curves]]\]([file tail $error_image])\n"

    # Mismatch samples
    set mean [dict get $sampled mean]
    set sigma [dict get $sampled sigma]
    set seeds [dict get $sampled seeds]
    set high [expr {$mean + 3 * $sigma}]
    set limit [dict get $sample_row max]
    set over [llength [lsearch -all -inline -not [lmap value $samples {expr {$value > $limit}}] 0]]
    append text "\n## Mismatch\n\n"
    append text [format "The %d mismatch samples at %s (seeds %s to %s) are sign-off's own runs of the \`%s\` testbench\
        (\`%s\`). Their largest errors after the trim have a mean of %.3g °C and a sigma of %.3g °C, so mean + 3σ is\
        %.3g °C against the limit of %s. %d of the %d samples exceed the limit on their own.\n\n" \
        [llength $samples] $sample_corner [lindex $seeds 0] [lindex $seeds end] $sample_bench \
        [::ilot::bench::shown [file join [dict get $results signoff] spec $sample_bench ${sample_corner}_sample_N run.log]] \
        $mean $sigma $high [with_unit $limit [dict get $sample_row unit]] $over [llength $samples]]
    append text "!\[Error after the trim of each mismatch sample\]([file tail $sample_image])\n"

    # Predictions
    append text "\n## Predictions\n\n"
    append text "The prediction check runs an operating point of the schematic at $design, the design corner, and\
        [number [dict get $sizing predictions $design temp_c]] °C and holds ΔVBE and the core current to the\
        sizer's predictions from the lookup tables.\n\n"
    append text [prediction_table $sizing $design $checked]

    # Origin of the figures
    set passed {}
    set open {}
    set other {}
    set pending {}
    dict for {check result} [dict get $report checks] {
        switch -- [dict get $result status] {
            pass {lappend passed `$check`}
            n/a {lappend open `$check`}
            default {lappend other "`$check` ([dict get $result status])"}
        }
        if {[dict exists $result items]} {
            foreach item [dict get $result items] {
                if {[dict exists $item pending]} {
                    lappend pending "`$check:[dict get $item name]` ([dict get $item text])"
                }
            }
        }
    }
    set version [expr {[dict exists $report version] ? " [dict get $report version]" : ""}]
    set sizing_command [string trim [lindex [split [::ilot::xschem::read_file $sizing_file "sizing file"] \n] 0]]
    regsub {^#\s*Written by:\s*} $sizing_command {} sizing_command
    append text "\n## Where the figures come from\n\n"
    append text "The specification table and the mismatch samples come from `signoff run signoff/$block.toml`\
        (signoff$version) in `[::ilot::bench::shown [dict get $results signoff]]`, whose verdict was SIGNOFF $verdict.\
        The checks [series $passed] passed"
    if {[llength $other] > 0} {
        append text ", [series $other] did not"
    }
    if {[llength $open] > 0} {
        append text ", and [series $open] had nothing to judge"
    }
    append text "."
    if {[llength $pending] > 0} {
        append text " The pending list holds [series $pending]."
    }
    append text " The report's file was written at\
        [clock format [file mtime [dict get $results report_file]] -format {%Y-%m-%d %H:%M UTC} -gmt 1].\n\n"
    if {[llength $changed] > 0} {
        append text "These inputs of that run have changed since: [join $changed {, }].\n\n"
    } elseif {[dict exists $report inputs] && [dict size [dict get $report inputs]] > 0} {
        append text "None of its [dict size [dict get $report inputs]] inputs has changed since.\n\n"
    }
    append text "The error curves come from runs of this datasheet, and the predictions from the prediction check that\
        the same `report` command ran before it, both on the schematic (`[::ilot::bench::shown $netlist]`) at commit\
        $hash[expr {$dirty ? " with local changes" : ""}]. The sizes and the supply table come from `$sizing_command`,\
        whose log is `[::ilot::bench::shown [file join $build sizing.log]]`.\n"

    # Replace the plots and then the page, in doc/datasheets when the sign-off run is of the extracted layout,
    # or of the schematic while the block has no layout
    set signoff_shown [::ilot::bench::shown [dict get $results signoff]]
    lassign [place $root $build $block signoff $kinds [has_layout $project $block]] folder name reason
    if {$reason eq ""} {
        set said " from the sign-off run in $signoff_shown (SIGNOFF $verdict, on the\
            [series [lmap kind $kinds {expr {$kind eq "layout" ? "extracted layout" : $kind}}]])"
    } else {
        set said " beside it from the sign-off run in $signoff_shown, and left\
            [::ilot::bench::shown [file join $root doc datasheets $block.md]] as it was, because $reason"
    }
    return [publish $folder $name $text $images $said]
}
