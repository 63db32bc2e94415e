# Limits file reader

namespace eval ::ilot::limits {
    # Dump the TOML as JSON through python3's tomllib, which Tcl lacks
    variable dump {
import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    json.dump(tomllib.load(handle), sys.stdout)
}
}

package require json

# Report a fault in a limits file and stop
proc ::ilot::limits::fail {file message} {
    return -code error -errorcode {ILOT LIMITS} "$file: $message"
}

# Read a limits file into a dict
proc ::ilot::limits::read {file} {
    variable dump
    if {![file isfile $file]} {
        fail $file "no such limits file"
    }
    if {[catch {exec python3 -c $dump $file 2>@1} text]} {
        set lines [split [string trim $text] \n]
        set last [lindex [lsearch -all -inline -not $lines "child process exited abnormally"] end]
        fail $file "is not valid TOML ($last)"
    }
    return [::json::json2dict $text]
}

# Return the corners as a list of dicts, each with name, process, vdd and temp
proc ::ilot::limits::corners {file} {
    set limits [read $file]
    if {![dict exists $limits corner] || [llength [dict get $limits corner]] == 0} {
        fail $file "has no \[\[corner\]\]"
    }
    set corners {}
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail $file "a corner lacks '$key'"
            }
        }
        lappend corners $corner
    }
    return $corners
}

# Expand process names to the corners that use them, in file order
proc ::ilot::limits::expand {file processes} {
    set picked {}
    foreach process $processes {
        set found 0
        foreach corner [corners $file] {
            if {[dict get $corner process] eq $process} {
                lappend picked $corner
                set found 1
            }
        }
        if {!$found} {
            fail $file "no corner uses process '$process'"
        }
    }
    return $picked
}

# Return the process names of some corners, each once, in the order of the corners
proc ::ilot::limits::processes {corners} {
    set names {}
    foreach corner $corners {
        if {[dict get $corner process] ni $names} {
            lappend names [dict get $corner process]
        }
    }
    return $names
}

# Return the processes numbered as the behavioural model's process parameter takes them ("0 tt, 1 ss")
proc ::ilot::limits::numbered {processes} {
    set index -1
    return [join [lmap process $processes {format "%d %s" [incr index] $process}] ", "]
}

# Return the corners asked for, by corner name or by process, in the order asked and each once
proc ::ilot::limits::pick {file names} {
    set corners [corners $file]
    set known [lmap corner $corners {dict get $corner name}]
    set processes [processes $corners]
    set picked {}
    foreach name $names {
        set index [lsearch -exact $known $name]
        if {$index >= 0} {
            set found [list [lindex $corners $index]]
        } elseif {$name in $processes} {
            set found [expand $file [list $name]]
        } else {
            fail $file "no corner or process named '$name' (corners: $known; processes: $processes)"
        }
        foreach corner $found {
            if {[dict get $corner name] ni [lmap taken $picked {dict get $taken name}]} {
                lappend picked $corner
            }
        }
    }
    if {[llength $picked] == 0} {
        fail $file "no corner asked for"
    }
    return $picked
}
