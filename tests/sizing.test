# Sizing dict reader

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib sizing.tcl]

set case [file join $root tests cases rx_icmfb_pair.sizing.tcl]
set scratch [makeDirectory sizing_scratch]

# Read the case and change one value
proc case_with {path value} {
    set sizing [::ilot::sizing::read $::case]
    dict set sizing {*}$path $value
    return $sizing
}

test sizing-1.1 {the pair case reads} -body {
    set sizing [::ilot::sizing::read $case]
    list [dict get $sizing block] [::ilot::sizing::devices_with_role $sizing rx_icmfb_pair pair]
} -result {rx_icmfb {m1 m2}}

test sizing-2.1 {a missing file fails with its name} -body {
    ::ilot::sizing::read [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {*absent.tcl: no such sizing file}

test sizing-2.2 {a garbled file fails with its name} -body {
    ::ilot::sizing::read [spill [file join $scratch garbled.tcl] "set sizing \{format 1 kit"]
} -returnCodes error -match glob -result {*garbled.tcl: does not evaluate as Tcl*}

test sizing-2.3 {a file that sets no sizing fails} -body {
    ::ilot::sizing::read [spill [file join $scratch empty.tcl] "set other 1"]
} -returnCodes error -match glob -result {*empty.tcl: sets no variable sizing}

test sizing-2.4 {a file that runs a command fails in the safe interpreter} -body {
    ::ilot::sizing::read [spill [file join $scratch unsafe.tcl] "exec true\nset sizing {}"]
} -returnCodes error -match glob -result {*unsafe.tcl: does not evaluate as Tcl*}

test sizing-3.1 {a missing key fails} -body {
    set sizing [::ilot::sizing::read $case]
    dict unset sizing ports
    ::ilot::sizing::check case $sizing
} -returnCodes error -result {case: sizing is missing key 'ports'}

test sizing-3.2 {a device missing its length fails} -body {
    set sizing [::ilot::sizing::read $case]
    dict unset sizing cells rx_icmfb_pair devices m1 l
    ::ilot::sizing::check case $sizing
} -returnCodes error -result {case: device 'm1' of 'rx_icmfb_pair' is missing key 'l'}

test sizing-4.1 {a kit that is not installed fails} -body {
    ::ilot::sizing::check case [case_with kit nokit]
} -returnCodes error -match glob -result {case: kit 'nokit' is not installed under *}

test sizing-4.2 {an unknown device fails} -body {
    ::ilot::sizing::check case [case_with {cells rx_icmfb_pair devices m1 type} nfet_01v8]
} -returnCodes error -match glob -result {*device 'm1' of 'rx_icmfb_pair' has unknown device type 'nfet_01v8'*}

test sizing-5.1 {28 fingers pass, 26 and 30 fail the multiple of four} -body {
    set results {}
    foreach nf {26 28 30} {
        set sizing [::ilot::sizing::read $case]
        foreach device {m1 m2} {
            dict set sizing cells rx_icmfb_pair devices $device nf $nf
            dict set sizing cells rx_icmfb_pair devices $device w [expr {4 * $nf}]
        }
        lappend results [catch {::ilot::sizing::check case $sizing}]
    }
    set results
} -result {1 0 1}

test sizing-5.2 {the message names the pair device and its count} -body {
    set sizing [::ilot::sizing::read $case]
    dict set sizing cells rx_icmfb_pair devices m1 nf 30
    dict set sizing cells rx_icmfb_pair devices m1 w 120
    ::ilot::sizing::check case $sizing
} -returnCodes error -result {case: pair device 'm1' of 'rx_icmfb_pair' has 30 fingers, not a multiple of four for the ABBA over BAAB array}

test sizing-5.3 {a matched device with an odd count fails, an even one passes} -body {
    set sizing [::ilot::sizing::read $case]
    dict set sizing cells rx_icmfb_pair devices m3 {type pfet_g5v0d10v5 role fold w 12 wf 4 nf 3 l 1.2 m 1 match fold pins {d dp g vss s vss b vss}}
    set odd [catch {::ilot::sizing::check case $sizing} message]
    dict set sizing cells rx_icmfb_pair devices m3 nf 4
    dict set sizing cells rx_icmfb_pair devices m3 w 16
    list $odd $message [catch {::ilot::sizing::check case $sizing}]
} -result {1 {case: matched device 'm3' of 'rx_icmfb_pair' has 3 fingers, not an even count} 0}

test sizing-5.4 {unequal pair devices fail} -body {
    ::ilot::sizing::check case [case_with {cells rx_icmfb_pair devices m2 l} 0.8]
} -returnCodes error -result {case: pair devices 'm1' and 'm2' of 'rx_icmfb_pair' differ in l}

test sizing-6.1 {a total width that is not wf times nf fails} -body {
    ::ilot::sizing::check case [case_with {cells rx_icmfb_pair devices m1 w} 110]
} -returnCodes error -result {case: device 'm1' of 'rx_icmfb_pair' has w 110, but wf times nf is 112}

test sizing-6.2 {a length of 0.5 um passes and 0.49 um fails} -body {
    set results {}
    foreach l {0.49 0.5} {
        set sizing [::ilot::sizing::read $case]
        dict set sizing cells rx_icmfb_pair devices m1 l $l
        dict set sizing cells rx_icmfb_pair devices m2 l $l
        lappend results [catch {::ilot::sizing::check case $sizing}]
    }
    set results
} -result {1 0}

test sizing-6.3 {a finger of 0.42 um passes and 0.41 um fails} -body {
    set results {}
    foreach wf {0.41 0.42} {
        set sizing [::ilot::sizing::read $case]
        foreach device {m1 m2} {
            dict set sizing cells rx_icmfb_pair devices $device wf $wf
            dict set sizing cells rx_icmfb_pair devices $device w [expr {$wf * 28}]
        }
        lappend results [catch {::ilot::sizing::check case $sizing}]
    }
    set results
} -result {1 0}

test sizing-6.4 {a block without the prefix fails} -body {
    ::ilot::sizing::check case [case_with block icmfb]
} -returnCodes error -result {case: block 'icmfb' does not carry the prefix 'rx_'}

test sizing-6.5 {only a cell with two pair devices is a pair cell} -body {
    set sizing [::ilot::sizing::read $case]
    dict set sizing cells rx_icmfb_bias {ports {ibias vss} devices {m9 {type nfet_g5v0d10v5 role bias w 8 wf 4 nf 2 l 1.2 m 1 pins {d ibias g ibias s vss b vss}}}}
    ::ilot::sizing::check case $sizing
    ::ilot::sizing::pair_cells $sizing
} -result rx_icmfb_pair

test sizing-7.1 {a written dict reads back equal} -body {
    set sizing [::ilot::sizing::read $case]
    set file [file join $scratch written.tcl]
    ::ilot::sizing::write $file $sizing "Sizing written by the test"
    expr {[::ilot::sizing::read $file] eq $sizing}
} -result 1

test sizing-7.2 {a bad dict is not written over a good file} -body {
    set sizing [::ilot::sizing::read $case]
    set file [file join $scratch kept.tcl]
    ::ilot::sizing::write $file $sizing "Sizing written by the test"
    dict set sizing kit nokit
    catch {::ilot::sizing::write $file $sizing "Broken"}
    expr {[::ilot::sizing::read $file] eq [::ilot::sizing::read $case]}
} -result 1

set whole [file join $root tests cases rx_icmfb.sizing.tcl]

# Read the whole OTA case and change one value
proc whole_with {path value} {
    set sizing [::ilot::sizing::read $::whole]
    dict set sizing {*}$path $value
    return $sizing
}

# Return the fault that the check finds in a dict, or "passes"
proc fault_of {sizing} {
    if {[catch {::ilot::sizing::check case $sizing} message]} {
        return $message
    }
    return passes
}

test sizing-8.1 {the whole OTA case reads, with its instance and stacks} -body {
    set sizing [::ilot::sizing::read $whole]
    list [dict keys [dict get $sizing cells]] \
        [dict get $sizing cells rx_icmfb instances xpair cell] \
        [dict get $sizing cells rx_icmfb devices mpb2 stack]
} -result {{rx_icmfb_pair rx_icmfb} rx_icmfb_pair pbias}

test sizing-8.2 {an instance of an unknown cell fails} -body {
    fault_of [whole_with {cells rx_icmfb instances xpair cell} rx_icmfb_bias]
} -result {case: instance 'xpair' of 'rx_icmfb' places unknown cell 'rx_icmfb_bias'}

test sizing-8.3 {a cell that places itself fails} -body {
    fault_of [whole_with {cells rx_icmfb instances xpair cell} rx_icmfb]
} -result {case: instance 'xpair' of 'rx_icmfb' places its own cell}

test sizing-8.4 {a cell placed before it is written fails} -body {
    set sizing [::ilot::sizing::read $whole]
    set cells [dict get $sizing cells]
    dict set sizing cells [dict create rx_icmfb [dict get $cells rx_icmfb] rx_icmfb_pair [dict get $cells rx_icmfb_pair]]
    fault_of $sizing
} -result {case: instance 'xpair' of 'rx_icmfb' places 'rx_icmfb_pair', which must come before 'rx_icmfb' in cells}

test sizing-8.5 {an instance name with a capital or a leading digit fails} -body {
    set results {}
    foreach name {Xpair 1pair} {
        set sizing [::ilot::sizing::read $whole]
        set instance [dict get $sizing cells rx_icmfb instances xpair]
        dict set sizing cells rx_icmfb instances [dict create $name $instance]
        lappend results [fault_of $sizing]
    }
    set results
} -result {{case: instance 'Xpair' of 'rx_icmfb' is not named by a lower-case letter and then letters, digits or underscores} {case: instance '1pair' of 'rx_icmfb' is not named by a lower-case letter and then letters, digits or underscores}}

test sizing-8.6 {an instance named like a device of its cell fails} -body {
    set sizing [::ilot::sizing::read $whole]
    set instance [dict get $sizing cells rx_icmfb instances xpair]
    dict set sizing cells rx_icmfb instances [dict create mtail $instance]
    fault_of $sizing
} -result {case: instance 'mtail' of 'rx_icmfb' has the name of a device of the same cell}

test sizing-8.7 {a missing port fails} -body {
    fault_of [whole_with {cells rx_icmfb instances xpair pins} {inp inp inn inn dp fold_p dn fold_n tail tail}]
} -result {case: instance 'xpair' of 'rx_icmfb' must connect each port of 'rx_icmfb_pair' exactly once (inp inn dp dn tail vss), not {inp inn dp dn tail}}

test sizing-8.8 {a port connected twice fails} -body {
    fault_of [whole_with {cells rx_icmfb instances xpair pins} {inp inp inn inn dp fold_p dn fold_n tail tail vss vss tail vss}]
} -result {case: instance 'xpair' of 'rx_icmfb' must connect each port of 'rx_icmfb_pair' exactly once (inp inn dp dn tail vss), not {inp inn dp dn tail vss tail}}

test sizing-8.9 {a port the placed cell lacks fails} -body {
    fault_of [whole_with {cells rx_icmfb instances xpair pins} {inp inp inn inn dp fold_p dn fold_n tail tail vss vss vdd vdd}]
} -result {case: instance 'xpair' of 'rx_icmfb' must connect each port of 'rx_icmfb_pair' exactly once (inp inn dp dn tail vss), not {inp inn dp dn tail vss vdd}}

test sizing-8.10 {an odd pin list fails} -body {
    fault_of [whole_with {cells rx_icmfb instances xpair pins} {inp inp inn}]
} -result {case: instance 'xpair' of 'rx_icmfb' has pins that are not port and net pairs}

test sizing-8.11 {a net with a hyphen fails} -body {
    fault_of [whole_with {cells rx_icmfb instances xpair pins} {inp inp inn inn dp fold-p dn fold_n tail tail vss vss}]
} -result {case: instance 'xpair' of 'rx_icmfb' has net 'fold-p' on port dp, not made of letters, digits and underscores}

test sizing-8.12 {an instance without its cell fails} -body {
    fault_of [whole_with {cells rx_icmfb instances xpair} {pins {inp inp}}]
} -result {case: instance 'xpair' of 'rx_icmfb' is missing key 'cell'}

test sizing-8.13 {instances that are not a dict fail} -body {
    fault_of [whole_with {cells rx_icmfb instances} {xpair}]
} -result {case: instances of 'rx_icmfb' is not a dict}

test sizing-8.14 {a cell with no device and no instance fails, one with only an instance passes} -body {
    set sizing [whole_with {cells rx_icmfb devices} {}]
    set only_instance [fault_of $sizing]
    dict unset sizing cells rx_icmfb instances
    list $only_instance [fault_of $sizing]
} -result {passes {case: cell 'rx_icmfb' has no device and no instance}}

test sizing-8.15 {a stack or match name that is not a word fails} -body {
    list [fault_of [whole_with {cells rx_icmfb devices mpb2 stack} {p bias}]] \
        [fault_of [whole_with {cells rx_icmfb devices mfoldp match} fold.p]]
} -result {{case: device 'mpb2' of 'rx_icmfb' has stack 'p bias', not a word} {case: device 'mfoldp' of 'rx_icmfb' has match 'fold.p', not a word}}

puts "reading the conversion timing"
set receive_timing {clock 80e6 clocks_per_conversion 2 settle 20e-9 accuracy 0.005}
set fifty_timing {clock 40e6 clocks_per_conversion 2 settle 40e-9 accuracy 0.005}

# Return the fault that the check finds in the whole case with another timing, or "passes"
proc timing_fault {timing} {
    fault_of [whole_with timing $timing]
}

test sizing-9.1 {the whole OTA case holds the receive chip's timing, and the pair case holds none} -body {
    list [dict get [::ilot::sizing::read $whole] timing] [dict exists [::ilot::sizing::read $case] timing]
} -result [list $receive_timing 0]

test sizing-9.2 {a timing that is not a dict, lacks a key or holds an unknown key fails} -body {
    lmap timing {
        {clock 40e6 clocks_per_conversion}
        {clock 40e6 clocks_per_conversion 2 settle 40e-9}
        {clock 40e6 clocks_per_conversion 2 settle 40e-9 accuracy 0.005 period 50e-9}
    } {timing_fault $timing}
} -result {{case: timing is not a dict} {case: timing is missing key 'accuracy'} {case: timing has unknown key 'period' (known: clock clocks_per_conversion settle accuracy)}}

test sizing-9.3 {a negative, zero, non-number, infinite or overflowing value fails} -body {
    lmap {key value} {settle -40e-9 clock 0 clock fast clock Inf accuracy NaN clock 1e999 clock 0x10 settle 40ns clock 080e6 clock 010} {
        timing_fault [dict replace $fifty_timing $key $value]
    }
} -result {{case: timing settle '-40e-9' is not a positive finite number} {case: timing clock '0' is not a positive finite number} {case: timing clock 'fast' is not a positive finite number} {case: timing clock 'Inf' is not a positive finite number} {case: timing accuracy 'NaN' is not a positive finite number} {case: timing clock '1e999' is not a positive finite number} {case: timing clock '0x10' is not a positive finite number} {case: timing settle '40ns' is not a positive finite number} {case: timing clock '080e6' is not a positive finite number} {case: timing clock '010' is not a positive finite number}}

test sizing-9.4 {clocks_per_conversion must be a whole number} -body {
    lmap clocks {2.5 2.0 2e0 1} {
        timing_fault [dict replace $fifty_timing clocks_per_conversion $clocks settle 10e-9]
    }
} -result {{case: timing clocks_per_conversion '2.5' is not a whole number} {case: timing clocks_per_conversion '2.0' is not a whole number} {case: timing clocks_per_conversion '2e0' is not a whole number} passes}

test sizing-9.5 {a settle 1 ps under the period less 1 ns passes, at that limit and beyond it fails} -body {
    # Two clocks of 40 MHz make 50 ns, so the limit is 50 - 2 * 0.5 = 49 ns
    lmap settle {48.999e-9 49e-9 50e-9 60e-9} {
        timing_fault [dict replace $fifty_timing settle $settle]
    }
} -result {passes {case: timing settle 49e-9 s is not shorter than the conversion period of 50 ns less 1 ns of non-overlap} {case: timing settle 50e-9 s is not shorter than the conversion period of 50 ns less 1 ns of non-overlap} {case: timing settle 60e-9 s is not shorter than the conversion period of 50 ns less 1 ns of non-overlap}}

test sizing-9.6 {an accuracy just under 0.5 passes, 0.5 fails} -body {
    lmap accuracy {0.4999 0.5} {
        timing_fault [dict replace $fifty_timing accuracy $accuracy]
    }
} -result {passes {case: timing accuracy 0.5 is not a fraction below 0.5}}

test sizing-9.7 {a clock too slow for a finite period fails} -body {
    timing_fault [dict replace $fifty_timing clock 1e-320]
} -result {case: timing clock 1e-320 Hz gives no finite conversion period}

test sizing-9.8 {a garbled timing in a file fails in one line that names the file} -body {
    set sizing [whole_with timing [dict replace $fifty_timing settle -40e-9]]
    set file [spill [file join $scratch garbled_timing.tcl] "set sizing [list $sizing]\n"]
    catch {::ilot::sizing::read $file} message
    list [expr {[string first "$file: " $message] == 0}] [string first \n $message] \
        [string range $message [string length "$file: "] end]
} -result {1 -1 {timing settle '-40e-9' is not a positive finite number}}

test sizing-9.9 {a written timing reads back equal} -body {
    set sizing [whole_with timing $fifty_timing]
    set file [file join $scratch timed.tcl]
    ::ilot::sizing::write $file $sizing "Sizing written by the test"
    dict get [::ilot::sizing::read $file] timing
} -result $fifty_timing

puts "reading the temperature sensor's PNPs and resistor"

set sensor_case [file join $root tests cases tsense probe_tsense.sizing.tcl]

# Read the sensor case and change one value
proc sensor_with {path value} {
    set sizing [::ilot::sizing::read $::sensor_case]
    dict set sizing {*}$path $value
    return $sizing
}

test sizing-10.1 {the sensor case reads, with three PNPs and a resistor} -body {
    set devices [dict get [::ilot::sizing::read $sensor_case] cells probe_tsense devices]
    lmap name {q1 q8 qb rcore} {
        list $name [dict get $devices $name type] [dict get $devices $name pins]
    }
} -result {{q1 pnp_05v5 {c vss b vss e ve1}} {q8 pnp_05v5 {c vss b vss e ve8}} {qb pnp_05v5 {c vss b vss e vbe}} {rcore res_xhigh_po {r0 vr r1 ve8 sub vss}}}

test sizing-10.2 {a resistor of 0.35 um passes and one of 0.34 um fails} -body {
    lmap width {0.35 0.34} {
        set sizing [sensor_with {cells probe_tsense devices rcore w} $width]
        dict set sizing cells probe_tsense devices rcore wf $width
        fault_of $sizing
    }
} -result {passes {case: device 'rcore' of 'probe_tsense' has w 0.34, under the 0.35 um minimum of res_xhigh_po}}

test sizing-10.3 {a PNP or a resistor with MOS pins fails} -body {
    list [fault_of [sensor_with {cells probe_tsense devices q8 pins} {d vss g vss s ve8 b vss}]] \
        [fault_of [sensor_with {cells probe_tsense devices rcore pins} {d vr g vr s ve8 b vss}]]
} -result {{case: device 'q8' of 'probe_tsense' must connect exactly the pins c b e} {case: device 'rcore' of 'probe_tsense' must connect exactly the pins r0 r1 sub}}

test sizing-10.4 {a MOS device with PNP pins fails} -body {
    fault_of [sensor_with {cells probe_tsense devices mpd pins} {c vbp b vbp e vdd}]
} -result {case: device 'mpd' of 'probe_tsense' must connect exactly the pins d g s b}

puts "giving each port its direction and use"

set whole_case [file join $root tests cases rx_icmfb.sizing.tcl]

test sizing-11.1 {the OTA's ports take their directions and uses from the devices on them} -body {
    set sizing [::ilot::sizing::read $whole_case]
    list [::ilot::sizing::port_directions $sizing rx_icmfb] [::ilot::sizing::port_uses $sizing rx_icmfb]
} -result {{vdd inout vss inout ibias in inp in inn in out out} {vdd power vss ground ibias analog inp analog inn analog out analog}}

test sizing-11.2 {the pair's vss is ground through its bodies, and its drains are outputs} -body {
    set sizing [::ilot::sizing::read $whole_case]
    list [::ilot::sizing::port_directions $sizing rx_icmfb_pair] [::ilot::sizing::port_uses $sizing rx_icmfb_pair]
} -result {{inp in inn in dp out dn out tail inout vss inout} {inp analog inn analog dp analog dn analog tail analog vss ground}}

test sizing-11.3 {the sensor's vss is ground through the PNP collectors} -body {
    dict get [::ilot::sizing::port_uses [::ilot::sizing::read $sensor_case] probe_tsense] vss
} -result ground

test sizing-11.4 {a port on both a pfet body and an nfet body fails} -body {
    set sizing [::ilot::sizing::read $whole_case]
    dict set sizing cells rx_icmfb devices mtail pins b vdd
    ::ilot::sizing::port_uses $sizing rx_icmfb
} -returnCodes error -result {port 'vdd' of 'rx_icmfb' is both power and ground}

test sizing-11.5 {a supply of a placed cell that meets the other supply fails} -body {
    set sizing [::ilot::sizing::read $whole_case]
    dict set sizing cells rx_icmfb instances xpair pins vss vdd
    ::ilot::sizing::port_uses $sizing rx_icmfb
} -returnCodes error -result {port 'vdd' of 'rx_icmfb' is both power and ground}

finish
