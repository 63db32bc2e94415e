# PNP lookup table

namespace eval ::ilot::pnp {
    variable here [file normalize [file dirname [info script]]]
    variable device pnp_05v5
    variable size W0p68L0p68
    variable model sky130_fd_pr__pnp_05v5_$size
    variable width 0.68
    variable unit w0p68

    # Emitter current grid
    variable current_start 1e-8
    variable decades 4
    variable per_decade 10

    variable columns {temp ie vbe beta}
    variable tolerance 1e-9
}

# Load the table helpers unless already loaded
if {[info commands ::ilot::lut::fail] eq ""} {
    source [file join $::ilot::pnp::here lut.tcl]
}

# Return the emitter currents of the sweep
proc ::ilot::pnp::currents {} {
    variable current_start
    variable decades
    variable per_decade
    set grid {}
    for {set index 0} {$index <= $decades * $per_decade} {incr index} {
        lappend grid [format %.5g [expr {$current_start * 10.0 ** (double($index) / $per_decade)}]]
    }
    return $grid
}

# Return the file of a process's table
proc ::ilot::pnp::table_path {dir process} {
    variable device
    variable unit
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $process]} {
        return -code error -errorcode {ILOT LUT} "process '$process' is not a name"
    }
    return [file join $dir $device $unit $process.lut]
}

# Return the single build command of the tables of some processes
proc ::ilot::pnp::single_command {processes temps out} {
    variable device
    return "tclsh ilot.tcl lut build -device $device -processes {[join $processes]} -temps {[join $temps]} -out $out"
}

# Return the temperatures of a list in their shortest form, sorted, refusing a repeat
proc ::ilot::pnp::temperatures {temps} {
    set shortest [lmap temp $temps {::ilot::lut::temperature $temp}]
    set sorted [lsort -real $shortest]
    if {[llength [lsort -unique -real $sorted]] != [llength $sorted]} {
        return -code error -errorcode {ILOT LUT} "temperatures '$temps' repeat a temperature"
    }
    return $sorted
}

# Return the plan of the tables of some processes, a run for each
proc ::ilot::pnp::single_plan {processes temps} {
    variable device
    variable width
    if {[llength $processes] == 0 || [llength $temps] == 0} {
        return -code error -errorcode {ILOT LUT} "a PNP table needs at least one process and one temperature"
    }
    set temps [temperatures $temps]
    set plan {}
    foreach process [lsort -unique $processes] {
        table_path . $process
        lappend plan [dict create kind pnp device $device width $width process $process temps $temps lengths {} users {}]
    }
    if {[llength $plan] != [llength $processes]} {
        return -code error -errorcode {ILOT LUT} "processes '$processes' repeat a process"
    }
    return $plan
}

# Return the temperatures from one end of a sweep to the other
proc ::ilot::pnp::sweep_temps {sweep} {
    lassign [lmap key {from to step} {dict get $sweep $key}] from to step
    set count [expr {int(round(($to - $from) / $step)) + 1}]
    set temps {}
    for {set index 0} {$index < $count} {incr index} {
        lappend temps [::ilot::lut::temperature [format %.5g [expr {$from + $index * $step}]]]
    }
    return $temps
}

# Build

# Return the sweep deck of one process
proc ::ilot::pnp::deck {run models} {
    variable device
    variable model
    variable size
    variable current_start
    variable decades
    variable per_decade
    set process [dict get $run process]
    set points [expr {$decades * $per_decade}]

    # Step the emitter current in equal ratios, because a dc sweep is linear in its source
    set lines [list "* VBE sweep of $device, one $size unit, process $process" \
        ".lib $models $process" \
        "vx x 0 0" \
        "bie 0 e i=[format %.5g $current_start]*pow(10, v(x)/$per_decade)" \
        "vb b 0 0" "vc c 0 0" \
        "xq c b e $model"]
    lappend lines .control "option numdgt=7" "set wr_singlescale" "set wr_vecnames" "save v(e) i(vb) i(vc)"
    set temp_index 0
    foreach temp [dict get $run temps] {
        lappend lines "option temp=$temp" "dc vx 0 $points 1" "wrdata [data_name $temp_index] v(e) i(vb) i(vc)" "destroy all"
        incr temp_index
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Name the data file of one temperature
proc ::ilot::pnp::data_name {temp_index} {
    return pnp_t$temp_index.dat
}

# Read the sweeps of a finished run and return the table rows
proc ::ilot::pnp::collect {folder run} {
    set grid [currents]
    set rows {}
    set temp_index 0
    foreach temp [dict get $run temps] {
        set file [file join $folder [data_name $temp_index]]
        foreach line [read_sweep $file] ie $grid {
            lassign $line - ve ib ic

            # Hold the base and collector currents to the forced emitter current, so a reversed source or a lost point fails
            if {abs(($ib + $ic) / $ie - 1.0) > 1e-3 || $ib <= 0 || $ic <= 0} {
                ::ilot::lut::fail $file "at temp $temp ie $ie the base and collector carry $ib and $ic A"
            }
            lappend rows [format "%s %s %.6g %.5g" $temp $ie $ve [expr {$ic / $ib}]]
        }
        incr temp_index
    }
    return $rows
}

# Read one wrdata file into its rows of numbers, checking every point
proc ::ilot::pnp::read_sweep {file} {
    if {![file isfile $file]} {
        ::ilot::lut::fail $file "no such sweep output, so the sweep did not finish"
    }
    set lines [split [string trim [::ilot::lut::slurp_file $file]] \n]
    set expected {v-sweep v(e) i(vb) i(vc)}
    if {[catch {join [lindex $lines 0]} names] || $names ne $expected} {
        ::ilot::lut::fail $file "names the columns '[string range [lindex $lines 0] 0 200]', not '$expected'"
    }
    set count [llength [currents]]
    if {[llength $lines] - 1 != $count} {
        ::ilot::lut::fail $file "holds [expr {[llength $lines] - 1}] emitter currents, not $count"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} values] || $values != 4 || ![::ilot::lut::finite_row $line]} {
            ::ilot::lut::fail $file "line $number is not a row of four numbers"
        }
        if {abs([lindex $line 0] - ($number - 2)) > 1e-6} {
            ::ilot::lut::fail $file "line $number is at sweep step [lindex $line 0], not [expr {$number - 2}]"
        }
        lappend rows $line
    }
    return $rows
}

# Return the header lines of one table
proc ::ilot::pnp::header {run command simulator} {
    variable device
    variable model
    variable size
    variable unit
    variable width
    variable columns
    variable per_decade
    set kit $::ilot::lut::kit
    set library $::ilot::lut::library
    set process [dict get $run process]
    set grid [currents]
    return [list \
        "# VBE lookup table of $device, one $size unit, process $process" \
        "# command: $command" \
        "# kit: $kit" \
        "# models: \$PDK_ROOT/$kit/$library, section $process" \
        "# simulator: $simulator, dc sweeps of the emitter current" \
        "# device: $device ($model)" \
        "# unit: $unit, one emitter of $width by $width um" \
        "# process: $process" \
        "# temps: [join [dict get $run temps]] C" \
        "# ie: [llength $grid] points from [lindex $grid 0] to [lindex $grid end] A, $per_decade a decade" \
        "# bias: emitter current forced, base and collector each to ground through a 0 V source" \
        "# units: temp in C, ie in A, vbe in V from emitter to base, beta plain" \
        "# beta: ic / ib" \
        $columns]
}

# Reader

# Load the table of one process
proc ::ilot::pnp::load {dir process} {
    variable device
    variable unit
    variable columns
    variable tolerance
    set file [table_path $dir $process]
    if {![file isfile $file]} {
        set temps [sibling_temps [file dirname $file]]
        if {[llength $temps] == 0} {
            set temps TEMPS
        }
        ::ilot::lut::fail $file "no such PNP table, build it with `[single_command $process $temps $dir]`"
    }
    set lines [split [::ilot::lut::slurp_file $file] \n]

    # Read the header and hold it to its path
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
    foreach key {device unit process temps ie} {
        if {![dict exists $header $key]} {
            ::ilot::lut::fail $file "has no $key line in its header"
        }
    }
    foreach {key wanted} [list device $device unit $unit process $process] {
        regexp {^([^\s,]*)} [dict get $header $key] -> found
        if {$found ne $wanted} {
            ::ilot::lut::fail $file "header names $key $found, but its path names $wanted"
        }
    }
    if {![regexp {^(.*) C$} [dict get $header temps] -> header_temps] || [catch {temperatures $header_temps} header_temps]} {
        ::ilot::lut::fail $file "header line temps '[dict get $header temps]' is not a list of temperatures"
    }
    if {![regexp {^([0-9]+) points from (\S+) to (\S+) A} [dict get $header ie] -> count first last]
        || ![::ilot::lut::finite $first] || ![::ilot::lut::finite $last]} {
        ::ilot::lut::fail $file "header line ie '[dict get $header ie]' does not give the current grid"
    }
    if {[string trim [lindex $lines $number-1]] ne $columns} {
        ::ilot::lut::fail $file "line $number names the columns '[lindex $lines $number-1]', not '$columns'"
    }

    # Read the rows
    set rows {}
    set temp_axis [dict create]
    set current_axis [dict create]
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} values]} {
            ::ilot::lut::fail $file "line $number is not a row of numbers"
        }
        if {$values != [llength $columns]} {
            ::ilot::lut::fail $file "line $number holds $values values, not [llength $columns]"
        }
        foreach value $line column $columns {
            if {![::ilot::lut::finite $value]} {
                ::ilot::lut::fail $file "line $number column $column: '$value' is not a number"
            }
        }
        foreach value [lrange $line 1 end] column [lrange $columns 1 end] {
            if {$value <= 0} {
                ::ilot::lut::fail $file "line $number column $column: '$value' is not above zero"
            }
        }
        lassign [lmap value $line {expr {double($value)}}] temp ie vbe beta
        dict set temp_axis $temp 1
        dict set current_axis $ie 1
        lappend rows $number [list $temp $ie $vbe $beta]
    }
    if {[llength $rows] == 0} {
        ::ilot::lut::fail $file "holds no rows"
    }

    # Hold the axes to the header
    set temps [lsort -real [dict keys $temp_axis]]
    foreach temp $header_temps {
        if {[lsearch -exact -real $temps $temp] < 0} {
            ::ilot::lut::fail $file "has no row at temp $temp C, which its header names"
        }
    }
    foreach temp $temps {
        if {[lsearch -exact -real $header_temps $temp] < 0} {
            ::ilot::lut::fail $file "has rows at temp $temp C, which its header does not name"
        }
    }
    set grid [lsort -real [dict keys $current_axis]]
    if {[llength $grid] != $count || abs([lindex $grid 0] / $first - 1) > $tolerance || abs([lindex $grid end] / $last - 1) > $tolerance} {
        ::ilot::lut::fail $file [format "holds %d currents from %.5g to %.5g A, but its header names %d from %.5g to %.5g A" \
            [llength $grid] [lindex $grid 0] [lindex $grid end] $count $first $last]
    }

    # Index the grid and check that every point is present once
    set temp_index [dict create]
    foreach temp $temps {
        dict set temp_index $temp [dict size $temp_index]
    }
    set current_index [dict create]
    foreach ie $grid {
        dict set current_index $ie [dict size $current_index]
    }
    set flat [lrepeat [expr {[llength $temps] * [llength $grid]}] {}]
    foreach {number row} $rows {
        lassign $row temp ie vbe beta
        set position [expr {[dict get $temp_index $temp] * [llength $grid] + [dict get $current_index $ie]}]
        if {[lindex $flat $position] ne ""} {
            ::ilot::lut::fail $file [format "line %d repeats the point temp %.5g ie %.5g" $number $temp $ie]
        }
        lset flat $position [list $vbe $beta]
    }
    foreach temp $temps {
        foreach ie $grid {
            if {[lindex $flat [expr {[dict get $temp_index $temp] * [llength $grid] + [dict get $current_index $ie]}]] eq ""} {
                ::ilot::lut::fail $file [format "incomplete grid, no row at temp %.5g ie %.5g" $temp $ie]
            }
        }
    }
    return [dict create file $file dir $dir process $process temps $temps ie $grid \
        log_ie [lmap ie $grid {expr {log($ie)}}] flat $flat]
}

# Return the temperatures that the header of a table in a folder names, or nothing
proc ::ilot::pnp::sibling_temps {folder} {
    return [::ilot::lut::sibling_header $folder temps C]
}

# Return the lower index and weight of a value on a sorted grid, refusing one outside it
proc ::ilot::pnp::bracket {table what values value shown low high unit} {
    variable tolerance
    set count [llength $values]
    if {$value < [lindex $values 0] - $tolerance || $value > [lindex $values end] + $tolerance} {
        ::ilot::lut::fail [dict get $table file] "$what $shown $unit is outside the table ($low to $high $unit)"
    }
    lassign [::ilot::lut::locate $values $value] lower upper weight
    return [list $lower $weight]
}

# Interpolate one column linearly in log(ie) and in temperature
proc ::ilot::pnp::interpolate {table column ie temp} {
    foreach {name value} [list ie $ie temp $temp] {
        if {![::ilot::lut::finite $value]} {
            return -code error -errorcode {ILOT LUT} "$name '$value' is not a number"
        }
    }
    if {$ie <= 0} {
        return -code error -errorcode {ILOT LUT} "ie '$ie' is not above zero"
    }
    set grid [dict get $table ie]
    set temps [dict get $table temps]
    lassign [bracket $table ie [dict get $table log_ie] [expr {log($ie)}] [format %.5g $ie] \
        [format %.5g [lindex $grid 0]] [format %.5g [lindex $grid end]] A] c0 cw
    lassign [bracket $table temp $temps [expr {double($temp)}] [format %.5g $temp] \
        [format %.5g [lindex $temps 0]] [format %.5g [lindex $temps end]] C] t0 tw
    set position [lsearch -exact {vbe beta} $column]
    set flat [dict get $table flat]
    set count [llength $grid]
    set sum 0.0
    foreach t [list $t0 [expr {$t0 + 1}]] t_weight [list [expr {1.0 - $tw}] $tw] {
        foreach c [list $c0 [expr {$c0 + 1}]] c_weight [list [expr {1.0 - $cw}] $cw] {
            set weight [expr {$t_weight * $c_weight}]
            if {$weight != 0.0} {
                set sum [expr {$sum + $weight * [lindex $flat [expr {$t * $count + $c}] $position]}]
            }
        }
    }
    return $sum
}

# Return VBE of one unit at an emitter current and temperature
proc ::ilot::pnp::vbe {table ie temp} {
    return [interpolate $table vbe $ie $temp]
}

# Return the current gain of one unit at an emitter current and temperature
proc ::ilot::pnp::beta {table ie temp} {
    return [interpolate $table beta $ie $temp]
}

# Return VBE at a current less VBE at that current divided by a ratio
proc ::ilot::pnp::delta_vbe {table current ratio temp} {
    if {![::ilot::lut::finite $ratio] || $ratio <= 0} {
        return -code error -errorcode {ILOT LUT} "ratio '$ratio' is not above zero"
    }
    return [expr {[vbe $table $current $temp] - [vbe $table [expr {double($current) / $ratio}] $temp]}]
}
