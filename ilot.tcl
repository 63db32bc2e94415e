# ilot-sizer command line

set ilot_root [file dirname [file normalize [info script]]]
foreach source {sizing placement guard_ring xschem spec op lut pins bench report library} {
    source [file join $ilot_root lib $source.tcl]
}
foreach source {sizer model} {
    source [file join $ilot_root topologies folded_cascode $source.tcl]
}

set ilot_usage {
    {lut    "lut build -specs {specs/*.tcl} -out luts/ ?-jobs N? | lut build -device D -L {0.5 0.8 1.2} -corners {tt ss ff} ?-finger_width W? -out luts/ ?-jobs N? | lut build -device D -finger_width W -L {0.5 0.8 1.2} -tables {tt_27 ss_0 ss_85} -out luts/ ?-jobs N? | lut compare DIR_A DIR_B" ""}
    {size   "size ota -spec S -topology folded_cascode -out build/B ?-luts luts? ?-wiring build/B/wiring.tcl? | size tsense -spec S -topology delta_vbe -out build/B ?-luts luts?" ""}
    {wiring "wiring converge -spec S -out build/B | wiring estimate build/B" ""}
    {emit   "emit xschem build/B | emit model build/B" ""}
    {check  "check sizing FILE | check guard_ring build/B | check pins build/B | check spec SPEC LIMITS | check library OUT.gds build/A ?build/B ...? | check model build/B" ""}
    {op     "op build/B ?-corners {the sizing's offset and design corners}? ?-limits signoff/B.limits.toml?" ""}
    {bench  "bench build/B ?-corners {every corner of the limits file}? -mc N -seed S ?-limits signoff/B.limits.toml? ?-benches {the topology's own}? ?-jobs N? ?-schematic?" ""}
    {report "report build/B ?-check?" ""}
}

# Print the usage lines
proc ilot_usage {{channel stderr}} {
    global ilot_usage
    puts $channel "usage:"
    foreach entry $ilot_usage {
        lassign $entry command line state
        set note [expr {$state eq "" ? "" : "   ($state)"}]
        puts $channel "  tclsh ilot.tcl $line$note"
    }
}

# Check the guard ring of every drawn pair cell of a build
proc ilot_check_guard_ring {build} {
    set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
    set checked 0
    foreach cell [::ilot::sizing::pair_cells $sizing] {
        set first [lindex [::ilot::sizing::devices_with_role $sizing $cell pair] 0]
        set net [dict get $sizing cells $cell devices $first pins b]
        set flat [file join $build layout ${cell}_flat.mag]
        lassign [::ilot::guard_ring::check $flat $net] devices ring
        puts "guard ring of $cell: closed around $devices device shapes, $ring ring shapes, labelled $net"
        incr checked
    }
    if {$checked == 0} {
        return -code error "[file join $build sizing.tcl]: no pair cell to check"
    }
}

# Print the floorplan estimate of a build's named nets beside its extracted netlist, when there is one
proc ilot_wiring_estimate {build} {
    set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
    set estimate [::ilot::wiring::estimate $sizing]
    set netlist [::ilot::sizing::extracted_netlist $build [dict get $sizing block]]
    set extracted {}
    if {[file isfile $netlist]} {
        set extracted [::ilot::wiring::extracted $netlist]
    }
    puts [format "%-8s %12s %14s %8s" net "estimate fF" "extracted fF" error]
    dict for {net cap} $estimate {
        if {[dict exists $extracted $net]} {
            set drawn [dict get $extracted $net]
            puts [format "%-8s %12.1f %14.1f %+7.1f %%" $net [expr {$cap * 1e15}] [expr {$drawn * 1e15}] [expr {100 * ($cap - $drawn) / $drawn}]]
        } else {
            puts [format "%-8s %12.1f %14s %8s" $net [expr {$cap * 1e15}] - -]
        }
    }
}

# Run one command
proc ilot_main {arguments} {
    global ilot_usage
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        emit {
            if {[lindex $rest 0] ni {xschem model} || [llength $rest] != 2} {
                return -code error "usage: tclsh ilot.tcl [lindex [lsearch -inline -index 0 $ilot_usage emit] 1]"
            }
            if {[lindex $rest 0] eq "model"} {
                ::ilot::model::emit [lindex $rest 1]
            } else {
                set here [file normalize [pwd]]
                foreach netlist [::ilot::xschem::emit [lindex $rest 1]] {
                    set stem [file rootname $netlist]
                    set kinds [lmap extension {sch sym spice} {expr {[file exists $stem.$extension] ? $extension : [continue]}}]
                    if {[string first $here/ $stem] == 0} {
                        set stem [string range $stem [string length $here/] end]
                    }
                    puts "emit xschem: wrote $stem.{[join $kinds ,]}"
                }
            }
        }
        check {
            lassign $rest what target limits
            set count [llength $rest]
            if {$what eq "library" ? $count < 3 : $count != ($what eq "spec" ? 3 : 2)} {
                return -code error "usage: tclsh ilot.tcl [lindex [lsearch -inline -index 0 $ilot_usage check] 1]"
            }
            switch -- $what {
                sizing {
                    ::ilot::sizing::read $target
                    puts "$target: sizing dict is well formed"
                }
                guard_ring {
                    ilot_check_guard_ring $target
                }
                pins {
                    ::ilot::pins::check $target
                }
                spec {
                    ::ilot::spec::check_limits [::ilot::spec::read $target] $target $limits
                }
                library {
                    ::ilot::library::check $target [lrange $rest 2 end]
                }
                model {
                    ::ilot::model::check $target
                }
                default {
                    return -code error "unknown check '$what' (known: sizing, guard_ring, pins, spec, library)"
                }
            }
        }
        size {
            if {[lindex $rest 0] eq "tsense"} {
                source [file join $::ilot_root topologies delta_vbe sizer.tcl]
                ::ilot::tsense::main [lrange $rest 1 end]
            } else {
                ::ilot::ota::main $rest
            }
        }
        wiring {
            switch -- [lindex $rest 0] {
                converge {
                    if {[llength $rest] != 5 || [lindex $rest 1] ne "-spec" || [lindex $rest 3] ne "-out"} {
                        return -code error "usage: tclsh ilot.tcl [lindex [lsearch -inline -index 0 $ilot_usage wiring] 1]"
                    }
                    ::ilot::wiring::converge [lindex $rest 2] [lindex $rest 4]
                }
                estimate {
                    if {[llength $rest] != 2} {
                        return -code error "usage: tclsh ilot.tcl [lindex [lsearch -inline -index 0 $ilot_usage wiring] 1]"
                    }
                    ilot_wiring_estimate [lindex $rest 1]
                }
                default {
                    return -code error "usage: tclsh ilot.tcl [lindex [lsearch -inline -index 0 $ilot_usage wiring] 1]"
                }
            }
        }
        bench {
            ::ilot::bench::main $rest
        }
        report {
            ::ilot::report::main $rest
        }
        op {
            set usage "usage: tclsh ilot.tcl [lindex [lsearch -inline -index 0 $ilot_usage op] 1]"
            set build [lindex $rest 0]
            if {$build eq "" || [string index $build 0] eq "-"} {
                return -code error $usage
            }
            set words {}
            set limits ""
            set option ""
            set given {}
            foreach word [lrange $rest 1 end] {
                if {$word in {-corners -limits} && $word ni $given} {
                    set option $word
                    lappend given $word
                } elseif {$option eq "-corners"} {
                    lappend words $word
                } elseif {$option eq "-limits" && $limits eq ""} {
                    set limits $word
                } else {
                    return -code error "unexpected '$word'; $usage"
                }
            }

            # Take the braces of the usage line too, which a shell hands on inside two words
            set corners [string trim [join $words " "]]
            if {[string match "\{*\}" $corners]} {
                set corners [string range $corners 1 end-1]
            }
            if {("-corners" in $given && ![regexp {^[A-Za-z0-9_ ]+$} $corners]) || ("-limits" in $given && $limits eq "")} {
                return -code error $usage
            }
            ::ilot::op::main $build $corners $limits
        }
        lut {
            switch -- [lindex $rest 0] {
                build {
                    ::ilot::lut::build {*}[lrange $rest 1 end]
                }
                compare {
                    if {[llength $rest] != 3} {
                        return -code error "usage: $::ilot::lut::usage_compare"
                    }
                    ::ilot::lut::compare [lindex $rest 1] [lindex $rest 2]
                }
                default {
                    return -code error [::ilot::lut::usage]
                }
            }
        }
        help - "" {
            ilot_usage stdout
        }
        default {
            foreach entry $ilot_usage {
                lassign $entry name line state
                if {$name eq $command} {
                    return -code error "'$command' is $state: tclsh ilot.tcl $line"
                }
            }
            ilot_usage
            return -code error "unknown command '$command'"
        }
    }
}

if {[catch {ilot_main $argv} message]} {
    puts stderr "ilot: $message"
    exit 1
}
