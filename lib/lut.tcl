# gm/ID lookup tables

namespace eval ::ilot::lut {
    variable here [file normalize [file dirname [info script]]]
    variable root [file dirname $here]
    variable kit sky130A
    variable library [file join libs.tech combined sky130.lib.spice]
    variable runs [file join $root build lut_runs]

    # Devices, with the sign that turns table voltages into node voltages and the least drawn length in um
    variable devices {
        nfet_g5v0d10v5 {model sky130_fd_pr__nfet_g5v0d10v5 sign 1 least_l 0.5}
        pfet_g5v0d10v5 {model sky130_fd_pr__pfet_g5v0d10v5 sign -1 least_l 0.5}
    }

    # Grid
    variable vgs_start 0.30
    variable vgs_stop 2.20
    variable vgs_step 0.05
    variable vds_grid {0.02 0.05 0.1 0.2 0.35 0.5 0.8 1.2 1.8 2.6}
    variable vds_step 0.6
    variable vsb_grid {0 0.4 0.8 1.2}

    variable columns {l vgs vds vsb id_w gm_id gm_gds cgg_w cdd_w vth vdsat sid svgs}
    variable quantities {id_w gm_id gm_gds cgg_w cdd_w vth vdsat sid svgs}
    variable saved {id gm gds cgg capbd cgdo cgd vth vdsat}
    variable tolerance 1e-9

    # Mismatch samples, each its own instance of every length
    variable samples 16
    variable seed 11
    variable sample_saved {id gm}

    variable usage_specs "tclsh ilot.tcl lut build -specs {specs/*.tcl} -out luts/ ?-jobs N?"
    variable usage_single "tclsh ilot.tcl lut build -device D -finger_width W -L {0.5 0.8 1.2} -tables {tt_27 ss_0 ss_85} -out luts/ ?-jobs N?"
    variable usage_corners "tclsh ilot.tcl lut build -device D -L {0.5 0.8 1.2} -corners {tt ss ff} ?-finger_width W? -out luts/ ?-jobs N?"
    variable usage_compare "tclsh ilot.tcl lut compare DIR_A DIR_B"
    variable usage_pnp "tclsh ilot.tcl lut build -device pnp_05v5 -processes {tt ss ff} -temps {0 5 70} -out luts/ ?-jobs N?"

    # Start times of the running sweeps, the rows read from the finished ones and the reads still waiting, by pool index
    variable begun
    variable read
    variable waiting
}

# Load the run pool unless already loaded
if {[info commands ::ilot::run::pool] eq ""} {
    source [file join $::ilot::lut::here run.tcl]
}

# Report a fault and stop, naming the file at fault
proc ::ilot::lut::fail {file message} {
    return -code error -errorcode {ILOT LUT} "$file: $message"
}

# Return the usage of the lut command
proc ::ilot::lut::usage {} {
    variable usage_specs
    variable usage_corners
    variable usage_single
    variable usage_pnp
    variable usage_compare
    return "usage: $usage_specs | $usage_corners | $usage_single | $usage_pnp | $usage_compare"
}

# Return the gate voltages of the sweep
proc ::ilot::lut::vgs_grid {} {
    variable vgs_start
    variable vgs_stop
    variable vgs_step
    set count [expr {int(round(($vgs_stop - $vgs_start) / $vgs_step)) + 1}]
    set grid {}
    for {set index 0} {$index < $count} {incr index} {
        lappend grid [format %.5g [expr {$vgs_start + $index * $vgs_step}]]
    }
    return $grid
}

# Return the drain voltages of the sweep up to a supply, the grid and then steps to the supply itself.
# The grid is kept whole under a low supply, because the tables of every supply must share its points.
proc ::ilot::lut::vds_axis {{supply ""}} {
    variable vds_grid
    variable vds_step
    variable tolerance
    set axis $vds_grid
    if {$supply eq ""} {
        return $axis
    }
    set supply [supply $supply]
    set top [lindex $vds_grid end]
    if {$supply <= $top + $tolerance} {
        return $axis
    }

    # Count the steps, so the points do not gather rounding errors
    for {set index 1} {1} {incr index} {
        set point [format %.5g [expr {$top + $index * $vds_step}]]
        if {$point >= $supply - $tolerance} {
            break
        }
        lappend axis $point
    }
    lappend axis $supply
    return $axis
}

# Return the highest drain voltage of a loaded table
proc ::ilot::lut::vds_top {table} {
    return [lindex [dict get $table vds] end]
}

# Keys

# Return a number as a word of a table's path, with p for the decimal point and m for a minus sign
proc ::ilot::lut::word {what value} {
    variable tolerance
    if {![finite $value]} {
        return -code error -errorcode {ILOT LUT} "$what '$value' is not a number"
    }

    # Add zero to turn -0 into 0
    set number [expr {double($value) + 0.0}]
    set shown [format %.5g $number]
    if {[string match *e* $shown] || abs($shown - $number) > $tolerance * max(1.0, abs($number))} {
        return -code error -errorcode {ILOT LUT} "$what '$value' needs more than five significant digits"
    }
    return [string map {. p - m} $shown]
}

# Return the number that a path word stands for, in its shortest form
proc ::ilot::lut::unword {word} {
    return [string map {p . m -} $word]
}

# Return a finger width in its shortest form, refusing one that is not above zero
proc ::ilot::lut::finger_width {value} {
    set shown [unword [word "finger width" $value]]
    if {$shown <= 0} {
        return -code error -errorcode {ILOT LUT} "finger width '$value' is not above zero"
    }
    return $shown
}

# Return a temperature in its shortest form
proc ::ilot::lut::temperature {value} {
    return [unword [word temperature $value]]
}

# Return a supply in its shortest form, refusing one that is not above zero
proc ::ilot::lut::supply {value} {
    set shown [unword [word supply $value]]
    if {$shown <= 0} {
        return -code error -errorcode {ILOT LUT} "supply '$value' is not above zero"
    }
    return $shown
}

# Return the name of the table of a process and temperature, such as ss_85 or ss_m40
proc ::ilot::lut::table_name {process temp} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $process]} {
        return -code error -errorcode {ILOT LUT} "process '$process' is not a name"
    }
    return ${process}_[word temperature $temp]
}

# Return the file of a table
proc ::ilot::lut::table_path {dir device width process temp} {
    return [file join $dir $device w[word "finger width" $width] [table_name $process $temp].lut]
}

# Split a table name into its process and temperature, refusing one not in its shortest form
proc ::ilot::lut::split_name {name} {
    if {![regexp {^([A-Za-z][A-Za-z0-9_]*)_(m?[0-9]+(p[0-9]+)?)$} $name -> process temp_word]} {
        return -code error -errorcode {ILOT LUT} "table '$name' is not PROCESS_TEMP, such as tt_27, ss_m40 or ff_27p5"
    }
    regsub {^(m?)0+([0-9])} $temp_word {\1\2} temp_word
    set temp [unword $temp_word]
    set shortest [table_name $process $temp]
    if {$shortest ne $name} {
        return -code error -errorcode {ILOT LUT} "table '$name' is written $shortest"
    }
    return [list $process $temp]
}

# Return the single build command of one table set
proc ::ilot::lut::single_command {device width lengths names out} {
    return "tclsh ilot.tcl lut build -device $device -finger_width $width -L {[join $lengths]} -tables {[join $names]} -out $out"
}

# Plan

# Refuse a device that has no model
proc ::ilot::lut::known_device {device} {
    variable devices
    if {![dict exists $devices $device]} {
        return -code error -errorcode {ILOT LUT} "unknown device '$device' (known: [join [dict keys $devices] {, }])"
    }
}

# Return the least drawn length of a device in um
proc ::ilot::lut::least_length {device} {
    variable devices
    known_device $device
    return [dict get $devices $device least_l]
}

# Return the lengths of a build in their shortest form and sorted, refusing one that the device can't draw
proc ::ilot::lut::build_lengths {device lengths} {
    set least [least_length $device]
    set shortest {}
    foreach length $lengths {
        if {![finite $length] || $length <= 0} {
            return -code error -errorcode {ILOT LUT} "length '$length' is not a positive number"
        }
        if {$length < $least} {
            return -code error -errorcode {ILOT LUT} "length $length is under $least um, the least length of $device"
        }
        lappend shortest [format %.5g $length]
    }
    if {[llength [lsort -unique -real $shortest]] != [llength $shortest]} {
        return -code error -errorcode {ILOT LUT} "lengths '$lengths' repeat a length"
    }
    return [lsort -real $shortest]
}

# Return the plan of one table set, a run for each process, swept to the
# highest supply of the specifications given that use the device and width
proc ::ilot::lut::single_plan {device width lengths names {files {}}} {
    known_device $device
    set width [finger_width $width]
    set shortest [build_lengths $device $lengths]
    set temps [dict create]
    foreach name $names {
        lassign [split_name $name] process temp
        if {[dict exists $temps $process $temp]} {
            return -code error -errorcode {ILOT LUT} "tables '$names' repeat $name"
        }
        dict set temps $process $temp {}
    }
    set supply ""
    if {[llength $files] > 0} {
        set supply [highest_supply [spec_needs $files] [list $device $width]]
    }
    set plan {}
    foreach process [lsort [dict keys $temps]] {
        lappend plan [dict merge [dict create kind mos device $device width $width process $process \
            temps [lsort -real [dict keys [dict get $temps $process]]] lengths $shortest users {}] [drain_axis $supply]]
    }
    return $plan
}

# Return what the specifications need of each device and finger width.
# The result holds the lengths, the users (process, temperature, corner and
# file) and the supplies (supply, corner and file) of each device and finger
# width, the PNP temperatures of each process and the finger width of each file.
proc ::ilot::lut::spec_needs {files} {
    variable here
    variable root
    variable devices

    # Load the specification reader
    if {[info commands ::ilot::spec::read] eq ""} {
        source [file join $here spec.tcl]
    }

    set lengths [dict create]
    set users [dict create]
    set supplies [dict create]
    set pnp_users [dict create]
    set widths [dict create]
    foreach file $files {
        set spec [::ilot::spec::read $file]
        if {![dict exists $spec targets design finger_width]} {
            fail $file "has no target design -finger_width, which keys its tables"
        }
        if {[catch {finger_width [dict get $spec targets design finger_width]} width]} {
            fail $file $width
        }
        dict set widths $file $width
        set corners [dict create]
        set corner_supplies [dict create]
        dict for {corner body} [dict get $spec corners] {
            if {[catch {temperature [dict get $body temp]} temp]} {
                fail $file "corner $corner: $temp"
            }
            if {[catch {supply [dict get $body vdd]} vdd]} {
                fail $file "corner $corner: $vdd"
            }
            dict set corners $corner [list [dict get $body process] $temp]
            dict set corner_supplies $corner $vdd
        }
        # Load each sizer for its lengths here and not above, because each sizer loads this file
        switch -- [dict get $spec topology] {
            folded_cascode {
                if {[info commands ::ilot::ota::lengths] eq ""} {
                    source [file join [file dirname $here] topologies folded_cascode sizer.tcl]
                }
                set wanted [::ilot::ota::lengths $spec]
                set temps {}
            }
            delta_vbe {
                set sizer [file join $root topologies delta_vbe sizer.tcl]
                if {[info commands ::ilot::tsense::lengths] eq ""} {
                    if {![file isfile $sizer]} {
                        fail $file "needs the sensor sizer $sizer for its lengths, and there is no such file"
                    }
                    source $sizer
                }
                if {[catch {::ilot::tsense::lengths $spec} wanted]} {
                    fail $file $wanted
                }
                set temps [sweep_ends $file $spec]
            }
            default {
                fail $file "has topology [dict get $spec topology], which has no table plan"
            }
        }
        dict for {device device_lengths} $wanted {
            if {![dict exists $devices $device]} {
                fail $file "needs device $device, which has no tables (known: [join [dict keys $devices] {, }])"
            }
            set key [list $device $width]
            dict lappend lengths $key {*}$device_lengths
            dict for {corner vdd} $corner_supplies {
                dict lappend supplies $key [list $vdd $corner $file]
            }

            # Leave the sensor's corners off the header, so a table that it shares with an OTA keeps its bytes
            dict for {corner pair} $corners {
                lassign $pair process temp
                if {[dict get $spec topology] eq "delta_vbe"} {
                    foreach sweep_temp [lsort -unique -real [list {*}$temps $temp]] {
                        dict lappend users $key [list $process $sweep_temp "" $file]
                    }
                } else {
                    dict lappend users $key [list $process $temp $corner $file]
                }
            }
        }

        # Sweep one unit of the PNP over the whole sweep at each process
        if {[dict get $spec topology] eq "delta_vbe"} {
            set grid [::ilot::pnp::sweep_temps [dict get $spec sweep]]
            dict for {corner pair} $corners {
                dict lappend pnp_users [lindex $pair 0] {*}$grid
            }
        }
    }
    return [dict create lengths $lengths users $users supplies $supplies pnp $pnp_users widths $widths]
}

# Return the highest supply of the corners that use a device and finger width, with those corners that reach it, or nothing
proc ::ilot::lut::highest_supply {needs key} {
    if {![dict exists $needs supplies $key]} {
        return ""
    }
    set highest ""
    set reaching {}
    foreach entry [dict get $needs supplies $key] {
        lassign $entry vdd corner file
        if {$highest eq "" || $vdd > $highest} {
            set highest $vdd
            set reaching {}
        }
        if {$vdd == $highest && "$corner of $file" ni $reaching} {
            lappend reaching "$corner of $file"
        }
    }
    return [list $highest $reaching]
}

# Return the plan of every table that the specifications need.
# Each device and finger width gets the union of the specifications' lengths
# and of their process and temperature pairs, and each process one run.
proc ::ilot::lut::spec_plan {files} {
    set needs [spec_needs $files]

    # Order the runs by device, finger width and process
    set plan {}
    foreach key [lsort -command compare_keys [dict keys [dict get $needs lengths]]] {
        lassign $key device width
        set union [lsort -unique -real [lmap length [dict get $needs lengths $key] {format %.5g $length}]]
        lappend plan {*}[process_runs $device $width $union [dict get $needs users $key] [highest_supply $needs $key]]
    }
    if {[dict size [dict get $needs pnp]] > 0} {
        dict for {process temps} [dict get $needs pnp] {
            lappend plan {*}[::ilot::pnp::single_plan $process [lsort -unique -real $temps]]
        }
        set plan [lsort -command compare_runs $plan]
    }
    return $plan
}

# Return a run for each process that the users name, at each temperature they name, with the corners that use each temperature
proc ::ilot::lut::process_runs {device width lengths users supply} {
    set by_process [dict create]
    foreach user $users {
        dict lappend by_process [lindex $user 0] $user
    }
    set runs {}
    foreach process [lsort [dict keys $by_process]] {
        set temps [lsort -unique -real [lmap user [dict get $by_process $process] {lindex $user 1}]]
        set named [dict create]
        foreach user [dict get $by_process $process] {
            lassign $user process temp corner file
            if {$corner ne "" && (![dict exists $named $temp] || "$corner of $file" ni [dict get $named $temp])} {
                dict lappend named $temp "$corner of $file"
            }
        }
        lappend runs [dict merge [dict create kind mos device $device width $width process $process temps $temps \
            lengths $lengths users $named] [drain_axis $supply]]
    }
    return $runs
}

# Return the drain axis of a run and the supply that sets it, from a highest supply and its corners or from nothing
proc ::ilot::lut::drain_axis {supply} {
    lassign $supply highest reaching
    return [dict create vds [vds_axis $highest] supply $highest supplied_by $reaching]
}

# Return the plan of one device's tables at the processes given, at every
# temperature that the specifications give those processes. The finger width
# is the one that every specification commits to, unless one is given.
proc ::ilot::lut::corner_plan {device width lengths processes files} {
    known_device $device
    set lengths [build_lengths $device $lengths]
    foreach process $processes {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $process]} {
            return -code error -errorcode {ILOT LUT} "process '$process' is not a name"
        }
    }
    if {[llength [lsort -unique $processes]] != [llength $processes]} {
        return -code error -errorcode {ILOT LUT} "processes '$processes' repeat a process"
    }
    set needs [spec_needs $files]

    # Take the finger width that the specifications agree on
    if {$width eq ""} {
        set found [dict create]
        dict for {file file_width} [dict get $needs widths] {
            dict lappend found $file_width $file
        }
        if {[dict size $found] != 1} {
            set named [lmap {file_width users} $found {expr {"$file_width um in [join $users {, }]"}}]
            return -code error -errorcode {ILOT LUT} \
                "the specifications commit to more than one finger width ([join $named {; }]), so give -finger_width"
        }
        set width [lindex [dict keys $found] 0]
    } else {
        set width [finger_width $width]
    }

    # Gather the temperatures of each process from every specification of this device, whatever its width
    set users {}
    set known {}
    dict for {key key_users} [dict get $needs users] {
        if {[lindex $key 0] ne $device} {
            continue
        }
        foreach user $key_users {
            lappend known [lindex $user 0]
            if {[lindex $user 0] in $processes} {
                lappend users $user
            }
        }
    }
    set known [lsort -unique $known]
    if {[llength $known] == 0} {
        return -code error -errorcode {ILOT LUT} "no specification uses $device"
    }
    foreach process $processes {
        if {$process ni $known} {
            return -code error -errorcode {ILOT LUT} \
                "no specification has a corner of $device at process $process (processes: [join $known {, }])"
        }
    }
    return [process_runs $device $width $lengths $users [highest_supply $needs [list $device $width]]]
}

# Return the specification files of the project, failing when there is none
proc ::ilot::lut::project_specs {} {
    variable root
    set files [project_spec_files]
    if {[llength $files] == 0} {
        fail [file join $root specs] "holds no specification file"
    }
    return $files
}

# Return the specification files of the project, or nothing, named from the working folder when it is the project's root
proc ::ilot::lut::project_spec_files {} {
    variable root
    set folder [file join $root specs]
    set names [lsort [glob -nocomplain -types f -directory $folder -tails *.tcl]]
    if {[file normalize [pwd]] eq $root} {
        set folder specs
    }
    return [lmap name $names {file join $folder $name}]
}

# Return the build command of one device's tables at some processes
proc ::ilot::lut::corner_command {device width lengths processes out} {
    set command "tclsh ilot.tcl lut build -device $device -L {[join $lengths]} -corners {[join $processes]}"
    if {$width ne ""} {
        append command " -finger_width $width"
    }
    return "$command -out $out"
}

# Return the temperatures at both ends of a sensor's sweep
proc ::ilot::lut::sweep_ends {file spec} {
    set temps {}
    foreach end {from to} {
        if {[catch {temperature [dict get $spec sweep $end]} temp]} {
            fail $file "sweep -$end: $temp"
        }
        lappend temps $temp
    }
    return $temps
}

# Order two runs by device, finger width and process
proc ::ilot::lut::compare_runs {a b} {
    set order [compare_keys [list [dict get $a device] [dict get $a width]] [list [dict get $b device] [dict get $b width]]]
    if {$order != 0} {
        return $order
    }
    return [string compare [dict get $a process] [dict get $b process]]
}

# Order two device and finger width keys
proc ::ilot::lut::compare_keys {a b} {
    set order [string compare [lindex $a 0] [lindex $b 0]]
    if {$order != 0} {
        return $order
    }
    return [expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1] ? 1 : 0)}]
}

# Return the table files of a plan in order, failing on a file that two runs would write
proc ::ilot::lut::plan_files {plan dir} {
    set files {}
    foreach run $plan {
        foreach {file temp} [run_tables $run $dir] {
            if {$file in $files} {
                fail $file "is written twice by the build plan"
            }
            lappend files $file
        }
    }
    return $files
}

# Return the files of one run, each with its temperature, or with nothing for a PNP table that holds every temperature
proc ::ilot::lut::run_tables {run dir} {
    if {[kind $run] eq "pnp"} {
        return [list [::ilot::pnp::table_path $dir [dict get $run process]] ""]
    }
    set tables {}
    foreach temp [dict get $run temps] {
        lappend tables [table_path $dir [dict get $run device] [dict get $run width] [dict get $run process] $temp] $temp
    }
    return $tables
}

# Return the kind of a run, mos unless it says otherwise
proc ::ilot::lut::kind {run} {
    if {[dict exists $run kind]} {
        return [dict get $run kind]
    }
    return mos
}

# Build

# Build tables from the specifications or one table set from the command line
proc ::ilot::lut::build {args} {
    set options [parse_options $args]
    if {![dict exists $options -out]} {
        return -code error -errorcode {ILOT LUT} "missing -out; [usage]"
    }
    if {[dict exists $options -jobs]} {
        set jobs [dict get $options -jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            return -code error -errorcode {ILOT LUT} "-jobs '$jobs' is not a whole number above zero"
        }
    } else {
        set jobs [::ilot::run::processors]
    }
    set out [dict get $options -out]

    # Check the kit before a specification is read, because the reader refuses a specification of a kit that is not installed
    model_library
    set single {-device -finger_width -L -tables -corners -processes -temps}
    set given [lmap key $single {expr {[dict exists $options $key] ? $key : [continue]}}]

    if {[dict exists $options -specs]} {
        if {[llength $given] > 0} {
            return -code error -errorcode {ILOT LUT} "-specs can't be given with [join $given {, }]; [usage]"
        }
        set files [spec_files [dict get $options -specs]]
        set plan [spec_plan $files]
        set command "tclsh ilot.tcl lut build -specs {[join [dict get $options -specs]]} -out $out"
    } elseif {[dict exists $options -device] && [dict get $options -device] eq $::ilot::pnp::device} {
        foreach key {-processes -temps} {
            if {$key ni $given} {
                return -code error -errorcode {ILOT LUT} "missing $key; [usage]"
            }
        }
        foreach key {-finger_width -L -tables -corners} {
            if {$key in $given} {
                return -code error -errorcode {ILOT LUT} "$key does not apply to $::ilot::pnp::device; [usage]"
            }
        }
        set plan [::ilot::pnp::single_plan [dict get $options -processes] [dict get $options -temps]]
        set command [::ilot::pnp::single_command [dict get $options -processes] [dict get $options -temps] $out]
    } else {
        foreach key {-processes -temps} {
            if {$key in $given} {
                return -code error -errorcode {ILOT LUT} "$key applies to $::ilot::pnp::device only; [usage]"
            }
        }
        if {[dict exists $options -corners]} {
            if {[dict exists $options -tables]} {
                return -code error -errorcode {ILOT LUT} "-corners can't be given with -tables; [usage]"
            }
            foreach key {-device -L} {
                if {$key ni $given} {
                    return -code error -errorcode {ILOT LUT} "missing $key; [usage]"
                }
            }
            set width ""
            if {[dict exists $options -finger_width]} {
                set width [dict get $options -finger_width]
            }
            set device [dict get $options -device]
            set processes [dict get $options -corners]
            set plan [corner_plan $device $width [dict get $options -L] $processes [project_specs]]
            set command [corner_command $device $width [dict get $options -L] $processes $out]
        } else {
            foreach key {-device -finger_width -L -tables} {
                if {$key ni $given} {
                    return -code error -errorcode {ILOT LUT} "missing $key; [usage]"
                }
            }
            set plan [single_plan [dict get $options -device] [dict get $options -finger_width] \
                [dict get $options -L] [dict get $options -tables] [project_spec_files]]
            set command [single_command [dict get $options -device] [dict get $options -finger_width] \
                [dict get $options -L] [dict get $options -tables] $out]
        }
    }
    execute $plan $out $command $jobs

    # Name the tables that no specification asked for
    if {[dict exists $options -specs]} {
        set written [lmap file [plan_files $plan $out] {file normalize $file}]
        foreach name [files_under $out] {
            if {[file extension $name] eq ".lut" && [file normalize [file join $out $name]] ni $written} {
                puts "not asked for by these specifications: [file join $out $name]"
            }
        }
    }
}

# Return the specification files of a list of names and patterns, each once
proc ::ilot::lut::spec_files {patterns} {
    set files {}
    foreach pattern $patterns {
        if {[string match {*[*?[]*} $pattern]} {
            set found [lsort [glob -nocomplain -types f $pattern]]
            if {[llength $found] == 0} {
                return -code error -errorcode {ILOT LUT} "-specs pattern '$pattern' matches no file"
            }
        } else {
            set found [list $pattern]
        }
        foreach file $found {
            if {$file ni $files} {
                lappend files $file
            }
        }
    }
    return $files
}

# Read the build options into a dict.
# A list given as {0.5 0.8 1.2} reaches Tcl from a shell as three words, so
# the words up to the next option are joined and one pair of braces is dropped.
proc ::ilot::lut::parse_options {words} {
    set options [dict create]
    set key ""
    foreach word $words {
        if {[regexp {^-[A-Za-z]} $word]} {
            if {$word ni {-specs -device -finger_width -L -tables -corners -processes -temps -out -jobs}} {
                return -code error -errorcode {ILOT LUT} "unknown option '$word'; [usage]"
            }
            if {[dict exists $options $word]} {
                return -code error -errorcode {ILOT LUT} "option $word is given twice; [usage]"
            }
            set key $word
            dict set options $key {}
            continue
        }
        if {$key eq ""} {
            return -code error -errorcode {ILOT LUT} "'$word' follows no option; [usage]"
        }
        dict lappend options $key $word
    }
    dict for {key words} $options {
        if {$key in {-device -finger_width -out -jobs}} {
            if {[llength $words] != 1 || [lindex $words 0] eq ""} {
                return -code error -errorcode {ILOT LUT} "option $key takes one value; [usage]"
            }
            dict set options $key [lindex $words 0]
            continue
        }
        set value [join $words]
        regexp {^\{(.*)\}$} $value -> value
        if {[catch {llength $value}] || [string trim $value] eq ""} {
            return -code error -errorcode {ILOT LUT} "option $key has no usable value; [usage]"
        }
        dict set options $key $value
    }
    return $options
}

# Run every sweep of a plan in the pool and write the tables once all have succeeded
proc ::ilot::lut::execute {plan out command jobs} {
    variable runs
    variable begun
    variable read
    variable waiting

    # Check the kit and the simulator
    set models [model_library]
    check_sections $plan $models
    catch {exec ngspice -v 2>@1} version
    if {![regexp {ngspice-[0-9A-Za-z.+-]+} $version simulator]} {
        return -code error -errorcode {ILOT LUT} "ngspice -v names no version: [string range [string trim $version] 0 200]"
    }
    set files [plan_files $plan $out]
    set started [clock milliseconds]

    # Name the supply that ends the drain axis of each device and finger width
    set shown {}
    foreach run $plan {
        set key "[dict get $run device] w[dict get $run width]"
        if {[kind $run] ne "pnp" && $key ni $shown} {
            lappend shown $key
            puts "$key: [axis_source $run]"
        }
    }

    # Start the longest sweeps first, because the pool takes the runs in order
    set order [lsort -integer -decreasing -index 1 [lmap run $plan index [lsearch -all $plan *] {
        list $index [expr {[llength [dict get $run temps]] * [llength [dict get $run lengths]]}]
    }]]
    set order [lmap pair $order {lindex $pair 0}]
    set folders {}
    set labels {}
    set pool_runs {}
    foreach index $order {
        set run [lindex $plan $index]
        set name [join [list [dict get $run device] w[word "finger width" [dict get $run width]] [dict get $run process]] _]
        set folder [file join $runs $name]
        prepare $folder $run $models
        lappend folders $folder
        lappend pool_runs $run
        lappend labels [format "%s w%s %s (%s C)" [dict get $run device] [dict get $run width] \
            [dict get $run process] [join [dict get $run temps] {, }]]
    }

    # Print each start through a trace on the pool's start, which takes the run's index
    array unset begun
    array unset read
    array unset waiting
    set workers [expr {min($jobs, [llength $folders])}]
    puts "[llength $folders] ngspice runs on $workers workers, one thread each"
    flush stdout
    set trace [list ::ilot::lut::started $labels]
    trace add execution ::ilot::run::start enter $trace
    try {
        set faults [::ilot::run::pool $folders sweep.sp $jobs [list ::ilot::lut::ended $labels $folders $pool_runs]]
    } finally {
        trace remove execution ::ilot::run::start enter $trace
        foreach index [array names waiting] {
            after cancel $waiting($index)
        }
    }

    # Read the runs whose reads were still waiting when the pool ended
    foreach index [lsort -integer [array names waiting]] {
        read_run $labels $folders $pool_runs $index
    }

    # Stop on any failed run or unreadable sweep before a table is written
    set messages {}
    set rows {}
    foreach fault $faults folder $folders index $order position [lsearch -all $order *] {
        if {$fault eq ""} {
            lassign $read($position) status result
            if {$status eq "error"} {
                lappend messages $result
            } else {
                dict set rows $index $result
            }
            continue
        }
        set run [lindex $plan $index]
        set log [file join $folder sweep.log]
        set tail $fault
        if {[file isfile $log]} {
            set tail [join [lrange [split [string trim [slurp_file $log]] \n] end-4 end] { | }]
        }
        lappend messages "$log: ngspice failed on [dict get $run device] w[dict get $run width] process [dict get $run process]: $tail"
    }
    if {[llength $messages] > 0} {
        return -code error -errorcode {ILOT LUT} [join $messages \n]
    }

    # Write the tables
    foreach run $plan index [lsearch -all $plan *] {
        foreach {file temp} [run_tables $run $out] {
            file mkdir [file dirname $file]
            if {[kind $run] eq "pnp"} {
                write_table $file [::ilot::pnp::header $run $command $simulator] [dict get $rows $index]
            } else {
                set users {}
                if {[dict exists $run users $temp]} {
                    set users [dict get $run users $temp]
                }
                write_table $file [header $run $temp $users $command $simulator] [dict get $rows $index $temp]
            }
            puts "wrote $file"
        }
    }
    puts [format "%d tables from %d runs on %d workers in %.1f s" [llength $files] [llength $folders] $workers \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    flush stdout
}

# Return the kit's model library, failing when it is not installed
proc ::ilot::lut::model_library {} {
    variable kit
    variable library
    global env
    if {![info exists env(PDK_ROOT)]} {
        return -code error -errorcode {ILOT LUT} "PDK_ROOT is not set, so kit '$kit' can't be found"
    }
    set models [file join $env(PDK_ROOT) $kit $library]
    if {![file isfile $models]} {
        fail $models "no such model library"
    }
    return $models
}

# Return the section names of a model library, in the order it defines them
proc ::ilot::lut::sections {models} {
    set sections {}
    foreach line [split [slurp_file $models] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && $name ni $sections} {
            lappend sections $name
        }
    }
    if {[llength $sections] == 0} {
        fail $models "defines no .lib section"
    }
    return $sections
}

# Refuse a plan that names a process section that the model library does not define
proc ::ilot::lut::check_sections {plan models} {
    set sections [sections $models]
    set unknown {}
    foreach run $plan {
        set process [dict get $run process]
        if {$process ni $sections && $process ni $unknown} {
            lappend unknown $process
        }
    }
    if {[llength $unknown] > 0} {
        set noun [expr {[llength $unknown] == 1 ? "section" : "sections"}]
        fail $models "has no process $noun [join $unknown {, }] (its sections: [join $sections {, }])"
    }
}

# Print the start of a run as the pool starts it
proc ::ilot::lut::started {labels command operation} {
    variable begun
    set index [lindex $command 1]
    set begun($index) [clock milliseconds]
    puts "[lindex $labels $index]: started"
    flush stdout
}

# Print the end of a run with its time, and read its sweeps once the pool has started the next run
proc ::ilot::lut::ended {labels folders pool_runs index fault} {
    variable begun
    variable waiting
    set seconds 0.0
    if {[info exists begun($index)]} {
        set seconds [expr {([clock milliseconds] - $begun($index)) / 1000.0}]
    }
    if {$fault ne ""} {
        puts [format "%s: failed in %.1f s" [lindex $labels $index] $seconds]
    } else {
        puts [format "%s: finished in %.1f s" [lindex $labels $index] $seconds]
        set waiting($index) [after idle [list ::ilot::lut::read_run $labels $folders $pool_runs $index]]
    }
    flush stdout
}

# Read the sweeps of a finished run, keeping the rows or the fault.
# The pool notes an end only between two reads, so a printed time can come out a second or two long.
proc ::ilot::lut::read_run {labels folders pool_runs index} {
    variable read
    variable waiting
    unset waiting($index)
    set reading [clock milliseconds]
    set status [catch {collect [lindex $folders $index] [lindex $pool_runs $index]} result options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "ILOT"} {
        set result "[lindex $folders $index]: $result"
    }
    set read($index) [list [expr {$status ? "error" : "ok"}] $result]
    puts [format "%s: sweeps read in %.1f s" [lindex $labels $index] [expr {([clock milliseconds] - $reading) / 1000.0}]]
    flush stdout
}

# Return what ends the drain axis of a run
proc ::ilot::lut::axis_source {run} {
    set top [lindex [dict get $run vds] end]
    if {[dict get $run supply] eq ""} {
        return "vds up to $top V, the grid alone, because no specification uses [dict get $run device] at this finger width"
    }
    return "vds up to $top V, the highest supply, of [join [dict get $run supplied_by] {, }]"
}

# Return the header line of a table that gives its drain axis
proc ::ilot::lut::vds_line {run} {
    set line "# vds: [join [dict get $run vds]] V, "
    if {[dict get $run supply] eq ""} {
        return "${line}the grid alone, as no specification uses the table"
    }
    return "${line}to the highest supply [dict get $run supply] V of the corners that use the table"
}

# Return the header lines of one table
proc ::ilot::lut::header {run temp users command simulator} {
    variable devices
    variable kit
    variable library
    variable columns
    variable samples
    variable seed
    set device [dict get $run device]
    set width [dict get $run width]
    set process [dict get $run process]
    set model [dict get $devices $device model]
    set lines [list \
        "# gm/ID lookup table of $device, $width um finger, process $process at $temp C" \
        "# command: $command" \
        "# kit: $kit" \
        "# models: \$PDK_ROOT/$kit/$library, section $process" \
        "# simulator: $simulator, dc sweeps of the gate voltage" \
        "# device: $device ($model)" \
        "# finger_width: $width um" \
        "# process: $process" \
        "# temp: $temp C" \
        "# lengths: [join [dict get $run lengths]] um" \
        [vds_line $run]]
    if {[llength $users] > 0} {
        lappend lines "# corners: [join $users {, }]"
    }
    lappend lines "# finger: w=$width l=L [finger $width], values per um of drawn width"
    lappend lines "# units: l in um, vgs vds vsb vth vdsat svgs in V, id_w in A/um, gm_id in 1/V, gm_gds sid plain, cgg_w cdd_w in F/um"
    lappend lines "# cdd_w: (capbd + cgdo + |cgd|) / W, the drain capacitance with the other terminals held"
    lappend lines "# mismatch: $samples samples of each length, seed $seed, each its own instance, swept over the whole grid"
    lappend lines "# sid: sigma(ID) / mean(ID) over the samples, sigma with n - 1"
    lappend lines "# svgs: sigma(ID) / mean(gm) over the samples, the gate-voltage sigma of one finger"
    lappend lines "# sampling: the nominal sweeps run with the section's MC_MM_SWITCH = 0, then alterparam MC_MM_SWITCH=1 and reset\
        draw the samples in the same run, as section ${process}_mm draws them with this seed"
    if {[dict get $devices $device sign] > 0} {
        lappend lines "# signs: vgs, vds and vsb are node voltages against the source, id_w vth vdsat are magnitudes"
    } else {
        lappend lines "# signs: PMOS magnitudes, columns vgs vds vsb hold vsg vsd vbs, id_w vth vdsat are magnitudes"
    }
    lappend lines $columns
    return $lines
}

# Return the instance parameters of one finger, less w and l.
# The areas and perimeters are those the kit's xschem symbols give a one-finger
# device, so the drain junction is not shared.
proc ::ilot::lut::finger {width} {
    set values [list nf=1 \
        ad=[format %.5g [expr {0.29 * $width}]] as=[format %.5g [expr {0.29 * $width}]] \
        pd=[format %.5g [expr {2 * ($width + 0.29)}]] ps=[format %.5g [expr {2 * ($width + 0.29)}]] \
        nrd=[format %.5g [expr {0.29 / $width}]] nrs=[format %.5g [expr {0.29 / $width}]]]
    return [join $values]
}

# Write a table through a temporary file, so a failure keeps the old one
proc ::ilot::lut::write_table {file header rows} {
    set partial $file.partial[pid]
    set channel [open $partial w]
    try {
        puts $channel [join $header \n]
        foreach row $rows {
            puts $channel $row
        }
    } finally {
        close $channel
    }
    file rename -force $partial $file
}

# Return the vectors that one sweep saves
proc ::ilot::lut::vectors {device lengths} {
    variable devices
    variable saved
    set model [dict get $devices $device model]
    set vectors {}
    for {set index 0} {$index < [llength $lengths]} {incr index} {
        foreach quantity $saved {
            lappend vectors "@m.xl$index.m$model\[$quantity\]"
        }
    }
    return $vectors
}

# Return the vectors that one mismatch sweep saves, every sample of a length in turn
proc ::ilot::lut::sample_vectors {device lengths} {
    variable devices
    variable samples
    variable sample_saved
    set model [dict get $devices $device model]
    set vectors {}
    for {set index 0} {$index < [llength $lengths]} {incr index} {
        for {set sample 0} {$sample < $samples} {incr sample} {
            foreach quantity $sample_saved {
                lappend vectors "@m.xs${index}_$sample.m$model\[$quantity\]"
            }
        }
    }
    return $vectors
}

# Return the sweep deck of one process, by default on the drain axis of no supply
proc ::ilot::lut::deck {device width process temps lengths models {vds ""}} {
    variable devices
    variable vgs_start
    variable vgs_stop
    variable vgs_step
    variable samples
    variable seed
    set model [dict get $devices $device model]
    set sign [dict get $devices $device sign]
    set finger [finger $width]
    set vectors [vectors $device $lengths]
    set sample_vectors [sample_vectors $device $lengths]
    if {$vds eq ""} {
        set vds [vds_axis]
    }

    set lines [list "* Lookup table sweep of $device, $width um finger, process $process" \
        ".lib $models $process" \
        ".option seed=$seed" \
        "vg g 0 0" "vd d 0 0" "vb b 0 0"]

    # Place one instance a length and the samples of every length on shared nodes, so one sweep covers them all
    set index 0
    foreach length $lengths {
        lappend lines "xl$index d g 0 b $model w=$width l=$length $finger"
        for {set sample 0} {$sample < $samples} {incr sample} {
            lappend lines "xs${index}_$sample d g 0 b $model w=$width l=$length $finger"
        }
        incr index
    }

    lappend lines .control "option numdgt=7" "set wr_singlescale" "set wr_vecnames"
    set sweep [format "dc vg %.5g %.5g %.5g" [expr {$sign * $vgs_start}] [expr {$sign * $vgs_stop}] \
        [expr {$sign * $vgs_step}]]

    # Sweep the nominal devices while the section holds MC_MM_SWITCH at 0.
    # Each phase saves only its own vectors, because every saved device
    # quantity is queried at every point and that costs seconds.
    lappend lines "save [join $vectors]"
    lappend lines {*}[sweep_commands $temps $vds $sign $sweep nominal $vectors]

    # Switch the mismatch on and draw every instance afresh. The reset reuses
    # the deck already read, so the models are not loaded a second time.
    lappend lines "alterparam mc_mm_switch=1" reset "delete all" "save [join $sample_vectors]"
    lappend lines {*}[sweep_commands $temps $vds $sign $sweep mismatch $sample_vectors]
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Return the control lines that sweep the grid at every temperature and write the given vectors.
# The drain voltages keep their order, so a point of the grid keeps its file when the axis grows.
proc ::ilot::lut::sweep_commands {temps axis sign sweep set vectors} {
    variable vsb_grid
    set lines {}
    set temp_index 0
    foreach temp $temps {
        lappend lines "option temp=$temp"
        set vsb_index 0
        foreach vsb $vsb_grid {
            lappend lines [format "alter vb dc=%.5g" [expr {-$sign * $vsb}]]
            set vds_index 0
            foreach vds $axis {
                lappend lines [format "alter vd dc=%.5g" [expr {$sign * $vds}]] $sweep
                lappend lines "wrdata [data_name $temp_index $vsb_index $vds_index $set] [join $vectors]"
                lappend lines "destroy all"
                incr vds_index
            }
            incr vsb_index
        }
        incr temp_index
    }
    return $lines
}

# Name the data file of one sweep
proc ::ilot::lut::data_name {temp_index vsb_index vds_index {set nominal}} {
    set name t${temp_index}_b${vsb_index}_d${vds_index}.dat
    if {$set eq "mismatch"} {
        return mismatch_$name
    }
    return $name
}

# Write the deck of one run and its ngspice settings into a fresh run folder
proc ::ilot::lut::prepare {folder run models} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder sweep.sp] w]
    if {[kind $run] eq "pnp"} {
        puts -nonewline $channel [::ilot::pnp::deck $run $models]
    } else {
        puts -nonewline $channel [deck [dict get $run device] [dict get $run width] [dict get $run process] \
            [dict get $run temps] [dict get $run lengths] $models [dict get $run vds]]
    }
    close $channel

    # Select the HSPICE compatibility mode in .spiceinit, because ngspice
    # reads the netlist before it runs a .control block. With the samples in
    # the deck ngspice would otherwise evaluate the devices on several threads.
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set num_threads=1"
    close $channel
}

# Read the sweeps of a finished run and return its rows by temperature
proc ::ilot::lut::collect {folder run} {
    variable vsb_grid
    if {[kind $run] eq "pnp"} {
        return [::ilot::pnp::collect $folder $run]
    }
    set device [dict get $run device]
    set lengths [dict get $run lengths]
    set rows [dict create]
    set temp_index 0
    foreach temp [dict get $run temps] {
        set sweeps [dict create]
        set sample_sweeps [dict create]
        set vsb_index 0
        foreach vsb $vsb_grid {
            set vds_index 0
            foreach vds [dict get $run vds] {
                set file [file join $folder [data_name $temp_index $vsb_index $vds_index]]
                dict set sweeps $vsb_index $vds_index [read_sweep $file $device $lengths]
                set file [file join $folder [data_name $temp_index $vsb_index $vds_index mismatch]]
                dict set sample_sweeps $vsb_index $vds_index [read_sweep $file $device $lengths mismatch]
                incr vds_index
            }
            incr vsb_index
        }
        dict set rows $temp [table_rows $sweeps $sample_sweeps $lengths [dict get $run width] [dict get $run vds]]
        incr temp_index
    }
    return $rows
}

# Read a whole file
proc ::ilot::lut::slurp_file {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Read one wrdata file of the nominal or the mismatch sweep into a list of rows of numbers, checking every point
proc ::ilot::lut::read_sweep {file device lengths {set nominal}} {
    variable devices
    set sign [dict get $devices $device sign]
    if {![file isfile $file]} {
        fail $file "no such sweep output, so the sweep did not finish"
    }
    set lines [split [string trim [slurp_file $file]] \n]
    if {$set eq "mismatch"} {
        set expected [list v-sweep {*}[sample_vectors $device $lengths]]
    } else {
        set expected [list v-sweep {*}[vectors $device $lengths]]
    }
    if {[catch {join [lindex $lines 0]} names] || $names ne [join $expected]} {
        fail $file "names the columns '[string range [lindex $lines 0] 0 200]', not the saved vectors"
    }
    set grid [vgs_grid]
    if {[llength $lines] - 1 != [llength $grid]} {
        fail $file "holds [expr {[llength $lines] - 1}] gate voltages, not [llength $grid]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] vgs $grid {
        incr number
        if {[catch {llength $line} count]} {
            fail $file "line $number is not a row of numbers"
        }
        if {$count != [llength $expected]} {
            fail $file "line $number holds $count values, not [llength $expected]"
        }
        if {![finite_row $line]} {
            foreach value $line {
                if {![finite $value]} {
                    fail $file "line $number: '$value' is not a number"
                }
            }
        }
        if {abs($sign * [lindex $line 0] - $vgs) > 1e-6} {
            fail $file "line $number is at gate voltage [lindex $line 0], not [expr {$sign * $vgs}]"
        }
        lappend rows $line
    }
    return $rows
}

# Tell whether a string is a finite number
proc ::ilot::lut::finite {value} {
    # Refuse leading zeros as well, which expr reads as octal
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs($value) < 1e300}]
}

# Tell whether a row holds only finite numbers, by one match of the whole line
proc ::ilot::lut::finite_row {values} {
    set number {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp "^\\s*${number}(?:\\s+${number})*\\s*\$" $values]} {
        return 0
    }
    return [expr {[tcl::mathfunc::max {*}$values] < 1e300 && [tcl::mathfunc::min {*}$values] > -1e300}]
}

# Turn the nominal and mismatch sweeps of one temperature into table rows, by default on the drain axis of no supply
proc ::ilot::lut::table_rows {sweeps sample_sweeps lengths width {axis ""}} {
    variable vsb_grid
    variable saved
    variable samples
    variable sample_saved
    set grid [vgs_grid]
    if {$axis eq ""} {
        set axis [vds_axis]
    }
    set rows {}
    set length_index 0
    set sample_width [expr {$samples * [llength $sample_saved]}]
    foreach length $lengths {
        set vsb_index 0
        foreach vsb $vsb_grid {
            set vds_index 0
            foreach vds $axis {
                set first [expr {1 + $length_index * [llength $saved]}]
                set last [expr {$first + [llength $saved] - 1}]
                set sample_first [expr {1 + $length_index * $sample_width}]
                set sample_last [expr {$sample_first + $sample_width - 1}]
                foreach line [dict get $sweeps $vsb_index $vds_index] sample_line [dict get $sample_sweeps $vsb_index $vds_index] vgs $grid {
                    lassign [lrange $line $first $last] id gm gds cgg capbd cgdo cgd vth vdsat
                    if {$id == 0 || $gds == 0} {
                        return -code error "zero current or output conductance at l $length vgs $vgs vds $vds vsb $vsb"
                    }
                    set spread [spread [lrange $sample_line $sample_first $sample_last]]
                    if {$spread eq ""} {
                        return -code error "zero mean current or gm over the samples at l $length vgs $vgs vds $vds vsb $vsb"
                    }
                    set values [list $length $vgs $vds $vsb \
                        [expr {abs($id) / $width}] [expr {$gm / abs($id)}] [expr {$gm / $gds}] \
                        [expr {$cgg / $width}] [expr {($capbd + $cgdo + abs($cgd)) / $width}] \
                        [expr {abs($vth)}] [expr {abs($vdsat)}] {*}$spread]
                    lappend rows [join [lmap value $values {format %.5g $value}]]
                }
                incr vds_index
            }
            incr vsb_index
        }
        incr length_index
    }
    return $rows
}

# Return sid and svgs of the id gm pairs of the samples at one point, or nothing when a mean is zero
proc ::ilot::lut::spread {pairs} {
    set currents {}
    set gm_sum 0.0
    foreach {id gm} $pairs {
        lappend currents [expr {abs($id)}]
        set gm_sum [expr {$gm_sum + abs($gm)}]
    }
    set count [llength $currents]
    set mean_id [expr {[tcl::mathop::+ {*}$currents] / double($count)}]
    set mean_gm [expr {$gm_sum / $count}]
    if {$mean_id == 0 || $mean_gm == 0} {
        return ""
    }
    set sum 0.0
    foreach current $currents {
        set sum [expr {$sum + ($current - $mean_id) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [list [expr {$sigma / $mean_id}] [expr {$sigma / $mean_gm}]]
}

# Compare

# Compare two table folders file by file and stop at the first difference
proc ::ilot::lut::compare {dir_a dir_b} {
    foreach dir [list $dir_a $dir_b] {
        if {![file isdirectory $dir]} {
            return -code error "$dir: no such table folder"
        }
    }
    set files_a [files_under $dir_a]
    set files_b [files_under $dir_b]
    foreach name $files_a {
        if {$name ni $files_b} {
            fail [file join $dir_b $name] "is missing, but [file join $dir_a $name] exists"
        }
    }
    foreach name $files_b {
        if {$name ni $files_a} {
            fail [file join $dir_a $name] "is missing, but [file join $dir_b $name] exists"
        }
    }
    if {[llength $files_a] == 0} {
        return -code error "$dir_a: holds no tables"
    }
    foreach name $files_a {
        puts "comparing $name"
        flush stdout
        compare_file $name [file join $dir_a $name] [file join $dir_b $name]
    }
    puts "equal: [llength $files_a] tables in $dir_a and $dir_b"
}

# Return the files under a folder, relative to it and sorted
proc ::ilot::lut::files_under {dir {prefix ""}} {
    set names {}
    foreach path [lsort [glob -nocomplain -directory $dir *]] {
        set name [file join {*}$prefix [file tail $path]]
        if {[file isdirectory $path]} {
            lappend names {*}[files_under $path [list {*}$prefix [file tail $path]]]
        } else {
            lappend names $name
        }
    }
    return $names
}

# Compare two tables line by line, skipping the command line that names the output
proc ::ilot::lut::compare_file {name file_a file_b} {
    set lines_a [split [string trimright [slurp_file $file_a] \n] \n]
    set lines_b [split [string trimright [slurp_file $file_b] \n] \n]

    # Take the column names from the first line after the header
    set columns {}
    foreach line $lines_a {
        if {![string match #* $line]} {
            set columns $line
            break
        }
    }
    set count [expr {max([llength $lines_a], [llength $lines_b])}]
    for {set index 0} {$index < $count} {incr index} {
        set number [expr {$index + 1}]
        if {$index >= [llength $lines_a] || $index >= [llength $lines_b]} {
            set shorter [expr {$index >= [llength $lines_a] ? $file_a : $file_b}]
            set longer [expr {$index >= [llength $lines_a] ? $file_b : $file_a}]
            set line [lindex [expr {$index >= [llength $lines_a] ? $lines_b : $lines_a}] $index]
            return -code error "$name line $number: $shorter ends before it, $longer has '$line'"
        }
        set line_a [lindex $lines_a $index]
        set line_b [lindex $lines_b $index]
        if {$line_a eq $line_b} {
            continue
        }
        if {[string match "# command: *" $line_a] && [string match "# command: *" $line_b]} {
            continue
        }

        # Name the column when both lines are rows of the same width
        if {![string match #* $line_a] && ![catch {llength $line_a} width_a] && ![catch {llength $line_b} width_b]
            && $width_a == $width_b && ![catch {llength $columns}] && $width_a == [llength $columns]} {
            foreach value_a $line_a value_b $line_b column $columns {
                if {$value_a ne $value_b} {
                    return -code error "$name line $number column $column: $file_a has $value_a, $file_b has $value_b"
                }
            }
        }
        return -code error "$name line $number: $file_a has '$line_a', $file_b has '$line_b'"
    }
}

# Reader

# Load the table of one device, finger width, process and temperature
proc ::ilot::lut::load {dir device finger_width process temp} {
    variable columns
    variable devices
    variable tolerance
    if {![dict exists $devices $device]} {
        return -code error -errorcode {ILOT LUT} "unknown device '$device' (known: [join [dict keys $devices] {, }])"
    }
    set width [finger_width $finger_width]
    set temp [temperature $temp]
    set name [table_name $process $temp]
    set file [table_path $dir $device $width $process $temp]
    if {![file isfile $file]} {
        set lengths [sibling_lengths [file dirname $file]]
        if {[llength $lengths] == 0} {
            set lengths LENGTHS
        }
        fail $file "no such lookup table, build it with `[single_command $device $width $lengths $name $dir]`"
    }
    set lines [split [slurp_file $file] \n]

    # Read the header and check that it repeats the key of its path
    set header [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![string match #* $line]} {
            break
        }
        if {[regexp {^#\s*(\w+):\s*(.*)$} $line -> key value]} {
            dict set header $key $value
        }
    }
    foreach {key wanted unit} [list device $device "" finger_width $width " um" process $process "" temp $temp " C"] {
        if {![dict exists $header $key]} {
            fail $file "has no $key line in its header"
        }
        regexp {^(\S*)} [dict get $header $key] -> found
        if {$unit eq ""} {
            set same [expr {$found eq $wanted}]
        } else {
            set same [expr {[finite $found] && abs($found - $wanted) <= $tolerance * max(1.0, abs($wanted))}]
        }
        if {!$same} {
            fail $file "header names $key $found$unit, but its path names $wanted$unit"
        }
    }
    if {![dict exists $header vds]} {
        fail $file "has no vds line in its header, rebuild the table with lut build"
    }
    set header_vds [header_axis $file [dict get $header vds]]
    set names [string trim [lindex $lines $number-1]]
    if {$names ne $columns} {
        # Name the columns that a table of an earlier build lacks
        if {![catch {llength $names}]} {
            set missing [lmap column $columns {expr {$column in $names ? [continue] : $column}}]
            set kept [lmap column $columns {expr {$column in $names ? $column : [continue]}}]
            if {[llength $missing] > 0 && [join $kept] eq [join $names]} {
                fail $file "line $number lacks the columns [join $missing {, }], rebuild the table with lut build"
            }
        }
        fail $file "line $number names the columns '[lindex $lines $number-1]', not '$columns'"
    }

    # Read the rows, keyed by the grid values
    set rows {}
    set axes {l {} vgs {} vds {} vsb {}}
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count]} {
            fail $file "line $number is not a row of numbers"
        }
        if {$count != [llength $columns]} {
            fail $file "line $number holds $count values, not [llength $columns]"
        }
        if {![finite_row $line]} {
            foreach value $line column $columns {
                if {![finite $value]} {
                    fail $file "line $number column $column: '$value' is not a number"
                }
            }
        }
        set row [lmap value $line {expr {double($value)}}]
        foreach axis {l vgs vds vsb} value [lrange $row 0 3] {
            dict set axes $axis $value 1
        }
        lappend rows $number $row
    }
    if {[llength $rows] == 0} {
        fail $file "holds no rows"
    }

    # Index the grid and check that every point is present once
    set table [dict create file $file dir $dir device $device finger_width $width process $process temp $temp]
    set index [dict create]
    foreach axis {l vgs vds vsb} {
        set values [lsort -real [dict keys [dict get $axes $axis]]]
        dict set table $axis $values
        set position 0
        foreach value $values {
            dict set index $axis $value $position
            incr position
        }
    }

    # Check the drain voltages of the rows against the header
    set row_vds [dict get $table vds]
    set same [expr {[llength $row_vds] == [llength $header_vds]}]
    foreach found $row_vds wanted $header_vds {
        if {$same && abs($found - $wanted) > $tolerance * max(1.0, abs($wanted))} {
            set same 0
        }
    }
    if {!$same} {
        fail $file "rows hold vds [join [lmap value $row_vds {format %.5g $value}]] V, but its header names [join $header_vds] V"
    }

    set points [dict create]
    foreach {number row} $rows {
        set key [lmap axis {l vgs vds vsb} value [lrange $row 0 3] {dict get $index $axis $value}]
        if {[dict exists $points $key]} {
            fail $file "line $number repeats the point l [lindex $row 0] vgs [lindex $row 1] vds [lindex $row 2] vsb [lindex $row 3]"
        }
        dict set points $key [lrange $row 4 end]
    }
    set expected 1
    foreach axis {l vgs vds vsb} {
        set expected [expr {$expected * [llength [dict get $table $axis]]}]
    }
    if {[dict size $points] != $expected} {
        foreach l [dict get $table l] {
            foreach vgs [dict get $table vgs] {
                foreach vds [dict get $table vds] {
                    foreach vsb [dict get $table vsb] {
                        set key [lmap axis {l vgs vds vsb} value [list $l $vgs $vds $vsb] {dict get $index $axis $value}]
                        if {![dict exists $points $key]} {
                            fail $file "incomplete grid, [dict size $points] of $expected points, no row at l $l vgs $vgs vds $vds vsb $vsb"
                        }
                    }
                }
            }
        }
    }
    dict set table points $points

    # Flatten the grid into one list indexed by position, because a list-keyed dict lookup costs most of an interpolation
    set length_count [llength [dict get $table l]]
    set vgs_count [llength [dict get $table vgs]]
    set vds_count [llength [dict get $table vds]]
    set vsb_count [llength [dict get $table vsb]]
    set flat [lrepeat [expr {$length_count * $vgs_count * $vds_count * $vsb_count}] {}]
    dict for {key values} $points {
        lassign $key li g d b
        lset flat [expr {((($li * $vgs_count) + $g) * $vds_count + $d) * $vsb_count + $b}] $values
    }
    dict set table flat $flat
    dict set table strides [list [expr {$vgs_count * $vds_count * $vsb_count}] [expr {$vds_count * $vsb_count}] $vsb_count]
    return $table
}

# Return the drain voltages that a table's vds header line gives, refusing a line that is not an ascending list of numbers in V
proc ::ilot::lut::header_axis {file text} {
    set garbled "header line vds '$text' is not an ascending list of drain voltages in V"
    if {![regexp {^([^,]*\S) V(,.*)?$} $text -> values] || [catch {llength $values} count] || $count == 0} {
        fail $file $garbled
    }
    set previous ""
    foreach value $values {
        if {![finite $value] || ($previous ne "" && $value <= $previous)} {
            fail $file $garbled
        }
        set previous $value
    }
    return $values
}

# Return the lengths of a table
proc ::ilot::lut::lengths {table} {
    return [dict get $table l]
}

# Return the index of a grid length
proc ::ilot::lut::length_index {table l} {
    variable tolerance
    if {![finite $l]} {
        return -code error "length '$l' is not a number"
    }
    set position 0
    foreach length [dict get $table l] {
        if {abs($length - $l) <= $tolerance} {
            return $position
        }
        incr position
    }
    set least [least_length [dict get $table device]]
    if {$l < $least} {
        fail [dict get $table file] "length $l is under $least um, the least length of [dict get $table device], so no table can hold it"
    }
    set lengths [lsort -unique -real [lmap length [list {*}[dict get $table l] $l] {format %.5g $length}]]
    set command [single_command [dict get $table device] [dict get $table finger_width] $lengths \
        [table_name [dict get $table process] [dict get $table temp]] [dict get $table dir]]
    fail [dict get $table file] "length $l is not on the grid ([join [dict get $table l] {, }]), build it with `$command`"
}

# Return the list that a header line of a table in a folder gives, such as its lengths, or nothing
proc ::ilot::lut::sibling_header {folder key unit} {
    foreach file [lsort [glob -nocomplain -types f -directory $folder *.lut]] {
        set channel [open $file r]
        try {
            while {[gets $channel line] >= 0 && [string match #* $line]} {
                if {[regexp "^# $key: (.*) $unit\$" $line -> values] && ![catch {llength $values}]} {
                    return $values
                }
            }
        } finally {
            close $channel
        }
    }
    return ""
}

# Return the lengths that the header of a table in a folder names, or nothing
proc ::ilot::lut::sibling_lengths {folder} {
    return [sibling_header $folder lengths um]
}

# Return the lower index and weight of a value between two grid values
proc ::ilot::lut::bracket {table axis value} {
    variable tolerance
    if {![finite $value]} {
        return -code error "$axis '$value' is not a number"
    }
    set values [dict get $table $axis]
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        fail [dict get $table file] "$axis $value is outside the table ($low to $high)"
    }
    return [locate $values $value]
}

# Return the lower index and weight of a checked value on a sorted grid
proc ::ilot::lut::locate {values value} {
    set count [llength $values]
    if {$count == 1} {
        return {0 0 0.0}
    }

    # Clamp with conditionals, because min and max are Tcl procedures in 8.6 and cost most of a lookup
    set lower [lsearch -bisect -real $values $value]
    set lower [expr {$lower < 0 ? 0 : ($lower > $count - 2 ? $count - 2 : $lower)}]
    set start [lindex $values $lower]
    set end [lindex $values $lower+1]
    set weight [expr {($value - $start) / ($end - $start)}]
    set weight [expr {$weight < 0.0 ? 0.0 : ($weight > 1.0 ? 1.0 : $weight)}]
    return [list $lower [expr {$lower + 1}] $weight]
}

# Interpolate the table in vgs, vds and vsb at a grid length
proc ::ilot::lut::at {table l vgs vds vsb} {
    variable quantities
    set length_index [length_index $table $l]
    lassign [bracket $table vgs $vgs] g0 g1 gw
    lassign [bracket $table vds $vds] d0 d1 dw
    lassign [bracket $table vsb $vsb] b0 b1 bw

    # Between two vsb planes, align them at equal vgs - vth, because the current moves by decades with the threshold shift
    if {$bw == 0.0 || $b0 == $b1} {
        set sums [plane $table $length_index $vgs $d0 $d1 $dw $b0]
    } elseif {$bw == 1.0} {
        set sums [plane $table $length_index $vgs $d0 $d1 $dw $b1]
    } else {
        set index [lsearch -exact $quantities vth]
        set vth_0 [lindex [plane $table $length_index $vgs $d0 $d1 $dw $b0] $index]
        set vth_1 [lindex [plane $table $length_index $vgs $d0 $d1 $dw $b1] $index]
        set vth [expr {(1.0 - $bw) * $vth_0 + $bw * $vth_1}]
        set low [lindex [dict get $table vgs] 0]
        set high [lindex [dict get $table vgs] end]
        set shifted_0 [expr {min($high, max($low, $vgs - $vth + $vth_0))}]
        set shifted_1 [expr {min($high, max($low, $vgs - $vth + $vth_1))}]
        set lower [plane $table $length_index $shifted_0 $d0 $d1 $dw $b0]
        set upper [plane $table $length_index $shifted_1 $d0 $d1 $dw $b1]
        set sums [lmap a $lower b $upper {expr {(1.0 - $bw) * $a + $bw * $b}}]
        set index [lsearch -exact $quantities id_w]
        set current [expr {exp((1.0 - $bw) * log([lindex $lower $index]) + $bw * log([lindex $upper $index]))}]
        set sums [lreplace $sums $index $index $current]
    }
    set result [dict create]
    foreach quantity $quantities sum $sums {
        dict set result $quantity $sum
    }
    dict set result vgs [expr {double($vgs)}]
    dict set result vds [expr {double($vds)}]
    dict set result vsb [expr {double($vsb)}]
    dict set result l [lindex [dict get $table l] $length_index]
    return $result
}

# Interpolate one vsb plane bilinearly in vgs and vds, returning the quantities as a list
proc ::ilot::lut::plane {table length_index vgs d0 d1 dw b} {
    variable quantities
    lassign [locate [dict get $table vgs] $vgs] g0 g1 gw
    set flat [dict get $table flat]
    lassign [dict get $table strides] length_stride vgs_stride vds_stride
    set base [expr {$length_index * $length_stride + $b}]
    set corners {}
    foreach g [list $g0 $g1] g_weight [list [expr {1.0 - $gw}] $gw] {
        foreach d [list $d0 $d1] d_weight [list [expr {1.0 - $dw}] $dw] {
            lappend corners [expr {$g_weight * $d_weight}] [lindex $flat [expr {$base + $g * $vgs_stride + $d * $vds_stride}]]
        }
    }
    lassign $corners w0 v0 w1 v1 w2 v2 w3 v3
    set sums [lmap a $v0 b $v1 c $v2 d $v3 {expr {$w0 * $a + $w1 * $b + $w2 * $c + $w3 * $d}}]

    # Take the current geometrically, because it grows exponentially with vgs below threshold
    set current [lsearch -exact $quantities id_w]
    set log_current 0.0
    set used 0
    foreach {weight values} $corners {
        if {$weight != 0.0} {
            incr used
            set value [lindex $values $current]
            set log_current [expr {$log_current + $weight * log($value > 1e-30 ? $value : 1e-30)}]
        }
    }
    if {$used == 1} {
        return $sums
    }
    return [lreplace $sums $current $current [expr {exp($log_current)}]]
}

# Return one quantity at every grid gate voltage as a flat list of vgs value
proc ::ilot::lut::curve {table l quantity vds vsb} {
    set curve {}
    foreach vgs [dict get $table vgs] {
        lappend curve $vgs [dict get [at $table $l $vgs $vds $vsb] $quantity]
    }
    return $curve
}

# Return the grid gate voltages around the first crossing of a target on a curve, or nothing
proc ::ilot::lut::crossing {curve target} {
    foreach {vgs_0 value_0} [lrange $curve 0 end-2] {vgs_1 value_1} [lrange $curve 2 end] {
        if {($value_0 - $target) * ($value_1 - $target) > 0} {
            continue
        }
        return [list $vgs_0 $vgs_1]
    }
    if {[llength $curve] == 2 && [lindex $curve 1] == $target} {
        return [list [lindex $curve 0] [lindex $curve 0]]
    }
    return ""
}

# Find where a command prefix, given one more argument, changes sign between two ends, by false position with the Illinois step
proc ::ilot::lut::root {command low high tolerance} {
    set low_value [{*}$command $low]
    set high_value [{*}$command $high]
    if {$low_value == 0.0} {
        return $low
    }
    if {$high_value == 0.0} {
        return $high
    }
    if {($low_value < 0) == ($high_value < 0)} {
        return -code error -errorcode {ILOT LUT RANGE} "no sign change between $low and $high"
    }

    # Halve the weight of an end that stays put twice, so the search never stalls on one side
    set side 0
    for {set step 0} {$step < 60 && $high - $low > $tolerance} {incr step} {
        set middle [expr {($low * $high_value - $high * $low_value) / ($high_value - $low_value)}]
        if {!($middle > $low && $middle < $high)} {
            set middle [expr {($low + $high) / 2.0}]
        }
        set value [{*}$command $middle]
        if {$value == 0.0} {
            return $middle
        }
        if {($value < 0) == ($low_value < 0)} {
            set low $middle
            set low_value $value
            if {$side == -1} {
                set high_value [expr {$high_value / 2.0}]
            }
            set side -1
        } else {
            set high $middle
            set high_value $value
            if {$side == 1} {
                set low_value [expr {$low_value / 2.0}]
            }
            set side 1
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Narrow a crossing between two gate voltages on the interpolated table
proc ::ilot::lut::refine {table l quantity target bracket vds vsb} {
    lassign $bracket low high
    return [root [list ::ilot::lut::excess $table $l $quantity $target $vds $vsb] $low $high 1e-12]
}

# Return a quantity's distance from its target at a gate voltage, relative to the target
proc ::ilot::lut::excess {table l quantity target vds vsb vgs} {
    return [expr {[dict get [at $table $l $vgs $vds $vsb] $quantity] / $target - 1.0}]
}

# Find the gate voltage of a gm/ID on the strong-inversion side of its maximum
proc ::ilot::lut::vgs_for_gm_id {table l gm_id vds vsb} {
    if {![finite $gm_id]} {
        return -code error "gm/ID '$gm_id' is not a number"
    }
    set curve [curve $table $l gm_id $vds $vsb]

    # Drop the weak-inversion side, below the peak
    set peak 0
    set values [lmap {vgs value} $curve {set value}]
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $peak]} {
            set peak $index
        }
    }
    set strong [lrange $curve [expr {2 * $peak}] end]
    set strong_values [lrange $values $peak end]
    set low [tcl::mathfunc::min {*}$strong_values]
    set high [lindex $values $peak]

    set bracket [crossing $strong $gm_id]
    if {$bracket eq ""} {
        fail [dict get $table file] [format "gm/ID %g is out of reach at l %g vds %g vsb %g, the strong-inversion side spans %.5g to %.5g 1/V" \
            $gm_id $l $vds $vsb $low $high]
    }
    set vgs [refine $table $l gm_id $gm_id $bracket $vds $vsb]
    return [at $table $l $vgs $vds $vsb]
}

# Find the gate voltage of a current density
proc ::ilot::lut::vgs_for_id_w {table l id_w vds vsb} {
    if {![finite $id_w]} {
        return -code error "id_w '$id_w' is not a number"
    }
    # Search the grid by halves, because the current rises with vgs
    set grid [dict get $table vgs]
    set low 0
    set high [expr {[llength $grid] - 1}]
    set low_value [dict get [at $table $l [lindex $grid $low] $vds $vsb] id_w]
    set high_value [dict get [at $table $l [lindex $grid $high] $vds $vsb] id_w]
    set bracket ""
    if {$id_w >= $low_value && $id_w <= $high_value} {
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[dict get [at $table $l [lindex $grid $middle] $vds $vsb] id_w] < $id_w} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set bracket [list [lindex $grid $low] [lindex $grid $high]]
    }
    if {$bracket eq ""} {
        set values [list $low_value $high_value]
        fail [dict get $table file] [format "id_w %g A/um is out of reach at l %g vds %g vsb %g, the table spans %.5g to %.5g A/um" \
            $id_w $l $vds $vsb [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    set vgs [refine $table $l id_w $id_w $bracket $vds $vsb]
    return [at $table $l $vgs $vds $vsb]
}

# Load the PNP table unless already loaded
if {![namespace exists ::ilot::pnp]} {
    source [file join $::ilot::lut::here pnp.tcl]
}
