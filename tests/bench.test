# Testbench runner

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib bench.tcl]
set cases [file join $root tests cases bench]
set limits [file join $cases bench.limits.toml]
set hand_file [file join $root tests cases rx_icmfb.sizing.tcl]
set benches {ac cmstep noise offset}
set corner_params {vdd vcm cload ccm cnode csns vstep iref}

# Return the error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Make a build folder with the hand sizing, the stand-in block and the test decks
proc make_build {name} {
    set build [makeDirectory $name]
    file copy -force $::hand_file [file join $build sizing.tcl]
    file mkdir [file join $build xschem]
    foreach file [glob -directory $::cases *.spice] {
        file copy -force $file [file join $build xschem]
    }
    return $build
}

# Put a fake ngspice first on PATH that runs a shell body picked by bench/run, as a case pattern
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

# Return the shell body that prints the good figures of a bench
proc good {bench} {
    return [dict get {
        ac {echo 'gain_db = 60'; echo 'ugb_mhz = 100'; echo 'pm_deg = 65'; echo 'idd_ua = 230'}
        cmstep {echo 'settle_ns = 15'}
        noise {echo 'vn_nv = 8'}
        offset {echo 'vos_mv = 0.5'}
    } $bench]
}

# Run the bench procedure and return its status and result or error
proc bench_run {arguments} {
    set status [catch {::ilot::bench::run [::ilot::bench::options $arguments]} result]
    return [list $status $result]
}

# Return the table lines that begin with a word
proc lines_of {text word} {
    lsearch -all -inline [split $text \n] "$word *"
}

puts "judging worst values and margins"

test bench-1.1 {a min row takes the least value, in both orders} -body {
    set row {name gain min 50}
    list [::ilot::bench::worst $row {{tt 60} {ss_hot 55}}] [::ilot::bench::worst $row {{tt 55} {ss_hot 60}}]
} -result {{ss_hot 55} {tt 55}}

test bench-1.2 {a max row takes the greatest value, in both orders} -body {
    set row {name settle max 20}
    list [::ilot::bench::worst $row {{tt 15} {ss_hot 18}}] [::ilot::bench::worst $row {{tt 18} {ss_hot 15}}]
} -result {{ss_hot 18} {tt 18}}

test bench-1.3 {a row with both limits takes the value farther from the middle, in both orders} -body {
    set row {name offset min -10 max 10}
    set skewed {name window min -10 max 20}
    list [::ilot::bench::worst $row {{tt -3} {ss_hot 2}}] [::ilot::bench::worst $row {{tt 2} {ss_hot -3}}] \
        [::ilot::bench::worst $skewed {{tt -4} {ss_hot 13}}] [::ilot::bench::worst $skewed {{tt 13} {ss_hot -4}}]
} -result {{tt -3} {ss_hot -3} {tt -4} {ss_hot -4}}

test bench-1.4 {a value just past each limit fails and one just inside passes} -body {
    set results {}
    foreach {row value} {
        {min 50} 49.99  {min 50} 50.01
        {max 20} 20.01  {max 20} 19.99
        {min -10 max 10} -10.01  {min -10 max 10} 10.01  {min -10 max 10} 9.99
    } {
        lappend results [expr {[::ilot::bench::margin $row $value] >= 0}]
    }
    set results
} -result {0 1 0 1 0 0 1}

test bench-1.5 {the samples give mean and sample sigma, and a row over samples is judged at mean +- 3 sigma alone} -body {
    lassign [::ilot::bench::statistics {-1 1 3}] mean sigma
    set row {name offset min -10 max 10 samples 3 statistic 3sigma}
    set ends [::ilot::bench::row_candidates $row {tt 0.5 ss_hot 9.5} {tt {-1 1 3}}]
    list $mean $sigma [lmap candidate $ends {list [lindex $candidate 0] [format %.3f [lindex $candidate 1]]}] \
        [lindex [::ilot::bench::worst $row $ends] 0]
} -result {1.0 2.0 {{{tt mean-3sigma} -5.000} {{tt mean+3sigma} 7.000}} {tt mean+3sigma}}

test bench-1.6 {a row over samples without any has no candidate, and a plain row never takes the samples} -body {
    set corners {tt 0.05 ss 0.07}
    set samples {tt {2 3 4}}
    list [::ilot::bench::row_candidates {name trim_error_mismatch max 0.5 samples 20 statistic 3sigma} $corners {}] \
        [::ilot::bench::row_candidates {name trim_error_mismatch max 0.5 samples 20 statistic 3sigma} $corners {tt {}}] \
        [::ilot::bench::row_candidates {name trim_error max 0.5} $corners $samples] \
        [::ilot::bench::row_candidates {name every max 5 samples 3} $corners $samples]
} -result {{} {} {{tt 0.05} {ss 0.07}} {{{tt sample 1} 2} {{tt sample 2} 3} {{tt sample 3} 4}}}

test bench-1.7 {a row with at takes every combination at each corner, and only the runs under it} -body {
    set row {name startup min 1 at {temp {0 70} vdd 3.0}}
    set combinations [::ilot::bench::combinations $row]
    set corner {name ss process ss vdd 2.97 temp 27 params {Cload 1e-12 vcm 1.65}}
    set moved [::ilot::bench::at_corner $corner {temp 0 cload 2p}]
    list $combinations [lmap combination $combinations {::ilot::bench::where ss $combination}] \
        [dict get $moved temp] [dict get $moved params] [::ilot::bench::combinations {name plain min 1}] \
        [::ilot::bench::row_candidates {name startup min 1 at {temp {0 70}}} {ss 1.3 {ss temp=0} 1.18 {ss temp=70} 1.5} {}]
} -result {{{temp 0 vdd 3.0} {temp 70 vdd 3.0}} {{ss temp=0 vdd=3.0} {ss temp=70 vdd=3.0}} 0 {vcm 1.65 cload 2p} {{}}\
    {{{ss temp=0} 1.18} {{ss temp=70} 1.5}}}

test bench-1.8 {a row with a garbled at, a garbled sample count, or both samples and at fails naming the row} -body {
    set folder [makeDirectory bad_rows]
    set results {}
    foreach line {{at = {temp = ["hot"]}} {at = {exp = [1]}} {samples = 1} {samples = 20
at = {temp = [0]}}} {
        set file [spill [file join $folder rows.toml] "\[\[spec\]\]\nname = \"startup\"\nfigure = \"startup.core_ua\"\nmin = 1\n$line\n"]
        lappend results [lindex [split [message_of {::ilot::bench::spec_rows $file}] :] 1]
    }
    set results
} -result {{ row 'startup' gives temp = 'hot' in at, not a number} { row 'startup' has the condition 'exp' in at, which bench can't set}\
    { row 'startup' has samples = '1', not a whole number of at least 2} { row 'startup' has both samples and at, which bench can't judge together}}

puts "parsing logs"

test bench-2.1 {a log parses, keeping the last value, a plot prefix, trailing words and a zero imaginary part} -body {
    set log [join {
        "Circuit: * test"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        "gain_db = 10"
        "ac1.gain_db = 6.265e+01"
        "tdelay              =  1.5e-09 targ=  2.0e-09 trig=  5.0e-10"
        "ugb_mhz = 1.038e+02,0.000000e+00"
        "Reference value :  0.00000e+00"
    } \n]
    ::ilot::bench::parse run.log $log {gain_db}
} -result {gain_db 6.265e+01 tdelay 1.5e-09 ugb_mhz 1.038e+02}

test bench-2.2 {a run that prints no value for a figure of its row fails} -body {
    message_of {::ilot::bench::parse run.log "ugb_mhz = 100\n" {gain_db}}
} -result {run.log: no value printed for the figure 'gain_db'}

test bench-2.3 {a run that prints no figure at all fails} -body {
    message_of {::ilot::bench::parse run.log "Circuit: * test\nNote: done\n" {}}
} -result {run.log: no figure printed (no 'name = number' line)}

test bench-2.4 {garbled values fail} -body {
    lmap value {1.2.3 12k 0x10 {} 1e5e3} {
        message_of {::ilot::bench::parse run.log "vos_mv = $value\n" {}}
    }
} -result {{run.log: figure 'vos_mv' has the value '1.2.3', not a finite number} {run.log: figure 'vos_mv' has the value '12k', not a finite number} {run.log: figure 'vos_mv' has the value '0x10', not a finite number} {run.log: figure 'vos_mv' has the value '', not a finite number} {run.log: figure 'vos_mv' has the value '1e5e3', not a finite number}}

test bench-2.5 {non-finite values and a failed measure fail} -body {
    lmap value {nan -nan inf 1e999 failed} {
        message_of {::ilot::bench::parse run.log "vos_mv = $value\n" {}}
    }
} -result {{run.log: figure 'vos_mv' has the value 'nan', not a finite number} {run.log: figure 'vos_mv' has the value '-nan', not a finite number} {run.log: figure 'vos_mv' has the value 'inf', not a finite number} {run.log: figure 'vos_mv' has the value '1e999', not a finite number} {run.log: figure 'vos_mv' has the value 'failed', not a finite number}}

test bench-2.6 {an error, a fatal message or an abort fails even beside good figures} -body {
    lmap line {
        "Error: no such vector v(nout)"
        "Fatal error: Pclm = -1.2 is not positive."
        "simulation(s) aborted"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09"
    } {
        message_of {::ilot::bench::parse run.log "vos_mv = 1\n$line\n" {}}
    }
} -result {{run.log: ngspice failed: Error: no such vector v(nout)} {run.log: ngspice failed: Fatal error: Pclm = -1.2 is not positive.} {run.log: ngspice failed: simulation(s) aborted} {run.log: ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 1e-09}}

test bench-2.7 {an empty log fails} -body {
    message_of {::ilot::bench::parse run.log "\n" {}}
} -result {run.log: ngspice wrote no output}

puts "reading and writing decks"

test bench-3.1 {a deck loses its own models, its copy of the block and its .end} -body {
    lassign [::ilot::bench::read_deck [file join $cases bench_offset.spice] rx_icmfb {rx_icmfb rx_icmfb_pair} $corner_params] title body
    list $title [regexp -line -nocase {^\.(lib|include|subckt|ends|end)\M} $body] [regexp {rshort} $body] \
        [lindex [split $body \n] 0] [lindex [split $body \n] end]
} -result {{* Offset of rx_icmfb in unity feedback} 0 0 {x1 vdd 0 ibias inp out out rx_icmfb} .endc}

test bench-3.2 {a continuation line joins its line} -body {
    lassign [::ilot::bench::read_deck [file join $cases bench_cmstep.spice] rx_icmfb {} $corner_params] title body
    lsearch -inline [split $body \n] vinp*
} -result {vinp inp 0 dc {vcm}}

test bench-3.3 {a deck that sets a corner parameter, the temperature or a seed fails} -body {
    set folder [makeDirectory own_settings]
    set results {}
    foreach line {".param vcm=1.2" ".PARAM gain=2 Vdd=3" ".temp 85" ".options seed=4" "setseed 3"} {
        set file [spill [file join $folder deck.spice] "* own settings\nx1 a b c d e f rx_icmfb\n$line\n.end\n"]
        lappend results [lindex [split [message_of {::ilot::bench::read_deck $file rx_icmfb {} $corner_params}] :] 1]
    }
    set results
} -result {{ defines .param vcm, which the corner sets} { defines .param Vdd, which the corner sets} { sets its own temperature ('.temp 85'), which the corner sets} { sets its own seed ('.options seed=4'), which the sample sets} { sets its own seed ('setseed 3'), which the sample sets}}

test bench-3.4 {a deck that does not instantiate the block fails} -body {
    set file [spill [file join [makeDirectory no_block] deck.spice] "* no block\nx1 a b other\n.end\n"]
    message_of {::ilot::bench::read_deck $file rx_icmfb {} $corner_params}
} -match glob -result {*/deck.spice: does not instantiate rx_icmfb}

test bench-3.5 {a sample's deck loads the mismatch section with its seed, a corner's deck only the process} -body {
    set corner {name ss_hot process ss vdd 2.97 temp 85 params {vcm 1.65 iref 1e-05}}
    set nominal [::ilot::bench::deck "* title" "ac at ss_hot" /kit/sky130.lib.spice $corner /b/rx_icmfb.spice "x1 body"]
    set sample [::ilot::bench::deck "* title" "offset at tt_s3" /kit/sky130.lib.spice $corner /b/rx_icmfb.spice "x1 body" 110003]
    list $nominal $sample
} -result [list "* title (ac at ss_hot)\n.lib /kit/sky130.lib.spice ss\n.temp 85\n.param vdd=2.97\n.param vcm=1.65\n.param iref=1e-05\n.include /b/rx_icmfb.spice\n\nx1 body\n.end\n" \
    "* title (offset at tt_s3, seed 110003)\n.lib /kit/sky130.lib.spice ss_mm\n.option seed=110003\n.temp 85\n.param vdd=2.97\n.param vcm=1.65\n.param iref=1e-05\n.include /b/rx_icmfb.spice\n\nx1 body\n.end\n"]

puts "picking corners, seeds and options"

test bench-4.1 {a corner name that the limits file lacks fails, naming the known ones} -body {
    message_of {::ilot::bench::pick_corners $limits {tt nokit_hot}}
} -match glob -result {*bench.limits.toml: no corner or process named 'nokit_hot' (corners: tt ss_hot ss_cold ff_hot ff_cold; processes: tt ss ff)}

test bench-4.2 {process names expand, full names are taken, and repeats are dropped} -body {
    lmap corner [::ilot::bench::pick_corners $limits {ff_cold ss tt ss_hot}] {dict get $corner name}
} -result {ff_cold ss_hot ss_cold tt}

test bench-4.3 {sample seeds are fixed and distinct, and differ between run seeds} -body {
    set first [lmap index [lsearch -all [lrepeat 40 x] x] {::ilot::bench::sample_seed 11 [expr {$index + 1}]}]
    set again [lmap index [lsearch -all [lrepeat 40 x] x] {::ilot::bench::sample_seed 11 [expr {$index + 1}]}]
    set other [lmap index [lsearch -all [lrepeat 40 x] x] {::ilot::bench::sample_seed 12 [expr {$index + 1}]}]
    list [lindex $first 0] [lindex $first end] [expr {$first eq $again}] [llength [lsort -unique $first]] \
        [llength [lsort -unique [concat $first $other]]]
} -result {110001 110040 1 40 80}

test bench-4.4 {options read brace words from a shell and refuse bad counts} -body {
    set options [::ilot::bench::options {b -corners "{tt" "ss}" -mc 4 -seed 11 -jobs 2 -schematic}]
    set results [list [dict get $options corners] [dict get $options benches] [dict get $options schematic]]
    foreach arguments {{b -mc 1} {b -mc -2} {b -seed x} {b -seed 100000} {b -jobs 0}} {
        lappend results [message_of {::ilot::bench::check_counts [::ilot::bench::options $arguments]}]
    }
    lappend results [message_of {::ilot::bench::options {b -mc}}]
    set results
} -result {{tt ss} {} 1 {-mc takes 0 or 2 to 9999 samples (a sigma needs two), not '1'} {-mc takes 0 or 2 to 9999 samples (a sigma needs two), not '-2'} {-seed takes an integer from 0 to 99999, not 'x'} {-seed takes an integer from 0 to 99999, not '100000'} {-jobs takes a positive integer, not '0'} {-mc needs a value; usage: tclsh ilot.tcl bench build/B ?-corners {every corner of the limits file}? -mc N -seed S ?-limits FILE? ?-benches {ac cmstep noise offset}? ?-jobs N? ?-schematic?}}

test bench-4.5 {the extracted netlist beside the build is taken unless -schematic asks otherwise} -body {
    set base [makeDirectory netlists]
    set build [file join $base rx_icmfb]
    file mkdir [file join $build xschem] [file join $base extracted]
    spill [file join $build xschem rx_icmfb.spice] ""
    set before [lindex [::ilot::bench::pick_netlist $build rx_icmfb 0] 1]
    spill [file join $base extracted rx_icmfb.spice] ""
    list $before [lindex [::ilot::bench::pick_netlist $build rx_icmfb 0] 1] [lindex [::ilot::bench::pick_netlist $build rx_icmfb 1] 1]
} -result {schematic {extracted layout} schematic}

puts "running the benches on a fake ngspice"
set build [make_build bench_build]

test bench-5.1 {the table gives each corner, the worst corner and the samples, and a failing row does not fail the run} -body {
    fake_ngspice [list \
        ac/tt {echo 'gain_db = 60'; echo 'idd_ua = 230'} \
        ac/ss_hot {echo 'gain_db = 55'; echo 'idd_ua = 240'} \
        ac/ss_cold {echo 'gain_db = 58'; echo 'idd_ua = 235'} \
        cmstep/ss_cold {echo 'settle_ns = 21'} \
        cmstep/* {echo 'settle_ns = 18'} \
        noise/* [good noise] \
        offset/tt {echo 'vos_mv = -0.5'} \
        offset/ss_hot {echo 'vos_mv = 0.2'} \
        offset/ss_cold {echo 'vos_mv = 0.7'} \
        offset/tt_s1 {echo 'vos_mv = -1'} \
        offset/tt_s2 {echo 'vos_mv = 1'} \
        offset/tt_s3 {echo 'vos_mv = 3'}]
    lassign [bench_run [list $build -corners {tt ss} -mc 3 -seed 11 -limits $limits]] status result
    lassign $result text failed count
    list $status $failed $count \
        [lines_of $text ac.gain_db] [lines_of $text cmstep.settle_ns] [lines_of $text offset.vos_mv] \
        [lines_of $text settle] [lines_of $text offset] [lines_of $text rows]
} -cleanup {
    real_ngspice
} -result [list 0 settle 15 \
    {{ac.gain_db                  60          55          58  ss_hot}} \
    {{cmstep.settle_ns            18          18          21  ss_cold}} \
    {{offset.vos_mv             -0.5         0.2         0.7  -} {offset.vos_mv      tt             3           1           2          -5           7}} \
    {{settle           cmstep.settle_ns   <= 20 ns         ss_cold                       21          -1  FAIL}} \
    {{offset           offset.vos_mv      -10 to 10 mV     tt mean+3sigma                 7           3  PASS (3 of 40 samples)}} \
    {{rows not measured by these benches: area (rx_icmfb.area_um2)}}]

test bench-5.2 {every value lands in values.csv} -body {
    set csv [split [string trim [slurp [file join $build bench values.csv]]] \n]
    list [llength $csv] [lindex $csv 0] [lsearch -inline $csv offset,tt_s2,*]
} -result {19 bench,run,corner,seed,figure,value offset,tt_s2,tt,110002,vos_mv,1}

test bench-5.3 {every crashed run is named and the run fails} -body {
    fake_ngspice [list \
        ac/ss_hot {echo 'gain_db = 60'; exit 3} \
        offset/tt_s2 {echo 'Error: unknown subckt rx_icmfb'; echo 'vos_mv = 0'} \
        ac/* [good ac] cmstep/* [good cmstep] noise/* [good noise] offset/* [good offset]]
    lassign [bench_run [list $build -corners {tt ss_hot} -mc 2 -seed 11 -limits $limits]] status message
    list $status [lindex [split $message \n] 0] [llength [split $message \n]] \
        [string match "*/ac/ss_hot/bench.spice: ngspice exited with status 3 (see */ac/ss_hot/bench.log)" [lindex [split $message \n] 1]] \
        [string match "*/offset/tt_s2/bench.log: ngspice failed: Error: unknown subckt rx_icmfb" [lindex [split $message \n] 2]]
} -cleanup {
    real_ngspice
} -result {1 {2 of 10 runs failed:} 3 1 1}

test bench-5.4 {a figure that one corner leaves out fails the run} -body {
    fake_ngspice [list \
        ac/ff_hot {echo 'gain_db = 60'; echo 'idd_ua = 230'} \
        ac/* [good ac]]
    lassign [bench_run [list $build -corners {tt ff_hot} -benches ac -limits $limits]] status message
    list $status [regsub -all {/\S+/bench_build} $message BUILD]
} -cleanup {
    real_ngspice
} -result {1 {2 of 2 runs failed:
BUILD/bench/ac/ff_hot/bench.log: no value printed for the figure 'ugb_mhz', which other runs of ac print
BUILD/bench/ac/ff_hot/bench.log: no value printed for the figure 'pm_deg', which other runs of ac print}}

test bench-5.5 {a run with no output and one printing a garbled value fail} -body {
    fake_ngspice [list \
        noise/tt {exit 0} \
        noise/ss_hot {echo 'vn_nv = 8.1.2'} \
        noise/* [good noise]]
    lassign [bench_run [list $build -corners {tt ss_hot ff_hot} -benches noise -limits $limits]] status message
    list $status [regsub -all {/\S+/bench_build} $message BUILD]
} -cleanup {
    real_ngspice
} -result {1 {2 of 3 runs failed:
BUILD/bench/noise/tt/bench.log: ngspice wrote no output
BUILD/bench/noise/ss_hot/bench.log: figure 'vn_nv' has the value '8.1.2', not a finite number}}

test bench-5.6 {the same seed writes the same distinct seeds into the sample decks} -body {
    fake_ngspice [list offset/* [good offset]]
    set seen {}
    foreach attempt {1 2} {
        bench_run [list $build -corners tt -mc 4 -seed 11 -benches offset -limits $limits]
        set seeds {}
        foreach index {1 2 3 4} {
            regexp -line {^\.option seed=(\d+)$} [slurp [file join $build bench offset tt_s$index bench.spice]] -> seed
            lappend seeds $seed
        }
        lappend seen $seeds
    }
    list [lindex $seen 0] [expr {[lindex $seen 0] eq [lindex $seen 1]}] \
        [regexp {seed} [slurp [file join $build bench offset tt bench.spice]]]
} -cleanup {
    real_ngspice
} -result {{110001 110002 110003 110004} 1 0}

test bench-5.7 {the pool never runs more than -jobs decks at once} -body {
    set record [file join [makeDirectory pool] record]
    fake_ngspice [list offset/* "echo start \$(date +%s%N) >> $record; sleep 0.3; echo stop \$(date +%s%N) >> $record; [good offset]"]
    bench_run [list $build -corners tt -mc 6 -seed 11 -benches offset -limits $limits -jobs 2]
    set events {}
    foreach line [split [string trim [slurp $record]] \n] {
        lassign $line kind time
        lappend events [list $time [expr {$kind eq "start" ? 1 : -1}]]
    }
    set running 0
    set peak 0
    # Count a stop before a start at the same instant
    foreach event [lsort -integer -index 0 [lsort -integer -index 1 $events]] {
        incr running [lindex $event 1]
        set peak [expr {max($peak, $running)}]
    }
    list [llength $events] [expr {$peak <= 2}] [expr {$peak == min(2, [::ilot::bench::processors])}] \
        [expr {$::ilot::run::state(peak) <= 2}]
} -cleanup {
    real_ngspice
} -result {14 1 1 1}

test bench-5.8 {a missing deck fails before any run} -body {
    set bare [make_build bench_bare]
    file delete [file join $bare xschem bench_noise.spice]
    message_of {::ilot::bench::run [::ilot::bench::options [list $bare -corners tt -limits $limits]]}
} -match glob -result {*/xschem/bench_noise.spice: no deck for the bench noise (the benches of */bench_bare are ac, cmstep, noise, offset)}

test bench-5.9 {samples without a bench that judges a row over samples fail} -body {
    message_of {::ilot::bench::run [::ilot::bench::options [list $build -corners tt -mc 3 -benches ac -limits $limits]]}
} -result {-mc 3 asks for mismatch samples, but none of the benches (ac) judges a row over samples (the rows over samples are offset (offset.vos_mv))}

test bench-5.10 {the command exits 0 on a failing row and 1 on a failed run} -body {
    set results {}
    foreach settle {21 garbled} {
        fake_ngspice [list cmstep/* "echo 'settle_ns = $settle'"]
        set status [catch {exec [info nameofexecutable] [file join $root ilot.tcl] bench $build -corners tt \
            -benches cmstep -limits $limits 2>@1} output]
        real_ngspice
        regsub {\nchild process exited abnormally$} $output {} output
        lappend results $status [lindex [split $output \n] end]
    }
    regsub -all {/\S+/bench_build} $results BUILD
} -result {0 {bench: 1 runs in * s, rows failing: settle} 1 {BUILD/bench/cmstep/tt/bench.log: figure 'settle_ns' has the value 'garbled', not a finite number}} -match glob

puts "writing the summary of a run"
package require json

# Return a summary file as a dict, after python has read it as strict JSON
proc read_summary {file} {
    exec python3 -c {import json, sys; json.load(open(sys.argv[1]), parse_constant=lambda name: sys.exit(name))} $file
    ::json::json2dict [slurp $file]
}

# The fake figures of a run at tt and ss_hot with three samples
set summary_choices [list \
    ac/tt {echo 'gain_db = 60'; echo 'idd_ua = 230'} \
    ac/ss_hot {echo 'gain_db = 55'; echo 'idd_ua = 240'} \
    cmstep/tt {echo 'settle_ns = 18'} \
    cmstep/ss_hot {echo 'settle_ns = 21'} \
    noise/* [good noise] \
    offset/tt_s1 {echo 'vos_mv = -1'} \
    offset/tt_s2 {echo 'vos_mv = 1'} \
    offset/tt_s3 {echo 'vos_mv = 3'} \
    offset/* {echo 'vos_mv = 0.2'}]

test bench-5.11 {the summary holds the command, the netlist, every figure, the samples and each row's worst and verdict} -body {
    set summarized [make_build bench_summary]
    fake_ngspice $summary_choices
    bench_run [list $summarized -corners {tt ss_hot} -mc 3 -seed 11 -limits $limits]
    set summary [read_summary [file join $summarized bench summary.json]]
    set rows {}
    foreach row [dict get $summary rows] {
        if {[dict get $row measured]} {
            lappend rows [list [dict get $row name] [dict get $row where] [dict get $row worst] [dict get $row verdict]]
        } else {
            lappend rows [list [dict get $row name] unmeasured]
        }
    }
    list [dict get $summary format] [dict get $summary block] \
        [string match "tclsh ilot.tcl bench */bench_summary -corners {tt ss_hot} -mc 3 -seed 11 -limits tests/cases/bench/bench.limits.toml" \
            [dict get $summary command]] \
        [expr {[dict get $summary netlist] eq [file join $summarized xschem rx_icmfb.spice]}] [dict get $summary netlist_kind] \
        [dict get $summary corners] [dict get $summary mc] [dict get $summary seed] [dict get $summary sample_seeds] \
        [dict get $summary runs] [dict get $summary figures ac.gain_db corners] [dict get $summary figures offset.vos_mv samples] \
        $rows [dict get $summary failed] [lsort [lmap path [dict keys [dict get $summary inputs]] {file tail $path}]] \
        [dict get $summary sample_benches] [dict get $summary not_run]
} -cleanup {
    real_ngspice
} -result {1 rx_icmfb 1 1 schematic {tt ss_hot} 3 11 {110001 110003} 11 {tt 60 ss_hot 55} {tt {-1 1 3}}\
    {{gain ss_hot 55 PASS} {supply ss_hot 240 PASS} {settle ss_hot 21 FAIL} {offset {tt mean+3sigma} 7 PASS} {noise tt 8 PASS} {area unmeasured}}\
    settle {bench.limits.toml rx_icmfb.spice sizing.tcl} offset {}}

test bench-5.12 {a run that fails leaves no summary, and a run on the extracted netlist names it} -body {
    set summarized [file join [temporaryDirectory] bench_summary]
    fake_ngspice [list ac/ss_hot {exit 3} {*}$summary_choices]
    set failed [lindex [bench_run [list $summarized -corners {tt ss_hot} -mc 3 -seed 11 -limits $limits]] 0]
    set left [glob -nocomplain -tails -directory [file join $summarized bench] summary*]
    real_ngspice

    # Stand the schematic in for the extracted netlist beside the build
    file mkdir [file join [temporaryDirectory] extracted]
    file copy -force [file join $summarized xschem rx_icmfb.spice] [file join [temporaryDirectory] extracted rx_icmfb.spice]
    fake_ngspice $summary_choices
    bench_run [list $summarized -corners tt -limits $limits -benches ac]
    set summary [read_summary [file join $summarized bench summary.json]]
    list $failed $left [dict get $summary netlist_kind] [file tail [file dirname [dict get $summary netlist]]] \
        [dict get $summary mc] [dict get $summary sample_seeds] [dict keys [dict get $summary figures]]
} -cleanup {
    real_ngspice
    file delete -force [file join [temporaryDirectory] extracted]
} -result {1 {} {extracted layout} extracted 0 {} {ac.gain_db ac.idd_ua}}

test bench-5.13 {without -corners the run takes every corner of the limits file, in its order} -body {
    set every [make_build bench_every]
    fake_ngspice [list noise/* [good noise]]
    lassign [bench_run [list $every -benches noise -limits $limits]] status result
    set summary [read_summary [file join $every bench summary.json]]
    list $status [dict get $summary corners] [lsort [glob -tails -directory [file join $every bench noise] *]] \
        [string match "tclsh ilot.tcl bench */bench_every -mc 0 -seed 0 -limits tests/cases/bench/bench.limits.toml -benches {noise}" \
            [dict get $summary command]]
} -cleanup {
    real_ngspice
} -result {0 {tt ss_hot ss_cold ff_hot ff_cold} {ff_cold ff_hot ss_cold ss_hot tt} 1}

puts "judging a row over samples in a run without samples, and keeping the summary of a run with samples"

# Run the bench command in its own process and return its exit status and output
proc ilot_bench {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root ilot.tcl] bench {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Return the mc of a build's summary, or "none" when the file is not there
proc summary_mc {build {name summary.json}} {
    set file [file join $build bench $name]
    expr {[file isfile $file] ? [dict get [read_summary $file] mc] : "none"}
}

test bench-8.1 {bench -mc 0 leaves the offset row not run instead of passing it on the nominal value, and exits 1} -body {
    set bare [make_build bench_no_samples]
    fake_ngspice $summary_choices
    lassign [ilot_bench $bare -corners tt -mc 0 -seed 11 -limits $limits] status output
    set row [lsearch -inline [dict get [read_summary [file join $bare bench summary.json]] rows] {*name offset*}]
    list $status [lines_of $output offset] [lindex [split $output \n] end] [regexp {PASS \(0 of} $output] \
        [dict get $row measured] [dict get $row not_run] [dict get [read_summary [file join $bare bench summary.json]] not_run]
} -cleanup {
    real_ngspice
} -result {1 {{offset           offset.vos_mv      -10 to 10 mV     -                              -           -  not run (no samples)}}\
    {ilot: 1 binding row was not run, so nothing judged it: offset (over 40 mismatch samples, and the run took none)} 0 false {no samples} offset}

test bench-8.2 {a stretch row over samples that was not run does not fail the command} -body {
    set bare [make_build bench_no_samples_stretch]
    set stretched [spill [file join $bare stretched.limits.toml] \
        [string map {{statistic = "3sigma"} "statistic = \"3sigma\"\nstretch = true"} [slurp $limits]]]
    fake_ngspice $summary_choices
    lassign [ilot_bench $bare -corners tt -mc 0 -limits $stretched] status output
    list $status [regexp -line {^offset .* not run \(no samples, stretch\)$} $output] [lindex [split $output \n] end]
} -cleanup {
    real_ngspice
} -match glob -result {0 1 {bench: 4 runs in * s, every measured row passes}}

test bench-8.3 {a run without samples after one with samples keeps its summary and writes its own beside it} -body {
    set ordered [make_build bench_samples_first]
    fake_ngspice $summary_choices
    lassign [ilot_bench $ordered -corners tt -mc 3 -seed 11 -limits $limits] first
    lassign [ilot_bench $ordered -corners tt -mc 0 -seed 11 -limits $limits] second output
    set kept [read_summary [file join $ordered bench summary.json]]
    list $first $second [summary_mc $ordered] [dict get $kept figures offset.vos_mv samples] \
        [summary_mc $ordered summary_no_samples.json] \
        [string match "bench: kept */bench_samples_first/bench/summary.json, the summary of the earlier run with 3 samples\
            (`tclsh ilot.tcl bench * -mc 3 -seed 11 *`), because this run took no samples; this run's summary is\
            */bench_samples_first/bench/summary_no_samples.json" [lsearch -inline [split $output \n] "bench: kept*"]]
} -cleanup {
    real_ngspice
} -result {0 1 3 {tt {-1 1 3}} 0 1}

test bench-8.4 {a run with samples after one without replaces its summary, and a later one leaves no summary beside it} -body {
    set ordered [make_build bench_samples_last]
    fake_ngspice $summary_choices
    lassign [ilot_bench $ordered -corners tt -mc 0 -seed 11 -limits $limits] first
    set before [summary_mc $ordered]
    lassign [ilot_bench $ordered -corners tt -mc 3 -seed 11 -limits $limits] second
    set after [list [summary_mc $ordered] [summary_mc $ordered summary_no_samples.json]]
    ilot_bench $ordered -corners tt -mc 0 -seed 11 -limits $limits
    lassign [ilot_bench $ordered -corners tt -mc 2 -seed 11 -limits $limits] third
    list $first $before $second $after $third [summary_mc $ordered] [summary_mc $ordered summary_no_samples.json]
} -cleanup {
    real_ngspice
} -result {1 0 0 {3 none} 0 2 none}

puts "running the sensor's own benches, startup at 0 and 70 C and sweep over mismatch, on a fake ngspice"

# Make a sensor build from the datasheet's fixture and the startup deck beside it
proc make_sensor {name} {
    set build [makeDirectory $name]
    set fixture [file join $::root tests cases tsense_datasheet]
    file copy -force [file join $fixture sizing.tcl] $build
    file mkdir [file join $build xschem]
    file copy -force [file join $fixture probe_tsense.spice] [file join $fixture bench_startup.spice] [file join $build xschem]

    # Retitle the sweep deck as the writer now titles it, because ngspice echoes the title and "error" in it reads as a crash
    spill [file join $build xschem bench_sweep.spice] \
        [string map {{Temperature error of} {Temperature reading of}} [slurp [file join $fixture bench_sweep.spice]]]
    return $build
}

# The sensor's figures: the start-up current grows with temperature and corner, each sample's error is its index in C
set sensor_choices {
    startup/tt_temp_0 {echo 'core_ua = 1.36'}
    startup/tt_temp_70 {echo 'core_ua = 1.73'}
    startup/ss_temp_0 {echo 'core_ua = 1.18'}
    startup/ss_temp_70 {echo 'core_ua = 1.50'}
    startup/ff_temp_0 {echo 'core_ua = 1.61'}
    startup/ff_temp_70 {echo 'core_ua = 2.05'}
    sweep/tt {echo 'error_c = 0.054'; echo 'idd_ua = 5.96'}
    sweep/ss {echo 'error_c = 0.065'; echo 'idd_ua = 5.10'}
    sweep/ff {echo 'error_c = 0.058'; echo 'idd_ua = 7.03'}
    sweep/tt_s1 {echo 'error_c = 1'; echo 'idd_ua = 5.8'}
    sweep/tt_s2 {echo 'error_c = 2'; echo 'idd_ua = 5.9'}
    sweep/tt_s3 {echo 'error_c = 3'; echo 'idd_ua = 6.0'}
}

test bench-9.1 {bench on a sensor with no option takes its own startup and sweep benches, not the OTA's} -body {
    set sensor [make_sensor sensor_own]
    fake_ngspice $sensor_choices
    lassign [ilot_bench $sensor] status output
    set decks [lsort [glob -tails -directory [file join $sensor bench] */*]]
    list $status [regexp {bench_ac|no deck} $output] $decks \
        [regexp -line {^startup +startup\.core_ua +>= 1 uA +ss temp=0 +1\.18 +0\.18 +PASS$} $output] \
        [regexp -line {^trim_error +sweep\.error_c +<= 0\.5 C +ss +0\.065 +0\.435 +PASS \(stretch\)$} $output] \
        [regexp -line {^trim_error_mismatch +sweep\.error_c +<= 0\.5 C +- +- +- +not run \(no samples, stretch\)$} $output] \
        [regexp -line {^\.temp 70$} [slurp [file join $sensor bench startup ss_temp_70 bench.spice]]] \
        [regexp -line {^\.temp 27$} [slurp [file join $sensor bench sweep ss bench.spice]]] \
        [lindex [split $output \n] end]
} -cleanup {
    real_ngspice
} -match glob -result {0 0 {startup/ff_temp_0 startup/ff_temp_70 startup/ss_temp_0 startup/ss_temp_70 startup/tt_temp_0 startup/tt_temp_70\
    sweep/ff sweep/ss sweep/tt} 1 1 1 1 1 {bench: 9 runs in * s, every measured row passes}}

test bench-9.2 {the sensor's sweep runs over mismatch samples, and only the row over samples is judged on them} -body {
    set sensor [file join [temporaryDirectory] sensor_own]
    fake_ngspice $sensor_choices
    lassign [ilot_bench $sensor -corners {tt ss} -mc 3 -seed 11] status output
    set deck [slurp [file join $sensor bench sweep tt_s2 bench.spice]]
    set summary [read_summary [file join $sensor bench summary.json]]
    list $status [regexp -line {^\.option seed=110002$} $deck] [regexp -line {^\.lib \S+ tt_mm$} $deck] \
        [regexp -line {^trim_error +sweep\.error_c +<= 0\.5 C +ss +0\.065 } $output] \
        [regexp -line {^trim_error_mismatch +sweep\.error_c +<= 0\.5 C +tt mean\+3sigma +5 +-4\.5 +FAIL \(stretch, 3 of 20 samples\)$} $output] \
        [regexp -line {^supply_current +sweep\.idd_ua +<= 10 uA +tt +5\.96 } $output] \
        [dict get $summary sample_benches] [dict get $summary figures sweep.error_c samples]
} -cleanup {
    real_ngspice
} -result {0 1 1 1 1 1 sweep {tt {1 2 3}}}

test bench-9.3 {samples asked of a sensor bench that judges no row over samples fail, naming the row that does} -body {
    set sensor [file join [temporaryDirectory] sensor_own]
    ilot_bench $sensor -corners tt -mc 3 -benches startup
} -result {1 {ilot: -mc 3 asks for mismatch samples, but none of the benches (startup) judges a row over samples (the rows over samples are trim_error_mismatch (sweep.error_c))}}

puts "running the offset bench at tt with ngspice and the kit's models (about 10 s)"

test bench-6.1 {ngspice runs the corner and two mismatch samples of the stand-in block} -body {
    set real [make_build bench_real]
    lassign [bench_run [list $real -corners tt -mc 2 -seed 11 -benches offset -limits $limits]] status result
    puts [lindex $result 0]
    set values {}
    foreach line [lrange [split [string trim [slurp [file join $real bench values.csv]]] \n] 1 end] {
        lappend values [lindex [split $line ,] end]
    }
    set deck [slurp [file join $real bench offset tt_s2 bench.spice]]
    set checks {}
    foreach pattern {
        {^\* Offset of rx_icmfb in unity feedback \(offset at tt_s2, seed 110002\)$}
        {^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt_mm$}
        {^\.option seed=110002$}
        {^\.temp 27$}
        {^\.param vdd=3\.3$}
        {^\.param iref=1e-05$}
        {^\.include \S+/bench_real/xschem/rx_icmfb\.spice$}
    } {
        lappend checks [regexp -line $pattern $deck]
    }
    list $status [llength $values] [llength [lsort -unique -real $values]] \
        [expr {[lsearch -not -inline -regexp $values {^-?[0-9.e+-]+$}] eq ""}] $checks \
        [slurp [file join $real bench offset tt .spiceinit]]
} -result [list 0 3 3 1 {1 1 1 1 1 1 1} "set ngbehavior=hsa\nset num_threads=1\n"]

test bench-6.2 {the same build run again with -mc 0 leaves the offset row not run, exits 1 and keeps the summary of the samples} -body {
    lassign [ilot_bench $real -corners tt -mc 0 -seed 11 -benches offset -limits $limits] status output
    list $status [regexp -line {^offset +offset\.vos_mv +-10 to 10 mV +- +- +- +not run \(no samples\)$} $output] \
        [summary_mc $real] [llength [dict get [read_summary [file join $real bench summary.json]] figures offset.vos_mv samples tt]] \
        [summary_mc $real summary_no_samples.json] [string match "ilot: 1 binding row was not run*" [lindex [split $output \n] end]]
} -result {1 1 2 2 0 1}

puts "running the sensor's startup and sweep with ngspice, with two mismatch samples of the sweep (about 15 s)"

test bench-6.3 {ngspice runs the sensor's startup at 0 and 70 C, its sweep, and two samples of the sweep} -body {
    set sensor [make_sensor sensor_real]
    lassign [ilot_bench $sensor -corners tt -mc 2 -seed 11] status output
    puts $output
    set values {}
    foreach name {startup trim_error trim_error_mismatch supply_current} {
        regexp -line "^$name +\\S+ +.+? (tt\[^0-9\]*?\\S*) +(\\S+) +(\\S+) +(PASS|FAIL)(.*)$" $output -> where value margin verdict note
        lappend values [list $name [string trim $where] $verdict [string trim $note]]
        dict set figures $name $value
    }
    set samples [dict get [read_summary [file join $sensor bench summary.json]] figures sweep.error_c samples tt]
    list $status $values [expr {[dict get $figures startup] > 1.2 && [dict get $figures startup] < 1.5}] \
        [expr {[dict get $figures trim_error] > 0 && [dict get $figures trim_error] < 0.5}] \
        [llength $samples] [llength [lsort -unique $samples]]
} -match glob -result {0 {{startup {tt temp=0} PASS {}} {trim_error tt PASS (stretch)} {trim_error_mismatch {tt mean+3sigma} * {(stretch, 2 of 20 samples)}} {supply_current tt PASS (stretch)}} 1 1 2 2}

puts "comparing the bench command with signoff sim and with the sizer's noise, on the sized block"
set second [makeDirectory second_opinion]
file copy -force [file join $root tests cases rx_icmfb_block.sizing.tcl] [file join $second sizing.tcl]
exec [info nameofexecutable] [file join $root ilot.tcl] emit xschem $second
set second_table [exec [info nameofexecutable] [file join $root ilot.tcl] bench $second -corners tt -benches {ac noise} -schematic 2>@1]

# Return a figure's tt value from the bench table
proc table_value {figure} {
    if {![regexp -line "^[string map {. \\.} $figure] +(\\S+)" $::second_table -> value]} {
        error "the bench table has no $figure:\n$::second_table"
    }
    return $value
}

test bench-7.1 {the bench command's ac figures at tt agree with signoff sim of the same deck within 1 %} -body {
    set build $second
    set ours {}
    foreach figure {gain_db ugb_mhz pm_deg idd_ua} {
        dict set ours $figure [table_value ac.$figure]
    }
    set config [spill [file join $build second_opinion.toml] [join [list \
        {include = "signoff/rx_icmfb.limits.toml"} {[[cell]]} {name = "rx_icmfb"} {layout = ""} \
        "schematic = \"[file join $build xschem rx_icmfb.spice]\"" {[[bench]]} {name = "ac"} \
        "deck = \"[file join $build xschem bench_ac.spice]\""] \n]\n]
    set here [pwd]
    cd $root
    try {
        set theirs [exec signoff sim $config ac --corner tt --schematic 2>@1]
    } finally {
        cd $here
    }
    set agree {}
    dict for {figure value} $ours {
        if {![regexp "$figure=(\[-+0-9.eE\]+)" $theirs -> other]} {
            error "signoff sim printed no $figure:\n$theirs"
        }
        puts "  $figure: bench $value, signoff sim $other"
        lappend agree [expr {abs($value - $other) <= 0.01 * abs($other)}]
    }
    set agree
} -result {1 1 1 1}

test bench-7.2 {the noise at tt lies within a factor of two of the sizer's 8kT/3gm estimate} -body {
    source [file join $root lib sizing.tcl]
    set predicted [dict get [::ilot::sizing::read [file join $second sizing.tcl]] predictions tt vn_nv]
    set simulated [table_value noise.vn_nv]
    puts "  input noise at 10 MHz: simulated $simulated nV/rtHz, estimated $predicted nV/rtHz"
    expr {$simulated / $predicted > 0.5 && $simulated / $predicted < 2.0}
} -result 1

test bench-5.14 {the mismatch samples run at the sizing's offset corner, at its design corner when it has none, and fail without corners} -body {
    list [::ilot::bench::sample_corner a.tcl {corners {design ss_hot offset tt}}] \
        [::ilot::bench::sample_corner b.tcl {corners {design fs_hot}}] \
        [catch {::ilot::bench::sample_corner c.tcl {block x}} message] [string match "c.tcl: has no corners entry*" $message]
} -result {tt fs_hot 1 1}

finish
