# Temperature sensor sizer

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root topologies delta_vbe sizer.tcl]
source [file join $root topologies delta_vbe benches.tcl]

set cases [file join $root tests cases tsense]
set sized_case [file join $cases probe_tsense.sizing.tcl]
set sensor [file join $root specs probe_tsense.tcl]
set luts [file join $root luts]
set scratch [makeDirectory tsense_scratch]
set kelvin 273.15

# Return the temperatures, VBE and delta VBE of a straight law over 0 to 70 C by 5
proc straight_law {{temps ""}} {
    if {$temps eq ""} {
        for {set temp 0} {$temp <= 70} {incr temp 5} {
            lappend temps $temp
        }
    }
    set vbe [lmap temp $temps {expr {1.2 - 2e-3 * ($temp + $::kelvin)}}]
    set dvbe [lmap temp $temps {expr {0.2e-3 * ($temp + $::kelvin)}}]
    list $temps $vbe $dvbe
}

# Return the error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Return the printed value of each name in an ngspice log, failing on a missing one
proc printed {log names} {
    set text [slurp $log]
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$log: no number printed for $name"
        }
        dict set values $name $value
    }
    return $values
}

# Recompute the trimmed error at the first temperature of the sweep from a log
#
# mu_trim = (trim + 273.15) / A
# offset  = alpha * dvbe_trim * (1 / mu_trim - 1) - vbe_trim
# mu      = alpha * dvbe / (vbe + sign * offset * dvbe / dvbe_trim + alpha * dvbe)
# error   = A * mu - 273.15 - T
proc hand_error {log alpha scale trim first {sign 1}} {
    set values [printed $log {vbe_first dvbe_first vbe_at_trim dvbe_at_trim}]
    dict with values {}
    set mu_trim [expr {($trim + $::kelvin) / $scale}]
    set offset [expr {$alpha * $dvbe_at_trim * (1.0 / $mu_trim - 1) - $vbe_at_trim}]
    set mu [expr {$alpha * $dvbe_first / ($vbe_first + $sign * $offset * $dvbe_first / $dvbe_at_trim + $alpha * $dvbe_first)}]
    expr {$scale * $mu - $::kelvin - $first}
}

set sizing [::ilot::sizing::read $sized_case]
set readout [dict get $sizing readout]

puts "fitting alpha and A to a straight law"

test tsense-1.1 {the fit recovers alpha 10 and A 600 K of a straight law within 0.1 %} -body {
    # VBE + 10 * delta VBE = 1.2 V at every temperature, so mu = 2e-3 * T / 1.2 and 600 K * mu = T
    lassign [::ilot::tsense::fit_trim {*}[straight_law] 35] alpha scale error
    puts [format "  alpha %.6f, A %.4f K, largest error %.2e C" $alpha $scale $error]
    list [expr {abs($alpha / 10.0 - 1) < 1e-3}] [expr {abs($scale / 600.0 - 1) < 1e-3}] [expr {$error < 1e-3}]
} -result {1 1 1}

test tsense-1.2 {the trimmed reading is exact at the trim temperature, where A = 700 K untrimmed reads 51.4 C high} -body {
    lassign [straight_law] temps vbe dvbe
    set errors [::ilot::tsense::trimmed_errors $temps $vbe $dvbe 10.0 700.0 35]
    set base [lindex $vbe 7]
    set delta [lindex $dvbe 7]
    set untrimmed [expr {700.0 * 10.0 * $delta / ($base + 10.0 * $delta) - $::kelvin - 35}]
    list [expr {abs([lindex $errors 7]) < 1e-9}] [format %.1f $untrimmed]
} -result {1 51.4}

test tsense-1.3 {a fit whose temperatures miss the trim temperature fails} -body {
    ::ilot::tsense::fit_trim {*}[straight_law {0 10 20 30 40 50 60 70}] 35
} -returnCodes error -result {the trim temperature 35 C is not among the fit's temperatures (0 10 20 30 40 50 60 70)}

test tsense-1.4 {a fit given a value that is zero, negative or NaN fails} -body {
    lassign [straight_law] temps vbe dvbe
    list [message_of {::ilot::tsense::fit_trim $temps [lreplace $vbe 3 3 0] $dvbe 35}] \
        [message_of {::ilot::tsense::fit_trim $temps $vbe [lreplace $dvbe 0 0 -0.05] 35}] \
        [message_of {::ilot::tsense::fit_trim $temps $vbe [lreplace $dvbe 9 9 NaN] 35}]
} -result {{the fit was given '0', not a positive VBE or delta VBE} {the fit was given '-0.05', not a positive VBE or delta VBE} {the fit was given 'NaN', not a positive VBE or delta VBE}}

test tsense-1.5 {a fit given lists of unequal length fails} -body {
    lassign [straight_law] temps vbe dvbe
    list [message_of {::ilot::tsense::fit_trim $temps [lrange $vbe 1 end] $dvbe 35}] \
        [message_of {::ilot::tsense::fit_trim $temps $vbe [lrange $dvbe 0 end-1] 35}]
} -result {{the fit needs VBE and delta VBE at three temperatures or more, one each (15, 14, 15)} {the fit needs VBE and delta VBE at three temperatures or more, one each (15, 15, 14)}}

# Three steps of 0.2 sum to 0.6000000000000001, which an exact search would miss
test tsense-1.6 {a sweep by 0.2 C that the specification accepts fits with its trim at 0.6 C} -body {
    set temps [::ilot::tsense::sweep_temps {sweep {from 0 to 1 step 0.2 trim 0.6}}]
    llength [::ilot::tsense::fit_trim {*}[straight_law $temps] 0.6]
} -result 3

puts "recomputing the sweep bench's trimmed error from the captured sign-off runs"

test tsense-2.1 {the captured tt deck runs the sweep bench of the committed sizing} -body {
    set control [dict get [::ilot::tsense::benches::describe sweep $sizing] control]
    set wanted [lsearch -all -inline -regexp [split $control \n] {^(\.nodeset|dc |let |print )}]
    set deck [lsearch -all -inline -regexp [split [slurp [file join $cases sweep_tt.sp]] \n] {^(\.nodeset|dc |let |print )}]
    list [llength $wanted] [expr {$wanted eq $deck}]
} -result {23 1}

test tsense-2.2 {the trimmed error at 0 C recomputed by hand matches the tt run's error_first within 1e-3 C} -body {
    set log [file join $cases sweep_tt.log]
    set hand [hand_error $log [dict get $readout alpha] [dict get $readout scale] [dict get $readout trim] [dict get $readout from]]
    set run [dict get [printed $log error_first] error_first]
    puts [format "  tt at 0 C: by hand %.5f C, the run %.5f C" $hand $run]
    expr {abs($hand - $run) < 1e-3}
} -result 1

test tsense-2.3 {every corner's run matches by hand, and with the trim's sign swapped ss and ff move by more than the row's 0.5 C} -body {
    # Alpha and A are fitted at tt, so the tt run needs a trim under 0.1 mV and a swapped sign moves it by about
    # 0.03 C only. The ss and ff runs need about -2.4 and +2.9 mV.
    set matches {}
    set moves {}
    foreach corner {tt ss ff} {
        set log [file join $cases sweep_$corner.log]
        set arguments [list $log [dict get $readout alpha] [dict get $readout scale] [dict get $readout trim] [dict get $readout from]]
        set hand [hand_error {*}$arguments]
        set swapped [hand_error {*}$arguments -1]
        set run [dict get [printed $log error_first] error_first]
        puts [format "  %s at 0 C: the run %.4f C, by hand %.4f C, sign swapped %.4f C" $corner $run $hand $swapped]
        lappend matches [expr {abs($hand - $run) < 1e-3}]
        if {$corner ne "tt"} {
            lappend moves [expr {abs($swapped - $run) > 0.5}]
        }
    }
    list $matches $moves
} -result {{1 1 1} {1 1}}

puts "sizing the res_xhigh_po core resistor"

test tsense-3.1 {the drawn length for 38.07 kohm at 0.35 um is 5.19 um, as by hand} -body {
    # Width 0.35 - 0.056 - 0.0672 * (0.69 - 0.35) = 0.271152 um, each head 188.2 / (0.271152 + 1.41) = 111.947 ohm
    # Length (38070 - 2 * 111.947) / 2000 * 0.271152 + 0.0592 = 5.1902 um, 5.19 on the grid
    # Drawn (5.19 - 0.0592) / 0.271152 = 18.9222 squares, 37844.46 + 223.89 = 38068.35 ohm
    set length [::ilot::tsense::resistor_length 0.35 38070]
    set parts [::ilot::tsense::resistor 0.35 $length 2000.0]
    list $length [format %.3f [dict get $parts head]] [format %.4f [dict get $parts squares]] \
        [expr {abs([dict get $parts total] - 38068.35) < 0.05}]
} -result {5.19 111.947 18.9222 1}

test tsense-3.2 {the card's value at 70 and 0 C matches a hand calculation, near 34.0 and 40.4 kohm of the review's case 20} -body {
    # Body tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3, tc2 = 2.7e-6, heads tc1 = -4.3e-4, tc2 = -1.3e-5, tnom 25 C
    # 70 C: 37844.46 * (1 - 2.47e-3 * 45 + 2.7e-6 * 2025) = 37844.46 * 0.8943175 = 33844.96
    #       223.894 * (1 - 4.3e-4 * 45 - 1.3e-5 * 2025) = 223.894 * 0.954325 = 213.67, so 34058.63 ohm
    #  0 C: 37844.46 * (1 + 2.47e-3 * 25 + 2.7e-6 * 625) = 37844.46 * 1.0634375 = 40245.21
    #       223.894 * (1 + 4.3e-4 * 25 - 1.3e-5 * 625) = 223.894 * 1.002625 = 224.48, so 40469.70 ohm
    # A swapped tc1 gives 42471 and 35796 ohm, twice tc1 29852 and 42807 ohm, twice tc2 34266 and 40534 ohm.
    set parts [::ilot::tsense::resistor 0.35 5.19 2000.0]
    set hot [::ilot::tsense::resistor_card $parts 2000.0 70]
    set cold [::ilot::tsense::resistor_card $parts 2000.0 0]
    puts [format "  card value at 70 C %.2f ohm, at 0 C %.2f ohm" $hot $cold]
    list [expr {abs($hot - 34058.63) < 1.0}] [expr {abs($cold - 40469.70) < 1.0}] \
        [expr {abs($hot / 34.0e3 - 1) < 0.005}] [expr {abs($cold / 40.4e3 - 1) < 0.005}]
} -result {1 1 1 1}

puts "solving the core current from the PNP table"

test tsense-4.1 {the core current at tt and 27 C is delta VBE over R from the PNP table within 0.1 %} -body {
    set table [::ilot::pnp::load $luts tt]
    set ::ilot::tsense::pnp [dict create tt $table]
    set resistance [dict get [::ilot::tsense::resistor 0.35 5.19 2000.0] total]
    set current [::ilot::tsense::core_current tt 27 $resistance 8]
    set expected [expr {[::ilot::pnp::delta_vbe $table $current 8 27] / $resistance}]
    puts [format "  core %.4f uA, delta VBE over R %.4f uA" [expr {$current * 1e6}] [expr {$expected * 1e6}]]
    expr {abs($current / $expected - 1) < 1e-3}
} -result 1

puts "reading the sweep bench's readout"

test tsense-5.1 {the committed sizing's readout trims at 35 C, the eighth point of the sweep} -body {
    set checked [::ilot::tsense::benches::readout $sizing]
    list [dict get $checked index] [dict get $checked alpha] [dict get $checked scale]
} -result {7 9.32455 713.899}

test tsense-5.2 {a sizing without a readout or without alpha is refused} -body {
    set bare $sizing
    dict unset bare readout
    set no_alpha $sizing
    dict unset no_alpha readout alpha
    list [message_of {::ilot::tsense::benches::readout $bare}] [message_of {::ilot::tsense::benches::readout $no_alpha}]
} -result {{sizing: holds no readout, from which the sweep testbench takes alpha, A and the trim} {sizing: readout has no number for alpha}}

test tsense-5.3 {a trim off the sweep's points or past its end is refused, and the sweep bench with it} -body {
    set off [dict replace $sizing readout [dict replace $readout trim 37.0]]
    set past [dict replace $sizing readout [dict replace $readout trim 75]]
    list [message_of {::ilot::tsense::benches::readout $off}] [message_of {::ilot::tsense::benches::readout $past}] \
        [message_of {::ilot::tsense::benches::describe sweep $off}]
} -result {{sizing: the trim at 37.0 C is not a point of the sweep from 0 to 70 C by 5} {sizing: the trim at 75 C is not a point of the sweep from 0 to 70 C by 5} {sizing: the trim at 37.0 C is not a point of the sweep from 0 to 70 C by 5}}

# Written as whole numbers, 37 / 5 would divide to 7 in integer arithmetic and pass as the point at 35 C
test tsense-5.4 {a readout trim of 37 C, written as a whole number, is refused} -body {
    message_of {::ilot::tsense::benches::readout [dict replace $sizing readout [dict replace $readout trim 37]]}
} -result "sizing: the trim at 37 C is not a point of the sweep from 0 to 70 C by 5"

puts "running the whole sizer on the probe chip's sensor"

test tsense-6.1 {the sizer writes the committed case's resistor, core current and readout} -body {
    set out [file join $scratch sized]
    set started [clock milliseconds]
    exec [info nameofexecutable] [file join $root ilot.tcl] size tsense -spec $sensor -topology delta_vbe \
        -out $out -luts $luts 2>@1
    puts "  size tsense took [expr {[clock milliseconds] - $started}] ms"
    set fresh [::ilot::sizing::read [file join $out sizing.tcl]]
    set resistor [dict get $fresh cells probe_tsense devices rcore]
    set same {}
    foreach key {alpha scale vsg drive} {
        lappend same [expr {abs([dict get $fresh readout $key] / [dict get $readout $key] - 1) < 1e-9}]
    }
    list [dict get $resistor w] [dict get $resistor l] [format %.3f [dict get $fresh predictions tt core_ua]] $same
} -result {0.35 5.19 1.501 {1 1 1 1}}

test tsense-7.1 {the sizer refuses an OTA specification and a sensor's that lacks a target it reads, before any table loads} -body {
    set ota [file join $root specs rx_icmfb.tcl]
    set messages {}
    foreach file [list $ota \
        [spill [file join $scratch no_loop.tcl] [string map {"target loop -ugb_over_pole 0.33 -headroom 0.1\n" ""} [slurp $sensor]]] \
        [spill [file join $scratch no_kick.tcl] [string map {" -kick_share 0.4" ""} [slurp $sensor]]]] {
        lappend messages [string map [list $scratch/ "" $root/ ""] [message_of {
            ::ilot::tsense::size $file [file join $scratch no_tables] [file join $scratch no_limits.toml]
        }]]
    }
    set messages
} -result {{specs/rx_icmfb.tcl: the specification has no topology line, so its topology is folded_cascode, not delta_vbe;\
    size it with `tclsh ilot.tcl size ota -spec specs/rx_icmfb.tcl -topology folded_cascode -out build/rx_icmfb`}\
    {no_loop.tcl: has no target loop, which the delta_vbe sizer needs (-ugb_over_pole -headroom)}\
    {no_kick.tcl: line 30: target startup has no -kick_share, which the delta_vbe sizer needs}}

finish
