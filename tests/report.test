# Prediction check

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib report.tcl]
source [file join $root topologies folded_cascode sizer.tcl]
set cases [file join $root tests cases report]
set block_case [file join $root tests cases rx_icmfb_block.sizing.tcl]
set dropped_case [file join $cases gds_dropped.sizing.tcl]

# Return the verdict of each judged pair of predicted and simulated values
proc verdicts {figure corner pairs} {
    lmap {predicted simulated} $pairs {
        dict get [::ilot::report::judge $figure $corner $predicted $simulated] pass
    }
}

# Return the pass flag and the note of one judged row
proc outcome {figure predicted simulated} {
    set row [::ilot::report::judge $figure tt $predicted $simulated]
    list [dict get $row pass] [dict get $row note]
}

# Return a row with a given error, as judge makes it
proc row_with {figure corner predicted simulated} {
    ::ilot::report::judge $figure $corner $predicted $simulated
}

# Run ilot.tcl and return its exit status and output
proc ilot {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root ilot.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

puts "judging rows just inside and just past each tolerance"

test report-1.1 {gm passes at 19.9 % and fails at 20.1 %, of either sign} -body {
    verdicts gm_pair_ms tt {1.0 1.199 1.0 1.201 1.0 0.801 1.0 0.799}
} -result {1 0 1 0}

test report-1.2 {gain passes at 2.99 dB and fails at 3.01 dB, of either sign} -body {
    verdicts gain_db tt {60 62.99 60 63.01 60 57.01 60 56.99}
} -result {1 0 1 0}

test report-1.3 {UGB passes at 6.9 % and fails at 7.1 %, of either sign} -body {
    verdicts ugb_mhz tt {100 106.9 100 107.1 100 93.1 100 92.9}
} -result {1 0 1 0}

test report-1.4 {an error exactly at the limit passes} -body {
    concat [verdicts gm_pair_ms tt [list 0.8554 [expr {0.8554 * 1.2}] 0.8554 [expr {0.8554 * 0.8}]]] \
        [verdicts gain_db tt {60.39 63.39 60.39 57.39}] [verdicts ugb_mhz tt [list 95.87 [expr {95.87 * 1.07}] 95.87 [expr {95.87 * 0.93}]]] \
        [verdicts settle_ns ss_hot [list 17.45 [expr {17.45 * 1.1}] 17.45 [expr {17.45 * 0.9}]]]
} -result {1 1 1 1 1 1 1 1}

test report-1.5 {the error keeps its sign, relative or in dB} -body {
    list [format %.3f [dict get [row_with gm_pair_ms tt 0.8 0.9] error]] \
        [format %.3f [dict get [row_with ugb_mhz tt 100 90] error]] \
        [format %.2f [dict get [row_with gain_db tt 60 58.5] error]]
} -result {0.125 -0.100 -1.50}

test report-1.6 {settling passes at 9.9 % and fails at 10.1 %, of either sign} -body {
    verdicts settle_ns tt {15 16.485 15 16.515 15 13.515 15 13.485}
} -result {1 0 1 0}

test report-1.7 {the extracted UGB passes at 2.9 % and fails at 3.1 %, of either sign, and passes exactly at 3 %} -body {
    concat [verdicts ugb_extracted_mhz ss_hot {100 102.9 100 103.1 100 97.1 100 96.9}] \
        [verdicts ugb_extracted_mhz ss_hot [list 87.22 [expr {87.22 * 1.03}] 87.22 [expr {87.22 * 0.97}]]]
} -result {1 0 1 0 1 1}

puts "judging missing and garbled values"

test report-2.1 {a missing prediction is a failed row} -body {
    outcome gain_db {} 64.9
} -result {0 {no prediction}}

test report-2.2 {an infinite prediction is a failed row, in each spelling} -body {
    list [outcome gain_db Inf 64.9] [outcome gain_db inf 64.9] [outcome ugb_mhz -Inf 100]
} -result {{0 {prediction is infinite (Inf)}} {0 {prediction is infinite (inf)}} {0 {prediction is infinite (-Inf)}}}

test report-2.3 {a prediction that is NaN is a failed row} -body {
    list [outcome gm_pair_ms NaN 0.86] [outcome gain_db nan 64.9]
} -result {{0 {prediction is NaN}} {0 {prediction is NaN}}}

test report-2.4 {a prediction that is not a number is a failed row} -body {
    outcome gm_pair_ms 0.86mS 0.86
} -result {0 {prediction '0.86mS' is not a number}}

test report-2.5 {a simulation that printed no value is a failed row} -body {
    list [outcome gain_db 63.45 {}] [outcome ugb_mhz 103.6 Inf]
} -result {{0 {the simulation printed no value}} {0 {simulated value is infinite (Inf)}}}

test report-2.6 {a zero prediction of a relative figure is a failed row} -body {
    outcome ugb_mhz 0 100
} -result {0 {prediction is zero, so it has no relative error}}

test report-2.7 {an unknown figure fails} -body {
    ::ilot::report::judge pm_deg tt 65 70
} -returnCodes error -result {no tolerance for the figure 'pm_deg' (known: gm_pair_ms gain_db ugb_mhz settle_ns ugb_extracted_mhz dvbe_mv core_ua)}

test report-2.8 {a sizing without a corner's predictions fails each of its rows and names them} -body {
    set sizing {predictions {tt {gm_pair_ms 0.8554 gain_db 63.45 ugb_mhz 103.6 ugb_schematic_mhz 114}}}
    set simulated {tt {gm_pair_ms 0.86 gain_db 64.87 ugb_mhz 109.6} ss_hot {gm_pair_ms 0.73 gain_db 62.13 ugb_mhz 92.6}}
    set rows [::ilot::report::judge_all $sizing {tt ss_hot} $simulated]
    lassign [::ilot::report::table $rows] text failed
    list [llength $rows] $failed [lindex [split [string trim $text] \n] end]
} -result {6 {{gm_pair_ms at ss_hot} {gain_db at ss_hot} {ugb_mhz at ss_hot}} {prediction check: FAIL, 3 of 6 rows fail: gm_pair_ms at ss_hot, gain_db at ss_hot, ugb_mhz at ss_hot}}

puts "holding the simulated UGB to the prediction without wiring"

# Return the UGB rows' notes of a sizing against the schematic's values in README.md
proc ugb_notes {sizing} {
    set simulated {tt {gm_pair_ms 0.8602 gain_db 64.87 ugb_mhz 109.6} ss_hot {gm_pair_ms 0.7295 gain_db 62.13 ugb_mhz 92.6}}
    set rows [::ilot::report::judge_all $sizing {tt ss_hot} $simulated]
    lassign [::ilot::report::table $rows] text failed
    set notes [lmap row $rows {
        if {[dict get $row figure] ne "ugb_mhz"} continue
        dict get $row note
    }]
    list $failed $notes [lindex [split [string trim $text] \n] end]
}

test report-2.9 {a sizing without ugb_schematic_mhz fails both UGB rows as having no prediction, without a crash} -body {
    ugb_notes {predictions {tt {gm_pair_ms 0.8554 gain_db 63.45 ugb_mhz 103.6} ss_hot {gm_pair_ms 0.7201 gain_db 60.39 ugb_mhz 87.22}}}
} -result {{{ugb_mhz at tt} {ugb_mhz at ss_hot}} {{no prediction} {no prediction}} {prediction check: FAIL, 2 of 6 rows fail: ugb_mhz at tt, ugb_mhz at ss_hot}}

test report-2.10 {a garbled ugb_schematic_mhz fails its row although ugb_mhz is a number} -body {
    ugb_notes {predictions {tt {gm_pair_ms 0.8554 gain_db 63.45 ugb_mhz 103.6 ugb_schematic_mhz 114MHz}
        ss_hot {gm_pair_ms 0.7201 gain_db 60.39 ugb_mhz 87.22 ugb_schematic_mhz NaN}}}
} -result {{{ugb_mhz at tt} {ugb_mhz at ss_hot}} {{prediction '114MHz' is not a number} {prediction is NaN}} {prediction check: FAIL, 2 of 6 rows fail: ugb_mhz at tt, ugb_mhz at ss_hot}}

test report-2.11 {the UGB row takes ugb_schematic_mhz and never ugb_mhz, whichever is larger} -body {
    set sizing {predictions {tt {gain_db 63.45 ugb_mhz 50 ugb_schematic_mhz 100} ss_hot {gain_db 60.39 ugb_mhz 100 ugb_schematic_mhz 50}}}
    set rows [::ilot::report::judge_all $sizing {tt ss_hot} {tt {ugb_mhz 100} ss_hot {ugb_mhz 100}}]
    set ugb [lmap row $rows {
        if {[dict get $row figure] ne "ugb_mhz"} continue
        list [dict get $row predicted] [dict get $row error] [dict get $row pass]
    }]
    list $ugb [::ilot::report::prediction $sizing tt gain_db] [::ilot::report::prediction $sizing ss_hot gm_pair_ms]
} -result {{{100 0.0 1} {50 1.0 0}} 63.45 {}}

puts "holding the simulated settling to the prediction without wiring"

# Return the failed rows and the settling rows' notes of a sizing against the block's schematic
#
# The settling times are those that the check simulates on the schematic of the block case.
proc settle_notes {sizing} {
    set simulated {tt {gm_pair_ms 0.8602 gain_db 64.87 ugb_mhz 109.6 settle_ns 14.87}
        ss_hot {gm_pair_ms 0.7295 gain_db 62.13 ugb_mhz 92.6 settle_ns 17.29}}
    set rows [::ilot::report::judge_all $sizing {tt ss_hot} $simulated {gm_pair_ms gain_db ugb_mhz settle_ns}]
    lassign [::ilot::report::table $rows] text failed
    set notes [lmap row $rows {
        if {[dict get $row figure] ne "settle_ns"} continue
        dict get $row note
    }]
    list $failed $notes [lindex [split [string trim $text] \n] end]
}

test report-2.12 {a sizing without settle_schematic_ns fails both settling rows as having no prediction, without a crash} -body {
    settle_notes [::ilot::sizing::read [file join $cases before_settle.sizing.tcl]]
} -result {{{settle_ns at tt} {settle_ns at ss_hot}} {{no prediction} {no prediction}} {prediction check: FAIL, 2 of 8 rows fail: settle_ns at tt, settle_ns at ss_hot}}

test report-2.13 {a garbled settle_schematic_ns fails its row although settle_ns is a number} -body {
    settle_notes {predictions {tt {gm_pair_ms 0.8554 gain_db 63.45 ugb_schematic_mhz 114 settle_ns 16.12 settle_schematic_ns 14.76ns}
        ss_hot {gm_pair_ms 0.7201 gain_db 60.39 ugb_schematic_mhz 95.87 settle_ns 19.1 settle_schematic_ns Inf}}}
} -result {{{settle_ns at tt} {settle_ns at ss_hot}} {{prediction '14.76ns' is not a number} {prediction is infinite (Inf)}} {prediction check: FAIL, 2 of 8 rows fail: settle_ns at tt, settle_ns at ss_hot}}

test report-2.14 {the settling row takes settle_schematic_ns and never settle_ns, whichever is larger} -body {
    set sizing {predictions {tt {settle_ns 30 settle_schematic_ns 15} ss_hot {settle_ns 15 settle_schematic_ns 30}}}
    set rows [::ilot::report::judge_all $sizing {tt ss_hot} {tt {settle_ns 15} ss_hot {settle_ns 15}} settle_ns]
    lmap row $rows {list [dict get $row predicted] [dict get $row error] [dict get $row pass]}
} -result {{15 0.0 1} {30 -0.5 0}}

puts "holding the extracted layout's UGB to the prediction with wiring"

test report-2.15 {the extracted UGB row takes ugb_mhz and never ugb_schematic_mhz, whichever is larger} -body {
    set sizing {predictions {tt {ugb_mhz 50 ugb_schematic_mhz 100} ss_hot {ugb_mhz 100 ugb_schematic_mhz 50} ff_cold {ugb_schematic_mhz 126.8}}}
    set rows [lmap corner {tt ss_hot ff_cold} {
        ::ilot::report::judge ugb_extracted_mhz $corner [::ilot::report::prediction $sizing $corner ugb_extracted_mhz] 100
    }]
    lmap row $rows {list [dict get $row predicted] [dict get $row pass] [dict get $row note]}
} -result {{50 0 {}} {100 1 {}} {{} 0 {no prediction}}}

puts "picking the worst corner of each figure"

test report-3.1 {the worst corner has the largest error, of either sign, in both orders} -body {
    set first [list [row_with gm_pair_ms tt 1.0 1.05] [row_with gm_pair_ms ss_hot 1.0 0.90]]
    set second [list [row_with gm_pair_ms tt 1.0 0.90] [row_with gm_pair_ms ss_hot 1.0 1.05]]
    list [dict get [::ilot::report::worst $first gm_pair_ms] corner] [dict get [::ilot::report::worst $second gm_pair_ms] corner]
} -result {ss_hot tt}

test report-3.2 {the worst gain picks the larger dB error in both orders} -body {
    set first [list [row_with gain_db tt 60 61] [row_with gain_db ss_hot 60 62.5]]
    set second [list [row_with gain_db tt 60 62.5] [row_with gain_db ss_hot 60 61]]
    list [dict get [::ilot::report::worst $first gain_db] corner] [dict get [::ilot::report::worst $second gain_db] corner]
} -result {ss_hot tt}

test report-3.3 {a row without an error counts as the worst} -body {
    set rows [list [row_with ugb_mhz tt 100 180] [row_with ugb_mhz ss_hot {} 90]]
    dict get [::ilot::report::worst $rows ugb_mhz] corner
} -result ss_hot

test report-3.4 {the table names the worst corner of each figure and passes when every row does} -body {
    set sizing {predictions {tt {gm_pair_ms 0.8554 gain_db 63.45 ugb_mhz 103.6 ugb_schematic_mhz 114}
        ss_hot {gm_pair_ms 0.7201 gain_db 60.39 ugb_mhz 87.22 ugb_schematic_mhz 95.87}}}
    set simulated {tt {gm_pair_ms 0.8602 gain_db 64.87 ugb_mhz 109.6} ss_hot {gm_pair_ms 0.7295 gain_db 62.13 ugb_mhz 92.6}}
    lassign [::ilot::report::table [::ilot::report::judge_all $sizing {tt ss_hot} $simulated]] text failed
    list $failed [lrange [split [string trim $text] \n] end-1 end]
} -result {{} {{worst corner: gm_pair_ms ss_hot (+1.3 %), gain_db ss_hot (+1.74 dB), ugb_mhz tt (-3.9 %)} {prediction check: PASS, 6 rows within tolerance}}}

puts "checking the command's arguments"

test report-4.1 {the report command takes a build and -check only} -body {
    list [catch {::ilot::report::main {}} first] $first [catch {::ilot::report::main {build/B -all}} second] $second
} -result {1 {usage: tclsh ilot.tcl report build/B ?-check?} 1 {usage: tclsh ilot.tcl report build/B ?-check?}}

test report-4.2 {a build without a sizing file fails naming it} -body {
    ilot report [file join [temporaryDirectory] absent] -check
} -match glob -result {1 {ilot: */absent/sizing.tcl: no such sizing file}}

puts "sizing the block's gain with gds terms set to zero"

# Size the block at ss_hot once and solve its operating point there
# Give it the wiring that signoff extract found on the receive chip's block
set spec [::ilot::spec::read [file join $root specs rx_icmfb.tcl]]
set spec [::ilot::ota::with_wiring $spec {inp 47.7e-15 inn 44e-15 fold_p 81.5e-15 fold_n 83e-15 mirror 42.9e-15 out 39e-15}]
::ilot::ota::load_tables [file join $root luts] [::ilot::ota::target $spec design finger_width] \
    [dict filter [dict get $spec corners] key ss_hot]
set ::ilot::ota::quiet 1
set plan [dict create corner ss_hot finger [::ilot::ota::target $spec design finger_width] \
    unit_n [::ilot::ota::target $spec bias unit_current] output_cap [::ilot::ota::target $spec output wiring]]
dict set plan ref [dict create l [::ilot::ota::target $spec bias l] fingers 2]
dict set plan ref_cascode [dict get $plan ref]
set plan [::ilot::ota::design $spec $plan]
set solved [::ilot::ota::solve $spec $plan ss_hot]
set ::ilot::ota::quiet 0
set sized [::ilot::ota::small_signal $spec $plan $solved]

test report-5.1 {the PMOS cascode's gds at zero gives a finite gain more than 3 dB higher, and the same UGB} -body {
    set op $solved
    dict set op devices pcasc gds 0.0
    set dropped [::ilot::ota::small_signal $spec $plan $op]
    set rise [expr {[dict get $dropped gain_db] - [dict get $sized gain_db]}]
    puts "  gain [format %.2f [dict get $sized gain_db]] dB, with the cascode's gds dropped [format %.2f [dict get $dropped gain_db]] dB"
    list [::ilot::run::finite [dict get $dropped gain_db]] [expr {$rise > 3.0}] \
        [expr {abs([dict get $dropped ugb_mhz] / [dict get $sized ugb_mhz] - 1) < 1e-3}]
} -result {1 1 1}

test report-5.2 {every gds at zero gives an infinite gain without an error, and every other figure finite} -body {
    set op $solved
    foreach name {pair fold pcasc pcasc_mirror ncasc ncasc_mirror mirror mirror_out} {
        dict set op devices $name gds 0
    }
    set figures [::ilot::ota::small_signal $spec $plan $op]
    set finite {}
    foreach key {gm_pair_ms ugb_mhz pm_deg idd_ua settle_ns fold_over_tail offset_mv mismatch_mv vn_nv} {
        lappend finite [::ilot::run::finite [dict get $figures $key]]
    }
    list [dict get $figures gain_db] [lsort -unique $finite] \
        [dict get [::ilot::report::judge gain_db tt [format %.4g [dict get $figures gain_db]] 62.1] note]
} -result {Inf 1 {prediction is infinite (inf)}}

test report-5.3 {leaving the pair's input capacitance out of the load raises the predicted UGB by 5 to 15 %} -body {
    set op $solved
    dict set op devices pair cgg 0.0
    set bare $spec
    dict set bare targets pair gate_wiring 0.0
    set dropped [::ilot::ota::small_signal $bare $plan $op]
    set rise [expr {[dict get $dropped ugb_mhz] / [dict get $sized ugb_mhz]}]
    set caps [dict get $sized caps]
    puts [format "  UGB at ss_hot %.2f MHz, without the input capacitance %.2f MHz (x%.4f); cload %.0f fF, output %.1f fF, input %.1f fF" \
        [dict get $sized ugb_mhz] [dict get $dropped ugb_mhz] $rise [expr {1e15 * [dict get $spec conditions cload]}] \
        [expr {1e15 * [dict get $caps out]}] [expr {1e15 * [dict get $caps input]}]]
    expr {$rise > 1.05 && $rise < 1.15}
} -result 1

puts "running the check on a scratch build of the block"

# Build the block's schematic and decks from the test case
set build [makeDirectory report_build]
file copy -force $block_case [file join $build sizing.tcl]
exec [info nameofexecutable] [file join $root ilot.tcl] emit xschem $build
set sizing [::ilot::sizing::read [file join $build sizing.tcl]]

# Stand in for the extracted layout of the scratch builds, which all sit in one folder
# The fake ngspice never reads it, so the subckt is left empty.
proc place_extracted {top} {
    file mkdir [file join $top extracted]
    spill [file join $top extracted rx_icmfb.spice] ".subckt rx_icmfb vdd vss ibias inp inn out\n.ends\n"
}
place_extracted [temporaryDirectory]

# Put a fake ngspice first on PATH that runs a shell body picked by the run folder
proc fake_ngspice {choices} {
    global env saved_path
    set bin [makeDirectory fake_bin]
    set script "#!/bin/sh\nhere=\$(/bin/pwd)\nrun=\$(basename \"\$(dirname \"\$here\")\")/\$(basename \"\$here\")\n"
    append script "case \"\$run\" in\n"
    foreach {pattern body} $choices {
        append script "$pattern) $body ;;\n"
    }
    append script "esac\n"
    spill [file join $bin ngspice] $script
    file attributes [file join $bin ngspice] -permissions 0755
    set saved_path $env(PATH)
    set env(PATH) $bin:$env(PATH)
}

# Take the fake ngspice off PATH
proc real_ngspice {} {
    global env saved_path
    set env(PATH) $saved_path
}

# Return the shell body that prints an op of the pair with a gm for each device
proc op_output {gm} {
    set lines [list ilot_op_begin {i(vdd) = -2.3e-04}]
    foreach device [::ilot::op::devices sizing.tcl $::sizing rx_icmfb] {
        if {[dict get $device role] ne "pair"} {
            continue
        }
        foreach {parameter value} [list id 4.7e-05 gm $gm vds 1.8 vgs 0.9 vdsat 0.1 vth 0.8] {
            lappend lines "@[dict get $device vector]\[$parameter\] = $value"
        }
    }
    lappend lines ilot_op_end
    return [join [lmap line $lines {format "echo '%s'" $line}] "; "]
}

# Return the shell body that prints a cmstep run as the bench does
#
# The reads start at 5 and 30 ns around a vcm of 1.65 V, as in the receive chip's schedule.
# The longer read is printed as settle_ns only when both final common modes lie within
# the bench's window of 15 mV around vcm.
proc cmstep_output {read1 read2 final1 final2} {
    set lines {}
    foreach {name value} [list final1 [expr {1.65 + $final1 / 1e3}] final2 [expr {1.65 + $final2 / 1e3}] \
        settled1 [expr {($read1 + 5) * 1e-9}] settled2 [expr {($read2 + 30) * 1e-9}]] {
        lappend lines [format "%-19s =  %e" $name $value]
    }
    foreach {name value} [list read1_ns $read1 read2_ns $read2 final1_mv $final1 final2_mv $final2] {
        lappend lines [format "%s = %e" $name $value]
    }
    if {abs($final1) < 15 && abs($final2) < 15} {
        lappend lines [format "settle_ns = %e" [expr {max($read1, $read2)}]]
    }
    return [join [lmap line $lines {format "echo '%s'" $line}] "; "]
}

# Reads of the block case's schematic at tt and ss_hot, as the real bench gives them
set settled [list cmstep/tt [cmstep_output 14.08 14.87 -0.236 -0.303] cmstep/ss_hot [cmstep_output 16.51 17.29 -0.297 -0.485]]

# Loop gain of the block case's extracted layout at its design corner, as the real bench gives it
set extracted {ac_extracted/ss_hot {echo 'gain_db = 61.89'; echo 'ugb_mhz = 84.72'}}

test report-6.1 {an ngspice that prints nothing fails every row without a crash} -setup {
    fake_ngspice {* {exit 0}}
} -body {
    set result [::ilot::report::check $build]
    set notes [lsort -unique [lmap row [dict get $result rows] {dict get $row note}]]
    list [llength [dict get $result failed]] $notes
} -cleanup {
    real_ngspice
} -result {9 {{the simulation printed no value}}}

test report-6.2 {ac runs without the UGB fail only the UGB rows, the extracted one included} -setup {
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'} ac/ss_hot {echo 'gain_db = 61.2'} {*}$settled \
        ac_extracted/ss_hot {echo 'gain_db = 61.89'}]
} -body {
    dict get [::ilot::report::check $build] failed
} -cleanup {
    real_ngspice
} -result {{ugb_mhz at tt} {ugb_mhz at ss_hot} {ugb_extracted_mhz at ss_hot}}

test report-6.3 {the command exits 0 when every figure agrees, and 1 on the gds_dropped predictions} -setup {
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'; echo 'ugb_mhz = 110'} \
        ac/ss_hot {echo 'gain_db = 61.2'; echo 'ugb_mhz = 92'} {*}$settled {*}$extracted]
} -body {
    set passing [lindex [ilot report $build -check] 0]
    set copy [makeDirectory report_copy]
    file copy -force [file join $build xschem] $copy
    file copy -force $dropped_case [file join $copy sizing.tcl]
    lassign [ilot report $copy -check] failing output
    list $passing $failing [lindex [split $output \n] end]
} -cleanup {
    real_ngspice
} -match glob -result {0 1 {ilot: prediction check of */report_copy/sizing.tcl failed (gain_db at tt, gain_db at ss_hot)}}

test report-6.4 {without -check the command passes the simulated values to the datasheet writer} -setup {
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'; echo 'ugb_mhz = 110'} \
        ac/ss_hot {echo 'gain_db = 61.2'; echo 'ugb_mhz = 92'} {*}$settled {*}$extracted]
    namespace eval ::ilot::datasheet {}
    proc ::ilot::datasheet::write {build root checked} {
        set ::written [list $build $root $checked]
    }
    proc ::ilot::datasheet::read_results {build} {
        return {}
    }
} -body {
    ::ilot::report::main [list $build]
    lassign $::written written_build written_root checked
    list [expr {$written_build eq $build}] $written_root [dict get $checked tt gain_db] [dict get $checked ss_hot ugb_mhz] \
        [format %.2f [dict get $checked tt gm_pair_ms]] [format %.2f [dict get $checked ss_hot settle_ns]]
} -cleanup {
    rename ::ilot::datasheet::write {}
    rename ::ilot::datasheet::read_results {}
    real_ngspice
} -result {1 {} 64.8 92 0.80 17.29}

test report-6.5 {without -check and with neither a sign-off nor a bench run the command fails at once in one line} -setup {
    fake_ngspice {* {exit 0}}
} -body {
    set datasheet [file join $root doc datasheets rx_icmfb.md]
    set before [expr {[file isfile $datasheet] ? [slurp $datasheet] : ""}]
    file delete -force [file join $build report]
    lassign [ilot report $build] status output
    set after [expr {[file isfile $datasheet] ? [slurp $datasheet] : ""}]
    list $status [llength [split $output \n]] $output [file exists [file join $build report]] [expr {$before eq $after}]
} -cleanup {
    real_ngspice
} -match glob -result [list 1 1 "ilot: no sign-off run in */signoff/rx_icmfb/report.json and no bench run in\
    */report_build/bench/summary.json, so there is nothing to write the datasheet of rx_icmfb from\
    (run signoff run signoff/rx_icmfb.toml or tclsh ilot.tcl bench */report_build first)" 0 1]

test report-6.6 {the command exits 1 on the input_cap_dropped predictions and names both UGB rows and the extracted one} -setup {
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'; echo 'ugb_mhz = 110'} \
        ac/ss_hot {echo 'gain_db = 61.2'; echo 'ugb_mhz = 92'} {*}$settled {*}$extracted]
} -body {
    set copy [makeDirectory report_planted]
    file copy -force [file join $build xschem] $copy
    file copy -force [file join $cases input_cap_dropped.sizing.tcl] [file join $copy sizing.tcl]
    lassign [ilot report $copy -check] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    real_ngspice
} -match glob -result {1 {ilot: prediction check of */report_planted/sizing.tcl failed (ugb_mhz at tt, ugb_mhz at ss_hot, ugb_extracted_mhz at ss_hot)}}

test report-6.7 {the command exits 1 on a sizing written before ugb_schematic_mhz, with no prediction in both UGB and both settling rows} -setup {
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'; echo 'ugb_mhz = 110'} \
        ac/ss_hot {echo 'gain_db = 61.2'; echo 'ugb_mhz = 92'} {*}$settled {*}$extracted]
} -body {
    set copy [makeDirectory report_old]
    file copy -force [file join $build xschem] $copy
    set old $sizing
    foreach corner [dict keys [dict get $old predictions]] {
        dict unset old predictions $corner ugb_schematic_mhz
        dict unset old predictions $corner settle_schematic_ns
    }
    ::ilot::sizing::write [file join $copy sizing.tcl] $old "rx_icmfb without ugb_schematic_mhz"
    lassign [ilot report $copy -check] status output
    set notes [lmap figure {ugb_mhz settle_ns} {regexp -all -line "^$figure .*FAIL \\(no prediction\\)\$" $output}]
    list $status $notes [lindex [split $output \n] end]
} -cleanup {
    real_ngspice
} -match glob -result {1 {2 2} {ilot: prediction check of */report_old/sizing.tcl failed (ugb_mhz at tt, ugb_mhz at ss_hot, settle_ns at tt, settle_ns at ss_hot)}}

# Write the block's sizing into a copy of its schematic's build, with the given corners, and return the copy
#
# An empty corners leaves the entry out, as an older sizer wrote it. The predictions at fs_hot are those at ss_hot.
proc build_at {name corners} {
    set copy [makeDirectory $name]
    file copy -force [file join $::build xschem] $copy
    set sizing $::sizing
    dict set sizing predictions fs_hot [dict get $sizing predictions ss_hot]
    if {$corners eq ""} {
        dict unset sizing corners
    } else {
        dict set sizing corners $corners
    }
    ::ilot::sizing::write [file join $copy sizing.tcl] $sizing "rx_icmfb with the corners {$corners}"
    return $copy
}

test report-6.8 {the check runs at the sizing's offset and design corners, offset first, whichever they are} -setup {
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'; echo 'ugb_mhz = 110'} \
        ac/fs_hot {echo 'gain_db = 61.2'; echo 'ugb_mhz = 92'} \
        cmstep/tt [cmstep_output 14.08 14.87 -0.236 -0.303] cmstep/fs_hot [cmstep_output 16.51 17.29 -0.297 -0.485] \
        ac_extracted/tt {echo 'gain_db = 64.85'; echo 'ugb_mhz = 101'} ac_extracted/fs_hot {echo 'gain_db = 61.89'; echo 'ugb_mhz = 84.72'}]
} -body {
    lmap {name corners} {report_tt_offset {design fs_hot offset tt} report_fs_hot_offset {design tt offset fs_hot}} {
        set copy [build_at $name $corners]
        set result [::ilot::report::check $copy]
        set last [lindex [dict get $result rows] end]
        list [lmap row [lrange [dict get $result rows] 0 1] {dict get $row corner}] [llength [dict get $result rows]] \
            [dict get $result simulated fs_hot gain_db] [lsort [glob -tails -directory [file join $copy report] */*]] \
            [dict get $last corner] [dict get $last pass] [dict get $result failed]
    }
} -cleanup {
    real_ngspice
} -result {{{tt fs_hot} 9 61.2 {ac/fs_hot ac/tt ac_extracted/fs_hot cmstep/fs_hot cmstep/tt op/fs_hot op/tt} fs_hot 1 {}}\
    {{fs_hot tt} 9 61.2 {ac/fs_hot ac/tt ac_extracted/tt cmstep/fs_hot cmstep/tt op/fs_hot op/tt} tt 1 {}}}

test report-6.9 {a sizing file without corners fails naming it, before any run} -setup {
    fake_ngspice {* {exit 0}}
} -body {
    set copy [build_at report_no_corners ""]
    lassign [ilot report $copy -check] status output
    list $status [file exists [file join $copy report]] $output
} -cleanup {
    real_ngspice
} -match glob -result {1 0 {ilot: */report_no_corners/sizing.tcl: has no corners entry, so an older sizer wrote it; run the sizer again\
    (tclsh ilot.tcl size ... -out */report_no_corners) to record the specification's design and offset corners}}

test report-6.10 {an OTA sizing without an offset corner, or with a corner that the limits file lacks, fails naming the file} -setup {
    fake_ngspice {* {exit 0}}
} -body {
    list [catch {::ilot::report::check [build_at report_no_offset {design ss_hot}]} first] $first \
        [catch {::ilot::report::check [build_at report_unknown {design nokit_hot offset tt}]} second] $second
} -cleanup {
    real_ngspice
} -match glob -result {1 {*/report_no_offset/sizing.tcl: corners {design ss_hot} has no offset corner; run the sizer again *}\
    1 {*/signoff/rx_icmfb.limits.toml: no corner or process named 'nokit_hot' *}}

test report-6.11 {the command exits 1 on a sizing written before settle_schematic_ns, with no prediction in both settling rows only} -setup {
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'; echo 'ugb_mhz = 110'} \
        ac/ss_hot {echo 'gain_db = 61.2'; echo 'ugb_mhz = 92'} {*}$settled {*}$extracted]
} -body {
    set copy [makeDirectory report_before_settle]
    file copy -force [file join $build xschem] $copy
    file copy -force [file join $cases before_settle.sizing.tcl] [file join $copy sizing.tcl]
    lassign [ilot report $copy -check] status output
    set notes [regexp -all -line {^settle_ns .*FAIL \(no prediction\)$} $output]
    list $status $notes [lindex [split $output \n] end]
} -cleanup {
    real_ngspice
} -match glob -result {1 2 {ilot: prediction check of */report_before_settle/sizing.tcl failed (settle_ns at tt, settle_ns at ss_hot)}}

test report-6.12 {a cmstep run that prints no settle_ns fails only the settling rows and names each log} -setup {
    # Leave both final common modes a whole vstep from vcm, as a loop that does not act does
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'; echo 'ugb_mhz = 110'} \
        ac/ss_hot {echo 'gain_db = 61.2'; echo 'ugb_mhz = 92'} cmstep/* [cmstep_output 2.1 2.3 -150 -150] {*}$extracted]
} -body {
    lassign [ilot report $build -check] status output
    set faults [regexp -all -line {^report: no settle_ns at \S+: \S+/report/cmstep/\S+/bench\.log: no value printed for the figure 'settle_ns'$} $output]
    set notes [regexp -all -line {^settle_ns .*FAIL \(the simulation printed no value\)$} $output]
    list $status $faults $notes [lindex [split $output \n] end]
} -cleanup {
    real_ngspice
} -match glob -result {1 2 2 {ilot: prediction check of */report_build/sizing.tcl failed (settle_ns at tt, settle_ns at ss_hot)}}

puts "holding the extracted layout's UGB at the design corner to the prediction with wiring"

# Run the check with the extracted layout's ac printing the given lines, and return the check's result
proc check_extracted {lines} {
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'; echo 'ugb_mhz = 110'} \
        ac/ss_hot {echo 'gain_db = 61.2'; echo 'ugb_mhz = 92'} {*}$::settled \
        ac_extracted/ss_hot [join [lmap line $lines {format "echo '%s'" $line}] "; "]]
    try {
        return [::ilot::report::check $::build]
    } finally {
        real_ngspice
    }
}

test report-6.13 {the extracted UGB row passes at 2.9 % and fails at 3.1 % from the 87.22 MHz with wiring, of either sign} -body {
    lmap ugb {84.69 84.52 89.75 89.92} {
        set result [check_extracted [list {gain_db = 61.89} "ugb_mhz = $ugb"]]
        set row [lindex [dict get $result rows] end]
        list [dict get $row figure] [dict get $row predicted] [format %+.1f [expr {100 * [dict get $row error]}]] \
            [dict get $row pass] [dict get $result failed]
    }
} -result {{ugb_extracted_mhz 87.22 -2.9 1 {}} {ugb_extracted_mhz 87.22 -3.1 0 {{ugb_extracted_mhz at ss_hot}}}\
    {ugb_extracted_mhz 87.22 +2.9 1 {}} {ugb_extracted_mhz 87.22 +3.1 0 {{ugb_extracted_mhz at ss_hot}}}}

test report-6.14 {the extracted ac runs at the design corner on the extracted netlist, in its own folder} -body {
    check_extracted {{gain_db = 61.89} {ugb_mhz = 84.72}}
    set deck [slurp [file join $build report ac_extracted ss_hot bench.spice]]
    list [lsort [glob -tails -directory [file join $build report ac_extracted] *]] \
        [regexp -all -line {^\.include .*/extracted/rx_icmfb\.spice$} $deck] [regexp -all -line {^\.include .*/xschem/} $deck]
} -result {ss_hot 1 0}

test report-6.15 {a build without an extracted netlist fails the extracted UGB row only, with its note, and runs no extracted ac} -setup {
    fake_ngspice [list op/* [op_output 8.0e-04] ac/tt {echo 'gain_db = 64.8'; echo 'ugb_mhz = 110'} \
        ac/ss_hot {echo 'gain_db = 61.2'; echo 'ugb_mhz = 92'} {*}$settled {*}$extracted]
} -body {
    set copy [file join [makeDirectory report_unextracted] rx_icmfb]
    file mkdir $copy
    file copy -force [file join $build xschem] [file join $build sizing.tcl] $copy
    lassign [ilot report $copy -check] status output
    set notes [regexp -all -line {^ugb_extracted_mhz +ss_hot +87\.22 +- +- +3 % +FAIL \(no extracted netlist \S+/report_unextracted/extracted/rx_icmfb\.spice \(run signoff extract\)\)$} $output]
    list $status $notes [file exists [file join $copy report ac_extracted]] [lindex [split $output \n] end]
} -cleanup {
    real_ngspice
} -match glob -result {1 1 0 {ilot: prediction check of */report_unextracted/rx_icmfb/sizing.tcl failed (ugb_extracted_mhz at ss_hot)}}

test report-6.16 {an extracted ac run that prints no UGB, or a UGB that is not a number, fails the extracted UGB row only} -body {
    lmap lines {{{gain_db = 61.89}} {{gain_db = 61.89} {ugb_mhz = nan}}} {
        set result [check_extracted $lines]
        list [dict get $result failed] [dict get [lindex [dict get $result rows] end] note]
    }
} -result {{{{ugb_extracted_mhz at ss_hot}} {the simulation printed no value}} {{{ugb_extracted_mhz at ss_hot}} {the simulation printed no value}}}

puts "extracting the block case's drawn layout for the check on the real kit"

# Draw and extract the block case in a copy of the project, and put its netlist in place of the stand-in
proc extract_block {} {
    # Refuse a root without ilot.tcl, because rsync would copy whatever folder it names
    if {![file isfile [file join $::root ilot.tcl]]} {
        error "no ilot.tcl in the project root '$::root'"
    }
    set tree [makeDirectory report_layout]
    exec rsync -a --exclude build --exclude .git $::root/ $tree/
    file mkdir [file join $tree build rx_icmfb]
    file copy [file join $::root tests cases rx_icmfb_block.sizing.tcl] [file join $tree build rx_icmfb sizing.tcl]
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $tree
    try {
        exec [info nameofexecutable] ilot.tcl emit xschem build/rx_icmfb
        exec magic -dnull -noconsole -rcfile $magicrc ilot_layout.tcl build/rx_icmfb < /dev/null
        exec signoff extract signoff/rx_icmfb.toml rx_icmfb
    } finally {
        cd $here
    }
    set netlist [file join [file dirname $::build] extracted rx_icmfb.spice]
    file copy -force [file join $tree build extracted rx_icmfb.spice] $netlist
    puts "  extracted [file size $netlist] bytes into $netlist"
}

test report-7.1 {the check passes on the block's schematic at tt and ss_hot, settling rows included, and on its extracted layout at ss_hot} -setup {
    extract_block
} -body {
    lassign [ilot report $build -check] status output
    puts $output
    set table {}
    set verdicts {}
    set extracted_rows {}
    foreach line [split $output \n] {
        if {[regexp {^(gm_pair_ms|gain_db|ugb_mhz|settle_ns|ugb_extracted_mhz) +(\S+) +\S+ +(\S+) .*(PASS|FAIL)} $line -> figure corner simulated verdict]} {
            if {$figure eq "ugb_extracted_mhz"} {
                lappend extracted_rows $corner
            } else {
                dict set table $corner $figure $simulated
            }
            lappend verdicts $verdict
        }
    }
    set ::simulated $table
    list $status [lsort -unique $verdicts] [llength [dict keys $table]] [llength $verdicts] \
        [lmap corner {tt ss_hot} {dict exists $table $corner settle_ns}] $extracted_rows [lindex [split $output \n] end]
} -result {0 PASS 2 9 {1 1} ss_hot {prediction check: PASS, 9 rows within tolerance}}

test report-7.2 {the predictions of the gds_dropped sizer fail both gain rows against the same simulation} -body {
    set dropped [::ilot::sizing::read $dropped_case]
    lassign [::ilot::report::table [::ilot::report::judge_all $dropped {tt ss_hot} $::simulated]] text failed
    puts -nonewline $text
    set failed
} -result {{gain_db at tt} {gain_db at ss_hot}}

test report-7.3 {the predictions of the input_cap_dropped sizer fail both UGB rows against the same simulation} -body {
    set planted [::ilot::sizing::read [file join $cases input_cap_dropped.sizing.tcl]]
    lindex [::ilot::report::table [::ilot::report::judge_all $planted {tt ss_hot} $::simulated]] 1
} -result {{ugb_mhz at tt} {ugb_mhz at ss_hot}}

puts "planting a sizer that leaves the pair's input capacitance out of the UGB's load"

# The correct sizing's simulation on the schematic, from the table in README.md
set correct_case [::ilot::sizing::read $block_case]
set dropped_input [::ilot::sizing::read [file join $cases input_cap_dropped.sizing.tcl]]
set readme_simulated {tt {gm_pair_ms 0.8602 gain_db 64.87 ugb_mhz 109.6} ss_hot {gm_pair_ms 0.7295 gain_db 62.13 ugb_mhz 92.6}}

# Return the UGB error of a sizing at each corner against the schematic, in % to one decimal
proc ugb_errors {sizing} {
    lmap corner {tt ss_hot} {
        set row [::ilot::report::judge ugb_mhz $corner [::ilot::report::prediction $sizing $corner ugb_mhz] \
            [dict get $::readme_simulated $corner ugb_mhz]]
        format %+.1f [expr {100 * [dict get $row error]}]
    }
}

test report-8.1 {the UGB errors against the schematic are -3.9 and -3.4 % for the correct sizing and -10.6 and -10.0 % for the planted one} -body {
    list [ugb_errors $correct_case] [ugb_errors $dropped_input]
} -result {{-3.9 -3.4} {-10.6 -10.0}}

test report-8.2 {the check fails both UGB rows of the planted sizer and no other row} -body {
    lassign [::ilot::report::table [::ilot::report::judge_all $dropped_input {tt ss_hot} $readme_simulated]] text failed
    puts -nonewline $text
    set failed
} -result {{ugb_mhz at tt} {ugb_mhz at ss_hot}}

test report-8.3 {the UGB tolerances from 0.1 to 25 % that pass the correct sizing and fail the planted one are one range holding 7 %} -body {
    set saved $::ilot::report::tolerances
    set separating {}
    set both {}
    try {
        for {set step 1} {$step <= 250} {incr step} {
            set tolerance [expr {$step / 1000.0}]
            dict set ::ilot::report::tolerances ugb_mhz [list relative $tolerance %]
            set correct [lindex [::ilot::report::table [::ilot::report::judge_all $correct_case {tt ss_hot} $readme_simulated]] 1]
            set planted [lindex [::ilot::report::table [::ilot::report::judge_all $dropped_input {tt ss_hot} $readme_simulated]] 1]
            if {[llength $correct] == 0 && [llength $planted] > 0} {
                lappend separating [format %.1f [expr {100 * $tolerance}]]
                if {[llength $planted] == 2} {
                    lappend both [format %.1f [expr {100 * $tolerance}]]
                }
            }
        }
    } finally {
        set ::ilot::report::tolerances $saved
    }
    puts "  separating UGB tolerances: [lindex $separating 0] to [lindex $separating end] %,\
        both planted UGB rows failing: [lindex $both 0] to [lindex $both end] %"
    set span [expr {round(10 * ([lindex $separating end] - [lindex $separating 0])) + 1}]
    list [lindex $separating 0] [lindex $separating end] [expr {[llength $separating] == $span}] \
        [lindex $both end] [expr {"7.0" in $both}] [dict get $::ilot::report::tolerances ugb_mhz]
} -result {3.9 10.6 1 10.0 1 {relative 0.07 %}}

puts "judging the temperature sensor's delta VBE and core current"

set sensor_case [file join $root tests cases tsense probe_tsense.sizing.tcl]
set sensor_sizing [::ilot::sizing::read $sensor_case]

test report-9.1 {delta VBE passes at 4.9 % and fails at 5.1 %, of either sign} -body {
    verdicts dvbe_mv tt {57.15 59.95035 57.15 60.06465 57.15 54.34965 57.15 54.23535}
} -result {1 0 1 0}

test report-9.2 {the core current passes at 4.9 % and fails at 5.1 %, of either sign} -body {
    verdicts core_ua tt {1.5 1.5735 1.5 1.5765 1.5 1.4265 1.5 1.4235}
} -result {1 0 1 0}

test report-9.3 {the sensor's committed predictions pass against the values of its schematic} -body {
    set rows [::ilot::report::judge_all $sensor_sizing tt {tt {dvbe_mv 57.15 core_ua 1.503}} {dvbe_mv core_ua}]
    lassign [::ilot::report::table $rows] text failed
    list [llength $rows] $failed [lindex [split [string trim $text] \n] end]
} -result {2 {} {prediction check: PASS, 2 rows within tolerance}}

test report-9.4 {a missing, infinite or NaN sensor prediction fails its own row only} -body {
    set simulated {tt {dvbe_mv 57.15 core_ua 1.503}}
    lmap predictions {{core_ua 1.501} {dvbe_mv 57.15 core_ua Inf} {dvbe_mv NaN core_ua 1.501}} {
        set rows [::ilot::report::judge_all [dict create predictions [dict create tt $predictions]] tt $simulated {dvbe_mv core_ua}]
        lmap row $rows {
            if {[dict get $row pass]} continue
            list [dict get $row figure] [dict get $row note]
        }
    }
} -result {{{dvbe_mv {no prediction}}} {{core_ua {prediction is infinite (Inf)}}} {{dvbe_mv {prediction is NaN}}}}

puts "running the check on a scratch build of the sensor"

set sensor_build [makeDirectory report_sensor]
file copy -force $sensor_case [file join $sensor_build sizing.tcl]
exec [info nameofexecutable] [file join $root ilot.tcl] emit xschem $sensor_build

test report-9.5 {the sensor's check judges delta VBE and the core current at tt and passes} -setup {
    fake_ngspice {op/tt {echo 'dvbe_mv = 57.2'; echo 'core_ua = 1.49'}}
} -body {
    set result [::ilot::report::check $sensor_build]
    list [lmap row [dict get $result rows] {list [dict get $row figure] [dict get $row corner] [dict get $row pass]}] \
        [dict get $result failed]
} -cleanup {
    real_ngspice
} -result {{{dvbe_mv tt 1} {core_ua tt 1}} {}}

test report-9.6 {an op run that prints no core current, or nothing, fails the missing rows} -setup {
    fake_ngspice {op/tt {echo 'dvbe_mv = 57.2'}}
} -body {
    set partial [dict get [::ilot::report::check $sensor_build] failed]
    real_ngspice
    fake_ngspice {* {exit 0}}
    set result [::ilot::report::check $sensor_build]
    list $partial [lsort -unique [lmap row [dict get $result rows] {dict get $row note}]] [dict get $result failed]
} -cleanup {
    real_ngspice
} -result {{{core_ua at tt}} {{the simulation printed no value}} {{dvbe_mv at tt} {core_ua at tt}}}

test report-9.7 {the command exits 1 when the core current is 6 % off} -setup {
    fake_ngspice {op/tt {echo 'dvbe_mv = 57.2'; echo 'core_ua = 1.591'}}
} -body {
    lassign [ilot report $sensor_build -check] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    real_ngspice
} -match glob -result {1 {ilot: prediction check of */report_sensor/sizing.tcl failed (core_ua at tt)}}

test report-9.8 {the sensor's check runs at its design corner, ss here, and fails without corners} -setup {
    fake_ngspice {op/ss {echo 'dvbe_mv = 57.2'; echo 'core_ua = 1.49'}}
} -body {
    set outcomes {}
    foreach {name corners} {report_sensor_ss {design ss} report_sensor_old {}} {
        set copy [makeDirectory $name]
        file copy -force [file join $sensor_build xschem] $copy
        set sizing $sensor_sizing
        dict set sizing predictions ss [dict get $sizing predictions tt]
        dict unset sizing corners
        if {$corners ne ""} {
            dict set sizing corners $corners
        }
        ::ilot::sizing::write [file join $copy sizing.tcl] $sizing "probe_tsense with the corners {$corners}"
        if {[catch {::ilot::report::check $copy} result]} {
            lappend outcomes $result
        } else {
            lappend outcomes [lmap row [dict get $result rows] {list [dict get $row figure] [dict get $row corner] [dict get $row pass]}]
        }
    }
    set outcomes
} -cleanup {
    real_ngspice
} -match glob -result {{{dvbe_mv ss 1} {core_ua ss 1}} {*/report_sensor_old/sizing.tcl: has no corners entry, so an older sizer wrote it; run the sizer again *}}

finish
