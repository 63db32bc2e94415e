# Operating-point sanity run

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib op.tcl]
set cases [file join $root tests cases op]
set small_file [file join $cases small.sizing.tcl]
set small [::ilot::sizing::read $small_file]
set small_devices [::ilot::op::devices $small_file $small rx_icmfb]
set hand_file [file join $root tests cases rx_icmfb.sizing.tcl]
set hand [::ilot::sizing::read $hand_file]

# Parse a captured output of the small block
proc parse_case {name} {
    set log [file join $::cases $name]
    ::ilot::op::parse $log [slurp $log] $::small_devices
}

# Return the error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Return the verdict line of a captured output judged against a sizing
proc verdict_of {name {sizing ""}} {
    if {$sizing eq ""} {
        set sizing $::small
    }
    lassign [::ilot::op::report $sizing tt $::small_devices [parse_case $name] 27] pass text
    list $pass [lindex [split [string trim $text] \n] end]
}

# Return the region column of one device in a report of a captured output
proc region_of {name device} {
    foreach row [::ilot::op::rows $::small_devices [parse_case $name] 27] {
        if {[dict get $row name] eq $device} {
            return [dict get $row region]
        }
    }
    return "no row"
}

# Return the small sizing with another prediction of idd_ua at tt
proc predicting {value} {
    set sizing $::small
    dict set sizing predictions tt idd_ua $value
    return $sizing
}

# Put a fake ngspice running the given shell body first on PATH
proc fake_ngspice {body} {
    global env saved_path
    set bin [makeDirectory fake_bin]
    spill [file join $bin ngspice] "#!/bin/sh\n$body\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set saved_path $env(PATH)
    set env(PATH) $bin:$env(PATH)
}

# Take the fake ngspice off PATH
proc real_ngspice {} {
    global env saved_path
    set env(PATH) $saved_path
}

test op-1.1 {devices walk into the pair instance and find each stack's top} -body {
    set report {}
    foreach device [::ilot::op::devices $hand_file $hand rx_icmfb] {
        if {[dict get $device name] in {mpb1 mpb3 mnb1 mnb3 xpair.m2}} {
            lappend report [dict get $device name] [dict get $device judged] [dict get $device vector]
        }
    }
    set report
} -result {mpb1 0 m.x1.xmpb1.msky130_fd_pr__pfet_g5v0d10v5 mpb3 1 m.x1.xmpb3.msky130_fd_pr__pfet_g5v0d10v5 mnb1 1 m.x1.xmnb1.msky130_fd_pr__nfet_g5v0d10v5 mnb3 0 m.x1.xmnb3.msky130_fd_pr__nfet_g5v0d10v5 xpair.m2 1 m.x1.xxpair.xm2.msky130_fd_pr__nfet_g5v0d10v5}

test op-1.2 {a stack with no member on its gate net fails} -body {
    set sizing $small
    dict set sizing cells rx_icmfb devices ms1 pins d out
    message_of {::ilot::op::devices case $sizing rx_icmfb}
} -result {case: stack 'nbias' of 'rx_icmfb' has 0 members with the drain on its gate net inn, not one}

test op-1.3 {a stack with gates on two nets fails} -body {
    set sizing $small
    dict set sizing cells rx_icmfb devices ms2 pins g inp
    message_of {::ilot::op::devices case $sizing rx_icmfb}
} -result {case: stack 'nbias' of 'rx_icmfb' has gates on both inn and inp}

test op-2.1 {the captured hand-case output parses with every device} -body {
    set log [file join $cases hand_tt.out]
    set devices [::ilot::op::devices $hand_file $hand rx_icmfb]
    set measured [::ilot::op::parse $log [slurp $log] $devices]
    list [llength $devices] [dict size [dict get $measured devices]] \
        [format %.1f [dict get $measured idd_ua]] \
        [format %.2f [expr {1e6 * [dict get $measured devices xpair.m1 id]}]]
} -result {24 24 199.8 44.66}

test op-2.2 {a saturated device and a stack member below the top in triode pass} -body {
    list [region_of saturated.out mn] [region_of saturated.out ms2] [verdict_of saturated.out]
} -result {sat stack {1 {tt: PASS, 3 devices judged, 1 stack members below the top not judged, idd_ua 100.0 against 100.0 predicted (+0.0 %)}}}

test op-2.3 {Vds - Vdsat of 0.049 V fails and 0.051 V passes} -body {
    list [region_of margin_0049.out mn] [lindex [verdict_of margin_0049.out] 0] \
        [region_of margin_0051.out mn] [lindex [verdict_of margin_0051.out] 0]
} -result {triode 0 sat 1}

test op-2.4 {a PMOS margin is taken on magnitudes, 0.049 V failing and 0.051 V passing} -body {
    list [region_of pmos_margin_0049.out mp] [region_of pmos_margin_0051.out mp]
} -result {triode sat}

test op-2.5 {a device in triode that is not in a stack fails, naming it} -body {
    verdict_of triode.out
} -result {0 {tt: FAIL, 3 devices judged, 1 stack members below the top not judged, out of saturation or depleted: mn, idd_ua 100.0 against 100.0 predicted (+0.0 %)}}

test op-2.7 {a MOS capacitor 0.21 V past Vth is inverted and 0.19 V past it is depleted, PMOS on magnitudes} -body {
    list [::ilot::op::capacitor_region {vgs -1.21 vth -1.0 vds 0 vdsat 0.1}] \
        [::ilot::op::capacitor_region {vgs -1.19 vth -1.0 vds 0 vdsat 0.1}] \
        [::ilot::op::capacitor_region {vgs 1.21 vth 1.0 vds 0 vdsat 0.1}]
} -result {inverted depleted inverted}

test op-2.6 {a stack top in triode fails} -body {
    set file [file join [makeDirectory stack_top] top.out]
    spill $file [string map {"xms1.msky130_fd_pr__nfet_g5v0d10v5\[vds\] = 1.100000e+00" "xms1.msky130_fd_pr__nfet_g5v0d10v5\[vds\] = 1.000000e-01"} [slurp [file join $cases saturated.out]]]
    set measured [::ilot::op::parse $file [slurp $file] $small_devices]
    lindex [::ilot::op::report $small tt $small_devices $measured 27] 0
} -result 0

test op-2.7 {weak inversion well above 4kT/q passes, and under 4kT/q fails} -body {
    list [region_of weak.out mn] [lindex [verdict_of weak.out] 0] \
        [region_of weak_low_vds.out mn] [lindex [verdict_of weak_low_vds.out] 0]
} -result {weak 1 triode 0}

test op-3.1 {idd 9.9 % over and under the prediction passes, 10.1 % over and under fails} -body {
    set results {}
    foreach ratio {1.099 0.901 1.101 0.899} {
        lappend results [lindex [verdict_of saturated.out [predicting [expr {100.0 / $ratio}]]] 0]
    }
    set results
} -result {1 1 0 0}

test op-3.2 {a missing, non-numeric, infinite or zero prediction fails} -body {
    set sizing $small
    dict set sizing predictions {}
    set results [list [verdict_of saturated.out $sizing]]
    foreach value {abc Inf 0} {
        lappend results [lindex [verdict_of saturated.out [predicting $value]] 0]
    }
    set results
} -result {{0 {tt: FAIL, 3 devices judged, 1 stack members below the top not judged, idd_ua 100.0, no prediction for tt}} 0 0 0}

test op-4.1 {a missing device line fails, naming the device} -body {
    message_of {parse_case missing_line.out}
} -match glob -result {*missing_line.out: device 'mp' has no vth (@m.x1.xmp.msky130_fd_pr__pfet_g5v0d10v5\[vth\])}

test op-4.2 {a garbled number fails} -body {
    message_of {parse_case garbled.out}
} -match glob -result {*garbled.out: '@m.x1.xmn.msky130_fd_pr__nfet_g5v0d10v5\[gm\]' has the value '4.1.0e-04', not a finite number}

test op-4.3 {a nan fails} -body {
    message_of {parse_case nan.out}
} -match glob -result {*nan.out: '@m.x1.xmn.msky130_fd_pr__nfet_g5v0d10v5\[vdsat\]' has the value 'nan', not a finite number}

test op-4.4 {an empty output fails} -body {
    message_of {parse_case empty.out}
} -match glob -result {*empty.out: ngspice wrote no output}

test op-4.5 {an aborted op fails even though it printed zeros} -body {
    message_of {parse_case aborted.out}
} -match glob -result {*aborted.out: ngspice did not finish the op: Fatal: Pclm = -1.20192 is not positive.}

test op-4.6 {an unparsed line between the markers fails} -body {
    set file [file join [makeDirectory unparsed] unparsed.out]
    spill $file [string map {"i(vdd) =" "Warning: i(vdd) ="} [slurp [file join $cases saturated.out]]]
    message_of {::ilot::op::parse $file [slurp $file] $small_devices}
} -match glob -result {*unparsed.out: unparsed line 'Warning: i(vdd) = -1.000000e-04'}

test op-4.7 {output that stops before the end marker fails} -body {
    set file [file join [makeDirectory cut] cut.out]
    set text [slurp [file join $cases saturated.out]]
    spill $file [string range $text 0 [string first ilot_op_end $text]-1]
    message_of {::ilot::op::parse $file [slurp $file] $small_devices}
} -match glob -result {*cut.out: no ilot_op_end line after ilot_op_begin, so the output stops early}

puts "emitting the hand case for the runs"
set build [makeDirectory op_build]
file copy $hand_file [file join $build sizing.tcl]
::ilot::xschem::emit $build

test op-5.1 {a corner that the limits file lacks fails} -body {
    message_of {::ilot::op::run $build {tt nokit_hot}}
} -match glob -result {*rx_icmfb.limits.toml: no corner or process named 'nokit_hot' (corners: tt ss_hot ss_cold ff_hot ff_cold sf_cold fs_hot; processes: tt ss ff sf fs)}

test op-5.2 {ngspice exiting with failure fails the run} -body {
    fake_ngspice "echo 'Error: something broke'; exit 3"
    message_of {::ilot::op::run $build {tt}}
} -cleanup {
    real_ngspice
} -match glob -result {*/op/tt/op.spice: ngspice exited with status 3 (see */op/tt/op.log)}

test op-5.3 {ngspice exiting with success but printing nothing fails the run} -body {
    fake_ngspice "exit 0"
    message_of {::ilot::op::run $build {tt}}
} -cleanup {
    real_ngspice
} -match glob -result {*/op/tt/op.log: ngspice wrote no output}

test op-5.4 {a missing block netlist fails} -setup {
    set bare [makeDirectory op_bare]
    file copy -force $hand_file [file join $bare sizing.tcl]
} -body {
    message_of {::ilot::op::run $bare {tt}}
} -match glob -result {*/xschem/rx_icmfb.spice: no block netlist (run tclsh ilot.tcl emit xschem *)}

puts "running the op of the hand case at tt with ngspice"
test op-6.1 {the hand case runs at tt and its table holds every device} -body {
    lassign [::ilot::op::run $build {tt}] text failed
    puts $text
    set lines [split $text \n]
    set missing {}
    foreach device [::ilot::op::devices $hand_file $hand rx_icmfb] {
        if {[llength [lsearch -all -regexp $lines "^[string map {. \\.} [dict get $device name]] "]] != 1} {
            lappend missing [dict get $device name]
        }
    }
    list $missing [llength [lsearch -all $lines "tt: *"]]
} -result {{} 1}

test op-6.2 {the deck has the corner, the block, the bench sources and unity feedback} -body {
    set deck [slurp [file join $build op tt op.spice]]
    set report {}
    foreach pattern {
        {^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$}
        {^\.temp 27$}
        {^\.include \S+/xschem/rx_icmfb\.spice$}
        {^x1 vdd 0 ibias inp out out rx_icmfb$}
        {^vdd vdd 0 3\.3$}
        {^iref vdd ibias 1e-05$}
        {^vinp inp 0 1\.65$}
        {^cload out 0 1e-12$}
        {^set ngbehavior=hsa$}
        {^print @m\.x1\.xxpair\.xm1\.msky130_fd_pr__nfet_g5v0d10v5\[vdsat\]$}
    } {
        lappend report [regexp -line $pattern $deck]
    }
    set report
} -result {1 1 1 1 1 1 1 1 1 1}

puts "running the op at the sizing's corners when -corners is not given (fake ngspice)"

# Run ilot.tcl and return its exit status and output
proc ilot {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root ilot.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Make a build of the hand case with the given corners and its netlist, and return it
#
# An empty corners leaves the entry out, as an older sizer wrote it.
proc build_at {name corners} {
    set build [makeDirectory $name]
    set sizing $::hand
    dict unset sizing corners
    if {$corners ne ""} {
        dict set sizing corners $corners
    }
    ::ilot::sizing::write [file join $build sizing.tcl] $sizing "rx_icmfb hand case with the corners {$corners}"
    ::ilot::xschem::emit $build
    return $build
}

test op-7.1 {op without -corners runs the sizing's offset and design corners, offset first, in either order} -setup {
    fake_ngspice "exit 0"
} -body {
    lmap {name corners} {op_tt_offset {design ss_hot offset tt} op_ff_offset {design tt offset ff_cold}} {
        set build [build_at $name $corners]
        lassign [ilot op $build] status output
        list $status [lindex [split $output \n] 0] [lsort [glob -tails -directory [file join $build op] *]]
    }
} -cleanup {
    real_ngspice
} -match glob -result {{1 {op: running ngspice at tt, ss_hot (the sizing's offset and design corners), * at once} {ss_hot tt}}\
    {1 {op: running ngspice at ff_cold, tt (the sizing's offset and design corners), * at once} {ff_cold tt}}}

test op-7.2 {op without -corners on a sizing written before the corners fails naming it, before any run} -setup {
    fake_ngspice "exit 0"
} -body {
    set build [build_at op_old ""]
    lassign [ilot op $build] status output
    list $status [file exists [file join $build op]] $output
} -cleanup {
    real_ngspice
} -match glob -result {1 0 {ilot: */op_old/sizing.tcl: has no corners entry, so an older sizer wrote it; run the sizer again *}}

test op-7.3 {-corners still names the corners, and an empty -corners or no build fails with the usage} -setup {
    fake_ngspice "exit 0"
} -body {
    set build [file join [temporaryDirectory] op_tt_offset]
    set usage "ilot: usage: tclsh ilot.tcl op build/B ?-corners {the sizing's offset and design corners}? ?-limits signoff/B.limits.toml?"
    list [lindex [split [lindex [ilot op $build -corners ff_hot] 1] \n] 0] \
        [expr {[ilot op $build -corners] eq [list 1 $usage]}] [expr {[ilot op -corners tt] eq [list 1 $usage]}]
} -cleanup {
    real_ngspice
} -match glob -result {{op: running ngspice at ff_hot, * at once} 1 1}

finish
