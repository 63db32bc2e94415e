# Common-centroid placement

namespace eval ::ilot::placement {}

# Return the two rows of a pair: ABBA over BAAB, a dummy finger at each end
proc ::ilot::placement::pair_rows {fingers} {
    if {![string is integer -strict $fingers] || $fingers < 4 || $fingers % 4 != 0} {
        return -code error "a pair device needs a multiple of four fingers, not '$fingers'"
    }
    set unit [expr {$fingers / 4}]
    set top {}
    set bottom {}
    foreach a {dummy a b b a dummy} b {dummy b a a b dummy} {
        lappend top [list $a [expr {$a eq "dummy" ? 1 : $unit}]]
        lappend bottom [list $b [expr {$b eq "dummy" ? 1 : $unit}]]
    }
    return [list $top $bottom]
}

# Return the left edge of each slot of a row, slots packed with a gap
proc ::ilot::placement::slot_edges {row pitch contact gap} {
    set edges {}
    set x 0
    foreach slot $row {
        lassign $slot device count
        lappend edges $x
        set x [expr {$x + $count * $pitch + $contact + $gap}]
    }
    return $edges
}

# Return the width of a row
proc ::ilot::placement::row_width {row pitch contact gap} {
    set width 0
    foreach slot $row {
        lassign $slot device count
        set width [expr {$width + $count * $pitch + $contact}]
    }
    return [expr {$width + ([llength $row] - 1) * $gap}]
}

# Return each device's finger centres as {device {{x y} ...}}
proc ::ilot::placement::finger_centres {rows pitch contact gap row_pitch} {
    set centres {}
    set y 0
    foreach row $rows {
        foreach slot $row edge [slot_edges $row $pitch $contact $gap] {
            lassign $slot device count
            for {set finger 0} {$finger < $count} {incr finger} {
                set x [expr {$edge + $contact + $finger * $pitch + ($pitch - $contact) / 2.0}]
                dict lappend centres $device [list $x $y]
            }
        }
        set y [expr {$y - $row_pitch}]
    }
    return $centres
}

# Return the centroid {x y} of a device's fingers
proc ::ilot::placement::centroid {centres device} {
    if {![dict exists $centres $device]} {
        return -code error "no fingers of device '$device'"
    }
    set sum_x 0.0
    set sum_y 0.0
    set points [dict get $centres $device]
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set count [llength $points]
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}
