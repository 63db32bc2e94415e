# Common-centroid placement

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib placement.tcl]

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

finish
