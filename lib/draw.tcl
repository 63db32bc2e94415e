# Magic drawing of the input pair

namespace eval ::ilot::draw {
    # Generator geometry of a 5 V MOS finger, in um
    variable contact 0.29
    variable pad_gap 0.16
    variable pad_height 0.23
    variable pad_inset 0.02
    variable poly_overhang 0.05

    # Own layout rules, in um
    variable unit_gap 0.6
    variable row_gap 0.5
    variable track 0.4
    variable track_pitch 1.2
    variable gate_track_pitch 0.8
    variable strap 0.4
    variable strap_pitch 1.0
    variable ring_width 0.6
    variable ring_margin 0.6
}

# Convert um to Magic internal units of 5 nm
proc ::ilot::draw::u {um} {
    return [expr {round($um * 200.0)}]
}

# Paint a layer over a rectangle given in um
proc ::ilot::draw::rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a via1 centred on a point, with its metal1 and metal2 overhang
proc ::ilot::draw::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a via2 centred on a point
proc ::ilot::draw::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Place one generated MOS with its lower left corner at a point
proc ::ilot::draw::place_mos {name type wf l nf x y} {
    set parameters [sky130::sky130_fd_pr__${type}_defaults]
    dict set parameters w $wf
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$parameters
}

# Stop when a placed device's box is not the one computed
proc ::ilot::draw::check_box {name x1 y1 x2 y2} {
    select cell $name
    set drawn [box values]
    set expected [list [u $x1] [u $y1] [u $x2] [u $y2]]
    if {$drawn ne $expected} {
        return -code error "the generator drew $name at $drawn, not at $expected (internal units)"
    }
}

# Return the centres of the source and drain columns of a slot
proc ::ilot::draw::columns {x count pitch} {
    variable contact
    set centres {}
    for {set column 0} {$column <= $count} {incr column} {
        lappend centres [expr {$x + $contact / 2.0 + $column * $pitch}]
    }
    return $centres
}

# Label a rectangle as a port on a layer
proc ::ilot::draw::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Draw the pair cell from its sizing entry
proc ::ilot::draw::pair {sizing cell} {
    variable contact
    variable pad_gap
    variable pad_height
    variable pad_inset
    variable poly_overhang
    variable unit_gap
    variable row_gap
    variable track
    variable track_pitch
    variable gate_track_pitch
    variable strap
    variable strap_pitch
    variable ring_width
    variable ring_margin

    # Read the pair
    set body [dict get $sizing cells $cell]
    lassign [::ilot::sizing::devices_with_role $sizing $cell pair] first second
    set device [dict get $body devices $first]
    set type [dict get $device type]
    if {$type ne "nfet_g5v0d10v5"} {
        return -code error "the pair generator draws nfet_g5v0d10v5 in a p+ ring, not $type"
    }
    set wf [dict get $device wf]
    set l [dict get $device l]
    set nf [dict get $device nf]
    set nets [dict create \
        a [dict get $device pins] \
        b [dict get $body devices $second pins]]
    foreach side {a b} {
        if {[dict get $nets $side s] ne [dict get $nets a s] || [dict get $nets $side b] ne [dict get $nets a b]} {
            return -code error "pair devices of '$cell' do not share source and body"
        }
    }
    set tail [dict get $nets a s]
    set vss [dict get $nets a b]
    set pitch [expr {$l + $contact}]
    set height [expr {$wf + 2 * ($pad_gap + $pad_height + $poly_overhang)}]
    set row_pitch [expr {$height + $row_gap}]
    set rows [::ilot::placement::pair_rows $nf]

    load $cell -silent
    select top cell
    erase *
    units internal
    snap internal

    # Place the rows
    set width [::ilot::placement::row_width [lindex $rows 0] $pitch $contact $unit_gap]
    set centre_x [expr {$width / 2.0}]
    set units {}
    set index 0
    foreach row $rows row_number {0 1} {
        set y_centre [expr {-$row_number * $row_pitch}]
        set y_low [expr {$y_centre - $height / 2.0}]
        foreach slot $row edge [::ilot::placement::slot_edges $row $pitch $contact $unit_gap] {
            lassign $slot side count
            incr index
            place_mos ${side}$index $type $wf $l $count $edge $y_low
            check_box ${side}$index $edge $y_low [expr {$edge + $count * $pitch + $contact}] [expr {$y_low + $height}]
            lappend units [list $side $count $edge $y_centre $row_number]
        }
    }

    # Short the dummies to the ring net
    foreach unit $units {
        lassign $unit side count edge y_centre row_number
        if {$side ne "dummy"} continue
        set reach [expr {$wf / 2.0 + $pad_gap + $pad_height}]
        rect metal1 $edge [expr {$y_centre - $reach}] [expr {$edge + $count * $pitch + $contact}] [expr {$y_centre + $reach}]
    }

    # Tie gates to a metal1 bar, outside the array on each row
    set gate_tracks {}
    foreach row_number {0 1} {
        set sign [expr {$row_number == 0 ? 1 : -1}]
        set y_centre [expr {-$row_number * $row_pitch}]
        set bar_inner [expr {$y_centre + $sign * ($wf / 2.0 + $pad_gap)}]
        set bar_outer [expr {$bar_inner + $sign * $pad_height}]
        set inner [expr {$bar_outer + $sign * ($gate_track_pitch / 2.0 + 0.25)}]
        set outer [expr {$inner + $sign * $gate_track_pitch}]
        set near [expr {$row_number == 0 ? "a" : "b"}]
        set far [expr {$row_number == 0 ? "b" : "a"}]
        dict set gate_tracks $row_number [dict create [dict get $nets $near g] $inner [dict get $nets $far g] $outer]
        foreach unit $units {
            lassign $unit side count edge unit_y unit_row
            if {$side eq "dummy" || $unit_row != $row_number} continue
            set left [expr {$edge + $contact + $pad_inset}]
            set right [expr {$edge + $count * $pitch - $pad_inset}]
            rect metal1 $left $bar_inner $right $bar_outer
            set target [dict get $gate_tracks $row_number [dict get $nets $side g]]
            set x [expr {($left + $right) / 2.0}]
            rect metal1 [expr {$x - 0.16}] $bar_inner [expr {$x + 0.16}] [expr {$target + $sign * 0.16}]
            via1 $x $target
        }
    }

    # Run the gate tracks past both row ends to the gate straps
    set strap_left [list [expr {-$strap_pitch * 2}] [expr {-$strap_pitch}]]
    set strap_right [list [expr {$width + $strap_pitch}] [expr {$width + $strap_pitch * 2}]]
    set gate_a [dict get $nets a g]
    set gate_b [dict get $nets b g]
    set strap_x [dict create $gate_a [list [lindex $strap_left 0] [lindex $strap_right 1]] \
        $gate_b [list [lindex $strap_left 1] [lindex $strap_right 0]]]
    set track_left [expr {[lindex $strap_left 0] - $strap / 2.0}]
    set track_right [expr {[lindex $strap_right 1] + $strap / 2.0}]
    dict for {row_number tracks} $gate_tracks {
        dict for {net y} $tracks {
            rect metal2 $track_left [expr {$y - $track / 2.0}] $track_right [expr {$y + $track / 2.0}]
            foreach x [dict get $strap_x $net] {
                via2 $x $y
            }
        }
    }
    dict for {net xs} $strap_x {
        set top [dict get $gate_tracks 0 $net]
        set bottom [dict get $gate_tracks 1 $net]
        foreach x $xs {
            rect metal3 [expr {$x - $strap / 2.0}] [expr {$bottom - 0.2}] [expr {$x + $strap / 2.0}] [expr {$top + 0.2}]
        }
    }

    # Join sources and drains on metal2 tracks over each row
    # Keep the same track order in both rows, so that the two drain straps come out equally long.
    set source_tracks {}
    foreach row_number {0 1} {
        set y_centre [expr {-$row_number * $row_pitch}]
        set tracks [dict create $tail $y_centre \
            [dict get $nets a d] [expr {$y_centre + $track_pitch}] \
            [dict get $nets b d] [expr {$y_centre - $track_pitch}]]
        dict set source_tracks $row_number $tracks
        set spans {}
        foreach unit $units {
            lassign $unit side count edge unit_y unit_row
            if {$side eq "dummy" || $unit_row != $row_number} continue
            set right [expr {$edge + $count * $pitch + $contact}]
            set drain [dict get $nets $side d]
            foreach net [list $tail $drain] {
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] low high
                    dict set spans $net [list [expr {min($low, $edge)}] [expr {max($high, $right)}]]
                } else {
                    dict set spans $net [list $edge $right]
                }
            }
            set column 0
            foreach x [columns $edge $count $pitch] {
                set net [expr {$column % 2 == 0 ? $tail : $drain}]
                via1 $x [dict get $tracks $net]
                incr column
            }
        }

        # Run each track over its own units only
        dict for {net y} $tracks {
            lassign [dict get $spans $net] low high
            rect metal2 $low [expr {$y - $track / 2.0}] $high [expr {$y + $track / 2.0}]
        }
    }

    # Join the rows with metal3 straps at the middle
    set middle [dict create [dict get $nets a d] [expr {$centre_x - $strap_pitch}] \
        $tail $centre_x [dict get $nets b d] [expr {$centre_x + $strap_pitch}]]
    dict for {net x} $middle {
        set top [dict get $source_tracks 0 $net]
        set bottom [dict get $source_tracks 1 $net]
        via2 $x $top
        via2 $x $bottom
        rect metal3 [expr {$x - $strap / 2.0}] [expr {min($top, $bottom) - 0.2}] [expr {$x + $strap / 2.0}] [expr {max($top, $bottom) + 0.2}]
    }

    # Draw the guard ring around everything on metal1 and below
    set top_edge [expr {max([dict get $gate_tracks 0 $gate_a], [dict get $gate_tracks 0 $gate_b]) + $track / 2.0 + $ring_margin}]
    set bottom_edge [expr {min([dict get $gate_tracks 1 $gate_a], [dict get $gate_tracks 1 $gate_b]) - $track / 2.0 - $ring_margin}]
    set left_edge [expr {$track_left - $ring_margin}]
    set right_edge [expr {$track_right + $ring_margin}]
    set ring [list [expr {$left_edge - $ring_width}] [expr {$bottom_edge - $ring_width}] \
        [expr {$right_edge + $ring_width}] [expr {$top_edge + $ring_width}]]
    guard_ring $ring $ring_width

    # Bridge the dummies to the ring
    foreach unit $units {
        lassign $unit side count edge y_centre row_number
        if {$side ne "dummy"} continue
        if {$edge < $centre_x} {
            rect metal1 [lindex $ring 0] [expr {$y_centre - 0.5}] [expr {$edge + 0.1}] [expr {$y_centre + 0.5}]
        } else {
            set right [expr {$edge + $count * $pitch + $contact}]
            rect metal1 [expr {$right - 0.1}] [expr {$y_centre - 0.5}] [lindex $ring 2] [expr {$y_centre + 0.5}]
        }
    }

    # Label the ports in the cell's port order
    set ports [dict get $body ports]
    set index 0
    foreach net $ports {
        incr index
        if {$net eq $vss} {
            lassign $ring x1 y1 x2 y2
            pin $net $index metal1 $x1 [expr {$y2 - $ring_width}] $x2 $y2
        } elseif {[dict exists $middle $net]} {
            set x [dict get $middle $net]
            set y [dict get $source_tracks 0 $net]
            pin $net $index metal3 [expr {$x - $strap / 2.0}] [expr {$y - 0.2}] [expr {$x + $strap / 2.0}] [expr {$y + 0.2}]
        } elseif {[dict exists $strap_x $net]} {
            set x [lindex [dict get $strap_x $net] 0]
            set y [dict get $gate_tracks 0 $net]
            pin $net $index metal3 [expr {$x - $strap / 2.0}] [expr {$y - 0.2}] [expr {$x + $strap / 2.0}] [expr {$y + 0.2}]
        } else {
            return -code error "port '$net' of '$cell' has no place in the pair layout"
        }
    }
    select top cell
    return $units
}

# Draw a closed p+ tap ring with contacts and metal1 over it
proc ::ilot::draw::guard_ring {outer width} {
    lassign $outer x1 y1 x2 y2
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        rect mvpsubdiff {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }

    # Keep the contacts inside each side
    set margin [expr {($width - 0.17) / 2.0}]
    foreach side $sides {
        lassign $side a b c d
        rect mvpsubdiffcont [expr {$a + $margin}] [expr {$b + $margin}] [expr {$c - $margin}] [expr {$d - $margin}]
        rect viali [expr {$a + $margin}] [expr {$b + $margin}] [expr {$c - $margin}] [expr {$d - $margin}]
    }
}
