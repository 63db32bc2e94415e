# Folded-cascode OTA layout in Magic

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

    # Label the ports in the cell's port order, and keep their places for the block
    variable pins
    set ports [dict get $body ports]
    set directions [::ilot::sizing::port_directions $sizing $cell]
    set uses [::ilot::sizing::port_uses $sizing $cell]
    set index 0
    dict set pins $cell ring $ring
    foreach net $ports {
        incr index
        set attributes [list [dict get $directions $net] [dict get $uses $net]]
        if {$net eq $vss} {
            lassign $ring x1 y1 x2 y2
            pin $net $index {*}$attributes metal1 $x1 [expr {$y2 - $ring_width}] $x2 $y2
        } elseif {[dict exists $middle $net]} {
            set x [dict get $middle $net]
            set y [dict get $source_tracks 0 $net]
            pin $net $index {*}$attributes metal3 [expr {$x - $strap / 2.0}] [expr {$y - 0.2}] [expr {$x + $strap / 2.0}] [expr {$y + 0.2}]
            dict set pins $cell ports $net [list $x $y]
        } elseif {[dict exists $strap_x $net]} {
            set x [lindex [dict get $strap_x $net] 0]
            set y [dict get $gate_tracks 0 $net]
            pin $net $index {*}$attributes metal3 [expr {$x - $strap / 2.0}] [expr {$y - 0.2}] [expr {$x + $strap / 2.0}] [expr {$y + 0.2}]
            dict set pins $cell ports $net [list $x $y]
        } else {
            return -code error "port '$net' of '$cell' has no place in the pair layout"
        }
    }
    select top cell
    return $units
}

# Draw the block: rows of PMOS above the pair, rows of NMOS below, and a channel of metal3 spines on the left
proc ::ilot::draw::block {sizing cell} {
    variable pins
    variable spine_pitch
    variable channel_gap
    variable row_space
    variable region_space
    variable ring_width
    variable strap
    variable track

    set body [dict get $sizing cells $cell]
    set devices [dict get $body devices]
    set rows [::ilot::placement::floorplan $sizing $cell]
    set instances [dict get $body instances]
    if {[dict size $instances] != 1} {
        return -code error "the block generator places one pair cell, not [dict size $instances] instances"
    }
    lassign [dict keys $instances] pair_name
    set pair [dict get $instances $pair_name]
    set pair_cell [dict get $pair cell]
    if {![dict exists $pins $pair_cell]} {
        return -code error "the pair cell $pair_cell must be drawn before the block"
    }

    # Give every net that leaves a row, the pair or the block a spine, the signal spines nearest the rows and
    # twice as far apart, to keep their coupling low
    set spines [::ilot::placement::spines $rows $pair [expr {-$channel_gap - $ring_width}] $spine_pitch]
    foreach net [dict get $body ports] {
        if {![dict exists $spines $net]} {
            return -code error "port $net of $cell reaches no device"
        }
    }

    load $cell -silent
    select top cell
    erase *
    units internal
    snap internal

    # Stack the PMOS rows downwards from the top
    set attach {}
    set rings {}
    set y 0.0
    set previous ""
    foreach spec $rows {
        set kind [dict get $spec kind]
        if {$kind eq "n" && $previous eq "p"} {
            set y [place_pair $cell $pair_cell $pair_name $pair $y $spines attach rings]
        }
        set wf [dict get $devices [lindex [dict get $spec slots] 1 0] wf]
        lassign [row_reach $spec $wf] up down
        set centre [expr {$y - $up}]
        set drawn [row $spec $devices $centre $spines]
        dict for {net heights} [dict get $drawn attach] {
            foreach height $heights {
                dict lappend attach $net $height
            }
        }
        lappend rings [list [dict get $spec rail] [dict get $drawn ring]]
        set y [expr {$centre - $down - $row_space}]
        set previous $kind
    }

    # Tie each ring to its rail spine with a metal1 strap along its bottom side
    foreach entry $rings {
        lassign $entry rail ring
        lassign $ring x1 y1 x2 y2
        set spine_x [dict get $spines $rail]
        set stub_y [expr {$y1 + $ring_width / 2.0}]
        rect metal1 [expr {$spine_x - 0.16}] [expr {$stub_y - 0.15}] $x1 [expr {$stub_y + 0.15}]
        via1 $spine_x $stub_y
        via2 $spine_x $stub_y
        dict lappend attach $rail $stub_y
    }

    # Run each spine over its attachments and label the block's ports at the top
    set top [expr {[tcl::mathfunc::max {*}[concat {*}[dict values $attach]]] + 1.0}]
    dict for {net x} $spines {
        if {![dict exists $attach $net]} {
            return -code error "net $net of $cell has a spine but nothing on it"
        }
        set heights [dict get $attach $net]
        set low [expr {[tcl::mathfunc::min {*}$heights] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
        if {$net in [dict get $body ports]} {
            set high $top
        }

        # Keep a spine with one attachment above the least metal3 area
        set high [expr {max($high, $low + 1.0)}]
        rect metal3 [expr {$x - $strap / 2.0}] $low [expr {$x + $strap / 2.0}] $high
    }
    set directions [::ilot::sizing::port_directions $sizing $cell]
    set uses [::ilot::sizing::port_uses $sizing $cell]
    set index 0
    foreach net [dict get $body ports] {
        incr index
        set attributes [list [dict get $directions $net] [dict get $uses $net]]
        set x [dict get $spines $net]
        pin $net $index {*}$attributes metal3 [expr {$x - $strap / 2.0}] [expr {$top - 0.8}] [expr {$x + $strap / 2.0}] $top
    }
    select top cell
    return $spines
}

# Place the pair cell below y, tie its ports to their spines on metal4, and return the next free y
proc ::ilot::draw::place_pair {block pair_cell pair_name pair y spines attach_name rings_name} {
    variable pins
    variable region_space
    variable ring_margin
    variable ring_width
    upvar $attach_name attach $rings_name rings

    # Line the pair's ring up with the rows' rings, its top the region space below y
    load $pair_cell -silent
    select top cell
    set own [lmap value [box values] {expr {$value / 200.0}}]
    load $block -silent
    lassign [dict get $pins $pair_cell ring] ring_x1 ring_y1 ring_x2 ring_y2
    set dx [expr {-$ring_margin - $ring_width - $ring_x1}]
    set dy [expr {$y - $region_space - [lindex $own 3]}]
    set x1 [expr {[lindex $own 0] + $dx}]
    set y1 [expr {[lindex $own 1] + $dy}]
    box values [u $x1] [u $y1] [u $x1] [u $y1]
    getcell $pair_cell
    identify $pair_name
    set placed [lmap value [box values] {expr {$value / 200.0}}]
    set expected [list $x1 $y1 [expr {[lindex $own 2] + $dx}] [expr {[lindex $own 3] + $dy}]]
    foreach a $placed b $expected {
        if {abs($a - $b) > 0.003} {
            return -code error "the pair cell landed at $placed, not at $expected"
        }
    }

    # Tie each port to its spine on metal4
    dict for {port place} [dict get $pins $pair_cell ports] {
        lassign $place port_x port_y
        set net [dict get $pair pins $port]
        set x [expr {$port_x + $dx}]
        set height [expr {$port_y + $dy}]
        set spine_x [dict get $spines $net]
        via3 $x $height
        via3 $spine_x $height
        rect metal4 [expr {$spine_x - 0.2}] [expr {$height - 0.2}] [expr {$x + 0.2}] [expr {$height + 0.2}]
        dict lappend attach $net $height
    }
    set ring [list [expr {$ring_x1 + $dx}] [expr {$ring_y1 + $dy}] [expr {$ring_x2 + $dx}] [expr {$ring_y2 + $dy}]]
    lappend rings [list [dict get $pair pins vss] $ring]
    return [expr {[lindex $expected 1] - $region_space}]
}

