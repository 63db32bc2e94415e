# Common-centroid placement

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib placement.tcl]
source [file join $root topologies folded_cascode floorplan.tcl]
source [file join $root lib sizing.tcl]
set block [::ilot::sizing::read [file join $root tests cases rx_icmfb_block.sizing.tcl]]
set hand [::ilot::sizing::read [file join $root tests cases rx_icmfb.sizing.tcl]]

# Return the device names of a row
proc devices {row} {
    lmap slot $row {lindex $slot 0}
}

test placement-1.1 {the pair is ABBA over BAAB with a dummy at each end} -body {
    lassign [::ilot::placement::pair_rows 28] top bottom
    list [devices $top] [devices $bottom]
} -result {{dummy a b b a dummy} {dummy b a a b dummy}}

test placement-1.2 {each unit holds a quarter of the fingers and each dummy one} -body {
    lassign [::ilot::placement::pair_rows 28] top bottom
    list [lmap slot $top {lindex $slot 1}] [lmap slot $bottom {lindex $slot 1}]
} -result {{1 7 7 7 7 1} {1 7 7 7 7 1}}

test placement-1.3 {every finger of each device is placed} -body {
    set centres [::ilot::placement::finger_centres [::ilot::placement::pair_rows 28] 1.49 0.29 0.6 5.28]
    list [llength [dict get $centres a]] [llength [dict get $centres b]] [llength [dict get $centres dummy]]
} -result {28 28 4}

test placement-2.1 {the centroids of A and B coincide} -body {
    set result {}
    foreach {fingers pitch gap} {28 1.49 0.6 4 0.79 0.6 32 1.09 0.45} {
        set centres [::ilot::placement::finger_centres [::ilot::placement::pair_rows $fingers] $pitch 0.29 $gap 5.28]
        lassign [::ilot::placement::centroid $centres a] ax ay
        lassign [::ilot::placement::centroid $centres b] bx by
        lappend result [expr {abs($ax - $bx) < 1e-9 && abs($ay - $by) < 1e-9}]
    }
    set result
} -result {1 1 1}

test placement-2.2 {the centroids lie at the middle of the array} -body {
    set rows [::ilot::placement::pair_rows 28]
    set centres [::ilot::placement::finger_centres $rows 1.49 0.29 0.6 5.28]
    set width [::ilot::placement::row_width [lindex $rows 0] 1.49 0.29 0.6]
    lassign [::ilot::placement::centroid $centres a] ax ay
    list [expr {abs($ax - $width / 2.0) < 1e-9}] [expr {abs($ay + 2.64) < 1e-9}]
} -result {1 1}

test placement-2.3 {the row width adds up the slots and gaps} -body {
    ::ilot::placement::row_width [lindex [::ilot::placement::pair_rows 4] 0] 1.0 0.25 0.5
} -result 10.0

test placement-3.1 {a count that is not a multiple of four fails} -body {
    ::ilot::placement::pair_rows 26
} -returnCodes error -result {a pair device needs a multiple of four fingers, not '26'}

test placement-3.2 {a garbled count fails} -body {
    ::ilot::placement::pair_rows many
} -returnCodes error -result {a pair device needs a multiple of four fingers, not 'many'}

test placement-3.3 {an unknown device has no centroid} -body {
    ::ilot::placement::centroid {a {{0 0}}} c
} -returnCodes error -result {no fingers of device 'c'}

# Return the x centre of every finger of each device in a row, from the generator's own unit edges
proc row_centres {sizing row} {
    set devices [dict get $sizing cells rx_icmfb devices]
    set slots [dict get $row slots]
    set lengths {}
    foreach slot $slots index [lsearch -all $slots *] {
        set device [lindex $slot 0]
        if {$device eq "dummy"} {
            set device [lindex $slots [expr {$index == 0 ? 1 : $index - 1}] 0]
        }
        lappend lengths [dict get $devices $device l]
    }
    set side [expr {[dict get $row kind] eq "p" ? 0.18 : 0.0}]
    set edges [::ilot::placement::unit_edges $lengths [lmap slot $slots {lindex $slot 1}] 0.29 $side 0.6]
    set centres {}
    foreach slot $slots l $lengths left $edges {
        lassign $slot device count
        for {set finger 0} {$finger < $count} {incr finger} {
            dict lappend centres $device [expr {$left + 0.29 + $finger * ($l + 0.29) + $l / 2.0}]
        }
    }
    return $centres
}

# Return the mean of a list
proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

test placement-3.1 {every row of the block starts and ends with a dummy} -body {
    lsort -unique [lmap row [::ilot::placement::floorplan $block rx_icmfb] {
        list [lindex [dict get $row slots] 0 0] [lindex [dict get $row slots] end 0]
    }]
} -result {{dummy dummy}}

test placement-3.2 {the matched groups of the block have equal centroids in x and over their rows} -body {
    set rows [::ilot::placement::floorplan $block rx_icmfb]
    set result {}
    foreach {first second} {mfoldp mfoldn mpcp mpcn mmirp mmirn mncp mncn} {
        set xs {}
        set ys {}
        foreach row $rows index [lsearch -all $rows *] {
            set centres [row_centres $block $row]
            foreach device [list $first $second] {
                if {[dict exists $centres $device]} {
                    dict lappend xs $device {*}[dict get $centres $device]
                    dict lappend ys $device {*}[lrepeat [llength [dict get $centres $device]] $index]
                }
            }
        }
        lappend result [expr {abs([mean [dict get $xs $first]] - [mean [dict get $xs $second]]) < 1e-9}] \
            [expr {[mean [dict get $ys $first]] == [mean [dict get $ys $second]]}] \
            [expr {[llength [dict get $xs $first]] == [dict get $block cells rx_icmfb devices $first nf]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test placement-3.3 {the folding sources take ABBA over BAAB, the cascodes AB over BA} -body {
    set rows [::ilot::placement::floorplan $block rx_icmfb]
    lmap row [lrange $rows 1 4] {devices [dict get $row slots]}
} -result {{dummy mfoldn mfoldp mfoldp mfoldn dummy} {dummy mfoldp mfoldn mfoldn mfoldp dummy} {dummy mpcn mpcp dummy} {dummy mpcp mpcn dummy}}

test placement-3.4 {a stack is bridged and a shared bias net gets a track} -body {
    set row [lindex [::ilot::placement::floorplan $block rx_icmfb] end]
    list [dict get $row bridges] [dict get $row tracks] [dict get $row above]
} -result {{nbias_1 nbias_2 nbias_3 nbias_4 nbias_5 nbias_6} {vss vbnc} vbnc}

test placement-3.5 {a row that needs more than five tracks fails and names them} -body {
    ::ilot::placement::floorplan $hand rx_icmfb
} -returnCodes error -result {row ref needs 6 source and drain tracks (vss vbn ibias tr vbp vbpc), more than the five that a 4 um finger holds}

test placement-3.6 {a matched role with one device fails} -body {
    set broken $block
    dict unset broken cells rx_icmfb devices mpcn
    ::ilot::placement::floorplan $broken rx_icmfb
} -returnCodes error -result {the block has 1 devices of the matched role 'pcasc', not two}

test placement-3.8 {each bypass device of vbpc takes a row of its own at the top, on the vdd track} -body {
    set bypassed $block
    foreach name {mbypass1 mbypass2} {
        dict set bypassed cells rx_icmfb devices $name [dict create type pfet_g5v0d10v5 role bypass \
            w 80 wf 4 nf 20 l 2.0 m 1 pins {d vdd g vbpc s vdd b vdd} use capacitor]
    }
    set rows [::ilot::placement::floorplan $bypassed rx_icmfb]
    list [lmap row [lrange $rows 0 2] {devices [dict get $row slots]}] \
        [dict get [lindex $rows 0] tracks] [dict get [lindex $rows 0] above] [dict get [lindex $rows 0] kind]
} -result {{{dummy mbypass1 dummy} {dummy mbypass2 dummy} {dummy mpd mpdc mnsrc mpbias1 mpbias2 mpbias3 mpbias4 mpbias5 mpbias6 dummy}} vdd vbpc p}

test placement-3.7 {an odd matched device fails} -body {
    ::ilot::placement::matched_rows 9
} -returnCodes error -result {a matched device needs an even count of fingers, not '9'}

finish
