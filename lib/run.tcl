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
