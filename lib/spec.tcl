# Specification file reader

namespace eval ::ilot::spec {
    variable commands {prefix block kit ports topology condition corner limit timing sweep target search}
    variable topologies {folded_cascode delta_vbe}
    # Most candidates that one search may hold
    variable most_candidates 256
    variable tolerance 1e-12
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable word {^[A-Za-z][A-Za-z0-9_]*$}
    variable building {}
    variable current_line 0
    variable here [file normalize [file dirname [info script]]]
}

# Load the kit check and the limits reader unless already loaded
foreach library {sizing limits} {
    if {[info commands ::ilot::${library}::read] eq ""} {
        source [file join [file dirname [file normalize [info script]]] $library.tcl]
    }
}

# Report a fault in a specification file and stop
proc ::ilot::spec::fail {file message} {
    return -code error -errorcode {ILOT SPEC} "$file: $message"
}

# Refuse a declaration from inside the safe interpreter
proc ::ilot::spec::refuse {message} {
    return -code error -errorcode {ILOT SPEC} $message
}

# Read a specification file into a dict
proc ::ilot::spec::read {file} {
    variable building
    if {![file isfile $file]} {
        fail $file "no such specification file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    # Evaluate one command at a time to name the line of a fault
    set building {conditions {} corners {} limits {} targets {} lines {}}
    set safe [interpreter]
    try {
        set command ""
        set number 0
        foreach line [split $text \n] {
            incr number
            if {$command eq ""} {
                set first $number
            }
            append command $line \n
            if {[info complete $command]} {
                evaluate $file $safe $first $command
                set command ""
            }
        }

        # Evaluate an unfinished last command for Tcl's own message
        if {$command ne ""} {
            evaluate $file $safe $first $command
        }
    } finally {
        interp delete $safe
    }
    return [complete $file $building]
}

# Make a safe interpreter that knows the specification commands only
proc ::ilot::spec::interpreter {} {
    variable commands
    set safe [interp create -safe]

    # Hide the built-in commands and delete their namespaces too, so that set, expr or a qualified name like ::tcl::string::map fail like exec
    set builtins [$safe eval {info commands}]
    set spaces [$safe eval {namespace children ::}]
    foreach command $builtins {
        interp hide $safe $command
    }
    foreach space $spaces {
        interp invokehidden $safe namespace delete $space
    }

    # Add the declarations
    foreach command $commands {
        interp alias $safe $command {} ::ilot::spec::declare_$command
    }
    return $safe
}

# Evaluate one command and name its line on a fault
proc ::ilot::spec::evaluate {file safe line script} {
    variable commands
    variable current_line $line
    if {![catch {$safe eval $script} message options]} {
        return
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 2] eq {TCL LOOKUP COMMAND}} {
        set message "unknown command '[lindex $code 3]' (known: $commands)"
    }
    fail $file "line $line: $message"
}

# Check a number
proc ::ilot::spec::number {what value} {
    variable decimal
    if {![regexp $decimal $value]} {
        refuse "$what '$value' is not a number"
    }
    return $value
}

# Check a name
proc ::ilot::spec::name {what value} {
    variable word
    if {![regexp $word $value]} {
        refuse "$what '$value' is not a name"
    }
    return $value
}

# Parse -key value pairs against the allowed keys
proc ::ilot::spec::options {what words allowed} {
    variable word
    if {[llength $words] % 2} {
        refuse "$what: options must come in -key value pairs"
    }
    set result {}
    foreach {key value} $words {
        set option [string range $key 1 end]
        set known [expr {$allowed eq "*" ? [regexp $word $option] : $option in $allowed}]
        if {[string index $key 0] ne "-" || !$known} {
            refuse "$what: unknown option '$key'"
        }
        if {[dict exists $result $option]} {
            refuse "$what: option $key given twice"
        }
        dict set result $option $value
    }
    return $result
}

# Stop unless every required option is given
proc ::ilot::spec::require {what options required} {
    foreach option $required {
        if {![dict exists $options $option]} {
            refuse "$what: -$option is missing"
        }
    }
}

# Set a part that may be given once only, keeping its line
proc ::ilot::spec::once {part value} {
    variable building
    variable current_line
    if {[dict exists $building $part]} {
        refuse "$part given twice"
    }
    dict set building $part $value
    dict set building lines $part $current_line
}

# Add a named entry to a part, once only, keeping its line
proc ::ilot::spec::entry {part kind name value} {
    variable building
    variable current_line
    if {[dict exists $building $part $name]} {
        refuse "$kind $name given twice"
    }
    dict set building $part $name $value
    dict set building lines "$kind $name" $current_line
}

# Refuse a length that no MOS device can draw
proc ::ilot::spec::length {what value} {
    set least [least_length]
    if {$value < $least} {
        refuse "$what $value is under $least um, the least length of any MOS device"
    }
}

# Return the least length of any MOS device, in um
proc ::ilot::spec::least_length {} {
    variable here
    if {[info commands ::ilot::lut::least_length] eq ""} {
        uplevel #0 [list source [file join $here lut.tcl]]
    }
    set lengths [lmap device [dict keys $::ilot::lut::devices] {::ilot::lut::least_length $device}]
    return [tcl::mathfunc::min {*}$lengths]
}

# Declare the prefix
proc ::ilot::spec::declare_prefix {name} {
    if {![regexp {^[a-z][a-z0-9]*$} $name]} {
        refuse "prefix '$name' is not a lower-case word"
    }
    once prefix $name
}

# Declare the block
proc ::ilot::spec::declare_block {name} {
    once block [name block $name]
}

# Declare the kit
proc ::ilot::spec::declare_kit {name} {
    once kit [name kit $name]
}

# Declare the ports
proc ::ilot::spec::declare_ports {list} {
    if {[catch {llength $list} count] || $count == 0} {
        refuse "ports must be a list of one or more names"
    }
    foreach port $list {
        name port $port
    }
    if {[llength [lsort -unique $list]] != $count} {
        refuse "ports '$list' repeat a name"
    }
    once ports $list
}

# Declare a condition of every corner
proc ::ilot::spec::declare_condition {name value} {
    name condition $name
    entry conditions condition $name [number "condition $name" $value]
}

# Declare a corner
proc ::ilot::spec::declare_corner {name args} {
    name corner $name
    set what "corner $name"
    set options [options $what $args {process vdd temp}]
    require $what $options {process vdd temp}
    name "$what process" [dict get $options process]
    set corner [dict create process [dict get $options process]]
    foreach key {vdd temp} {
        dict set corner $key [number "$what -$key" [dict get $options $key]]
    }
    entry corners corner $name $corner
}

# Declare a limit
proc ::ilot::spec::declare_limit {name args} {
    name limit $name
    set what "limit $name"

    # Take the -stretch flag out before the -key value pairs
    set flags [lsearch -all -exact $args -stretch]
    if {[llength $flags] > 1} {
        refuse "$what: option -stretch given twice"
    }
    set stretch [llength $flags]
    set options [options $what [lsearch -all -inline -not -exact $args -stretch] {min max unit}]

    require $what $options unit
    if {![dict exists $options min] && ![dict exists $options max]} {
        refuse "$what: needs -min, -max or both"
    }
    set limit {}
    foreach key {min max} {
        if {[dict exists $options $key]} {
            dict set limit $key [number "$what -$key" [dict get $options $key]]
        }
    }
    if {[dict exists $limit min] && [dict exists $limit max] && [dict get $limit min] > [dict get $limit max]} {
        refuse "$what: -min [dict get $limit min] exceeds -max [dict get $limit max]"
    }
    if {[string trim [dict get $options unit]] eq ""} {
        refuse "$what: -unit is empty"
    }
    dict set limit unit [dict get $options unit]
    dict set limit stretch $stretch
    entry limits limit $name $limit
}

# Declare the block's topology
proc ::ilot::spec::declare_topology {name} {
    variable topologies
    if {$name ni $topologies} {
        refuse "topology '$name' is not one of [join $topologies {, }]"
    }
    once topology $name
}

# Declare the temperature sweep of the benches and the trim point
proc ::ilot::spec::declare_sweep {args} {
    set keys {from to step trim}
    set options [options sweep $args $keys]
    require sweep $options $keys
    set sweep {}
    foreach key $keys {
        dict set sweep $key [number "sweep -$key" [dict get $options $key]]
    }
    dict with sweep {}
    if {$step <= 0 || $to <= $from} {
        refuse "sweep runs from $from to $to C in steps of $step, not upwards"
    }
    if {abs(($to - $from) / double($step) - round(($to - $from) / double($step))) > 1e-9} {
        refuse "sweep steps of $step C do not divide $from to $to C"
    }
    if {$trim < $from || $trim > $to} {
        refuse "sweep -trim $trim lies outside $from to $to C"
    }
    once sweep $sweep
}

# Declare the conversion timing
proc ::ilot::spec::declare_timing {args} {
    set keys {clock clocks_per_conversion settle accuracy}
    set options [options timing $args $keys]
    require timing $options $keys
    set timing {}
    foreach key $keys {
        set value [number "timing -$key" [dict get $options $key]]
        if {$value <= 0} {
            refuse "timing -$key $value is not above zero"
        }
        dict set timing $key $value
    }
    if {![string is integer -strict [dict get $timing clocks_per_conversion]]} {
        refuse "timing -clocks_per_conversion [dict get $timing clocks_per_conversion] is not a whole number"
    }
    if {[dict get $timing accuracy] >= 1} {
        refuse "timing -accuracy [dict get $timing accuracy] is not a fraction below one"
    }
    once timing $timing
}

# Declare a sizing target
proc ::ilot::spec::declare_target {name args} {
    name target $name
    set what "target $name"
    set options [options $what $args *]
    if {[dict size $options] == 0} {
        refuse "$what: has no -key value pair"
    }

    # Allow a corner name as the one value that is not a number, and hold every gate length to the devices' least
    dict for {key value} $options {
        if {$key eq "corner"} {
            name "$what -corner" $value
        } else {
            number "$what -$key" $value
        }
        if {$key eq "l" || [string match *_l $key]} {
            length "$what -$key" $value
        }
    }
    entry targets target $name $options
}

# Declare the grid of the sizer's search, each option a list of values
proc ::ilot::spec::declare_search {args} {
    variable most_candidates
    set keys {pair_l pair_gm_id pair_area fold_l unit_current full}

    # Refuse the old tail axis by name, because the sizer now makes its own from the rows
    if {"-tail_scale" in $args} {
        refuse "search -tail_scale is no longer read: the sizer steps the tail current in whole units from the least\
            current that the settling and UGB rows need up to what the supply row allows, so remove it"
    }
    set options [options search $args $keys]
    set grid {}
    set count 1
    foreach key $keys {
        if {![dict exists $options $key]} {
            continue
        }
        set values [dict get $options $key]
        if {[catch {llength $values} size] || $size == 0} {
            refuse "search -$key must be a list of one or more numbers"
        }
        foreach value $values {
            if {[number "search -$key" $value] <= 0} {
                refuse "search -$key $value is not above zero"
            }
            if {[string match *_l $key]} {
                length "search -$key" $value
            }
        }
        if {[llength [lsort -unique -real $values]] != $size} {
            refuse "search -$key '$values' repeats a value"
        }
        dict set grid $key $values
        if {$key ne "full"} {
            set count [expr {$count * $size}]
        }
    }
    if {[dict exists $grid full]} {
        set full [dict get $grid full]
        if {[llength $full] != 1 || ![string is integer -strict $full]} {
            refuse "search -full '$full' is not one whole number"
        }
    }
    if {$count > $most_candidates} {
        refuse "search holds $count candidates, more than the $most_candidates that one search may try"
    }
    once search $grid
}

# Check the parts that need the whole file
proc ::ilot::spec::complete {file building} {
    foreach part {prefix block kit ports} {
        if {![dict exists $building $part]} {
            fail $file "has no $part"
        }
    }
    if {[dict size [dict get $building corners]] == 0} {
        fail $file "has no corner"
    }
    if {![dict exists $building topology]} {
        dict set building topology folded_cascode
    }
    switch -- [dict get $building topology] {
        folded_cascode {
            if {![dict exists $building timing]} {
                fail $file "has no timing"
            }
        }
        delta_vbe {
            if {![dict exists $building sweep]} {
                fail $file "has no sweep, which a delta_vbe sensor needs"
            }
            dict set building timing {}
        }
    }

    set prefix [dict get $building prefix]
    set block [dict get $building block]
    if {[string first "${prefix}_" $block] != 0} {
        fail $file "block '$block' does not carry the prefix '${prefix}_'"
    }
    ::ilot::sizing::check_kit $file [dict get $building kit]

    # Check that a target's corner is declared
    dict for {target options} [dict get $building targets] {
        if {[dict exists $options corner] && ![dict exists $building corners [dict get $options corner]]} {
            fail [place $file $building "target $target"] "target $target names corner '[dict get $options corner]', which is not declared"
        }
    }

    # Put the parts in their usual order
    set spec {}
    foreach part {prefix block kit ports topology conditions corners limits timing targets} {
        dict set spec $part [dict get $building $part]
    }
    foreach part {sweep search} {
        if {[dict exists $building $part]} {
            dict set spec $part [dict get $building $part]
        }
    }
    dict set spec lines [dict get $building lines]
    return $spec
}

# Return a file with the line of one declaration of its specification, such as "target tail", when the line is known
proc ::ilot::spec::place {file spec declaration} {
    if {[dict exists $spec lines $declaration]} {
        return "$file: line [dict get $spec lines $declaration]"
    }
    return $file
}

# Refuse a specification of another topology than the sizer's, naming the command that sizes it
proc ::ilot::spec::require_topology {file spec topology} {
    set found [dict get $spec topology]
    if {$found eq $topology} {
        return
    }
    set commands {folded_cascode ota delta_vbe tsense}
    set usage "tclsh ilot.tcl size [dict get $commands $found] -spec $file -topology $found -out build/[dict get $spec block]"
    if {[dict exists $spec lines topology]} {
        fail [place $file $spec topology] "the specification's topology is $found, not $topology, so size it with `$usage`"
    }
    fail $file "the specification has no topology line, so its topology is $found, not $topology; size it with `$usage`"
}

# Refuse a specification that lacks a target that a sizer reads, naming the line of the target when it is declared
proc ::ilot::spec::require_targets {file spec topology needed} {
    dict for {target keys} $needed {
        if {![dict exists $spec targets $target]} {
            fail $file "has no target $target, which the $topology sizer needs (-[join $keys { -}])"
        }
        foreach key $keys {
            if {![dict exists $spec targets $target $key]} {
                fail [place $file $spec "target $target"] "target $target has no -$key, which the $topology sizer needs"
            }
        }
    }
}

# Compare two values, numbers within the relative tolerance
proc ::ilot::spec::same {first second} {
    variable decimal
    variable tolerance
    if {![regexp $decimal $first] || ![regexp $decimal $second]} {
        return [string equal $first $second]
    }
    expr {abs($first - $second) <= $tolerance * max(abs($first), abs($second))}
}

# Return a value of a dict, or none
proc ::ilot::spec::value {table key} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return none
}

# Return the rows of an array of tables, named, with a fault line for each unnamed or repeated row
proc ::ilot::spec::rows {limits key faultsVar} {
    upvar 1 $faultsVar faults
    set rows {}
    if {![dict exists $limits $key]} {
        return $rows
    }
    set index 0
    foreach row [dict get $limits $key] {
        incr index
        if {[catch {dict size $row}] || ![dict exists $row name]} {
            lappend faults "\[\[$key\]\] number $index: limits file row has no name"
        } elseif {[dict exists $rows [dict get $row name]]} {
            lappend faults "\[\[$key\]\] [dict get $row name]: limits file repeats the row"
        } else {
            dict set rows [dict get $row name] $row
        }
    }
    return $rows
}

# Compare a specification with a locked limits file
proc ::ilot::spec::check_limits {spec specfile limitsfile} {
    set limits [::ilot::limits::read $limitsfile]
    set faults {}

    # Compare the corners and their order
    set ours [dict get $spec corners]
    set theirs [rows $limits corner faults]
    dict for {name corner} $ours {
        if {![dict exists $theirs $name]} {
            lappend faults "corner $name: spec has process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp], limits file has none"
        }
    }
    dict for {name row} $theirs {
        if {![dict exists $ours $name]} {
            lappend faults "corner $name: spec has none, limits file has process [value $row process] vdd [value $row vdd] temp [value $row temp]"
            continue
        }
        foreach key {process vdd temp} {
            set our [dict get $ours $name $key]
            set their [value $row $key]
            if {![same $our $their]} {
                lappend faults "corner $name $key: spec $our, limits file $their"
            }
        }
    }
    set common {}
    foreach name [dict keys $ours] {
        if {[dict exists $theirs $name]} {
            lappend common $name
        }
    }
    set order {}
    foreach name [dict keys $theirs] {
        if {[dict exists $ours $name]} {
            lappend order $name
        }
    }
    if {$common ne $order} {
        lappend faults "corner order: spec {$common}, limits file {$order}"
    }

    # Compare every corner's params with the conditions
    set conditions [dict get $spec conditions]
    dict for {corner row} $theirs {
        set params {}
        if {[dict exists $row params]} {
            set params [dict get $row params]
        }
        if {[catch {dict size $params}]} {
            lappend faults "corner $corner params: limits file has '$params', not a table"
            continue
        }
        foreach name [lsort -unique [concat [dict keys $conditions] [dict keys $params]]] {
            set our [value $conditions $name]
            set their [value $params $name]
            if {![same $our $their]} {
                lappend faults "condition $name at corner $corner: spec $our, limits file $their"
            }
        }
    }

    # Compare the limits with the spec rows
    set ours [dict get $spec limits]
    set theirs [rows $limits spec faults]
    dict for {name limit} $ours {
        if {![dict exists $theirs $name]} {
            lappend faults "limit $name: spec has it, limits file has no row"
        }
    }
    dict for {name row} $theirs {
        if {![dict exists $ours $name]} {
            lappend faults "limit $name: spec has none, limits file has a row"
            continue
        }
        foreach key {min max unit} {
            set our [value [dict get $ours $name] $key]
            set their [value $row $key]
            if {![same $our $their]} {
                lappend faults "limit $name $key: spec $our, limits file $their"
            }
        }
        set our [expr {[dict get $ours $name stretch] ? "true" : "false"}]
        set their false
        if {[dict exists $row stretch]} {
            set their [dict get $row stretch]
        }
        if {![string is boolean -strict $their]} {
            lappend faults "limit $name stretch: spec $our, limits file '$their', not a boolean"
        } elseif {$our ne ($their ? "true" : "false")} {
            lappend faults "limit $name stretch: spec $our, limits file $their"
        }
    }

    if {[llength $faults]} {
        fail $specfile "disagrees with $limitsfile:\n  [join $faults "\n  "]"
    }
    puts "$specfile agrees with $limitsfile: [dict size [dict get $spec corners]] corners, [dict size $conditions] conditions, [dict size $ours] limit rows"
}
