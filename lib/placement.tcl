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

# Return one row of a matched pair, ABBA with half the fingers in each unit
proc ::ilot::placement::matched_row {fingers} {
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2 != 0} {
        return -code error "a matched device needs an even count of fingers, not '$fingers'"
    }
    set unit [expr {$fingers / 2}]
    return [list [list a $unit] [list b $unit] [list b $unit] [list a $unit]]
}

# Return two rows of a matched pair: ABBA over BAAB by quarters, or AB over BA by halves
proc ::ilot::placement::matched_rows {fingers} {
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2 != 0} {
        return -code error "a matched device needs an even count of fingers, not '$fingers'"
    }
    if {$fingers % 4 == 0} {
        return [lmap row [pair_rows $fingers] {lrange $row 1 end-1}]
    }
    set unit [expr {$fingers / 2}]
    return [list [list [list a $unit] [list b $unit]] [list [list b $unit] [list a $unit]]]
}

# Return the devices of a role in name order, numbered stacks by number
proc ::ilot::placement::names {devices role} {
    set names {}
    dict for {name device} $devices {
        if {[dict get $device role] eq $role} {
            lappend names $name
        }
    }
    return [lsort -dictionary $names]
}

# Return the two devices of a matched role
proc ::ilot::placement::matched {devices role} {
    set names [names $devices $role]
    if {[llength $names] != 2} {
        return -code error "the block has [llength $names] devices of the matched role '$role', not two"
    }
    return $names
}

# Return the left diffusion edge of each slot of a row, each slot as wide as its fingers at its length
proc ::ilot::placement::unit_edges {lengths counts contact side gap} {
    set edges {}
    set x 0.0
    foreach l $lengths count $counts {
        lappend edges [expr {$x + $side}]
        set x [expr {$x + $count * ($l + $contact) + $contact + 2 * $side + $gap}]
    }
    return $edges
}

# Return a row dict, with its source-drain tracks, gate tracks and bridged nets
proc ::ilot::placement::row {body name kind slots} {
    set devices [dict get $body devices]
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set bridges [bridges $body $slots]
    set tracks {}
    set gates {}
    foreach slot $slots {
        lassign $slot device count
        if {$device eq "dummy"} {
            continue
        }
        set pins [dict get $devices $device pins]
        foreach pin {s d} {
            set net [dict get $pins $pin]
            if {$net ni $tracks && $net ni $bridges} {
                lappend tracks $net
            }
        }
        if {[dict get $pins g] ni $gates} {
            lappend gates [dict get $pins g]
        }
    }
    if {[llength $tracks] > 5} {
        return -code error "row $name needs [llength $tracks] source and drain tracks ($tracks), more than the five that a 4 um finger holds"
    }
    set above {}
    set below {}
    foreach gate $gates {
        if {[llength $above] <= [llength $below]} {
            lappend above $gate
        } else {
            lappend below $gate
        }
    }
    return [dict create name $name kind $kind rail $rail slots $slots tracks $tracks above $above below $below bridges $bridges]
}

# Return the nets that join the drain of a one-finger device to the source of its right neighbour and nothing else
proc ::ilot::placement::bridges {body slots} {
    set bridges {}
    foreach left [lrange $slots 0 end-1] right [lrange $slots 1 end] {
        lassign $left first first_count
        lassign $right second second_count
        if {"dummy" in [list $first $second] || $first_count != 1} {
            continue
        }
        set net [dict get $body devices $first pins d]
        if {[dict get $body devices $second pins s] eq $net && [uses $body $net] == 2} {
            lappend bridges $net
        }
    }
    return $bridges
}

# Count the pins, instance pins and ports on a net
proc ::ilot::placement::uses {body net} {
    set count [expr {$net in [dict get $body ports]}]
    dict for {name device} [dict get $body devices] {
        dict for {pin value} [dict get $device pins] {
            incr count [expr {$value eq $net}]
        }
    }
    if {[dict exists $body instances]} {
        dict for {name instance} [dict get $body instances] {
            dict for {port value} [dict get $instance pins] {
                incr count [expr {$value eq $net}]
            }
        }
    }
    return $count
}
