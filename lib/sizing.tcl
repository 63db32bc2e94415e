# Sizing dict reader and writer

namespace eval ::ilot::sizing {
    variable format 1
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5 pnp_05v5 res_xhigh_po}
    variable top_keys {format kit prefix block ports cells predictions}
    variable cell_keys {ports devices}
    variable device_keys {type role w wf nf l m pins}
    variable optional_device_keys {match stack use}
    variable instance_keys {cell pins}
    variable mos_pins {d g s b}
    variable pnp_pins {c b e}
    variable resistor_pins {r0 r1 sub}
    variable timing_keys {clock clocks_per_conversion settle accuracy}
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # Non-overlap in ps on each side of the reset slot
    variable non_overlap 500
}

# Report a fault in a sizing file and stop
proc ::ilot::sizing::fail {file message} {
    return -code error -errorcode {ILOT SIZING} "$file: $message"
}

# Return the extracted netlist of a build, which signoff extract writes beside the build folders
proc ::ilot::sizing::extracted_netlist {build block} {
    return [file join [file dirname $build] extracted $block.spice]
}

# Read a sizing file in a safe interpreter and check it
proc ::ilot::sizing::read {file} {
    if {![file exists $file]} {
        fail $file "no such sizing file"
    }
    set safe [interp create -safe]
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    if {[catch {$safe eval $text} message]} {
        interp delete $safe
        fail $file "does not evaluate as Tcl: $message"
    }
    if {![$safe eval {info exists sizing}]} {
        interp delete $safe
        fail $file "sets no variable sizing"
    }
    set sizing [$safe eval {set sizing}]
    interp delete $safe
    check $file $sizing
    return $sizing
}

# Stop unless a value is a dict holding every key
proc ::ilot::sizing::require_keys {file where value keys} {
    if {[catch {dict size $value}]} {
        fail $file "$where is not a dict"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            fail $file "$where is missing key '$key'"
        }
    }
}

# Check the structure and the device rules
proc ::ilot::sizing::check {file sizing} {
    variable format
    variable top_keys
    variable cell_keys
    variable device_keys
    require_keys $file sizing $sizing $top_keys
    if {[dict get $sizing format] != $format} {
        fail $file "format [dict get $sizing format] is not $format"
    }
    check_kit $file [dict get $sizing kit]
    set prefix [dict get $sizing prefix]
    set block [dict get $sizing block]
    if {![regexp {^[a-z][a-z0-9]*$} $prefix]} {
        fail $file "prefix '$prefix' is not a lower-case word"
    }
    if {[string first "${prefix}_" $block] != 0} {
        fail $file "block '$block' does not carry the prefix '${prefix}_'"
    }
    if {[catch {dict size [dict get $sizing predictions]}]} {
        fail $file "predictions is not a dict"
    }
    if {[catch {dict size [dict get $sizing cells]}]} {
        fail $file "cells is not a dict"
    }
    if {[dict exists $sizing timing]} {
        check_timing $file [dict get $sizing timing]
    }
    if {[dict exists $sizing corners]} {
        check_corners $file [dict get $sizing corners]
    }
    if {[dict exists $sizing wiring]} {
        check_wiring $file [dict get $sizing wiring]
    }
    set earlier {}
    dict for {cell body} [dict get $sizing cells] {
        if {[string first "${prefix}_" $cell] != 0} {
            fail $file "cell '$cell' does not carry the prefix '${prefix}_'"
        }
        require_keys $file "cell '$cell'" $body $cell_keys
        set ports [dict get $body ports]
        if {[llength $ports] == 0 || [llength [lsort -unique $ports]] != [llength $ports]} {
            fail $file "cell '$cell' has an empty or repeated port list"
        }
        if {[catch {dict size [dict get $body devices]}]} {
            fail $file "devices of '$cell' is not a dict"
        }
        dict for {name device} [dict get $body devices] {
            check_device $file $cell $name $device
        }
        check_pair $file $cell [dict get $body devices]
        set instances {}
        if {[dict exists $body instances]} {
            set instances [dict get $body instances]
            if {[catch {dict size $instances}]} {
                fail $file "instances of '$cell' is not a dict"
            }
            dict for {name instance} $instances {
                check_instance $file $sizing $earlier $cell $name $instance
            }
        }
        if {[dict size [dict get $body devices]] + [dict size $instances] == 0} {
            fail $file "cell '$cell' has no device and no instance"
        }
        lappend earlier $cell
    }
}

# Check the corners copied from the specification: the design corner and, for an OTA, the offset corner
proc ::ilot::sizing::check_corners {file corners} {
    if {[catch {dict size $corners}] || ![dict exists $corners design]} {
        fail $file "corners '$corners' is not a dict with a design corner"
    }
    dict for {key value} $corners {
        if {$key ni {design offset}} {
            fail $file "corners has unknown key '$key' (known: design offset)"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
            fail $file "corners $key '$value' is not a corner name"
        }
    }
}

# Check the wiring that the sizer counted on each named net, and where it came from
proc ::ilot::sizing::check_wiring {file wiring} {
    if {[catch {dict size $wiring}] || ![dict exists $wiring source] || ![dict exists $wiring nets]} {
        fail $file "wiring '$wiring' is not a dict with a source and nets"
    }
    if {[catch {dict size [dict get $wiring nets]}]} {
        fail $file "wiring nets is not a dict"
    }
    dict for {net value} [dict get $wiring nets] {
        if {![string is double -strict $value] || $value < 0 || $value != $value || $value == Inf} {
            fail $file "wiring of $net '$value' is not a capacitance"
        }
    }
}

# Check the conversion timing copied from the specification
#
# Times are compared in whole picoseconds, the resolution of the cmstep schedule,
# so a settle that only floating-point rounding puts under the limit is refused.
proc ::ilot::sizing::check_timing {file timing} {
    variable timing_keys
    variable decimal
    variable non_overlap
    require_keys $file timing $timing $timing_keys
    foreach key [dict keys $timing] {
        if {$key ni $timing_keys} {
            fail $file "timing has unknown key '$key' (known: $timing_keys)"
        }
    }
    # Refuse a leading zero too, because expr reads 010 as octal 8
    dict for {key value} $timing {
        if {![regexp $decimal $value] || [regexp {^[-+]?0[0-9]} $value]
                || !([expr {double($value)}] > 0 && [expr {double($value)}] < Inf)} {
            fail $file "timing $key '$value' is not a positive finite number"
        }
    }
    set clocks [dict get $timing clocks_per_conversion]
    if {![regexp {^[1-9][0-9]*$} $clocks]} {
        fail $file "timing clocks_per_conversion '$clocks' is not a whole number"
    }

    # Leave room for the non-overlap on both sides of the reset slot
    set period [expr {1e12 * $clocks / double([dict get $timing clock])}]
    if {!($period < Inf)} {
        fail $file "timing clock [dict get $timing clock] Hz gives no finite conversion period"
    }
    set period [expr {round($period)}]
    set settle [expr {round(1e12 * [dict get $timing settle])}]
    if {$settle >= $period - 2 * $non_overlap} {
        fail $file [format "timing settle %s s is not shorter than the conversion period of %g ns less %g ns of non-overlap" \
            [dict get $timing settle] [expr {$period / 1e3}] [expr {2 * $non_overlap / 1e3}]]
    }
    set accuracy [dict get $timing accuracy]
    if {$accuracy >= 0.5} {
        fail $file "timing accuracy $accuracy is not a fraction below 0.5"
    }
}

# Check one instance of another cell
proc ::ilot::sizing::check_instance {file sizing earlier cell name instance} {
    variable instance_keys
    set where "instance '$name' of '$cell'"
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail $file "$where is not named by a lower-case letter and then letters, digits or underscores"
    }
    if {[dict exists $sizing cells $cell devices $name]} {
        fail $file "$where has the name of a device of the same cell"
    }
    require_keys $file $where $instance $instance_keys
    set placed [dict get $instance cell]
    if {$placed eq $cell} {
        fail $file "$where places its own cell"
    }
    if {![dict exists $sizing cells $placed]} {
        fail $file "$where places unknown cell '$placed'"
    }
    if {$placed ni $earlier} {
        fail $file "$where places '$placed', which must come before '$cell' in cells"
    }

    # Connect each port of the placed cell exactly once
    set ports [dict get $sizing cells $placed ports]
    set pins [dict get $instance pins]
    if {[catch {llength $pins} count] || $count % 2 != 0} {
        fail $file "$where has pins that are not port and net pairs"
    }
    set connected [lmap {port net} $pins {set port}]
    if {[lsort $connected] ne [lsort $ports]} {
        fail $file "$where must connect each port of '$placed' exactly once ($ports), not {$connected}"
    }
    foreach {port net} $pins {
        if {![regexp {^[A-Za-z0-9_]+$} $net]} {
            fail $file "$where has net '$net' on port $port, not made of letters, digits and underscores"
        }
    }
}

# Check that the kit lies under PDK_ROOT
proc ::ilot::sizing::check_kit {file kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail $file "PDK_ROOT is not set, so kit '$kit' can't be found"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) $kit libs.tech]]} {
        fail $file "kit '$kit' is not installed under $env(PDK_ROOT)"
    }
}

# Check one device entry
proc ::ilot::sizing::check_device {file cell name device} {
    variable devices
    variable device_keys
    variable mos_pins
    variable pnp_pins
    variable resistor_pins
    variable optional_device_keys
    set where "device '$name' of '$cell'"
    require_keys $file $where $device $device_keys
    foreach key $optional_device_keys {
        if {[dict exists $device $key] && ![regexp {^[A-Za-z0-9_]+$} [dict get $device $key]]} {
            fail $file "$where has $key '[dict get $device $key]', not a word"
        }
    }
    set type [dict get $device type]
    if {$type ni $devices} {
        fail $file "$where has unknown device type '$type' (known: $devices)"
    }
    foreach key {w wf l} {
        set value [dict get $device $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail $file "$where has $key '$value', not a positive number"
        }
    }
    foreach key {nf m} {
        set value [dict get $device $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail $file "$where has $key '$value', not a whole number of one or more"
        }
    }
    set total [expr {[dict get $device wf] * [dict get $device nf]}]
    if {abs($total - [dict get $device w]) > 1e-6 * $total} {
        fail $file "$where has w [dict get $device w], but wf times nf is $total"
    }
    set expected [dict get [dict create nfet_g5v0d10v5 $mos_pins pfet_g5v0d10v5 $mos_pins pnp_05v5 $pnp_pins res_xhigh_po $resistor_pins] $type]
    set pins [dict get $device pins]
    if {[catch {dict keys $pins} names] || [lsort $names] ne [lsort $expected]} {
        fail $file "$where must connect exactly the pins $expected"
    }
    if {$type eq "res_xhigh_po" && [dict get $device w] < 0.35} {
        fail $file "$where has w [dict get $device w], under the 0.35 um minimum of $type"
    }
    if {$type in {nfet_g5v0d10v5 pfet_g5v0d10v5}} {
        if {[dict get $device l] < 0.5} {
            fail $file "$where has l [dict get $device l], under the 0.5 um minimum of $type"
        }
        if {[dict get $device wf] < 0.42} {
            fail $file "$where has finger width [dict get $device wf], under the 0.42 um minimum"
        }
    }
}

# Check the finger counts of matched groups
proc ::ilot::sizing::check_pair {file cell devices} {
    set pair {}
    dict for {name device} $devices {
        set role [dict get $device role]
        set nf [dict get $device nf]
        if {$role eq "pair"} {
            lappend pair $name
            if {$nf % 4 != 0} {
                fail $file "pair device '$name' of '$cell' has $nf fingers, not a multiple of four for the ABBA over BAAB array"
            }
        } elseif {[dict exists $device match] && $nf % 2 != 0} {
            fail $file "matched device '$name' of '$cell' has $nf fingers, not an even count"
        }
    }
    if {[llength $pair] ni {0 2}} {
        fail $file "'$cell' has [llength $pair] pair devices, not two"
    }
    if {[llength $pair] == 2} {
        lassign $pair first second
        foreach key {type w wf nf l m} {
            if {[dict get $devices $first $key] != [dict get $devices $second $key]} {
                fail $file "pair devices '$first' and '$second' of '$cell' differ in $key"
            }
        }
    }
}

# Return the names of a cell's devices with a role, in name order
proc ::ilot::sizing::devices_with_role {sizing cell role} {
    set names {}
    dict for {name device} [dict get $sizing cells $cell devices] {
        if {[dict get $device role] eq $role} {
            lappend names $name
        }
    }
    return [lsort $names]
}

# Guess each port's direction from the pins it drives
proc ::ilot::sizing::port_directions {sizing cell} {
    set body [dict get $sizing cells $cell]
    set directions {}
    foreach port [dict get $body ports] {
        set uses {}
        set diode 0
        dict for {name device} [dict get $body devices] {
            set pins [dict get $device pins]
            dict for {pin net} $pins {
                if {$net eq $port} {
                    lappend uses $pin
                }
            }
            if {[dict exists $pins d] && [dict get $pins d] eq $port && [dict get $pins g] eq $port} {
                set diode 1
            }
        }

        # Take a placed cell's port as a gate, drain or source of the same direction
        dict for {name instance} [instances $body] {
            set inner [port_directions $sizing [dict get $instance cell]]
            foreach {pin net} [dict get $instance pins] {
                if {$net eq $port} {
                    lappend uses [dict get {in g out d inout s} [dict get $inner $pin]]
                }
            }
        }
        set uses [lsort -unique $uses]

        # A diode-connected device on a port takes a bias current in
        if {$uses eq "g" || ($diode && "s" ni $uses && "b" ni $uses)} {
            dict set directions $port in
        } elseif {"d" in $uses && "s" ni $uses && "b" ni $uses} {
            dict set directions $port out
        } else {
            dict set directions $port inout
        }
    }
    return $directions
}

# Give each port its use: power on a pfet's body, ground on an nfet's body or a PNP's collector, analog otherwise
proc ::ilot::sizing::port_uses {sizing cell} {
    set body [dict get $sizing cells $cell]
    set inner {}
    dict for {name instance} [instances $body] {
        dict set inner $name [port_uses $sizing [dict get $instance cell]]
    }
    set uses {}
    foreach port [dict get $body ports] {
        set supplies {}
        dict for {name device} [dict get $body devices] {
            set type [dict get $device type]
            dict for {pin net} [dict get $device pins] {
                if {$net ne $port} continue
                if {$pin eq "b" && [string match pfet_* $type]} {
                    lappend supplies power
                } elseif {($pin eq "b" && [string match nfet_* $type]) || ($pin eq "c" && [string match pnp_* $type])} {
                    lappend supplies ground
                }
            }
        }

        # Take a placed cell's supply port as the same supply
        dict for {name instance} [instances $body] {
            foreach {pin net} [dict get $instance pins] {
                if {$net eq $port && [dict get $inner $name $pin] ne "analog"} {
                    lappend supplies [dict get $inner $name $pin]
                }
            }
        }
        set supplies [lsort -unique $supplies]
        if {[llength $supplies] > 1} {
            return -code error "port '$port' of '$cell' is both power and ground"
        }
        dict set uses $port [expr {$supplies eq "" ? "analog" : $supplies}]
    }
    return $uses
}

# Return a cell's instances, none when it has no instances key
proc ::ilot::sizing::instances {body} {
    if {[dict exists $body instances]} {
        return [dict get $body instances]
    }
    return {}
}

# Return the cells that hold an input pair
proc ::ilot::sizing::pair_cells {sizing} {
    set cells {}
    dict for {cell body} [dict get $sizing cells] {
        if {[llength [devices_with_role $sizing $cell pair]] == 2} {
            lappend cells $cell
        }
    }
    return $cells
}

# Write a sizing dict to a file, through a temporary file
proc ::ilot::sizing::write {file sizing title} {
    check $file $sizing
    file mkdir [file dirname $file]
    set partial $file.partial
    set channel [open $partial w]
    puts $channel "# $title"
    puts $channel "set sizing [list $sizing]"
    close $channel
    file rename -force $partial $file
}
