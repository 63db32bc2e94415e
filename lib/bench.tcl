# Testbench runner

namespace eval ::ilot::bench {
    variable here [file normalize [file dirname [info script]]]
    # Sample k of seed S draws with .option seed=S*10000+k, the numbering that
    # signoff gives its own samples, so the seeds of two runs never collide
    variable seed_stride 10000
    variable most_seeds 99999
    variable most_samples 9999
    # A figure as print, meas and echo write it. Print may prefix a plot name
    # (tran1.gain) and meas ac may add a zero imaginary part.
    variable figure_line {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$}
    variable number {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:,-?0\.0*e\+00)?$}
    variable crash {\m(error|fatal|abort\w*)\M|timestep too small|undefined parameter|unable to open|unknown subckt|too (few|many) parameters}
    # Names that ngspice reads as functions under ngbehavior=hsa
    variable reserved {ln log exp}
    variable spiceinit "set ngbehavior=hsa\nset num_threads=1\n"
    variable summary_format 1
    # The statistics of a row over samples that bench judges; a row without one is judged on every sample
    variable sample_statistics {3sigma}
    # A value of a row's at, a number with an optional ngspice scale suffix
    variable at_value {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[A-Za-z]*$}
}

source [file join $::ilot::bench::here sizing.tcl]
source [file join $::ilot::bench::here xschem.tcl]
source [file join $::ilot::bench::here limits.tcl]
source [file join $::ilot::bench::here run.tcl]
package require json::write
namespace eval ::ilot::bench {
    namespace import ::ilot::run::finite ::ilot::run::processors
}

# Report a fault and stop, naming the file at fault
proc ::ilot::bench::fail {file message} {
    return -code error -errorcode {ILOT BENCH} "$file: $message"
}

# Return a path relative to the working folder when it lies inside it
proc ::ilot::bench::shown {path} {
    set here [file normalize [pwd]]
    set path [file normalize $path]
    if {[string first $here/ $path] == 0} {
        return [string range $path [string length $here/] end]
    }
    return $path
}

# Return the seed of mismatch sample index (from 1) of a run seed
proc ::ilot::bench::sample_seed {seed index} {
    variable seed_stride
    return [expr {$seed * $seed_stride + $index}]
}

# Return the corners asked for, by corner name or by process, in the order asked
proc ::ilot::bench::pick_corners {limits_file names} {
    variable reserved
    set picked [::ilot::limits::pick $limits_file $names]

    # Check the parameters that each deck will be given
    foreach corner $picked {
        set params [expr {[dict exists $corner params] ? [dict get $corner params] : {}}]
        dict for {key value} [dict merge [list vdd [dict get $corner vdd]] $params] {
            if {[string tolower $key] in $reserved} {
                fail $limits_file "corner '[dict get $corner name]' has a parameter named $key, which ngspice reads as a function"
            }
            if {![finite $value]} {
                fail $limits_file "corner '[dict get $corner name]' has $key = '$value', not a finite number"
            }
        }
    }
    return $picked
}

# Return the [[spec]] rows of a limits file, each checked
proc ::ilot::bench::spec_rows {limits_file} {
    set limits [::ilot::limits::read $limits_file]
    set rows {}
    if {![dict exists $limits spec]} {
        return $rows
    }
    foreach row [dict get $limits spec] {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                fail $limits_file "a \[\[spec\]\] row lacks '$key'"
            }
        }
        set name [dict get $row name]
        if {![regexp {^[^.]+\.[^.]+$} [dict get $row figure]]} {
            fail $limits_file "row '$name' has the figure '[dict get $row figure]', not BENCH.NAME"
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            fail $limits_file "row '$name' has neither min nor max"
        }
        foreach key {min max} {
            if {[dict exists $row $key] && ![finite [dict get $row $key]]} {
                fail $limits_file "row '$name' has $key = '[dict get $row $key]', not a number"
            }
        }
        if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] > [dict get $row max]} {
            fail $limits_file "row '$name' has min [dict get $row min] over max [dict get $row max]"
        }
        check_row_runs $limits_file $row
        lappend rows $row
    }
    return $rows
}

# Check a row's samples and its at, the conditions that it is judged under
proc ::ilot::bench::check_row_runs {limits_file row} {
    variable reserved
    variable at_value
    set name [dict get $row name]
    if {[dict exists $row samples]} {
        set count [dict get $row samples]
        if {![string is integer -strict $count] || $count < 2} {
            fail $limits_file "row '$name' has samples = '$count', not a whole number of at least 2"
        }
        if {[dict exists $row at]} {
            fail $limits_file "row '$name' has both samples and at, which bench can't judge together"
        }
    }
    if {![dict exists $row at]} {
        return
    }
    set at [dict get $row at]
    if {[catch {dict size $at} size] || $size == 0} {
        fail $limits_file "row '$name' has at = '$at', not a table of conditions"
    }
    dict for {key values} $at {
        if {![regexp {^[A-Za-z_]\w*$} $key] || [string tolower $key] in $reserved} {
            fail $limits_file "row '$name' has the condition '$key' in at, which bench can't set"
        }
        if {[llength $values] == 0} {
            fail $limits_file "row '$name' gives no value of $key in at"
        }
        foreach value $values {
            set number [expr {[string tolower $key] in {temp vdd} ? [finite $value] : [regexp $at_value $value]}]
            if {!$number} {
                fail $limits_file "row '$name' gives $key = '$value' in at, not a number"
            }
        }
    }
}

# Return the combinations of a row's at, each a list of condition and value, or one empty combination without at
proc ::ilot::bench::combinations {row} {
    if {![dict exists $row at]} {
        return [list {}]
    }
    set combinations [list {}]
    dict for {key values} [dict get $row at] {
        set next {}
        foreach combination $combinations {
            foreach value $values {
                lappend next [concat $combination [list $key $value]]
            }
        }
        set combinations $next
    }
    return $combinations
}

# Return a combination as signoff writes it beside the corner, "temp=0 vdd=1.2"
proc ::ilot::bench::combination_text {combination} {
    return [join [lmap {key value} $combination {string cat $key = $value}] " "]
}

# Return a corner with a combination's conditions in place of its own
proc ::ilot::bench::at_corner {corner combination} {
    foreach {key value} $combination {
        set lower [string tolower $key]
        if {$lower in {temp vdd}} {
            dict set corner $lower $value
            continue
        }
        set params [expr {[dict exists $corner params] ? [dict get $corner params] : {}}]
        foreach name [dict keys $params] {
            if {[string tolower $name] eq $lower} {
                dict unset params $name
            }
        }
        dict set params $key $value
        dict set corner params $params
    }
    return $corner
}

# Return where a run was taken: its corner, and its combination after a space when it has one
proc ::ilot::bench::where {corner combination} {
    set text [combination_text $combination]
    return [expr {$text eq "" ? $corner : "$corner $text"}]
}

# Return whether a row is judged over mismatch samples
proc ::ilot::bench::sampled_row {row} {
    return [dict exists $row samples]
}

# Return the bench and the figure name of a row
proc ::ilot::bench::row_figure {row} {
    return [split [string tolower [dict get $row figure]] .]
}

# Return a bench deck's title and body, without its own models, cells and .end
#
# The body keeps every other line, joined with its continuations. A deck that
# sets the temperature, a seed or a corner parameter fails, because its value
# would replace the corner's.
proc ::ilot::bench::read_deck {file block cells corner_params} {
    set text [::ilot::xschem::read_file $file "bench deck"]
    set lines [split [string map {\r ""} $text] \n]
    set title [string trim [lindex $lines 0]]

    # Join continuation lines and drop comments
    set logical {}
    foreach line [lrange $lines 1 end] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+" && [llength $logical] > 0} {
            lset logical end "[lindex $logical end] [string trim [string range $trimmed 1 end]]"
        } else {
            lappend logical $trimmed
        }
    }

    # Drop models, cells and .end, and refuse the corner's own settings
    set body {}
    set skipping 0
    set control 0
    set instantiated 0
    set owned [lmap name [concat [list $block] $cells] {string tolower $name}]
    foreach line $logical {
        set words [::ilot::xschem::spice_words $line]
        set first [string tolower [lindex $words 0]]
        if {$skipping > 0} {
            switch -- $first {
                .subckt {incr skipping}
                .ends {incr skipping -1}
            }
            continue
        }
        switch -- $first {
            .control {set control 1}
            .endc {set control 0}
        }
        if {$first eq ".end"} {
            break
        }
        if {$first in {.include .inc .lib .endl}} {
            continue
        }
        if {$first eq ".subckt"} {
            set cell [string tolower [lindex $words 1]]
            if {$cell in $owned || [string match sky130_fd_pr__* $cell]} {
                set skipping 1
                continue
            }
        }
        if {$first eq ".temp" || ($control && $first eq "set" && [regexp -nocase {^set\s+temp\s*=} $line])} {
            fail $file "sets its own temperature ('$line'), which the corner sets"
        }
        if {$first in {setseed mc_source} || ([string match .opt* $first] && [regexp -nocase {\mseed\s*=} $line])} {
            fail $file "sets its own seed ('$line'), which the sample sets"
        }
        if {$first eq ".param"} {
            foreach {- name} [regexp -all -inline {([A-Za-z_]\w*)\s*=} [string range $line 6 end]] {
                if {[string tolower $name] in $corner_params} {
                    fail $file "defines .param $name, which the corner sets"
                }
            }
        }
        if {!$control && [string index $first 0] eq "x"} {
            set positional {}
            foreach word [lrange $words 1 end] {
                if {[string equal -nocase $word params:]} {
                    break
                }
                if {[string first = $word] < 0} {
                    lappend positional $word
                }
            }
            if {[string equal -nocase [lindex $positional end] $block]} {
                set instantiated 1
            }
        }
        lappend body $line
    }
    if {$skipping > 0} {
        fail $file "a .subckt of its own has no .ends"
    }
    if {!$instantiated} {
        fail $file "does not instantiate $block"
    }
    return [list $title [join $body \n]]
}

# Return the text of one run's deck, without the kit's models when library is empty (a run of a behavioural model)
proc ::ilot::bench::deck {title label library corner netlist body {seed ""}} {
    set text "* [string trimleft $title "* "] ($label"
    if {$seed ne ""} {
        append text ", seed $seed"
    }
    append text ")\n"
    if {$library ne ""} {
        append text [models $library $corner [expr {$seed ne ""}]]
    }
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    if {[dict exists $corner params]} {
        dict for {key value} [dict get $corner params] {
            append text ".param $key=$value\n"
        }
    }
    append text ".include $netlist\n\n"
    append text "$body\n.end\n"
    return $text
}

# Return the model lines of a corner: the kit's section of its process, or, when the corner names
# its resistor and capacitor sheets, that section's files with those sheets, as sign-off loads them
proc ::ilot::bench::models {library corner mismatch} {
    set process [dict get $corner process]
    set sheets [lmap key {res cap} {expr {[dict exists $corner $key] ? [dict get $corner $key] : ""}}]
    lassign $sheets res cap
    if {$res eq "" && $cap eq ""} {
        return ".lib $library $process[expr {$mismatch ? "_mm" : ""}]\n"
    }
    if {$res ni {high low} || $cap ni {high low}} {
        fail [dict get $corner name] "corner gives res '$res' and cap '$cap', not each high or low"
    }
    set folder [file dirname $library]
    set text ".param MC_MM_SWITCH=$mismatch\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [file join $folder continuous $file.spice]\n"
    }
    foreach file [list [file join corners $process.spice] [file join corners $process specialized_cells.spice] \
            [file join rescap res_${res}__cap_$cap.spice] [file join rescap res_${res}__cap_${cap}__lin.spice]] {
        append text ".include [file join $folder $file]\n"
    }
    return $text
}

# Parse a run's log into its figures, failing on a crash or a value that is not a finite number
proc ::ilot::bench::parse {log text required} {
    variable figure_line
    variable number
    variable crash
    if {[string trim $text] eq ""} {
        fail $log "ngspice wrote no output"
    }
    set figures {}
    set lines [split [string map {\r ""} $text] \n]
    foreach line $lines {
        if {[regexp $figure_line $line -> name value rest] && [string trim $rest] ne "bytes."} {
            lappend figures [list [string tolower $name] $value]
        } elseif {[regexp -nocase $crash $line]} {
            fail $log "ngspice failed: [string trim $line]"
        }
    }

    # Keep the last value of each name, as signoff does
    set values {}
    foreach figure $figures {
        lassign $figure name value
        if {![regexp $number $value -> real] || ![finite $real]} {
            fail $log "figure '$name' has the value '$value', not a finite number"
        }
        dict set values $name $real
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            fail $log "no value printed for the figure '$name'"
        }
    }
    if {[dict size $values] == 0} {
        fail $log "no figure printed (no 'name = number' line)"
    }
    return $values
}

# Run every run's deck, at most jobs at once, and return each run's figures or fault
proc ::ilot::bench::run_all {runs jobs} {
    variable state
    array unset state
    set state(done) 0
    set state(total) [llength $runs]
    set state(runs) $runs
    set state(outcomes) [lrepeat [llength $runs] {}]
    ::ilot::run::pool [lmap run $runs {dict get $run folder}] bench.spice $jobs ::ilot::bench::ended
    return $state(outcomes)
}

# Judge a run when ngspice ends
proc ::ilot::bench::ended {index fault} {
    variable state
    set run [lindex $state(runs) $index]
    set log_file [file join [dict get $run folder] bench.log]
    if {$fault ne ""} {
        set outcome [list error $fault]
    } elseif {[catch {parse $log_file [::ilot::xschem::read_file $log_file "ngspice log"] [dict get $run required]} values]} {
        set outcome [list error $values]
    } else {
        set outcome [list values $values]
    }
    note_outcome $index $outcome
}

# Record a run's outcome and print its progress line
proc ::ilot::bench::note_outcome {index outcome} {
    variable state
    lset state(outcomes) $index $outcome
    incr state(done)
    set run [lindex $state(runs) $index]
    set head "\[$state(done)/$state(total)\] [dict get $run bench] [dict get $run label]:"
    lassign $outcome kind detail
    if {$kind eq "error"} {
        puts "$head ERROR $detail"
    } else {
        set shown {}
        dict for {name value} $detail {
            lappend shown "$name = [format %.4g $value]"
        }
        puts "$head [join $shown {, }]"
    }
    flush stdout
}

# Return the mean and the sample standard deviation of a list
proc ::ilot::bench::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Return the margin of a value to a row, negative when it fails
proc ::ilot::bench::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Return the worst of labelled values under a row, as {label value}
#
# A row with only a min takes the least, one with only a max the greatest,
# and one with both the value farthest from the middle. Ties keep the first.
proc ::ilot::bench::worst {row candidates} {
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        set middle [expr {([dict get $row min] + [dict get $row max]) / 2.0}]
    }
    set picked {}
    foreach candidate $candidates {
        lassign $candidate label value
        if {$has_min && $has_max} {
            set badness [expr {abs($value - $middle)}]
        } elseif {$has_min} {
            set badness [expr {-$value}]
        } else {
            set badness $value
        }
        if {$picked eq "" || $badness > $worst} {
            set picked $candidate
            set worst $badness
        }
    }
    return $picked
}

# Return the candidates for a row's worst from its figure's values, each as {where value}
#
# A row over mismatch samples is judged on its samples alone, as signoff judges it:
# on mean - 3 sigma and mean + 3 sigma of each sample corner under the statistic
# 3sigma, and on every sample without a statistic. It gets no candidate when the
# run took no samples, so it is not judged. Any other row is judged on the runs at
# each corner under its own at, and never on the samples.
proc ::ilot::bench::row_candidates {row corner_values sample_values} {
    set candidates {}
    if {[sampled_row $row]} {
        set every [expr {![dict exists $row statistic]}]
        dict for {corner values} $sample_values {
            if {[llength $values] == 0} {
                continue
            }
            if {$every} {
                set index 0
                foreach value $values {
                    lappend candidates [list "$corner sample [incr index]" $value]
                }
                continue
            }
            lassign [statistics $values] mean sigma
            lappend candidates [list "$corner mean-3sigma" [expr {$mean - 3 * $sigma}]]
            lappend candidates [list "$corner mean+3sigma" [expr {$mean + 3 * $sigma}]]
        }
        return $candidates
    }
    set wanted [lmap combination [combinations $row] {combination_text $combination}]
    dict for {where value} $corner_values {
        if {[join [lrange [split $where " "] 1 end] " "] in $wanted} {
            lappend candidates [list $where $value]
        }
    }
    return $candidates
}

# Return the count of samples that a row was judged on, the least of its sample corners, or 0 without any
proc ::ilot::bench::sample_count {sample_values} {
    set counts [lmap samples [dict values $sample_values] {llength $samples}]
    return [expr {[llength $counts] ? [tcl::mathfunc::min {*}$counts] : 0}]
}

# Return a row's limit as text
proc ::ilot::bench::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return ">= [dict get $row min]$unit"
    }
    return "<= [dict get $row max]$unit"
}

# Return the report text, the failed rows and the rows not run, of the measured figures
#
# measured holds, for each figure bench.name, a dict of values at each corner,
# keyed by where they were taken (the corner, and the row's at after a space),
# and a dict of sample values (a list for each sample corner). A row over
# mismatch samples without a sample was not run, and is neither passed nor failed.
proc ::ilot::bench::report {corners rows measured} {
    # Give each figure a line for each of its conditions: the corner alone, or each combination of at
    set lines {}
    dict for {figure values} $measured {
        set texts {}
        dict for {where -} [dict get $values corners] {
            set text [join [lrange [split $where " "] 1 end] " "]
            if {$text ni $texts} {
                lappend texts $text
            }
        }
        foreach text $texts {
            lappend lines [list $figure $text [string trim "$figure $text"]]
        }
    }
    set width 14
    foreach line $lines {
        set width [expr {max($width, [string length [lindex $line 2]] + 2)}]
    }

    # Figures at each corner
    set column 11
    set text [format "%-${width}s" figure]
    foreach corner $corners {
        append text [format " %${column}s" $corner]
    }
    append text "  worst\n"
    foreach line $lines {
        lassign $line figure condition label
        set values [dict get $measured $figure corners]
        append text [format "%-${width}s" $label]
        set found {}
        foreach corner $corners {
            set where [string trim "$corner $condition"]
            if {[dict exists $values $where]} {
                append text [format " %${column}.4g" [dict get $values $where]]
                dict set found $where [dict get $values $where]
            } else {
                append text [format " %${column}s" -]
            }
        }

        # Name the worst corner of the first row that is judged on these runs
        set judging ""
        foreach row $rows {
            if {[join [row_figure $row] .] eq $figure && ![sampled_row $row]
                    && $condition in [lmap combination [combinations $row] {combination_text $combination}]} {
                set judging $row
                break
            }
        }
        if {$judging eq "" || [dict size $found] == 0} {
            append text "  -\n"
        } else {
            append text "  [lindex [worst $judging [row_candidates $judging $found {}]] 0]\n"
        }
    }

    # Mismatch statistics
    set sampled 0
    dict for {figure values} $measured {
        dict for {corner samples} [dict get $values samples] {
            if {!$sampled} {
                append text [format "\n%-${width}s %-8s %7s %11s %11s %11s %11s\n" figure corner samples \
                    mean sigma mean-3sigma mean+3sigma]
                set sampled 1
            }
            lassign [statistics $samples] mean sigma
            append text [format "%-${width}s %-8s %7d %11.4g %11.4g %11.4g %11.4g\n" $figure $corner \
                [llength $samples] $mean $sigma [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
        }
    }

    # Judge each row whose figure was measured
    set failed {}
    set not_run {}
    set unmeasured {}
    set judged 0
    foreach row $rows {
        set figure [join [row_figure $row] .]
        set name [dict get $row name]
        if {![dict exists $measured $figure]} {
            lappend unmeasured "$name ($figure)"
            continue
        }
        if {!$judged} {
            append text [format "\n%-16s %-${width}s %-16s %-20s %11s %11s  %s\n" row figure limit "judged on" value margin verdict]
            set judged 1
        }
        set values [dict get $measured $figure]
        set notes {}
        if {[dict exists $row stretch] && [string is true -strict [dict get $row stretch]]} {
            lappend notes stretch
        }
        set candidates [row_candidates $row [dict get $values corners] [dict get $values samples]]
        if {[llength $candidates] == 0} {
            # A row over samples without a sample, or a row whose conditions no run took
            lappend not_run $name
            set reason [expr {[sampled_row $row] ? "no samples" : "no run under its at"}]
            append text [format "%-16s %-${width}s %-16s %-20s %11s %11s  %s\n" $name $figure \
                [limit_text $row] - - - "not run ([join [concat [list $reason] $notes] {, }])"]
            continue
        }
        lassign [worst $row $candidates] label value
        set margin [margin $row $value]
        set verdict [expr {$margin >= 0 ? "PASS" : "FAIL"}]
        if {$margin < 0} {
            lappend failed $name
        }
        if {[sampled_row $row]} {
            set least [sample_count [dict get $values samples]]
            if {$least < [dict get $row samples]} {
                lappend notes "$least of [dict get $row samples] samples"
            }
        }
        set note [expr {[llength $notes] ? " ([join $notes {, }])" : ""}]
        append text [format "%-16s %-${width}s %-16s %-20s %11.4g %11.4g  %s%s\n" $name $figure \
            [limit_text $row] $label $value $margin $verdict $note]
    }
    if {[llength $unmeasured] > 0} {
        append text "rows not measured by these benches: [join $unmeasured {, }]\n"
    }
    return [list $text $failed $not_run]
}

# Return the block netlist to simulate and what it is
proc ::ilot::bench::pick_netlist {build block schematic_only} {
    set extracted [::ilot::sizing::extracted_netlist $build $block]
    set schematic [file join $build xschem $block.spice]
    if {!$schematic_only && [file isfile $extracted]} {
        return [list $extracted "extracted layout"]
    }
    if {![file isfile $schematic]} {
        fail $schematic "no block netlist (run tclsh ilot.tcl emit xschem [shown $build] first)"
    }
    return [list $schematic schematic]
}

# Read the command's options into a dict
#
# Without -corners, corners is empty, and the run takes every corner of the limits file.
# Without -benches, benches is empty, and the run takes the benches of the block's topology.
proc ::ilot::bench::options {arguments} {
    set usage "usage: tclsh ilot.tcl bench build/B ?-corners {every corner of the limits file}? -mc N -seed S ?-limits FILE? ?-benches {ac cmstep noise offset}? ?-jobs N? ?-schematic?"
    set build [lindex $arguments 0]
    if {$build eq "" || [string index $build 0] eq "-"} {
        return -code error $usage
    }
    set options [dict create build $build corners {} benches {} mc 0 seed 0 limits "" jobs "" schematic 0]
    set lists {-corners corners -benches benches}
    set singles {-mc mc -seed seed -limits limits -jobs jobs}
    set given {}
    set option ""
    foreach word [lrange $arguments 1 end] {
        if {$word eq "-schematic" || [dict exists $lists $word] || [dict exists $singles $word]} {
            if {$option ne "" && [dict exists $singles $option]} {
                return -code error "$option needs a value; $usage"
            }
            if {$word in $given} {
                return -code error "$word given twice; $usage"
            }
            lappend given $word
            set option [expr {$word eq "-schematic" ? "" : $word}]
            if {$word eq "-schematic"} {
                dict set options schematic 1
            }
        } elseif {[dict exists $lists $option]} {
            dict lappend options [dict get $lists $option] $word
        } elseif {[dict exists $singles $option]} {
            dict set options [dict get $singles $option] $word
            set option ""
        } else {
            return -code error "unexpected '$word'; $usage"
        }
    }
    if {$option ne "" && [dict exists $singles $option]} {
        return -code error "$option needs a value; $usage"
    }

    # Take the braces of the usage line too, which a shell hands on inside two words
    foreach key {corners benches} {
        set words [string trim [join [dict get $options $key] " "]]
        if {[string match "\{*\}" $words]} {
            set words [string range $words 1 end-1]
        }
        if {![regexp {^[A-Za-z0-9_ ]*$} $words]} {
            return -code error "-$key takes names; $usage"
        }
        dict set options $key $words
    }
    return $options
}

# Check the counts of the options
proc ::ilot::bench::check_counts {options} {
    variable most_seeds
    variable most_samples
    set mc [dict get $options mc]
    set seed [dict get $options seed]
    set jobs [dict get $options jobs]
    if {![string is integer -strict $mc] || $mc < 0 || $mc == 1 || $mc > $most_samples} {
        return -code error "-mc takes 0 or 2 to $most_samples samples (a sigma needs two), not '$mc'"
    }
    if {![string is integer -strict $seed] || $seed < 0 || $seed > $most_seeds} {
        return -code error "-seed takes an integer from 0 to $most_seeds, not '$seed'"
    }
    if {$jobs ne "" && (![string is integer -strict $jobs] || $jobs < 1)} {
        return -code error "-jobs takes a positive integer, not '$jobs'"
    }
}

# Return the benches of a block's topology, which a run takes when -benches names none
proc ::ilot::bench::own_benches {sizing_file sizing} {
    try {
        set kind [::ilot::benches::kind $sizing]
    } trap {ILOT BENCHES} message {
        fail $sizing_file "names no topology with benches of its own ($message), so give -benches"
    }
    return [set ${kind}::names]
}

# Return the earlier summary of a build when it holds mismatch samples, as a dict, or "" when it holds none
#
# A summary that can't be read holds none, and is replaced.
proc ::ilot::bench::sampled_summary {file} {
    if {![file isfile $file]} {
        return ""
    }
    if {[catch {::json::json2dict [::ilot::xschem::read_file $file "bench summary"]} summary]
            || [catch {dict get $summary mc} mc] || ![string is integer -strict $mc] || $mc <= 0} {
        return ""
    }
    return $summary
}

# Return the corner of the mismatch samples: the sizing's offset corner, or its design corner where it has none
proc ::ilot::bench::sample_corner {file sizing} {
    foreach key {offset design} {
        if {[dict exists $sizing corners $key]} {
            return [dict get $sizing corners $key]
        }
    }
    fail $file "has no corners entry, so an older sizer wrote it; run the sizer again to record the corner of the mismatch samples"
}

# Run the benches and return the report text, the failed rows, the run count, the binding rows not run and notes
proc ::ilot::bench::run {options} {
    global env
    variable here
    variable spiceinit
    variable sample_statistics
    check_counts $options
    set build [file normalize [dict get $options build]]
    set sizing_file [file join $build sizing.tcl]
    set sizing [::ilot::sizing::read $sizing_file]
    set block [dict get $sizing block]
    set limits_file [dict get $options limits]
    if {$limits_file eq ""} {
        set limits_file [file join [file dirname $here] signoff $block.limits.toml]
    }
    set names [dict get $options corners]
    if {[llength $names] == 0} {
        set names [lmap corner [::ilot::limits::corners $limits_file] {dict get $corner name}]
    }
    set corners [pick_corners $limits_file $names]
    set rows [spec_rows $limits_file]
    set benches [dict get $options benches]
    if {[llength $benches] == 0} {
        set benches [own_benches $sizing_file $sizing]
    }
    set mc [dict get $options mc]
    set seed [dict get $options seed]

    # Take samples of each bench that judges a row over mismatch samples
    set sample_benches {}
    set sampled_rows {}
    foreach row $rows {
        set bench [lindex [row_figure $row] 0]
        if {![sampled_row $row]} {
            continue
        }
        lappend sampled_rows "[dict get $row name] ([join [row_figure $row] .])"
        if {$bench ni $benches} {
            continue
        }
        if {[dict exists $row statistic] && [dict get $row statistic] ni $sample_statistics} {
            fail $limits_file "row '[dict get $row name]' asks for the statistic '[dict get $row statistic]', but bench judges samples\
                by [join $sample_statistics {, }] or every sample only"
        }
        if {$bench ni $sample_benches} {
            lappend sample_benches $bench
        }
    }
    set sample_corners {}
    if {$mc > 0} {
        if {[llength $sample_benches] == 0} {
            set known [expr {[llength $sampled_rows] ? "the rows over samples are [join $sampled_rows {, }]" : "no row of the limits file is judged over samples"}]
            return -code error "-mc $mc asks for mismatch samples, but none of the benches ([join $benches {, }]) judges a row over\
                samples ($known)"
        }
        set sample_corners [pick_corners $limits_file [list [sample_corner $sizing_file $sizing]]]
    }

    # Check the block netlist and the kit
    lassign [pick_netlist $build $block [dict get $options schematic]] netlist netlist_kind
    set ports [::ilot::xschem::subckt_ports $netlist $block]
    if {$ports ne [dict get $sizing cells $block ports]} {
        fail $netlist "subckt $block has ports {$ports}, not {[dict get $sizing cells $block ports]} as in [shown $sizing_file]"
    }
    set library [file join $env(PDK_ROOT) [dict get $sizing kit] libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fail $library "no combined model library in the kit"
    }

    # Plan each bench's conditions: the corner alone for a row without at, and each combination of a row's at
    set conditions {}
    set corner_params {vdd}
    foreach bench $benches {
        set wanted {}
        foreach row $rows {
            if {[lindex [row_figure $row] 0] ne $bench} {
                continue
            }
            foreach combination [combinations $row] {
                if {$combination ni $wanted} {
                    lappend wanted $combination
                }
                foreach {key -} $combination {
                    lappend corner_params [string tolower $key]
                }
            }
        }
        dict set conditions $bench [expr {[llength $wanted] ? $wanted : [list {}]}]
    }

    # Read every deck before running any
    foreach corner [concat $corners $sample_corners] {
        if {[dict exists $corner params]} {
            foreach key [dict keys [dict get $corner params]] {
                lappend corner_params [string tolower $key]
            }
        }
    }
    set decks {}
    foreach bench $benches {
        set file [file join $build xschem bench_$bench.spice]
        if {![file isfile $file]} {
            fail $file "no deck for the bench $bench (the benches of [shown $build] are\
                [join [own_benches $sizing_file $sizing] {, }])"
        }
        dict set decks $bench [read_deck $file $block [dict keys [dict get $sizing cells]] [lsort -unique $corner_params]]
    }

    # Drop the last summary, so a command that fails leaves none behind, but keep one with
    # samples from a run without any, which writes its own beside it
    set summary_file [file join $build bench summary.json]
    set spare_file [file join $build bench summary_no_samples.json]
    set kept [expr {$mc == 0 ? [sampled_summary $summary_file] : ""}]
    file delete -force $spare_file
    if {$kept eq ""} {
        file delete -force $summary_file
        set written_file $summary_file
    } else {
        set written_file $spare_file
    }

    # Write one folder a run
    set runs {}
    foreach bench $benches {
        set required {}
        foreach row $rows {
            lassign [row_figure $row] row_bench name
            if {$row_bench eq $bench && $name ni $required} {
                lappend required $name
            }
        }
        set plan {}
        foreach corner $corners {
            foreach combination [dict get $conditions $bench] {
                set label [dict get $corner name]
                if {[llength $combination] > 0} {
                    append label _[string map {= _ " " _} [combination_text $combination]]
                }
                lappend plan [list [at_corner $corner $combination] $label "" "" \
                    [where [dict get $corner name] $combination]]
            }
        }
        if {$bench in $sample_benches} {
            foreach corner $sample_corners {
                for {set index 1} {$index <= $mc} {incr index} {
                    lappend plan [list $corner "[dict get $corner name]_s$index" [sample_seed $seed $index] \
                        [dict get $corner name] [dict get $corner name]]
                }
            }
        }
        file delete -force [file join $build bench $bench]
        lassign [dict get $decks $bench] title body
        foreach entry $plan {
            lassign $entry corner label sample_seed sample_corner where
            set folder [file join $build bench $bench $label]
            file mkdir $folder
            ::ilot::xschem::write_file [file join $folder .spiceinit] $spiceinit
            ::ilot::xschem::write_file [file join $folder bench.spice] \
                [deck $title "$bench at $label" $library $corner $netlist $body $sample_seed]
            lappend runs [dict create bench $bench label $label corner [dict get $corner name] where $where \
                sample_corner $sample_corner seed $sample_seed folder $folder required $required]
        }
    }

    # Run the decks
    set jobs [processors]
    if {[dict get $options jobs] ne ""} {
        set jobs [expr {min($jobs, [dict get $options jobs])}]
    }
    set jobs [expr {min($jobs, [llength $runs])}]
    puts "bench: $block on [shown $netlist] ($netlist_kind)"
    if {$netlist_kind ne "schematic" && [file mtime $netlist] < [file mtime $sizing_file]} {
        puts "bench: note that [shown $netlist] is older than [shown $sizing_file], so the layout may not follow the sizes"
    }
    set line "bench: [join $benches {, }] at [join [lmap corner $corners {dict get $corner name}] {, }]"
    foreach bench $benches {
        set texts [lmap combination [dict get $conditions $bench] {combination_text $combination}]
        if {$texts ne {{}}} {
            append line " ($bench at [join [lmap text $texts {expr {$text eq "" ? "the corner alone" : $text}}] {, }])"
        }
    }
    foreach corner $sample_corners {
        append line ", $mc samples of [join $sample_benches { and }] at [dict get $corner name]"
    }
    if {$mc > 0} {
        append line " (seeds [sample_seed $seed 1] to [sample_seed $seed $mc])"
    }
    puts "$line, [llength $runs] runs, $jobs at once"
    flush stdout
    set outcomes [run_all $runs $jobs]

    # Gather the figures, and fail on any run that lacks a figure that its bench prints elsewhere
    set errors {}
    set names {}
    foreach run $runs outcome $outcomes {
        lassign $outcome kind detail
        set bench [dict get $run bench]
        if {![dict exists $names $bench]} {
            dict set names $bench {}
        }
        if {$kind eq "error"} {
            lappend errors $detail
            continue
        }
        foreach name [dict keys $detail] {
            if {$name ni [dict get $names $bench]} {
                dict lappend names $bench $name
            }
        }
    }
    set measured {}
    foreach run $runs outcome $outcomes {
        lassign $outcome kind detail
        if {$kind eq "error"} {
            continue
        }
        set bench [dict get $run bench]
        foreach name [dict get $names $bench] {
            if {![dict exists $detail $name]} {
                lappend errors "[file join [dict get $run folder] bench.log]: no value printed for the figure '$name', which other runs of $bench print"
                continue
            }
            set figure $bench.$name
            set value [dict get $detail $name]
            if {![dict exists $measured $figure]} {
                dict set measured $figure [dict create corners {} samples {}]
            }
            if {[dict get $run seed] eq ""} {
                dict set measured $figure corners [dict get $run where] $value
            } else {
                set corner [dict get $run sample_corner]
                set samples {}
                if {[dict exists $measured $figure samples $corner]} {
                    set samples [dict get $measured $figure samples $corner]
                }
                dict set measured $figure samples $corner [linsert $samples end $value]
            }
        }
    }
    if {[llength $errors] > 0} {
        return -code error -errorcode {ILOT BENCH} \
            "[llength $errors] of [llength $runs] runs failed:\n[join $errors \n]"
    }

    # Keep every value for the datasheet
    set csv "bench,run,corner,seed,figure,value\n"
    foreach run $runs outcome $outcomes {
        dict for {name value} [lindex $outcome 1] {
            append csv [join [list [dict get $run bench] [dict get $run label] [dict get $run corner] \
                [dict get $run seed] $name $value] ,]\n
        }
    }
    ::ilot::xschem::write_file [file join $build bench values.csv] $csv

    set corner_names [lmap corner $corners {dict get $corner name}]
    lassign [report $corner_names $rows $measured] text failed not_run
    write_summary $written_file [dict create \
        block $block command [command_line $options] netlist $netlist netlist_kind $netlist_kind \
        limits [file normalize $limits_file] benches $benches corners $corner_names mc $mc seed $seed \
        sample_corners [lmap corner $sample_corners {dict get $corner name}] sample_benches $sample_benches \
        runs [llength $runs] rows $rows measured $measured failed $failed not_run $not_run \
        inputs [list $netlist $sizing_file [file normalize $limits_file]]]

    # Name the binding rows that were not run, and the summary that this run wrote
    set binding {}
    foreach row $rows {
        set stretch [expr {[dict exists $row stretch] && [string is true -strict [dict get $row stretch]]}]
        if {[dict get $row name] in $not_run && !$stretch} {
            set reason [expr {[sampled_row $row] ? "over [dict get $row samples] mismatch samples, and the run took none" : "under at, and no run took its conditions"}]
            lappend binding "[dict get $row name] ($reason)"
        }
    }
    set notes {}
    if {$kept ne ""} {
        lappend notes "kept [shown $summary_file], the summary of the earlier run with [dict get $kept mc] samples\
            ([expr {[dict exists $kept command] ? "`[dict get $kept command]`" : "command unknown"}]), because this run took\
            no samples; this run's summary is [shown $spare_file]"
    } else {
        lappend notes "wrote [shown $summary_file]"
    }
    return [list $text $failed [llength $runs] $binding $notes]
}

# Return the bench command line that a set of options stands for
proc ::ilot::bench::command_line {options} {
    set line "tclsh ilot.tcl bench [dict get $options build]"
    if {[llength [dict get $options corners]] > 0} {
        append line " -corners \{[dict get $options corners]\}"
    }
    append line " -mc [dict get $options mc] -seed [dict get $options seed]"
    if {[dict get $options limits] ne ""} {
        append line " -limits [shown [dict get $options limits]]"
    }
    if {[llength [dict get $options benches]] > 0} {
        append line " -benches \{[dict get $options benches]\}"
    }
    if {[dict get $options schematic]} {
        append line " -schematic"
    }
    return $line
}

# Return a number as JSON text
proc ::ilot::bench::json_number {value} {
    if {![finite $value]} {
        return -code error -errorcode {ILOT BENCH} "'$value' is not a finite number, so it can't be written as JSON"
    }
    return [format %.12g $value]
}

# Return a list of strings as a JSON array
proc ::ilot::bench::json_strings {words} {
    return [::json::write array {*}[lmap word $words {::json::write string $word}]]
}

# Write the summary of a run: its figures at each corner, its samples, and each row's worst and verdict
#
# A row over samples that the run took none of is written as not measured, with
# not_run giving why. The file is written beside its final name and then
# renamed, so it is never found cut short.
proc ::ilot::bench::write_summary {file run} {
    variable summary_format
    dict with run {}

    # Figures, each corner's value and each sample
    set figure_entries {}
    dict for {figure values} $measured {
        set corner_entries {}
        dict for {corner value} [dict get $values corners] {
            lappend corner_entries $corner [json_number $value]
        }
        set sample_entries {}
        dict for {corner samples} [dict get $values samples] {
            lappend sample_entries $corner [::json::write array {*}[lmap value $samples {json_number $value}]]
        }
        lappend figure_entries $figure [::json::write object \
            corners [::json::write object {*}$corner_entries] samples [::json::write object {*}$sample_entries]]
    }

    # Rows, judged as the table judges them
    set row_entries {}
    foreach row $rows {
        set figure [join [row_figure $row] .]
        set entry [list name [::json::write string [dict get $row name]] figure [::json::write string $figure]]
        foreach key {min max samples} {
            if {[dict exists $row $key]} {
                lappend entry $key [json_number [dict get $row $key]]
            }
        }
        if {[dict exists $row unit]} {
            lappend entry unit [::json::write string [dict get $row unit]]
        }
        set stretch [expr {[dict exists $row stretch] && [string is true -strict [dict get $row stretch]]}]
        lappend entry stretch [expr {$stretch ? "true" : "false"}]
        if {![dict exists $measured $figure]} {
            lappend entry measured false
        } else {
            set values [dict get $measured $figure]
            set candidates [row_candidates $row [dict get $values corners] [dict get $values samples]]
            if {[llength $candidates] == 0} {
                set reason [expr {[sampled_row $row] ? "no samples" : "no run under its at"}]
                lappend entry measured false not_run [::json::write string $reason]
            } else {
                lassign [worst $row $candidates] where value
                set margin [margin $row $value]
                lappend entry measured true where [::json::write string $where] worst [json_number $value] \
                    margin [json_number $margin] verdict [::json::write string [expr {$margin >= 0 ? "PASS" : "FAIL"}]]
            }
        }
        lappend row_entries [::json::write object {*}$entry]
    }

    # Hash the inputs, so a reader can tell when they changed since
    set input_entries {}
    foreach input $inputs {
        if {[catch {exec sha256sum $input 2>@1} line]} {
            fail $input "sha256sum can't hash it for the summary ([lindex [split $line \n] 0])"
        }
        lappend input_entries $input [::json::write string [lindex $line 0]]
    }

    set seeds {}
    if {$mc > 0} {
        set seeds [list [sample_seed $seed 1] [sample_seed $seed $mc]]
    }
    set text [::json::write object \
        format $summary_format \
        block [::json::write string $block] \
        command [::json::write string $command] \
        written [::json::write string [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]] \
        netlist [::json::write string $netlist] \
        netlist_kind [::json::write string $netlist_kind] \
        limits [::json::write string $limits] \
        benches [json_strings $benches] \
        corners [json_strings $corners] \
        mc [format %d $mc] \
        seed [format %d $seed] \
        sample_corners [json_strings $sample_corners] \
        sample_benches [json_strings $sample_benches] \
        sample_seeds [::json::write array {*}$seeds] \
        runs [format %d $runs] \
        figures [::json::write object {*}$figure_entries] \
        rows [::json::write array {*}$row_entries] \
        failed [json_strings $failed] \
        not_run [json_strings $not_run] \
        inputs [::json::write object {*}$input_entries]]
    file mkdir [file dirname $file]
    ::ilot::xschem::write_file $file.partial "$text\n"
    file rename -force $file.partial $file
    return $file
}

# Run the benches and print the table
#
# A failed row does not fail the command, but a binding row that was not run
# (a row over mismatch samples in a run without samples) does.
proc ::ilot::bench::main {arguments} {
    set started [clock milliseconds]
    lassign [run [options $arguments]] text failed count binding notes
    puts ""
    puts -nonewline $text
    foreach note $notes {
        puts "bench: $note"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set verdict [expr {[llength $failed] ? "rows failing: [join $failed {, }]" : "every measured row passes"}]
    puts [format "bench: %d runs in %.1f s, %s" $count $seconds $verdict]
    flush stdout
    if {[llength $binding] > 0} {
        return -code error -errorcode {ILOT BENCH} "[llength $binding] binding [expr {[llength $binding] > 1 ? "rows were" : "row was"}]\
            not run, so nothing judged [expr {[llength $binding] > 1 ? "them" : "it"}]: [join $binding {; }]"
    }
}
