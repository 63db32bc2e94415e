# Delta-VBE temperature sensor sizer

namespace eval ::ilot::tsense {
    variable here [file normalize [file dirname [info script]]]
    variable lib [file join [file dirname [file dirname $here]] lib]
    variable types {n nfet_g5v0d10v5 p pfet_g5v0d10v5}
    variable mos {}
    variable pnp {}
    variable kelvin 273.15
    # Sheet resistance of res_xhigh_po in ohm by the corner's res key, and its card's coefficients
    variable sheets {nominal 2000.0 high 2300.0 low 1700.0}
    variable head_tc {-4.3e-4 -1.3e-5}
    variable body_tc2 2.7e-6
    variable tnom 25.0
    # Largest Vds and Vgs in the MOS tables
    variable vds_top 2.6
    variable vgs_top 2.2
    variable lines {}
    # Targets that the sizer reads, with their keys
    variable needed {
        design {corner finger_width}
        core {current temp ratio vbe_share}
        resistor {width}
        mirror {l}
        ota {l gm_id tail_share load_l mismatch_mv}
        driver {l}
        startup {l kick_share}
        loop {ugb_over_pole headroom}
    }
}

foreach library {sizing limits spec lut pnp} {
    if {[info commands ::ilot::${library}::read] eq "" && [info commands ::ilot::${library}::load] eq ""} {
        source [file join $::ilot::tsense::lib $library.tcl]
    }
}
namespace eval ::ilot::tsense {
    namespace import ::ilot::run::finite
}

# Report a fault of the sizer and stop
proc ::ilot::tsense::fail {message} {
    return -code error -errorcode {ILOT TSENSE} $message
}

# Print a line of the sizer's record
proc ::ilot::tsense::show {text} {
    variable lines
    lappend lines $text
    puts $text
}

# Print one named quantity
proc ::ilot::tsense::say {name value unit {note ""}} {
    if {[string is double -strict $value]} {
        set value [format %.4g $value]
    }
    show [string trimright [format "  %-44s %12s %-6s %s" $name $value $unit $note]]
}

# Print a heading
proc ::ilot::tsense::heading {text} {
    show ""
    show $text
}

# Return a sizing target of the specification
proc ::ilot::tsense::target {spec name key} {
    if {![dict exists $spec targets $name $key]} {
        fail "the specification has no target $name -$key"
    }
    return [dict get $spec targets $name $key]
}

# Return the MOS lengths of each device that a sensor specification asks for
proc ::ilot::tsense::lengths {spec} {
    set wanted [dict create nfet_g5v0d10v5 {} pfet_g5v0d10v5 {}]
    foreach {device name key} {
        pfet_g5v0d10v5 mirror l pfet_g5v0d10v5 ota l pfet_g5v0d10v5 startup l
        nfet_g5v0d10v5 ota load_l nfet_g5v0d10v5 driver l
    } {
        dict lappend wanted $device [format %.5g [target $spec $name $key]]
    }
    dict for {device values} $wanted {
        dict set wanted $device [lsort -unique -real $values]
    }
    return $wanted
}

# Return the temperatures at which the sizer reads the MOS tables: both ends of the sweep and each corner's own
proc ::ilot::tsense::temperatures {spec corner} {
    set sweep [dict get $spec sweep]
    return [lsort -unique -real [list [dict get $sweep from] [dict get $spec corners $corner temp] [dict get $sweep to]]]
}

# Load the MOS tables of every corner at its temperatures and the PNP table of every process
proc ::ilot::tsense::load_tables {spec lut_dir} {
    variable types
    variable mos
    variable pnp
    set mos {}
    set pnp {}
    set finger [target $spec design finger_width]
    dict for {corner body} [dict get $spec corners] {
        set process [dict get $body process]
        foreach temp [temperatures $spec $corner] {
            dict for {kind device} $types {
                if {![dict exists $mos $kind $process $temp]} {
                    dict set mos $kind $process $temp [::ilot::lut::load $lut_dir $device $finger $process $temp]
                }
            }
        }
        if {![dict exists $pnp $process]} {
            dict set pnp $process [::ilot::pnp::load $lut_dir $process]
        }
    }
}

# Return a MOS operating point, Vds held inside the table
proc ::ilot::tsense::point {kind process temp l w vgs vds vsb} {
    variable mos
    variable vds_top
    variable vgs_top
    set row [::ilot::lut::at [dict get $mos $kind $process $temp] $l [expr {min($vgs, $vgs_top)}] \
        [expr {min(max($vds, 0.02), $vds_top)}] $vsb]
    set id [expr {[dict get $row id_w] * $w}]
    dict set row id $id
    dict set row w $w
    dict set row gm [expr {[dict get $row gm_id] * $id}]
    dict set row gds [expr {[dict get $row gm_id] * $id / [dict get $row gm_gds]}]
    dict set row cgg [expr {[dict get $row cgg_w] * $w}]
    dict set row cdd [expr {[dict get $row cdd_w] * $w}]
    return $row
}

# Return the operating point of a MOS device carrying a current
proc ::ilot::tsense::carrying {kind process temp l w id vds vsb} {
    variable mos
    variable vds_top
    set vds [expr {min(max($vds, 0.02), $vds_top)}]
    set row [::ilot::lut::vgs_for_id_w [dict get $mos $kind $process $temp] $l [expr {$id / $w}] $vds $vsb]
    return [point $kind $process $temp $l $w [dict get $row vgs] $vds $vsb]
}

# Return the finger count that brings a device carrying a current nearest a gm/ID, one at least
proc ::ilot::tsense::fingers_for {kind process temp l finger id gm_id vds vsb} {
    set best 1
    set nearest ""
    for {set count 1} {$count <= 64} {incr count} {
        set reached [dict get [carrying $kind $process $temp $l [expr {$count * $finger}] $id $vds $vsb] gm_id]
        set error [expr {abs($reached - $gm_id)}]
        if {$nearest eq "" || $error < $nearest} {
            set nearest $error
            set best $count
        }
        if {$reached > $gm_id} {
            break
        }
    }
    return $best
}

# Return the core OTA's input offset from mismatch (1 sigma, V), the load referred by its gm over the pair's
#
# The tables' svgs column is the sigma of one finger's gate voltage, so n fingers take it over sqrt(n).
proc ::ilot::tsense::ota_mismatch {process temp pair_l load_l finger pair_fingers load_fingers current} {
    set pair [carrying p $process $temp $pair_l [expr {$pair_fingers * $finger}] $current 0.8 0]
    set load [carrying n $process $temp $load_l [expr {$load_fingers * $finger}] $current 1.0 0]
    return [expr {sqrt(2 * pow([dict get $pair svgs], 2) / $pair_fingers
        + 2 * pow([dict get $load gm] / [dict get $pair gm] * [dict get $load svgs], 2) / $load_fingers)}]
}

# Resistor

# Return the parts of a res_xhigh_po resistor of a width and length at a sheet resistance:
# head and body resistance in ohm and the squares of the body
#
# The expressions are the kit's own, with the poly width at its nominal.
proc ::ilot::tsense::resistor {w l sheet} {
    set weff [expr {$w - 0.056}]
    set crowded [expr {$weff - 0.0672 * max(0.69 - $w, 0.0)}]
    set head [expr {188.2 / ($crowded + 1.41)}]
    set squares [expr {($l - 0.0592) / $crowded}]
    return [dict create head $head body [expr {$sheet * $squares}] squares $squares \
        total [expr {2 * $head + $sheet * $squares}]]
}

# Return the drawn length of a res_xhigh_po resistor that gives a resistance at the nominal sheet, on a 0.01 um grid
proc ::ilot::tsense::resistor_length {w resistance} {
    variable sheets
    set parts [resistor $w 1.0 [dict get $sheets nominal]]
    set crowded [expr {($w - 0.056) - 0.0672 * max(0.69 - $w, 0.0)}]
    set l [expr {($resistance - 2 * [dict get $parts head]) * $crowded / [dict get $sheets nominal] + 0.0592}]
    return [expr {round($l * 100) / 100.0}]
}

# Return a resistor's value at a temperature with the card's tc1 and tc2 applied by hand
proc ::ilot::tsense::resistor_card {parts sheet temp} {
    variable head_tc
    variable body_tc2
    variable tnom
    lassign $head_tc head1 head2
    set body1 [expr {-1.47e-3 - 5e-7 * $sheet}]
    set body2 $body_tc2
    set delta [expr {$temp - $tnom}]
    return [expr {2 * [dict get $parts head] * (1 + $head1 * $delta + $head2 * $delta * $delta)
        + [dict get $parts body] * (1 + $body1 * $delta + $body2 * $delta * $delta)}]
}

# Core

# Return the core current at a temperature, the current at which the resistor drops the delta VBE of its branches
#
# Delta VBE moves little with the current, so twenty passes settle it.
proc ::ilot::tsense::core_current {process temp resistance ratio} {
    variable pnp
    set table [dict get $pnp $process]
    set current 1e-6
    for {set pass 0} {$pass < 20} {incr pass} {
        set current [expr {[::ilot::pnp::delta_vbe $table $current $ratio $temp] / $resistance}]
    }
    return $current
}

# Return the index of a temperature on a grid, within a rounding of the step, or -1
proc ::ilot::tsense::grid_index {temps temp} {
    set index 0
    foreach value $temps {
        if {abs($value - $temp) < 1e-9 * max(1.0, abs($temp))} {
            return $index
        }
        incr index
    }
    return -1
}

# Return the error after the trim, in C, of each temperature for a given alpha and A
#
# The trim adds to VBE a term in proportion to delta VBE, so the reading at the
# trim temperature is exact. That term is the process spread of VBE, which is PTAT.
proc ::ilot::tsense::trimmed_errors {temps vbe dvbe alpha scale trim} {
    variable kelvin
    set index [grid_index $temps $trim]
    if {$index < 0} {
        fail "the trim temperature $trim C is not among the sweep's temperatures"
    }
    set wanted [expr {($trim + $kelvin) / $scale}]
    set dvbe_trim [lindex $dvbe $index]
    set offset [expr {$alpha * $dvbe_trim * (1.0 / $wanted - 1) - [lindex $vbe $index]}]
    set errors {}
    foreach temp $temps base $vbe delta $dvbe {
        set trimmed [expr {$base + $offset * $delta / $dvbe_trim}]
        set mu [expr {$alpha * $delta / ($trimmed + $alpha * $delta)}]
        lappend errors [expr {$scale * $mu - $kelvin - $temp}]
    }
    return $errors
}

# Return the largest magnitude of a list
proc ::ilot::tsense::largest {values} {
    set top 0.0
    foreach value $values {
        set top [expr {max($top, abs($value))}]
    }
    return $top
}

# Fit alpha and A together for the least largest error over the sweep
#
# A trim that adds a term in delta VBE trades alpha against A, so the fit asks
# that the reading be exact at the trim temperature with no trim at all. That
# sets A for each alpha and leaves alpha alone to search: a grid over 2 to 30,
# then finer grids around the best, each a fixed count of steps.
proc ::ilot::tsense::fit_trim {temps vbe dvbe trim} {
    variable kelvin
    if {[llength $temps] < 3 || [llength $vbe] != [llength $temps] || [llength $dvbe] != [llength $temps]} {
        fail "the fit needs VBE and delta VBE at three temperatures or more, one each ([llength $temps], [llength $vbe], [llength $dvbe])"
    }
    foreach value [concat $vbe $dvbe] {
        if {![finite $value] || $value <= 0} {
            fail "the fit was given '$value', not a positive VBE or delta VBE"
        }
    }
    set index [grid_index $temps $trim]
    if {$index < 0} {
        fail "the trim temperature $trim C is not among the fit's temperatures ($temps)"
    }
    set base [lindex $vbe $index]
    set delta [lindex $dvbe $index]
    set alpha 16.0
    set span 14.0
    set best ""
    for {set round 0} {$round < 6} {incr round} {
        set centre $alpha
        for {set step -50} {$step <= 50} {incr step} {
            set candidate [expr {$centre + $span * $step / 50.0}]
            if {$candidate <= 0} {
                continue
            }
            set scale [expr {($trim + $kelvin) * ($base + $candidate * $delta) / ($candidate * $delta)}]
            set error [largest [trimmed_errors $temps $vbe $dvbe $candidate $scale $trim]]
            if {$best eq "" || $error < $best} {
                set best $error
                set alpha $candidate
            }
        }
        set span [expr {$span / 25.0}]
    }
    set scale [expr {($trim + $kelvin) * ($base + $alpha * $delta) / ($alpha * $delta)}]
    return [list $alpha $scale $best]
}

# Return the sweep's temperatures
proc ::ilot::tsense::sweep_temps {spec} {
    set sweep [dict get $spec sweep]
    set temps {}
    set count [expr {round(([dict get $sweep to] - [dict get $sweep from]) / double([dict get $sweep step]))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend temps [expr {[dict get $sweep from] + $index * double([dict get $sweep step])}]
    }
    return $temps
}

# Return the res key of each corner from the locked limits file
proc ::ilot::tsense::res_keys {limits_file} {
    set keys {}
    foreach corner [::ilot::limits::corners $limits_file] {
        dict set keys [dict get $corner name] [expr {[dict exists $corner res] ? [dict get $corner res] : "nominal"}]
    }
    return $keys
}

# Size the sensor and return its sizing dict
proc ::ilot::tsense::size {spec_file lut_dir limits_file} {
    variable kelvin
    variable sheets
    variable lines
    variable needed
    set lines {}
    set spec [::ilot::spec::read $spec_file]
    ::ilot::spec::require_topology $spec_file $spec delta_vbe
    ::ilot::spec::require_targets $spec_file $spec delta_vbe $needed
    load_tables $spec $lut_dir
    set design [target $spec design corner]
    set process [dict get $spec corners $design process]
    set finger [target $spec design finger_width]
    set ratio [target $spec core ratio]
    set design_temp [target $spec core temp]
    set aimed [target $spec core current]
    set trim [dict get $spec sweep trim]
    set temps [sweep_temps $spec]
    set res_keys [res_keys $limits_file]
    set corners [dict keys [dict get $spec corners]]
    show "sizing [dict get $spec block] from $spec_file, designed at $design, tables from $lut_dir"

    # Core: delta VBE and the resistor
    heading "Core at $design, $ratio units against one"
    set table [dict get $::ilot::tsense::pnp $process]
    set dvbe_aim [::ilot::pnp::delta_vbe $table $aimed $ratio $design_temp]
    say "delta VBE at [format %g $design_temp] C, [format %.3g [expr {$aimed * 1e6}]] uA" [expr {$dvbe_aim * 1e3}] mV "VBE(I) - VBE(I/$ratio) from the PNP table"
    say "the ideal law kT/q ln $ratio" [expr {1.380649e-23 * ($design_temp + $kelvin) / 1.602176634e-19 * log($ratio) * 1e3}] mV
    set width [target $spec resistor width]
    set length [resistor_length $width [expr {$dvbe_aim / $aimed}]]
    set parts [resistor $width $length [dict get $sheets nominal]]
    set resistance [dict get $parts total]
    say "R needed" [expr {$dvbe_aim / $aimed / 1e3}] kohm
    say "R drawn, res_xhigh_po [format %g $width] by [format %g $length] um" [expr {$resistance / 1e3}] kohm \
        "[format %.2f [dict get $parts squares]] squares and two heads of [format %.1f [dict get $parts head]] ohm"

    # Core current over temperature and corners
    heading "Core current (ngspice keeps R flat over temperature, see below for the card's coefficients)"
    set currents {}
    foreach corner $corners {
        set corner_process [dict get $spec corners $corner process]
        set sheet [dict get $sheets [dict get $res_keys $corner]]
        set corner_r [dict get [resistor $width $length $sheet] total]
        foreach temp [temperatures $spec $corner] {
            set current [core_current $corner_process $temp $corner_r $ratio]
            dict set currents $corner $temp $current
            say "$corner at [format %g $temp] C, R [format %.2f [expr {$corner_r / 1e3}]] kohm" [expr {$current * 1e6}] uA
        }
    }
    set core [dict get $currents $design $design_temp]

    # Delta VBE and its slope over the sweep at the design corner
    heading "Delta VBE and VBE at $design over the sweep"
    set vbe_list {}
    set dvbe_list {}
    set share [target $spec core vbe_share]
    foreach temp $temps {
        set current [core_current $process $temp $resistance $ratio]
        set delta [::ilot::pnp::delta_vbe $table $current $ratio $temp]
        set base [::ilot::pnp::vbe $table [expr {$share * $current}] $temp]
        lappend dvbe_list $delta
        lappend vbe_list $base
        show [format "  %6.1f C  core %6.3f uA  delta VBE %7.3f mV  VBE at %.2g of it %7.4f V" $temp [expr {$current * 1e6}] \
            [expr {$delta * 1e3}] $share $base]
    }
    set slope [expr {([lindex $dvbe_list end] - [lindex $dvbe_list 0]) / ([lindex $temps end] - [lindex $temps 0])}]
    say "delta VBE slope" [expr {$slope * 1e6}] uV/K "from [lindex $temps 0] to [lindex $temps end] C"
    say "delta VBE extrapolated to zero at" [expr {[lindex $temps 0] + $kelvin - [lindex $dvbe_list 0] / $slope}] K

    # Readout: alpha and A for the least error after the trim
    lassign [fit_trim $temps $vbe_list $dvbe_list $trim] alpha scale error
    heading "Readout, fitted at $design for the least error after a trim at [format %g $trim] C"
    say "alpha" $alpha ""
    say "A" $scale K
    say "largest error after the trim" $error C
    set residual [trimmed_errors $temps $vbe_list $dvbe_list $alpha $scale $trim]

    # Mirror: one finger a unit of half the core current
    heading "Mirror"
    set vdd [dict get $spec corners $design vdd]
    set mirror_l [target $spec mirror l]
    set unit [expr {$share * $core}]
    set unit_point [carrying p $process $design_temp $mirror_l $finger $unit [expr {$vdd - [lindex $vbe_list 0]}] 0]
    say "unit current" [expr {$unit * 1e6}] uA "a finger of $finger by $mirror_l um"
    say "unit gm/ID" [dict get $unit_point gm_id] 1/V
    say "unit VSG" [dict get $unit_point vgs] V
    set units [dict create core1 [expr {round(1 / $share)}] core8 [expr {round(1 / $share)}] vbe 1 \
        tail [expr {round([target $spec ota tail_share] / $share)}] diode 1]
    dict for {branch count} $units {
        say "  $branch" $count units
    }

    # Core OTA: PMOS pair, NMOS mirror load
    heading "Core OTA at $design"
    set ota_l [target $spec ota l]
    set load_l [target $spec ota load_l]
    set half [expr {[target $spec ota tail_share] * $core / 2}]
    set pair_fingers [fingers_for p $process $design_temp $ota_l $finger $half [target $spec ota gm_id] 1.0 0]
    set load_fingers 1

    # Add fingers to the pair and the load alike until the offset from mismatch meets its target
    set budget [expr {[target $spec ota mismatch_mv] * 1e-3}]
    for {set added 0} {$added <= 16} {incr added} {
        set sigma [ota_mismatch $process $design_temp $ota_l $load_l $finger [expr {$pair_fingers + $added}] \
            [expr {$load_fingers + $added}] $half]
        if {$sigma <= $budget} {
            break
        }
    }
    if {$sigma > $budget} {
        fail "the core OTA's offset from mismatch stays at [format %.2f [expr {$sigma * 1e3}]] mV (1 sigma) with 16 fingers added, over the [target $spec ota mismatch_mv] mV target"
    }
    incr pair_fingers $added
    incr load_fingers $added
    set driver_l [target $spec driver l]
    set driver_fingers [expr {round($load_fingers * $unit / $half)}]
    say "pair, each" $pair_fingers fingers "at $ota_l um, [format %.3g [expr {$half * 1e6}]] uA"
    say "load, each" $load_fingers fingers "at $load_l um"
    say "driver" $driver_fingers fingers "at $driver_l um, the load's density at a unit's current"

    # Output range, gain and loop at every corner and temperature
    set rows {}
    set worst_room ""
    foreach corner $corners {
        set corner_process [dict get $spec corners $corner process]
        set corner_vdd [dict get $spec corners $corner vdd]
        foreach temp [temperatures $spec $corner] {
            set current [dict get $currents $corner $temp]
            set half_now [expr {[target $spec ota tail_share] * $current / 2}]
            set ve1 [::ilot::pnp::vbe [dict get $::ilot::tsense::pnp $corner_process] $current $temp]
            set pair [carrying p $corner_process $temp $ota_l [expr {$pair_fingers * $finger}] $half_now 0.8 0]
            set tail_node [expr {$ve1 + [dict get $pair vgs]}]
            set load [carrying n $corner_process $temp $load_l [expr {$load_fingers * $finger}] $half_now 1.0 0]
            set driver [carrying n $corner_process $temp $driver_l [expr {$driver_fingers * $finger}] [expr {$share * $current}] 1.0 0]
            set tail_unit [carrying p $corner_process $temp $mirror_l $finger [expr {$share * $current}] \
                [expr {$corner_vdd - $tail_node}] 0]
            set high [expr {$tail_node - [dict get $pair vdsat]}]
            set low [dict get $load vdsat]
            set needed [dict get $driver vgs]
            set room [expr {min($high - $needed, $needed - $low)}]
            set tail_room [expr {$corner_vdd - $tail_node - [dict get $tail_unit vdsat]}]
            set gain [expr {[dict get $pair gm] / ([dict get $pair gds] + [dict get $load gds])}]
            lappend rows [list $corner $temp $current $ve1 $tail_node $low $high $needed $room $tail_room $gain]
            if {$worst_room eq "" || min($room, $tail_room) < [lindex $worst_room 0]} {
                set worst_room [list [expr {min($room, $tail_room)}] $corner $temp]
            }
        }
    }
    show [format "  %-8s %6s %9s %8s %8s %16s %9s %8s %9s %8s" corner "T/C" "core/uA" "ve1/V" "tail/V" "output range/V" "driver/V" "room/V" "tail room" "gain"]
    foreach row $rows {
        lassign $row corner temp current ve1 tail_node low high needed room tail_room gain
        show [format "  %-8s %6.1f %9.3f %8.3f %8.3f %7.3f to %6.3f %9.3f %8.3f %9.3f %8.0f" $corner $temp \
            [expr {$current * 1e6}] $ve1 $tail_node $low $high $needed $room $tail_room $gain]
    }
    set headroom [target $spec loop headroom]
    lassign $worst_room least least_corner least_temp
    if {$least < $headroom} {
        fail "the core OTA's output range leaves [format %.3f $least] V at $least_corner, [format %g $least_temp] C, under the [format %g $headroom] V needed"
    }
    say "least room, output range or tail" $least V "at $least_corner, [format %g $least_temp] C"

    # Offset of the core OTA from the tables' mismatch columns
    set pair [carrying p $process $design_temp $ota_l [expr {$pair_fingers * $finger}] $half 0.8 0]
    set load [carrying n $process $design_temp $load_l [expr {$load_fingers * $finger}] $half 1.0 0]
    set sigma [ota_mismatch $process $design_temp $ota_l $load_l $finger $pair_fingers $load_fingers $half]
    say "OTA pair gm" [expr {[dict get $pair gm] * 1e6}] uS "gm/ID [format %.2f [dict get $pair gm_id]]"
    say "OTA offset from mismatch (1 sigma)" [expr {$sigma * 1e3}] mV
    say "core current per mV of offset" [expr {1e-3 / $dvbe_aim * 100}] %

    # Loop: OTA output pole, then the mirror gate
    heading "Loop at $design"
    set driver [carrying n $process $design_temp $driver_l [expr {$driver_fingers * $finger}] $unit 1.0 0]
    set diode [carrying p $process $design_temp $mirror_l [expr {[dict get $units diode] * $finger}] $unit 1.0 0]
    set output_r [expr {1.0 / ([dict get $pair gds] + [dict get $load gds])}]
    set copy [expr {double([dict get $units core1]) / [dict get $units diode]}]
    set loop_gain [expr {[dict get $pair gm] * $output_r * [dict get $driver gm] * $copy * $resistance}]
    set gate_units [expr {[tcl::mathop::+ {*}[dict values $units]]}]
    set gate_cap [expr {$gate_units * [dict get $unit_point cgg] + [dict get $driver cdd]}]
    set pole2 [expr {[dict get $diode gm] / (2 * acos(-1) * $gate_cap)}]
    set own_cap [expr {[dict get $driver cgg] + [dict get $pair cdd] + [dict get $load cdd]}]
    set ugb_aim [expr {[target $spec loop ugb_over_pole] * $pole2}]
    set needed_cap [expr {[dict get $pair gm] * [dict get $driver gm] * $copy * $resistance / (2 * acos(-1) * $ugb_aim)}]
    # Hold the compensation to vss, not vdd, so that the supply ramp can't start the core through it
    set comp_unit [dict get [point n $process $design_temp $driver_l $finger [dict get $driver vgs] 0.02 0] cgg]
    set comp_fingers [expr {max(0, int(ceil(($needed_cap - $own_cap) / $comp_unit)))}]
    set total_cap [expr {$own_cap + $comp_fingers * $comp_unit}]
    set ugb [expr {[dict get $pair gm] * [dict get $driver gm] * $copy * $resistance / (2 * acos(-1) * $total_cap)}]
    set margin [expr {90 - atan($ugb / $pole2) * 180 / acos(-1)}]
    say "loop gain" [expr {20 * log10($loop_gain)}] dB
    say "mirror gate pole" [expr {$pole2 / 1e6}] MHz "gm of the diode over [format %.0f [expr {$gate_cap * 1e15}]] fF"
    say "OTA output capacitance, own" [expr {$own_cap * 1e15}] fF
    say "compensation, NMOS capacitor to vss" $comp_fingers fingers "at $driver_l um, [format %.0f [expr {$comp_fingers * $comp_unit * 1e15}]] fF at the output's bias"
    say "loop UGB" [expr {$ugb / 1e6}] MHz
    say "phase margin, two poles" $margin deg

    # Start-up: a PMOS capacitor from vdd lifts the driver's gate while the supply ramps, so the driver pulls the
    # mirror gate down and the loop takes over. It draws no current once the supply is up.
    set kick_share [target $spec startup kick_share]
    set startup_l [target $spec startup l]
    set kick_unit [dict get [point p $process $design_temp $startup_l $finger 2.2 0.02 0] cgg]
    set kick_cap [expr {$kick_share / (1 - $kick_share) * $total_cap}]
    set kick_fingers [expr {int(ceil($kick_cap / $kick_unit))}]
    set kick_cap [expr {$kick_fingers * $kick_unit}]
    set coupling [expr {$kick_cap / ($kick_cap + $total_cap)}]
    heading "Start-up: PMOS capacitor from vdd to the driver's gate"
    say "start-up capacitor" $kick_fingers fingers "at $startup_l um, [format %.0f [expr {$kick_cap * 1e15}]] fF against [format %.0f [expr {$total_cap * 1e15}]] fF to vss"
    say "share of the supply ramp on the driver's gate" $coupling ""
    set pulls {}
    foreach corner $corners {
        set corner_process [dict get $spec corners $corner process]
        set corner_vdd [dict get $spec corners $corner vdd]
        foreach temp [temperatures $spec $corner] {
            set lift [expr {$coupling * $corner_vdd}]
            set threshold [dict get [point n $corner_process $temp $driver_l [expr {$driver_fingers * $finger}] 1.0 1.0 0] vth]
            dict set pulls $corner $temp 0.0
            say "  $corner at [format %g $temp] C: the gate lifted to" $lift V "driver threshold [format %.3f $threshold] V"
            if {$lift < $threshold + $headroom} {
                fail "the start-up capacitor lifts the driver's gate to [format %.3f $lift] V at $corner, [format %g $temp] C, under its threshold of [format %.3f $threshold] V and the [format %g $headroom] V headroom"
            }
        }
    }

    # Supply current, with the resistor card's coefficients applied by hand
    heading "Supply current (mirror branches and driver)"
    set branch_units [expr {[tcl::mathop::+ {*}[dict values $units]]}]
    show [format "  %-8s %6s %12s %14s %14s" corner "T/C" "ngspice/uA" "card R/kohm" "with card/uA"]
    set supply {}
    foreach corner $corners {
        set corner_process [dict get $spec corners $corner process]
        set sheet [dict get $sheets [dict get $res_keys $corner]]
        set corner_parts [resistor $width $length $sheet]
        foreach temp [temperatures $spec $corner] {
            set current [dict get $currents $corner $temp]
            set simulated [expr {$branch_units * $share * $current + [dict get $pulls $corner $temp]}]
            set card_r [resistor_card $corner_parts $sheet $temp]
            set card_current [core_current $corner_process $temp $card_r $ratio]
            set card [expr {$branch_units * $share * $card_current + [dict get $pulls $corner $temp]}]
            dict set supply $corner $temp [list $simulated $card]
            show [format "  %-8s %6.1f %12.3f %14.2f %14.3f" $corner $temp [expr {$simulated * 1e6}] [expr {$card_r / 1e3}] [expr {$card * 1e6}]]
        }
    }

    # Devices of the block
    set devices [dict create]
    set mos_entry {{type role pins fingers l {extra {}}} {
        upvar finger finger
        return [dict merge [dict create type $type role $role w [expr {$fingers * $finger}] wf $finger nf $fingers \
            l $l m 1 pins $pins] $extra]
    }}
    set nf nfet_g5v0d10v5
    set pf pfet_g5v0d10v5
    dict set devices q1 [dict create type pnp_05v5 role core_pnp w 0.68 wf 0.68 nf 1 l 0.68 m 1 pins {c vss b vss e ve1}]
    dict set devices q8 [dict create type pnp_05v5 role core_pnp w 0.68 wf 0.68 nf 1 l 0.68 m $ratio pins {c vss b vss e ve8}]
    dict set devices qb [dict create type pnp_05v5 role vbe_pnp w 0.68 wf 0.68 nf 1 l 0.68 m 1 pins {c vss b vss e vbe}]
    dict set devices rcore [dict create type res_xhigh_po role core_resistor w $width wf $width nf 1 l $length m 1 pins {r0 vr r1 ve8 sub vss}]
    dict set devices mp1 [apply $mos_entry $pf mirror {d ve1 g vbp s vdd b vdd} [dict get $units core1] $mirror_l {match mirror}]
    dict set devices mp8 [apply $mos_entry $pf mirror {d vr g vbp s vdd b vdd} [dict get $units core8] $mirror_l {match mirror}]
    dict set devices mpb [apply $mos_entry $pf vbe_source {d vbe g vbp s vdd b vdd} [dict get $units vbe] $mirror_l]
    dict set devices mpd [apply $mos_entry $pf mirror_diode {d vbp g vbp s vdd b vdd} [dict get $units diode] $mirror_l]
    dict set devices mpt [apply $mos_entry $pf ota_tail {d tail g vbp s vdd b vdd} [dict get $units tail] $mirror_l]
    dict set devices mpa [apply $mos_entry $pf ota_pair {d ota_m g ve1 s tail b tail} $pair_fingers $ota_l]
    dict set devices mpr [apply $mos_entry $pf ota_pair {d ota_out g vr s tail b tail} $pair_fingers $ota_l]
    dict set devices mna [apply $mos_entry $nf ota_load {d ota_m g ota_m s vss b vss} $load_fingers $load_l]
    dict set devices mnr [apply $mos_entry $nf ota_load {d ota_out g ota_m s vss b vss} $load_fingers $load_l]
    dict set devices mnd [apply $mos_entry $nf driver {d vbp g ota_out s vss b vss} $driver_fingers $driver_l]
    if {$comp_fingers > 0} {
        dict set devices mnc [apply $mos_entry $nf compensation {d vss g ota_out s vss b vss} $comp_fingers $driver_l]
    }
    dict set devices mpk [apply $mos_entry $pf startup {d vdd g ota_out s vdd b vdd} $kick_fingers $startup_l {use capacitor}]

    # Predictions at the design corner and temperature
    set predictions [dict create $design [dict create \
        dvbe_mv [expr {[::ilot::pnp::delta_vbe $table $core $ratio $design_temp] * 1e3}] \
        core_ua [expr {$core * 1e6}] \
        temp_c $design_temp alpha $alpha scale_k $scale fit_error_c $error]]
    heading "Predictions at $design, [format %g $design_temp] C"
    dict for {name value} [dict get $predictions $design] {
        say $name $value ""
    }
    return [dict create format 1 kit [dict get $spec kit] prefix [dict get $spec prefix] block [dict get $spec block] \
        ports [dict get $spec ports] topology delta_vbe corners [dict create design $design] \
        cells [dict create [dict get $spec block] [dict create ports [dict get $spec ports] devices $devices]] \
        predictions $predictions \
        readout [dict create alpha $alpha scale $scale trim $trim from [lindex $temps 0] to [lindex $temps end] \
            step [dict get $spec sweep step] vbe_share $share ratio $ratio vsg [dict get $unit_point vgs] drive [dict get $driver vgs]]]
}

# Run the sizer from the command line
proc ::ilot::tsense::main {arguments} {
    set usage "usage: tclsh ilot.tcl size tsense -spec S -topology delta_vbe -out build/B ?-luts luts?"
    set options [dict create -luts luts]
    foreach {key value} $arguments {
        if {$key ni {-spec -topology -out -luts} || $value eq ""} {
            fail $usage
        }
        dict set options $key $value
    }
    foreach key {-spec -topology -out} {
        if {![dict exists $options $key]} {
            fail "missing $key; $usage"
        }
    }
    if {[dict get $options -topology] eq "folded_cascode"} {
        fail "topology folded_cascode is an OTA, sized by\
            `tclsh ilot.tcl size ota -spec [dict get $options -spec] -topology folded_cascode -out [dict get $options -out]`"
    }
    if {[dict get $options -topology] ne "delta_vbe"} {
        fail "topology [dict get $options -topology] is not delta_vbe; $usage"
    }
    set spec_file [dict get $options -spec]
    set block [file rootname [file tail $spec_file]]
    set limits_file [file join [file dirname [file dirname [file normalize $spec_file]]] signoff $block.limits.toml]
    set sizing [size $spec_file [dict get $options -luts] $limits_file]
    set out [dict get $options -out]
    ::ilot::sizing::write [file join $out sizing.tcl] $sizing \
        "Written by: tclsh ilot.tcl size tsense -spec $spec_file -topology delta_vbe -out $out"
    set channel [open [file join $out sizing.log] w]
    puts $channel [join $::ilot::tsense::lines \n]
    close $channel
    puts "size: wrote [file join $out sizing.tcl]"
}
