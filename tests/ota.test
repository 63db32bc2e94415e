# Folded-cascode sizer

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root topologies folded_cascode sizer.tcl]

set spec [::ilot::spec::read [file join $root specs rx_icmfb.tcl]]
set spec [::ilot::ota::with_wiring $spec {inp 47.7e-15 inn 44e-15 fold_p 81.5e-15 fold_n 83e-15 mirror 42.9e-15 out 39e-15}]

# Judge the rules without a design margin unless a test sets one
dict set spec targets design margin 0

# Compare two numbers within a relative tolerance
proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test ota-1.1 {fingers round up to the multiple} -body {
    list [::ilot::ota::round_fingers 100 4 4] [::ilot::ota::round_fingers 100.1 4 4] \
        [::ilot::ota::round_fingers 15 4 2] [::ilot::ota::round_fingers 1 4 4] [::ilot::ota::round_fingers 96 4 4]
} -result {28 28 4 4 24}

test ota-1.2 {an exact width is not rounded up by float noise} -body {
    ::ilot::ota::round_fingers [expr {0.1 * 3 * 40}] 4 2
} -result 4

test ota-1.3 {a width that is not a positive number fails} -body {
    ::ilot::ota::round_fingers -2 4 4
} -returnCodes error -match glob -result {can't round width*}

test ota-2.1 {the worst corner is the least for min, in both orders} -body {
    list [::ilot::ota::worst {tt 60 ss_hot 52} min] [::ilot::ota::worst {ss_hot 52 tt 60} min]
} -result {ss_hot ss_hot}

test ota-2.2 {the worst corner is the greatest for max, in both orders} -body {
    list [::ilot::ota::worst {ff_hot 231 tt 220} max] [::ilot::ota::worst {tt 220 ff_hot 231} max]
} -result {ff_hot ff_hot}

test ota-2.3 {a value that is not a number fails the pick} -body {
    ::ilot::ota::worst {tt 60 ss_hot NaN} min
} -returnCodes error -match glob -result {*ss_hot is not a number}

test ota-2.4 {no values fail the pick} -body {
    ::ilot::ota::worst {} min
} -returnCodes error -result {no values to pick the worst of}

test ota-3.1 {a minimum rule just inside and just past} -body {
    list [lindex [::ilot::ota::judge gain 50.01 >= 50 dB] 0] [lindex [::ilot::ota::judge gain 49.99 >= 50 dB] 0]
} -result {pass fail}

test ota-3.2 {a maximum rule just inside and just past} -body {
    list [lindex [::ilot::ota::judge supply 249.9 <= 250 uA] 0] [lindex [::ilot::ota::judge supply 250.1 <= 250 uA] 0]
} -result {pass fail}

test ota-3.3 {a failing rule says by how much} -body {
    lindex [::ilot::ota::judge "folding over tail at ss_hot" 0.97 >= 1.0 ""] 1
} -match glob -result {*fails by 0.03*}

test ota-3.4 {an infinite or missing value fails the rule} -body {
    list [lindex [::ilot::ota::judge gain Inf >= 50 dB] 0] [lindex [::ilot::ota::judge gain {} >= 50 dB] 0] \
        [lindex [::ilot::ota::judge gain NaN >= 50 dB] 0]
} -result {fail fail fail}

test ota-4.1 {the read network matches the hand calculation of the architecture} -body {
    set net [::ilot::ota::network $spec 0.15e-12 0]
    list [near [dict get $net beta_node] 0.48420] [near [dict get $net beta_sense] 0.86957] \
        [near [dict get $net beta] 0.42104] [near [dict get $net load] 1.03157e-12]
} -result {1 1 1 1}

test ota-4.2 {settling without slewing is 5.3 time constants} -body {
    set net [::ilot::ota::network $spec 0.15e-12 0.07e-12]
    set timing [::ilot::ota::settling $spec 0.76e-3 100e-6 $net]
    list [near [dict get $timing tau] 3.442e-9] [dict get $timing slew] [near [dict get $timing total] 18.24e-9]
} -result {1 0.0 1}

test ota-4.3 {settling with slewing adds the slew time} -body {
    set net [::ilot::ota::network $spec 0.15e-12 0.07e-12]
    set timing [::ilot::ota::settling $spec 0.76e-3 50e-6 $net]
    list [near [dict get $timing slew] 3.383e-9] [near [dict get $timing total] 19.27e-9]
} -result {1 1}

# Step a closed two-pole loop in time and return when its error last leaves the band, as a second simulation
# The loop is the open-loop gain wu / (s (1 + s / p2)), so the error e obeys e'' + p2 e' + wu p2 e = 0 from e = 1.
proc stepped_settling {crossover margin band} {
    set pi 3.14159265358979
    set second [expr {2 * $pi * $crossover * tan($margin * $pi / 180)}]
    set unity [expr {2 * $pi * $crossover * hypot(1.0, 2 * $pi * $crossover / $second)}]
    set dt [expr {0.5e-4 / ($crossover)}]
    set error 1.0
    set rate 0.0
    set last 0.0
    for {set step 1} {$step <= 400000} {incr step} {
        set accel [expr {-$second * $rate - $unity * $second * $error}]
        set rate [expr {$rate + $accel * $dt}]
        set error [expr {$error + $rate * $dt}]
        if {abs($error) > $band} {
            set last [expr {$step * $dt}]
        }
    }
    return $last
}

test ota-4.4 {the two-pole settling of the read agrees with a hand calculation and a time-stepped loop} -body {
    # Hand calculation at 44.6 MHz and 80.8 deg: second pole 44.6 MHz x tan(80.8 deg) = 275.4 MHz, closed-loop
    # poles at 56.97 and 218.4 MHz, so the error is 1.353 exp(-2 pi 56.97 MHz t) and enters 0.5 % after 15.65 ns
    set hand [::ilot::ota::two_pole_time 44.6e6 80.8 0.005]
    set outcome [list [format %.2f [expr {$hand * 1e9}]]]
    foreach margin {80.8 65 50} {
        set computed [::ilot::ota::two_pole_time 44.6e6 $margin 0.005]
        set stepped [stepped_settling 44.6e6 $margin 0.005]
        lappend outcome [expr {abs($computed / $stepped - 1) < 0.01}]
    }
    set outcome
} -result {15.65 1 1 1}

test ota-5.1 {a missing target fails with its name} -body {
    ::ilot::ota::target $spec pair nothing
} -returnCodes error -result {the specification has no target pair -nothing}

test ota-6.1 {the loop of a single pole crosses at gm over 2 pi C} -body {
    set model {dc 1000.0 dominant 1e5 fold_pole Inf mirror_pole Inf mid_pole Inf}
    lassign [::ilot::ota::loop $model 1e8] re im
    near [expr {hypot($re, $im)}] 1.0 2e-3
} -result 1

# Build corner results that pass every rule
proc passing_results {} {
    set results {}
    foreach corner [dict keys [dict get $::spec corners]] {
        dict set results $corner figures {gain_db 60 ugb_mhz 120 pm_deg 70 settle_ns 17 idd_ua 220 fold_over_tail 1.05 offset_mv 0.2 mismatch_mv 1.8}
        dict set results $corner op devices {fold {gm_id 5} mirror {gm_id 5}}
        dict set results $corner headroom {pair 0.5 tail 0.3}
    }
    return $results
}
set plan {corner ss_hot pcasc {l 0.8 fingers 8} pair {l 0.5 fingers 28 width 112} fold {fingers 20} ncasc {fingers 4} mirror {fingers 6}}

# Return the failing rules after one change to the results or the plan
proc failing {what path value} {
    set results [passing_results]
    set plan $::plan
    dict set $what {*}$path $value
    set failed {}
    foreach line [::ilot::ota::rules $::spec $plan $results] {
        if {[lindex $line 0] eq "fail"} {
            lappend failed [lindex $line 1]
        }
    }
    return $failed
}

test ota-7.1 {the passing results pass every rule} -body {
    failing results {tt figures gain_db} 60
} -result {}

# Each rule just inside and just past its limit
foreach {name what path inside past pattern} {
    gain results {ss_hot figures gain_db} 50.01 49.99 {dc_gain at ss_hot*}
    ugb results {ss_cold figures ugb_mhz} 81.21 81.19 {ugb at ss_cold*}
    phase results {ff_cold figures pm_deg} 61.21 61.19 {phase_margin at ff_cold*}
    settle results {ss_hot figures settle_ns} 19.19 19.21 {cm_settle at ss_hot*}
    supply results {ff_hot figures idd_ua} 249.9 250.1 {supply_current at ff_hot*}
    folding results {ss_cold figures fold_over_tail} 1.001 0.999 {folding over tail at ss_cold*}
    offset_high results {tt figures offset_mv} 0.99 1.01 {systematic offset at tt*}
    offset_low results {ff_hot figures offset_mv} -0.99 -1.01 {systematic offset at ff_hot*}
    headroom results {ss_cold headroom tail} 0.101 0.099 {headroom of tail at ss_cold*}
    mismatch results {tt figures mismatch_mv} 2.19 2.21 {offset from mismatch at tt*}
    fold_high results {ss_hot op devices fold gm_id} 7.0 7.01 {fold gm/ID at ss_hot*}
    fold_low results {ss_hot op devices fold gm_id} 3.5 3.49 {fold gm/ID at ss_hot*}
    mirror_high results {ss_hot op devices mirror gm_id} 7.0 7.01 {mirror gm/ID at ss_hot*}
    mirror_low results {ss_hot op devices mirror gm_id} 3.5 3.49 {mirror gm/ID at ss_hot*}
    cascode_length plan {pcasc l} 0.8 0.81 {PMOS cascode length*}
    pair_area plan {pair width} 100 99.9 {pair W*L*}
    pair_fingers plan {pair fingers} 32 30 {pair fingers, multiple of 4*}
    fold_fingers plan {fold fingers} 22 21 {fold fingers, even*}
} {
    test ota-7.$name "rule $name passes just inside and fails alone just past" -body {
        set inside [failing $what $path $inside]
        set outside [failing $what $path $past]
        list [llength $inside] [llength $outside] [string match $pattern [lindex $outside 0]]
    } -result {0 1 1}
}

puts "judging the binding rows with a floor over each row's guard"

# Each binding row just inside and just past its limit less its guard and a 10 % floor (the UGB row's guard is 1.5 %, the phase margin's 2 % and the settling's 4 %)
foreach {name path inside past pattern} {
    gain {ss_hot figures gain_db} 55.01 54.99 {dc_gain at ss_hot*}
    ugb {ss_cold figures ugb_mhz} 89.21 89.19 {ugb at ss_cold*}
    phase {ff_cold figures pm_deg} 67.21 67.19 {phase_margin at ff_cold*}
    settle {ss_hot figures settle_ns} 17.19 17.21 {cm_settle at ss_hot*}
    supply {ff_hot figures idd_ua} 224.9 225.1 {supply_current at ff_hot*}
} {
    test ota-8.$name "row $name with a 10 % floor passes just inside and fails just past" -body {
        set saved $::spec
        dict set ::spec targets design margin 0.1
        set results [passing_results]
        foreach corner [dict keys $results] {
            dict set results $corner figures {gain_db 60 ugb_mhz 120 pm_deg 70 settle_ns 17 idd_ua 220 fold_over_tail 1.05 offset_mv 0.2 mismatch_mv 1.8}
        }
        set outcome {}
        foreach value [list $inside $past] {
            set trial $results
            dict set trial {*}$path $value
            set failed [lmap line [::ilot::ota::rules $::spec $::plan $trial] {expr {[lindex $line 0] eq "fail" ? [lindex $line 1] : [continue]}}]
            lappend outcome [llength $failed]
            if {[llength $failed]} {
                lappend outcome [string match $pattern [lindex $failed 0]]
            }
        }
        set ::spec $saved
        set outcome
    } -result {0 1 1}
}

test ota-8.exact {a supply row met exactly at its floor passes, and 1e-6 past it fails} -body {
    set trial $::spec
    dict set trial targets design margin 0.05
    dict set trial limits supply_current max 300
    set outcome {}
    foreach value [list [expr {300 * (1 - 0.05)}] [expr {300 * (1 - 0.05) * (1 + 1e-6)}]] {
        set results [passing_results]
        dict set results ff_hot figures idd_ua $value
        set failed [lmap line [::ilot::ota::rules $trial $::plan $results] {expr {[lindex $line 0] eq "fail" ? [lindex $line 1] : [continue]}}]
        lappend outcome [llength $failed]
    }
    set outcome
} -result {0 1}

test ota-8.offset {the offset row takes the worst systematic offset and three sigma raised by 18 %} -body {
    set trial $::spec
    dict set trial targets offset mismatch_mv 5
    set results [passing_results]
    dict set results ff_hot figures offset_mv -0.5
    set outcome {}

    # Hand value: 0.5 + 3 * 2.6 * 1.18 = 9.704 mV against 10 mV, and 2.7 mV of sigma gives 10.058 mV
    foreach sigma {2.6 2.7} {
        dict set results tt figures mismatch_mv $sigma
        set margins [::ilot::ota::row_margins $trial $results]
        set failed [lmap line [::ilot::ota::rules $trial $::plan $results $margins] {expr {[lindex $line 0] eq "fail" ? [lindex $line 2] : [continue]}}]
        lappend outcome [format %.3f [dict get $margins offset value]] [format %.4f [dict get $margins offset margin]] $failed
    }
    set outcome
} -result {9.704 0.0296 {} 10.058 -0.0058 offset}

puts "picking a candidate"

# Return a fully solved record with its least margin
proc candidate {index state least row area} {
    dict create index $index state $state least_margin $least least_row $row area $area
}

test ota-9.1 {the largest least margin is picked when the least rows differ, in both orders} -body {
    set tight [candidate 1 pass 0.021 supply_current 600]
    set wide [candidate 2 pass 0.043 ugb 900]
    list [::ilot::ota::pick [list $tight $wide]] [::ilot::ota::pick [list $wide $tight]]
} -result {2 2}

test ota-9.2 {a tie on the least margin is broken by the least area, in both orders} -body {
    set large [candidate 3 pass 0.03 cm_settle 950]
    set small [candidate 4 pass 0.03 supply_current 700]
    list [::ilot::ota::pick [list $large $small]] [::ilot::ota::pick [list $small $large]]
} -result {4 4}

test ota-9.3 {a failing candidate is never picked, however large its margin} -body {
    ::ilot::ota::pick [list [candidate 5 fail 0.2 ugb 300] [candidate 6 pass 0.02 ugb 900]]
} -result 6

test ota-9.4 {no passing candidate gives no pick} -body {
    ::ilot::ota::pick [list [candidate 7 fail 0.1 ugb 300]]
} -result {}

test ota-9.5 {a pick in which the offset row has the least margin} -body {
    set trial $::spec
    dict set trial targets design margin 0.02
    dict set trial targets offset mismatch_mv 5
    set records {}
    foreach {index sigma} {1 2.55 2 2.5} {
        set results [passing_results]
        dict set results tt figures mismatch_mv $sigma
        set margins [::ilot::ota::row_margins $trial $results]
        lassign [::ilot::ota::least $margins] row least
        lappend records [candidate $index pass $least $row [expr {1000 - $index}]]
    }
    list [lmap record $records {dict get $record least_row}] [::ilot::ota::pick $records] [::ilot::ota::pick [lreverse $records]]
} -result {{offset offset} 2 2}

# Return a fully solved record with its checks and the margins of its rows
proc solved {index checks margins} {
    set failed [lmap check $checks {expr {[lindex $check 0] eq "fail" ? [lindex $check 1] : [continue]}}]
    dict create index $index state [expr {[llength $failed] ? "fail" : "pass"}] checks $checks failed $failed \
        margins $margins
}

# Return the margin entry of a row
proc row {value corner bound margin relation unit} {
    dict create value $value corner $corner bound $bound margin $margin relation $relation unit $unit
}

test ota-9.6 {a refusal takes each row's best figure only from a full solve that met every sizing rule, in both orders} -body {
    # Candidate 1 misses the UGB row only. Candidate 2 has the better UGB but fails its headroom,
    # so its 91 MHz must not be quoted.
    set first [solved 1 {
        {fail {ugb at fs_hot} ugb 84.0 >= 86.8 MHz}
        {pass {supply_current at ff_hot} supply_current 230.0 <= 245.0 uA}
        {pass {headroom of tail at ss_cold} {headroom of tail} 0.3 >= 0.1 V}} \
        [dict create ugb [row 84.0 fs_hot 86.8 -0.015 >= MHz] supply_current [row 230.0 ff_hot 245.0 0.08 <= uA]]]
    set second [solved 2 {
        {pass {ugb at fs_hot} ugb 91.0 >= 86.8 MHz}
        {fail {supply_current at ff_hot} supply_current 251.0 <= 245.0 uA}
        {fail {headroom of tail at ss_cold} {headroom of tail} 0.05 >= 0.1 V}} \
        [dict create ugb [row 91.0 fs_hot 86.8 0.072 >= MHz] supply_current [row 251.0 ff_hot 245.0 -0.004 <= uA]]]
    list [::ilot::ota::conflicts [list $first $second]] [::ilot::ota::conflicts [list $second $first]]
} -result [lrepeat 2 [list {ugb: best 84 MHz at fs_hot against >= 86.8 MHz (margin -1.50 %)} \
    {supply_current: best 230 uA at ff_hot against <= 245 uA (margin 8.00 %)}]]

test ota-9.7 {a refusal where every full solve failed a sizing rule quotes no figure and names the rules} -body {
    set only [solved 3 {
        {fail {ugb at fs_hot} ugb 84.0 >= 86.8 MHz}
        {fail {headroom of tail at ss_cold} {headroom of tail} 0.05 >= 0.1 V}} \
        [dict create ugb [row 84.0 fs_hot 86.8 -0.015 >= MHz]]]
    ::ilot::ota::conflicts [list $only]
} -result {{ugb: no fully solved candidate that met every sizing rule reached a value} {not sized: ugb at fs_hot} {not sized: headroom of tail at ss_cold}}

test ota-9.8 {the grid holds every base combination, numbered in order, with 12 solved in full by default} -body {
    set trial $spec
    dict set trial search {pair_l {0.5 0.8} pair_gm_id {14} fold_l {1.2 2.0} unit_current {5e-6}}
    lassign [::ilot::ota::grid $trial] candidates full source
    list [llength $candidates] $full [dict get [lindex $candidates 0] pair_l] [dict get [lindex $candidates end] base] \
        [lsort -unique [lmap candidate $candidates {dict get $candidate gm_id}]] $source
} -result {4 12 0.5 4 14 {the specification's search line}}

test ota-9.9 {a specification without a search line takes every length of its tables} -body {
    ::ilot::ota::load_tables [file join $root luts] 4 [dict get $spec corners]
    set trial $spec
    dict unset trial search
    lassign [::ilot::ota::grid $trial] candidates full source
    list [llength $candidates] $full [lsort -unique -real [lmap candidate $candidates {dict get $candidate pair_l}]] \
        [lsort -unique -real [lmap candidate $candidates {dict get $candidate fold_l}]] $source
} -result {9 12 {0.5 0.8 1.2} {0.8 1.2 2.0} {the lengths of the tables and the targets}}

test ota-9.10 {an empty tail axis names the least tail current of the rows and the tail that the supply row allows} -body {
    # Hand count: 120 uA of tail with 126 uA a folding source draws 2 x 126 + 20 = 272 uA.
    # A 250 uA bound leaves 230 uA for the folding sources, so a tail of 230 / 2.1 = 109.5 uA.
    set record [dict create base 3 pair_l 0.5 gm_id 14 pair_area 50 fold_l 2.0 unit 5e-6 tail_ua 120.0 fold_ua 126.0 supply 272.0]
    ::ilot::ota::empty_axis $record 250.0
} -match glob -result {base 3 (pair L 0.5, *): the tail axis is empty, because the settling and UGB rows need a tail of 120.0 uA,\
    which draws 272.0 uA of supply, while the supply row allows 250.0 uA and so a tail of about 109.5 uA}

puts "loading the tables of two finger widths from one set"

# Copy the committed tables into a scratch set, with a 5 um copy of each whose header names its own width
proc two_width_set {} {
    set dir [makeDirectory two_widths]
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        file mkdir [file join $dir $device w4] [file join $dir $device w5]
        foreach table [glob -directory [file join $::root luts $device w4] *.lut] {
            set name [file tail $table]
            file copy -force $table [file join $dir $device w4 $name]
            set text [regsub -line {^# finger_width: 4 um$} [slurp $table] {# finger_width: 5 um}]
            spill [file join $dir $device w5 $name] $text
        }
    }
    return $dir
}

# The rx_icmfb cascodes at ss_hot (18 fingers of 4 um at 0.8 um, 52.5 uA each) put
# 2 x 82 fF of gate on vbpc. Three times that is 494 fF, and a 4 um finger at 2 um
# holds 20.8 fF at 1.8 V, so 24 fingers are needed: two rows of a folding source's 20.
test ota-11.1 {the vbpc bypass holds three times the cascode gates and fills whole rows} -body {
    ::ilot::ota::load_tables [file join $root luts] 4 [dict get $spec corners]
    set plan [dict create finger 4 fold {l 2.0 fingers 20} pcasc {l 0.8 fingers 18}]
    set ::ilot::ota::quiet 1
    set narrow [dict get [::ilot::ota::size_bypass $plan ss_hot 52.5e-6 1.8] bypass]
    dict set plan fold fingers 30
    set wide [dict get [::ilot::ota::size_bypass $plan ss_hot 52.5e-6 1.8] bypass]
    set ::ilot::ota::quiet 0
    list $narrow $wide
} -result {{l 2.0 fingers 20 count 2} {l 2.0 fingers 30 count 1}}

test ota-10.1 {two specifications of different finger widths size from one table set, each from its own width} -body {
    set dir [two_width_set]
    set before [lmap file [glob -directory $dir */*/*.lut] {list $file [file mtime $file] [file size $file]}]
    set loaded {}
    foreach finger {4 5} {
        ::ilot::ota::load_tables $dir $finger [dict get $spec corners]
        lappend loaded [lsort -unique [lmap {kind corner} {n tt n ss_hot p ff_cold} {
            file tail [file dirname [dict get $::ilot::ota::tables $kind $corner file]]}]]
    }
    set after [lmap file [glob -directory $dir */*/*.lut] {list $file [file mtime $file] [file size $file]}]
    list $loaded [expr {$before eq $after}]
} -result {{w4 w5} 1}

test ota-10.2 {a specification at a temperature that no table holds is refused, naming the lut build to run} -body {
    set status [catch {::ilot::ota::size [file join $root tests cases lut warm_w4.tcl] [file join $root luts]} message]
    list $status [string match "*ss_60.lut: no such lookup table, build it with `tclsh ilot.tcl lut build*-tables {ss_60}*" $message]
} -result {1 1}

test ota-10.3 {a specification of a finger width that no table holds is refused} -body {
    set status [catch {::ilot::ota::size [file join $root tests cases lut rx_w5.tcl] [file join $root luts]} message]
    list $status [string match "*w5/*: no such lookup table, build it with `tclsh ilot.tcl lut build*-finger_width 5*" $message]
} -result {1 1}

test ota-12.1 {the sizer refuses a sensor specification and one that lacks a target it reads, before any table loads} -body {
    set scratch [makeDirectory ota_refusals]
    set sensor [file join $root specs probe_tsense.tcl]
    set text [slurp [file join $root tests cases spec unequal_tail.tcl]]
    set messages {}
    foreach file [list $sensor \
        [spill [file join $scratch no_headroom.tcl] [string map {"target headroom -min 0.1\n" ""} $text]]] {
        catch {::ilot::ota::size $file [file join $scratch no_tables]} message
        lappend messages [string map [list $scratch/ "" $root/ ""] $message]
    }
    set messages
} -result {{specs/probe_tsense.tcl: line 6: the specification's topology is delta_vbe, not folded_cascode, so size it with\
    `tclsh ilot.tcl size tsense -spec specs/probe_tsense.tcl -topology delta_vbe -out build/probe_tsense`}\
    {no_headroom.tcl: has no target headroom, which the folded_cascode sizer needs (-min)}}

test ota-12.2 {a specification that gives only some of the wiring targets is refused, and one that gives none or all is taken} -body {
    set text [slurp [file join $root tests cases spec unequal_tail.tcl]]
    set full [::ilot::spec::read [spill [file join [makeDirectory ota_wiring] all.tcl] $text]]
    set some [::ilot::spec::read [spill [file join [makeDirectory ota_wiring_some] some.tcl] [string map {" -wiring 43e-15" ""} $text]]]
    set none $some
    foreach {role key} {pair gate_wiring pair drain_wiring output wiring} {
        dict unset none targets $role $key
    }
    list [dict get [::ilot::ota::wiring_given all.tcl $full ""] source] [::ilot::ota::wiring_given none.tcl $none ""] \
        [catch {::ilot::ota::wiring_given some.tcl $some ""} message] $message
} -result {specification {} 1 {some.tcl: gives only some of -gate_wiring, -drain_wiring, the mirror's -wiring and the output's -wiring; give all four or none}}

finish
