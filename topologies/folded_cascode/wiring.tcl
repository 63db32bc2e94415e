# Wiring of the folded-cascode floorplan

namespace eval ::ilot::wiring {
    variable here [file normalize [file dirname [info script]]]
    variable lib [file join [file dirname [file dirname $here]] lib]
    # Nets whose wiring the sizer counts, and the target that each one sets
    variable nets {inp inn fold_p fold_n mirror out}
    # Kit capacitance of each metal, read once: area in aF/um2 and perimeter in aF/um, to substrate
    variable caps {}
    variable tech sky130A/libs.tech/magic/sky130A.tech
    # Passes of the wiring loop, and how far a net may move between two and still count as settled
    variable most_passes 3
    variable settled 0.10
}

foreach library {sizing placement draw} {
    if {[info commands ::ilot::${library}::read] eq "" && [info commands ::ilot::${library}::pair_rows] eq ""
            && [info commands ::ilot::${library}::row_reach] eq ""} {
        source [file join $::ilot::wiring::lib $library.tcl]
    }
}
if {[info commands ::ilot::placement::floorplan] eq ""} {
    source [file join $::ilot::wiring::here floorplan.tcl]
}

# Report a fault of the wiring and stop
proc ::ilot::wiring::fail {file message} {
    return -code error -errorcode {ILOT WIRING} "$file: $message"
}

# Return the kit's area and perimeter capacitance of metal1 to metal4, from Magic's technology file
proc ::ilot::wiring::kit_caps {} {
    variable caps
    variable tech
    global env
    if {[dict size $caps] > 0} {
        return $caps
    }
    if {![info exists env(PDK_ROOT)]} {
        return -code error -errorcode {ILOT WIRING} "PDK_ROOT is not set, so the kit's metal capacitance can't be read"
    }
    set file [file join $env(PDK_ROOT) $tech]
    if {![file isfile $file]} {
        fail $file "no such technology file, which gives the metal capacitance"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set found {}
    foreach {layer types plane} {locali allli locali metal1 allm1 metal1 metal2 allm2 metal2 metal3 allm3 metal3 metal4 allm4 metal4} {
        foreach {key name} {defaultareacap area defaultperimeter perimeter} {
            if {![regexp -line "^\\s*$key\\s+$types\\s+$plane\\s+(\[0-9.\]+)\\s*$" $text -> value]} {
                fail $file "has no $key line for $layer"
            }
            dict set found $layer $name $value
        }
        if {![regexp -line "^\\s*defaultsidewall\\s+$types\\s+$plane\\s+(\[0-9.\]+)\\s+(\[0-9.\]+)\\s*$" $text -> value offset]} {
            fail $file "has no defaultsidewall line for $layer"
        }
        dict set found $layer sidewall $value
        dict set found $layer offset $offset
    }
    if {![regexp -line {^\s*defaultsideoverlap\s+\*poly\s+active\s+allli\s+locali\s+([0-9.]+)\s*$} $text -> value]} {
        fail $file "has no defaultsideoverlap line from poly to locali"
    }
    dict set found poly fringe $value
    foreach {key name} {defaultareacap area defaultperimeter perimeter} {
        if {![regexp -line "^\\s*$key\\s+\\*poly\\s+active\\s+(\[0-9.\]+)\\s*$" $text -> value]} {
            fail $file "has no $key line for poly"
        }
        dict set found poly $name $value
    }
    set caps $found
    return $caps
}

# Return the capacitance per um of a wire of one metal and width, in F
proc ::ilot::wiring::per_um {layer width} {
    set cap [dict get [kit_caps] $layer]
    return [expr {([dict get $cap area] * $width + 2 * [dict get $cap perimeter]) * 1e-18}]
}

# Return the coupling per um between two parallel wires of one layer at a spacing, in F, as Magic's
# extraction takes the kit's sidewall value over the spacing plus its offset
proc ::ilot::wiring::side_um {layer spacing} {
    set cap [dict get [kit_caps] $layer]
    return [expr {[dict get $cap sidewall] / ($spacing + [dict get $cap offset]) * 1e-18}]
}

# Return the coupling per um of finger width between a source and a drain column of a finger,
# the local interconnect and metal1 of the two columns facing each other across the gate
proc ::ilot::wiring::column_um {l} {
    set pitch [expr {$l + $::ilot::draw::contact}]
    return [expr {[side_um locali [expr {$pitch - 0.17}]] + [side_um metal1 [expr {$pitch - 0.23}]]}]
}

# Add a coupling between two nets, in F
proc ::ilot::wiring::couple {couplingsName first second cap} {
    upvar $couplingsName couplings
    if {$cap <= 0 || $first eq $second} {
        return
    }
    lappend couplings [list $first $second $cap]
}

# Add the couplings of a device's fingers: each source column to its drain column across the gate,
# and each gate edge's fringe onto the column beside it
proc ::ilot::wiring::fingers {couplingsName device} {
    upvar $couplingsName couplings
    set pins [dict get $device pins]
    set length [expr {[dict get $device nf] * [dict get $device wf]}]
    couple couplings [dict get $pins s] [dict get $pins d] [expr {$length * [column_um [dict get $device l]]}]
    set fringe [expr {[dict get [kit_caps] poly fringe] * 1e-18 * $length}]
    foreach pin {s d} {
        couple couplings [dict get $pins g] [dict get $pins $pin] $fringe
    }

    # Count each finger's poly beyond the diffusion, out to its pads on both sides, against the substrate
    set kind [lindex [dict keys [dict filter $::ilot::draw::kinds script {kind body} {
        expr {[dict get $body type] eq [dict get $device type]}
    }]] 0]
    set beyond [expr {2 * ([dict get $::ilot::draw::kinds $kind pad_gap] + [dict get $::ilot::draw::kinds $kind pad_height] \
        + $::ilot::draw::poly_overhang)}]
    set poly [dict get [kit_caps] poly]
    couple couplings [dict get $pins g] [dict get $pins b] [expr {[dict get $device nf] * $beyond \
        * ([dict get $poly area] * [dict get $device l] + 2 * [dict get $poly perimeter]) * 1e-18}]
}

# Add a wire of a metal to a net's lengths
proc ::ilot::wiring::add {lengthsName net layer length} {
    upvar $lengthsName lengths
    if {$length <= 0} {
        return
    }
    dict set lengths $net $layer [expr {([dict exists $lengths $net $layer] ? [dict get $lengths $net $layer] : 0.0) + $length}]
}

# Return the pair cell's wires, couplings, box and ports, in the cell's own coordinates and port names
#
# The cell is drawn by ::ilot::draw::pair: two rows of units, gate tracks beyond the pads,
# source and drain tracks over each row's own units, and metal3 straps that join the rows.
proc ::ilot::wiring::pair_cell {sizing cell} {
    namespace upvar ::ilot::draw contact contact pad_gap pad_gap pad_height pad_height poly_overhang poly_overhang \
        unit_gap unit_gap row_gap row_gap track track track_pitch track_pitch gate_track_pitch gate_track_pitch \
        strap strap strap_pitch strap_pitch ring_width ring_width ring_margin ring_margin
    set body [dict get $sizing cells $cell]
    lassign [::ilot::sizing::devices_with_role $sizing $cell pair] first second
    set device [dict get $body devices $first]
    set wf [dict get $device wf]
    set l [dict get $device l]
    set gate [dict create a [dict get $device pins g] b [dict get $body devices $second pins g]]
    set drain [dict create a [dict get $device pins d] b [dict get $body devices $second pins d]]
    set tail [dict get $device pins s]
    set pitch [expr {$l + $contact}]
    set height [expr {$wf + 2 * ($pad_gap + $pad_height + $poly_overhang)}]
    set row_pitch [expr {$height + $row_gap}]
    set rows [::ilot::placement::pair_rows [dict get $device nf]]
    set width [::ilot::placement::row_width [lindex $rows 0] $pitch $contact $unit_gap]
    set lengths {}
    set couplings {}

    # Source and drain columns of every finger
    foreach name [list $first $second] {
        fingers couplings [dict get $body devices $name]
    }

    # Gate tracks, one a gate and row across the array to its straps, the two gates side by side
    set track_left [expr {-2 * $strap_pitch - $strap / 2.0}]
    set track_right [expr {$width + 2 * $strap_pitch + $strap / 2.0}]
    set bar [expr {$wf / 2.0 + $pad_gap + $pad_height}]
    set inner [expr {$bar + $gate_track_pitch / 2.0 + 0.25}]
    set outer [expr {$inner + $gate_track_pitch}]
    set strap_length [expr {$row_pitch + 2 * $outer + 0.4}]
    foreach net [dict values $gate] {
        add lengths $net metal2 [expr {2 * ($track_right - $track_left)}]
        add lengths $net metal3 [expr {2 * $strap_length}]
    }
    couple couplings [dict get $gate a] [dict get $gate b] [expr {2 * ($track_right - $track_left) \
        * [side_um metal2 [expr {$gate_track_pitch - $track}]] + 2 * $strap_length * [side_um metal3 [expr {$strap_pitch - $strap}]]}]

    # Drain tracks over each row's own units beside the tail track, and the strap that joins the rows
    foreach row $rows {
        set spans {}
        foreach slot $row edge [::ilot::placement::slot_edges $row $pitch $contact $unit_gap] {
            lassign $slot side count
            if {$side eq "dummy"} continue
            set right [expr {$edge + $count * $pitch + $contact}]
            set net [dict get $drain $side]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $edge)}] [expr {max($high, $right)}]]
            } else {
                dict set spans $net [list $edge $right]
            }
        }
        dict for {net span} $spans {
            set span_length [expr {[lindex $span 1] - [lindex $span 0]}]
            add lengths $net metal2 $span_length
            couple couplings $net $tail [expr {$span_length * [side_um metal2 [expr {$track_pitch - $track}]]}]
        }
    }
    foreach net [dict values $drain] {
        add lengths $net metal3 [expr {$row_pitch + 2 * $track_pitch + 0.4}]
    }

    # Box of the ring, and the port places that the block ties to its spines
    set top [expr {$outer + $track / 2.0 + $ring_margin + $ring_width}]
    set bottom [expr {-$row_pitch - $outer - $track / 2.0 - $ring_margin - $ring_width}]
    set left [expr {$track_left - $ring_margin - $ring_width}]
    set right [expr {$track_right + $ring_margin + $ring_width}]
    set centre [expr {$width / 2.0}]
    set ports [dict create \
        [dict get $gate a] [list [expr {-2 * $strap_pitch}] $inner] \
        [dict get $gate b] [list [expr {-$strap_pitch}] $outer] \
        [dict get $drain a] [list [expr {$centre - $strap_pitch}] $track_pitch] \
        [dict get $drain b] [list [expr {$centre + $strap_pitch}] [expr {-$track_pitch}]]]
    return [dict create lengths $lengths couplings $couplings box [list $left $bottom $right $top] ports $ports]
}

# Return the wire lengths of every net of the block by metal, in um, and the couplings between nets, in F
#
# This follows the rows of ::ilot::draw::block: a channel of metal3 spines on the left,
# metal2 tracks from each spine over the rows it reaches, and the pair tied to its spines
# on metal4. Vias and the devices' own junctions are left out.
proc ::ilot::wiring::routes {sizing} {
    namespace upvar ::ilot::draw spine_pitch spine_pitch channel_gap channel_gap row_space row_space \
        region_space region_space ring_width ring_width ring_margin ring_margin track_step track_step \
        track track gate_track_pitch gate_track_pitch strap strap
    set block [dict get $sizing block]
    set body [dict get $sizing cells $block]
    set devices [dict get $body devices]
    set rows [::ilot::placement::floorplan $sizing $block]
    lassign [dict keys [dict get $body instances]] pair_name
    set pair [dict get $body instances $pair_name]
    set inside [pair_cell $sizing [dict get $pair cell]]

    set spines [::ilot::placement::spines $rows $pair [expr {-$channel_gap - $ring_width}] $spine_pitch]
    set nets [dict keys $spines]

    # Wires and couplings inside the pair, renamed to the block's nets
    set lengths {}
    set couplings {}
    set rename [dict get $pair pins]
    dict for {port layers} [dict get $inside lengths] {
        dict for {layer length} $layers {
            add lengths [dict get $rename $port] $layer $length
        }
    }
    foreach entry [dict get $inside couplings] {
        lassign $entry first second cap
        couple couplings [dict get $rename $first] [dict get $rename $second] $cap
    }

    # Rows and the pair from the top down, keeping each net's attachment heights
    set attach {}
    set y 0.0
    set previous ""
    foreach spec $rows {
        set kind [dict get $spec kind]
        if {$kind eq "n" && $previous eq "p"} {
            lassign [dict get $inside box] x1 y1 x2 y2
            set dx [expr {-$ring_margin - $ring_width - $x1}]
            set dy [expr {$y - $region_space - $y2}]
            dict for {port place} [dict get $inside ports] {
                lassign $place port_x port_y
                set net [dict get $rename $port]
                add lengths $net metal4 [expr {$port_x + $dx - [dict get $spines $net]}]
                dict lappend attach $net [expr {$port_y + $dy}]
            }
            set y [expr {$y1 + $dy - $region_space}]
        }
        foreach slot [dict get $spec slots] {
            if {[lindex $slot 0] ne "dummy"} {
                fingers couplings [dict get $devices [lindex $slot 0]]
            }
        }
        set wf [dict get $devices [lindex [dict get $spec slots] 1 0] wf]
        lassign [::ilot::draw::row_reach $spec $wf] up down
        set centre [expr {$y - $up}]
        set reach [row_reach $spec $devices]

        # Source and drain tracks side by side, each from its spine, or the ring for the rail, to its last drop
        set spans {}
        set count [llength [dict get $spec tracks]]
        foreach net [dict get $spec tracks] position [lsearch -all [dict get $spec tracks] *] {
            if {![dict exists $reach $net]} continue
            set start [expr {$net eq [dict get $spec rail] ? -$ring_margin - $ring_width / 2.0 : [dict get $spines $net]}]
            lappend spans [list $net $start [dict get $reach $net]]
            if {$net eq [dict get $spec rail]} continue
            add lengths $net metal2 [expr {[dict get $reach $net] - $start}]
            dict lappend attach $net [expr {$centre + ($position - ($count - 1) / 2.0) * $track_step}]
        }
        side_by_side couplings $spans [expr {$track_step - $track}]

        # Gate tracks above and below, each side's tracks side by side
        foreach side {above below} {
            set spans {}
            foreach net [dict get $spec $side] {
                if {![dict exists $reach gate $net]} continue
                lappend spans [list $net [dict get $spines $net] [dict get $reach gate $net]]
                add lengths $net metal2 [expr {[dict get $reach gate $net] - [dict get $spines $net]}]
            }
            side_by_side couplings $spans [expr {$gate_track_pitch - $track}]
        }
        dict for {net offset} [::ilot::draw::gate_tracks $spec $wf] {
            dict lappend attach $net [expr {$centre + $offset}]
        }
        set y [expr {$centre - $down - $row_space}]
        set previous $kind
    }

    # Spines over their attachments, the ports up to the top of the block, each beside its neighbours
    set top [expr {[tcl::mathfunc::max {*}[concat {*}[dict values $attach]]] + 1.0}]
    set extents {}
    foreach net $nets {
        if {![dict exists $attach $net]} continue
        set heights [dict get $attach $net]
        set low [expr {[tcl::mathfunc::min {*}$heights] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
        if {$net in [dict get $body ports]} {
            set high $top
        }
        set high [expr {max($high, $low + 1.0)}]
        add lengths $net metal3 [expr {$high - $low}]
        lappend extents [list $net [dict get $spines $net] $low $high]
    }
    foreach near [lrange $extents 0 end-1] far [lrange $extents 1 end] {
        lassign $near first first_x first_low first_high
        lassign $far second second_x second_low second_high
        set overlap [expr {min($first_high, $second_high) - max($first_low, $second_low)}]
        if {$overlap > 0} {
            couple couplings $first $second [expr {$overlap * [side_um metal3 [expr {abs($first_x - $second_x) - $strap}]]}]
        }
    }
    return [dict create lengths $lengths couplings $couplings]
}

# Add the coupling of metal2 tracks that run side by side, each given as {net start end}, over their common length
proc ::ilot::wiring::side_by_side {couplingsName spans spacing} {
    upvar $couplingsName couplings
    foreach near [lrange $spans 0 end-1] far [lrange $spans 1 end] {
        lassign $near first first_start first_end
        lassign $far second second_start second_end
        set overlap [expr {min($first_end, $second_end) - max($first_start, $second_start)}]
        if {$overlap > 0} {
            couple couplings $first $second [expr {$overlap * [side_um metal2 $spacing]}]
        }
    }
}

# Return how far right each net's source-drain track and gate track reach in a row, as ::ilot::draw::row drops them
proc ::ilot::wiring::row_reach {spec devices} {
    namespace upvar ::ilot::draw contact contact unit_gap unit_gap kinds kinds
    set side [dict get $kinds [dict get $spec kind] side]
    set slots [dict get $spec slots]
    set lengths {}
    foreach slot $slots index [lsearch -all $slots *] {
        lassign $slot device count
        if {$device eq "dummy"} {
            set device [lindex $slots [expr {$index == 0 ? 1 : $index - 1}] 0]
        }
        lappend lengths [dict get $devices $device l]
    }
    set reach {}
    set edges [::ilot::placement::unit_edges $lengths [lmap slot $slots {lindex $slot 1}] $contact $side $unit_gap]
    foreach slot $slots l $lengths left $edges {
        lassign $slot device count
        if {$device eq "dummy"} continue
        set pitch [expr {$l + $contact}]
        set pins [dict get $devices $device pins]
        dict set reach gate [dict get $pins g] [expr {$left + ($count * $pitch + $contact) / 2.0 + 0.16}]
        for {set column 0} {$column <= $count} {incr column} {
            set net [dict get $pins [expr {$column % 2 == 0 ? "s" : "d"}]]
            if {$net in [dict get $spec bridges]} continue
            dict set reach $net [expr {$left + $contact / 2.0 + $column * $pitch + 0.16}]
        }
    }
    return $reach
}

# Return the first estimate of each named net's wiring capacitance from the floorplan, in F: each wire
# to the substrate by its metal's area and perimeter, and every coupling to another net counted whole
proc ::ilot::wiring::estimate {sizing} {
    variable nets
    namespace upvar ::ilot::draw track track strap strap
    set widths [dict create metal2 $track metal3 $strap metal4 0.4]
    set routes [routes $sizing]
    set estimate {}
    foreach net $nets {
        set cap 0.0
        if {[dict exists $routes lengths $net]} {
            dict for {layer length} [dict get $routes lengths $net] {
                set cap [expr {$cap + $length * [per_um $layer [dict get $widths $layer]]}]
            }
        }
        foreach entry [dict get $routes couplings] {
            lassign $entry first second coupling
            if {$net in [list $first $second]} {
                set cap [expr {$cap + $coupling}]
            }
        }
        dict set estimate $net $cap
    }
    return $estimate
}

# Return each named net's capacitance in an extracted netlist, every capacitor on the net counted whole, in F
#
# A capacitor to ground and a coupling capacitor to another net both load the net, so each
# counts fully on every named net it touches. A line that does not parse fails.
proc ::ilot::wiring::extracted {netlist} {
    variable nets
    if {![file isfile $netlist]} {
        fail $netlist "no such extracted netlist (run signoff extract first)"
    }
    set channel [open $netlist r]
    set text [::read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s} $text]} {
        fail $netlist "holds no subcircuit, so it is not an extracted block"
    }
    set sums [dict create]
    foreach net $nets {
        dict set sums $net 0.0
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^[Cc]} $line]} continue
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]] || [lindex $line 3] < 0} {
            fail $netlist "line $number is not a capacitor of two nodes and a value: $line"
        }
        lassign $line name first second value
        foreach net [lsort -unique [list $first $second]] {
            if {[dict exists $sums $net]} {
                dict set sums $net [expr {[dict get $sums $net] + $value}]
            }
        }
    }
    return $sums
}

# Read a wiring file and return its dict: block, pass, the wiring that the pass sized with, the wiring extracted after it
proc ::ilot::wiring::read {file} {
    variable nets
    if {![file isfile $file]} {
        fail $file "no such wiring file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set safe [interp create -safe]
    try {
        if {[catch {$safe eval $text} message]} {
            fail $file "does not evaluate as Tcl: $message"
        }
        if {![$safe eval {info exists wiring}]} {
            fail $file "sets no variable wiring"
        }
        set wiring [$safe eval {set wiring}]
    } finally {
        interp delete $safe
    }
    foreach key {block pass used extracted} {
        if {[catch {dict exists $wiring $key} present] || !$present} {
            fail $file "wiring has no $key"
        }
    }
    if {![string is integer -strict [dict get $wiring pass]] || [dict get $wiring pass] < 1} {
        fail $file "pass '[dict get $wiring pass]' is not a whole number from 1"
    }
    foreach part {used extracted} {
        foreach net $nets {
            if {![dict exists $wiring $part $net]} {
                fail $file "$part has no $net"
            }
            set value [dict get $wiring $part $net]
            if {![string is double -strict $value] || $value < 0 || $value != $value || $value == Inf} {
                fail $file "$part $net '$value' is not a capacitance"
            }
        }
    }
    return $wiring
}

# Write a wiring file, which names the command that made it
proc ::ilot::wiring::write {file wiring command} {
    set text "# Wiring of [dict get $wiring block]'s named nets in F, pass [dict get $wiring pass], generated by: $command\n"
    append text "# Each net's capacitance is the sum of every capacitor on it in the extracted netlist.\n"
    append text [list set wiring $wiring]\n
    set partial $file.partial[pid]
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $file
}

# Return the nets whose extracted wiring moved by more than the settled share from the wiring they were sized with
proc ::ilot::wiring::moved {used extracted} {
    variable nets
    variable settled
    set moving {}
    foreach net $nets {
        set before [dict get $used $net]
        set after [dict get $extracted $net]
        if {$before <= 0 || abs($after - $before) > $settled * $before * (1 + 1e-9)} {
            lappend moving $net
        }
    }
    return $moving
}

# Run one step of the loop, echoing its output, and fail naming the step when it fails
proc ::ilot::wiring::step {label command} {
    puts "wiring: $label"
    flush stdout
    set pipe [open |[concat $command [list 2>@1]] r]
    set last ""
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    if {[catch {close $pipe}]} {
        return -code error -errorcode {ILOT WIRING} "the wiring loop stopped at $label: $last"
    }
    flush stdout
}

# Size, draw and extract a block until the wiring it was sized with matches its own extracted wiring
#
# The first pass takes the wiring file of an earlier run when there is one, and otherwise lets the
# sizer estimate the wiring from its floorplan. Each later pass sizes with the last extraction.
# A pass is run by the command given, which the tests replace with a stand-in.
proc ::ilot::wiring::converge {spec_file out {pass_command ::ilot::wiring::run_pass}} {
    variable most_passes
    variable nets
    variable settled
    set block [file tail $out]
    set file [file join $out wiring.tcl]
    set command "tclsh ilot.tcl wiring converge -spec $spec_file -out $out"
    set history {}
    for {set pass 1} {$pass <= $most_passes} {incr pass} {
        set given [expr {[file isfile $file] ? $file : ""}]
        if {$given ne ""} {
            read $given
        }
        set result [{*}$pass_command $spec_file $out $pass $given]
        set used [dict get $result used]
        set found [dict get $result extracted]
        lappend history [list $pass [dict get $result source] $used $found]
        write $file [dict create block $block pass $pass used $used extracted $found history $history] $command
        set moving [moved $used $found]
        puts "wiring: pass $pass sized with [dict get $result source]"
        puts [format "  %-8s %10s %10s %8s" net "sized fF" "drawn fF" moved]
        foreach net $nets {
            set before [dict get $used $net]
            set after [dict get $found $net]
            set change [expr {$before > 0 ? [format "%+.1f %%" [expr {100.0 * ($after - $before) / $before}]] : "new"}]
            puts [format "  %-8s %10.1f %10.1f %8s" $net [expr {$before * 1e15}] [expr {$after * 1e15}] $change]
        }
        flush stdout
        if {[llength $moving] == 0} {
            puts "wiring: $block settled in pass $pass, no net moved by more than [format %g [expr {100 * $settled}]] %"
            return $history
        }
    }
    fail $file "the wiring of $block still moves after $most_passes passes, on [join $moving {, }]"
}

# Run one pass of the loop: size with the given wiring file, write the schematic, draw, extract and sum
proc ::ilot::wiring::run_pass {spec_file out pass given} {
    global env ilot_root
    set block [file tail $out]
    set config [file join signoff $block.toml]
    if {![file isfile $config]} {
        fail $config "no sign-off configuration, which signoff extract needs"
    }
    set netlist [::ilot::sizing::extracted_netlist $out $block]
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set tclsh [info nameofexecutable]
    set size [list $tclsh [file join $ilot_root ilot.tcl] size ota -spec $spec_file -topology folded_cascode -out $out]
    if {$given ne ""} {
        lappend size -wiring $given
    }
    step "pass $pass: sizing [lrange $size 2 end]" $size
    set sizing [::ilot::sizing::read [file join $out sizing.tcl]]
    step "pass $pass: writing the schematic, which the extraction is compared with" \
        [list $tclsh [file join $ilot_root ilot.tcl] emit xschem $out]
    step "pass $pass: drawing the layout" [list magic -dnull -noconsole -rcfile $magicrc [file join $ilot_root ilot_layout.tcl] $out < /dev/null]
    file delete -force $netlist
    step "pass $pass: extracting it" [list signoff extract $config $block]
    return [dict create source [dict get $sizing wiring source] used [dict get $sizing wiring nets] extracted [extracted $netlist]]
}
