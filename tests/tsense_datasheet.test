# Temperature sensor datasheet

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib report.tcl]
source [file join $root topologies delta_vbe datasheet.tcl]
set cases [file join $root tests cases tsense_datasheet]
set previous "previous datasheet\n"

# Ten samples of 0.5 C and ten of 1.5 C, alternating
set hand_samples {}
for {set index 0} {$index < 20} {incr index} {
    lappend hand_samples [expr {$index % 2 ? 1.5 : 0.5}]
}

# Return the error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Make a scratch root with a sensor build, its sign-off run and a previous datasheet
#
# A sign-off file given as "" is left out. Each sample's log prints its error as ngspice does.
proc make_tree {name report values {samples ""}} {
    if {$samples eq ""} {
        set samples $::hand_samples
    }
    set tree [makeDirectory $name]
    set build [file join $tree build probe_tsense]
    set signoff [file join $tree build signoff probe_tsense]
    file mkdir [file join $build xschem] [file join $signoff spec] [file join $tree doc datasheets]
    file copy -force [file join $::cases sizing.tcl] [file join $::cases sizing.log] $build
    file copy -force [file join $::cases probe_tsense.spice] [file join $::cases bench_sweep.spice] [file join $build xschem]
    file copy -force [file join $::cases table.md] [file join $signoff spec]
    if {$report ne ""} {
        file copy -force [file join $::cases $report] [file join $signoff report.json]
    }
    if {$values ne ""} {
        file copy -force [file join $::cases $values] [file join $signoff spec values.csv]
    }
    set index 0
    foreach sample $samples {
        set folder [file join $signoff spec sweep tt_sample_[incr index]]
        file mkdir $folder
        spill [file join $folder run.sp] "* run at tt, 3.3 V, 27 C\n.option seed=$index\n.end\n"
        spill [file join $folder run.log] "Circuit: * run at tt, 3.3 v, 27 c\n\nerror_c = [format %.10e $sample]\nidd_ua = 6.0\n"
    }
    spill [file join $tree doc datasheets probe_tsense.md] $::previous
    return $tree
}

# Run the writer on a scratch tree and return its message and the datasheet it leaves
proc write_tree {tree} {
    set checked {tt {dvbe_mv 57.15 core_ua 1.503}}
    set message [message_of {::ilot::tsense::datasheet::write [file join $tree build probe_tsense] $tree $checked}]
    return [list $message [slurp [file join $tree doc datasheets probe_tsense.md]]]
}

# Return 1 when a file is a PNG image under 100 kB
proc small_png {file} {
    set channel [open $file rb]
    set head [read $channel 8]
    close $channel
    return [expr {$head eq "\x89PNG\r\n\x1a\n" && [file size $file] < 100000}]
}

# Put a stand-in ngspice first on PATH that writes the sweep's data and prints its figures
#
# The error rises as the square of the distance from the trim at 35 C, 0.05 C at 0 and 70 C.
proc fake_ngspice {} {
    global env saved_path
    set bin [makeDirectory fake_bin]
    set rows ""
    foreach up {35 40 45 50 55 60 65 70} down {35 30 25 20 15 10 5 0} {
        set error_up [expr {0.05 * (($up - 35) / 35.0) ** 2}]
        set error_down [expr {0.05 * (($down - 35) / 35.0) ** 2}]
        append rows [format " %g %g %.8e %g %.8e\n" $down $up $error_up $down $error_down]
    }
    spill [file join $bin ngspice] "#!/bin/sh\ncat > error.dat <<'DATA'\n temp-sweep temp_up error_up temp_down error_down\n${rows}DATA\necho 'error_c = 5.0e-02'\necho 'idd_ua = 6.0'\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set saved_path $env(PATH)
    set env(PATH) $bin:$env(PATH)
}

# Take the stand-in ngspice off PATH
proc real_ngspice {} {
    global env saved_path
    set env(PATH) $saved_path
}

puts "failing on missing and garbled sign-off files"

test tsense_datasheet-1.1 {a missing report.json fails naming it and keeps the previous datasheet} -body {
    set tree [make_tree missing_report "" values.csv]
    lassign [write_tree $tree] message text
    list [string match "*/build/signoff/probe_tsense/report.json: no sign-off report*" $message] \
        [llength [split $message \n]] [expr {$text eq $previous}]
} -result {1 1 1}

test tsense_datasheet-1.2 {a values.csv without the sample rows fails naming it and the row} -body {
    set tree [make_tree no_samples report.json values_no_samples.csv]
    lassign [write_tree $tree] message text
    list [string match "*/spec/values.csv: has no value of the row 'trim_error_mismatch', which the limits file has" $message] \
        [expr {$text eq $previous}]
} -result {1 1}

test tsense_datasheet-1.3 {a values.csv with one plain value for the sampled row fails naming it} -body {
    set tree [make_tree plain_sample report.json values.csv]
    set file [file join $tree build signoff probe_tsense spec values.csv]
    set lines [lsearch -all -inline -not [split [slurp $file] \n] {trim_error_mismatch,*}]
    spill $file "[join $lines \n]trim_error_mismatch,tt,2.538967528127731,C,schematic\n"
    lassign [write_tree $tree] message text
    list [string match "*/spec/values.csv: has no mean - 3 sigma and mean + 3 sigma of the 20 samples of 'trim_error_mismatch'*" \
        $message] [expr {$text eq $previous}]
} -result {1 1}

test tsense_datasheet-1.4 {a missing sample log fails naming it} -body {
    set tree [make_tree missing_log report.json values.csv]
    file delete [file join $tree build signoff probe_tsense spec sweep tt_sample_7 run.log]
    lassign [write_tree $tree] message text
    list [string match "*/tt_sample_7/run.log: no file of sample 7 of 'trim_error_mismatch'*" $message] [expr {$text eq $previous}]
} -result {1 1}

test tsense_datasheet-1.5 {sample logs of another run than values.csv fail} -body {
    set tree [make_tree other_samples report.json values.csv [lreplace $hand_samples 0 0 0.6]]
    lassign [write_tree $tree] message text
    list [string match "*/spec/values.csv: gives mean - 3 sigma and mean + 3 sigma of 'trim_error_mismatch' as *,\
        so they come from different runs" $message] [expr {$text eq $previous}]
} -result {1 1}

test tsense_datasheet-1.6 {the report command fails at once in one line naming report.json} -body {
    set tree [make_tree command_missing_report "" values.csv]
    set status [catch {exec [info nameofexecutable] [file join $root ilot.tcl] report \
        [file join $tree build probe_tsense] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [llength [split $output \n]] [string match "ilot: */report.json: no sign-off report*" $output] \
        [expr {[slurp [file join $tree doc datasheets probe_tsense.md]] eq $previous}]
} -result {1 1 1 1}

test tsense_datasheet-1.7 {a sizing file without corners fails naming it and keeps the previous datasheet} -body {
    set tree [make_tree no_corners report.json values.csv]
    set file [file join $tree build probe_tsense sizing.tcl]
    spill $file [string map {"corners {design tt} " ""} [slurp $file]]
    lassign [write_tree $tree] message text
    list [string match "*/no_corners/build/probe_tsense/sizing.tcl: has no corners entry, so an older sizer wrote it;\
        run the sizer again *" $message] [expr {$text eq $previous}]
} -result {1 1}

puts "reading the mismatch samples"

test tsense_datasheet-2.1 {the samples' mean and 3 sigma agree with a hand calculation} -body {
    # Ten samples sit 0.5 C under the mean of 1.0 C and ten 0.5 C over it, so the squares sum to
    # 20 x 0.25 = 5. The sample sigma is sqrt(5 / 19) = 0.51299 C, three sigma 1.53897 C, and the
    # row's bounds are -0.53897 and 2.53897 C.
    set tree [make_tree statistics report.json values.csv]
    set results [::ilot::tsense::datasheet::read_results [file join $tree build probe_tsense]]
    set sampled [dict get $results samples trim_error_mismatch]
    set mean [dict get $sampled mean]
    set sigma [dict get $sampled sigma]
    puts "  mean [format %.5f $mean] C, sigma [format %.5f $sigma] C, mean + 3 sigma [format %.5f [expr {$mean + 3 * $sigma}]] C"
    list [format %.5f $mean] [format %.5f $sigma] [format %.5f [expr {$mean - 3 * $sigma}]] \
        [format %.5f [expr {$mean + 3 * $sigma}]] [llength [dict get $sampled values]] [lrange [dict get $sampled seeds] 0 1] \
        [dict get $results judged trim_error_mismatch status]
} -result {1.00000 0.51299 -0.53897 2.53897 20 {1 2} {missed on the schematic (stretch)}}

puts "drawing a plot from hand-made samples"

test tsense_datasheet-3.1 {the plot of 20 samples is a PNG under 100 kB} -body {
    set folder [makeDirectory plot_samples]
    set image [::ilot::tsense::datasheet::plot_samples [file join $folder samples.png] $hand_samples 0.5 "Samples"]
    puts "  [file size $image] bytes"
    small_png $image
} -result 1

puts "writing the whole datasheet of the fixture with a stand-in ngspice"

test tsense_datasheet-4.1 {the report command sends a delta_vbe build to the sensor's writer} -body {
    set tree [make_tree dispatch report.json values.csv]
    ::ilot::report::load_writer [file join $tree build probe_tsense]
} -result ::ilot::tsense::datasheet

test tsense_datasheet-4.2 {the datasheet of the fixture holds its sections, tables and two small plots} -setup {
    fake_ngspice
} -body {
    set tree [make_tree whole report.json values.csv]
    lassign [write_tree $tree] message text
    set folder [file join $tree doc datasheets]
    set headings [regexp -all -inline -line {^##? .*$} $text]
    set images [lmap name {probe_tsense_error.png probe_tsense_mismatch.png} {small_png [file join $folder $name]}]
    list $message $headings $images \
        [regexp -line {^\| The same error over mismatch samples.* \| 2\.539 °C \| tt, mean \+ 3σ of 20 samples \|.*\| missed on the schematic \(stretch\) \|$} $text] \
        [regexp -line {^\| ff \| 70 \| 7\.14 \| 29\.2 \| 7\.953 \|$} $text] \
        [regexp -line {^\| ΔVBE \(mV\) \| 57\.15 \| 57\.15 \|} $text] \
        [string match "*mean of 1 °C and a sigma of 0.513 °C, so mean + 3σ is 2.54 °C*10 of the 20 samples exceed*" $text] \
        [string match "*38.07 kΩ*213 fF*142 fF*" $text]
} -cleanup {
    real_ngspice
} -result [list {no error} \
    {{# probe_tsense, the temperature sensor} {## Ports} {## Specification} {## Error after the trim} {## Mismatch}\
        {## Predictions} {## Where the figures come from}} {1 1} 1 1 1 1 1]

test tsense_datasheet-4.3 {the sign-off run of the schematic of a sensor without a layout goes into doc/datasheets, naming the run} -setup {
    fake_ngspice
} -body {
    set tree [make_tree placed report.json values.csv]
    lassign [write_tree $tree] message text
    list $message [expr {$text ne $previous}] [file exists [file join $tree build probe_tsense datasheet.md]] \
        [::ilot::results::has_layout $root probe_tsense]
} -cleanup {
    real_ngspice
} -match glob -output "*\ndatasheet: wrote */placed/doc/datasheets/probe_tsense.md and 2 plots from the sign-off run in\
    */placed/build/signoff/probe_tsense (SIGNOFF OPEN, on the schematic)\n" -result {{no error} 1 0 0}

test tsense_datasheet-4.4 {once the sensor has a layout, a sign-off run of its schematic goes into the build, and says so last} -setup {
    fake_ngspice
    proc ::ilot::tsense::datasheet::has_layout {project block} {
        return 1
    }
} -body {
    set tree [make_tree laid_out report.json values.csv]
    lassign [write_tree $tree] message text
    set build [file join $tree build probe_tsense]
    list $message [expr {$text eq $previous}] [file isfile [file join $build datasheet.md]] \
        [lsort [glob -tails -directory $build *.png]]
} -cleanup {
    namespace eval ::ilot::tsense::datasheet {namespace import -force ::ilot::results::has_layout}
    real_ngspice
} -match glob -output "*\ndatasheet: wrote */laid_out/build/probe_tsense/datasheet.md and 2 plots beside it from the sign-off run in\
    */laid_out/build/signoff/probe_tsense, and left */laid_out/doc/datasheets/probe_tsense.md as it was, because the sign-off run\
    judged its rows on the schematic, not on the extracted layout alone\n" \
    -result {{no error} 1 1 {probe_tsense_error.png probe_tsense_mismatch.png}}

test tsense_datasheet-4.5 {a sensor designed at ss names ss in its ports, design and predictions} -setup {
    fake_ngspice
} -body {
    set tree [make_tree design_ss report.json values.csv]
    set file [file join $tree build probe_tsense sizing.tcl]
    spill $file [string map [list "corners {design tt}" "corners {design ss}" "predictions \{tt " "predictions \{ss "] [slurp $file]]
    set message [message_of {::ilot::tsense::datasheet::write [file join $tree build probe_tsense] $tree \
        {ss {dvbe_mv 57.15 core_ua 1.503}}}]
    set text [slurp [file join $tree doc datasheets probe_tsense.md]]
    list $message [regexp -line {^\| `vdd` \| supply \| supply, [0-9.]+ V at ss \|$} $text] \
        [string match "* µA at ss and 27 °C with a ΔVBE of *" $text] [string match "*an operating point of the schematic at ss, the design corner, and 27 °C*" $text] \
        [string match "*Error after the trim at tt, ss and ff*" $text]
} -cleanup {
    real_ngspice
} -result {{no error} 1 1 1 1}

finish
