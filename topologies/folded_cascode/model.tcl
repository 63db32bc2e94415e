# Behavioural model of a block

namespace eval ::ilot::model {
    variable here [file normalize [file dirname [info script]]]
    variable root [file dirname [file dirname $here]]
    variable ports {vdd vss ibias inp inn out}
    # Each compared figure: bench, content, kind of error, tolerance, unit
    variable contents {
        gain_db       {bench ac     content "DC gain"             kind absolute limit 1    unit dB}
        ugb_mhz       {bench ac     content "UGB"                 kind relative limit 0.05 unit MHz}
        pm_deg        {bench ac     content "Phase margin"        kind absolute limit 5    unit deg}
        idd_ua        {bench ac     content "Supply current"      kind relative limit 0.05 unit uA}
        slew_rise_vus {bench slew   content "Slew rate, rising"   kind relative limit 0.10 unit V/us}
        slew_fall_vus {bench slew   content "Slew rate, falling"  kind relative limit 0.10 unit V/us}
        swing_low_v   {bench swing  content "Output swing, low"   kind absolute limit 0.05 unit V}
        swing_high_v  {bench swing  content "Output swing, high"  kind absolute limit 0.05 unit V}
        settle_ns     {bench cmstep content "Read settling"       kind relative limit 0.10 unit ns}
    }
    # Benches in the order the pool starts them, the longest extracted runs first
    variable check_benches {cmstep slew swing ac}
    variable fit_figures {
        fit {vbias_v cinp_ff cinn_ff ccm_ff cvss_ff cout_ff isc_max_ua isc_min_ua isc_part_ua gm_s}
        step {step_rise_vus step_fall_vus}
        swing {swing_low_v swing_high_v}
        ac {gain_db ugb_mhz pm_deg idd_ua}
    }
    # Half the input step of the slew bench in V, around vcm
    variable slew_half 0.3
    # Half the input step of the fit's large-step bench in V, and the share of the
    # rising output's move over which it reads the slope
    variable step_half 0.5
    variable step_window {0.3 0.7}
    # Output current limit of either edge over its corner's tail current, refused outside.
    # The range is wide on purpose, because a tail node that takes part of the current
    # can put a correct block near 0.9, and the check's slew rows hold the fit to 10 %.
    variable limit_range {0.5 2.0}
    # File in each extracted run's folder that holds its key and printed figures
    variable cache_file figures.cache
    # Benches whose extracted runs start from the schematic's operating point. Every DC point of the
    # fit bench's five copies of the extracted block needed gmin stepping, 50 s of a 60 s run of
    # lrx_icmfb at tt; started from .nodeset values of the schematic it took 16 s and printed the same figures.
    variable seeded_benches {fit}
    # Half the differential sweep of the swing and fit benches in V, and the swing bench's step.
    # Every point of the open-loop sweep of the extracted block needs gmin stepping,
    # so the step is coarse; the limits lie at the ends of the sweep.
    variable sweep_half 0.3
    variable sweep_step 0.05
    # Scales of the corner distance, in V of vdd and in degrees
    variable vdd_scale 0.1
    variable temp_scale 10.0
    # Gate charge offset: a conducting input device holds 1/(1+exp(-2)) of its gate capacitance
    variable gate_offset 2.0
    # Output clamp: conductance in S and softness in V
    variable clamp_conductance 1.0
    variable clamp_softness 2e-3
    # Differential current limit, over the tail current, and its sharpness
    variable fold_ratio 1.1
    variable fold_sharpness 16
    variable spiceinit "set ngbehavior=hsa\nset num_threads=1\n"
}

source [file join $::ilot::model::root lib bench.tcl]
package require sha256
namespace eval ::ilot::model {
    namespace import ::ilot::run::finite ::ilot::run::processors
}

# Report a fault and stop, naming the file at fault
proc ::ilot::model::fail {file message} {
    return -code error -errorcode {ILOT MODEL} "$file: $message"
}

# Format a number for the model or a deck
proc ::ilot::model::number {value} {
    return [format %.6g $value]
}

# Return the text of the slew bench
#
# The input steps by twice slew_half (0.6 V) around vcm, so the pair switches
# fully (its tail current limits the output) while the output stays more than
# 0.5 V inside both swing limits at every corner of both blocks.
proc ::ilot::model::slew_deck {block} {
    variable slew_half
    set low "{vcm-$slew_half}"
    set high "{vcm+$slew_half}"
    return "* Slew rate of $block as a unity-gain follower, a [number [expr {2 * $slew_half}]] V step up and down
Vsupply vdd GND {vdd}
Iref vdd ibias {iref}
Vinp inp GND pwl(0 $low 20n $low 20.01n $high 120n $high 120.01n $low)
Xdut vdd GND ibias inp out out $block
Cload out GND {cload}
.control
tran 10p 219n 0 50p

* Read the settled levels before each edge and at the end
meas tran vstart find v(out) at=19n
meas tran vtop find v(out) at=119n
meas tran vend find v(out) at=218n

* Time each edge from 10 to 90 % of its move
let rise10 = vstart + 0.1*(vtop - vstart)
let rise90 = vstart + 0.9*(vtop - vstart)
let fall10 = vtop - 0.1*(vtop - vend)
let fall90 = vtop - 0.9*(vtop - vend)
meas tran t10r when v(out)=\$&rise10 rise=1
meas tran t90r when v(out)=\$&rise90 rise=1
meas tran t10f when v(out)=\$&fall10 td=120n fall=1
meas tran t90f when v(out)=\$&fall90 td=120n fall=1
let slew_rise_vus = 0.8*(vtop - vstart)/(t90r - t10r)/1e6
let slew_fall_vus = 0.8*(vtop - vend)/(t90f - t10f)/1e6
print slew_rise_vus slew_fall_vus
.endc
.end
"
}

# Return the text of the fit's large-step bench, which only the extracted netlist runs
#
# The 1 V step keeps the pair switched over most of each edge, so the slope
# between 30 and 70 % of the move is the output's slewing current over its
# capacitance.
proc ::ilot::model::step_deck {block} {
    variable step_half
    variable step_window
    lassign $step_window first last
    set low "{vcm-$step_half}"
    set high "{vcm+$step_half}"
    return "* Large step of $block as a unity-gain follower, [number [expr {2 * $step_half}]] V up and down
Vsupply vdd GND {vdd}
Iref vdd ibias {iref}
Vinp inp GND pwl(0 $low 20n $low 20.01n $high 120n $high 120.01n $low)
Xdut vdd GND ibias inp out out $block
Cload out GND {cload}
.control
tran 10p 219n 0 50p

* Read the settled levels around both edges
meas tran vstart find v(out) at=19n
meas tran vtop find v(out) at=119n
meas tran vend find v(out) at=218n

* Take the mean slope of each edge from [number [expr {100 * $first}]] to [number [expr {100 * $last}]] % of its move
let rise_first = vstart + [number $first]*(vtop - vstart)
let rise_last = vstart + [number $last]*(vtop - vstart)
let fall_first = vtop - [number $first]*(vtop - vend)
let fall_last = vtop - [number $last]*(vtop - vend)
meas tran t_first when v(out)=\$&rise_first rise=1
meas tran t_last when v(out)=\$&rise_last rise=1
meas tran t_fall_first when v(out)=\$&fall_first td=120n fall=1
meas tran t_fall_last when v(out)=\$&fall_last td=120n fall=1
let step_rise_vus = [number [expr {$last - $first}]]*(vtop - vstart)/(t_last - t_first)/1e6
let step_fall_vus = [number [expr {$last - $first}]]*(vtop - vend)/(t_fall_last - t_fall_first)/1e6
print step_rise_vus step_fall_vus
.endc
.end
"
}

# Return the text of the swing bench, an open-loop sweep of the differential input
proc ::ilot::model::swing_deck {block} {
    variable sweep_half
    variable sweep_step
    return "* Output swing of $block, open loop, by a DC sweep of the differential input
Vsupply vdd GND {vdd}
Iref vdd ibias {iref}
Vcm cm GND {vcm}
Vid vid GND 0
Einp inp cm vid GND 0.5
Einn inn cm vid GND -0.5
Xdut vdd GND ibias inp inn out $block
Cload out GND {cload}
.control
dc vid -$sweep_half $sweep_half $sweep_step
let swing_low_v = vecmin(v(out))
let swing_high_v = vecmax(v(out))
print swing_low_v swing_high_v
.endc
.end
"
}

# Return the text of the fit bench, which only the extracted netlist runs
#
# Each copy of the block is closed for DC through a large inductor and held
# for AC by large capacitors, so every small-signal figure is taken at the
# operating point of the follower at vcm.
proc ::ilot::model::fit_deck {block} {
    variable sweep_half
    set part [number [expr {$sweep_half / 3.0}]]
    return "* Fit runs of $block: short-circuit output current, input, tail and output capacitance, bias voltage
Vsupply vdd GND {vdd}

* Output held at vcm, differential input swept
Iref_h vdd ibias_h {iref}
Vcm cm GND {vcm}
Vid vid GND 0
Einp_h inp_h cm vid GND 0.5
Einn_h inn_h cm vid GND -0.5
Xheld vdd GND ibias_h inp_h inn_h out_h $block
Vheld out_h GND {vcm}

* inp driven, inn and out held
Iref_p vdd ibias_p {iref}
Vinp_p inp_p GND {vcm} ac 1
Xp vdd GND ibias_p inp_p inn_p out_p $block
Lp out_p inn_p 1e12
Cp_inn inn_p GND 1
Cp_out out_p GND 1

* inn driven, inp and out held
Iref_n vdd ibias_n {iref}
Vinp_n inp_n GND {vcm}
Vac_n drive_n GND 0 ac 1
Cdrive_n drive_n inn_n 1
Xn vdd GND ibias_n inp_n inn_n out_n $block
Ln out_n inn_n 1e12
Cn_out out_n GND 1

* Both inputs driven together, out held, the current out of vss read
Iref_c vdd ibias_c {iref}
Vinp_c inp_c GND {vcm} ac 1
Vac_c drive_c GND 0 ac 1
Cdrive_c drive_c inn_c 1
Vsub_c sub_c GND 0
Xc vdd sub_c ibias_c inp_c inn_c out_c $block
Lc out_c inn_c 1e12
Cc_out out_c GND 1

* out driven, both inputs held
Iref_o vdd ibias_o {iref}
Vinp_o inp_o GND {vcm}
Vac_o drive_o GND 0 ac 1
Cdrive_o drive_o out_o 1
Xo vdd GND ibias_o inp_o inn_o out_o $block
Lo out_o inn_o 1e12
Co_inn inn_o GND 1
.control
op
let vbias_v = v(ibias_p)
print vbias_v

* Read each capacitance at 1 MHz
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cinp_ff = -imag(i(vinp_p))/omega*1e15
let cinn_ff = -imag(i(vac_n))/omega*1e15
let ccm_ff = -imag(i(vinp_c) + i(vac_c))/omega*1e15
let cvss_ff = imag(i(vsub_c))/omega*1e15
let cout_ff = -imag(i(vac_o))/omega*1e15
print cinp_ff cinn_ff ccm_ff cvss_ff cout_ff

* Read the held copy's transconductance, its output current at both ends of
* the sweep and at a third of it. Each point is a DC run of its own, because a
* fine sweep of the held copy converges slowly (about 10 minutes for 121
* points), and each is printed before the next run replaces its plot.
dc vid -0.001 0.001 0.001
let held = i(vheld)
let gm_s = (held\[2\] - held\[0\])/0.002
print gm_s
dc vid $sweep_half $sweep_half 1
let isc_max_ua = i(vheld)*1e6
print isc_max_ua
dc vid -$sweep_half -$sweep_half 1
let isc_min_ua = i(vheld)*1e6
print isc_min_ua
dc vid $part $part 1
let isc_part_ua = i(vheld)*1e6
print isc_part_ua
.endc
.end
"
}

# Return the phase of the dominant pole and of the second pole, in radians, that give a loop
# of DC gain gain (V/V) its crossover with the phase margin pm_deg
#
# At the crossover the two pole phases add to pi - pm and the gain times both
# cosines is 1. The dominant pole's phase lies between half that sum and pi/2.
proc ::ilot::model::pole_phases {gain pm_deg} {
    set pi [expr {acos(-1)}]
    set sum [expr {$pi - $pm_deg * $pi / 180.0}]
    if {![finite $gain] || $gain <= 1 || $sum <= 0 || $sum >= $pi} {
        return -code error -errorcode {ILOT MODEL} "no two-pole loop has a gain of $gain and $pm_deg degrees of phase margin"
    }
    set low [expr {max($sum / 2.0, $sum - $pi / 2.0)}]
    set high [expr {min($sum, $pi / 2.0)}]
    if {$gain * cos($low) * cos($sum - $low) < 1} {
        return -code error -errorcode {ILOT MODEL} "no two-pole loop has a gain of $gain and $pm_deg degrees of phase margin"
    }

    # Halve the interval a fixed number of times
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$gain * cos($middle) * cos($sum - $middle) >= 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low [expr {$sum - $low}]]
}

# Return the sharpness n of the curve x/(1+|x|^n)^(1/n) that reads share at drive x
#
# A larger n gives a harder limit. The curve falls from 1 toward x/(1+x) as n
# falls, so a share outside that range takes the nearer end of 1 to 50.
proc ::ilot::model::sharpness {drive share} {
    if {![finite $drive] || ![finite $share] || $drive <= 0 || $share <= 0} {
        return -code error -errorcode {ILOT MODEL} "the pair's curve reads [number $share] of the tail at a drive of [number $drive]"
    }
    set low 1.0
    set high 50.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$drive / (1 + $drive ** $middle) ** (1.0 / $middle) < $share} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Return a corner's model parameters from the figures of its extracted runs
#
# figures holds the ac, swing and fit figures; corner is the corner's dict.
proc ::ilot::model::fit {figures corner} {
    variable gate_offset
    set pi [expr {acos(-1)}]
    dict with figures {}
    set params [dict get $corner params]
    set iref [dict get $params iref]
    set cload [dict get $params cload]

    # Poles of the loop in the ac bench
    set gain [expr {10 ** ($gain_db / 20.0)}]
    set ugb [expr {$ugb_mhz * 1e6}]
    lassign [pole_phases $gain $pm_deg] first second
    set pole1 [expr {$ugb / tan($first)}]
    set pole2 [expr {$ugb / tan($second)}]

    # Tail current from the short-circuit output current, both signs averaged
    set itail [expr {($isc_max_ua - $isc_min_ua) / 2.0 * 1e-6}]
    set gm $gm_s
    if {$itail <= 0 || $gm <= 0} {
        return -code error -errorcode {ILOT MODEL} "tail current [number $itail] A or transconductance [number $gm] S is not positive"
    }

    # Gate capacitance from the three input readings, and the tail node from the current out of vss
    set cgate [expr {($cinp_ff + $cinn_ff - $ccm_ff) * 1e-15}]
    set cgs [expr {$cgate * (1 + exp(-$gate_offset))}]
    set cgbp [expr {max($cinp_ff * 1e-15 - $cgate / 2.0, 0.0)}]
    set cgbn [expr {max($cinn_ff * 1e-15 - $cgate / 2.0, 0.0)}]
    set ctail [expr {max(($cvss_ff - $ccm_ff) * 1e-15, 0.0)}]

    # Output current limits over the tail current, from the slopes of the large step
    # While the output rises the inn device is off, so the output node holds the load,
    # its own capacitance and only the gate-to-bulk part of inn. While it falls, inn's
    # gate is bootstrapped, and the model's tail node falls with the output and takes
    # ctail times the slope from the tail current.
    variable limit_range
    lassign $limit_range low high
    set cslew [expr {$cload + $cout_ff * 1e-15 + $cgbn}]
    set kslew [expr {$step_rise_vus * 1e6 * $cslew / $itail}]
    set kfall [expr {$step_fall_vus * 1e6 * $cslew / ($itail - $ctail * $step_fall_vus * 1e6)}]

    # Refuse an edge outside the range of this corner's tail current
    foreach {edge factor slope} [list rising $kslew $step_rise_vus falling $kfall $step_fall_vus] {
        if {!($factor >= $low && $factor <= $high)} {
            return -code error -errorcode {ILOT MODEL} [format "at %s the %s edge of the large step (%.4g V/us into %.4g fF) takes %.4g times the tail current of %.4g uA, outside %s to %s times (%.4g to %.4g uA), so the two-pole model does not describe the block's slewing" \
                [dict get $corner name] $edge $slope [expr {$cslew * 1e15}] $factor [expr {$itail * 1e6}] \
                $low $high [expr {$low * $itail * 1e6}] [expr {$high * $itail * 1e6}]]
        }
    }

    # Sharpness of the pair's curve, so it passes through the current at a third of the sweep
    # The model stretches the curve by kslew, so the point is taken in stretched units
    # to keep the curve on the DC reading.
    variable sweep_half
    set drive [expr {$gm * $sweep_half / 3.0 / $itail}]
    set share [expr {$isc_part_ua * 1e-6 / $itail}]
    set sharpness [sharpness [expr {$drive / $kslew}] [expr {$share / $kslew}]]

    # Output capacitance that puts the dominant pole where the extracted loop has it
    set rout [expr {$gain / $gm}]
    set ctotal [expr {1.0 / (2 * $pi * $pole1 * $rout)}]
    # A small shortfall, within 5 % of the total, is taken as no output capacitance,
    # because the follower bootstraps part of inn's gate capacitance
    set cout [expr {$ctotal - $cload - $cinn_ff * 1e-15}]
    if {$cout < 0 && $cout > -0.05 * $ctotal} {
        set cout 0.0
    }
    if {$cout < 0} {
        return -code error -errorcode {ILOT MODEL} "the dominant pole needs [number $ctotal] F in all, less than the load and inn ([number [expr {$cload + $cinn_ff * 1e-15}]] F)"
    }
    return [dict create \
        process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp] \
        gain $gain pole1 $pole1 pole2 $pole2 gm $gm itail $itail kslew $kslew kfall $kfall sharpness $sharpness \
        cgs $cgs cgbp $cgbp cgbn $cgbn ctail $ctail cout $cout \
        vlow $swing_low_v vhigh $swing_high_v \
        idd [expr {$idd_ua * 1e-6 - $iref}] rbias [expr {$vbias_v / $iref}] \
        cout_measured [expr {$cout_ff * 1e-15}]]
}

# Return the Verilog-A text of a model from each corner's parameters
proc ::ilot::model::verilog {block command source fitted} {
    variable vdd_scale
    variable temp_scale
    variable gate_offset
    variable clamp_conductance
    variable clamp_softness
    variable fold_ratio
    variable fold_sharpness
    set names {gain pole1 pole2 gm itail kslew kfall sharpness cgs cgbp cgbn ctail cout vlow vhigh idd rbias}
    set text "// $command\n"
    append text "// Behavioural model of $block, fitted to runs of $source\n"
    append text "`include \"disciplines.vams\"\n`include \"constants.vams\"\n\n"
    append text "module ${block}(vdd, vss, ibias, inp, inn, out);\n"
    append text "    inout vdd, vss, ibias, inp, inn, out;\n"
    append text "    electrical vdd, vss, ibias, inp, inn, out;\n"
    append text "    electrical tail, pole;\n"

    # Number the processes, because a skewed corner can share its supply and temperature with another
    set processes [::ilot::limits::processes [dict values $fitted]]
    set numbered [::ilot::limits::numbered $processes]
    append text "    // Process of the kit's models: $numbered\n"
    append text "    parameter integer process = 0 from \[0:[expr {[llength $processes] - 1}]\];\n"
    append text "    integer corner;\n"
    append text "    real supply, celsius, distance, nearest;\n"
    append text "    real [join $names {, }];\n"
    append text "    real slope, rout, i0, u1, u2, i1, i2, ilimit, drive, x, idiff, limited, x1, x2, q1, q2, xh, xl, sh, sl;\n\n"
    append text "    analog begin\n"

    # Pick the nearest corner of the process in supply and temperature
    append text "        // Pick the nearest corner of the process in supply and temperature\n"
    append text "        supply = V(vdd, vss);\n"
    append text "        celsius = \$temperature - 273.15;\n"
    append text "        nearest = 1e99;\n"
    append text "        corner = 0;\n"
    set index 0
    foreach name [dict keys $fitted] {
        set values [dict get $fitted $name]
        append text "        // $name\n"
        append text "        distance = pow((supply - [number [dict get $values vdd]]) / [number $vdd_scale], 2)\
            + pow((celsius - [number [dict get $values temp]]) / [number $temp_scale], 2);\n"
        append text "        if (process == [lsearch $processes [dict get $values process]] && distance < nearest) begin\n"
        append text "            nearest = distance;\n"
        append text "            corner = $index;\n"
        append text "        end\n"
        incr index
    }

    # Fitted figures of each corner
    append text "\n        // Gain (V/V), poles (Hz), transconductance (S), tail current (A), output current limit\n"
    append text "        // over the tail current, capacitances (F), swing limits (V), supply current without\n"
    append text "        // the reference (A), reference load (ohm)\n"
    set index 0
    foreach name [dict keys $fitted] {
        set values [dict get $fitted $name]
        set keyword [expr {$index == 0 ? "if" : "else if"}]
        append text "        $keyword (corner == $index) begin\n"
        append text "            // $name\n"
        foreach key $names {
            append text "            $key = [number [dict get $values $key]];\n"
        }
        append text "        end\n"
        incr index
    }

    # Pair with its tail node, gate charges and the folded output current
    append text "
        // Input pair: exponential branches around a tail node that sinks the tail current
        slope = itail / (2 * gm);
        i0 = itail / 2;
        u1 = V(inp, tail) / slope;
        u2 = V(inn, tail) / slope;
        i1 = i0 * limexp(u1);
        i2 = i0 * limexp(u2);
        I(tail, vss) <+ itail - i1 - i2;
        I(tail, vss) <+ ddt(ctail * V(tail, vss));

        // Gate charge of each input device, which vanishes as the device turns off
        x1 = u1 + [number $gate_offset];
        x2 = u2 + [number $gate_offset];
        if (x1 > 0) q1 = x1 + ln(1 + exp(-x1)); else q1 = ln(1 + exp(x1));
        if (x2 > 0) q2 = x2 + ln(1 + exp(-x2)); else q2 = ln(1 + exp(x2));
        I(inp, tail) <+ ddt(cgs * slope * q1);
        I(inn, tail) <+ ddt(cgs * slope * q2);
        I(inp, vss) <+ ddt(cgbp * V(inp, vss));
        I(inn, vss) <+ ddt(cgbn * V(inn, vss));

        // Output current limit of the edge
        // The extracted block slews with more current than its DC short-circuit current,
        // so both limits below are raised by kslew or kfall while the small-signal slope is kept.
        drive = gm * V(inp, inn) / itail;
        if (drive >= 0) ilimit = kslew * itail; else ilimit = kfall * itail;

        // Split the pair's current by the fitted curve of the differential input
        x = drive * itail / ilimit;
        idiff = (i1 + i2) * (ilimit / itail) * x / pow(1 + pow(abs(x), sharpness), 1 / sharpness);

        // Limit the difference current to the folding current
        limited = idiff / pow(1 + pow(abs(idiff) / ([number $fold_ratio] * ilimit), [number $fold_sharpness]), [number [expr {1.0 / $fold_sharpness}]]);

        // Second pole, on a node that carries the current as a voltage across 10 kohm
        I(pole) <+ V(pole) / 1e4 - limited;
        I(pole) <+ ddt(V(pole) / (1e4 * 2 * `M_PI * pole2));

        // Output node: current, gain, capacitance and the swing clamp
        rout = gain / gm;
        I(out, vss) <+ -V(pole) / 1e4 + (V(out) - V(inp)) / rout;
        I(out, vss) <+ ddt(cout * V(out, vss));
        xh = (V(out, vss) - vhigh) / [number $clamp_softness];
        xl = (vlow - V(out, vss)) / [number $clamp_softness];
        if (xh > 0) sh = xh + ln(1 + exp(-xh)); else sh = ln(1 + exp(xh));
        if (xl > 0) sl = xl + ln(1 + exp(-xl)); else sl = ln(1 + exp(xl));
        I(out, vss) <+ [number [expr {$clamp_conductance * $clamp_softness}]] * (sh - sl);

        // Supply current and the reference load
        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
"
    return $text
}

# Return the text of the netlist that wraps the compiled model in the block's subckt
proc ::ilot::model::wrapper {block {process 0}} {
    variable ports
    return "* $block wrapped around its Verilog-A model
.subckt $block [join $ports]
Nmodel [join $ports] ${block}_model
.ends
.model ${block}_model $block process=$process
"
}

# Compile a model with OpenVAF and return the seconds it took
proc ::ilot::model::compile {va osdi} {
    if {[auto_execok openvaf] eq ""} {
        fail $va "openvaf is not on PATH, so the model can't be compiled"
    }
    file delete -force $osdi
    set started [clock milliseconds]
    if {[catch {exec openvaf $va -o $osdi 2>@1} message]} {
        fail $va "openvaf failed: [lindex [split [string trim $message] \n] 0]"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {![file isfile $osdi]} {
        fail $va "openvaf wrote no $osdi"
    }
    return $seconds
}

# Return what a build's model command needs: sizing, block, corners, library and the extracted netlist
proc ::ilot::model::setup {build} {
    global env
    variable root
    set build [file normalize $build]
    set sizing [::ilot::sizing::read [file join $build sizing.tcl]]
    set block [dict get $sizing block]
    set limits_file [file join $root signoff $block.limits.toml]
    set names [lmap corner [::ilot::limits::corners $limits_file] {dict get $corner name}]
    set corners [::ilot::bench::pick_corners $limits_file $names]
    set extracted [::ilot::sizing::extracted_netlist $build $block]
    if {![file isfile $extracted]} {
        fail [::ilot::bench::shown $extracted] "no extracted netlist (run signoff extract signoff/$block.toml $block first)"
    }
    set ports [::ilot::xschem::subckt_ports $extracted $block]
    if {$ports ne [dict get $sizing cells $block ports]} {
        fail $extracted "subckt $block has ports {$ports}, not {[dict get $sizing cells $block ports]}"
    }
    set library [file join $env(PDK_ROOT) [dict get $sizing kit] libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fail $library "no combined model library in the kit"
    }
    set corner_params {vdd}
    foreach corner $corners {
        foreach key [dict keys [dict get $corner params]] {
            lappend corner_params [string tolower $key]
        }
    }
    return [dict create build $build sizing $sizing block $block limits $limits_file corners $corners \
        extracted $extracted library $library corner_params [lsort -unique $corner_params] \
        folder [file join $build model] netlist_digest [::sha2::sha256 -hex -file $extracted]]
}

# Write a generated bench deck into the model folder and return its file
proc ::ilot::model::write_deck {folder name text} {
    set file [file join $folder bench_$name.spice]
    ::ilot::xschem::write_file $file $text
    return $file
}

# Return the deck file of each bench, the generated ones written into the model folder
proc ::ilot::model::deck_files {context benches} {
    dict with context {}
    set files {}
    foreach bench $benches {
        switch -- $bench {
            slew {dict set files $bench [write_deck $folder slew [slew_deck $block]]}
            swing {dict set files $bench [write_deck $folder swing [swing_deck $block]]}
            fit {dict set files $bench [write_deck $folder fit [fit_deck $block]]}
            step {dict set files $bench [write_deck $folder step [step_deck $block]]}
            default {
                set file [file join $build xschem bench_$bench.spice]
                if {![file isfile $file]} {
                    fail $file "no deck for the bench $bench (run tclsh ilot.tcl emit xschem [::ilot::bench::shown $build] first)"
                }
                dict set files $bench $file
            }
        }
    }
    return $files
}

# Return the key of an extracted run's cache
#
# The deck and .spiceinit are hashed each on its own and the netlist once a
# command, because tcllib's sha256 is plain Tcl and takes about 0.2 s for a
# 37 kB netlist. The caller puts a placeholder for the netlist's path into the
# deck, so a copy of the project (as sign-off makes for a fault) keeps its
# caches, while the digest still ties them to the netlist's bytes.
proc ::ilot::model::run_key {deck init netlist_digest} {
    set parts [lmap text [list $deck $init] {::sha2::sha256 -hex -- [encoding convertto utf-8 $text]}]
    return [::sha2::sha256 -hex -- "[join $parts \n]\n$netlist_digest\n"]
}

# Return the state of a run folder's cache and its figures
#
# The state is hit, missing, garbled or stale (another key). Only a hit that
# holds every required figure gives figures.
proc ::ilot::model::read_cache {folder key required} {
    variable cache_file
    set file [file join $folder $cache_file]
    if {![file isfile $file]} {
        return [list missing {}]
    }
    if {[catch {open $file r} channel]} {
        return [list garbled {}]
    }
    set text [read $channel]
    close $channel

    # Check the key line, one finite figure a line, and the end line
    set lines [split $text \n]
    if {[lindex $lines end] ne "" || [lindex $lines end-1] ne "end"} {
        return [list garbled {}]
    }
    if {![regexp {^sha256 ([0-9a-f]{64})$} [lindex $lines 0] -> stored]} {
        return [list garbled {}]
    }
    set figures {}
    foreach line [lrange $lines 1 end-2] {
        if {![regexp {^([a-z_]\w*) (\S+)$} $line -> name value] || ![finite $value]} {
            return [list garbled {}]
        }
        dict set figures $name $value
    }
    if {$stored ne $key} {
        return [list stale {}]
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            return [list garbled {}]
        }
    }
    return [list hit $figures]
}

# Write a run's key and figures into its folder's cache
proc ::ilot::model::write_cache {folder key figures} {
    variable cache_file
    set text "sha256 $key\n"
    dict for {name value} $figures {
        append text "$name $value\n"
    }
    append text "end\n"

    # Rename a whole file into place, so an interrupted write leaves no cache
    set file [file join $folder $cache_file]
    ::ilot::xschem::write_file $file.new $text
    file rename -force $file.new $file
}

# Write one run folder of a bench at a corner, on the extracted netlist or on the model
#
# A model run leaves out the kit's library, which it does not use and which
# takes about 9 s to load. An extracted run whose cache holds its key keeps its
# folder and carries the cached figures instead.
proc ::ilot::model::prepare {context bench deck_file corner kind run_folder required osdi} {
    variable spiceinit
    variable seeded_benches
    dict with context {}
    lassign [::ilot::bench::read_deck $deck_file $block [dict keys [dict get $sizing cells]] $corner_params] title body
    set label "$kind [dict get $corner name]"
    if {$kind eq "model"} {
        set netlist [file join $run_folder ${block}_wrapper.spice]
        set process [lsearch [::ilot::limits::processes $corners] [dict get $corner process]]
        set text [::ilot::bench::deck $title "$bench at $label" "" $corner $netlist $body]
        set init "${spiceinit}osdi $osdi\n"
    } else {
        set text [::ilot::bench::deck $title "$bench at $label" $library $corner $extracted $body]
        set init $spiceinit
    }
    set run [dict create bench $bench label $label corner [dict get $corner name] kind $kind \
        folder $run_folder required $required]
    if {$kind eq "extracted"} {
        dict set run extracted $extracted
        dict set run schematic [file join $build xschem $block.spice]
    }

    # Look for a cached extracted run, whose key also says whether the run starts from the schematic's operating point
    if {$kind eq "extracted"} {
        set seeding [expr {$bench in $seeded_benches ? "\n* seeded from the schematic's operating point" : ""}]
        set key [run_key [string map [list $extracted <extracted>] $text]$seeding $init $netlist_digest]
        lassign [read_cache $run_folder $key $required] state figures
        dict set run key $key
        dict set run cache $state
        if {$state eq "hit"} {
            dict set run figures $figures
            return $run
        }
    }

    # Write a fresh folder
    file delete -force $run_folder
    file mkdir $run_folder
    ::ilot::xschem::write_file [file join $run_folder .spiceinit] $init
    ::ilot::xschem::write_file [file join $run_folder bench.spice] $text
    if {$kind eq "model"} {
        ::ilot::xschem::write_file $netlist [wrapper $block $process]
    }
    return $run
}

# Give each fresh extracted run of a seeded bench the node voltages of the same deck on the schematic
#
# The schematic's operating point is run in a folder of its own inside the run's folder, and every
# node of it that the extracted netlist also has becomes a .nodeset line of the extracted deck.
# The cache key is taken before, so a seeded run keeps the key of its deck.
proc ::ilot::model::seed {runs jobs} {
    variable seeded_benches
    variable spiceinit
    set seeded {}
    foreach run $runs {
        if {[dict get $run kind] eq "extracted" && [dict get $run bench] in $seeded_benches && [dict exists $run schematic]} {
            lappend seeded $run
        }
    }
    if {[llength $seeded] == 0} {
        return
    }
    set folders {}
    foreach run $seeded {
        set folder [file join [dict get $run folder] schematic_op]
        file delete -force $folder
        file mkdir $folder
        set text [::ilot::xschem::read_file [file join [dict get $run folder] bench.spice] deck]
        set text [string map [list [dict get $run extracted] [dict get $run schematic]] $text]
        set control [string first .control $text]
        set end [string first .endc $text]
        if {$control < 0 || $end < $control} {
            fail [file join [dict get $run folder] bench.spice] "has no .control block to replace with the operating point"
        }
        set text "[string range $text 0 [expr {$control - 1}]].control
op
print all
[string range $text $end end]"
        ::ilot::xschem::write_file [file join $folder .spiceinit] $spiceinit
        ::ilot::xschem::write_file [file join $folder bench.spice] $text
        lappend folders $folder
    }
    puts "model: [llength $folders] operating points of the schematic to seed the extracted [join $seeded_benches {, }] runs"
    flush stdout
    set faults [::ilot::run::pool $folders bench.spice [expr {min($jobs, [llength $folders])}]]

    # Keep the nodes that the extracted block has, at every hierarchical level of its copies
    foreach run $seeded folder $folders fault $faults {
        if {$fault ne ""} {
            fail [file join $folder bench.spice] "the schematic's operating point failed: $fault"
        }
        set nodes [extracted_nodes [dict get $run extracted]]
        set lines {}
        foreach line [split [::ilot::xschem::read_file [file join $folder bench.log] log] \n] {
            if {![regexp {^(\S+) = (\S+)$} $line -> name value] || [string first # $name] >= 0 || ![string is double -strict $value]} {
                continue
            }
            set node [lindex [split $name .] end]
            if {[string first . $name] < 0 || $node in $nodes} {
                lappend lines ".nodeset v($name)=$value"
            }
        }
        if {[llength $lines] == 0} {
            fail [file join $folder bench.log] "the schematic's operating point printed no node voltage"
        }
        set file [file join [dict get $run folder] bench.spice]
        set text [::ilot::xschem::read_file $file deck]
        set control [string first .control $text]
        ::ilot::xschem::write_file $file "[string range $text 0 [expr {$control - 1}]]* Start from the schematic's operating point\n[join $lines \n]\n[string range $text $control end]"
    }
}

# Return the node names of an extracted block's subcircuit, read once a netlist
proc ::ilot::model::extracted_nodes {netlist} {
    variable node_cache
    if {[info exists node_cache($netlist)]} {
        return $node_cache($netlist)
    }
    set nodes [dict create]
    foreach line [split [::ilot::xschem::read_file $netlist netlist] \n] {
        switch -glob -- $line {
            X* { set names [lrange $line 1 4] }
            C* - R* { set names [lrange $line 1 2] }
            default { continue }
        }
        foreach name $names {
            dict set nodes $name {}
        }
    }
    set node_cache($netlist) [dict keys $nodes]
    return $node_cache($netlist)
}

# Return a run's progress line
proc ::ilot::model::progress {head figures} {
    set shown {}
    dict for {name value} $figures {
        lappend shown "$name = [format %.4g $value]"
    }
    return "$head [join $shown {, }]"
}

# Run the prepared runs through the pool, one worker a core, and return each outcome
#
# A cached run is not run again. Every extracted run that prints its figures
# leaves them in its folder's cache.
proc ::ilot::model::run {runs} {
    set fresh {}
    set outcomes {}
    set index 0
    foreach run $runs {
        if {[dict exists $run figures]} {
            lappend outcomes [list values [dict get $run figures]]
        } else {
            lappend outcomes {}
            lappend fresh $index
        }
        incr index
    }
    set jobs [expr {min([processors], max([llength $fresh], 1))}]
    set cached [expr {[llength $runs] - [llength $fresh]}]
    puts "model: [llength $runs] runs, $cached taken from their caches, [llength $fresh] to run $jobs at once"

    # Report the cached runs and the caches that could not be used
    foreach run $runs outcome $outcomes {
        set name "[dict get $run bench] [dict get $run label]"
        if {[dict exists $run figures]} {
            puts [progress "\[cached\] $name:" [lindex $outcome 1]]
        } elseif {[dict exists $run cache] && [dict get $run cache] in {garbled stale}} {
            puts "model: the cache of $name is [dict get $run cache], so the run is made again"
        }
    }
    flush stdout
    if {[llength $fresh] == 0} {
        return $outcomes
    }

    # Start the seeded extracted runs from the schematic's operating point, then run the rest
    seed [lmap index $fresh {lindex $runs $index}] $jobs
    set made [::ilot::bench::run_all [lmap index $fresh {lindex $runs $index}] $jobs]
    foreach index $fresh outcome $made {
        lset outcomes $index $outcome
        set run [lindex $runs $index]
        if {[dict get $run kind] eq "extracted" && [lindex $outcome 0] eq "values"} {
            write_cache [dict get $run folder] [dict get $run key] [lindex $outcome 1]
        }
    }
    return $outcomes
}

# Write the model of a build from runs of its extracted netlist, and compile it
proc ::ilot::model::emit {build} {
    variable fit_figures
    set started [clock milliseconds]
    set context [setup $build]
    dict with context {}
    file mkdir $folder
    set command "tclsh ilot.tcl emit model [::ilot::bench::shown $build]"
    puts "model: fitting $block to [::ilot::bench::shown $extracted]"

    # Run the fit's benches on the extracted netlist at every corner
    set files [deck_files $context [dict keys $fit_figures]]
    set runs {}
    foreach bench [dict keys $fit_figures] {
        foreach corner $corners {
            set run_folder [file join $folder runs extracted $bench [dict get $corner name]]
            lappend runs [prepare $context $bench [dict get $files $bench] $corner extracted $run_folder \
                [dict get $fit_figures $bench] ""]
        }
    }
    set outcomes [run $runs]
    set errors {}
    set figures {}
    foreach run $runs outcome $outcomes {
        lassign $outcome kind detail
        if {$kind eq "error"} {
            lappend errors $detail
            continue
        }
        dict for {name value} $detail {
            dict set figures [dict get $run corner] $name $value
        }
    }
    if {[llength $errors] > 0} {
        return -code error -errorcode {ILOT MODEL} "[llength $errors] of [llength $runs] fit runs failed:\n[join $errors \n]"
    }

    # Fit each corner and write the model
    set fitted {}
    foreach corner $corners {
        set name [dict get $corner name]
        try {
            dict set fitted $name [fit [dict get $figures $name] $corner]
        } trap {ILOT MODEL} message {
            fail [::ilot::bench::shown $extracted] "can't fit the model at $name: $message"
        }
    }
    print_fit $fitted
    set va [file join $folder $block.va]
    ::ilot::xschem::write_file $va [verilog $block $command [::ilot::bench::shown $extracted] $fitted]
    ::ilot::xschem::write_file [file join $folder ${block}_wrapper.spice] [wrapper $block]
    set seconds [compile $va [file join $folder $block.osdi]]
    puts [format "model: wrote %s, compiled by openvaf in %.2f s" [::ilot::bench::shown $va] $seconds]
    puts [format "model: emit took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Print each corner's fitted parameters
proc ::ilot::model::print_fit {fitted} {
    set columns {
        {gain "gain" 1 %9.1f} {pole1 "pole1 kHz" 1e-3 %9.2f} {pole2 "pole2 MHz" 1e-6 %9.1f}
        {gm "gm mS" 1e3 %7.4f} {itail "tail uA" 1e6 %7.2f} {kslew "kslew" 1 %6.3f} {kfall "kfall" 1 %6.3f} {cgs "cgs fF" 1e15 %7.1f}
        {cgbp "cgbp fF" 1e15 %7.1f} {cgbn "cgbn fF" 1e15 %7.1f} {ctail "ctail fF" 1e15 %8.1f}
        {cout "cout fF" 1e15 %7.1f} {cout_measured "(read)" 1e15 %7.1f}
        {vlow "vlow V" 1 %7.3f} {vhigh "vhigh V" 1 %7.3f} {idd "idd uA" 1e6 %7.2f}
    }
    set line [format %-8s corner]
    foreach column $columns {
        lassign $column key title scale style
        regexp {\d+} $style width
        append line " " [format %${width}s $title]
    }
    puts $line
    dict for {name values} $fitted {
        set line [format %-8s $name]
        foreach column $columns {
            lassign $column key title scale style
            append line " " [format $style [expr {[dict get $values $key] * $scale}]]
        }
        puts $line
    }
}

# Judge a model figure against the extracted one, and return {error verdict}
#
# An error is model less extracted, in the figure's unit or relative to the
# extracted figure. A missing or non-finite value fails.
proc ::ilot::model::judge {figure extracted model} {
    variable contents
    if {![dict exists $contents $figure]} {
        return -code error -errorcode {ILOT MODEL} "no tolerance for the figure '$figure'"
    }
    set content [dict get $contents $figure]
    if {![finite $extracted] || ![finite $model]} {
        return [list "" "no value"]
    }
    if {[dict get $content kind] eq "relative"} {
        if {$extracted == 0} {
            return [list "" "no value"]
        }
        set error [expr {($model - $extracted) / double($extracted)}]
    } else {
        set error [expr {$model - double($extracted)}]
    }
    set verdict [expr {abs($error) <= [dict get $content limit] ? "PASS" : "FAIL"}]
    return [list $error $verdict]
}

# Return the worst corner of a figure's judged rows, each {corner extracted model error verdict}
#
# A row with no value is worst; otherwise the greatest error over its
# tolerance, and ties keep the first.
proc ::ilot::model::worst {figure rows} {
    variable contents
    set limit [dict get $contents $figure limit]
    set picked ""
    set worst ""
    foreach row $rows {
        lassign $row corner extracted model error verdict
        set badness [expr {$verdict eq "no value" ? "inf" : abs($error) / $limit}]
        if {$picked eq "" || $badness > $worst} {
            set picked $row
            set worst $badness
        }
    }
    return $picked
}

# Return an error as text in its figure's kind
proc ::ilot::model::error_text {figure error} {
    variable contents
    if {$error eq ""} {
        return "-"
    }
    if {[dict get $contents $figure kind] eq "relative"} {
        return [format "%+.2f %%" [expr {100 * $error}]]
    }
    return [format "%+.4g %s" $error [dict get $contents $figure unit]]
}

# Return a tolerance as text
proc ::ilot::model::limit_text {figure} {
    variable contents
    set content [dict get $contents $figure]
    if {[dict get $content kind] eq "relative"} {
        return "[number [expr {100 * [dict get $content limit]}]] %"
    }
    return "[number [dict get $content limit]] [dict get $content unit]"
}

# Return the table of judged figures and the list of failed figures
#
# values holds, for each figure and corner, {extracted model}, either "" when
# its run printed none.
proc ::ilot::model::table {corners values} {
    variable contents
    set text [format "%-20s %-8s %12s %12s %12s %10s  %s\n" content corner extracted model error tolerance verdict]
    set tsv "content\tcorner\textracted\tmodel\tunit\terror\ttolerance\tverdict\n"
    set failed {}
    set summary ""
    dict for {figure content} $contents {
        if {![dict exists $values $figure]} {
            continue
        }
        set rows {}
        foreach corner $corners {
            lassign [expr {[dict exists $values $figure $corner] ? [dict get $values $figure $corner] : {{} {}}}] extracted model
            lassign [judge $figure $extracted $model] error verdict
            lappend rows [list $corner $extracted $model $error $verdict]
            set shown [lmap value [list $extracted $model] {expr {[finite $value] ? [format %.4g $value] : "none"}}]
            append text [format "%-20s %-8s %12s %12s %12s %10s  %s\n" [dict get $content content] $corner \
                {*}$shown [error_text $figure $error] [limit_text $figure] $verdict]
            append tsv [join [list [dict get $content content] $corner {*}$shown [dict get $content unit] \
                [error_text $figure $error] [limit_text $figure] $verdict] \t] \n
        }
        lassign [worst $figure $rows] corner - - error verdict
        append summary [format "%-20s worst at %-8s %12s  %s\n" [dict get $content content] $corner \
            [error_text $figure $error] [expr {$verdict eq "PASS" ? "PASS" : "FAIL"}]]
        if {$verdict ne "PASS"} {
            lappend failed $figure
        }
    }
    return [list "$text\n$summary" $failed $tsv]
}

# Run every bench on the extracted netlist and on the model at every corner, and judge each figure
proc ::ilot::model::check {build} {
    variable contents
    variable check_benches
    set started [clock milliseconds]
    set context [setup $build]
    dict with context {}
    set va [file join $folder $block.va]
    set osdi [file join $folder $block.osdi]
    set wrapper [file join $folder ${block}_wrapper.spice]
    file delete -force [file join $folder check.tsv]
    if {![file isfile $va]} {
        fail [::ilot::bench::shown $va] "no model (run tclsh ilot.tcl emit model [::ilot::bench::shown $build] first)"
    }
    if {![file isfile $osdi] || [file mtime $osdi] < [file mtime $va]} {
        set seconds [compile $va $osdi]
        puts [format "model: compiled %s by openvaf in %.2f s" [::ilot::bench::shown $va] $seconds]
    }
    ::ilot::xschem::write_file $wrapper [wrapper $block]

    # One folder a run: each bench, corner and netlist
    set files [deck_files $context $check_benches]
    set runs {}
    foreach kind {extracted model} {
        foreach bench $check_benches {
            set required [dict keys [dict filter $contents script {figure content} {
                expr {[dict get $content bench] eq $bench}
            }]]
            foreach corner $corners {
                set run_folder [file join $folder runs $kind $bench [dict get $corner name]]
                lappend runs [prepare $context $bench [dict get $files $bench] $corner $kind $run_folder $required $osdi]
            }
        }
    }
    puts "model: $block on [::ilot::bench::shown $extracted] and on [::ilot::bench::shown $osdi]"
    set outcomes [run $runs]

    # Gather the values, a failed run leaving its figures empty
    set values {}
    set errors {}
    foreach run $runs outcome $outcomes {
        lassign $outcome kind detail
        set index [expr {[dict get $run kind] eq "extracted" ? 0 : 1}]
        foreach figure [dict get $run required] {
            set corner [dict get $run corner]
            if {![dict exists $values $figure $corner]} {
                dict set values $figure $corner {{} {}}
            }
            if {$kind eq "values" && [dict exists $detail $figure]} {
                dict set values $figure $corner [lreplace [dict get $values $figure $corner] $index $index [dict get $detail $figure]]
            }
        }
        if {$kind eq "error"} {
            lappend errors $detail
        }
    }
    lassign [table [lmap corner $corners {dict get $corner name}] $values] text failed tsv
    puts ""
    puts -nonewline $text

    # Keep the table for the datasheet, with the verdict
    set verdict [expr {[llength $failed] == 0 && [llength $errors] == 0 ? "PASS" : "FAIL"}]
    ::ilot::xschem::write_file [file join $folder check.tsv] \
        "# Written by: tclsh ilot.tcl check model [::ilot::bench::shown $build]\n# verdict: $verdict\n$tsv"
    foreach error $errors {
        puts "model: run failed: $error"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[llength $failed] > 0 || [llength $errors] > 0} {
        set causes {}
        if {[llength $failed]} {
            lappend causes "outside tolerance or without a value: [join $failed {, }]"
        }
        if {[llength $errors]} {
            lappend causes "[llength $errors] of [llength $runs] runs failed"
        }
        return -code error -errorcode {ILOT MODEL} \
            [format "%s: model check fails (%s) after %.1f s" [::ilot::bench::shown $va] [join $causes {; }] $seconds]
    }
    puts [format "model: every figure of %s within tolerance at every corner, %d runs in %.1f s" $block [llength $runs] $seconds]
}
