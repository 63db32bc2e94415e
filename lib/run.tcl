# Simulation run helpers

namespace eval ::ilot::run {
    namespace export finite processors
}

# Return 1 when a value is a finite number
proc ::ilot::run::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} inside]} {
        return 0
    }
    return $inside
}

# Return the number of processors, one when nproc can't tell
proc ::ilot::run::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Run ngspice on a deck in each folder, at most jobs at once, and return each run's fault or an empty string
#
# A command prefix given as on_end is called with the run's index and fault as each run ends.
# stdbuf keeps ngspice's output line-buffered, because otherwise a message on stderr can land
# in the middle of a printed number.
proc ::ilot::run::pool {folders deck jobs {on_end ""}} {
    variable state
    array unset state
    set state(waiting) [lsearch -all $folders *]
    set state(running) 0
    set state(peak) 0
    set state(folders) $folders
    set state(deck) $deck
    set state(on_end) $on_end
    set state(faults) [lrepeat [llength $folders] {}]
    while {[llength $state(waiting)] > 0 || $state(running) > 0} {
        while {[llength $state(waiting)] > 0 && $state(running) < $jobs} {
            set index [lindex $state(waiting) 0]
            set state(waiting) [lrange $state(waiting) 1 end]
            start $index
        }
        if {$state(running) > 0} {
            vwait ::ilot::run::state(running)
        }
    }
    return $state(faults)
}

# Start ngspice in one run's folder, its output going to the deck's .log
proc ::ilot::run::start {index} {
    variable state
    set folder [lindex $state(folders) $index]
    set deck $state(deck)
    set log [open [file join $folder [file rootname $deck].log] w]
    set here [pwd]
    cd $folder
    try {
        set status [catch {open "|[list stdbuf -oL ngspice -b $deck 2>@1]" r} pipe]
    } finally {
        cd $here
    }
    if {$status} {
        close $log
        ended $index "[file join $folder $deck]: could not run ngspice: $pipe"
        return
    }
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::ilot::run::collect $index $pipe $log]
    incr state(running)
    set state(peak) [expr {max($state(peak), $state(running))}]
}

# Copy a run's output to its log, and note how it ended
proc ::ilot::run::collect {index pipe log} {
    variable state
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message options]
    close $log
    set folder [lindex $state(folders) $index]
    set deck [file join $folder $state(deck)]
    set fault ""
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set fault "$deck: ngspice exited with status [lindex $code 2] (see [file rootname $deck].log)"
            }
            CHILDKILLED {
                set fault "$deck: ngspice was killed by [lindex $code 2]"
            }
            default {
                set fault "$deck: ngspice failed: $message"
            }
        }
    }
    ended $index $fault
    incr state(running) -1
}

# Record a run's fault and tell the caller
proc ::ilot::run::ended {index fault} {
    variable state
    lset state(faults) $index $fault
    if {$state(on_end) ne ""} {
        {*}$state(on_end) $index $fault
    }
}
