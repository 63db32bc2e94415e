# Datasheet writer

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root topologies folded_cascode datasheet.tcl]
set cases [file join $root tests cases datasheet]
set block_file [file join $root tests cases rx_icmfb_block.sizing.tcl]
set previous "previous datasheet\n"

# Return the error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Make a scratch root with a build, the given sign-off files and a previous datasheet
#
# A file given as "" is left out.
proc make_tree {name report values} {
    set tree [makeDirectory $name]
    set build [file join $tree build rx_icmfb]
    set signoff [file join $tree build signoff rx_icmfb]
    file mkdir $build [file join $signoff spec] [file join $tree doc datasheets]
    file copy -force $::block_file [file join $build sizing.tcl]
    if {$report ne ""} {
        file copy -force [file join $::cases $report] [file join $signoff report.json]
    }
    if {$values ne ""} {
        file copy -force [file join $::cases $values] [file join $signoff spec values.csv]
    }
    spill [file join $tree doc datasheets rx_icmfb.md] $::previous
    return $tree
}

# Put a bench summary case into a tree's build, with its paths and the hashes of its inputs filled in
#
# An input that is not there gets the hash "none", so the writer finds it gone. The
# case goes in as summary.json unless another name is given.
proc place_summary {tree name {target summary.json}} {
    set build [file join $tree build rx_icmfb]
    file mkdir [file join $build bench]
    set text [string map [list @BUILD@ $build @ROOT@ $::root] [slurp [file join $::cases $name]]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*)"([^"]+)"(\s*:\s*)"@HASH@"(,?)$} $line -> indent path colon comma]} {
            set hash [expr {[file isfile $path] ? [lindex [exec sha256sum $path] 0] : "none"}]
            set line "$indent\"$path\"$colon\"$hash\"$comma"
        }
        lappend lines $line
    }
    return [spill [file join $build bench $target] [join $lines \n]]
}

# Run the writer on a scratch tree and return its message and the datasheet it leaves
proc write_tree {tree} {
    set message [message_of {::ilot::datasheet::write [file join $tree build rx_icmfb] $tree}]
    return [list $message [slurp [file join $tree doc datasheets rx_icmfb.md]]]
}

# Return 1 when a file is a PNG image under 100 kB
proc small_png {file} {
    set channel [open $file rb]
    set head [read $channel 8]
    close $channel
    return [expr {$head eq "\x89PNG\r\n\x1a\n" && [file size $file] < 100000}]
}

puts "failing on missing, garbled and incomplete sign-off results"

test datasheet-1.0 {a sizing without the reference's cascode diode fails and keeps the previous datasheet} -body {
    set tree [make_tree no_reference report.json values.csv]
    set file [file join $tree build rx_icmfb sizing.tcl]
    set sizing [::ilot::sizing::read $file]
    dict set sizing cells rx_icmfb devices mrefc role transfer_cascode
    ::ilot::sizing::write $file $sizing "Sizing case without a reference cascode"
    lassign [write_tree $tree] message text
    list [string match "*sizing.tcl: no single device of role ref_cascode, which the text on ibias names" $message] [expr {$text eq $previous}]
} -result {1 1}

test datasheet-1.1 {a missing report.json fails and keeps the previous datasheet} -body {
    set tree [make_tree missing_report "" values.csv]
    lassign [write_tree $tree] message text
    list [string match "*/build/signoff/rx_icmfb/report.json: no sign-off report*" $message] [expr {$text eq $previous}]
} -result {1 1}

test datasheet-1.2 {a report.json cut short is not JSON and keeps the previous datasheet} -body {
    set tree [make_tree cut_report report_cut.json values.csv]
    lassign [write_tree $tree] message text
    list [string match "*/report.json: is not a JSON sign-off report (*" $message] [expr {$text eq $previous}]
} -result {1 1}

test datasheet-1.3 {a report.json followed by other text is refused} -body {
    set tree [make_tree joined_report report.json values.csv]
    set file [file join $tree build signoff rx_icmfb report.json]
    spill $file "[slurp $file]\n\{\"name\": \"other\"\}\n"
    lassign [write_tree $tree] message text
    list [string match "*/report.json: is not a JSON sign-off report (*" $message] [expr {$text eq $previous}]
} -result {1 1}

test datasheet-1.4 {a report.json lacking a row of the limits file fails and names the row} -body {
    set tree [make_tree lacking_report report_lacks_row.json values.csv]
    lassign [write_tree $tree] message text
    list [string match "*/report.json: has no figure spec.phase_margin, but the limits file has the row 'phase_margin'" $message] \
        [expr {$text eq $previous}]
} -result {1 1}

test datasheet-1.5 {a missing values.csv fails and keeps the previous datasheet} -body {
    set tree [make_tree missing_values report.json ""]
    lassign [write_tree $tree] message text
    list [string match "*/spec/values.csv: no sign-off values*" $message] [expr {$text eq $previous}]
} -result {1 1}

test datasheet-1.6 {a value that is not a number fails and names its line} -body {
    set tree [make_tree garbled_values report.json values_garbled.csv]
    lassign [write_tree $tree] message text
    list [string match "*/values.csv: line 6 gives 'ugb' the value 'eighty-five', not a finite number" $message] \
        [expr {$text eq $previous}]
} -result {1 1}

test datasheet-1.7 {a values.csv lacking a row fails and names the row} -body {
    set tree [make_tree lacking_values report.json values_lacks_row.csv]
    lassign [write_tree $tree] message text
    list [string match "*/values.csv: has no value of the row 'phase_margin', which the limits file has" $message] \
        [expr {$text eq $previous}]
} -result {1 1}

test datasheet-1.8 {a values.csv of another run than report.json fails} -body {
    set tree [make_tree other_run report.json values_other_run.csv]
    lassign [write_tree $tree] message text
    list [string match "*/values.csv: gives the worst of 'cm_settle' as 18.5 at ss_hot, but the report has 17.5,*" $message] \
        [expr {$text eq $previous}]
} -result {1 1}

test datasheet-1.9 {a sizing file without corners fails naming it and keeps the previous datasheet} -body {
    set tree [make_tree no_corners report.json values.csv]
    set file [file join $tree build rx_icmfb sizing.tcl]
    spill $file [string map {"corners {design ss_hot offset tt} " ""} [slurp $file]]
    lassign [write_tree $tree] message text
    list [string match "*/no_corners/build/rx_icmfb/sizing.tcl: has no corners entry, so an older sizer wrote it;\
        run the sizer again *" $message] [expr {$text eq $previous}]
} -result {1 1}

puts "picking the worst value and its margin"

set rows {
    {name gain figure ac.gain_db min 50 unit dB}
    {name supply figure ac.idd_ua max 250 unit uA}
    {name offset figure offset.vos_mv min -10 max 10 unit mV}
}

# Judge every row on a values.csv written from lines, returning each row's worst as {where value}
proc worst_of {name lines} {
    set file [spill [file join [makeDirectory $name] values.csv] "row,where,value,unit,netlist\n[join $lines \n]\n"]
    set values [::ilot::results::read_values $file $::rows]
    set picked {}
    foreach row $::rows {
        set judged [::ilot::results::judge $row [dict get $values [dict get $row name]]]
        lappend picked [list [dict get $judged where] [dict get $judged value]]
    }
    return $picked
}

test datasheet-2.1 {min, max and two-sided rows pick their worst in one order} -body {
    worst_of order_a {gain,tt,60,dB,layout gain,ss_hot,55,dB,layout supply,tt,231,uA,layout supply,ff_cold,240,uA,layout
        {offset,"tt, low",-7,mV,layout} {offset,"tt, high",6,mV,layout}}
} -result {{ss_hot 55} {ff_cold 240} {{tt, low} -7}}

test datasheet-2.2 {min, max and two-sided rows pick their worst in the other order} -body {
    worst_of order_b {gain,ss_hot,55,dB,layout gain,tt,60,dB,layout supply,ff_cold,240,uA,layout supply,tt,231,uA,layout
        {offset,"tt, high",6,mV,layout} {offset,"tt, low",-7,mV,layout}}
} -result {{ss_hot 55} {ff_cold 240} {{tt, low} -7}}

test datasheet-2.3 {a two-sided row takes the high side when it is farther from the middle} -body {
    list [lindex [worst_of two_sided_a {gain,tt,60,dB,layout supply,tt,231,uA,layout
            {offset,"tt, low",-5,mV,layout} {offset,"tt, high",6,mV,layout}}] 2] \
        [lindex [worst_of two_sided_b {gain,tt,60,dB,layout supply,tt,231,uA,layout
            {offset,"tt, high",6,mV,layout} {offset,"tt, low",-5,mV,layout}}] 2]
} -result {{{tt, high} 6} {{tt, high} 6}}

test datasheet-2.4 {a value just past a limit is missed and one just inside is met} -body {
    set judged {}
    foreach {row value} {
        {name gain min 50} 49.99 {name gain min 50} 50.01
        {name supply max 250} 250.01 {name supply max 250} 249.99
        {name offset min -10 max 10} -10.01 {name offset min -10 max 10} 9.99
    } {
        set result [::ilot::results::judge $row [list [list tt $value]]]
        lappend judged [dict get $result met] [format %.1e [dict get $result relative]]
    }
    set judged
} -result {0 -2.0e-04 1 2.0e-04 0 -4.0e-05 1 4.0e-05 0 -1.0e-03 1 1.0e-03}

test datasheet-2.5 {the margin against a zero limit is given in the row's unit} -body {
    set result [::ilot::results::judge {name drift min 0 unit mV} {{tt 0.5}}]
    list [dict get $result relative] [dict get $result margin] [dict get $result met]
} -result {{} 0.5 1}

puts "checking the prediction table and its UGB against a hand calculation"

test datasheet-3.1 {the predicted UGB at tt is gm over 2 pi times about 1.2 pF with wiring and 1.14 pF without, within 25 %} -body {
    set sizing [::ilot::sizing::read $block_file]
    set table [::ilot::datasheet::prediction_table $sizing [::ilot::report::corners_of $block_file $sizing] {}]
    set line [lsearch -inline [split $table \n] "| tt |*"]
    lassign [lmap cell [split [string trim $line |] |] {string trim $cell}] corner gm_ms gain_db ugb_mhz ugb_schematic_mhz

    # One pF of load plus about 0.2 pF of the block's own output and input capacitance, of which 0.08 pF is wiring
    set hand [expr {1e-3 * $gm_ms / (2 * acos(-1) * 1.2e-12) / 1e6}]
    set hand_schematic [expr {1e-3 * $gm_ms / (2 * acos(-1) * 1.14e-12) / 1e6}]
    puts "predicted UGB at tt $ugb_mhz MHz with wiring and $ugb_schematic_mhz MHz without,\
        hand calculation [format %.1f $hand] and [format %.1f $hand_schematic] MHz"
    list [expr {abs($ugb_mhz / $hand - 1) <= 0.25}] [expr {abs($ugb_schematic_mhz / $hand_schematic - 1) <= 0.25}] \
        [expr {$ugb_schematic_mhz > $ugb_mhz}]
} -result {1 1 1}

test datasheet-3.2 {the prediction table gives each simulated value with its difference} -body {
    set sizing [::ilot::sizing::read $block_file]
    set checked {tt {gm_pair_ms 0.94094 gain_db 64.45 ugb_mhz 109.6} ss_hot {gm_pair_ms 0.7201 gain_db 58.39}}
    set lines [split [::ilot::datasheet::prediction_table $sizing [::ilot::report::corners_of $block_file $sizing] $checked] \n]
    lrange $lines 2 7
} -result {{| tt | Pair gm (mS) | 0.8554 | 0.9409 | +10.0 % |} {| tt | DC gain (dB) | 63.45 | 64.45 | +1.00 dB |}\
    {| tt | UGB, schematic without wiring (MHz) | 114 | 109.6 | -3.9 % |} {| ss_hot | Pair gm (mS) | 0.7201 | 0.7201 | +0.0 % |}\
    {| ss_hot | DC gain (dB) | 60.39 | 58.39 | -2.00 dB |} {| ss_hot | UGB, schematic without wiring (MHz) | 95.87 | none | – |}}

test datasheet-3.3 {the table of predictions alone gives the UGB with and without wiring} -body {
    set sizing [::ilot::sizing::read $block_file]
    lrange [split [::ilot::datasheet::prediction_table $sizing [::ilot::report::corners_of $block_file $sizing] {}] \n] 0 3
} -result {{| Corner | Pair gm (mS) | DC gain (dB) | UGB with wiring (MHz) | UGB without wiring (MHz) |} |---|---|---|---|---|\
    {| tt | 0.8554 | 63.45 | 103.6 | 114 |} {| ss_hot | 0.7201 | 60.39 | 87.22 | 95.87 |}}

test datasheet-3.4 {the compared UGB row takes the prediction without wiring, whichever is larger, and none when it is missing} -body {
    set sizing {predictions {tt {ugb_mhz 50 ugb_schematic_mhz 100} ss_hot {ugb_mhz 100 ugb_schematic_mhz 50}}}
    set checked {tt {ugb_mhz 100} ss_hot {ugb_mhz 100}}
    set both [lsearch -all -inline [split [::ilot::datasheet::prediction_table $sizing {tt ss_hot} $checked] \n] "*UGB*"]
    set old {predictions {tt {ugb_mhz 103.6} ss_hot {ugb_mhz 87.22 ugb_schematic_mhz 95.87MHz}}}
    set missing [lsearch -all -inline [split [::ilot::datasheet::prediction_table $old {tt ss_hot} $checked] \n] "*UGB*"]
    concat $both $missing [lrange [split [::ilot::datasheet::prediction_table $old {tt ss_hot} {}] \n] 2 3]
} -result {{| tt | UGB, schematic without wiring (MHz) | 100 | 100 | +0.0 % |}\
    {| ss_hot | UGB, schematic without wiring (MHz) | 50 | 100 | +100.0 % |}\
    {| tt | UGB, schematic without wiring (MHz) | none | 100 | – |}\
    {| ss_hot | UGB, schematic without wiring (MHz) | none | 100 | – |}\
    {| tt | none | none | 103.6 | none |} {| ss_hot | none | none | 87.22 | none |}}

puts "drawing the plots from hand-made data"

test datasheet-4.1 {the loop plot of two corners is a PNG under 100 kB} -body {
    set folder [makeDirectory plot_loop]
    set image [::ilot::datasheet::plot_loop [file join $folder loop.png] \
        [dict create tt [file join $cases loop_tt.dat] ss_hot [file join $cases loop_ss_hot.dat]] "Loop gain"]
    small_png $image
} -result 1

test datasheet-4.2 {the plot of both reads is a PNG under 100 kB} -body {
    set folder [makeDirectory plot_cmstep]
    set image [::ilot::datasheet::plot_cmstep [file join $folder cmstep.png] [file join $cases cmstep.dat] {5 30} 0.75 "Reads"]
    small_png $image
} -result 1

test datasheet-4.3 {the histogram of 40 samples is a PNG under 100 kB} -body {
    set folder [makeDirectory plot_offset]
    set samples {}
    for {set index 0} {$index < 40} {incr index} {
        lappend samples [expr {2.0 * sin(1.7 * $index) - 0.5}]
    }
    set image [::ilot::datasheet::plot_offset [file join $folder offset.png] $samples {-10 10} "Offset"]
    small_png $image
} -result 1

test datasheet-4.4 {the gm/ID plot from the lookup tables is a PNG under 100 kB} -body {
    set folder [makeDirectory plot_gm_id]
    set curves {}
    foreach {corner process temp} {tt tt 27 ss_hot ss 85} {
        set table [::ilot::lut::load [file join $root luts] nfet_g5v0d10v5 4 $process $temp]
        dict set curves $corner [::ilot::datasheet::write_curve [file join $folder $corner.dat] $table 0.5 2.06 0.74]
    }
    set image [::ilot::datasheet::plot_gm_id [file join $folder gm_id.png] $curves {0.42 18.3} tt "gm/ID"]
    small_png $image
} -result 1

test datasheet-4.5 {a data file with other columns fails and names the file} -body {
    set folder [makeDirectory plot_garbled]
    message_of {::ilot::datasheet::plot_loop [file join $folder loop.png] [dict create tt [file join $cases cmstep.dat]] "Loop gain"}
} -match glob -result "*/cmstep.dat: line 1 names the columns 'time cm1 cm2 deviation1 deviation2', not 'frequency loop_db loop_deg'"

test datasheet-4.6 {a data file with a value that is not a number fails and names its line} -body {
    set file [spill [file join [makeDirectory plot_nan] loop.dat] "frequency loop_db loop_deg\n1 60 0\n10 nan 0\n"]
    message_of {::ilot::datasheet::read_data $file {frequency loop_db loop_deg}}
} -match glob -result "*/loop.dat: line 3 holds 'nan', not a finite number"

test datasheet-4.7 {without gnuplot on PATH a plot fails} -body {
    set folder [makeDirectory plot_no_gnuplot]
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty_bin]
    unset -nocomplain ::auto_execs(gnuplot)
    try {
        message_of {::ilot::datasheet::plot_cmstep [file join $folder cmstep.png] [file join $cases cmstep.dat] {5 30} 0.75 "Reads"}
    } finally {
        set env(PATH) $saved
        unset -nocomplain ::auto_execs(gnuplot)
    }
} -match glob -result "*/cmstep.png: gnuplot is not on PATH*"

puts "taking the sign-off run or the bench command's summary for the specification table"

test datasheet-6.1 {with neither a sign-off run nor a bench summary the writer fails in one line naming both} -body {
    set tree [make_tree neither "" ""]
    lassign [write_tree $tree] message text
    list [llength [split $message \n]] \
        [string match "no sign-off run in */neither/build/signoff/rx_icmfb/report.json and no bench run in\
            */neither/build/rx_icmfb/bench/summary.json, so there is nothing to write the datasheet of rx_icmfb from\
            (run signoff run signoff/rx_icmfb.toml or tclsh ilot.tcl bench */neither/build/rx_icmfb first)" $message] \
        [expr {$text eq $previous}]
} -result {1 1 1}

test datasheet-6.2 {a bench summary alone gives every row but the area, and the text says the block is not signed off} -body {
    set tree [make_tree bench_only "" ""]
    place_summary $tree bench_summary.json
    set results [::ilot::datasheet::read_results [file join $tree build rx_icmfb]]
    set worst {}
    dict for {name judged} [dict get $results judged] {
        lappend worst [list $name [dict get $judged where] [format %.4g [dict get $judged value]] [dict get $judged met]]
    }
    set status [::ilot::datasheet::status_text $results]
    list [dict get $results kind] [dict get $results netlists] $worst \
        [string match "\*\*rx_icmfb is not signed off.\*\* No sign-off run exists in `*/bench_only/build/signoff/rx_icmfb`,\
            so the specification table comes from the bench command's last run,\
            `tclsh ilot.tcl bench build/rx_icmfb -corners {tt ss_hot ff_cold} -mc 40 -seed 11`, on the schematic\
            (`*/bench_only/build/rx_icmfb/xschem/rx_icmfb.spice`).\
            It ran the benches ac, cmstep, noise and offset at tt, ss_hot and ff_cold, and 40 mismatch samples of offset at tt\
            with seed 11 (sample seeds 110001 to 110040). Its summary is `*/bench_only/build/rx_icmfb/bench/summary.json`,\
            written at *. The bench command does not measure `area`, so that row is left open.\n" $status]
} -result {bench schematic {{dc_gain ss_hot 62.13 1} {ugb ss_hot 92.6 1} {phase_margin ff_cold 69.8 1} {cm_settle ss_hot 17.1 1} {supply_current ff_cold 232.4 1} {offset {tt, mean − 3σ of 40 samples} -4.847 1} {input_noise ss_hot 10.6 0}} 1}

test datasheet-6.3 {with both runs the sign-off run is taken, and the text says so} -body {
    set tree [make_tree both report.json values.csv]
    place_summary $tree bench_summary.json
    set results [::ilot::datasheet::read_results [file join $tree build rx_icmfb]]
    list [dict get $results kind] [dict get $results bench_too] \
        [string match "The specification table and the area come from the sign-off run in `*/both/build/signoff/rx_icmfb`\
            (`signoff run signoff/rx_icmfb.toml`) on the extracted layout, whose verdict was SIGNOFF PASS.\
            A bench command run (`*/both/build/rx_icmfb/bench/summary.json`) is there too, and the sign-off run is used\
            in its place.\n" [::ilot::datasheet::status_text $results]]
} -result {signoff 1 1}

test datasheet-6.4 {a sign-off run that is not signed off says so} -body {
    set tree [make_tree open_signoff report.json values.csv]
    set file [file join $tree build signoff rx_icmfb report.json]
    spill $file [string map {{"verdict": "PASS"} {"verdict": "OPEN"}} [slurp $file]]
    set status [::ilot::datasheet::status_text [::ilot::datasheet::read_results [file join $tree build rx_icmfb]]]
    string match "*, whose verdict was SIGNOFF OPEN, so rx_icmfb is not signed off.\n" $status
} -result 1

test datasheet-6.5 {an incomplete sign-off run fails even beside a bench summary} -body {
    set tree [make_tree signoff_incomplete report.json ""]
    place_summary $tree bench_summary.json
    lassign [write_tree $tree] message text
    list [string match "*/spec/values.csv: no sign-off values*" $message] [expr {$text eq $previous}]
} -result {1 1}

# Run the writer on a tree with only a bench summary case and return its message and whether the datasheet was kept
proc bench_failure {name case} {
    set tree [make_tree $name "" ""]
    place_summary $tree $case
    lassign [write_tree $tree] message text
    list $message [expr {$text eq $::previous}]
}

test datasheet-6.6 {a bench summary cut short is not JSON and keeps the previous datasheet} -body {
    bench_failure bench_cut bench_summary_cut.json
} -match glob -result {{*/bench/summary.json: is not a JSON bench summary (*)} 1}

test datasheet-6.7 {a bench summary with a value that is not a number fails} -body {
    bench_failure bench_garbled bench_summary_garbled.json
} -match glob -result {{*/bench/summary.json: gives ac.gain_db at tt as 'sixty-five', not a finite number} 1}

test datasheet-6.8 {a bench summary lacking a corner's value fails} -body {
    bench_failure bench_lacks_corner bench_summary_lacks_corner.json
} -match glob -result {{*/bench/summary.json: has no value of ac.ugb_mhz at ss_hot, one of the run's corners} 1}

test datasheet-6.9 {a bench summary lacking the figure of a bench that it ran fails} -body {
    bench_failure bench_lacks_figure bench_summary_lacks_figure.json
} -match glob -result {{*/bench/summary.json: has no figure noise.vn_nv, though the run took the bench noise} 1}

test datasheet-6.10 {a bench summary with one sample too few fails} -body {
    bench_failure bench_short_samples bench_summary_short_samples.json
} -match glob -result {{*/bench/summary.json: holds 39 samples of offset.vos_mv at tt, but the run took 40} 1}

test datasheet-6.11 {a bench summary whose worst value disagrees with its own figures fails} -body {
    bench_failure bench_other_run bench_summary_other_run.json
} -match glob -result {{*/bench/summary.json: gives the worst of 'dc_gain' as 61.5, but its own figures give 62.13, so they come from different runs} 1}

test datasheet-6.12 {a bench summary lacking a key fails} -body {
    set tree [make_tree bench_lacks_key "" ""]
    set file [place_summary $tree bench_summary.json]
    spill $file [regsub {"written"[^\n]*\n} [slurp $file] ""]
    lassign [write_tree $tree] message text
    list $message [expr {$text eq $previous}]
} -match glob -result {{*/bench/summary.json: has no 'written', so it is not a whole bench summary} 1}

test datasheet-6.13 {an input of the bench run that changed since is named} -body {
    set tree [make_tree bench_changed "" ""]
    set build [file join $tree build rx_icmfb]
    file mkdir [file join $build xschem]
    spill [file join $build xschem rx_icmfb.spice] "* stand-in netlist\n"
    place_summary $tree bench_summary.json
    set unchanged [dict get [::ilot::datasheet::read_results $build] changed]
    spill [file join $build sizing.tcl] "[slurp [file join $build sizing.tcl]]\n"
    set changed [dict get [::ilot::datasheet::read_results $build] changed]
    list $unchanged [llength $changed] [string match "`*/bench_changed/build/rx_icmfb/sizing.tcl` (changed)" [lindex $changed 0]]
} -result {{} 1 1}

test datasheet-6.14 {a summary with samples beside a later one without is read, and the text names both} -body {
    set tree [make_tree bench_spare "" ""]
    place_summary $tree bench_summary.json
    place_summary $tree bench_summary_no_samples.json summary_no_samples.json
    set results [::ilot::datasheet::read_results [file join $tree build rx_icmfb]]
    set status [::ilot::datasheet::status_text $results]
    list [dict get $results kind] [dict get $results summary mc] [dict get $results not_run] \
        [dict get [dict get $results judged] offset where] \
        [string match "*comes from the bench command's last run with mismatch samples,\
            `tclsh ilot.tcl bench build/rx_icmfb -corners {tt ss_hot ff_cold} -mc 40 -seed 11`,*" $status] \
        [string match "*A later run without mismatch samples,\
            `tclsh ilot.tcl bench build/rx_icmfb -corners {tt ss_hot ff_cold} -mc 0 -seed 11`, left its summary in\
            `*/bench_spare/build/rx_icmfb/bench/summary_no_samples.json` at 2026-12-20 06:02 UTC, and it is not used,\
            because it judged no row over samples.*" $status]
} -result {bench 40 {} {tt, mean − 3σ of 40 samples} 1 1}

test datasheet-6.15 {a summary without samples leaves the offset row not run instead of judging the nominal offset} -body {
    set tree [make_tree bench_no_samples "" ""]
    place_summary $tree bench_summary_no_samples.json
    set results [::ilot::datasheet::read_results [file join $tree build rx_icmfb]]
    set table [::ilot::datasheet::spec_table [dict get $results rows] [dict get $results judged] [dict get $results not_run]]
    list [dict get $results not_run] [dict exists $results judged offset] [dict get $results spare] \
        [lsearch -inline [split $table \n] "*(`offset`)*"] \
        [string match "*, without mismatch samples.*That run took no samples, so `offset` was not run.\
            The bench command does not measure `area`, so that row is left open.\n" [::ilot::datasheet::status_text $results]]
} -result {{offset {no samples}} 0 {} {| Input offset, mean and three sigma over mismatch samples (`offset`) | -10 to 10 mV | – | – | – | not run (no samples) |} 1}

test datasheet-6.16 {only a sign-off run of the extracted layout, or of the schematic of a block without one, goes into doc/datasheets} -body {
    set results {}
    foreach {origin netlists layout} {signoff layout 1 signoff {layout schematic} 1 signoff schematic 0 bench layout 1 bench schematic 0} {
        lassign [::ilot::results::place /root /root/build/b b $origin $netlists $layout] folder name reason
        lappend results [list $folder $name $reason]
    }
    concat $results [::ilot::results::has_layout $root rx_icmfb] [::ilot::results::has_layout $root probe_tsense] \
        [::ilot::results::has_layout $root no_such_block]
} -result {{/root/doc/datasheets b.md {}}\
    {/root/build/b datasheet.md {the sign-off run judged its rows on the extracted layout and the schematic, not on the extracted layout alone}}\
    {/root/doc/datasheets b.md {}}\
    {/root/build/b datasheet.md {its figures come from a bench run, not from a sign-off run}}\
    {/root/build/b datasheet.md {its figures come from a bench run, not from a sign-off run}} 1 0 1}

puts "reading the model check's table for the Views section"

# Write a model check table into a build's model folder
proc place_check {build text} {
    file mkdir [file join $build model]
    spill [file join $build model check.tsv] $text
}

set limits [file join $root signoff rx_icmfb.limits.toml]
set check_head "# Written by: tclsh ilot.tcl check model build/rx_icmfb\n# verdict: PASS\ncontent\tcorner\textracted\tmodel\tunit\terror\ttolerance\tverdict\n"

test datasheet-7.1 {the Views section gives the model check's rows at tt and ss_hot only} -body {
    set build [file join [makeDirectory views_good] rx_icmfb]
    place_check $build "${check_head}UGB\ttt\t100.7\t100.4\tMHz\t-0.28 %\t5 %\tPASS\nUGB\tss_hot\t84.52\t84.27\tMHz\t-0.30 %\t5 %\tPASS\nUGB\tff_cold\t111.8\t111.4\tMHz\t-0.37 %\t5 %\tPASS\n"
    set lines [split [::ilot::datasheet::views_section $build rx_icmfb signoff {tt ss_hot} $limits ss_hot] \n]
    list [llength [lsearch -all -glob $lines "| UGB |*"]] [expr {[lsearch -exact $lines "| UGB | ss_hot | 84.52 | 84.27 | MHz | -0.30 % | 5 % | PASS |"] >= 0}] \
        [llength [lsearch -all -glob $lines "*ff_cold*"]] [llength [lsearch -all -glob $lines "Ndut vdd vss ibias inp inn out rx_icmfb_model"]]
} -result {2 1 0 1}

test datasheet-7.2 {without a model check a sign-off datasheet fails and a bench datasheet says so} -body {
    set build [file join [makeDirectory views_none] rx_icmfb]
    file mkdir $build
    list [message_of {::ilot::datasheet::views_section $build rx_icmfb signoff {tt ss_hot} $limits ss_hot}] \
        [string match "*has not been checked in this build*" [::ilot::datasheet::views_section $build rx_icmfb bench {tt ss_hot} $limits ss_hot]]
} -match glob -result {{*check.tsv: no model check of this build (run tclsh ilot.tcl check model *)} 1}

test datasheet-7.3 {a model check table with a short row or without its verdict fails} -body {
    set build [file join [makeDirectory views_bad] rx_icmfb]
    place_check $build "${check_head}UGB\ttt\t100.7\n"
    set short [message_of {::ilot::datasheet::views_section $build rx_icmfb signoff {tt ss_hot} $limits ss_hot}]
    place_check $build [string map {"# verdict: PASS\n" ""} "${check_head}UGB\ttt\t100.7\t100.4\tMHz\t-0.28 %\t5 %\tPASS\n"]
    list $short [message_of {::ilot::datasheet::views_section $build rx_icmfb signoff {tt ss_hot} $limits ss_hot}]
} -match glob -result {{*check.tsv: line 4 is not a row of eight columns: UGB	tt	100.7} {*check.tsv: has no verdict line}}

test datasheet-7.4 {the Views section takes the rows of the corners it is given, in either order} -body {
    set build [file join [makeDirectory views_corners] rx_icmfb]
    place_check $build "${check_head}UGB\ttt\t100.7\t100.4\tMHz\t-0.28 %\t5 %\tPASS\nUGB\tss_hot\t84.52\t84.27\tMHz\t-0.30 %\t5 %\tPASS\nUGB\tff_cold\t111.8\t111.4\tMHz\t-0.37 %\t5 %\tPASS\n"
    lmap corners {{ff_cold ss_hot} {ss_hot ff_cold}} {
        set text [::ilot::datasheet::views_section $build rx_icmfb signoff $corners $limits ss_hot]
        list [lmap line [lsearch -all -inline [split $text \n] "| UGB |*"] {lindex [split $line |] 2}] \
            [regexp {these are its rows at (\S+ and \S+)\.} $text -> named] $named
    }
} -result {{{{ ss_hot } { ff_cold }} 1 {ff_cold and ss_hot}} {{{ ss_hot } { ff_cold }} 1 {ss_hot and ff_cold}}}

test datasheet-7.5 {the Views section numbers the processes as the model does, and its card takes the design corner's process} -body {
    set build [file join [makeDirectory views_process] rx_icmfb]
    place_check $build "${check_head}UGB\ttt\t100.7\t100.4\tMHz\t-0.28 %\t5 %\tPASS\n"
    lmap design {ss_hot tt fs_hot} {
        set text [::ilot::datasheet::views_section $build rx_icmfb signoff {tt ss_hot} $limits $design]
        regexp {`process` parameter \(([^)]*)\)} $text -> numbered
        list $numbered [lsearch -inline [split $text \n] ".model *"]
    }
} -result {{{0 tt, 1 ss, 2 ff, 3 sf, 4 fs, and tt when it is not given} {.model rx_icmfb_model rx_icmfb process=1}} {{0 tt, 1 ss, 2 ff, 3 sf, 4 fs, and tt when it is not given} {.model rx_icmfb_model rx_icmfb process=0}} {{0 tt, 1 ss, 2 ff, 3 sf, 4 fs, and tt when it is not given} {.model rx_icmfb_model rx_icmfb process=4}}}

puts "writing a whole datasheet of the case sizing on its schematic (op, two ac runs and one cmstep run)"

test datasheet-5.1 {the writer replaces the datasheet, with its tables and four small plots} -body {
    set tree [make_tree whole report.json values.csv]
    set build [file join $tree build rx_icmfb]
    ::ilot::xschem::emit $build

    # Stand in for the bench command's 40 offset samples, on the schematic
    set netlist [file join $build xschem rx_icmfb.spice]
    set csv "bench,run,corner,seed,figure,value\noffset,tt,tt,,vos_mv,-0.3\n"
    for {set index 1} {$index <= 40} {incr index} {
        append csv "offset,tt_s$index,tt,[expr {110000 + $index}],vos_mv,[format %.3f [expr {2.0 * sin(1.7 * $index) - 0.5}]]\n"
    }
    file mkdir [file join $build bench offset tt_s1]
    spill [file join $build bench offset tt_s1 bench.spice] "* offset at tt_s1\n.include $netlist\n.end\n"
    spill [file join $build bench values.csv] $csv
    place_check $build "${check_head}UGB\ttt\t100.7\t100.4\tMHz\t-0.28 %\t5 %\tPASS\n"

    set page [::ilot::datasheet::write $build $tree]
    set text [slurp $page]
    set lines [split $text \n]
    set plots [lsort [glob -tails -directory [file join $tree doc datasheets] *.png]]
    set small [lmap plot $plots {small_png [file join $tree doc datasheets $plot]}]
    regexp {the table at tt gives a gm/ID of ([0-9.]+) 1/V, and the op run gives ([0-9.]+) 1/V} $text -> table op
    puts "gm/ID of the pair at tt: table $table 1/V, op run $op 1/V"
    list [expr {[lindex $lines 0] eq "<!-- Written by: tclsh ilot.tcl report [::ilot::bench::shown $build] -->"}] \
        [expr {[lsearch -exact $lines "## Specification"] > 0}] \
        [expr {[lsearch -glob $lines "| DC loop gain in unity feedback, 1 pF load (`dc_gain`) | ≥ 50 dB | 61.5 dB | ss_hot | 23.0 % | met |"] > 0}] \
        [expr {[lsearch -glob $lines "| `xpair.m1` | nfet_g5v0d10v5 | pair | 112 | 0.5 | 28 | * |"] > 0}] \
        [string match "*These runs use the schematic, because no extracted netlist exists*" $text] \
        [string match "*come from the bench command's last run*" $text] \
        $plots $small [expr {abs($table / $op - 1) < 0.05}] \
        [expr {[lsearch -exact $lines "| UGB | tt | 100.7 | 100.4 | MHz | -0.28 % | 5 % | PASS |"] > [lsearch -exact $lines "## Views"]}] \
        [expr {$page eq [file join $tree doc datasheets rx_icmfb.md]}] [file exists [file join $build datasheet.md]] \
        [lsearch -inline $lines "| Device | Type | Role *"] \
        [string match "*(`*/xschem/rx_icmfb.spice`), at tt, the offset corner of the specification, and ss_hot, its design corner.*" $text]
} -result {1 1 1 1 1 1 {rx_icmfb_cmstep.png rx_icmfb_gm_id.png rx_icmfb_loop.png rx_icmfb_offset.png} {1 1 1 1} 1 1 1 0\
    {| Device | Type | Role | W (µm) | L (µm) | Fingers | gm/ID at tt (1/V) | Region at tt |} 1}

# The case's UGB is 101, 85 and 112 MHz, so its margin is (85 - 80) / 80 = 6.25 % at ss_hot
test datasheet-5.1b {the page says what ibias must sink, with the UGB row's margin, and which benches load out} -body {
    set lines [split [slurp [file join [temporaryDirectory] whole doc datasheets rx_icmfb.md]] \n]
    list [lsearch -inline $lines "`ibias` must sink *"] [lrange [split [lsearch -inline $lines "You hold `inp` at vcm*"] .] end-2 end-1]
} -result {{`ibias` must sink 10 µA. Every row is signed off at exactly that current, and the UGB falls with it, so with the UGB row's margin of 6.2 % at ss_hot a reference that runs low can miss that row. The pin sits two NMOS gate-source voltages (`mrefc` on `mref`) above `vss`, so the source that feeds it must keep its current with only the rest of the supply across it.} {{ The `ac`, `noise` and `offset` testbenches put `cload` (1 pF) on `out`} { `cmstep` loads `out` with the read network alone, and the settling row holds for that load}}}

puts "writing the datasheet of the same build again from a bench summary alone, on a fake ngspice"

# Put a fake ngspice first on PATH that copies the case data into each ac and cmstep run and prints its figures
proc fake_ngspice {} {
    global env saved_path
    set bin [makeDirectory fake_bin]
    set script "#!/bin/sh\ncase \"\$(basename \"\$(dirname \"\$(/bin/pwd)\")\")\" in\n"
    append script "ac) cp '[file join $::cases loop_tt.dat]' loop.dat; echo 'gain_db = 64.87'; echo 'ugb_mhz = 109.6'; echo 'pm_deg = 70.29' ;;\n"
    append script "cmstep) cp '[file join $::cases cmstep.dat]' cmstep.dat; echo 'read1_ns = 14.08'; echo 'read2_ns = 14.87';\
        echo 'settled1 = 1.908e-08'; echo 'settled2 = 4.487e-08'; echo 'band = 0.00075' ;;\n"
    append script "*) exit 3 ;;\nesac\n"
    spill [file join $bin ngspice] $script
    file attributes [file join $bin ngspice] -permissions 0755
    set saved_path $env(PATH)
    set env(PATH) $bin:$env(PATH)
}

test datasheet-5.2 {without a sign-off run the writer takes the bench summary and says the block is not signed off} -setup {
    fake_ngspice
} -body {
    set tree [file join [temporaryDirectory] whole]
    set build [file join $tree build rx_icmfb]
    file delete -force [file join $tree build signoff]
    place_summary $tree bench_summary.json
    spill [file join $tree doc datasheets rx_icmfb.md] $previous
    set page [::ilot::datasheet::write $build $tree]
    set text [slurp $page]
    set lines [split $text \n]
    set placed [list [expr {$page eq [file join $build datasheet.md]}] \
        [expr {[slurp [file join $tree doc datasheets rx_icmfb.md]] eq $previous}] \
        [lsort [glob -tails -directory $build *.png]]]
    set where [lsearch -exact $lines "## Where the figures come from"]
    list [lindex $lines 1] \
        [string match "\*\*rx_icmfb is not signed off.\*\* No sign-off run exists in *" [lindex $lines 3]] \
        [string match "*`tclsh ilot.tcl bench build/rx_icmfb -corners {tt ss_hot ff_cold} -mc 40 -seed 11`*" [lindex $lines 3]] \
        [lrange $lines 5 6] \
        [string match "| Specification table | the bench command's last run, `tclsh ilot.tcl bench build/rx_icmfb *`\
            | the schematic (`*/whole/build/rx_icmfb/xschem/rx_icmfb.spice`) |" [lindex $lines 7]] \
        [lindex $lines 8] \
        [expr {[lsearch -exact $lines "| DC loop gain in unity feedback, 1 pF load (`dc_gain`) | ≥ 50 dB | 62.13 dB | ss_hot | 24.3 % | met |"] > 0}] \
        [expr {[lsearch -exact $lines "| Bounding box of the laid-out block (`area`) | ≤ 2000 µm² | – | – | – | not measured |"] > 0}] \
        [expr {[lsearch -exact $lines "Only sign-off measures the area, and no sign-off run exists yet."] > 0}] \
        [string match "The specification table comes from `tclsh ilot.tcl bench build/rx_icmfb *` (61 runs)*" [lindex $lines $where+2]] \
        [string match "*The specification table judges the same run's samples.*" $text] $placed
} -cleanup {
    set env(PATH) $saved_path
} -result [list "# rx_icmfb, the ICMFB OTA" 1 1 {{| Figures | Run | Netlist |} |---|---|---|} 1 \
    {| Area | none, because only sign-off measures it | – |} 1 1 1 1 1 \
    {1 1 {rx_icmfb_cmstep.png rx_icmfb_gm_id.png rx_icmfb_loop.png rx_icmfb_offset.png}}]

puts "running the report command on the same build, as a new user would after a bench run (fake ngspice)"

# Return the shell lines that print an op of the block with a gm for each pair device
proc op_lines {build gm} {
    set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
    set lines [list ilot_op_begin {i(vdd) = -2.3e-04}]
    foreach device [::ilot::op::devices sizing.tcl $sizing rx_icmfb] {
        if {[dict get $device role] eq "pair"} {
            foreach {parameter value} [list id 4.7e-05 gm $gm vds 1.8 vgs 0.9 vdsat 0.1 vth 0.8] {
                lappend lines "@[dict get $device vector]\[$parameter\] = $value"
            }
        }
    }
    lappend lines ilot_op_end
    return [join [lmap line $lines {format "echo '%s'" $line}] "; "]
}

# Put a fake ngspice first on PATH for the prediction check and the datasheet's runs, with figures of each corner
proc fake_report_ngspice {build} {
    global env saved_path
    set bin [makeDirectory fake_report_bin]
    set script "#!/bin/sh\ncorner=\$(basename \"\$(/bin/pwd)\")\n"
    append script "case \"\$(basename \"\$(dirname \"\$(/bin/pwd)\")\")/\$corner\" in\n"
    append script "op/tt) [op_lines $build 8.6e-04] ;;\n"
    append script "op/ss_hot) [op_lines $build 7.3e-04] ;;\n"
    append script "ac/tt) cp '[file join $::cases loop_tt.dat]' loop.dat; echo 'gain_db = 64.87'; echo 'ugb_mhz = 109.6'; echo 'pm_deg = 70.29' ;;\n"
    append script "ac/ss_hot) cp '[file join $::cases loop_ss_hot.dat]' loop.dat; echo 'gain_db = 62.13'; echo 'ugb_mhz = 92.6'; echo 'pm_deg = 70.5' ;;\n"
    foreach {corner settle} {tt 14.87 ss_hot 17.29} {
        append script "cmstep/$corner) cp '[file join $::cases cmstep.dat]' cmstep.dat; echo 'read1_ns = 14.08'; echo 'read2_ns = 14.87';\
            echo 'settled1 = 1.908e-08'; echo 'settled2 = 4.487e-08'; echo 'band = 0.00075'; echo 'settle_ns = $settle' ;;\n"
    }
    append script "ac_extracted/tt) echo 'gain_db = 64.85'; echo 'ugb_mhz = 101' ;;\n"
    append script "ac_extracted/ss_hot) echo 'gain_db = 61.89'; echo 'ugb_mhz = 84.72' ;;\n"
    append script "*) exit 3 ;;\nesac\n"
    spill [file join $bin ngspice] $script
    file attributes [file join $bin ngspice] -permissions 0755
    set saved_path $env(PATH)
    set env(PATH) $bin:$env(PATH)
}

# Write a stand-in extracted netlist of the block into a scratch tree, for the check's extracted UGB row
proc place_extracted {tree} {
    file mkdir [file join $tree build extracted]
    spill [file join $tree build extracted rx_icmfb.spice] ".subckt rx_icmfb vdd vss ibias inp inn out\n.ends\n"
}

# Return the SHA-256 of each committed datasheet file of a block
proc committed {block} {
    lmap file [lsort [glob -directory [file join $::root doc datasheets] $block*]] {exec sha256sum $file}
}

test datasheet-5.3 {tclsh ilot.tcl report after a bench run writes build/B/datasheet.md, leaves doc/datasheets alone and says so last} -body {
    set tree [file join [temporaryDirectory] whole]
    set build [file join $tree build rx_icmfb]
    file delete -force [file join $build datasheet.md]
    place_extracted $tree
    fake_report_ngspice $build
    set before [committed rx_icmfb]
    set status [catch {exec [info nameofexecutable] [file join $root ilot.tcl] report $build 2>@1} output]
    set last [lindex [split $output \n] end]
    list $status [expr {[committed rx_icmfb] eq $before}] [file isfile [file join $build datasheet.md]] \
        [string match "datasheet: wrote */whole/build/rx_icmfb/datasheet.md and 4 plots beside it from the bench command's last run,\
            `tclsh ilot.tcl bench build/rx_icmfb -corners {tt ss_hot ff_cold} -mc 40 -seed 11`, and left *doc/datasheets/rx_icmfb.md\
            as it was, because its figures come from a bench run, not from a sign-off run" $last] \
        [string match "*prediction check: PASS*" $output]
} -cleanup {
    set env(PATH) $saved_path
} -result {0 1 1 1 1}

puts "running the report command on a build whose offset corner is ss_hot and design corner tt (op at ss_hot with ngspice)"

test datasheet-5.4 {the typical tables follow the sizing's offset corner and the loop gain both corners, each named} -setup {
    set tree [makeDirectory swapped]
    set build [file join $tree build rx_icmfb]
    file mkdir $build [file join $tree doc datasheets]
    spill [file join $build sizing.tcl] \
        [string map {"corners {design ss_hot offset tt}" "corners {design tt offset ss_hot}"} [slurp $block_file]]
    ::ilot::xschem::emit $build
    place_summary $tree bench_summary.json
    ::ilot::op::run $build {ss_hot}

    # Stand in for the bench command's 40 offset samples at ss_hot
    set netlist [file join $build xschem rx_icmfb.spice]
    set csv "bench,run,corner,seed,figure,value\n"
    for {set index 1} {$index <= 40} {incr index} {
        append csv "offset,ss_hot_s$index,ss_hot,[expr {110000 + $index}],vos_mv,[format %.3f [expr {2.0 * sin(1.7 * $index) - 0.5}]]\n"
    }
    file mkdir [file join $build bench offset ss_hot_s1]
    spill [file join $build bench offset ss_hot_s1 bench.spice] "* offset at ss_hot_s1\n.include $netlist\n.end\n"
    spill [file join $build bench values.csv] $csv
    place_extracted $tree
    fake_report_ngspice $build
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root ilot.tcl] report $build 2>@1} output]
    set text [slurp [file join $build datasheet.md]]
    set lines [split $text \n]
    list $status \
        [string match "*report: op, ac and cmstep of rx_icmfb at ss_hot, tt, the sizing's offset and design corners, on *" $output] \
        [lsearch -inline $lines "| Device | Type | Role *"] \
        [string match "*At ss_hot the op run of the schematic gives*" $text] \
        [string match "*These runs use the extracted layout (`*/build/extracted/rx_icmfb.spice`), at ss_hot, the offset corner\
            of the specification, and tt, its design corner.*" $text] \
        [string match "*the two reads of the read phase at ss_hot on the same netlist*" $text] \
        [string match "*The 40 mismatch samples at ss_hot (seeds 110001 to 110040)*" $text] \
        [expr {[lsearch $lines "| ss_hot | Pair gm (mS) |*"] < [lsearch $lines "| tt | Pair gm (mS) |*"]}] \
        [regexp -line {^\| `vdd` \| supply \| supply, [0-9.]+ V at ss_hot \|$} $text]
} -cleanup {
    set env(PATH) $saved_path
} -result {0 1 {| Device | Type | Role | W (µm) | L (µm) | Fingers | gm/ID at ss_hot (1/V) | Region at ss_hot |} 1 1 1 1 1 1}

finish
