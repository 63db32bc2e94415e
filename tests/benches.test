# Tests of the testbench schematics and decks

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set here [file join $root tests]
source [file join $root lib xschem.tcl]
source [file join $root lib limits.tcl]
source [file join $root topologies folded_cascode benches.tcl]
set cases [file join $here cases benches]
set block rx_icmfb
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set limits [file join $root signoff rx_icmfb.limits.toml]

# Return the error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Return a fresh empty folder in the scratch folder
set made 0
proc fresh_folder {} {
    makeDirectory benches_[incr ::made]
}

# Return the corner of the limits file with this name
proc corner {name} {
    foreach corner [::ilot::limits::corners $::limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in $::limits"
}

# Return a runnable deck: the bench with a section of the models, the tt corner and a block netlist
#
# The bench's own copies of the cells are dropped, as sign-off drops them.
proc run_deck {deck netlist {section ""} {seed ""} {changes {}}} {
    set corner [corner tt]
    set lines [split [slurp $deck] \n]
    set text "[lindex $lines 0]\n"
    if {$section ne ""} {
        append text ".lib $::library $section\n"
    }
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text ".temp [dict get $corner temp]\n"
    set params [dict merge [dict create vdd [dict get $corner vdd]] [dict get $corner params] $changes]
    dict for {key value} $params {
        append text ".param $key=$value\n"
    }
    append text ".include $netlist\n"
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [string trim $line] 0]]
        if {$word eq ".subckt"} {
            set inside 1
        } elseif {$word eq ".ends"} {
            set inside 0
        } elseif {!$inside && $word ne ".end"} {
            append text $line\n
        }
    }
    append text ".end\n"
    return $text
}

# Write a run folder with its deck, in the kit's mode and on one thread
proc run_folder {text} {
    set folder [fresh_folder]
    spill [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    spill [file join $folder run.spice] $text
    return $folder
}

# Run ngspice in each folder, a few at once, and return each run's printed values
proc run_all {folders} {
    global runs
    set jobs [expr {min(4, [llength $folders])}]
    if {![catch {exec nproc} count] && $count < $jobs} {
        set jobs $count
    }
    array unset runs
    set runs(waiting) $folders
    set runs(running) 0
    while {[llength $runs(waiting)] > 0 || $runs(running) > 0} {
        while {[llength $runs(waiting)] > 0 && $runs(running) < $jobs} {
            set folder [lindex $runs(waiting) 0]
            set runs(waiting) [lrange $runs(waiting) 1 end]
            set here [pwd]
            cd $folder
            set pipe [open "|[list ngspice -b run.spice 2>@1]" r]
            cd $here
            set runs($folder) ""
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list collect $folder $pipe]
            incr runs(running)
        }
        vwait runs(running)
    }
    return [lmap folder $folders {values $folder $runs($folder)}]
}

# Keep a run's output, and its exit status at the end
proc collect {folder pipe} {
    global runs
    append runs($folder) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        append runs($folder) "\nERROR: $message\n"
    }
    spill [file join $folder run.log] $runs($folder)
    incr runs(running) -1
}

# Return name -> values of what a run printed, or an error dict when it failed
proc values {folder text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|timestep too small|failed!|not available|undefined parameter|unable to open} $line]} {
            return [dict create failed "$folder: [string trim $line]"]
        }
    }
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                return [dict create failed "$folder: $name = $value"]
            }
            dict lappend values [string tolower $name] $value
        }
    }
    return $values
}

# Return one printed value of a run, or why there is none
proc value {values name} {
    if {[dict exists $values failed]} {
        return [dict get $values failed]
    }
    if {![dict exists $values $name]} {
        return "no $name"
    }
    return [lindex [dict get $values $name] end]
}

# Return 1 when a value lies within a fraction of a reference
proc near {value reference fraction} {
    expr {[string is double -strict $value] && [string is double -strict $reference]
        && abs($value - $reference) <= $fraction * abs($reference)}
}

# Return the loop gain of the two-pole case at a frequency as {magnitude degrees}
proc hand_loop {frequency} {
    set gm 0.86e-3
    set gain 1000.0
    set capacitance [expr {[dict get [corner tt] params cload] + 0.05e-12 + 0.13e-12}]
    set first [expr {2 * acos(-1) * $frequency * $gain / $gm * $capacitance}]
    set second [expr {$frequency / 300e6}]
    list [expr {$gain / sqrt((1 + $first ** 2) * (1 + $second ** 2))}] \
        [expr {-(atan($first) + atan($second)) * 180 / acos(-1)}]
}

# Return the frequency where the hand loop gain falls to 1
proc hand_crossover {} {
    set low 1e3
    set high 1e10
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [hand_loop $middle] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Copy a case netlist with one substitution and return the copy
proc edited_case {file from to} {
    set text [slurp $file]
    if {[string first $from $text] < 0} {
        error "'$from' is not in $file"
    }
    spill [file join [fresh_folder] [file tail $file]] [string map [list $from $to] $text]
}

# Copy a deck with one substitution and return the copy
proc edited_deck {deck from to} {
    set text [slurp $deck]
    if {[string first $from $text] < 0} {
        error "'$from' is not in $deck"
    }
    spill [file join [fresh_folder] [file tail $deck]] [string map [list $from $to] $text]
}

puts "emitting the sized OTA case with its benches"
set build [fresh_folder]
file copy [file join $here cases rx_icmfb_block.sizing.tcl] [file join $build sizing.tcl]
::ilot::xschem::emit $build
set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
set decks [file join $build xschem]
set netlist [file join $decks $block.spice]

# Return a sizing file in a fresh build folder: the case with another timing, or none
proc timed_build {timing} {
    set folder [fresh_folder]
    set changed [dict replace $::sizing]
    if {$timing eq ""} {
        dict unset changed timing
    } else {
        dict set changed timing $timing
    }
    spill [file join $folder sizing.tcl] "# Test sizing\nset sizing [list $changed]\n"
    return $folder
}

puts "emitting the case again with a 50 ns conversion"
set fifty_timing {clock 40e6 clocks_per_conversion 2 settle 40e-9 accuracy 0.005}
set fifty_build [timed_build $fifty_timing]
::ilot::xschem::emit $fifty_build
set fifty_deck [file join $fifty_build xschem bench_cmstep.spice]

test benches-1.1 {each bench schematic draws with xschem's devices symbols and the block's own symbol} -body {
    set report {}
    foreach name {ac cmstep noise offset} {
        set text [slurp [file join $decks bench_$name.sch]]
        set symbols [lsort -unique [regexp -all -inline {C \{[^\}]+\}} $text]]
        lappend report $name [lmap symbol $symbols {string range $symbol 3 end-1}]
    }
    set report
} -result {ac {devices/capa.sym devices/code_shown.sym devices/gnd.sym devices/isource.sym devices/lab_pin.sym devices/vsource.sym rx_icmfb.sym} cmstep {devices/capa.sym devices/code_shown.sym devices/gnd.sym devices/isource.sym devices/lab_pin.sym devices/switch_ngspice.sym devices/vsource.sym rx_icmfb.sym} noise {devices/capa.sym devices/code_shown.sym devices/gnd.sym devices/isource.sym devices/lab_pin.sym devices/vsource.sym rx_icmfb.sym} offset {devices/capa.sym devices/code_shown.sym devices/gnd.sym devices/isource.sym devices/lab_pin.sym devices/vsource.sym rx_icmfb.sym}}

test benches-1.2 {each deck has a title line, calls the block by name, sets no condition and prints its figures} -body {
    set report {}
    foreach name {ac cmstep noise offset} {
        set spice [file join $decks bench_$name.spice]
        set lines [split [slurp $spice] \n]
        set calls [lmap line [lsearch -all -inline -regexp $lines "^X\\S+ .* $block$"] {lindex $line 0}]
        set params [lsearch -all -inline -regexp -nocase $lines {^\s*\.(param|lib|include|temp)}]
        set printed [lmap figure [dict get $::ilot::benches::figures $name] {
            expr {[lsearch -regexp $lines "^\\s*print .*\\m$figure\\M"] >= 0}
        }]
        lappend report $name [string match {\* ?*} [lindex $lines 0]] $calls $params $printed
    }
    set report
} -result {ac 1 Xdut {} {1 1 1 1} cmstep 1 {Xdut1 Xdut2} {} 1 noise 1 Xdut {} 1 offset 1 Xdut {} 1}

test benches-1.3 {the decks take their supply and conditions as corner parameters} -body {
    set report {}
    foreach name {ac cmstep offset} {
        set lines [split [slurp [file join $decks bench_$name.spice]] \n]
        lappend report [lsearch -inline $lines {Vsupply *}] [lsearch -inline $lines {Iref* *}]
    }
    lappend report {*}[lsearch -all -inline [split [slurp [file join $decks bench_cmstep.spice]] \n] {C*_a1p *}]
} -result {{Vsupply vdd GND {vdd}} {Iref vdd ibias {iref}} {Vsupply vdd GND {vdd}} {Iref1 vdd ibias1 {iref}} {Vsupply vdd GND {vdd}} {Iref vdd ibias {iref}} {Cccm_a1p a1_p a1_cm {ccm} m=1} {Cnode_a1p a1_p GND {cnode} m=1} {Csns_a1p a1_p a1_sns {csns} m=1}}

test benches-1.4 {a sizing without a cell for its block writes no bench} -setup {
    set pair_build [fresh_folder]
    file copy [file join $here cases rx_icmfb_pair.sizing.tcl] [file join $pair_build sizing.tcl]
} -body {
    ::ilot::xschem::emit $pair_build
    glob -nocomplain -tails -directory [file join $pair_build xschem] bench_*
} -result {}

test benches-1.5 {a block whose ports are in another order fails, naming the sizing file} -setup {
    set other [fresh_folder]
    set changed [dict replace $sizing]
    dict set changed cells $block ports {vss vdd ibias inp inn out}
    spill [file join $other sizing.tcl] "# Test sizing\nset sizing [list $changed]\n"
} -body {
    list [message_of {::ilot::xschem::emit $other}] [file exists [file join $other xschem]] \
        [file exists [file join $other xschem.partial]]
} -match glob -result [list "*sizing.tcl: block $block has ports {vss vdd ibias inp inn out}, but the testbenches drive {vdd vss ibias inp inn out} in that order" 0 0]

# Each fault planted in a copy of a good deck, with the message that it must give
set faults {
    offset "* Input offset" "* Other title" "deck does not begin with its title line"
    offset "Cload out GND" "Cload GND out" "element cload connects {GND out}, not {out GND}"
    offset "Vinp inp GND {vcm}" "Vinp inp GND 1.65" "deck does not take {vcm} from the corner"
    offset "print vos_mv" "print out" "deck prints no vos_mv"
    offset "Cload out GND" ".param vcm=1.6\nCload out GND" "deck holds '.param vcm=1.6', but the conditions, models and temperature come from the corner"
    ac "Vprobe out fb 0 ac 1\n" "" "element vprobe is missing"
    ac "Cload out GND" "Rextra out GND 1k\nCload out GND" "deck holds elements that the bench does not describe: rextra"
    ac "Xdut vdd GND ibias inp fb out rx_icmfb" "Xdut vdd GND ibias inp fb out other" "element xdut calls other, not rx_icmfb"
    cmstep ".subckt rx_icmfb_pair" ".subckt stray a b\n.ends\n.subckt rx_icmfb_pair" "deck defines subckt stray, which is not a cell of the block"
}
set index 0
foreach {name from to message} $faults {
    test benches-1.[expr {6 + $index}] "a planted fault in the $name deck fails: $message" -body {
        set copy [edited_deck [file join $decks bench_$name.spice] $from $to]
        message_of {::ilot::benches::check_deck $copy $sizing $name}
    } -match glob -result "*bench_$name.spice: $message"
    incr index
}

# Behavioural runs, without the kit's models
set two_pole [file join $cases two_pole.spice]
set tanh [file join $cases tanh_ota.spice]
set behavioural {
    ac {ac two_pole {}}
    noise {noise two_pole {}}
    offset {offset two_pole {vos=0} {vos=5m}}
    settle {cmstep tanh {}}
    fifty {fifty tanh {}}
    single {single tanh {}}
    weak_sink {cmstep tanh {isink=50u} {isink=25u}}
    weak_source {cmstep tanh {isource=50u} {isource=25u}}
    inside {cmstep tanh {vos=0} {vos=12.5m}}
    outside {cmstep tanh {vos=0} {vos=13m}}
}
puts "running [dict size $behavioural] decks on behavioural OTAs"
set folders {}
dict for {key run} $behavioural {
    lassign $run bench model from to
    set file [set $model]
    if {$from ne ""} {
        set file [edited_case $file $from $to]
    }
    switch -- $bench {
        single {set deck [file join $cases single_read.spice]}
        fifty {set deck $fifty_deck}
        default {set deck [file join $decks bench_$bench.spice]}
    }
    lappend folders [run_folder [run_deck $deck $file]]
}
set results [dict create {*}[concat {*}[lmap key [dict keys $behavioural] values [run_all $folders] {list $key $values}]]]

test benches-2.1 {the ac probe gives the hand loop gain of a two-pole OTA within 1 % and 1 degree} -body {
    set values [dict get $results ac]
    set crossover [hand_crossover]
    set gain [lindex [hand_loop 1] 0]
    set margin [expr {180 + [lindex [hand_loop $crossover] 1]}]
    list [near [expr {10 ** ([value $values gain_db] / 20.0)}] $gain 0.01] \
        [near [value $values ugb_mhz] [expr {$crossover / 1e6}] 0.01] \
        [expr {abs([value $values pm_deg] - $margin) <= 1}] \
        [format %.3g [expr {$crossover / 1e6}]]
} -result {1 1 1 109}

test benches-2.2 {the supply current is positive and holds the reference current} -body {
    format %.2f [value [dict get $results ac] idd_ua]
} -result 110.00

test benches-2.3 {the noise deck refers a 1 kOhm input resistor's noise to the input in nV/rtHz} -body {
    set hand [expr {sqrt(4 * 1.380649e-23 * 300.15 * 1e3) * 1e9}]
    list [near [value [dict get $results noise] vn_nv] $hand 0.01] [format %.2f $hand]
} -result {1 4.07}

test benches-2.4 {the offset deck reads a 5 mV input offset through a gain of 1000} -body {
    near [value [dict get $results offset] vos_mv] [expr {5.0 * 1000 / 1001}] 0.01
} -result 1

test benches-2.5 {cmstep on a 0.44 mS OTA gives its own single-read settling within 10 %, not a cut read} -body {
    set single [value [dict get $results single] single_ns]
    set values [dict get $results settle]
    list [near [value $values settle_ns] $single 0.1] [near [value $values read2_ns] $single 0.1] \
        [expr {$single > 25}]
} -result {1 1 1}

test benches-2.6 {settle_ns is the longer read, whichever read it is} -body {
    set report {}
    foreach key {weak_sink weak_source} {
        set values [dict get $results $key]
        set first [value $values read1_ns]
        set second [value $values read2_ns]
        lappend report [expr {$first > $second ? "read1" : "read2"}] \
            [expr {abs($first - $second) > 1}] \
            [expr {[value $values settle_ns] == max($first, $second)}]
    }
    set report
} -result {read1 1 1 read2 1 1}

test benches-2.7 {settle_ns is printed with both finals just within 15 mV of vcm, and not with one just past} -body {
    set report {}
    foreach key {inside outside} {
        set values [dict get $results $key]
        set finals [list [value $values final1_mv] [value $values final2_mv]]
        lappend report [expr {max(abs([lindex $finals 0]), abs([lindex $finals 1])) > 14}] \
            [expr {[lsearch -exact [lmap final $finals {expr {abs($final) < 15}}] 0] >= 0}] \
            [dict exists $values settle_ns]
    }
    set report
} -result {1 0 1 1 1 0}

test benches-2.8 {cmstep with a 50 ns conversion reads B from 55 ns and gives the single-read settling} -body {
    set single [value [dict get $results single] single_ns]
    set values [dict get $results fifty]
    list [near [value $values settle_ns] $single 0.1] [near [value $values read2_ns] $single 0.1] \
        [expr {[value $values settled2] > 55e-9}]
} -result {1 1 1}

# Runs of the sized block with the kit's models
puts "running cmstep on the sized block with ibias open and on three mismatch samples (about 20 s each)"
set folders [list [run_folder [run_deck [file join $decks bench_cmstep.spice] $netlist tt "" {iref 0}]]]
foreach seed {1 2 3} {
    lappend folders [run_folder [run_deck [file join $decks bench_cmstep.spice] $netlist tt_mm $seed]]
}
lassign [run_all $folders] open_bias first second third

test benches-3.1 {cmstep with ibias open prints no settle_ns and leaves the common mode far from vcm} -body {
    list [dict exists $open_bias failed] [dict exists $open_bias settle_ns] \
        [expr {abs([value $open_bias final1_mv]) > 15 && abs([value $open_bias final2_mv]) > 15}]
} -result {0 0 1}

test benches-3.2 {cmstep prints settle_ns on each of three mismatch samples} -body {
    lmap values [list $first $second $third] {
        set settle [value $values settle_ns]
        expr {[string is double -strict $settle] && $settle > 0 && $settle < 200}
    }
} -result {1 1 1}

puts "checking the cmstep schedule against the specification's timing"

# Return the top of a deck down to the end of its control text, without the path comments
proc deck_top {spice} {
    set lines {}
    foreach line [split [slurp $spice] \n] {
        if {[string match {\*\*\*\* end user architecture code*} $line]} {
            break
        }
        if {![string match {\*\* sch_path:*} $line]} {
            lappend lines $line
        }
    }
    join $lines \n
}

# Return the lines of a text that match a pattern, in order
proc matching {text pattern} {
    lmap line [split $text \n] {
        if {![regexp $pattern $line]} continue
        set line
    }
}

test benches-4.1 {a 50 ns conversion gives the hand schedule} -body {
    # Two clocks of 40 MHz make a 50 ns conversion with 40 ns of settling allowed.
    # start = 4.5 + 0.5 = 5, cut = 5 + 40 = 45, tie_on = 45 + 0.5 = 45.5,
    # second = 5 + 50 = 55, tie_off = 55 - 0.5 = 54.5, read = max(200, 5 * 40) = 200,
    # end1 = 5 + 200 = 205, end2 = 55 + 200 = 255, stop = 255 + 1 = 256
    ::ilot::benches::schedule $fifty_timing
} -result {reset 4.5 start 5 cut 45 tie_on 45.5 tie_off 54.5 second 55 read 200 end1 205 end2 255 stop 256}

test benches-4.2 {the receive chip's timing keeps the fixed schedule of earlier releases} -body {
    ::ilot::benches::schedule [dict get $sizing timing]
} -result {reset 4.5 start 5 cut 25 tie_on 25.5 tie_off 29.5 second 30 read 200 end1 205 end2 230 stop 231}

test benches-4.3 {the receive chip's cmstep deck is the deck of the fixed schedule, line for line} -body {
    set want [split [string trimright [slurp [file join $cases cmstep_receive.txt]] \n] \n]
    set got [split [string trimright [deck_top [file join $decks bench_cmstep.spice]] \n] \n]
    set report same
    foreach index [lsearch -all [lmap a $got b $want {expr {$a ne $b}}] 1] {
        set report "line [expr {$index + 1}]: got '[lindex $got $index]', want '[lindex $want $index]'"
        break
    }
    set report
} -result same

test benches-4.4 {the 50 ns deck switches, measures and says the times of its own schedule} -body {
    matching [deck_top $fifty_deck] {^(Vcm2a|Vtie2a|Vread2b) |^\* (Copy|opens|with|against) |^tran |at=|_ns = settled}
} -result {{Vcm2a cm2a GND pwl(0 0 4.99n 0 5.01n 1 44.99n 1 45.01n 0)} {Vtie2a tie2a GND pwl(0 0 45.49n 0 45.51n 1 54.49n 1 54.51n 0)} {Vread2b read2b GND pwl(0 0 54.99n 0 55.01n 1)} {* Copy 1 reads channel A from 5 ns. Copy 2 reads channel A from 5 ns,} {* opens its C_CM at 45 ns, ties inn, out and A's nodes to vcm from 45.5 to 54.5 ns} {* with A's C_SNS still on inn, and reads channel B from 55 ns. Each read is judged} {* against its own common mode 200 ns after it starts.} {tran 10p 256n 0 50p} {meas tran final1 find cm1 at=205n} {meas tran final2 find cm2 at=255n} {let read1_ns = settled1*1e9 - 5} {let read2_ns = settled2*1e9 - 55}}

test benches-4.5 {the settling band follows the timing's accuracy} -body {
    lmap accuracy {0.005 0.01 2e-3} {
        set changed $sizing
        dict set changed timing accuracy $accuracy
        matching [dict get [::ilot::benches::describe cmstep $changed] control] {^let band}
    }
} -result {{{let band = 0.005*(v(high)[0] - v(vcm)[0])}} {{let band = 0.01*(v(high)[0] - v(vcm)[0])}} {{let band = 0.002*(v(high)[0] - v(vcm)[0])}}}

test benches-4.6 {a sizing without timing fails the emit of cmstep in one line that names the file} -setup {
    set bare [timed_build ""]
} -body {
    set message [message_of {::ilot::xschem::emit $bare}]
    list [string match "*/sizing.tcl: holds no timing, which the cmstep testbench takes its read schedule from" $message] \
        [string first \n $message] [file exists [file join $bare xschem]] [file exists [file join $bare xschem.partial]]
} -result {1 -1 0 0}

test benches-4.7 {a garbled timing fails the emit, naming the file} -body {
    lmap timing {
        {clock 40e6 clocks_per_conversion 2 settle -40e-9 accuracy 0.005}
        {clock fast clocks_per_conversion 2 settle 40e-9 accuracy 0.005}
        {clock 40e6 clocks_per_conversion 2 settle 60e-9 accuracy 0.005}
    } {
        set folder [timed_build $timing]
        set message [message_of {::ilot::xschem::emit $folder}]
        list [string first [file join $folder sizing.tcl]: $message] [string range $message [string length [file join $folder sizing.tcl]:] end]
    }
} -result {{0 { timing settle '-40e-9' is not a positive finite number}} {0 { timing clock 'fast' is not a positive finite number}} {0 { timing settle 60e-9 s is not shorter than the conversion period of 50 ns less 1 ns of non-overlap}}}

test benches-4.8 {a reset slot or first read of 0.02 ns fails and one of 0.021 ns passes} -body {
    lmap settle {48.98e-9 48.979e-9 0.02e-9 0.021e-9} {
        if {[catch {::ilot::benches::schedule [dict replace $fifty_timing settle $settle]} result]} {
            set result
        } else {
            dict get $result tie_on
        }
    }
} -result {{timing gives a cmstep reset slot of 0.02 ns, not longer than the 0.02 ns of its two control edges} 54.479 {timing gives a cmstep first read of 0.02 ns, not longer than the 0.02 ns of its two control edges} 5.521}

test benches-4.9 {a timing that the reader takes but the schedule can't fit fails the emit, naming the file} -setup {
    set tight [timed_build [dict replace $fifty_timing settle 48.98e-9]]
} -body {
    list [message_of {::ilot::xschem::emit $tight}] [file exists [file join $tight xschem.partial]]
} -match glob -result {{*/sizing.tcl: timing gives a cmstep reset slot of 0.02 ns, not longer than the 0.02 ns of its two control edges} 0}

finish
