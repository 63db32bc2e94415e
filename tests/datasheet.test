# Datasheet writer

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib datasheet.tcl]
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

puts "picking the worst value and its margin"

set rows {
    {name gain figure ac.gain_db min 50 unit dB}
    {name supply figure ac.idd_ua max 250 unit uA}
    {name offset figure offset.vos_mv min -10 max 10 unit mV}
}

# Judge every row on a values.csv written from lines, returning each row's worst as {where value}
proc worst_of {name lines} {
    set file [spill [file join [makeDirectory $name] values.csv] "row,where,value,unit,netlist\n[join $lines \n]\n"]
    set values [::ilot::datasheet::read_values $file $::rows]
    set picked {}
    foreach row $::rows {
        set judged [::ilot::datasheet::judge $row [dict get $values [dict get $row name]]]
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
        set result [::ilot::datasheet::judge $row [list [list tt $value]]]
        lappend judged [dict get $result met] [format %.1e [dict get $result relative]]
    }
    set judged
} -result {0 -2.0e-04 1 2.0e-04 0 -4.0e-05 1 4.0e-05 0 -1.0e-03 1 1.0e-03}

test datasheet-2.5 {the margin against a zero limit is given in the row's unit} -body {
    set result [::ilot::datasheet::judge {name drift min 0 unit mV} {{tt 0.5}}]
    list [dict get $result relative] [dict get $result margin] [dict get $result met]
} -result {{} 0.5 1}

puts "checking the predicted UGB against a hand calculation"

test datasheet-3.1 {the predicted UGB at tt is gm over 2 pi times about 1.2 pF, within 25 %} -body {
    set sizing [::ilot::sizing::read $block_file]
    set table [::ilot::datasheet::prediction_table $sizing {}]
    set line [lsearch -inline [split $table \n] "| tt |*"]
    lassign [lmap cell [split [string trim $line |] |] {string trim $cell}] corner gm_ms gain_db ugb_mhz

    # One pF of load plus about 0.2 pF of the block's own output and input capacitance
    set hand [expr {1e-3 * $gm_ms / (2 * acos(-1) * 1.2e-12) / 1e6}]
    puts "predicted UGB at tt $ugb_mhz MHz, hand calculation [format %.1f $hand] MHz"
    expr {abs($ugb_mhz / $hand - 1) <= 0.25}
} -result 1

test datasheet-3.2 {the prediction table gives each simulated value with its difference} -body {
    set sizing [::ilot::sizing::read $block_file]
    set checked {tt {gm_pair_ms 0.94094 gain_db 64.45 ugb_mhz 98.42} ss_hot {gm_pair_ms 0.7201 gain_db 58.39}}
    set lines [split [::ilot::datasheet::prediction_table $sizing $checked] \n]
    lrange $lines 2 7
} -result {{| tt | Pair gm (mS) | 0.8554 | 0.9409 | +10.0 % |} {| tt | DC gain (dB) | 63.45 | 64.45 | +1.00 dB |}\
    {| tt | UGB (MHz) | 103.6 | 98.42 | -5.0 % |} {| ss_hot | Pair gm (mS) | 0.7201 | 0.7201 | +0.0 % |}\
    {| ss_hot | DC gain (dB) | 60.39 | 58.39 | -2.00 dB |} {| ss_hot | UGB (MHz) | 87.22 | none | – |}}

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
    foreach corner {tt ss_hot} {
        set table [::ilot::lut::load [file join $root luts] nfet_g5v0d10v5 $corner]
        dict set curves $corner [::ilot::datasheet::write_curve [file join $folder $corner.dat] $table 0.5 2.06 0.74]
    }
    set image [::ilot::datasheet::plot_gm_id [file join $folder gm_id.png] $curves {0.42 18.3} "gm/ID"]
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
        $plots $small [expr {abs($table / $op - 1) < 0.05}]
} -result {1 1 1 1 1 1 {rx_icmfb_cmstep.png rx_icmfb_gm_id.png rx_icmfb_loop.png rx_icmfb_offset.png} {1 1 1 1} 1}

finish
