# Folded-cascode sizer

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root topologies folded_cascode sizer.tcl]

set spec [::ilot::spec::read [file join $root specs rx_icmfb.tcl]]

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
    foreach corner {tt ss_hot ss_cold ff_hot ff_cold} {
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
    ugb results {ss_cold figures ugb_mhz} 80.01 79.99 {ugb at ss_cold*}
    phase results {ff_cold figures pm_deg} 60.01 59.99 {phase_margin at ff_cold*}
    settle results {ss_hot figures settle_ns} 19.99 20.01 {cm_settle at ss_hot*}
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

puts "judging the binding rows with a design margin"

# Each binding row just inside and just past its limit less a 10 % margin
foreach {name path inside past pattern} {
    gain {ss_hot figures gain_db} 55.01 54.99 {dc_gain at ss_hot*}
    ugb {ss_cold figures ugb_mhz} 88.01 87.99 {ugb at ss_cold*}
    phase {ff_cold figures pm_deg} 66.01 65.99 {phase_margin at ff_cold*}
    settle {ss_hot figures settle_ns} 17.99 18.01 {cm_settle at ss_hot*}
    supply {ff_hot figures idd_ua} 224.9 225.1 {supply_current at ff_hot*}
} {
    test ota-8.$name "row $name with a 10 % margin passes just inside and fails just past" -body {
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

puts "picking a candidate"

# Return a screened record of a candidate
proc candidate {index state supply area} {
    dict create index $index state $state supply $supply area $area
}

test ota-9.1 {the least supply current is picked, in both orders} -body {
    set low [candidate 1 pass 220.0 900]
    set high [candidate 2 pass 231.5 600]
    list [::ilot::ota::pick [list $low $high]] [::ilot::ota::pick [list $high $low]]
} -result {1 1}

test ota-9.2 {a tie on supply current is broken by the least area, in both orders} -body {
    set large [candidate 3 pass 225.0 950]
    set small [candidate 4 pass 225.0 700]
    list [::ilot::ota::pick [list $large $small]] [::ilot::ota::pick [list $small $large]]
} -result {4 4}

test ota-9.3 {a failing candidate is never picked, however little it draws} -body {
    ::ilot::ota::pick [list [candidate 5 fail 150.0 300] [candidate 6 pass 240.0 900]]
} -result 6

test ota-9.4 {no passing candidate gives no pick} -body {
    ::ilot::ota::pick [list [candidate 7 fail 150.0 300]]
} -result {}

test ota-9.5 {the conflicts name each failing row once with its best figure, in both orders} -body {
    set first [dict merge [candidate 1 fail 260 500] [dict create checks {
        {fail {supply_current at tt} supply_current 260.0 <= 225.0 uA}
        {pass {ugb at ss_hot} ugb 95.0 >= 88.0 MHz}}]]
    set second [dict merge [candidate 2 fail 230 500] [dict create checks {
        {fail {supply_current at tt} supply_current 230.0 <= 225.0 uA}
        {fail {ugb at ss_hot} ugb 84.0 >= 88.0 MHz}}]]
    list [::ilot::ota::conflicts [list $first $second]] [::ilot::ota::conflicts [list $second $first]]
} -result [lrepeat 2 [list {supply_current: best 230 uA against <= 225 uA} {ugb: best 95 MHz against >= 88 MHz}]]

test ota-9.6 {the grid holds every combination, numbered in order} -body {
    set trial $spec
    dict set trial search {pair_l {0.5 0.8} pair_gm_id {14} fold_l {1.2 2.0} unit_current {5e-6} tail_scale {1 1.1} full 2}
    lassign [::ilot::ota::grid $trial] candidates full
    list [llength $candidates] $full [dict get [lindex $candidates 0] pair_l] [dict get [lindex $candidates end] index] \
        [lsort -unique [lmap candidate $candidates {dict get $candidate gm_id}]]
} -result {8 2 0.5 8 14}

test ota-9.7 {a specification without a search is one candidate of its own targets} -body {
    set trial $spec
    dict unset trial search
    lassign [::ilot::ota::grid $trial] candidates full
    list [llength $candidates] $full [dict get [lindex $candidates 0] scale]
} -result {1 1 1}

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
        [spill [file join $scratch no_headroom.tcl] [string map {"target headroom -min 0.1\n" ""} $text]] \
        [spill [file join $scratch no_wiring.tcl] [string map {" -wiring 43e-15" ""} $text]]] {
        catch {::ilot::ota::size $file [file join $scratch no_tables]} message
        lappend messages [string map [list $scratch/ "" $root/ ""] $message]
    }
    set messages
} -result {{specs/probe_tsense.tcl: line 6: the specification's topology is delta_vbe, not folded_cascode, so size it with\
    `tclsh ilot.tcl size tsense -spec specs/probe_tsense.tcl -topology delta_vbe -out build/probe_tsense`}\
    {no_headroom.tcl: has no target headroom, which the folded_cascode sizer needs (-min)}\
    {no_wiring.tcl: line 46: target mirror has no -wiring, which the folded_cascode sizer needs}}

finish
