# Library check of several blocks' GDS

namespace eval ::ilot::library {
    variable script [file join [file dirname [file normalize [info script]]] library.py]
}

if {[info commands ::ilot::sizing::read] eq ""} {
    source [file join [file dirname [file normalize [info script]]] sizing.tcl]
}

# Report a fault and stop, naming the file at fault
proc ::ilot::library::fail {file message} {
    return -code error -errorcode {ILOT LIBRARY} "$file: $message"
}

# Return the Python interpreter that has KLayout's module
proc ::ilot::library::python {} {
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    if {[catch {exec $python -c "import klayout.db" 2>@1} message]} {
        set lines [lsearch -all -inline -not [split [string trim $message] \n] "child process exited abnormally"]
        fail $python "cannot import klayout ([lindex $lines end])"
    }
    return $python
}

# Merge the GDS of several builds into one library and check their cell names
proc ::ilot::library::check {out builds} {
    variable script
    if {[llength $builds] == 0} {
        return -code error "usage: tclsh ilot.tcl check library OUT.gds build/A ?build/B ...?"
    }

    # Find each build's prefix and GDS
    set pairs {}
    foreach build $builds {
        if {![file isdirectory $build]} {
            fail $build "no such build"
        }
        set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
        set block [dict get $sizing block]
        set gds [file join $build layout $block.gds]
        if {![file isfile $gds]} {
            fail $gds "no such GDS of $block"
        }
        lappend pairs "[dict get $sizing prefix]=$gds"
    }

    # Run the merge, keeping its messages apart from its report
    set python [python]
    close [file tempfile errors ilot_library]
    set status [catch {exec $python $script $out {*}$pairs 2> $errors} report]
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    file delete $errors
    if {$status} {
        set report [lsearch -all -inline -not [split $report \n] "child process exited abnormally"]
        if {[llength $report]} {
            puts [join $report \n]
        }
        if {$message eq ""} {
            return -code error -errorcode {ILOT LIBRARY} "$script failed without a message"
        }
        set message [lindex [split $message \n] end]
        if {![string match "library: *" $message]} {
            set message "library: $message"
        }
        return -code error -errorcode {ILOT LIBRARY} $message
    }
    puts $report
    return [lindex [split $report \n] end]
}
