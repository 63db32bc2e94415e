# Guard-ring check on a flat Magic cell

namespace eval ::ilot::guard_ring {
    variable ring_layers {mvpsubdiff mvpsubdiffcont}
    variable contact_layers {mvpsubdiffcont}
    variable device_layers {mvnmos mvndiff mvndiffc}
    variable known {magic tech magscale timestamp rect rlabel flabel port string}
}

# Read the rectangles and labels of a flat .mag file
proc ::ilot::guard_ring::read_mag {file} {
    variable known
    if {![file exists $file]} {
        return -code error "$file: no such layout"
    }
    set channel [open $file r]
    set lines [split [read $channel] "\n"]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        return -code error "$file: not a Magic layout (first line '[lindex $lines 0]')"
    }
    set rects {}
    set labels {}
    set layer ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        if {$line eq ""} continue
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set layer $section
            if {$section eq "end"} {set ended 1}
            continue
        }
        set word [lindex [split $line] 0]
        if {$word eq "use"} {
            return -code error "$file:$number: the cell is not flat (it uses a subcell)"
        }
        if {$word ni $known} {
            return -code error "$file:$number: unparsed line '$line'"
        }
        if {$word eq "rect" && $layer ni {checkpaint properties labels}} {
            if {[llength $line] != 5} {
                return -code error "$file:$number: garbled rectangle '$line'"
            }
            foreach value [lrange $line 1 4] {
                if {![string is integer -strict $value]} {
                    return -code error "$file:$number: garbled rectangle '$line'"
                }
            }
            dict lappend rects $layer [lrange $line 1 4]
        }
        if {$word eq "rlabel" || $word eq "flabel"} {
            set fields [split $line]
            set coordinates [expr {$word eq "rlabel" ? [lrange $fields 2 5] : [lrange $fields 3 6]}]
            lappend labels [list [lindex $fields 1] {*}$coordinates [lindex $fields end]]
        }
    }
    if {!$ended} {
        return -code error "$file: ends without '<< end >>'"
    }
    return [list $rects $labels]
}

# Return the rectangles of some layers
proc ::ilot::guard_ring::gather {rects layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend found {*}[dict get $rects $layer]
        }
    }
    return $found
}

# Check that a tap ring encloses every device and carries the net's label
proc ::ilot::guard_ring::check {file net} {
    variable ring_layers
    variable contact_layers
    variable device_layers
    lassign [read_mag $file] rects labels
    set ring [gather $rects $ring_layers]
    set devices [gather $rects $device_layers]
    if {$devices eq ""} {
        return -code error "$file: no device to guard"
    }
    if {$ring eq ""} {
        return -code error "$file: no guard ring (no [join $ring_layers {, }])"
    }
    if {[gather $rects $contact_layers] eq ""} {
        return -code error "$file: the guard ring has no contact"
    }

    # Compress the coordinates onto a grid with an empty frame
    set xs {}
    set ys {}
    foreach box [concat $ring $devices] {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set x_index {}
    set y_index {}
    for {set i 0} {$i < [llength $xs]} {incr i} {dict set x_index [lindex $xs $i] $i}
    for {set j 0} {$j < [llength $ys]} {incr j} {dict set y_index [lindex $ys $j] $j}

    # Mark the cells under the ring
    set blocked [lrepeat [expr {$columns * $rows}] 0]
    foreach box $ring {
        lassign $box x1 y1 x2 y2
        for {set i [dict get $x_index $x1]} {$i < [dict get $x_index $x2]} {incr i} {
            for {set j [dict get $y_index $y1]} {$j < [dict get $y_index $y2]} {incr j} {
                lset blocked [expr {$j * $columns + $i}] 1
            }
        }
    }

    # Flood from the frame through cells that the ring leaves open
    set reached [lrepeat [expr {$columns * $rows}] 0]
    set stack {0}
    lset reached 0 1
    while {[llength $stack]} {
        set cell [lindex $stack end]
        set stack [lreplace $stack end end]
        set i [expr {$cell % $columns}]
        set j [expr {$cell / $columns}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            set next [expr {$nj * $columns + $ni}]
            if {[lindex $reached $next] || [lindex $blocked $next]} continue
            lset reached $next 1
            lappend stack $next
        }
    }

    # Fail on any device cell that the flood reached
    foreach box $devices {
        lassign $box x1 y1 x2 y2
        for {set i [dict get $x_index $x1]} {$i < [dict get $x_index $x2]} {incr i} {
            for {set j [dict get $y_index $y1]} {$j < [dict get $y_index $y2]} {incr j} {
                if {[lindex $reached [expr {$j * $columns + $i}]]} {
                    return -code error "$file: the guard ring does not enclose the device shape at $box"
                }
            }
        }
    }

    # Look for the net's label on the ring's metal
    foreach label $labels {
        lassign $label layer x1 y1 x2 y2 text
        if {$text ne $net || $layer ne "metal1"} continue
        foreach box $ring {
            lassign $box rx1 ry1 rx2 ry2
            if {$x1 <= $rx2 && $x2 >= $rx1 && $y1 <= $ry2 && $y2 >= $ry1} {
                return [list [llength $devices] [llength $ring]]
            }
        }
    }
    return -code error "$file: no metal1 label '$net' lies on the guard ring"
}
