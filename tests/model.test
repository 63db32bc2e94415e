# Behavioural model

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root topologies folded_cascode model.tcl]
set cases [file join $root tests cases model]
set sizing_case [file join $root tests cases rx_icmfb.sizing.tcl]
set limits_file [file join $root signoff rx_icmfb.limits.toml]

# Return the error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Return the figures of a captured log
proc captured {name required} {
    set file [file join $::cases $name]
    return [::ilot::bench::parse $file [slurp $file] $required]
}

# Return the tt corner of the receive block's limits
proc tt_corner {} {
    return [lindex [::ilot::bench::pick_corners $::limits_file tt] 0]
}

# Return the tt figures of the captured ac, swing and fit runs
proc tt_figures {} {
    set figures {}
    dict for {bench names} $::ilot::model::fit_figures {
        set figures [dict merge $figures [captured ${bench}_tt.out $names]]
    }
    return $figures
}

# Make a build with the hand sizing and, when asked, a stand-in extracted netlist
proc make_build {name extracted} {
    set top [makeDirectory $name]
    set build [file join $top rx_icmfb]
    file mkdir $build
    file copy -force $::sizing_case [file join $build sizing.tcl]
    if {$extracted} {
        file mkdir [file join $top extracted]
        spill [file join $top extracted rx_icmfb.spice] ".subckt rx_icmfb vdd vss ibias inp inn out\n.ends\n"
    }
    return $build
}

puts "model: tolerances just inside and just past, errors of both signs"

test model-1.1 {DC gain 0.99 dB under passes, 1.01 dB over fails} -body {
    list [lindex [::ilot::model::judge gain_db 60.0 59.01] 1] [lindex [::ilot::model::judge gain_db 60.0 61.01] 1]
} -result {PASS FAIL}

test model-1.2 {DC gain 1.01 dB under fails, 0.99 dB over passes} -body {
    list [lindex [::ilot::model::judge gain_db 60.0 58.99] 1] [lindex [::ilot::model::judge gain_db 60.0 60.99] 1]
} -result {FAIL PASS}

test model-1.3 {UGB 4.9 % and 5.1 % of each sign} -body {
    lmap model {95.1 94.9 104.9 105.1} {lindex [::ilot::model::judge ugb_mhz 100.0 $model] 1}
} -result {PASS FAIL PASS FAIL}

test model-1.4 {supply current 4.9 % and 5.1 % of each sign} -body {
    lmap model {190.2 189.8 209.8 210.2} {lindex [::ilot::model::judge idd_ua 200.0 $model] 1}
} -result {PASS FAIL PASS FAIL}

test model-1.5 {slew rate 9.9 % and 10.1 % of each sign, both edges} -body {
    concat [lmap model {72.08 71.92 87.92 88.08} {lindex [::ilot::model::judge slew_rise_vus 80.0 $model] 1}] \
        [lmap model {54.06 53.94 65.94 66.06} {lindex [::ilot::model::judge slew_fall_vus 60.0 $model] 1}]
} -result {PASS FAIL PASS FAIL PASS FAIL PASS FAIL}

test model-1.6 {swing limits 49 mV and 51 mV of each sign} -body {
    concat [lmap model {0.069 0.071 -0.029 -0.031} {lindex [::ilot::model::judge swing_low_v 0.02 $model] 1}] \
        [lmap model {3.249 3.251 3.151 3.149} {lindex [::ilot::model::judge swing_high_v 3.2 $model] 1}]
} -result {PASS FAIL PASS FAIL PASS FAIL PASS FAIL}

test model-1.7 {settling 9.9 % and 10.1 % of each sign} -body {
    lmap model {18.02 17.98 21.98 22.02} {lindex [::ilot::model::judge settle_ns 20.0 $model] 1}
} -result {PASS FAIL PASS FAIL}

test model-1.8 {the error is model less extracted, relative where the tolerance is} -body {
    list [format %.4f [lindex [::ilot::model::judge ugb_mhz 100.0 97.0] 0]] \
        [format %.4f [lindex [::ilot::model::judge swing_low_v 0.02 0.05] 0]]
} -result {-0.0300 0.0300}

puts "model: missing and non-finite values"

test model-2.1 {a missing or non-finite value has no error and fails} -body {
    list [::ilot::model::judge settle_ns 20.0 ""] [::ilot::model::judge settle_ns "" 20.0] \
        [::ilot::model::judge settle_ns 20.0 NaN] [::ilot::model::judge ugb_mhz 0.0 90.0]
} -result {{{} {no value}} {{} {no value}} {{} {no value}} {{} {no value}}}

test model-2.2 {a figure without a tolerance is refused} -body {
    message_of {::ilot::model::judge vn_nv 8.0 8.0}
} -result {no tolerance for the figure 'vn_nv'}

test model-2.3 {a slew log that prints only the rising edge fails its parse} -body {
    set file [makeFile "slew_rise_vus = 8.2e+01\nNote: Simulation executed from .control section\n" slew_one_edge.log]
    message_of {::ilot::bench::parse $file [slurp $file] {slew_rise_vus slew_fall_vus}}
} -match glob -result {*slew_one_edge.log: no value printed for the figure 'slew_fall_vus'}

test model-2.4 {the table fails a figure whose model run printed no value} -body {
    set values [dict create settle_ns [dict create tt {15.0 15.2} ss_hot {17.7 {}}]]
    lassign [::ilot::model::table {tt ss_hot} $values] text failed
    list $failed [regexp {Read settling\s+ss_hot\s+17.7\s+none\s+-\s+10 %\s+no value} $text]
} -result {settle_ns 1}

puts "model: the worst corner, unequal errors in both orders"

test model-3.1 {the larger error is worst when it comes first} -body {
    lindex [::ilot::model::worst ugb_mhz {{tt 100 94 -0.06 FAIL} {ss_hot 90 92 0.0222 PASS}}] 0
} -result tt

test model-3.2 {the larger error is worst when it comes last} -body {
    lindex [::ilot::model::worst ugb_mhz {{tt 100 98 -0.02 PASS} {ss_hot 90 96 0.0667 FAIL}}] 0
} -result ss_hot

test model-3.3 {a run with no value is worst over any error} -body {
    lindex [::ilot::model::worst swing_low_v {{tt 0.02 0.5 0.48 FAIL} {ff_cold 0.02 {} {} {no value}}}] 0
} -result ff_cold

test model-3.4 {one corner out of tolerance fails the figure} -body {
    set values [dict create idd_ua [dict create tt {231.7 231.7} ss_hot {231.5 244.0}]]
    lindex [::ilot::model::table {tt ss_hot} $values] 1
} -result idd_ua

puts "model: missing inputs"

test model-4.1 {emit without an extracted netlist names signoff extract} -body {
    set build [make_build no_extracted 0]
    message_of {::ilot::model::emit $build}
} -match glob -result {*extracted/rx_icmfb.spice: no extracted netlist (run signoff extract signoff/rx_icmfb.toml rx_icmfb first)}

test model-4.2 {check without a model names emit model} -body {
    set build [make_build no_model 1]
    message_of {::ilot::model::check $build}
} -match glob -result {*model/rx_icmfb.va: no model (run tclsh ilot.tcl emit model *rx_icmfb first)}

test model-4.3 {a fit without one of its figures fails naming it} -body {
    set figures [dict remove [tt_figures] isc_min_ua]
    message_of {::ilot::model::fit $figures [tt_corner]}
} -result {can't read "isc_min_ua": no such variable}

test model-4.4 {a loop that no two poles can give is refused} -body {
    message_of {::ilot::model::pole_phases 0.5 60}
} -result {no two-pole loop has a gain of 0.5 and 60 degrees of phase margin}

puts "model: the fitted poles against a hand calculation"

# The captured extracted ac run at tt reads 64.845 dB, 100.97 MHz and 65.81 deg.
# A0 = 10^(64.845/20) = 1746.8. With the dominant pole far below the crossover its
# phase there is close to 90 deg, so the second pole takes 180 - 65.81 - 90 = 24.19 deg
# and the gain-bandwidth of the dominant pole is the UGB over cos(24.19 deg):
# 100.97 MHz / 0.9122 = 110.7 MHz, so the dominant pole is 110.7 MHz / 1746.8 = 63.4 kHz.
# A model that halved or doubled the pole would read 31.7 or 126.8 kHz.
test model-5.1 {the emitted gain and dominant pole at tt agree with the hand calculation} -body {
    set fitted [::ilot::model::fit [tt_figures] [tt_corner]]
    set text [::ilot::model::verilog rx_icmfb "tclsh ilot.tcl emit model build/rx_icmfb" extracted [dict create tt $fitted]]
    regexp {gain = ([0-9.e+-]+);} $text -> gain
    regexp {pole1 = ([0-9.e+-]+);} $text -> pole1
    set hand_gain 1746.8
    set hand_pole [expr {100.97e6 / cos(24.19 * acos(-1) / 180) / $hand_gain}]
    list [expr {abs($gain / $hand_gain - 1) < 0.002}] [expr {abs($pole1 / $hand_pole - 1) < 0.02}] \
        [format %.1f [expr {$pole1 / 1e3}]]
} -result {1 1 63.4}

test model-5.2 {the tail current is the short-circuit current averaged over both signs} -body {
    set fitted [::ilot::model::fit [tt_figures] [tt_corner]]
    format %.2f [expr {[dict get $fitted itail] * 1e6}]
} -result 92.68

test model-5.3 {two writes of the same fit give the same bytes} -body {
    set fitted [dict create tt [::ilot::model::fit [tt_figures] [tt_corner]]]
    string equal [::ilot::model::verilog rx_icmfb cmd source $fitted] [::ilot::model::verilog rx_icmfb cmd source $fitted]
} -result 1

puts "model: the output current limit against a hand calculation"

# The captured tt runs read a large-step slope of 95.156 V/us, a short-circuit
# current of 92.435 and -92.932 uA (tail 92.684 uA), and input capacitances of
# 176.258, 172.237 and 191.408 fF. The gate capacitance is 176.258 + 172.237 - 191.408
# = 157.087 fF, so inn's gate-to-bulk part is 172.237 - 157.087/2 = 93.694 fF. With
# the 1 pF load and 75.891 fF read at out the output holds 1169.58 fF, and
# kslew = 95.156e6 * 1169.58e-15 / 92.684e-6 = 1.2008. Half or twice the tail current
# would give 2.40 or 0.60, and the whole of inn's capacitance in place of its
# gate-to-bulk part 1.272.
test model-5.4 {kslew at tt agrees with the hand calculation} -body {
    set fitted [::ilot::model::fit [tt_figures] [tt_corner]]
    format %.4f [dict get $fitted kslew]
} -result 1.2008

# Return the rising slope of the tt figures, in V/us, that gives factor
proc rise_slope {factor} {
    expr {$factor * 92.683595e-6 / 1169.58449e-15 / 1e6}
}

# Return the fit error, or "no error", of the tt figures with a large-step slope that gives factor
proc fit_at_kslew {factor} {
    set figures [dict replace [tt_figures] step_rise_vus [rise_slope $factor]]
    message_of {::ilot::model::fit $figures [tt_corner]}
}

test model-5.6 {kslew 0.501 and 1.999 are kept, 0.499 and 2.001 refused naming the rising edge at tt} -body {
    list [fit_at_kslew 0.501] [fit_at_kslew 0.499] [fit_at_kslew 1.999] [fit_at_kslew 2.001]
} -match glob -result {{no error} {at tt the rising edge *takes 0.499 times the tail current of 92.68 uA, outside 0.5 to 2.0 times (46.34 to 185.4 uA)*} {no error} {at tt the rising edge *takes 2.001 times the tail current of 92.68 uA, outside 0.5 to 2.0 times (46.34 to 185.4 uA)*}}

# The falling edge of the same run reads 62.949 V/us. The model's tail node falls with
# the output and its 519.18 fF (710.59 fF out of vss less 191.41 fF common mode) take
# 519.18e-15 * 62.949e6 = 32.68 uA of the tail, so
# kfall = 62.949e6 * 1169.58e-15 / (92.684e-6 - 32.68e-6) = 1.2270. Without the tail
# node's share it would read 0.794, and with the branch current in place of the tail 5.39.
test model-5.4b {kfall at tt agrees with the hand calculation} -body {
    set fitted [::ilot::model::fit [tt_figures] [tt_corner]]
    format %.4f [dict get $fitted kfall]
} -result 1.2270

# Return the falling slope of the tt figures, in V/us, that gives factor
proc fall_slope {factor} {
    expr {$factor * 92.683595e-6 / (1169.58449e-15 + $factor * 519.1844e-15) / 1e6}
}

# Return the fit error, or "no error", of the tt figures with a falling slope that gives factor
proc fit_at_kfall {factor} {
    set figures [dict replace [tt_figures] step_fall_vus [fall_slope $factor]]
    message_of {::ilot::model::fit $figures [tt_corner]}
}

test model-5.6b {kfall 0.501 and 1.999 are kept, 0.499 and 2.001 refused naming the falling edge at tt} -body {
    list [fit_at_kfall 0.501] [fit_at_kfall 0.499] [fit_at_kfall 1.999] [fit_at_kfall 2.001]
} -match glob -result {{no error} {at tt the falling edge *takes 0.499 times the tail current of 92.68 uA, outside 0.5 to 2.0 times (46.34 to 185.4 uA)*} {no error} {at tt the falling edge *takes 2.001 times the tail current of 92.68 uA, outside 0.5 to 2.0 times (46.34 to 185.4 uA)*}}

# A third block's large step rose at 1.303 times its tail current, past the first blocks' 1.2 to 1.3
test model-5.5 {a block slewing at 1.35 times its tail current is fitted on both edges} -body {
    set figures [dict replace [tt_figures] step_rise_vus [rise_slope 1.35] step_fall_vus [fall_slope 1.35]]
    set fitted [::ilot::model::fit $figures [tt_corner]]
    list [format %.4f [dict get $fitted kslew]] [format %.4f [dict get $fitted kfall]]
} -result {1.3500 1.3500}

test model-5.6c {a refusal names the corner it was given} -body {
    set figures [dict replace [tt_figures] step_fall_vus [fall_slope 2.001]]
    message_of {::ilot::model::fit $figures [dict replace [tt_corner] name fs_hot]}
} -match glob -result {at fs_hot the falling edge *takes 2.001 times*}

# The tail node would take the whole 92.68 uA at 92.684e-6 / 519.18e-15 = 178.5 V/us
test model-5.6d {a falling slope past the tail node's share and a negative rising slope are refused} -body {
    list [message_of {::ilot::model::fit [dict replace [tt_figures] step_fall_vus 200.0] [tt_corner]}] \
        [message_of {::ilot::model::fit [dict replace [tt_figures] step_rise_vus -95.156] [tt_corner]}]
} -match glob -result {{at tt the falling edge *takes -* times the tail current*outside 0.5 to 2.0*} {at tt the rising edge *takes -1.201 times*}}

test model-5.7 {the written model raises both current limits by kslew or kfall, not the slope} -body {
    set fitted [::ilot::model::fit [tt_figures] [tt_corner]]
    set text [::ilot::model::verilog rx_icmfb cmd source [dict create tt $fitted]]
    regexp {kslew = ([0-9.e+-]+);} $text -> kslew
    regexp {kfall = ([0-9.e+-]+);} $text -> kfall
    list [format %.4f $kslew] [format %.4f $kfall] \
        [regexp {if \(drive >= 0\) ilimit = kslew \* itail; else ilimit = kfall \* itail;} $text] \
        [regexp {x = drive \* itail / ilimit;} $text] [regexp {1\.1 \* ilimit} $text]
} -result {1.2008 1.2270 1 1 1}

test model-5.9 {the stretched pair curve still reads the DC current at a third of the sweep} -body {
    set fitted [::ilot::model::fit [tt_figures] [tt_corner]]
    dict with fitted {}
    set x [expr {$gm * 0.1 / $itail / $kslew}]
    format %.2f [expr {$itail * $kslew * $x / (1 + $x ** $sharpness) ** (1.0 / $sharpness) * 1e6}]
} -result 66.68

test model-5.8 {a step log without step_rise_vus fails its parse} -body {
    set file [makeFile "vstart = 1.149951e+00\nvtop = 2.149319e+00\nNote: Simulation executed from .control section\n" step_no_slope.log]
    message_of {::ilot::bench::parse $file [slurp $file] [dict get $::ilot::model::fit_figures step]}
} -match glob -result {*step_no_slope.log: no value printed for the figure 'step_rise_vus'}

test model-5.8b {a step log with the rising slope only fails its parse on the falling one} -body {
    set file [makeFile "step_rise_vus = 9.515570e+01\nNote: Simulation executed from .control section\n" step_rise_only.log]
    message_of {::ilot::bench::parse $file [slurp $file] [dict get $::ilot::model::fit_figures step]}
} -match glob -result {*step_rise_only.log: no value printed for the figure 'step_fall_vus'}

puts "model: compile with openvaf and run in ngspice"

# Write a one-corner model of the captured tt figures and compile it
proc tiny_model {folder} {
    set fitted [dict create tt [::ilot::model::fit [tt_figures] [tt_corner]]]
    set va [file join $folder rx_icmfb.va]
    spill $va [::ilot::model::verilog rx_icmfb "tclsh ilot.tcl emit model build/rx_icmfb" extracted $fitted]
    spill [file join $folder rx_icmfb_wrapper.spice] [::ilot::model::wrapper rx_icmfb]
    ::ilot::model::compile $va [file join $folder rx_icmfb.osdi]
    return $va
}

# Run a follower deck on the model in its own folder and return its outcome
proc run_follower {folder osdi} {
    set run [file join $folder run]
    file mkdir $run
    spill [file join $run .spiceinit] "$::ilot::model::spiceinit\osdi $osdi\n"
    spill [file join $run bench.spice] "* Follower on the model
.temp 27
.include [file join $folder rx_icmfb_wrapper.spice]
Vsupply vdd 0 3.3
Iref vdd ibias 10e-6
Vinp inp 0 1.65
Xdut vdd 0 ibias inp out out rx_icmfb
Cload out 0 1e-12
.control
op
let idd_ua = -i(vsupply)*1e6
let vout_v = v(out)
let vbias_v = v(ibias)
print idd_ua vout_v vbias_v
.endc
.end
"
    lindex [::ilot::bench::run_all [list [dict create bench follower label tt folder $run required {idd_ua vout_v}]] 1] 0
}

test model-6.1 {a compiled one-corner model draws the extracted supply current} -body {
    set folder [makeDirectory tiny]
    set va [tiny_model $folder]
    lassign [run_follower $folder [file join $folder rx_icmfb.osdi]] kind values
    list $kind [string match "// tclsh ilot.tcl emit model*" [lindex [split [slurp $va] \n] 0]] \
        [format %.1f [dict get $values idd_ua]] [format %.3f [dict get $values vout_v]] [format %.3f [dict get $values vbias_v]]
} -result {values 1 231.7 1.650 2.191}

test model-6.4 {two corners of one supply and temperature are told apart by the process parameter} -body {
    set fitted [::ilot::model::fit [tt_figures] [tt_corner]]
    set skewed [dict merge $fitted {process fs idd 100e-6}]
    set folder [makeDirectory two_processes]
    set va [spill [file join $folder rx_icmfb.va] \
        [::ilot::model::verilog rx_icmfb cmd extracted [dict create tt $fitted fs_hot $skewed]]]
    ::ilot::model::compile $va [file join $folder rx_icmfb.osdi]
    set drawn {}
    foreach process {0 1} {
        spill [file join $folder rx_icmfb_wrapper.spice] [::ilot::model::wrapper rx_icmfb $process]
        lassign [run_follower $folder [file join $folder rx_icmfb.osdi]] kind values
        lappend drawn $kind [format %.1f [dict get $values idd_ua]]
    }
    list [regexp {// Process of the kit's models: 0 tt, 1 fs} [slurp $va]] $drawn
} -result {1 {values 231.7 values 110.0}}

test model-6.2 {a garbled OSDI library fails the run} -body {
    set folder [makeDirectory garbled]
    spill [file join $folder rx_icmfb_wrapper.spice] [::ilot::model::wrapper rx_icmfb]
    set osdi [spill [file join $folder rx_icmfb.osdi] "not a shared library\n"]
    lassign [run_follower $folder $osdi] kind detail
    list $kind [string match "*ngspice*" $detail]
} -result {error 1}

test model-6.3 {a model that openvaf can't compile fails naming the file} -body {
    set folder [makeDirectory broken]
    set va [spill [file join $folder broken.va] "module broken(a); inout a; electrical a; analog begin I(a) <+ ; end endmodule\n"]
    message_of {::ilot::model::compile $va [file join $folder broken.osdi]}
} -match glob -result {*broken.va: openvaf failed*}

puts "model: the cache of an extracted run"

# Return the context of a build with a stand-in netlist, its model folder made
proc cache_context {name} {
    set build [make_build $name 1]
    spill [file join [file dirname $build] extracted rx_icmfb.spice] \
        ".subckt rx_icmfb vdd vss ibias inp inn out\nRout out vss 1e6\n.ends\n"
    set context [::ilot::model::setup $build]
    file mkdir [dict get $context folder]
    return $context
}

# Prepare the tt swing run of a context on the extracted netlist
proc prepare_swing {context} {
    set deck [dict get [::ilot::model::deck_files $context swing] swing]
    set folder [file join [dict get $context folder] runs extracted swing tt]
    ::ilot::model::prepare $context swing $deck [tt_corner] extracted $folder {swing_low_v swing_high_v} ""
}

test model-7.1 {an equal key takes the figures from the cache and runs nothing} -body {
    set context [cache_context cache_equal]
    set first [prepare_swing $context]
    ::ilot::model::write_cache [dict get $first folder] [dict get $first key] {swing_low_v 1.446405e-02 swing_high_v 3.284093e+00}
    set again [prepare_swing $context]
    list [dict get $first cache] [dict get $again cache] [::ilot::model::run [list $again]]
} -result {missing hit {{values {swing_low_v 1.446405e-02 swing_high_v 3.284093e+00}}}}

test model-7.2 {one changed byte of the netlist makes the run again} -body {
    set context [cache_context cache_netlist]
    set first [prepare_swing $context]
    ::ilot::model::write_cache [dict get $first folder] [dict get $first key] {swing_low_v 1.446405e-02 swing_high_v 3.284093e+00}
    set netlist [dict get $context extracted]
    spill $netlist [string map {1e6 2e6} [slurp $netlist]]
    set again [prepare_swing [::ilot::model::setup [dict get $context build]]]
    list [dict get $again cache] [dict exists $again figures] \
        [file exists [file join [dict get $again folder] figures.cache]] [file exists [file join [dict get $again folder] bench.spice]]
} -result {stale 0 0 1}

test model-7.2b {a copy of the build in another folder keeps its cache} -body {
    set context [cache_context cache_moved]
    set first [prepare_swing $context]
    ::ilot::model::write_cache [dict get $first folder] [dict get $first key] {swing_low_v 1.446405e-02 swing_high_v 3.284093e+00}
    set top [file dirname [dict get $context build]]
    set copy [file join [file dirname $top] cache_moved_copy]
    file delete -force $copy
    file copy $top $copy
    set again [prepare_swing [::ilot::model::setup [file join $copy rx_icmfb]]]
    file delete -force $copy
    list [dict get $again cache] [dict get $again figures]
} -result {hit {swing_low_v 1.446405e-02 swing_high_v 3.284093e+00}}

test model-7.3 {a cache cut short, with a broken key line or a word for a number makes the run again} -body {
    set context [cache_context cache_garbled]
    set states {}
    foreach {figures before after} {
        {swing_low_v 1.446405e-02 swing_high_v 3.284093e+00} "end\n" ""
        {swing_low_v 1.446405e-02 swing_high_v 3.284093e+00} "sha256 " "sha256"
        {swing_low_v 1.446405e-02 swing_high_v none} "" ""
    } {
        set first [prepare_swing $context]
        ::ilot::model::write_cache [dict get $first folder] [dict get $first key] $figures
        set file [file join [dict get $first folder] figures.cache]
        if {$before ne ""} {
            spill $file [string map [list $before $after] [slurp $file]]
        }
        lappend states [dict get [prepare_swing $context] cache]
    }
    set states
} -result {garbled garbled garbled}

puts "model: seeding an extracted run from the schematic's operating point"

test model-8.1 {a seeded run gains a .nodeset line for each node that the extracted block also has, from the schematic's op} -body {
    set folder [makeDirectory seeded]
    set schematic [spill [file join $folder schematic.spice] ".subckt divider top bottom\nRa top middle 1k\nRb middle bottom 3k\n.ends\n"]
    set extracted [spill [file join $folder extracted.spice] ".subckt divider top bottom\nRa top middle 1k\nRb middle bottom 3k\nC0 middle bottom 1f\n.ends\n"]
    set run_folder [file join $folder run]
    file mkdir $run_folder
    spill [file join $run_folder bench.spice] "* Divider
.include $extracted
Vtop top 0 4
X1 top 0 divider
.control
op
let tap = v(x1.middle)
print tap
.endc
.end
"
    ::ilot::model::seed [list [dict create bench fit kind extracted folder $run_folder extracted $extracted schematic $schematic]] 1
    set deck [slurp [file join $run_folder bench.spice]]
    list [regexp -line {^\.nodeset v\(x1\.middle\)=3\.0+e\+00$} $deck] [regexp -line {^\.nodeset v\(top\)=4\.0+e\+00$} $deck] \
        [expr {[string first ".nodeset" $deck] < [string first ".control" $deck]}]
} -result {1 1 1}

test model-8.2 {a run of another bench is not seeded, and a seeded deck without a .control block fails naming it} -body {
    set folder [makeDirectory seeded_not]
    set run_folder [file join $folder run]
    file mkdir $run_folder
    set text "* No control\n.end\n"
    spill [file join $run_folder bench.spice] $text
    ::ilot::model::seed [list [dict create bench ac kind extracted folder $run_folder extracted x schematic y]] 1
    set untouched [expr {[slurp [file join $run_folder bench.spice]] eq $text}]
    set status [catch {::ilot::model::seed [list [dict create bench fit kind extracted folder $run_folder extracted x schematic y]] 1} message]
    list $untouched $status [string match "*bench.spice: has no .control block*" $message]
} -result {1 1 1}

finish
