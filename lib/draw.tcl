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

    # Generator geometry of each kind: gate pad gap and height beyond the diffusion, box beyond the pad and beside the diffusion
    variable kinds {
        n {type nfet_g5v0d10v5 pad_gap 0.16 pad_height 0.23 top 0.05 side 0.0 tap mvpsubdiff tap_contact mvpsubdiffcont}
        p {type pfet_g5v0d10v5 pad_gap 0.205 pad_height 0.23 top 0.065 side 0.18 tap mvnsubdiff tap_contact mvnsubdiffcont}
    }

    # Block rules, in um
    variable track_step 0.8
    variable spine_pitch 0.8
    variable channel_gap 1.5
    variable well_margin 0.5
    variable row_space 0.8
    variable region_space 2.5

    # Port places of each drawn pair cell
    variable pins {}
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

# Label a rectangle as a port on a layer, with its direction and use for the LEF
proc ::ilot::draw::pin {name index direction use layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class [dict get {in input out output inout inout} $direction]
    port use $use
}

# Draw a closed tap ring with contacts and metal1 over it, p+ unless told
proc ::ilot::draw::guard_ring {outer width {tap mvpsubdiff} {tap_contact mvpsubdiffcont}} {
    lassign $outer x1 y1 x2 y2
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        rect $tap {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }

    # Keep the contacts inside each side
    set margin [expr {($width - 0.17) / 2.0}]
    foreach side $sides {
        lassign $side a b c d
        rect $tap_contact [expr {$a + $margin}] [expr {$b + $margin}] [expr {$c - $margin}] [expr {$d - $margin}]
        rect viali [expr {$a + $margin}] [expr {$b + $margin}] [expr {$c - $margin}] [expr {$d - $margin}]
    }
}

# Draw a via3 centred on a point
proc ::ilot::draw::via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Return the gate track heights of a row above and below its centre line
proc ::ilot::draw::gate_tracks {spec wf} {
    variable kinds
    variable gate_track_pitch
    set kind [dict get $kinds [dict get $spec kind]]
    set pad_out [expr {$wf / 2.0 + [dict get $kind pad_gap] + [dict get $kind pad_height]}]
    set heights {}
    foreach side {above below} sign {1 -1} {
        set offset [expr {$pad_out + $gate_track_pitch / 2.0 + 0.25}]
        foreach net [dict get $spec $side] {
            dict set heights $net [expr {$sign * $offset}]
            set offset [expr {$offset + $gate_track_pitch}]
        }
    }
    return $heights
}

# Return how far a row's ring reaches above and below its centre line
proc ::ilot::draw::row_reach {spec wf} {
    variable kinds
    variable track
    variable ring_margin
    variable ring_width
    set kind [dict get $kinds [dict get $spec kind]]
    set box [expr {$wf / 2.0 + [dict get $kind pad_gap] + [dict get $kind pad_height] + [dict get $kind top]}]
    set top $box
    set bottom $box
    dict for {net height} [gate_tracks $spec $wf] {
        if {$height > 0} {
            set top [expr {max($top, $height + $track / 2.0)}]
        } else {
            set bottom [expr {max($bottom, -$height + $track / 2.0)}]
        }
    }
    return [list [expr {$top + $ring_margin + $ring_width}] [expr {$bottom + $ring_margin + $ring_width}]]
}

# Draw one row of the block at a centre line, its tracks reaching left to their spines
proc ::ilot::draw::row {spec devices y spines} {
    variable kinds
    variable contact
    variable pad_inset
    variable unit_gap
    variable track
    variable track_step
    variable ring_width
    variable ring_margin
    variable well_margin
    set kind [dict get $kinds [dict get $spec kind]]
    dict with kind {}
    set name [dict get $spec name]
    set slots [dict get $spec slots]
    set rail [dict get $spec rail]

    # Take the finger width and each dummy's length from its neighbour
    set lengths {}
    set widths {}
    foreach slot $slots {
        lassign $slot device count
        if {$device ne "dummy"} {
            if {[dict get $devices $device type] ne $type} {
                return -code error "row $name holds $type, not [dict get $devices $device type] ($device)"
            }
            lappend widths [dict get $devices $device wf]
        }
    }
    set widths [lsort -unique -real $widths]
    if {[llength $widths] != 1} {
        return -code error "row $name mixes finger widths $widths"
    }
    set wf [lindex $widths 0]
    set half [expr {$wf / 2.0}]
    set pad_in [expr {$half + $pad_gap}]
    set pad_out [expr {$pad_in + $pad_height}]
    set box_half [expr {$pad_out + $top}]
    foreach slot $slots index [lsearch -all $slots *] {
        lassign $slot device count
        if {$device eq "dummy"} {
            set neighbour [lindex $slots [expr {$index == 0 ? 1 : $index - 1}] 0]
            lappend lengths [dict get $devices $neighbour l]
        } else {
            lappend lengths [dict get $devices $device l]
        }
    }

    # Place the units
    set units {}
    set index 0
    set edges [::ilot::placement::unit_edges $lengths [lmap slot $slots {lindex $slot 1}] $contact $side $unit_gap]
    foreach slot $slots l $lengths left $edges {
        lassign $slot device count
        set pitch [expr {$l + $contact}]
        set width [expr {$count * $pitch + $contact}]
        set instance ${name}_[incr index]
        set x [expr {$left - $side}]
        place_mos $instance $type $wf $l $count $x [expr {$y - $box_half}]
        check_box $instance $x [expr {$y - $box_half}] [expr {$left + $width + $side}] [expr {$y + $box_half}]
        lappend units [dict create device $device count $count left $left pitch $pitch width $width]
    }
    set right [expr {$left + $width + $side}]

    # Ring and well around the row
    lassign [row_reach $spec $wf] reach_up reach_down
    set ring [list [expr {-$ring_margin - $ring_width}] [expr {$y - $reach_down}] \
        [expr {$right + $ring_margin + $ring_width}] [expr {$y + $reach_up}]]
    guard_ring $ring $ring_width $tap $tap_contact
    if {[dict get $spec kind] eq "p"} {
        lassign $ring x1 y1 x2 y2
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    }
    set rail_x [expr {[lindex $ring 0] + $ring_width / 2.0}]

    # Short the dummies and tie them to the ring
    foreach unit $units {
        if {[dict get $unit device] ne "dummy"} continue
        set left [dict get $unit left]
        set end [expr {$left + [dict get $unit width]}]
        rect metal1 $left [expr {$y - $pad_out}] $end [expr {$y + $pad_out}]
        if {$left < $right / 2.0} {
            rect metal1 [lindex $ring 0] [expr {$y - 0.5}] [expr {$left + 0.1}] [expr {$y + 0.5}]
        } else {
            rect metal1 [expr {$end - 0.1}] [expr {$y - 0.5}] [lindex $ring 2] [expr {$y + 0.5}]
        }
    }

    # Source and drain tracks over the diffusion, and gate tracks beyond the pads
    set heights {}
    set count [llength [dict get $spec tracks]]
    foreach net [dict get $spec tracks] position [lsearch -all [dict get $spec tracks] *] {
        dict set heights $net [expr {$y + ($position - ($count - 1) / 2.0) * $track_step}]
    }
    set gates {}
    dict for {net offset} [gate_tracks $spec $wf] {
        dict set gates $net [expr {$y + $offset}]
    }
    set reach_column {}
    set reach_gate {}

    # Tie each unit's gate pads to a bar and the bar to its gate track
    foreach unit $units {
        dict with unit {}
        if {$device eq "dummy"} continue
        set net [dict get $devices $device pins g]
        set track_y [dict get $gates $net]
        set sign [expr {$track_y > $y ? 1 : -1}]
        set bar_left [expr {$left + $contact + $pad_inset}]
        set bar_right [expr {$left + $count * $pitch - $pad_inset}]
        rect metal1 $bar_left [expr {$y + $sign * $pad_in}] $bar_right [expr {$y + $sign * $pad_out}]
        set middle [expr {$left + $width / 2.0}]
        rect metal1 [expr {$middle - 0.16}] [expr {$y + $sign * $pad_in}] [expr {$middle + 0.16}] [expr {$track_y + $sign * 0.16}]
        via1 $middle $track_y
        dict lappend reach_gate $net $middle
    }

    # Drop each source and drain column onto its track, or bridge it to its neighbour
    set previous ""
    foreach unit $units {
        set device [dict get $unit device]
        if {$device eq "dummy"} {
            set previous ""
            continue
        }
        set pins [dict get $devices $device pins]
        set left [dict get $unit left]
        set pitch [dict get $unit pitch]
        for {set column 0} {$column <= [dict get $unit count]} {incr column} {
            set net [dict get $pins [expr {$column % 2 == 0 ? "s" : "d"}]]
            set column_x [expr {$left + $contact / 2.0 + $column * $pitch}]
            if {$net in [dict get $spec bridges]} {
                if {$column == 0} {
                    if {$previous eq "" || [dict get $previous net] ne $net} {
                        return -code error "row $name: net $net of $device has no neighbour to bridge to"
                    }
                    rect metal1 [expr {[dict get $previous x] - 0.115}] [expr {$y - 0.2}] [expr {$column_x + 0.115}] [expr {$y + 0.2}]
                }
                continue
            }
            if {![dict exists $heights $net]} {
                return -code error "row $name has no track for net $net of $device"
            }
            via1 $column_x [dict get $heights $net]
            dict lappend reach_column $net $column_x
        }
        set previous [dict create net [dict get $pins d] x [expr {$left + $contact / 2.0 + [dict get $unit count] * $pitch}]]
    }

    # Run each track from its spine, or from the ring for the rail, to its last drop
    set attach {}
    foreach {net track_y} [concat $heights $gates] kind [concat [lrepeat [dict size $heights] column] [lrepeat [dict size $gates] gate]] {
        set last [expr {[tcl::mathfunc::max {*}[dict get [set reach_$kind] $net]] + 0.16}]
        if {$net eq $rail} {
            via1 $rail_x $track_y
            rect metal2 [expr {$rail_x - 0.16}] [expr {$track_y - $track / 2.0}] $last [expr {$track_y + $track / 2.0}]
            continue
        }
        if {![dict exists $spines $net]} {
            return -code error "row $name: net $net has no spine"
        }
        set spine_x [dict get $spines $net]
        rect metal2 [expr {$spine_x - 0.2}] [expr {$track_y - $track / 2.0}] $last [expr {$track_y + $track / 2.0}]
        via2 $spine_x $track_y
        dict lappend attach $net $track_y
    }
    return [dict create ring $ring attach $attach right $right]
}

