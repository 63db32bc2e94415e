# PNP lookup table

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib pnp.tcl]

set luts [file join $root luts]
set hand [file join $root tests cases pnp]
set hand_text [slurp [file join $hand pnp_05v5 w0p68 tt.lut]]
set sensor [file join $root specs probe_tsense.tcl]
set scratch [makeDirectory pnp_scratch]
set ::ilot::lut::runs [file join $scratch runs]

# Return a fresh empty folder in the scratch folder
set folders 0
proc fresh_folder {} {
    set dir [file join $::scratch folder_[incr ::folders]]
    file mkdir $dir
    return $dir
}

# Write a table into a fresh folder under the given process and unit folder, and return the folder
proc table_folder {text {process tt} {unit w0p68}} {
    set dir [fresh_folder]
    file mkdir [file join $dir pnp_05v5 $unit]
    spill [file join $dir pnp_05v5 $unit $process.lut] $text
    return $dir
}

# Return the hand-made table with one line replaced
proc hand_with {old new} {
    set lines [split $::hand_text \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "the hand-made table has no line '$old'"
    }
    return [join [lreplace $lines $index $index {*}$new] \n]
}

# Tell whether two numbers agree to a relative tolerance
proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

# Put a fake ngspice first on PATH that answers -v and runs the stand-in otherwise
proc fake_ngspice {{first ""}} {
    set bin [fresh_folder]
    set script [file join $bin ngspice]
    set run "exec [list [info nameofexecutable]] [list [file join $::hand fake_ngspice.tcl]] $first \"\$@\""
    spill $script "#!/bin/sh\nif \[ \"\$1\" = -v \]; then echo '** ngspice-45 : fake'; exit 0; fi\n$run\n"
    file attributes $script -permissions 0755
    set ::saved_path $::env(PATH)
    set ::env(PATH) $bin:$::env(PATH)
}

# Take the fake ngspice off PATH
proc real_ngspice {} {
    set ::env(PATH) $::saved_path
}

# Run ngspice once on one unit at 1.5 uA and on eight units sharing 1.5 uA at 0, 27 and 70 C,
# and return VBE of the one, VBE of the eight and beta of the one at each temperature
proc direct_points {} {
    if {[info exists ::direct_points]} {
        return $::direct_points
    }
    puts "  running ngspice on one unit and on eight at 1.5 uA, 0, 27 and 70 C"
    set dir [fresh_folder]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    spill [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    set lines [list "* One PNP unit and eight in parallel at 1.5 uA" ".lib $models tt" \
        "i1 0 e1 1.5u" "vb b1 0 0" "vc c1 0 0" "x1 c1 b1 e1 sky130_fd_pr__pnp_05v5_W0p68L0p68" \
        "i8 0 e8 1.5u" "x8 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8" .control]
    foreach temp {0 27 70} {
        lappend lines "option temp=$temp" op "print v(e1) v(e8) i(vb) i(vc)" "destroy all"
    }
    spill [file join $dir op.sp] [join [list {*}$lines .endc .end] \n]\n
    set here [pwd]
    cd $dir
    try {
        set output [exec ngspice -b op.sp 2>@1]
    } finally {
        cd $here
    }
    set points {}
    foreach name {v(e1) v(e8) i(vb) i(vc)} {
        set values [regexp -all -inline "[string map {( \\( ) \\)} $name] = (\\S+)" $output]
        if {[llength $values] != 6} {
            error "ngspice printed [expr {[llength $values] / 2}] values of $name, not 3:\n$output"
        }
        dict set points $name [lmap {- value} $values {set value}]
    }
    set ::direct_points [lmap ve1 [dict get $points v(e1)] ve8 [dict get $points v(e8)] ib [dict get $points i(vb)] ic [dict get $points i(vc)] {
        list $ve1 $ve8 [expr {$ic / $ib}]
    }]
}

# Committed tables

puts "== committed PNP tables against ngspice"

test pnp-1.1 {the committed tt table agrees with a direct operating point between grid points} -body {
    set table [::ilot::pnp::load $luts tt]
    lassign [lindex [direct_points] 1] ve1 ve8 beta
    set vbe [::ilot::pnp::vbe $table 1.5e-6 27]
    set gain [::ilot::pnp::beta $table 1.5e-6 27]
    puts [format "  at 1.5 uA and 27 C: VBE table %.5f V, ngspice %.5f V (%+.3f mV), beta table %.3f, ngspice %.3f" \
        $vbe $ve1 [expr {1e3 * ($vbe - $ve1)}] $gain $beta]
    list [expr {abs($vbe / $ve1 - 1) < 0.01}] [expr {abs($gain / $beta - 1) < 0.02}]
} -result {1 1}

test pnp-1.2 {the table's delta VBE of one unit against eight agrees with ngspice and the known 51.9, 57.1 and 65.5 mV} -body {
    set table [::ilot::pnp::load $luts tt]
    set results {}
    foreach temp {0 27 70} known {51.9e-3 57.1e-3 65.5e-3} point [direct_points] {
        lassign $point ve1 ve8
        set delta [::ilot::pnp::delta_vbe $table 1.5e-6 8 $temp]
        puts [format "  %2d C: delta VBE table %.2f mV, ngspice %.2f mV, known %.1f mV" \
            $temp [expr {1e3 * $delta}] [expr {1e3 * ($ve1 - $ve8)}] [expr {1e3 * $known}]]
        lappend results [expr {abs($delta / ($ve1 - $ve8) - 1) < 0.01 && abs($delta / $known - 1) < 0.01}]
    }
    set results
} -result {1 1 1}

test pnp-1.3 {every committed PNP table loads with the whole sweep and current grid} -body {
    lmap process {tt ss ff} {
        set table [::ilot::pnp::load $luts $process]
        list $process [llength [dict get $table temps]] [llength [dict get $table ie]] \
            [format %g [lindex [dict get $table ie] 0]] [format %g [lindex [dict get $table ie] end]]
    }
} -result {{tt 15 41 1e-08 0.0001} {ss 15 41 1e-08 0.0001} {ff 15 41 1e-08 0.0001}}

# Faulty tables

puts "== faulty and misfiled PNP tables"

test pnp-2.1 {a missing table fails with its name and the build command} -body {
    set dir [fresh_folder]
    catch {::ilot::pnp::load $dir ss} message
    string equal $message "[file join $dir pnp_05v5 w0p68 ss.lut]: no such PNP table, build it with\
        `tclsh ilot.tcl lut build -device pnp_05v5 -processes {ss} -temps {TEMPS} -out $dir`"
} -result 1

test pnp-2.2 {a missing table next to another names that table's temperatures} -body {
    ::ilot::pnp::load $hand ff
} -returnCodes error -match glob -result {*/w0p68/ff.lut: no such PNP table, build it with `tclsh ilot.tcl lut build -device pnp_05v5 -processes {ff} -temps {0 35 70} -out *`}

test pnp-2.3 {a garbled number fails with its line and column} -body {
    ::ilot::pnp::load [table_folder [hand_with {35 1e-06 0.69 14} {{35 1e-06 0.6.9 14}}]] tt
} -returnCodes error -match glob -result {*/tt.lut: line 15 column vbe: '0.6.9' is not a number}

test pnp-2.4 {a short line fails with its line} -body {
    ::ilot::pnp::load [table_folder [hand_with {35 1e-06 0.69 14} {{35 1e-06 0.69}}]] tt
} -returnCodes error -match glob -result {*/tt.lut: line 15 holds 3 values, not 4}

test pnp-2.5 {a table filed under another process, unit or device than its header names fails} -body {
    set messages {}
    catch {::ilot::pnp::load [table_folder $hand_text ss] ss} message
    lappend messages [regsub {^.*/pnp_05v5/} $message {}]
    catch {::ilot::pnp::load [table_folder [hand_with {# unit: w0p68, one emitter of 0.68 by 0.68 um} {{# unit: w3p4, one emitter of 3.4 by 3.4 um}}]] tt} message
    lappend messages [regsub {^.*/pnp_05v5/} $message {}]
    catch {::ilot::pnp::load [table_folder [hand_with {# device: pnp_05v5 (sky130_fd_pr__pnp_05v5_W0p68L0p68)} {{# device: npn_05v5}}]] tt} message
    lappend messages [regsub {^.*/pnp_05v5/} $message {}]
} -result {{w0p68/ss.lut: header names process tt, but its path names ss}\
    {w0p68/tt.lut: header names unit w3p4, but its path names w0p68}\
    {w0p68/tt.lut: header names device npn_05v5, but its path names pnp_05v5}}

test pnp-2.6 {a table without the rows of one temperature that its header names fails} -body {
    set text $hand_text
    foreach line {{70 1e-07 0.56 14} {70 1e-06 0.62 18} {70 1e-05 0.68 20}} {
        set text [string map [list $line\n {}] $text]
    }
    ::ilot::pnp::load [table_folder $text] tt
} -returnCodes error -match glob -result {*/tt.lut: has no row at temp 70 C, which its header names}

test pnp-2.7 {a table without one current point fails as an incomplete grid} -body {
    ::ilot::pnp::load [table_folder [hand_with {35 1e-06 0.69 14} {}]] tt
} -returnCodes error -match glob -result {*/tt.lut: incomplete grid, no row at temp 35 ie 1e-06}

test pnp-2.8 {a table without the last current at every temperature fails on its header's grid} -body {
    set text $hand_text
    foreach line {{0 1e-05 0.82 12} {35 1e-05 0.75 16} {70 1e-05 0.68 20}} {
        set text [string map [list $line\n {}] $text]
    }
    ::ilot::pnp::load [table_folder $text] tt
} -returnCodes error -match glob -result {*/tt.lut: holds 2 currents from 1e-07 to 1e-06 A, but its header names 3 from 1e-07 to 1e-05 A}

test pnp-2.9 {a repeated point and a beta that is not above zero fail} -body {
    set messages {}
    catch {::ilot::pnp::load [table_folder [hand_with {35 1e-06 0.69 14} {{35 1e-07 0.69 14}}]] tt} message
    lappend messages [regsub {^.*/tt.lut: } $message {}]
    catch {::ilot::pnp::load [table_folder [hand_with {35 1e-06 0.69 14} {{35 1e-06 0.69 -14}}]] tt} message
    lappend messages [regsub {^.*/tt.lut: } $message {}]
} -result {{line 15 repeats the point temp 35 ie 1e-07} {line 15 column beta: '-14' is not above zero}}

# Interpolation

puts "== interpolation on the hand-made table"

set hand_table [::ilot::pnp::load $hand tt]

test pnp-3.1 {at a grid point vbe and beta return the row exactly} -body {
    list [::ilot::pnp::vbe $hand_table 1e-6 35] [::ilot::pnp::beta $hand_table 1e-5 70]
} -result {0.69 20.0}

test pnp-3.2 {between grid points vbe and beta follow log(ie) and temperature} -body {
    # At ie = 10^-6.5 A the current lies halfway between 1e-7 and 1e-6 in log(ie), and 7 C lies a fifth of the way from 0 to 35 C.
    # vbe = 0.8 * (0.70 + 0.76) / 2 + 0.2 * (0.63 + 0.69) / 2 = 0.584 + 0.132 = 0.716 V
    # beta = 0.8 * (8 + 10) / 2 + 0.2 * (11 + 14) / 2 = 7.2 + 2.5 = 9.7
    # With the axes swapped vbe would read 0.677 V, and linear in ie it would read 0.7004 V.
    set ie [expr {10 ** -6.5}]
    set vbe [::ilot::pnp::vbe $hand_table $ie 7]
    set beta [::ilot::pnp::beta $hand_table $ie 7]
    puts [format "  at %.4g A and 7 C: vbe %.6f V, beta %.6f" $ie $vbe $beta]
    list [near $vbe 0.716 1e-9] [near $beta 9.7 1e-9]
} -result {1 1}

test pnp-3.3 {delta_vbe is VBE at the current less VBE at the current over the ratio} -body {
    list [near [::ilot::pnp::delta_vbe $hand_table 1e-6 10 35] 0.06 1e-9] \
        [near [::ilot::pnp::delta_vbe $hand_table 8e-6 8 0] [expr {0.06 * log10(8)}] 1e-9]
} -result {1 1}

test pnp-3.4 {a point just outside the grid fails on each side of each axis} -body {
    set failures {}
    foreach {ie temp} {0.99e-7 35  1.01e-5 35  1e-6 -0.1  1e-6 70.1} {
        catch {::ilot::pnp::vbe $hand_table $ie $temp} message
        lappend failures [regexp {tt.lut: (ie \S+ A is outside the table \(1e-07 to 1e-05 A\)|temp \S+ C is outside the table \(0 to 70 C\))$} $message]
    }
    catch {::ilot::pnp::delta_vbe $hand_table 1e-6 20 35} message
    lappend failures [regexp {tt.lut: ie 5e-08 A is outside the table} $message]
} -result {1 1 1 1 1}

test pnp-3.5 {a current or temperature that is not a number and a ratio that is not above zero fail} -body {
    set messages {}
    foreach {name arguments} {vbe {hot 27} beta {1e-6 warm} vbe {0 27} delta_vbe {1e-6 0 27}} {
        catch {::ilot::pnp::$name $hand_table {*}$arguments} message
        lappend messages $message
    }
    set messages
} -result {{ie 'hot' is not a number} {temp 'warm' is not a number} {ie '0' is not above zero} {ratio '0' is not above zero}}

# Build plan

puts "== the sensor's build plan"

# Return the runs of a plan without the corners that use them
proc plan_lines {plan} {
    lmap run $plan {
        list [dict get $run kind] [dict get $run device] [dict get $run process] [dict get $run temps]
    }
}

set sweep {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70}

test pnp-4.1 {the sensor's specification asks for its MOS tables at 0, 27 and 70 C and a PNP sweep of each process} -body {
    set plan [::ilot::lut::spec_plan [list $sensor]]
    puts "  [llength $plan] runs, [llength [::ilot::lut::plan_files $plan luts]] tables"
    plan_lines $plan
} -result [list {mos nfet_g5v0d10v5 ff {0 27 70}} {mos nfet_g5v0d10v5 ss {0 27 70}} {mos nfet_g5v0d10v5 tt {0 27 70}}\
    {mos pfet_g5v0d10v5 ff {0 27 70}} {mos pfet_g5v0d10v5 ss {0 27 70}} {mos pfet_g5v0d10v5 tt {0 27 70}}\
    [list pnp pnp_05v5 ff $sweep] [list pnp pnp_05v5 ss $sweep] [list pnp pnp_05v5 tt $sweep]]

test pnp-4.2 {the sensor's MOS runs take each device's lengths from the sensor's sizer, and its PNP tables one file a process} -body {
    set plan [::ilot::lut::spec_plan [list $sensor]]
    set wanted [::ilot::tsense::lengths [::ilot::spec::read $sensor]]
    set faults {}
    foreach run $plan {
        if {[dict get $run kind] eq "mos" && [dict get $run lengths] ne [dict get $wanted [dict get $run device]]} {
            lappend faults "[dict get $run device] [dict get $run process]: lengths [dict get $run lengths]"
        }
    }
    list $faults [lrange [::ilot::lut::plan_files $plan luts] end-2 end]
} -result {{} {luts/pnp_05v5/w0p68/ff.lut luts/pnp_05v5/w0p68/ss.lut luts/pnp_05v5/w0p68/tt.lut}}

test pnp-4.3 {the sensor names no corner in a MOS table that it shares with the OTAs} -body {
    set plan [::ilot::lut::spec_plan [lsort [glob -directory [file join $root specs] *.tcl]]]
    set names {}
    foreach run $plan {
        if {[dict get $run kind] eq "mos"} {
            dict for {temp users} [dict get $run users] {
                lappend names {*}[lsearch -all -inline $users *probe_tsense*]
            }
        }
    }
    set names
} -result {}

# Build

puts "== PNP build deck, options and stand-in runs"

test pnp-5.1 {the deck loads the models once and sweeps the current over every temperature} -body {
    set run [lindex [::ilot::pnp::single_plan tt {70 0 35}] 0]
    set deck [split [::ilot::pnp::deck $run /kit/sky130.lib.spice] \n]
    list [lsearch -all -inline -glob $deck .lib*] [lsearch -all -inline -glob $deck "option temp=*"] \
        [lsort -unique [lsearch -all -inline -glob $deck "dc *"]] [lsearch -inline -glob $deck "xq *"]
} -result {{{.lib /kit/sky130.lib.spice tt}} {{option temp=0} {option temp=35} {option temp=70}} {{dc vx 0 40 1}}\
    {xq c b e sky130_fd_pr__pnp_05v5_W0p68L0p68}}

test pnp-5.2 {the single build needs its processes and temperatures and refuses the MOS options} -body {
    set messages {}
    foreach options {{-processes tt} {-temps {0 70}} {-processes tt -temps 0 -finger_width 4} {-processes {tt tt} -temps 0}} {
        catch {::ilot::lut::build -device pnp_05v5 {*}$options -out [fresh_folder]} message
        lappend messages [lindex [split $message \;] 0]
    }
    catch {::ilot::lut::build -device nfet_g5v0d10v5 -finger_width 4 -L 1.2 -tables tt_27 -temps 0 -out [fresh_folder]} message
    lappend messages [lindex [split $message \;] 0]
} -result {{missing -temps} {missing -processes} {-finger_width does not apply to pnp_05v5}\
    {processes 'tt tt' repeat a process} {-temps applies to pnp_05v5 only}}

test pnp-5.3 {a stand-in build writes one table a process that loads with the stand-in's values} -body {
    set out [fresh_folder]
    fake_ngspice
    try {
        ::ilot::lut::build -device pnp_05v5 -processes {tt ss} -temps {0 25 50} -out $out -jobs 2
    } finally {
        real_ngspice
    }
    set table [::ilot::pnp::load $out ss]
    set text [slurp [file join $out pnp_05v5 w0p68 ss.lut]]

    # Step 20 is 1 uA, so the stand-in's VBE at 25 C is 0.6 + 0.12 - 0.05 V
    list [::ilot::lut::files_under $out] [near [::ilot::pnp::vbe $table 1e-6 25] 0.67 1e-9] \
        [near [::ilot::pnp::beta $table 3e-6 40] 10 1e-4] \
        [regexp -line {^# command: tclsh ilot.tcl lut build -device pnp_05v5 -processes \{tt ss\} -temps \{0 25 50\} -out } $text] \
        [regexp -line {^# models: \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss$} $text] \
        [regexp -line {^# simulator: ngspice-45, } $text]
} -match glob -output {2 ngspice runs on 2 workers, one thread each*2 tables from 2 runs on 2 workers in * s*} \
    -result {{pnp_05v5/w0p68/ss.lut pnp_05v5/w0p68/tt.lut} 1 1 1 1 1}

test pnp-5.4 {a run whose base and collector currents do not add up to the emitter current writes no table} -body {
    set out [fresh_folder]
    fake_ngspice spoil
    try {
        set status [catch {::ilot::lut::build -device pnp_05v5 -processes tt -temps 0 -out $out} message]
    } finally {
        real_ngspice
    }
    list $status [regexp {pnp_t0.dat: at temp 0 ie 1e-08 the base and collector carry} $message] [::ilot::lut::files_under $out]
} -match glob -output * -result {1 1 {}}

# Compare

puts "== comparing PNP tables"

test pnp-6.1 {compare names the column of a changed PNP number and reports a missing PNP table} -body {
    set first [table_folder $hand_text]
    set second [table_folder [hand_with {35 1e-06 0.69 14} {{35 1e-06 0.691 14}}]]
    catch {::ilot::lut::compare $first $second} changed
    file delete [file join $second pnp_05v5 w0p68 tt.lut]
    catch {::ilot::lut::compare $first $second} missing
    list $changed \
        [string equal $missing "[file join $second pnp_05v5 w0p68 tt.lut]: is missing, but [file join $first pnp_05v5 w0p68 tt.lut] exists"]
} -output * -match glob -result {{pnp_05v5/w0p68/tt.lut line 15 column vbe: */tt.lut has 0.69, */tt.lut has 0.691} 1}

finish
