# ilot-sizer layout in Magic

set ilot_root [file dirname [file normalize [info script]]]
foreach source {sizing placement draw} {
    source [file join $ilot_root lib $source.tcl]
}
foreach source {floorplan layout} {
    source [file join $ilot_root topologies folded_cascode $source.tcl]
}

# Stop Magic with one line and an exit code
proc ilot_fail {message} {
    puts stderr "ilot_layout: $message"
    exit 1
}

# Draw the pair cells and write them, the GDS and flat copies here
proc draw_cells {file sizing} {
    set pairs [::ilot::sizing::pair_cells $sizing]
    if {$pairs eq ""} {
        return -code error "$file: no cell could be drawn"
    }

    # Draw the pairs first, then the block that places them
    set drawn {}
    dict for {cell body} [dict get $sizing cells] {
        if {$cell in $pairs} {
            set generator pair
        } elseif {[dict exists $body instances]} {
            set generator block
        } else {
            puts "ilot_layout: $cell has no generator yet, skipped"
            continue
        }
        puts "ilot_layout: drawing $cell"
        if {[catch {::ilot::draw::$generator $sizing $cell} message]} {
            return -code error "$file: $cell: $message"
        }
        lappend drawn $cell
    }

    # Name every generated device cell after the block, so the GDS of several chips merge into one library
    set block [dict get $sizing block]
    foreach cell $drawn {
        foreach child [cellname list children $cell] {
            if {![string match ${block}_* $child]} {
                cellname rename $child ${block}_[regsub {^sky130_fd_pr__} $child {}]
            }
        }
    }

    # Write the cells, the GDS and a flat copy of each pair for the guard-ring check
    foreach cell $drawn {
        writeall force $cell {*}[cellname list children $cell]
    }
    foreach cell $drawn {
        load $cell -silent
        select top cell
        gds write $cell.gds
        if {$cell in $pairs} {
            flatten ${cell}_flat
            load ${cell}_flat -silent
            save ${cell}_flat.mag
            load $cell -silent
            select top cell
        }
        lassign [box size] width height
        puts [format "ilot_layout: %s is %.2f by %.2f um" $cell [expr {$width / 200.0}] [expr {$height / 200.0}]]
    }

    # Write the abstract of the block's top cell
    if {$block in $drawn} {
        write_lef $sizing $block
    }
}

# Write a cell's LEF with its ports on their own metal and the rest as obstruction
proc write_lef {sizing cell} {
    load $cell -silent
    set file $cell.lef
    lef write $file -hide
    if {[catch {open $file r} channel]} {
        return -code error "$file: Magic's lef write left no file"
    }
    set text [read $channel]
    close $channel
    if {![regexp "\nMACRO $cell\n" $text] || ![regexp {\nEND LIBRARY\s*$} $text]} {
        return -code error "$file: Magic's lef write left no whole macro $cell"
    }

    # Name the command on the first line, with the build folder as the Makefile gives it
    set kit [dict get $sizing kit]
    set command "magic -dnull -noconsole -rcfile \$PDK_ROOT/$kit/libs.tech/magic/$kit.magicrc ilot_layout.tcl build/[dict get $sizing block]"
    set channel [open $file w]
    puts -nonewline $channel "# Written by: $command\n$text"
    close $channel
}

# Draw a build into layout.partial, then put it in place of layout
proc ilot_draw {build} {
    set file [file join $build sizing.tcl]
    set sizing [::ilot::sizing::read $file]
    set partial [file join $build layout.partial]
    file delete -force $partial
    file mkdir $partial
    set here [pwd]
    cd $partial
    try {
        draw_cells $file $sizing
    } finally {
        cd $here
    }

    # Replace the previous layout only now
    set layout [file join $build layout]
    file delete -force $layout
    file rename $partial $layout
    puts "ilot_layout: wrote $layout"
}

set ilot_build [lindex $argv end]
if {[llength $argv] < 1 || ![file isdirectory $ilot_build]} {
    ilot_fail "usage: magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ilot_layout.tcl BUILD_DIR ('$ilot_build' is not a folder)"
}
if {[catch {ilot_draw $ilot_build} message]} {
    ilot_fail $message
}
exit 0
