# Folded-cascode OTA sizer

namespace eval ::ilot::ota {
    variable here [file normalize [file dirname [info script]]]
    variable lib [file join [file dirname [file dirname $here]] lib]
    variable types {n nfet_g5v0d10v5 p pfet_g5v0d10v5}
    variable tables {}
    variable quiet 0
    variable silent 0
    variable capturing 0
    variable captured ""
    variable pair_cache {}
    variable pi 3.14159265358979
    # Bypass of vbpc over the PMOS cascodes' gate capacitance
    variable bypass_ratio 3.0
    # Gate overlap a side in F per um of width, the kit's cgso and cgdo with their bias-dependent part.
    # The tables' cgg_w is ngspice's intrinsic cgg, which leaves both overlaps out.
    variable gate_overlap {n 0.30e-15 p 0.21e-15}
    # Share of the channel charge that the kit's models give the drain (xpart 0, 40/60)
    variable drain_share 0.4
    # Guard of each binding row: the share by which the sizer reads the row better than the block.
    # On the schematics of both chips at tt, ss_hot and fs_hot the sizer read the UGB at most 0.9 % high,
    # the phase margin at most 1.2 deg high and the read's settling at most 3.6 % short. The gain and
    # the supply current were each read worse than the block, so they take no guard beyond the floor.
    variable guards {dc_gain 0 ugb 0.015 phase_margin 0.02 cm_settle 0.04 supply_current 0 offset 0}
    # A sigma from 40 samples can read 18 % high, so the predicted 3 sigma of the offset row is raised by that
    variable sigma_spread 0.18
    # Rows that the sizer predicts: figure, sense
    variable rows {dc_gain {gain_db min} ugb {ugb_mhz min} phase_margin {pm_deg min} cm_settle {settle_ns max}
        supply_current {idd_ua max} offset {offset_mv band}}
    # Candidates solved in full when the search gives no -full, and tail steps at most a base candidate
    variable full_default 12
    variable most_tail_steps 24
    # Relative tolerance of every comparison with a limit
    variable tolerance 1e-9
    # Targets that the sizer reads, with their keys
    variable needed {
        design {corner margin finger_width}
        pair {l gm_id min_area}
        tail {l}
        fold {l gm_id_min gm_id_max over_tail}
        pcasc {l gm_id}
        ncasc {l gm_id}
        mirror {l gm_id gm_id_min gm_id_max}
        bias {l unit_current max_stack}
        offset {corner systematic_mv mismatch_mv}
        headroom {min}
    }
}

foreach library {sizing limits spec lut} {
    if {[info commands ::ilot::${library}::read] eq "" && [info commands ::ilot::${library}::load] eq ""} {
        source [file join $::ilot::ota::lib $library.tcl]
    }
}
if {[info commands ::ilot::wiring::estimate] eq ""} {
    source [file join $::ilot::ota::here wiring.tcl]
}

# Report a fault of the sizer and stop
proc ::ilot::ota::fail {message} {
    return -code error -errorcode {ILOT SIZER} $message
}

# Print one line of the sizing, or keep it while a candidate's steps are captured
proc ::ilot::ota::show {text} {
    variable quiet
    variable silent
    variable capturing
    variable captured
    if {$quiet || $silent} {
        return
    }
    if {$capturing} {
        append captured $text \n
        return
    }
    puts $text
}

# Print one quantity of the sizing
proc ::ilot::ota::say {name value unit {note ""}} {
    if {[string is double -strict $value]} {
        set value [format %.4g $value]
    }
    show [format "  %-34s %12s %-7s %s" $name $value $unit $note]
}

# Print a heading
proc ::ilot::ota::heading {text} {
    show "\n$text"
}

# Round a width up to whole fingers, in steps of a multiple
proc ::ilot::ota::round_fingers {width finger_width multiple} {
    if {![string is double -strict $width] || $width <= 0} {
        fail "can't round width '$width' to fingers"
    }
    set fingers [expr {int(ceil($width / $finger_width - 1e-9))}]
    set fingers [expr {$multiple * int(ceil(double($fingers) / $multiple))}]
    return [expr {max($fingers, $multiple)}]
}

# Return the corner whose value is worst, least for sense min and greatest for max
proc ::ilot::ota::worst {values sense} {
    if {[dict size $values] == 0} {
        fail "no values to pick the worst of"
    }
    set pick ""
    dict for {corner value} $values {
        if {![string is double -strict $value] || $value != $value} {
            fail "value '$value' of corner $corner is not a number"
        }
        if {$pick eq ""
                || ($sense eq "min" && $value < [dict get $values $pick])
                || ($sense eq "max" && $value > [dict get $values $pick])} {
            set pick $corner
        }
    }
    return $pick
}

# Judge one rule, returning {pass|fail line}
proc ::ilot::ota::judge {name value relation limit unit} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        return [list fail "$name: no finite value ($value)"]
    }
    set slack [expr {$::ilot::ota::tolerance * abs($limit)}]
    switch -- $relation {
        >= { set ok [expr {$value >= $limit - $slack}] }
        <= { set ok [expr {$value <= $limit + $slack}] }
        default { fail "unknown relation '$relation' of rule $name" }
    }
    set by [expr {abs($value - $limit)}]
    set text [format "%s: %.4g %s %s %.4g %s" $name $value $unit $relation $limit $unit]
    if {$ok} {
        return [list pass "$text, margin [format %.3g $by] $unit"]
    }
    return [list fail "$text fails by [format %.3g $by] $unit"]
}

# Return the lengths that a specification asks of each device, the search grid included
proc ::ilot::ota::lengths {spec} {
    variable types
    set wanted [dict create n {} p {}]
    foreach {kind role} {n tail n ncasc n mirror n bias p pcasc p bias p fold} {
        dict lappend wanted $kind [target $spec $role l]
    }
    dict lappend wanted n [target $spec pair l]
    if {[dict exists $spec search]} {
        dict lappend wanted n {*}[dict get $spec search pair_l]
        dict lappend wanted p {*}[dict get $spec search fold_l]
    }
    set lengths {}
    dict for {kind device} $types {
        dict set lengths $device [lsort -unique -real [lmap value [dict get $wanted $kind] {format %.5g $value}]]
    }
    return $lengths
}

# Load the tables of both devices at every corner, each table once
proc ::ilot::ota::load_tables {lut_dir finger corners} {
    variable types
    variable tables
    set tables {}
    set loaded {}
    dict for {corner body} $corners {
        dict for {kind device} $types {
            set key [list $device $finger [dict get $body process] [dict get $body temp]]
            if {![dict exists $loaded $key]} {
                dict set loaded $key [::ilot::lut::load $lut_dir {*}$key]
            }
            dict set tables $kind $corner [dict get $loaded $key]
        }
    }
}

# Return a device's operating point from the tables
proc ::ilot::ota::point {kind corner l w vgs vds vsb} {
    variable tables
    set row [::ilot::lut::at [dict get $tables $kind $corner] $l $vgs $vds $vsb]
    set id [expr {[dict get $row id_w] * $w}]
    set gm [expr {[dict get $row gm_id] * $id}]
    dict set row w $w
    dict set row id $id
    dict set row gm $gm
    dict set row gds [expr {$gm / [dict get $row gm_gds]}]
    dict set row cgg [expr {[dict get $row cgg_w] * $w}]
    dict set row cdd [expr {[dict get $row cdd_w] * $w}]
    return $row
}

# Return a device's body transconductance from the slope of its threshold over the source-body voltage
proc ::ilot::ota::body_gm {kind corner row} {
    variable tables
    set top [lindex [dict get $tables $kind $corner vsb] end]
    set low [expr {max(0.0, [dict get $row vsb] - 0.2)}]
    set high [expr {min($top, [dict get $row vsb] + 0.2)}]
    set vth {}
    foreach vsb [list $low $high] {
        lappend vth [dict get [point $kind $corner [dict get $row l] [dict get $row w] [dict get $row vgs] [dict get $row vds] $vsb] vth]
    }
    return [expr {[dict get $row gm] * ([lindex $vth 1] - [lindex $vth 0]) / ($high - $low)}]
}

# Return the drain capacitance of a drawn device, whose fingers share each drain in pairs
# The tables hold one finger with a drain of its own, so only the gate overlap is kept whole.
proc ::ilot::ota::drain_cap {plan role kind row} {
    variable gate_overlap
    set fingers [dict get $plan $role fingers]
    set overlap [expr {[dict get $gate_overlap $kind] * [dict get $row w]}]
    set junction [expr {max(0.0, [dict get $row cdd] - $overlap)}]
    return [expr {$overlap + $junction * (($fingers + 1) / 2) / double($fingers)}]
}

# Return the gate voltage that carries a current
proc ::ilot::ota::vgs_for {kind corner l w id vds vsb} {
    variable tables
    set row [::ilot::lut::vgs_for_id_w [dict get $tables $kind $corner] $l [expr {$id / $w}] $vds $vsb]
    return [dict get $row vgs]
}

# Return the drain current at which a device of a width reaches a gm
proc ::ilot::ota::current_for_gm {kind corner l w gm vds vsb} {
    set low [expr {$gm / 40.0}]
    set high [expr {$gm / 2.0}]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set reached [dict get [point $kind $corner $l $w [vgs_for $kind $corner $l $w $middle $vds $vsb] $vds $vsb] gm]
        if {$reached < $gm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Return the operating point of a device carrying a current at a drain and body voltage
proc ::ilot::ota::carrying {kind corner l w id vds vsb} {
    return [point $kind $corner $l $w [vgs_for $kind $corner $l $w $id $vds $vsb] $vds $vsb]
}

# Return the operating point of a diode-connected device carrying a current
proc ::ilot::ota::diode {kind corner l w id vsb} {
    set vgs 1.0
    for {set step 0} {$step < 8} {incr step} {
        set vgs [vgs_for $kind $corner $l $w $id $vgs $vsb]
    }
    return [point $kind $corner $l $w $vgs $vgs $vsb]
}

# Return the drain voltage at which a device with a fixed gate carries a current
proc ::ilot::ota::vds_for {kind corner l w id vgs vsb {low 0.02} {high ""}} {
    if {$high eq ""} {
        set high [::ilot::lut::vds_top [dict get $::ilot::ota::tables $kind $corner]]
    }
    if {[dict get [point $kind $corner $l $w $vgs $high $vsb] id] < $id} {
        return -code error -errorcode {ILOT SIZER RANGE} "current [format %.3g $id] A is out of reach at vgs [format %.3f $vgs] V"
    }
    if {[dict get [point $kind $corner $l $w $vgs $low $vsb] id] > $id} {
        return $low
    }
    return [::ilot::lut::root [list ::ilot::ota::current_excess $kind $corner $l $w $vgs $vsb $id] $low $high 1e-7]
}

# Return how far a device's current at a drain voltage lies above a target, relative to it
proc ::ilot::ota::current_excess {kind corner l w vgs vsb id vds} {
    return [expr {[dict get [point $kind $corner $l $w $vgs $vds $vsb] id] / $id - 1.0}]
}

# Return the gate voltage of a diode-connected series stack of equal devices carrying a current
proc ::ilot::ota::stack {kind corner l w count id} {
    if {[catch {::ilot::lut::root [list ::ilot::ota::stack_excess $kind $corner $l $w $count $id] 0.4 2.2 1e-6} gate]} {
        fail "no stack of $count at [format %.3g $id] A finds its gate voltage between 0.4 and 2.2 V at $corner"
    }
    return $gate
}

# Return how far the top of a stack at this gate voltage overshoots its own gate
proc ::ilot::ota::stack_excess {kind corner l w count id gate} {
    set source 0.0

    # Walk up the devices below the top, each in triode at the stack's current
    for {set index 1} {$index < $count} {incr index} {
        set vgs [expr {$gate - $source}]
        if {$vgs < 0.3} {
            return -1.0
        }
        if {[catch {vds_for $kind $corner $l $w $id $vgs $source} vds]} {
            return -1.0
        }
        set source [expr {$source + $vds}]
    }

    # Compare the top device's gate drive with the one its current needs
    set vgs [expr {$gate - $source}]
    if {$vgs < 0.3} {
        return -1.0
    }
    set needed [vgs_for $kind $corner $l $w $id $vgs $source]
    return [expr {$vgs - $needed}]
}

# Return a sizing target, failing when the specification lacks it
proc ::ilot::ota::target {spec name key} {
    if {![dict exists $spec targets $name $key]} {
        fail "the specification has no target $name -$key"
    }
    return [dict get $spec targets $name $key]
}

# Return the bound of a binding row that the sizer designs to: its limit less its guard and the floor
proc ::ilot::ota::bound {spec row} {
    variable guards
    set limit [dict get $spec limits $row]
    set share [expr {[dict get $guards $row] + [target $spec design margin]}]
    if {[dict exists $limit min] && ![dict exists $limit max]} {
        return [expr {[dict get $limit min] * (1 + $share)}]
    }
    if {[dict exists $limit max] && ![dict exists $limit min]} {
        return [expr {[dict get $limit max] * (1 - $share)}]
    }
    set band [expr {min(abs([dict get $limit min]), abs([dict get $limit max]))}]
    return [expr {$band * (1 - $share)}]
}

# Return the feedback network seen in the read phase
proc ::ilot::ota::network {spec input_cap output_cap} {
    set conditions [dict get $spec conditions]
    foreach name {ccm cnode csns} {
        set $name [dict get $conditions $name]
    }

    # Series capacitance of two capacitors
    set series {{a b} {expr {$a * $b / ($a + $b)}}}
    set sense [apply $series [expr {2 * $csns}] $input_cap]
    set node [expr {2 * $cnode + $sense}]
    set beta_node [expr {2 * $ccm / (2 * $ccm + $node)}]
    set beta_sense [expr {2 * $csns / (2 * $csns + $input_cap)}]
    set load [expr {[apply $series [expr {2 * $ccm}] $node] + $output_cap}]
    return [dict create beta_node $beta_node beta_sense $beta_sense \
        beta [expr {$beta_node * $beta_sense}] load $load]
}

# Return the settling time of a read from the loop's gm, current and network
#
# Given the read's loop model, the linear part follows two poles, the loop's crossover and one pole that
# leaves the model's phase margin there. Without one, as when the pair is first sized, it is a single pole.
proc ::ilot::ota::settling {spec gm current net {model ""}} {
    variable pi
    set accuracy [dict get $spec timing accuracy]
    set step [expr {[dict get $spec conditions vstep] / [dict get $net beta_node]}]
    set beta [dict get $net beta]
    set load [dict get $net load]
    set tau [expr {$load / ($beta * $gm)}]

    # Slew until the output error falls to what the tail current can correct linearly
    set linear [expr {$current / ($gm * $beta)}]
    set slewing [expr {max(0.0, $step - $linear) * $load / $current}]
    set start [expr {min($step, $linear)}]
    set band [expr {$accuracy * $step / $start}]
    set timing [dict create step $step tau $tau slew $slewing]
    if {$model eq ""} {
        set linear_time [expr {$tau * log(1.0 / $band)}]
    } else {
        lassign [crossing $model] crossover margin
        set linear_time [two_pole_time $crossover $margin $band]
        dict set timing tau [expr {1.0 / (2 * $pi * $crossover)}]
        dict set timing crossover $crossover
        dict set timing margin $margin
    }
    return [dict merge $timing [dict create linear $linear_time total [expr {$slewing + $linear_time}]]]
}

# Return the time after which a two-pole loop's step error stays within a band, from its crossover and phase margin
proc ::ilot::ota::two_pole_time {crossover margin band} {
    variable pi
    if {$margin <= 0} {
        return Inf
    }
    if {$margin >= 89.9} {
        return [expr {log(1.0 / $band) / (2 * $pi * $crossover)}]
    }
    set second [expr {2 * $pi * $crossover * tan($margin * $pi / 180)}]
    set unity [expr {2 * $pi * $crossover * hypot(1.0, 2 * $pi * $crossover / $second)}]
    set root [expr {$second * $second - 4 * $unity * $second}]

    # Bisect an overdamped error, which falls without overshoot
    if {$root >= 0} {
        set slow [expr {($second - sqrt($root)) / 2}]
        set fast [expr {($second + sqrt($root)) / 2}]
        set error {{t slow fast} {
            if {$fast - $slow < 1e-6 * $fast} {
                return [expr {(1 + $slow * $t) * exp(-$slow * $t)}]
            }
            return [expr {($fast * exp(-$slow * $t) - $slow * exp(-$fast * $t)) / ($fast - $slow)}]
        }}
        set low 0.0
        set high [expr {1.0 / $slow}]
        while {[apply $error $high $slow $fast] > $band} {
            set high [expr {2 * $high}]
        }
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {[apply $error $middle $slow $fast] > $band} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return $high
    }

    # Step back from where an underdamped error's envelope enters the band to the last peak outside it
    set decay [expr {$second / 2}]
    set ring [expr {sqrt(-$root) / 2}]
    set error {{t decay ring} {
        expr {exp(-$decay * $t) * (cos($ring * $t) + $decay / $ring * sin($ring * $t))}
    }}
    set high [expr {log(hypot(1.0, $decay / $ring) / $band) / $decay}]
    set stride [expr {$pi / $ring / 64}]
    set low [expr {$high - $stride}]
    while {$low > 0 && abs([apply $error $low $decay $ring]) < $band} {
        set high $low
        set low [expr {$low - $stride}]
    }
    if {$low <= 0} {
        return 0.0
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {abs([apply $error $middle $decay $ring]) >= $band} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Size the pair at one gm/ID for the settling row, iterating its input capacitance
proc ::ilot::ota::pair_at {spec plan gm_id} {
    set corner [dict get $plan corner]
    set finger [dict get $plan finger]
    set l [target $spec pair l]
    set unit [dict get $plan unit_n]
    set settle [expr {[bound $spec cm_settle] * 1e-9}]
    set ugb [expr {[dict exists $spec limits ugb] ? [bound $spec ugb] * 1e6 : 0.0}]
    set wiring [target $spec pair gate_wiring]
    set output_cap [dict get $plan output_cap]
    set min_fingers [round_fingers [expr {[target $spec pair min_area] / $l}] $finger 4]

    set input_cap [expr {0.15e-12 + $wiring}]
    set vds 1.4
    set vsb 0.8
    set current 100e-6
    for {set round 1} {$round <= 12} {incr round} {
        set net [network $spec $input_cap $output_cap]

        # Solve the gm that meets the designed settling time
        set low 1e-5
        set high 1e-1
        for {set step 0} {$step < 60} {incr step} {
            set gm [expr {sqrt($low * $high)}]
            if {[dict get [settling $spec $gm $current $net] total] > $settle} {
                set low $gm
            } else {
                set high $gm
            }
        }
        set gm_settle $high

        # Take the UGB row's gm into the unity-feedback load of the ac bench, if it asks for more
        set ugb_load [expr {[dict get $spec conditions cload] + $output_cap + $input_cap}]
        set gm_ugb [expr {2 * $::ilot::ota::pi * $ugb * $ugb_load}]
        set gm_needed [expr {max($gm_settle, $gm_ugb)}]

        # Size at the gm/ID, then round the pair to fingers and the tail to unit currents
        set row [::ilot::lut::vgs_for_gm_id [dict get $::ilot::ota::tables n $corner] $l $gm_id $vds $vsb]
        set drain [expr {$gm_needed / $gm_id}]
        set natural [expr {$drain / [dict get $row id_w]}]
        set fingers [round_fingers $natural $finger 4]

        # Widen to the least area, where the needed gm then takes less current
        if {$fingers < $min_fingers} {
            set fingers $min_fingers
            set drain [current_for_gm n $corner $l [expr {$fingers * $finger}] $gm_needed $vds $vsb]
        }
        set tail_fingers [expr {int(ceil(2 * $drain / $unit - 1e-9))}]
        set current [expr {$tail_fingers * $unit}]
        set width [expr {$fingers * $finger}]
        set vgs [vgs_for n $corner $l $width [expr {$current / 2}] $vds $vsb]
        set device [point n $corner $l $width $vgs $vds $vsb]
        set vsb [expr {[dict get $spec conditions vcm] - $vgs}]
        set updated [expr {[dict get $device cgg] + $wiring}]
        set change [expr {abs($updated - $input_cap) / $input_cap}]
        set input_cap $updated
        if {$change < 1e-3 && $round > 2} {
            break
        }
    }
    if {$change >= 1e-3} {
        fail "the pair's input capacitance did not settle in 12 rounds at gm/ID $gm_id (last change [format %.2g $change])"
    }
    set net [network $spec $input_cap $output_cap]
    return [dict create gm_id $gm_id l $l fingers $fingers width $width natural $natural current $current tail_fingers $tail_fingers \
        device $device input_cap $input_cap net $net gm_needed $gm_needed rounds $round min_fingers $min_fingers \
        gm_settle $gm_settle gm_ugb $gm_ugb binding [expr {$gm_ugb > $gm_settle ? "ugb" : "cm_settle"}] \
        timing [settling $spec [dict get $device gm] $current $net]]
}

# Return the least pair that the settling and UGB rows need, sized once a search for each length, gm/ID and unit
# current because its input capacitance takes up to twelve rounds to settle
proc ::ilot::ota::least_pair {spec plan} {
    variable pair_cache
    set corner [dict get $plan corner]
    set finger [dict get $plan finger]
    set unit [dict get $plan unit_n]
    set key [list $corner $finger $unit [dict get $plan output_cap] [dict get $spec targets pair] [dict get $spec limits] \
        [target $spec design margin]]
    if {![dict exists $pair_cache $key]} {
        dict set pair_cache $key [pair_at $spec $plan [target $spec pair gm_id]]
    }
    return [dict get $pair_cache $key]
}

# Return the least pair with its tail raised by the candidate's whole unit steps, the pair widened in proportion
proc ::ilot::ota::scaled_pair {spec plan} {
    set base [least_pair $spec $plan]
    set finger [dict get $plan finger]
    set unit [dict get $plan unit_n]
    set corner [dict get $plan corner]
    set steps [expr {[dict exists $plan tail_step] ? [dict get $plan tail_step] : 0}]
    if {$steps == 0} {
        return $base
    }

    # Raise the tail in whole units and widen the pair in groups of four fingers, at least the least area
    set l [dict get $base l]
    set tail_fingers [expr {[dict get $base tail_fingers] + $steps}]
    set scale [expr {double($tail_fingers) / [dict get $base tail_fingers]}]
    set current [expr {$tail_fingers * $unit}]
    set min_fingers [dict get $base min_fingers]
    set fingers [round_fingers [expr {$scale * [dict get $base natural]}] $finger 4]
    set fingers [expr {$fingers < $min_fingers ? $min_fingers : $fingers}]
    set width [expr {$fingers * $finger}]

    # Settle the input capacitance of the scaled pair
    set vds 1.4
    set vsb [dict get $base device vsb]
    for {set round 0} {$round < 4} {incr round} {
        set vgs [vgs_for n $corner $l $width [expr {$current / 2}] $vds $vsb]
        set vsb [expr {[dict get $spec conditions vcm] - $vgs}]
    }
    set device [point n $corner $l $width $vgs $vds $vsb]
    set input_cap [expr {[dict get $device cgg] + [target $spec pair gate_wiring]}]
    set net [network $spec $input_cap [dict get $plan output_cap]]
    return [dict merge $base [dict create fingers $fingers width $width current $current tail_fingers $tail_fingers \
        device $device input_cap $input_cap net $net timing [settling $spec [dict get $device gm] $current $net]]]
}

# Size the input pair and the tail current for the settling row at the design corner
proc ::ilot::ota::size_pair {spec plan} {
    set corner [dict get $plan corner]
    set unit [dict get $plan unit_n]
    set margin [target $spec design margin]
    set accuracy [dict get $spec timing accuracy]

    heading "Settling budget"
    set period [expr {1.0 / [dict get $spec timing clock]}]
    set conversion [expr {$period * [dict get $spec timing clocks_per_conversion]}]
    say "clock period" [expr {$period * 1e9}] ns
    say "conversion period (one read phase)" [expr {$conversion * 1e9}] ns
    say "settling allowed" [expr {[dict get $spec timing settle] * 1e9}] ns
    say "left for reset and non-overlap" [expr {($conversion - [dict get $spec timing settle]) * 1e9}] ns
    say "settling designed for" [bound $spec cm_settle] ns "limit less its guard and the floor of $margin"
    say "time constants to [expr {$accuracy * 100}] %" [expr {log(1.0 / $accuracy)}] ""

    # Size at the target gm/ID, unless the least area makes the pair wider
    heading "Input pair at $corner"
    set best [scaled_pair $spec $plan]
    dict with best {}
    say "input capacitance (Cgg + gate wiring)" [expr {$input_cap * 1e15}] fF "after $rounds rounds"
    say "feedback factor, output to nodes" [dict get $net beta_node] ""
    say "feedback factor, nodes to inn" [dict get $net beta_sense] ""
    say "feedback factor" [dict get $net beta] ""
    say "load seen by out" [expr {[dict get $net load] * 1e12}] pF
    say "output step of a read" [dict get $timing step] V
    say "gm the settling row needs" [expr {$gm_settle * 1e3}] mS
    say "gm the UGB row needs" [expr {$gm_ugb * 1e3}] mS "into cload, the output wiring and the pair's input"
    say "gm needed" [expr {$gm_needed * 1e3}] mS "set by the $binding row"
    say "crossover needed, beta*gm/(2 pi C)" [expr {$gm_needed * [dict get $net beta] / (2 * $::ilot::ota::pi * [dict get $net load]) / 1e6}] MHz
    say "open-loop UGB needed into that load" [expr {$gm_needed / (2 * $::ilot::ota::pi * [dict get $net load]) / 1e6}] MHz
    say "pair gm/ID target" $gm_id 1/V [expr {$fingers == $min_fingers ? "the least area sets the width instead" : ""}]
    say "pair length" $l um
    say "pair fingers a device" $fingers "" "multiple of 4, at least $min_fingers for W*L >= [target $spec pair min_area] um2"
    say "pair width a device" $width um
    say "pair W*L a device" [expr {$width * $l}] um2
    say "least tail current of the rows" [expr {[dict get [least_pair $spec $plan] current] * 1e6}] uA
    say "tail current" [expr {$current * 1e6}] uA "$tail_fingers unit fingers of [expr {$unit * 1e6}] uA"
    say "pair gm" [expr {[dict get $device gm] * 1e3}] mS
    say "pair gm/ID" [dict get $device gm_id] 1/V
    say "slewing" [expr {[dict get $timing slew] * 1e9}] ns
    say "linear settling" [expr {[dict get $timing linear] * 1e9}] ns
    say "settling estimate" [expr {[dict get $timing total] * 1e9}] ns

    dict set plan pair [dict create l $l fingers $fingers width $width]
    dict set plan tail [dict create l [target $spec tail l] fingers $tail_fingers current $current]
    dict set plan input_cap $input_cap
    return $plan
}

# Choose the folding sources and the PMOS unit current
proc ::ilot::ota::size_folding {spec plan} {
    set corner [dict get $plan corner]
    set finger [dict get $plan finger]
    set unit [dict get $plan unit_n]
    set l [target $spec fold l]
    set over [target $spec fold over_tail]
    set low [target $spec fold gm_id_min]
    set high [target $spec fold gm_id_max]
    set tail [dict get $plan tail current]
    set iref [dict get $spec conditions iref]

    # Try one to four NMOS unit currents a PMOS finger, and keep the lowest supply current
    heading "Folding sources at $corner"
    set best ""
    for {set units 1} {$units <= 4} {incr units} {
        set per_finger [expr {$units * $unit}]
        set vsg [vgs_for p $corner $l $finger $per_finger 0.5 0]
        set gm_id [dict get [point p $corner $l $finger $vsg 0.5 0] gm_id]
        set fingers [expr {2 * int(ceil($over * $tail / $per_finger / 2.0))}]
        set folding [expr {$fingers * $per_finger}]

        # Count the transfer, both bias branches and the reference
        set supply [expr {2 * $folding + 2 * $per_finger + $unit + $iref}]
        set fits [expr {$gm_id >= $low && $gm_id <= $high}]
        say "option $units unit(s) a finger" [expr {$supply * 1e6}] uA \
            "gm/ID [format %.2f $gm_id], $fingers fingers of [format %.3g [expr {$per_finger * 1e6}]] uA[expr {$fits ? "" : ", outside $low to $high"}]"
        if {$fits && ($best eq "" || $supply < [dict get $best supply])} {
            set best [dict create units $units per_finger $per_finger fingers $fingers current $folding supply $supply gm_id $gm_id]
        }
    }
    if {$best eq ""} {
        fail "no PMOS unit current puts the folding sources between gm/ID $low and $high"
    }
    say "chosen" [dict get $best units] "units" "gm/ID [format %.2f [dict get $best gm_id]]"
    say "folding current a side" [expr {[dict get $best current] * 1e6}] uA
    say "folding over tail, by fingers" [expr {[dict get $best current] / $tail}] ""
    dict set plan fold [dict create l $l fingers [dict get $best fingers] current [dict get $best current]]
    dict set plan unit_p [dict get $best per_finger]
    dict set plan transfer_units [dict get $best units]
    return $plan
}

# Size a matched pair of devices for a current at a gm/ID
proc ::ilot::ota::size_matched {spec plan name kind current vds vsb} {
    set corner [dict get $plan corner]
    set finger [dict get $plan finger]
    set l [target $spec $name l]
    set gm_id [target $spec $name gm_id]
    set row [::ilot::lut::vgs_for_gm_id [dict get $::ilot::ota::tables $kind $corner] $l $gm_id $vds $vsb]
    set width [expr {$current / [dict get $row id_w]}]
    set fingers [round_fingers $width $finger 2]
    say "$name fingers a device" $fingers "" "gm/ID $gm_id at L $l, [format %.3g [expr {$current * 1e6}]] uA, even count"
    dict set plan $name [dict create l $l fingers $fingers]
    return $plan
}

# Choose the stack lengths that make the cascode bias voltages
proc ::ilot::ota::size_bias {spec plan} {
    set corner [dict get $plan corner]
    set finger [dict get $plan finger]
    set step [dict get $plan swing]
    set bias_l [target $spec bias l]
    set tail [dict get $plan tail current]
    set folding [dict get $plan fold current]
    set cascode [expr {$folding - $tail / 2}]
    set limit [target $spec bias max_stack]

    heading "Cascode bias at $corner"
    say "output swing around vcm" $step V "vstep over the network's feedback factor"

    # Aim the folding source's drop and the mirror's drain a little above their own edges, within the room that the swing leaves the cascodes
    set aims [aims $spec $plan $corner]
    dict with aims {}
    set needed [expr {[vgs_for p $corner [dict get $plan pcasc l] [width $plan pcasc] $cascode 0.6 $fold] + $fold}]
    say "folding source drop, window" [format "%.3f to %.3f" $fold_low $fold_high] V
    say "folding source drop, aimed" $fold V
    say "PMOS cascode bias below vdd, needed" $needed V
    lassign [pick_stack p $corner $bias_l $finger [list [dict get $plan unit_n]] $needed $limit] count
    dict set plan pbias [dict create l $bias_l count $count]
    set plan [size_bypass $plan $corner $cascode $needed]

    set needed [expr {[vgs_for n $corner [dict get $plan ncasc l] [width $plan ncasc] $cascode 0.6 $mirror] + $mirror}]
    say "mirror drain, window" [format "%.3f to %.3f" $mirror_low $mirror_high] V
    say "mirror drain, aimed" $mirror V
    say "NMOS cascode bias, needed" $needed V
    set unit [dict get $plan unit_p]
    lassign [pick_stack n $corner $bias_l $finger [list $unit [expr {2 * $unit}]] $needed $limit] count option
    dict set plan nbias [dict create l $bias_l count $count]
    dict set plan nbias_source [dict create l [dict get $plan fold l] fingers [expr {$option + 1}]]
    return $plan
}

# Size the MOS capacitor from the PMOS cascode bias to vdd, in rows as long as a folding source
#
# The cascodes' gates couple every swing of the folding nodes into vbpc, which
# the weak bias stack restores only over tens of ns. The capacitor holds at
# least three times their gate capacitance, so a kick shrinks to a quarter.
proc ::ilot::ota::size_bypass {plan corner cascode vsg} {
    variable bypass_ratio
    set finger [dict get $plan finger]
    set l [dict get $plan fold l]
    set gates [expr {2 * [dict get [carrying p $corner [dict get $plan pcasc l] [width $plan pcasc] $cascode 0.6 0.5] cgg]}]
    set unit [dict get [point p $corner $l $finger $vsg 0.02 0] cgg]
    set fingers [expr {int(ceil($bypass_ratio * $gates / $unit))}]
    set per_row [dict get $plan fold fingers]
    set rows [expr {($fingers + $per_row - 1) / $per_row}]
    say "PMOS cascode gates on vbpc" [expr {$gates * 1e15}] fF
    say "vbpc bypass, needed" [expr {$bypass_ratio * $gates * 1e15}] fF "$fingers fingers at $l um"

    # Fill each row, which costs no area
    say "vbpc bypass, drawn" [expr {$rows * $per_row * $unit * 1e15}] fF "$rows rows of $per_row fingers"
    dict set plan bypass [dict create l $l fingers $per_row count $rows]
    return $plan
}

# Aim a drain 0.15 V above the low end of its window, or at the middle of a narrower one
proc ::ilot::ota::aim {low high} {
    return [expr {$low + min(0.15, ($high - $low) / 2)}]
}

# Return the stack length and current option that reach the voltage needed with the least current
proc ::ilot::ota::pick_stack {kind corner l finger currents needed limit} {
    set best ""
    set nearest ""
    foreach current $currents {
        set option [lsearch -exact $currents $current]
        for {set count 1} {$count <= $limit} {incr count} {
            set voltage [stack $kind $corner $l $finger $count $current]
            set error [expr {abs($voltage - $needed)}]
            say "  stack of $count at [format %.3g [expr {$current * 1e6}]] uA" $voltage V
            if {$nearest eq "" || $error < [lindex $nearest 2]} {
                set nearest [list $count $option $error]
            }
            if {$error <= 0.05 && $best eq ""} {
                set best [list $count $option $error]
            }
            if {$voltage > $needed + 0.05} {
                break
            }
        }
        if {$best ne ""} {
            break
        }
    }
    if {$best eq ""} {
        set best $nearest
    }
    lassign $best count option error
    say "stack chosen" $count "devices" "at [format %.3g [expr {[lindex $currents $option] * 1e6}]] uA, [format %.0f [expr {$error * 1e3}]] mV from the voltage needed"
    return [list $count $option]
}

# Return the width of a planned device
proc ::ilot::ota::width {plan name} {
    return [expr {[dict get $plan $name fingers] * [dict get $plan finger]}]
}

# Solve the operating point of the block at one corner from the tables
proc ::ilot::ota::solve {spec plan corner} {
    set finger [dict get $plan finger]
    set vdd [dict get $spec corners $corner vdd]
    set vcm [dict get $spec conditions vcm]
    set iref [dict get $spec conditions iref]
    set bias_l [dict get $plan ref l]
    set fold_l [dict get $plan fold l]
    set units [dict get $plan transfer_units]

    # Reference diode and its cascode diode
    set ref [diode n $corner $bias_l [width $plan ref] $iref 0]
    set vbn [dict get $ref vgs]
    set refc [diode n $corner $bias_l [width $plan ref] $iref $vbn]
    set vibias [expr {$vbn + [dict get $refc vgs]}]

    # PMOS cascode bias: a PMOS stack sunk by one NMOS unit
    set drop 1.5
    for {set round 0} {$round < 8} {incr round} {
        set sink [point n $corner $bias_l $finger $vbn [expr {$vdd - $drop}] 0]
        set updated [stack p $corner [dict get $plan pbias l] $finger [dict get $plan pbias count] [dict get $sink id]]
        set settled [expr {abs($updated - $drop) < 1e-5}]
        set drop $updated
        if {$settled} {
            break
        }
    }
    set vbpc [expr {$vdd - $drop}]

    # Cascoded transfer into the PMOS diode, whose own cascode copies the folding source's drop
    set transfer_w [expr {$units * $finger}]
    set cascode_l [dict get $plan pdiode_cascode l]
    set tr $vbn
    set vsg_pd 1.2
    set knee [expr {$vdd - 0.5}]
    for {set round 0} {$round < 12} {incr round} {
        set itr [dict get [point n $corner $bias_l $transfer_w $vbn $tr 0] id]
        set vsg_pdc [vgs_for p $corner $cascode_l $finger $itr [expr {$knee - ($vdd - $vsg_pd)}] [expr {$vdd - $knee}]]
        set knee [expr {$vbpc + $vsg_pdc}]
        set vsg_pd [vgs_for p $corner $fold_l $finger $itr [expr {$vdd - $knee}] 0]
        set vgs_trc [vgs_for n $corner $bias_l $transfer_w $itr [expr {$vdd - $vsg_pd - $tr}] $tr]
        set tr [expr {$vibias - $vgs_trc}]
    }
    set vbp [expr {$vdd - $vsg_pd}]
    set pdiode [point p $corner $fold_l $finger $vsg_pd [expr {$vdd - $knee}] 0]
    set pdiode_c [point p $corner $cascode_l $finger $vsg_pdc [expr {$knee - $vbp}] [expr {$vdd - $knee}]]
    set transfer [point n $corner $bias_l $transfer_w $vbn $tr 0]
    set transfer_c [point n $corner $bias_l $transfer_w $vgs_trc [expr {$vbp - $tr}] $tr]

    # NMOS cascode bias: an NMOS stack fed by PMOS units
    set source_w [expr {[dict get $plan nbias_source fingers] * $finger}]
    set vbnc 1.4
    for {set round 0} {$round < 8} {incr round} {
        set source [point p $corner $fold_l $source_w $vsg_pd [expr {$vdd - $vbnc}] 0]
        set updated [stack n $corner [dict get $plan nbias l] $finger [dict get $plan nbias count] [dict get $source id]]
        set settled [expr {abs($updated - $vbnc) < 1e-5}]
        set vbnc $updated
        if {$settled} {
            break
        }
    }

    # Core at balance, with out held at vcm by the feedback
    set tail_node 0.6
    set fold_node [expr {$vdd - 0.5}]
    set mirror_node 1.0
    set mid 0.5
    set mid_out 0.5
    set fold_out [expr {$vdd - 0.5}]
    set pair_w [width $plan pair]
    for {set round 0} {$round < 40} {incr round} {
        set before [list $tail_node $fold_node $mirror_node $mid $mid_out $fold_out]
        set tail [point n $corner [dict get $plan tail l] [width $plan tail] $vbn $tail_node 0]
        set half [expr {[dict get $tail id] / 2}]
        set vgs_pair [vgs_for n $corner [dict get $plan pair l] $pair_w $half [expr {$fold_node - $tail_node}] $tail_node]
        set tail_node [expr {$vcm - $vgs_pair}]
        set fold [point p $corner $fold_l [width $plan fold] $vsg_pd [expr {$vdd - $fold_node}] 0]
        set cascode [expr {[dict get $fold id] - $half}]
        if {$cascode <= 0} {
            fail "the cascodes carry no current at $corner: folding [format %.3g [dict get $fold id]] A, half tail [format %.3g $half] A"
        }
        set vsg_pc [vgs_for p $corner [dict get $plan pcasc l] [width $plan pcasc] $cascode [expr {$fold_node - $mirror_node}] [expr {$vdd - $fold_node}]]
        set fold_node [expr {$vbpc + $vsg_pc}]
        set mirror_node [vgs_for n $corner [dict get $plan mirror l] [width $plan mirror] $cascode $mid 0]
        set vgs_nc [vgs_for n $corner [dict get $plan ncasc l] [width $plan ncasc] $cascode [expr {$mirror_node - $mid}] $mid]
        set mid [expr {$vbnc - $vgs_nc}]
        set vgs_nc_out [vgs_for n $corner [dict get $plan ncasc l] [width $plan ncasc] $cascode [expr {$vcm - $mid_out}] $mid_out]
        set mid_out [expr {$vbnc - $vgs_nc_out}]

        # Output side, whose folding node settles a little apart from the mirror side's
        set vsg_pc_out [vgs_for p $corner [dict get $plan pcasc l] [width $plan pcasc] $cascode [expr {$fold_out - $vcm}] [expr {$vdd - $fold_out}]]
        set fold_out [expr {$vbpc + $vsg_pc_out}]
        set change 0
        foreach old $before new [list $tail_node $fold_node $mirror_node $mid $mid_out $fold_out] {
            set change [expr {max($change, abs($new - $old))}]
        }
        if {$change < 1e-6} {
            break
        }
    }
    if {$change >= 1e-6} {
        fail "the operating point at $corner did not converge in 40 rounds (last change [format %.2g $change] V)"
    }

    # Operating point of every device
    set pair [point n $corner [dict get $plan pair l] $pair_w $vgs_pair [expr {$fold_node - $tail_node}] $tail_node]
    set pcasc [point p $corner [dict get $plan pcasc l] [width $plan pcasc] $vsg_pc_out [expr {$fold_out - $vcm}] [expr {$vdd - $fold_out}]]
    set pcasc_mirror [point p $corner [dict get $plan pcasc l] [width $plan pcasc] $vsg_pc [expr {$fold_node - $mirror_node}] [expr {$vdd - $fold_node}]]
    set ncasc [point n $corner [dict get $plan ncasc l] [width $plan ncasc] $vgs_nc_out [expr {$vcm - $mid_out}] $mid_out]
    set ncasc_mirror [point n $corner [dict get $plan ncasc l] [width $plan ncasc] $vgs_nc [expr {$mirror_node - $mid}] $mid]
    set mirror [point n $corner [dict get $plan mirror l] [width $plan mirror] $mirror_node $mid 0]
    set mirror_out [point n $corner [dict get $plan mirror l] [width $plan mirror] $mirror_node $mid_out 0]
    set sink [point n $corner $bias_l $finger $vbn $vbpc 0]
    set source [point p $corner $fold_l $source_w $vsg_pd [expr {$vdd - $vbnc}] 0]

    # Output current error of the mirror, referred to the input
    set offset [expr {([dict get $mirror_out id] - $cascode) / [dict get $pair gm]}]

    set idd [expr {2 * [dict get $fold id] + [dict get $transfer id] + [dict get $sink id] + [dict get $source id] + $iref}]
    set devices [dict create pair $pair tail $tail fold $fold pcasc $pcasc pcasc_mirror $pcasc_mirror \
        ncasc $ncasc ncasc_mirror $ncasc_mirror mirror $mirror mirror_out $mirror_out ref $ref refc $refc \
        transfer $transfer transfer_c $transfer_c pdiode $pdiode pdiode_c $pdiode_c sink $sink source $source]
    set nodes [dict create vbn $vbn ibias $vibias tr $tr vbp $vbp knee $knee vbpc $vbpc vbnc $vbnc tail $tail_node \
        fold $fold_node fold_out $fold_out mirror $mirror_node mid $mid mid_out $mid_out]
    return [dict create corner $corner vdd $vdd devices $devices nodes $nodes idd $idd offset $offset \
        cascode $cascode]
}

# Multiply and divide complex numbers held as {re im}
proc ::ilot::ota::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc ::ilot::ota::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Return the loop gain at a frequency as {re im}
proc ::ilot::ota::loop {model frequency} {
    set zero Inf
    dict with model {}
    set pole {{f p} {list 1.0 [expr {$f / $p}]}}
    set direct [::ilot::ota::cdiv {1.0 0.0} [apply $pole $frequency $fold_pole]]
    set through [::ilot::ota::cdiv {1.0 0.0} [::ilot::ota::cmul [apply $pole $frequency $mirror_pole] [apply $pole $frequency $mid_pole]]]
    set paths [list [expr {0.5 * (1.0 + [lindex $through 0])}] [expr {0.5 * [lindex $through 1]}]]
    set gain [::ilot::ota::cdiv [list $dc 0.0] [apply $pole $frequency $dominant]]
    set feedthrough [list 1.0 [expr {-$frequency / $zero}]]
    return [::ilot::ota::cmul [::ilot::ota::cmul [::ilot::ota::cmul $gain $direct] $paths] $feedthrough]
}

# Return the unity-gain frequency of a loop model and its phase margin there
proc ::ilot::ota::crossing {model} {
    variable pi
    set low 1e3
    set high 1e10
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop $model $middle] re im
        if {hypot($re, $im) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set frequency [expr {sqrt($low * $high)}]
    lassign [loop $model $frequency] re im
    return [list $frequency [expr {180.0 + atan2($im, $re) * 180.0 / $pi}]]
}

# Return the small-signal figures of one corner's operating point
proc ::ilot::ota::small_signal {spec plan op} {
    variable pi
    variable gate_overlap
    variable drain_share
    set corner [dict get $op corner]
    set devices [dict get $op devices]
    foreach name {pair fold pcasc pcasc_mirror ncasc ncasc_mirror mirror mirror_out} {
        set $name [dict get $devices $name]
    }

    # Output conductance of each cascode
    # Work in conductances, so a zero gds gives a zero conductance and an infinite
    # resistance or gain rather than a Tcl error.
    set fold_g [expr {double([dict get $pair gds]) + [dict get $fold gds]}]
    set pcasc_g [dict get $pcasc gds]
    set up_g [expr {$pcasc_g * $fold_g / ($fold_g + $pcasc_g + [dict get $pcasc gm])}]
    set ncasc_g [dict get $ncasc gds]
    set mirror_g [dict get $mirror_out gds]
    set down_g [expr {$ncasc_g * $mirror_g / ($mirror_g + $ncasc_g + [dict get $ncasc gm])}]
    set out_g [expr {double($up_g) + $down_g}]
    set fold_r [expr {1.0 / $fold_g}]
    set up [expr {1.0 / $up_g}]
    set down [expr {1.0 / $down_g}]
    set rout [expr {1.0 / $out_g}]

    # Share of the pair's signal current that the PMOS cascode's source takes from the folding node
    set pcasc_y [expr {[dict get $pcasc gm] + [body_gm p $corner $pcasc]}]
    set passed [expr {$pcasc_y / ($pcasc_y + $fold_g)}]
    set gm [expr {[dict get $pair gm] * $passed}]
    set dc [expr {$gm / $out_g}]

    # Floor the loop model's conductance at a gain of 1e9. With no gds left the dominant
    # pole would be zero, and Inf times zero is a domain error in Tcl. The UGB stays put.
    set loop_g [expr {max($out_g, [dict get $pair gm] * 1e-9)}]

    # Pair's gate as the loop sees it: the tail follows inn by about half, and the folding node swings against it
    set overlap [expr {[dict get $gate_overlap n] * [dict get $pair w]}]
    set follow [expr {[dict get $pair gm] / (2 * ([dict get $pair gm] + [body_gm n $corner $pair]))}]
    set swing [expr {[dict get $pair gm] / (2 * $pcasc_y)}]
    set gate_cap [expr {([dict get $pair cgg] + $overlap) * (1 - $follow) + $overlap * (1 + $swing)}]

    # Node capacitances with the wiring allowances and the gate overlaps
    set fold_cap [expr {[dict get $pcasc cgg] + [dict get $gate_overlap p] * [dict get $pcasc w] \
        + [drain_cap $plan fold p $fold] + [drain_cap $plan pair n $pair] + [target $spec pair drain_wiring]}]
    set mirror_cap [expr {2 * [dict get $mirror cgg] + 4 * [dict get $gate_overlap n] * [dict get $mirror w] \
        + [drain_cap $plan ncasc n $ncasc_mirror] + [drain_cap $plan pcasc p $pcasc_mirror] + [target $spec mirror wiring]}]
    set mid_cap [expr {[dict get $ncasc cgg] + [drain_cap $plan mirror n $mirror_out]}]
    set out_cap [expr {[drain_cap $plan pcasc p $pcasc] + [drain_cap $plan ncasc n $ncasc] + [target $spec output wiring]}]
    set input_cap [expr {$gate_cap + [target $spec pair gate_wiring]}]
    set load [expr {[dict get $spec conditions cload] + $out_cap + $input_cap}]

    set model [dict create dc [expr {$gm / $loop_g}] \
        dominant [expr {$loop_g / (2 * $pi * $load)}] \
        fold_pole [expr {($pcasc_y + $fold_g) / (2 * $pi * $fold_cap)}] \
        mirror_pole [expr {[dict get $mirror gm] / (2 * $pi * $mirror_cap)}] \
        mid_pole [expr {[dict get $ncasc gm] / (2 * $pi * $mid_cap)}] \
        zero [expr {[dict get $pair gm] / (2 * $pi * ($overlap + $drain_share * [dict get $pair cgg]))}]]

    # Find the unity-gain frequency of the loop in unity feedback
    lassign [crossing $model] ugb margin

    # Each phase term at the unity-gain frequency
    set degrees [expr {180.0 / $pi}]
    set terms [dict create \
        dominant [expr {atan($ugb / [dict get $model dominant]) * $degrees}] \
        fold [expr {atan($ugb / [dict get $model fold_pole]) * $degrees}] \
        feedthrough [expr {atan($ugb / [dict get $model zero]) * $degrees}]]
    lassign [cdiv {1.0 0.0} [cmul [list 1.0 [expr {$ugb / [dict get $model mirror_pole]}]] {1.0 0.0}]] re im
    set mirror_only [expr {-atan2(0.5 * $im, 0.5 * (1 + $re)) * $degrees}]
    set mirror_path [loop [dict replace $model fold_pole Inf dominant Inf dc 1.0 zero Inf] $ugb]
    set both [expr {-atan2([lindex $mirror_path 1], [lindex $mirror_path 0]) * $degrees}]
    dict set terms mirror $mirror_only
    dict set terms cascode_source [expr {$both - $mirror_only}]

    # Offset from mismatch, each matched pair referred to the input by its gm over the pair's
    # Leave out the cascodes, whose mismatch their own source degeneration divides by their gain.
    set shares {}
    set sum 0.0
    foreach {name row} [list pair $pair fold $fold mirror $mirror] {
        set share [expr {sqrt(2.0 / [dict get $plan $name fingers]) * [dict get $row svgs] * [dict get $row gm] / [dict get $pair gm]}]
        dict set shares $name [expr {$share * 1e3}]
        set sum [expr {$sum + $share * $share}]
    }

    # White noise at the input: 8kT/3gm of each device of the pair, folding sources and mirror, referred by gm
    set kelvin [expr {[dict get $spec corners [dict get $op corner] temp] + 273.15}]
    set density 0.0
    foreach row [list $pair $fold $mirror] {
        set density [expr {$density + 2 * 8 * 1.380649e-23 * $kelvin / 3.0 * [dict get $row gm] / pow([dict get $pair gm], 2)}]
    }

    # Settle a read in the read network's own loop: its feedback factor, its load at out
    set net [network $spec $input_cap $out_cap]
    set read [dict replace $model dc [expr {[dict get $net beta] * [dict get $model dc]}] \
        dominant [expr {[dict get $model dominant] * $load / [dict get $net load]}]]
    set timing [settling $spec $gm [expr {2 * [dict get $pair id]}] $net $read]
    return [dict create vn_nv [expr {sqrt($density) * 1e9}] mismatch_mv [expr {sqrt($sum) * 1e3}] shares $shares gain_db [expr {20 * log10($dc)}] ugb_mhz [expr {$ugb / 1e6}] pm_deg $margin \
        gm_pair_ms [expr {[dict get $pair gm] * 1e3}] idd_ua [expr {[dict get $op idd] * 1e6}] \
        settle_ns [expr {[dict get $timing total] * 1e9}] \
        fold_over_tail [expr {[dict get $fold id] / (2 * [dict get $pair id])}] \
        offset_mv [expr {[dict get $op offset] * 1e3}] \
        terms $terms model $model rout $rout up $up down $down fold_r $fold_r passed $passed \
        caps [dict create fold $fold_cap mirror $mirror_cap mid $mid_cap out $out_cap input $input_cap load $load] \
        net $net timing $timing]
}

# Return the devices of the block as sizing-dict entries
proc ::ilot::ota::devices {plan} {
    set finger [dict get $plan finger]
    set nf nfet_g5v0d10v5
    set pf pfet_g5v0d10v5
    set entries {}
    set entry {{type role name pins {extra {}}} {
        upvar plan plan finger finger entries entries
        set fingers [dict get $plan $role fingers]
        dict set entries $name [dict merge [dict create type $type role $role \
            w [expr {$fingers * $finger}] wf $finger nf $fingers l [dict get $plan $role l] m 1 pins $pins] $extra]
    }}
    apply $entry $nf tail mtail {d tail g vbn s vss b vss}
    apply $entry $pf fold mfoldp {d fold_p g vbp s vdd b vdd} {match fold}
    apply $entry $pf fold mfoldn {d fold_n g vbp s vdd b vdd} {match fold}
    apply $entry $pf pcasc mpcp {d mirror g vbpc s fold_p b vdd} {match pcasc}
    apply $entry $pf pcasc mpcn {d out g vbpc s fold_n b vdd} {match pcasc}
    apply $entry $nf ncasc mncp {d mirror g vbnc s mid_p b vss} {match ncasc}
    apply $entry $nf ncasc mncn {d out g vbnc s mid_n b vss} {match ncasc}
    apply $entry $nf mirror mmirp {d mid_p g mirror s vss b vss} {match mirror}
    apply $entry $nf mirror mmirn {d mid_n g mirror s vss b vss} {match mirror}
    apply $entry $nf ref mref {d vbn g vbn s vss b vss}
    apply $entry $nf ref_cascode mrefc {d ibias g ibias s vbn b vss}
    apply $entry $nf transfer mtr {d tr g vbn s vss b vss}
    apply $entry $nf transfer_cascode mtrc {d vbp g ibias s tr b vss}
    apply $entry $pf pdiode mpd {d knee g vbp s vdd b vdd}
    apply $entry $pf pdiode_cascode mpdc {d vbp g vbpc s knee b vdd}
    apply $entry $nf pbias_sink mpsink {d vbpc g vbn s vss b vss}
    apply $entry $pf nbias_source mnsrc {d vbnc g vbp s vdd b vdd}

    # Bypass of vbpc, one device a row
    for {set index 1} {$index <= [dict get $plan bypass count]} {incr index} {
        apply $entry $pf bypass mbypass$index {d vdd g vbpc s vdd b vdd} {use capacitor}
    }

    # Series stacks, numbered from the rail
    foreach {role kind type rail gate bulk} [list pbias p $pf vdd vbpc vdd nbias n $nf vss vbnc vss] {
        set count [dict get $plan $role count]
        set below $rail
        for {set index 1} {$index <= $count} {incr index} {
            set above [expr {$index == $count ? $gate : "${role}_$index"}]
            set name m${role}$index
            dict set entries $name [dict create type $type role $role stack $role \
                w $finger wf $finger nf 1 l [dict get $plan $role l] m 1 \
                pins [dict create d $above g $gate s $below b $bulk]]
            set below $above
        }
    }
    return $entries
}

# Print the operating point of one corner
proc ::ilot::ota::print_point {op} {
    show [format "  %-14s %8s %8s %8s %8s %9s %8s" device vgs vds vdsat "vds-vdsat" "id uA" "gm/ID"]
    dict for {name row} [dict get $op devices] {
        show [format "  %-14s %8.3f %8.3f %8.3f %8.3f %9.2f %8.2f" $name [dict get $row vgs] [dict get $row vds] \
            [dict get $row vdsat] [expr {[dict get $row vds] - [dict get $row vdsat]}] \
            [expr {[dict get $row id] * 1e6}] [dict get $row gm_id]]
    }
    set nodes {}
    dict for {node value} [dict get $op nodes] {
        lappend nodes "$node [format %.3f $value]"
    }
    show "  nodes (V): [join $nodes {, }]"
}

# Return the headroom rows of one corner, each {name value}
proc ::ilot::ota::headroom {spec plan op} {
    set vcm [dict get $spec conditions vcm]
    set step [dict get $plan swing]
    set nodes [dict get $op nodes]
    set rows {}
    foreach name {pair tail fold pcasc pcasc_mirror ncasc ncasc_mirror mirror mirror_out transfer transfer_c pdiode pdiode_c sink source} {
        if {![dict exists $op devices $name]} {
            continue
        }
        set row [dict get $op devices $name]
        lappend rows $name [expr {[dict get $row vds] - [dict get $row vdsat]}]
    }
    set pcasc [dict get $op devices pcasc]
    set ncasc [dict get $op devices ncasc]
    lappend rows "pcasc at out [format %.2f [expr {$vcm + $step}]] V" \
        [expr {[dict get $nodes fold_out] - ($vcm + $step) - [dict get $pcasc vdsat]}]
    lappend rows "ncasc at out [format %.2f [expr {$vcm - $step}]] V" \
        [expr {($vcm - $step) - [dict get $nodes mid_out] - [dict get $ncasc vdsat]}]
    return $rows
}

# Size every device for a plan holding the design corner, unit current and output capacitance
proc ::ilot::ota::design {spec plan} {
    return [size_bias $spec [plan_core $spec $plan]]
}

# Size the pair, the tail, the folding sources, the cascodes and the mirror, but not the bias stacks
proc ::ilot::ota::plan_core {spec plan} {
    set design [dict get $plan corner]
    set plan [size_pair $spec $plan]
    set plan [size_folding $spec $plan]
    set units [dict get $plan transfer_units]
    foreach role {transfer transfer_cascode pbias_sink} fingers [list $units $units 1] {
        dict set plan $role [dict create l [target $spec bias l] fingers $fingers]
    }
    dict set plan pdiode [dict create l [dict get $plan fold l] fingers 1]
    dict set plan pdiode_cascode [dict create l [target $spec pcasc l] fingers 1]

    # Size the cascodes and the mirror for the current left after folding
    heading "Cascodes and mirror at $design"
    set cascode [expr {[dict get $plan fold current] - [dict get $plan tail current] / 2}]
    say "cascode current a side" [expr {$cascode * 1e6}] uA
    set plan [size_matched $spec $plan pcasc p $cascode 0.6 0.5]
    set plan [size_matched $spec $plan ncasc n $cascode 0.6 0.5]
    set plan [size_matched $spec $plan mirror n $cascode 0.5 0]
    set net [network $spec [dict get $plan input_cap] [dict get $plan output_cap]]
    dict set plan swing [expr {[dict get $spec conditions vstep] / [dict get $net beta_node]}]
    return $plan
}

# Return the drain voltages that the bias aims the folding sources and the mirror at, at one corner, failing when the swing leaves no room
proc ::ilot::ota::aims {spec plan corner} {
    set headroom [target $spec headroom min]
    set vdd [dict get $spec corners $corner vdd]
    set vcm [dict get $spec conditions vcm]
    set step [dict get $plan swing]
    set cascode [expr {[dict get $plan fold current] - [dict get $plan tail current] / 2}]
    set fold [carrying p $corner [dict get $plan fold l] [width $plan fold] [dict get $plan fold current] 0.5 0]
    set pcasc [carrying p $corner [dict get $plan pcasc l] [width $plan pcasc] $cascode 0.6 0.5]
    set mirror [carrying n $corner [dict get $plan mirror l] [width $plan mirror] $cascode 0.5 0]
    set ncasc [carrying n $corner [dict get $plan ncasc l] [width $plan ncasc] $cascode 0.6 0.5]
    set fold_low [expr {[dict get $fold vdsat] + $headroom}]
    set fold_high [expr {$vdd - ($vcm + $step) - [dict get $pcasc vdsat] - $headroom}]
    set mirror_low [expr {[dict get $mirror vdsat] + $headroom}]
    set mirror_high [expr {$vcm - $step - [dict get $ncasc vdsat] - $headroom}]
    if {$fold_high < $fold_low} {
        fail "no room for the folding source and the PMOS cascode at $corner: the folding node needs [format %.3f $fold_low] V, but the top of the swing leaves [format %.3f $fold_high] V"
    }
    if {$mirror_high < $mirror_low} {
        fail "no room for the mirror and the NMOS cascode at $corner: the mirror needs [format %.3f $mirror_low] V, but the bottom of the swing leaves [format %.3f $mirror_high] V"
    }
    return [dict create fold_low $fold_low fold_high $fold_high mirror_low $mirror_low mirror_high $mirror_high \
        fold [aim $fold_low $fold_high] mirror [aim $mirror_low $mirror_high]]
}

# Return the operating point of the core at one corner with ideal bias, for the search's screen
#
# The cascode gates are taken where the bias aims them at this corner and every current is the
# drawn ratio of the reference, so no stack is solved. The full solve replaces all of this.
proc ::ilot::ota::quick {spec plan corner} {
    set vdd [dict get $spec corners $corner vdd]
    set vcm [dict get $spec conditions vcm]
    set iref [dict get $spec conditions iref]
    set aims [aims $spec $plan $corner]
    set vsd_fold [dict get $aims fold]
    set mid [dict get $aims mirror]
    set tail_current [dict get $plan tail current]
    set folding [dict get $plan fold current]
    set cascode [expr {$folding - $tail_current / 2}]
    set fold_node [expr {$vdd - $vsd_fold}]

    # Pair, with its source following vcm
    set pair_l [dict get $plan pair l]
    set pair_w [width $plan pair]
    set tail_node 0.6
    for {set round 0} {$round < 4} {incr round} {
        set vgs_pair [vgs_for n $corner $pair_l $pair_w [expr {$tail_current / 2}] [expr {$fold_node - $tail_node}] $tail_node]
        set tail_node [expr {$vcm - $vgs_pair}]
    }
    set pair [point n $corner $pair_l $pair_w $vgs_pair [expr {$fold_node - $tail_node}] $tail_node]
    set tail [carrying n $corner [dict get $plan tail l] [width $plan tail] $tail_current $tail_node 0]

    # Folding sources, mirror and cascodes at their aimed drains
    set fold [carrying p $corner [dict get $plan fold l] [width $plan fold] $folding $vsd_fold 0]
    set mirror [carrying n $corner [dict get $plan mirror l] [width $plan mirror] $cascode $mid 0]
    set mirror_node [dict get $mirror vgs]
    set pcasc [carrying p $corner [dict get $plan pcasc l] [width $plan pcasc] $cascode [expr {$fold_node - $vcm}] $vsd_fold]
    set pcasc_mirror [carrying p $corner [dict get $plan pcasc l] [width $plan pcasc] $cascode [expr {$fold_node - $mirror_node}] $vsd_fold]
    set ncasc [carrying n $corner [dict get $plan ncasc l] [width $plan ncasc] $cascode [expr {$vcm - $mid}] $mid]
    set ncasc_mirror [carrying n $corner [dict get $plan ncasc l] [width $plan ncasc] $cascode [expr {$mirror_node - $mid}] $mid]

    # Count the transfer, the PMOS cascode bias sink, one PMOS unit for the NMOS cascode bias and the reference
    set unit_n [dict get $plan unit_n]
    set idd [expr {2 * $folding + [dict get $plan transfer_units] * $unit_n + $unit_n + [dict get $plan unit_p] + $iref}]
    set devices [dict create pair $pair tail $tail fold $fold pcasc $pcasc pcasc_mirror $pcasc_mirror \
        ncasc $ncasc ncasc_mirror $ncasc_mirror mirror $mirror mirror_out $mirror]
    set nodes [dict create tail $tail_node fold $fold_node fold_out $fold_node mirror $mirror_node mid $mid mid_out $mid]
    return [dict create corner $corner vdd $vdd devices $devices nodes $nodes idd $idd offset 0.0 cascode $cascode]
}

# Return the base candidates of the search grid, without their tail steps, and the count to solve in full
#
# A specification without a search line takes every length that its tables hold for the pair and the
# folding sources, and its own targets for the rest.
proc ::ilot::ota::grid {spec} {
    variable tables
    variable full_default
    set design [target $spec design corner]
    set grid [dict create pair_gm_id [target $spec pair gm_id] pair_area [target $spec pair min_area] \
        unit_current [target $spec bias unit_current] full $full_default]
    if {[dict exists $spec search]} {
        set grid [dict merge $grid [dict get $spec search]]
        set source "the specification's search line"
    } else {
        set source "the lengths of the tables and the targets"
    }
    foreach {key kind} {pair_l n fold_l p} {
        if {![dict exists $grid $key]} {
            if {![dict exists $tables $kind $design]} {
                fail "no $kind table is loaded at $design for the default lengths of the search"
            }
            dict set grid $key [dict get $tables $kind $design l]
        }
    }
    set candidates {}
    set index 0
    foreach pair_l [dict get $grid pair_l] {
        foreach gm_id [dict get $grid pair_gm_id] {
            foreach area [dict get $grid pair_area] {
                foreach fold_l [dict get $grid fold_l] {
                    foreach unit [dict get $grid unit_current] {
                        lappend candidates [dict create base [incr index] pair_l $pair_l gm_id $gm_id \
                            pair_area $area fold_l $fold_l unit $unit]
                    }
                }
            }
        }
    }
    return [list $candidates [dict get $grid full] $source]
}

# Return the specification and the first plan of one candidate
proc ::ilot::ota::candidate_plan {spec candidate} {
    dict set spec targets pair l [dict get $candidate pair_l]
    dict set spec targets pair gm_id [dict get $candidate gm_id]
    dict set spec targets pair min_area [dict get $candidate pair_area]
    dict set spec targets fold l [dict get $candidate fold_l]
    dict set spec targets bias unit_current [dict get $candidate unit]

    # Mirror the reference in whole units
    set iref [dict get $spec conditions iref]
    set unit [dict get $candidate unit]
    set ratio [expr {$iref / $unit}]
    if {abs($ratio - round($ratio)) > 1e-6 || round($ratio) < 1} {
        fail "the reference current [format %.3g $iref] A is not a whole number of [format %.3g $unit] A units"
    }
    set steps [expr {[dict exists $candidate tail_step] ? [dict get $candidate tail_step] : 0}]
    set plan [dict create corner [target $spec design corner] finger [target $spec design finger_width] unit_n $unit \
        output_cap [target $spec output wiring] tail_step $steps]
    dict set plan ref [dict create l [target $spec bias l] fingers [expr {int(round($ratio))}]]
    dict set plan ref_cascode [dict get $plan ref]
    return [list $spec $plan]
}

# Return the gate area of the core devices, the search's tie-break
proc ::ilot::ota::gate_area {plan} {
    set area 0.0
    foreach {role count} {pair 2 tail 1 fold 2 pcasc 2 ncasc 2 mirror 2} {
        set area [expr {$area + $count * [width $plan $role] * [dict get $plan $role l]}]
    }
    return $area
}

# Return the figures, headroom and checks of a plan from one operating point a corner
proc ::ilot::ota::evaluate {spec plan ops} {
    set results {}
    dict for {corner op} $ops {
        dict set results $corner [dict create op $op figures [small_signal $spec $plan $op] headroom [headroom $spec $plan $op]]
    }
    return $results
}

# Return the offset row's predicted value: the worst systematic offset plus three sigma of mismatch
# at the offset corner, the sigma raised by the spread of a sigma taken from the row's samples
proc ::ilot::ota::offset_value {spec results} {
    variable sigma_spread
    set systematic 0.0
    dict for {corner result} $results {
        set systematic [expr {max($systematic, abs([dict get $result figures offset_mv]))}]
    }
    set sigma [dict get $results [target $spec offset corner] figures mismatch_mv]
    return [expr {$systematic + 3 * $sigma * (1 + $sigma_spread)}]
}

# Return each binding row's worst value, its corner, its bound and its relative margin after its guard
#
# The margin is taken against the limit, so a row exactly at its guard has margin zero
# and the specification's floor must still lie under it.
proc ::ilot::ota::row_margins {spec results} {
    variable rows
    variable guards
    set margins {}
    dict for {row pick} $rows {
        if {![dict exists $spec limits $row]} {
            continue
        }
        lassign $pick key sense
        set limit [dict get $spec limits $row]
        set guard [dict get $guards $row]
        if {$sense eq "band"} {
            set value [offset_value $spec $results]
            set corner [target $spec offset corner]
            set edge [expr {min(abs([dict get $limit min]), abs([dict get $limit max]))}]
            set relative [expr {($edge - $value) / double($edge)}]
            set relation <=
        } else {
            set values {}
            dict for {name result} $results {
                dict set values $name [dict get $result figures $key]
            }
            set corner [worst $values $sense]
            set value [dict get $values $corner]
            set edge [dict get $limit $sense]
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                set relative -Inf
            } elseif {$sense eq "min"} {
                set relative [expr {($value - $edge) / abs(double($edge))}]
            } else {
                set relative [expr {($edge - $value) / abs(double($edge))}]
            }
            set relation [expr {$sense eq "min" ? ">=" : "<="}]
        }
        dict set margins $row [dict create value $value corner $corner limit $edge guard $guard \
            bound [bound $spec $row] relation $relation unit [dict get $limit unit] \
            margin [expr {$relative == -Inf ? -Inf : $relative - $guard}]]
    }
    return $margins
}

# Return the row of least margin and that margin
proc ::ilot::ota::least {margins} {
    set row ""
    set least Inf
    dict for {name entry} $margins {
        if {$row eq "" || [dict get $entry margin] < $least} {
            set row $name
            set least [dict get $entry margin]
        }
    }
    return [list $row $least]
}

# Return a candidate's record: its sizes, worst figures, row margins, checks and verdict
proc ::ilot::ota::record {spec candidate plan results} {
    set worst {}
    foreach {key sense} {gain_db min ugb_mhz min pm_deg min settle_ns max idd_ua max} {
        set values {}
        dict for {corner result} $results {
            dict set values $corner [dict get $result figures $key]
        }
        dict set worst $key [dict get $values [worst $values $sense]]
    }
    dict set worst mismatch_mv [dict get $results [target $spec offset corner] figures mismatch_mv]
    set margins [row_margins $spec $results]
    lassign [least $margins] least_row least_margin
    set checks [rules $spec $plan $results $margins]
    set failed [lmap check $checks {expr {[lindex $check 0] eq "fail" ? [lindex $check 1] : [continue]}}]
    return [dict merge $candidate [dict create state [expr {[llength $failed] ? "fail" : "pass"}] \
        plan $plan results $results worst $worst margins $margins least_row $least_row least_margin $least_margin \
        checks $checks failed $failed area [gate_area $plan] supply [dict get $worst idd_ua] \
        tail_ua [expr {[dict get $plan tail current] * 1e6}] pair_fingers [dict get $plan pair fingers] \
        fold_fingers [dict get $plan fold fingers] fold_ua [expr {[dict get $plan fold current] * 1e6}]]]
}

# Return the record of a candidate that stopped before it had figures
proc ::ilot::ota::stopped {candidate message} {
    return [dict merge $candidate [dict create state fail failed [list $message] checks {} \
        area Inf supply Inf least_row "" least_margin -Inf]]
}

# Screen one candidate at some corners with ideal bias, returning its record
proc ::ilot::ota::screen {spec candidate corners} {
    variable quiet
    set quiet 1
    try {
        lassign [candidate_plan $spec $candidate] spec plan
        set plan [plan_core $spec $plan]
        set ops {}
        foreach corner $corners {
            dict set ops $corner [quick $spec $plan $corner]
        }
        return [record $spec $candidate $plan [evaluate $spec $plan $ops]]
    } trap {ILOT} message {
        return [stopped $candidate $message]
    } finally {
        set quiet 0
    }
}

# Design one candidate with its bias stacks and solve it at every corner, keeping its printed steps
proc ::ilot::ota::solve_in_full {spec candidate} {
    variable capturing
    variable captured
    set capturing 1
    set captured ""
    try {
        lassign [candidate_plan $spec $candidate] spec plan
        set plan [design $spec $plan]
        set ops {}
        foreach corner [dict keys [dict get $spec corners]] {
            dict set ops $corner [solve $spec $plan $corner]
        }
        set record [record $spec $candidate $plan [evaluate $spec $plan $ops]]
    } trap {ILOT} message {
        set record [stopped $candidate $message]
    } finally {
        set capturing 0
    }
    dict set record steps $captured
    dict set record spec $spec
    dict set record solved full
    return $record
}

# Order two records by their least margin, the larger first, then by gate area, then by index
proc ::ilot::ota::compare_records {first second} {
    variable tolerance
    set a [dict get $first least_margin]
    set b [dict get $second least_margin]
    if {$a != $b && abs($a - $b) > $tolerance * max(abs($a), abs($b))} {
        return [expr {$a > $b ? -1 : 1}]
    }
    foreach key {area index} {
        set a [dict get $first $key]
        set b [dict get $second $key]
        if {$a < $b} {
            return -1
        }
        if {$a > $b} {
            return 1
        }
    }
    return 0
}

# Return the passing records in the order of the pick
proc ::ilot::ota::ranked {records} {
    set passing [lmap record $records {expr {[dict get $record state] eq "pass" ? $record : [continue]}}]
    return [lsort -command ::ilot::ota::compare_records $passing]
}

# Return the index of the record to pick: the largest least margin, then the least gate area
proc ::ilot::ota::pick {records} {
    set order [ranked $records]
    if {[llength $order] == 0} {
        return ""
    }
    return [dict get [lindex $order 0] index]
}

# Return the binding rows in conflict over some fully solved records, each with the best figure that a
# record reached while failing no sizing rule, so that no figure comes from a design refused on other grounds
proc ::ilot::ota::conflicts {records} {
    variable rows
    set failing {}
    set best {}
    set eligible 0
    foreach record $records {
        if {![dict exists $record margins]} {
            continue
        }
        set rules_failed {}
        foreach check [dict get $record checks] {
            lassign $check state text key
            if {$state ne "fail"} {
                continue
            }
            if {[dict exists $rows $key]} {
                dict set failing $key 1
            } else {
                lappend rules_failed $key
            }
        }
        if {[llength $rules_failed] > 0} {
            continue
        }
        incr eligible
        dict for {row entry} [dict get $record margins] {
            if {![dict exists $best $row] || [dict get $entry margin] > [dict get $best $row margin]} {
                dict set best $row $entry
            }
        }
    }
    set lines {}
    foreach row [dict keys $rows] {
        if {![dict exists $failing $row]} {
            continue
        }
        if {[dict exists $best $row]} {
            set entry [dict get $best $row]
            lappend lines [format "%s: best %.4g %s at %s against %s %.4g %s (margin %.2f %%)" $row [dict get $entry value] \
                [dict get $entry unit] [dict get $entry corner] [dict get $entry relation] [dict get $entry bound] \
                [dict get $entry unit] [expr {100 * [dict get $entry margin]}]]
        } else {
            lappend lines "$row: no fully solved candidate that met every sizing rule reached a value"
        }
    }
    if {$eligible == 0} {
        set reasons {}
        foreach record $records {
            foreach text [dict get $record failed] {
                dict incr reasons $text
            }
        }
        foreach reason [dict keys $reasons] {
            lappend lines "not sized: $reason"
        }
    }
    return $lines
}

# Return the screen's failures, each kind once with the number of candidates that met it
proc ::ilot::ota::screen_failures {records} {
    set counts {}
    foreach record $records {
        if {[dict get $record state] eq "pass"} {
            continue
        }
        set text [lindex [dict get $record failed] 0]
        regsub {^at [^:]*: } $text {} text
        regsub { \(worst.*$} $text {} text
        regsub {: [-0-9.e+]+ [^ ]* (>=|<=) .*$} $text {} text
        dict incr counts $text
    }
    return [lmap {text count} $counts {format "%s (%d candidates)" $text $count}]
}

# Print the candidates as a table
proc ::ilot::ota::print_candidates {title records} {
    show "\n$title"
    show [format "  %3s %4s %5s %5s %5s %5s %5s %6s %4s %4s %6s %6s %5s %6s %6s %5s %6s %7s  %s" \
        "#" "base" "L" "gm/ID" "WL" "Lfold" "unit" "tail" "pair" "fold" "gain" "UGB" "PM" "settle" "supply" "vos" "area" "least" verdict]
    show [format "  %3s %4s %5s %5s %5s %5s %5s %6s %4s %4s %6s %6s %5s %6s %6s %5s %6s %7s" \
        "" "" "um" "1/V" "um2" "um" "uA" "uA" "nf" "nf" "dB" "MHz" "deg" "ns" "uA" "mV" "um2" "%"]
    foreach record $records {
        set verdict [dict get $record state]
        if {$verdict eq "fail"} {
            set verdict "fail: [lindex [dict get $record failed] 0]"
            if {[llength [dict get $record failed]] > 1} {
                append verdict " (+[expr {[llength [dict get $record failed]] - 1}] more)"
            }
        }
        set cells [list [dict get $record index] [dict get $record base] [dict get $record pair_l] [dict get $record gm_id] \
            [dict get $record pair_area] [dict get $record fold_l] [format %.3g [expr {[dict get $record unit] * 1e6}]]]
        if {[dict exists $record worst]} {
            dict with record {}
            lappend cells [format %.1f $tail_ua] $pair_fingers $fold_fingers \
                [format %.1f [dict get $worst gain_db]] [format %.1f [dict get $worst ugb_mhz]] [format %.1f [dict get $worst pm_deg]] \
                [format %.1f [dict get $worst settle_ns]] [format %.1f [dict get $worst idd_ua]] \
                [format %.2f [dict get $worst mismatch_mv]] [format %.0f $area] [format %.2f [expr {100 * $least_margin}]]
        } else {
            lappend cells - - - - - - - - - - -
        }
        show [format "  %3s %4s %5s %5s %5s %5s %5s %6s %4s %4s %6s %6s %5s %6s %6s %5s %6s %7s  %s" {*}$cells $verdict]
    }
}

# Print each fully solved candidate's margin on every binding row and which row is least
proc ::ilot::ota::print_margins {records} {
    variable rows
    set names [dict keys $rows]
    show "\nMargins of the candidates solved in full, in % of each limit after the row's guard"
    show [format "  %3s %s  %s" "#" [join [lmap name $names {format %13s $name}] " "] "least"]
    foreach record $records {
        if {![dict exists $record margins]} {
            show [format "  %3s %s" [dict get $record index] "stopped: [lindex [dict get $record failed] 0]"]
            continue
        }
        set cells {}
        foreach name $names {
            if {[dict exists $record margins $name]} {
                lappend cells [format %13.2f [expr {100 * [dict get $record margins $name margin]}]]
            } else {
                lappend cells [format %13s -]
            }
        }
        show [format "  %3s %s  %s" [dict get $record index] [join $cells " "] [dict get $record least_row]]
    }
}

# Return the tail axis of one base candidate: screened records from the least tail current of the rows up to
# what the supply row allows at its floor, and a note when the least current already draws too much
proc ::ilot::ota::tail_axis {spec base corners first_index} {
    variable most_tail_steps
    set supply_bound [bound $spec supply_current]
    set records {}
    set note ""
    for {set step 0} {$step < $most_tail_steps} {incr step} {
        set candidate [dict merge $base [dict create index [expr {$first_index + $step}] tail_step $step]]
        set record [screen $spec $candidate $corners]
        if {[dict exists $record worst] && [dict get $record supply] > $supply_bound * (1 + $::ilot::ota::tolerance)} {
            if {$step == 0} {
                set note [empty_axis $record $supply_bound]
            }
            break
        }
        lappend records $record
    }
    return [list $records $note]
}

# Return the note of an empty tail axis, naming the least tail current of the rows and the tail that the supply row allows
proc ::ilot::ota::empty_axis {record supply_bound} {
    set tail [dict get $record tail_ua]
    set fold [dict get $record fold_ua]
    set other [expr {[dict get $record supply] - 2 * $fold}]
    set allowed [expr {($supply_bound - $other) / (2 * $fold / $tail)}]
    return [format "base %d (pair L %s, gm/ID %s, W*L %s, folding L %s, unit %.3g uA): the tail axis is empty, because the\
        settling and UGB rows need a tail of %.1f uA, which draws %.1f uA of supply, while the supply row allows %.1f uA\
        and so a tail of about %.1f uA" [dict get $record base] [dict get $record pair_l] [dict get $record gm_id] \
        [dict get $record pair_area] [dict get $record fold_l] [expr {[dict get $record unit] * 1e6}] $tail \
        [dict get $record supply] $supply_bound $allowed]
}

# Search the candidates of a specification, printing the tables, and return the verdict and the chosen record
proc ::ilot::ota::search {spec full_override} {
    variable pair_cache

    # Screen each base candidate's tail axis with ideal bias at the design and offset corners
    lassign [grid $spec] bases full source
    if {$full_override ne ""} {
        set full $full_override
    }
    set corners [dict keys [dict get $spec corners]]
    set design [target $spec design corner]
    set floor [target $spec design margin]
    set pair_cache {}
    set started [clock milliseconds]
    set first [lsort -unique [list $design [target $spec offset corner]]]
    tell "screening the tail axes of [llength $bases] base candidates from $source at [join $first { and }],\
        then the survivors at all [llength $corners] corners"
    set screened {}
    set notes {}
    foreach base $bases {
        lassign [tail_axis $spec $base $first [expr {[llength $screened] + 1}]] records note
        if {$note ne ""} {
            lappend notes $note
        }
        foreach record $records {
            if {[dict get $record state] eq "pass"} {
                set record [screen $spec [dict filter $record key index base pair_l gm_id pair_area fold_l unit tail_step] $corners]
            } else {
                set failed [dict get $record failed]
                dict set record failed [lreplace $failed 0 0 "at [join $first { and }]: [lindex $failed 0]"]
            }
            lappend screened $record
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    print_candidates "Candidates screened with ideal bias ([format %.1f $seconds] s)" $screened
    foreach note $notes {
        tell $note
    }
    set survivors [ranked $screened]
    tell "\n[llength $survivors] of [llength $screened] candidates pass the screen"
    if {[llength $survivors] == 0} {
        if {[llength $screened] == 0} {
            tell "no candidate was screened, because every tail axis is empty"
        } else {
            tell "no candidate passed the screen, so none reached the full solve; the screen's failures:"
            foreach line [screen_failures $screened] {
                tell "  $line"
            }
        }
        return [list fail {}]
    }

    # Solve the survivors of the largest screened margin in full, bias stacks included, and pick by the least margin
    set solved {}
    foreach candidate [lrange $survivors 0 [expr {$full - 1}]] {
        tell "solving candidate [dict get $candidate index] in full"
                set record [solve_in_full $spec [dict filter $candidate key index base pair_l gm_id pair_area fold_l unit tail_step]]
        lappend solved $record
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    print_candidates "Candidates solved in full ([format %.1f $seconds] s since the screen began)" $solved
    print_margins $solved
    set chosen [pick $solved]
    if {$chosen eq ""} {
        tell "no candidate solved in full meets every row with its guard and the floor of [format %g [expr {$floor * 100}]] %;\
            the rows in conflict, with the best figure that a fully solved candidate reached:"
        foreach line [conflicts $solved] {
            tell "  $line"
        }
        return [list fail {}]
    }
    set record [lindex $solved [lsearch -exact [lmap entry $solved {dict get $entry index}] $chosen]]
    tell [format "chosen: candidate %s, the largest least margin of those solved in full (%.2f %% on %s), then the least gate area" \
        $chosen [expr {100 * [dict get $record least_margin]}] [dict get $record least_row]]
    return [list pass $record]
}

# Size the block through the search, print every step, and return the verdict and the sizing dict
#
# The wiring of the named nets comes from a wiring file of an extracted layout when one is given,
# then from the specification, and otherwise from the floorplan of a first search without wiring.
proc ::ilot::ota::size {spec_file lut_dir {wiring_file ""}} {
    variable pair_cache
    variable needed
    variable silent
    set spec [::ilot::spec::read $spec_file]
    ::ilot::spec::require_topology $spec_file $spec folded_cascode
    ::ilot::spec::require_targets $spec_file $spec folded_cascode $needed
    foreach row {cm_settle supply_current} {
        if {![dict exists $spec limits $row]} {
            fail "$spec_file: has no limit $row, which the sizer's tail axis is drawn from"
        }
    }
    set design [target $spec design corner]
    set floor [target $spec design margin]
    if {[target $spec tail l] != [target $spec bias l]} {
        fail "[::ilot::spec::place $spec_file $spec {target tail}]: the tail length [target $spec tail l] must equal the bias\
            length [target $spec bias l] of line [dict get $spec lines {target bias}], because the tail mirrors the reference"
    }
    load_tables $lut_dir [target $spec design finger_width] [dict get $spec corners]
    puts "sizing [dict get $spec block] from $spec_file, designed at $design with a floor of [format %g [expr {$floor * 100}]] %\
        over each row's guard, tables from $lut_dir"
    set guard_text [lmap row [dict keys $::ilot::ota::rows] {
        expr {[dict exists $spec limits $row] ? "$row [format %g [expr {100 * [dict get $::ilot::ota::guards $row]}]] %" : [continue]}
    }]
    puts "guards: [join $guard_text {, }], and the offset row's sigma raised by [format %g [expr {100 * $::ilot::ota::sigma_spread}]] %"

    # Take the wiring of the named nets, estimating it from a first search's floorplan when nothing gives it
    set wiring [wiring_given $spec_file $spec $wiring_file]
    if {$wiring eq ""} {
        puts "no wiring is given, so a first search without wiring sizes a floorplan to estimate it from"
        flush stdout
        set bare [with_wiring $spec [dict create inp 0 inn 0 fold_p 0 fold_n 0 mirror 0 out 0]]
        set silent 1
        try {
            lassign [search $bare 2] verdict record

            # Solve the search's own count when both miss, because two gm/ID targets often give one size twice
            if {$verdict ne "pass"} {
                lassign [search $bare ""] verdict record
            }
        } finally {
            set silent 0
        }
        set wiring [dict create source "floorplan estimate" nets {inp 0.0 inn 0.0 fold_p 0.0 fold_n 0.0 mirror 0.0 out 0.0}]
        if {$verdict eq "pass"} {
            dict set wiring nets [::ilot::wiring::estimate [sizing_dict [dict get $record spec] [dict get $record plan] {}]]
        } else {
            dict set wiring source "none, because the first search found no design to estimate from"
        }
    }
    heading "Wiring of the named nets ([dict get $wiring source])"
    dict for {net cap} [dict get $wiring nets] {
        say $net [expr {$cap * 1e15}] fF
    }
    set spec [with_wiring $spec [dict get $wiring nets]]
    lassign [search $spec ""] verdict record
    if {$verdict ne "pass"} {
        return [list fail {}]
    }

    # Print the chosen design's steps, operating points and figures
    set spec [dict get $record spec]
    set plan [dict get $record plan]
    set results [dict get $record results]
    puts -nonewline [dict get $record steps]
    dict for {corner result} $results {
        heading "Operating point at $corner ([dict get $spec corners $corner process], [dict get $spec corners $corner vdd] V, [dict get $spec corners $corner temp] C)"
        print_point [dict get $result op]
        print_figures $spec [dict get $result figures]
    }
    set verdict [judge_all $spec $plan $results]

    # Predict the UGB and settling of the schematic too, without the wiring, so the prediction check compares like with like
    set bare $spec
    foreach {role key} {pair gate_wiring pair drain_wiring mirror wiring output wiring} {
        dict set bare targets $role $key 0
    }
    set predictions {}
    dict for {corner result} $results {
        set figures [dict get $result figures]
        foreach key {gm_pair_ms gain_db ugb_mhz pm_deg idd_ua settle_ns fold_over_tail offset_mv mismatch_mv vn_nv} {
            dict set predictions $corner $key [format %.4g [dict get $figures $key]]
        }
        set schematic [small_signal $bare $plan [dict get $result op]]
        dict set predictions $corner ugb_schematic_mhz [format %.4g [dict get $schematic ugb_mhz]]
        dict set predictions $corner settle_schematic_ns [format %.4g [dict get $schematic settle_ns]]
    }

    set sizing [sizing_dict $spec $plan $predictions]
    dict set sizing wiring [dict create source [dict get $wiring source] nets [dict get $wiring nets]]
    return [list $verdict $sizing]
}

# Return the sizing dict of a plan
proc ::ilot::ota::sizing_dict {spec plan predictions} {
    set pair_fingers [dict get $plan pair fingers]
    set pair_entry [dict create type nfet_g5v0d10v5 role pair w [expr {$pair_fingers * [dict get $plan finger]}] \
        wf [dict get $plan finger] nf $pair_fingers l [dict get $plan pair l] m 1]
    set prefix [dict get $spec prefix]
    set block [dict get $spec block]
    return [dict create format 1 kit [dict get $spec kit] prefix $prefix block $block \
        ports [dict get $spec ports] timing [dict get $spec timing] \
        corners [dict create design [target $spec design corner] offset [target $spec offset corner]] cells [dict create \
            ${block}_pair [dict create ports {inp inn dp dn tail vss} devices [dict create \
                m1 [dict merge $pair_entry {pins {d dp g inp s tail b vss}}] \
                m2 [dict merge $pair_entry {pins {d dn g inn s tail b vss}}]]] \
            $block [dict create ports [dict get $spec ports] \
                instances [dict create xpair [dict create cell ${block}_pair \
                    pins {inp inp inn inn dp fold_p dn fold_n tail tail vss vss}]] \
                devices [devices $plan]]] \
        predictions $predictions]
}

# Return the wiring that a wiring file or the specification gives, or nothing
proc ::ilot::ota::wiring_given {spec_file spec wiring_file} {
    if {$wiring_file ne ""} {
        set given [::ilot::wiring::read $wiring_file]
        return [dict create source "extracted, pass [dict get $given pass], from $wiring_file" nets [dict get $given extracted]]
    }
    set keys {pair gate_wiring pair drain_wiring mirror wiring output wiring}
    set present [lmap {role key} $keys {dict exists $spec targets $role $key}]
    if {[lsearch $present 0] >= 0} {
        if {[lsearch $present 1] >= 0} {
            fail "$spec_file: gives only some of -gate_wiring, -drain_wiring, the mirror's -wiring and the output's -wiring;\
                give all four or none"
        }
        return ""
    }
    set gate [target $spec pair gate_wiring]
    set drain [target $spec pair drain_wiring]
    return [dict create source "specification" nets [dict create inp $gate inn $gate fold_p $drain fold_n $drain \
        mirror [target $spec mirror wiring] out [target $spec output wiring]]]
}

# Return a specification with the wiring targets taken from the named nets' capacitance
proc ::ilot::ota::with_wiring {spec nets} {
    dict set spec targets pair gate_wiring [dict get $nets inn]
    dict set spec targets pair drain_wiring [expr {max([dict get $nets fold_p], [dict get $nets fold_n])}]
    dict set spec targets mirror wiring [dict get $nets mirror]
    dict set spec targets output wiring [dict get $nets out]
    return $spec
}

# Print a line of the search unless the search is silent
proc ::ilot::ota::tell {text} {
    variable silent
    if {!$silent} {
        puts $text
        flush stdout
    }
}


# Print the small-signal figures of one corner
proc ::ilot::ota::print_figures {spec figures} {
    set model [dict get $figures model]
    set caps [dict get $figures caps]
    set terms [dict get $figures terms]
    say "pair gm" [dict get $figures gm_pair_ms] mS
    say "resistance into the folding node" [expr {[dict get $figures fold_r] / 1e3}] kOhm "pair and folding gds"
    say "resistance looking up from out" [expr {[dict get $figures up] / 1e6}] MOhm "PMOS cascode gain times that"
    say "resistance looking down from out" [expr {[dict get $figures down] / 1e6}] MOhm "NMOS cascode gain times mirror ro"
    say "DC gain" [dict get $figures gain_db] dB
    say "folding node capacitance" [expr {[dict get $caps fold] * 1e15}] fF "pole [format %.0f [expr {[dict get $model fold_pole] / 1e6}]] MHz"
    say "mirror node capacitance" [expr {[dict get $caps mirror] * 1e15}] fF "pole [format %.0f [expr {[dict get $model mirror_pole] / 1e6}]] MHz"
    say "NMOS cascode source capacitance" [expr {[dict get $caps mid] * 1e15}] fF "pole [format %.0f [expr {[dict get $model mid_pole] / 1e6}]] MHz"
    say "output parasitic capacitance" [expr {[dict get $caps out] * 1e15}] fF
    say "UGB, unity feedback, [format %g [expr {[dict get $spec conditions cload] * 1e12}]] pF load" [dict get $figures ugb_mhz] MHz
    say "phase of the folding node" [dict get $terms fold] deg
    say "phase of the mirror doublet" [dict get $terms mirror] deg
    say "phase of the cascode source node" [dict get $terms cascode_source] deg
    say "phase of the pair's gate-drain feedthrough" [dict get $terms feedthrough] deg
    say "phase margin" [dict get $figures pm_deg] deg
    say "pair input capacitance in the loop" [expr {[dict get $caps input] * 1e15}] fF
    say "signal current past the folding node" [dict get $figures passed] ""
    say "feedback factor of the read" [dict get $figures net beta] ""
    say "crossover of the read" [expr {[dict get $figures timing crossover] / 1e6}] MHz \
        "phase margin [format %.1f [dict get $figures timing margin]] deg"
    say "settling of a read" [dict get $figures settle_ns] ns "slewing [format %.2f [expr {[dict get $figures timing slew] * 1e9}]] ns"
    say "folding over tail" [dict get $figures fold_over_tail] ""
    dict for {name share} [dict get $figures shares] {
        say "offset share of the $name (1 sigma)" $share mV
    }
    say "offset from mismatch (1 sigma)" [dict get $figures mismatch_mv] mV
    say "input noise, white, 8kT/3gm terms" [dict get $figures vn_nv] nV/rtHz
    say "systematic offset" [dict get $figures offset_mv] mV
    say "supply current, reference included" [dict get $figures idd_ua] uA
}

# Judge the sizing rules and the binding rows, printing each, and return pass or fail
proc ::ilot::ota::judge_all {spec plan results} {
    set lines [rules $spec $plan $results [row_margins $spec $results]]
    heading "Checks"
    set failed 0
    foreach line $lines {
        lassign $line state text
        puts "  [string toupper $state] $text"
        if {$state eq "fail"} {
            incr failed
        }
    }
    puts "  [llength $lines] checks, $failed failed"
    return [expr {$failed ? "fail" : "pass"}]
}

# Return every sizing rule and binding row as {pass|fail text}
proc ::ilot::ota::rules {spec plan results {margins ""}} {
    set lines {}
    set floor [target $spec design margin]
    if {$margins eq ""} {
        set margins [row_margins $spec $results]
    }

    # Judge one rule and keep its key, value and bound for the search's list of conflicts
    set check {{key text value relation bound unit} {
        return [concat [::ilot::ota::judge $text $value $relation $bound $unit] [list $key $value $relation $bound $unit]]
    }}

    # Worst corner of each binding row, against its limit less its guard and the floor
    dict for {row entry} $margins {
        dict with entry {}
        set text [format "%s at %s (worst, limit %g less %g %% of guard and %g %% of floor, margin %.2f %%)" $row $corner \
            $limit [expr {100 * $guard}] [expr {100 * $floor}] [expr {100 * $margin}]]
        lappend lines [apply $check $row $text $value $relation $bound $unit]
    }

    # Folding current against the tail at the slow and fast corners (design review, finding 6)
    dict for {corner result} $results {
        lappend lines [apply $check "folding over tail" "folding over tail at $corner" [dict get $result figures fold_over_tail] >= 1.0 ""]
    }

    # Lengths and inversion levels (findings 8 and 9)
    lappend lines [apply $check "PMOS cascode length" "PMOS cascode length" [dict get $plan pcasc l] <= 0.8 um]
    set design [dict get $plan corner]
    foreach role {fold mirror} {
        set gm_id [dict get $results $design op devices $role gm_id]
        lappend lines [apply $check "$role gm/ID least" "$role gm/ID at $design" $gm_id >= [target $spec $role gm_id_min] 1/V]
        lappend lines [apply $check "$role gm/ID most" "$role gm/ID at $design" $gm_id <= [target $spec $role gm_id_max] 1/V]
    }
    lappend lines [apply $check "pair W*L" "pair W*L" [expr {[dict get $plan pair width] * [dict get $plan pair l]}] >= [target $spec pair min_area] um2]
    lappend lines [apply $check "pair fingers" "pair fingers, multiple of 4" [expr {[dict get $plan pair fingers] % 4 == 0}] >= 1 ""]
    foreach role {fold pcasc ncasc mirror} {
        lappend lines [apply $check "$role fingers" "$role fingers, even" [expr {[dict get $plan $role fingers] % 2 == 0}] >= 1 ""]
    }

    # Systematic offset and headroom of every device at every corner
    set offsets {}
    dict for {corner result} $results {
        dict set offsets $corner [expr {abs([dict get $result figures offset_mv])}]
    }
    set corner [worst $offsets max]
    lappend lines [apply $check "systematic offset" "systematic offset at $corner (worst)" [dict get $offsets $corner] <= [target $spec offset systematic_mv] mV]

    # Mismatch at the corner where the offset row draws its samples
    set typical [dict get $spec targets offset corner]
    lappend lines [apply $check "offset from mismatch" "offset from mismatch at $typical (1 sigma)" [dict get $results $typical figures mismatch_mv] <= [target $spec offset mismatch_mv] mV]
    set minimum [target $spec headroom min]
    dict for {corner result} $results {
        foreach {name value} [dict get $result headroom] {
            lappend lines [apply $check "headroom of [lindex $name 0]" "headroom of $name at $corner" $value >= $minimum V]
        }
    }
    return $lines
}

# Run the size command: size ota -spec S -topology T -out build/B ?-luts DIR?
proc ::ilot::ota::main {arguments} {
    set usage "usage: tclsh ilot.tcl size ota -spec S -topology folded_cascode -out build/B ?-luts luts? ?-wiring build/B/wiring.tcl?"
    if {[lindex $arguments 0] ne "ota" || [llength $arguments] % 2 != 1} {
        fail $usage
    }
    set options [dict create -luts luts -wiring ""]
    foreach {key value} [lrange $arguments 1 end] {
        if {$key ni {-spec -topology -out -luts -wiring}} {
            fail "unknown option '$key'; $usage"
        }
        dict set options $key $value
    }
    foreach key {-spec -topology -out} {
        if {![dict exists $options $key]} {
            fail "missing $key; $usage"
        }
    }
    if {[dict get $options -topology] eq "delta_vbe"} {
        fail "topology delta_vbe is a temperature sensor, sized by\
            `tclsh ilot.tcl size tsense -spec [dict get $options -spec] -topology delta_vbe -out [dict get $options -out]`"
    }
    if {[dict get $options -topology] ne "folded_cascode"} {
        fail "unknown topology '[dict get $options -topology]' (known: folded_cascode)"
    }
    set started [clock milliseconds]
    lassign [size [dict get $options -spec] [dict get $options -luts] [dict get $options -wiring]] verdict sizing
    if {$verdict ne "pass"} {
        set block [dict get [::ilot::spec::read [dict get $options -spec]] block]
        fail "the sizing of $block fails its checks, so no sizing file was written"
    }
    set file [file join [dict get $options -out] sizing.tcl]
    ::ilot::sizing::write $file $sizing \
        "Sizes and predictions of [dict get $sizing block], written by: tclsh ilot.tcl size ota -spec [dict get $options -spec] -topology folded_cascode -out [dict get $options -out]"
    puts "wrote $file in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s on one core"
}
