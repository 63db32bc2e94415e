# ilot-sizer layout in Magic

set ilot_root [file dirname [file normalize [info script]]]
foreach source {sizing placement draw} {
    source [file join $ilot_root lib $source.tcl]
}

# Stop Magic with one line and an exit code
proc ilot_fail {message} {
    puts stderr "ilot_layout: $message"
    exit 1
}

# Draw the pair cells and write them, the GDS and flat copies here
proc draw_cells {file sizing} {
    set drawn [::ilot::sizing::pair_cells $sizing]
    if {$drawn eq ""} {
        return -code error "$file: no cell could be drawn"
    }
    dict for {cell body} [dict get $sizing cells] {
        if {$cell ni $drawn} {
            puts "ilot_layout: $cell has no generator yet, skipped"
        }
    }
    foreach cell $drawn {
        puts "ilot_layout: drawing $cell"
        if {[catch {::ilot::draw::pair $sizing $cell} message]} {
            return -code error "$file: $cell: $message"
        }
    }

    # Write the cells, the GDS and a flat copy for the checks
    foreach cell $drawn {
        writeall force $cell {*}[cellname list children $cell]
    }
    foreach cell $drawn {
        load $cell -silent
        select top cell
        gds write $cell.gds
        flatten ${cell}_flat
        load ${cell}_flat -silent
        save ${cell}_flat.mag
        load $cell -silent
        select top cell
        lassign [box size] width height
        puts [format "ilot_layout: %s is %.2f by %.2f um" $cell [expr {$width / 200.0}] [expr {$height / 200.0}]]
    }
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
