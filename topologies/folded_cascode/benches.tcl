# Folded-cascode OTA testbenches

namespace eval ::ilot::benches {
    variable names {ac cmstep noise offset}
    variable ports {vdd vss ibias inp inn out}
    variable conditions {
        ac {vdd vcm cload iref}
        cmstep {vdd vcm ccm cnode csns vstep iref}
        noise {vdd vcm cload iref}
        offset {vdd vcm cload iref}
    }
    variable figures {
        ac {gain_db ugb_mhz pm_deg idd_ua}
        cmstep {settle_ns}
        noise {vn_nv}
        offset {vos_mv}
    }
    variable switch_model {.model rsw sw vt=0.5 vh=0 ron=500 roff=1e12}

    # Fixed parts of the cmstep schedule in ns: the opening reset and the non-overlap
    variable reset 4.5
    variable gap 0.5
    # Judged read length: five settling allowances, and 200 ns at least
    variable hold 5
    variable least_hold 200
    # Half of each control edge in ns, so every switch turns at the scheduled instant
    variable edge 0.01
    # Window in mV around vcm for both final common modes, set by the offset row
    variable window 15
    # Frequency of the noise figure in Hz
    variable noise_frequency 10e6
}

# Format a time in ns for a deck
proc ::ilot::benches::ns {value} {
    return [number $value]n
}

# Return the cmstep switch times in ns from the specification's timing
#
# The first read of copy 2 lasts the settling allowance, and channel B is read
# one conversion period after that read starts. The reset slot fills the rest of
# the period between two non-overlaps. Times are kept in whole picoseconds.
proc ::ilot::benches::schedule {timing} {
    variable reset
    variable gap
    variable hold
    variable least_hold
    variable edge
    foreach key {clock clocks_per_conversion settle} {
        if {![dict exists $timing $key]} {
            return -code error -errorcode {ILOT BENCHES} "timing has no $key for the cmstep schedule"
        }
    }
    set period [expr {round(1e12 * [dict get $timing clocks_per_conversion] / double([dict get $timing clock]))}]
    set settle [expr {round(1e12 * [dict get $timing settle])}]
    set reset_ps [expr {round(1e3 * $reset)}]
    set gap_ps [expr {round(1e3 * $gap)}]

    # Place each switch time
    set start [expr {$reset_ps + $gap_ps}]
    set cut [expr {$start + $settle}]
    set second [expr {$start + $period}]
    set read [expr {max(round(1e3 * $least_hold), $hold * $settle)}]
    set times [dict create reset $reset_ps start $start cut $cut tie_on [expr {$cut + $gap_ps}] \
        tie_off [expr {$second - $gap_ps}] second $second read $read end1 [expr {$start + $read}] \
        end2 [expr {$second + $read}] stop [expr {$second + $read + 1000}]]

    # Keep every interval longer than its two control edges, so each PWL rises
    set shortest [expr {round(2e3 * $edge)}]
    set tie [expr {[dict get $times tie_off] - [dict get $times tie_on]}]
    foreach {name length} [list "first read" $settle "reset slot" $tie] {
        if {$length <= $shortest} {
            return -code error -errorcode {ILOT BENCHES} [format \
                "timing gives a cmstep %s of %g ns, not longer than the %g ns of its two control edges" \
                $name [expr {$length / 1e3}] [expr {$shortest / 1e3}]]
        }
    }
    dict map {name time} $times {number [expr {$time / 1e3}]}
}

# Return a PWL control that is 1 during each {on off} interval in ns (off "" runs to the end)
proc ::ilot::benches::pwl {intervals} {
    variable edge
    set points {}
    set level 0
    if {[lindex $intervals 0 0] == 0} {
        set level 1
    }
    lappend points 0 $level
    foreach interval $intervals {
        lassign $interval on off
        if {$on > 0} {
            lappend points [ns [expr {$on - $edge}]] 0 [ns [expr {$on + $edge}]] 1
        }
        if {$off ne ""} {
            lappend points [ns [expr {$off - $edge}]] 1 [ns [expr {$off + $edge}]] 0
        }
    }
    return "pwl([join $points])"
}

# Return the supply, reference and input sources shared by the follower benches
proc ::ilot::benches::supplies {} {
    return {
        {Vsupply vsource {vdd GND} {{vdd}}}
        {Iref isource {vdd ibias} {{iref}}}
    }
}

# Return the description of a bench: its title, elements and control text
#
# An element is {name kind nets value}, with the nets in netlist order and
# the kind a devices symbol or "dut", the block itself.
proc ::ilot::benches::describe {name sizing} {
    variable switch_model
    variable noise_frequency
    set block [dict get $sizing block]
    switch -- $name {
        ac {
            # Break the loop with Tian's probe, because a single voltage injection
            # leaves inn's own capacitance (about 13 % of cload) off the load of out
            set title "Loop gain of $block in unity feedback, by Tian's double injection"
            set elements [supplies]
            lappend elements \
                {Vinp vsource {inp GND} {{vcm}}} \
                {dut dut {vdd GND ibias inp fb out}} \
                {Vprobe vsource {out fb} {0 ac 1}} \
                {Iprobe isource {GND out} {0 ac 0}} \
                {Cload capa {out GND} {{cload}}}
            set control {* Take the supply current, iref included, from the operating point
.control
op
let idd_ua = -i(vsupply)*1e6
print idd_ua

* Inject a voltage, then a current, at out
ac dec 100 1 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1 10g

* Combine both runs into the loop gain (Tian's formula)
let loop = -1/(1 - 1/(2*(ac1.i(vprobe)*ac2.v(out) - ac1.v(out)*ac2.i(vprobe)) + ac1.v(out) + ac2.i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let gain_db = loop_db[0]
print gain_db

* Read the crossover and the phase there
meas ac ugb_hz when loop_db=0 fall=1
meas ac loop_ugb_deg find loop_deg at=$&ugb_hz
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + loop_ugb_deg
print ugb_mhz pm_deg
.endc}
        }
        noise {
            set title "Input noise of $block as a unity-gain follower"
            set elements [supplies]
            lappend elements \
                {Vinp vsource {inp GND} {{vcm} ac 1}} \
                {dut dut {vdd GND ibias inp out out}} \
                {Cload capa {out GND} {{cload}}}
            set frequency [number [expr {$noise_frequency / 1e6}]]
            set control "* Refer the output noise at $frequency MHz to vinp
.control
noise v(out) vinp lin 1 ${frequency}meg ${frequency}meg"
            append control {
setplot noise1
let vn_nv = 1e9*inoise_spectrum
print vn_nv
.endc}
        }
        offset {
            set title "Input offset of $block as a unity-gain follower"
            set elements [supplies]
            lappend elements \
                {Vinp vsource {inp GND} {{vcm}}} \
                {dut dut {vdd GND ibias inp out out}} \
                {Cload capa {out GND} {{cload}}}
            set control {.control
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc}
        }
        cmstep {
            set title "Common-mode step of $block through its read phases and the reset of C_SNS"
            if {![dict exists $sizing timing]} {
                fail $name "the sizing holds no timing, which the cmstep testbench takes its read schedule from"
            }
            lassign [cmstep [dict get $sizing timing]] elements control
            set control "$switch_model\n$control"
        }
        default {
            fail $name "no such bench (known: [join $::ilot::benches::names {, }])"
        }
    }
    return [dict create title $title elements $elements control $control]
}

# Return one channel of the read network: two ADC input nodes with their capacitors,
# the read switches and the switches that hold its start state
proc ::ilot::benches::channel {channel copy level cm sns preset} {
    set prefix $channel$copy
    set elements {}
    foreach side {p n} {
        set node ${prefix}_$side
        lappend elements \
            [list Cccm_$prefix$side capa [list $node ${prefix}_cm] {{ccm}}] \
            [list Cnode_$prefix$side capa [list $node GND] {{cnode}}] \
            [list Csns_$prefix$side capa [list $node ${prefix}_sns] {{csns}}] \
            [list Spreset_$prefix$side switch [list $node $level $preset GND]]
    }

    # Hold both plates of C_CM and C_SNS at the node level, so both start empty
    lappend elements \
        [list Spreset_${prefix}cm switch [list ${prefix}_cm $level $preset GND]] \
        [list Spreset_${prefix}sns switch [list ${prefix}_sns $level $preset GND]] \
        [list Sread_${prefix}cm switch [list ${prefix}_cm out$copy $cm GND]] \
        [list Sread_${prefix}sns switch [list ${prefix}_sns inn$copy $sns GND]]
    return $elements
}

# Return the elements and control text of cmstep
#
# Copy 1 reads channel A from the reset state. Copy 2 reads channel A, resets,
# and reads channel B, so B starts from an output that was just held at vcm.
proc ::ilot::benches::cmstep {timing} {
    variable window
    set times [schedule $timing]
    dict with times {}

    set elements {
        {Vsupply vsource {vdd GND} {{vdd}}}
        {Vvcm vsource {vcm GND} {{vcm}}}
        {Vhigh vsource {high GND} {{vcm+vstep}}}
        {Vlow vsource {low GND} {{vcm-vstep}}}
        {Iref1 isource {vdd ibias1} {{iref}}}
        {Iref2 isource {vdd ibias2} {{iref}}}
        {dut1 dut {vdd GND ibias1 vcm inn1 out1}}
        {dut2 dut {vdd GND ibias2 vcm inn2 out2}}
    }

    # Schedule the switch controls
    lappend elements \
        [list Vstart vsource {start GND} [pwl [list [list 0 $reset]]]] \
        [list Vread1 vsource {read1 GND} [pwl [list [list $start ""]]]] \
        [list Vcm2a vsource {cm2a GND} [pwl [list [list $start $cut]]]] \
        [list Vsns2a vsource {sns2a GND} [pwl [list [list $start $tie_off]]]] \
        [list Vreset2 vsource {reset2 GND} [pwl [list [list 0 $reset] [list $tie_on $tie_off]]]] \
        [list Vtie2a vsource {tie2a GND} [pwl [list [list $tie_on $tie_off]]]] \
        [list Vpreset2b vsource {preset2b GND} [pwl [list [list 0 $tie_off]]]] \
        [list Vread2b vsource {read2b GND} [pwl [list [list $second ""]]]]

    # Copy 1: channel A, read once
    lappend elements {*}[channel a 1 high read1 read1 start] \
        {Sreset_inn1 switch {inn1 vcm start GND}} \
        {Sreset_out1 switch {out1 vcm start GND}}

    # Copy 2: channel A, the reset slot, then channel B
    lappend elements {*}[channel a 2 high cm2a sns2a start] \
        {*}[channel b 2 low read2b read2b preset2b] \
        {Sreset_inn2 switch {inn2 vcm reset2 GND}} \
        {Sreset_out2 switch {out2 vcm reset2 GND}} \
        {Stie_a2p switch {a2_p vcm tie2a GND}} \
        {Stie_a2n switch {a2_n vcm tie2a GND}}

    set control [format {* Copy 1 reads channel A from %1$s ns. Copy 2 reads channel A from %1$s ns,
* opens its C_CM at %2$s ns, ties inn, out and A's nodes to vcm from %3$s to %4$s ns
* with A's C_SNS still on inn, and reads channel B from %5$s ns. Each read is judged
* against its own common mode %6$s ns after it starts.
.control
tran 10p %9$sn 0 50p

* Judge each read against its final common mode
let cm1 = (v(a1_p) + v(a1_n))/2
let cm2 = (v(b2_p) + v(b2_n))/2
meas tran final1 find cm1 at=%7$sn
meas tran final2 find cm2 at=%8$sn
let band = %10$s*(v(high)[0] - v(vcm)[0])
let deviation1 = abs(cm1 - final1)
let deviation2 = abs(cm2 - final2)
meas tran settled1 when deviation1=$&band cross=last
meas tran settled2 when deviation2=$&band cross=last
let read1_ns = settled1*1e9 - %1$s
let read2_ns = settled2*1e9 - %5$s
let final1_mv = (final1 - v(vcm)[0])*1e3
let final2_mv = (final2 - v(vcm)[0])*1e3
print read1_ns read2_ns final1_mv final2_mv

* Print the longer read only when both finals lie within %11$s mV of vcm
if abs(final1_mv) < %11$s & abs(final2_mv) < %11$s
  let settle_ns = read1_ns
  if read2_ns > read1_ns
    let settle_ns = read2_ns
  end
  print settle_ns
end
.endc} $start $cut $tie_on $tie_off $second $read $end1 $end2 $stop \
        [number [dict get $timing accuracy]] [number $window]]
    return [list $elements $control]
}

