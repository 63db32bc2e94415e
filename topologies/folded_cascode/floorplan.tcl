# Folded-cascode OTA floorplan

# Return the rows of the block: each a dict of name, kind, slots, tracks, gates above and below
proc ::ilot::placement::floorplan {sizing cell} {
    set body [dict get $sizing cells $cell]
    set devices [dict get $body devices]
    set rows {}

    # Bypass of vbpc at the top, one row each
    foreach name [names $devices bypass] {
        lappend rows [row $body $name p [list {dummy 1} [list $name [dict get $devices $name nf]] {dummy 1}]]
    }

    # PMOS bias below it: the cascoded diode, the NMOS cascode's source and the PMOS cascode's stack
    set slots {{dummy 1}}
    foreach role {pdiode pdiode_cascode nbias_source pbias} {
        foreach name [names $devices $role] {
            lappend slots [list $name [dict get $devices $name nf]]
        }
    }
    lappend slots {dummy 1}
    lappend rows [row $body pbias p $slots]

    # Folding sources, then the PMOS cascodes next to the pair, two rows each, so the folding nodes stay short
    foreach role {fold pcasc} {
        lassign [matched $devices $role] first second
        set index 0
        foreach row [matched_rows [dict get $devices $first nf]] {
            set slots [string map [list a $first b $second] $row]
            lappend rows [row $body ${role}_[incr index] p [concat {{dummy 1}} $slots {{dummy 1}}]]
        }
    }

    # Mirror beside the NMOS cascodes, which share its drains
    set slots {{dummy 1}}
    foreach role {mirror ncasc} {
        lassign [matched $devices $role] first second
        foreach slot [matched_row [dict get $devices $first nf]] {
            lappend slots [string map [list a $first b $second] $slot]
        }
    }
    lappend slots {dummy 1}
    lappend rows [row $body mirror n $slots]

    # Tail, reference and the NMOS cascode's stack
    foreach {name roles} {tail {tail} ref {ref ref_cascode transfer transfer_cascode pbias_sink} nbias {nbias}} {
        set slots {{dummy 1}}
        foreach role $roles {
            foreach device [names $devices $role] {
                lappend slots [list $device [dict get $devices $device nf]]
            }
        }
        lappend slots {dummy 1}
        lappend rows [row $body $name n $slots]
    }
    return $rows
}


# Return the channel's spines as a dict of net and x, in the block's order: the signal nets nearest the
# rows and twice as far apart, then the pair's other ports, the rails and every other net that a row reaches
proc ::ilot::placement::spines {rows pair first pitch} {
    set nets {}
    foreach port {dp dn} {
        lappend nets [dict get $pair pins $port]
    }
    lappend nets out mirror
    set signals $nets
    foreach port {tail inn inp} {
        lappend nets [dict get $pair pins $port]
    }
    lappend nets vdd vss
    foreach spec $rows {
        foreach net [concat [dict get $spec tracks] [dict get $spec above] [dict get $spec below]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    dict for {port net} [dict get $pair pins] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set spines {}
    set x $first
    foreach net $nets {
        dict set spines $net $x
        set x [expr {$x - ($net in $signals ? 2 : 1) * $pitch}]
    }
    return $spines
}
