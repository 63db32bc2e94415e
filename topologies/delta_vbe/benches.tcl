# Delta-VBE sensor testbenches

namespace eval ::ilot::tsense::benches {
    variable names {startup sweep}
    variable ports {vdd vss ve1 ve8 vbe}
    variable conditions {
        startup {vdd}
        sweep {vdd}
    }
    variable figures {
        startup {core_ua}
        sweep {error_c idd_ua}
    }
    # Supply ramp and the read of the core current after it starts, in us
    variable ramp 10
    variable read 20
}

# Report a fault and stop, naming the file at fault
proc ::ilot::tsense::benches::fail {file message} {
    return -code error -errorcode {ILOT BENCHES} "$file: $message"
}

# Return the readout that the sizer fitted, checked
proc ::ilot::tsense::benches::readout {sizing} {
    if {![dict exists $sizing readout]} {
        fail sizing "holds no readout, from which the sweep testbench takes alpha, A and the trim"
    }
    set readout [dict get $sizing readout]
    foreach key {alpha scale trim from to step vsg drive} {
        if {![dict exists $readout $key] || ![string is double -strict [dict get $readout $key]]} {
            fail sizing "readout has no number for $key"
        }
    }
    dict with readout {}
    set index [expr {($trim - $from) / double($step)}]
    if {abs($index - round($index)) > 1e-9 || $trim < $from || $trim > $to} {
        fail sizing "the trim at $trim C is not a point of the sweep from $from to $to C by $step"
    }
    dict set readout index [expr {round($index)}]
    foreach key {alpha scale vsg drive} {
        dict set readout $key [format %.6g [dict get $readout $key]]
    }
    return $readout
}

# Return the description of a bench: its title, elements and control text
proc ::ilot::tsense::benches::describe {name sizing} {
    variable ramp
    variable read
    set block [dict get $sizing block]
    switch -- $name {
        startup {
            set title "Start-up of $block from a supply ramp of $ramp us"
            set elements [list \
                [list Vsupply vsource {vdd GND} "pwl 0 0 ${ramp}u {vdd}"] \
                {dut dut {vdd GND ve1 ve8 vbe}}]
            set control "* Read the current through the core resistor $read us after the ramp starts, in one of its heads
.control
save v(ve1) v(ve8) @r.xdut.xrcore.rend1\[i\]
tran 20n ${read}u 0 20n
meas tran core_a find @r.xdut.xrcore.rend1\[i\] at=${read}u
let core_ua = abs(core_a)*1e6
print core_ua
.endc"
        }
        sweep {
            set title "Temperature reading of $block after a one-point trim, swept over temperature"
            set readout [readout $sizing]
            dict with readout {}
            set elements [list {Vsupply vsource {vdd GND} {{vdd}}} {dut dut {vdd GND ve1 ve8 vbe}}]
            set control "* Guess the mirror gate and the driver's gate near their working points. Without
* them the first solve can end where the resistor's voltage-dependent body has no
* physical meaning.
.nodeset v(xdut.vbp)={vdd-$vsg} v(xdut.ota_out)=$drive

* Sweep from the trim temperature up and then down, so each sweep starts near the design point
.control
dc temp $trim $to $step
dc temp $trim $from -$step
let temp_up = $trim + vector([expr {round(($to - $trim) / $step) + 1}])*$step
let temp_down = $trim - vector([expr {round(($trim - $from) / $step) + 1}])*$step

* Trim VBE at $trim C by a term in proportion to delta VBE, then map mu with A
let mu_trim = ($trim + 273.15)/$scale
let dvbe_trim = dc1.v(ve1)\[0\] - dc1.v(ve8)\[0\]
let offset = $alpha*dvbe_trim*(1/mu_trim - 1) - dc1.v(vbe)\[0\]
let dvbe_up = dc1.v(ve1) - dc1.v(ve8)
let dvbe_down = dc2.v(ve1) - dc2.v(ve8)
let mu_up = $alpha*dvbe_up/(dc1.v(vbe) + offset*dvbe_up/dvbe_trim + $alpha*dvbe_up)
let mu_down = $alpha*dvbe_down/(dc2.v(vbe) + offset*dvbe_down/dvbe_trim + $alpha*dvbe_down)
let error_up = $scale*mu_up - 273.15 - temp_up
let error_down = $scale*mu_down - 273.15 - temp_down
let error_c = max(vecmax(abs(error_up)), vecmax(abs(error_down)))
let idd_ua = max(vecmax(-dc1.i(vsupply)), vecmax(-dc2.i(vsupply)))*1e6

* Print the coldest point for a hand check, then the figures
let vbe_first = dc2.v(vbe)\[[expr {round(($trim - $from) / $step)}]\]
let dvbe_first = dvbe_down\[[expr {round(($trim - $from) / $step)}]\]
let vbe_at_trim = dc1.v(vbe)\[0\]
let dvbe_at_trim = dvbe_trim
let error_first = error_down\[[expr {round(($trim - $from) / $step)}]\]
print vbe_first dvbe_first vbe_at_trim dvbe_at_trim error_first
print error_c idd_ua
.endc"
        }
        default {
            fail $name "no such bench (known: [join $::ilot::tsense::benches::names {, }])"
        }
    }
    return [dict create title $title elements $elements control $control]
}
