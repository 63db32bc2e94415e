# Folded-cascode sizer

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib ota.tcl]

set spec [::ilot::spec::read [file join $root specs rx_icmfb.tcl]]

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

finish
