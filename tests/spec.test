# Specification file reader

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib spec.tcl]

set real [file join $root specs rx_icmfb.tcl]
set locked [file join $root signoff rx_icmfb.limits.toml]
set text [slurp $real]
set scratch [makeDirectory spec_scratch]

# Write a copy of the real spec with some text replaced
proc variant {name map} {
    spill [file join $::scratch $name.tcl] [string map $map $::text]
}

# Read a spec and compare it with a limits file
proc agree {file {limits ""}} {
    if {$limits eq ""} {
        set limits $::locked
    }
    set spec [::ilot::spec::read $file]
    ::ilot::spec::check_limits $spec $file $limits
}

test spec-1.1 {the real spec reads} -body {
    set spec [::ilot::spec::read $real]
    list [dict get $spec block] [dict keys [dict get $spec corners]] [dict get $spec limits offset] \
        [dict get $spec timing settle] [dict get $spec targets design corner]
} -result {rx_icmfb {tt ss_hot ss_cold ff_hot ff_cold sf_cold fs_hot} {min -10 max 10 unit mV stretch 0} 20e-9 ss_hot}

test spec-1.2 {the real spec agrees with the locked limits file} -body {
    agree $real
} -match glob -output "*rx_icmfb.tcl agrees with *rx_icmfb.limits.toml: 7 corners, 7 conditions, 8 limit rows\n"

test spec-1.3 {check spec passes on the command line} -body {
    exec [info nameofexecutable] [file join $root ilot.tcl] check spec $real $locked 2>@1
} -match glob -result {*: 7 corners, 7 conditions, 8 limit rows}

test spec-2.1 {a missing spec fails} -body {
    ::ilot::spec::read [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {*absent.tcl: no such specification file}

test spec-2.2 {an unbalanced brace fails with Tcl's message} -body {
    ::ilot::spec::read [variant garbled {"out\}" "out"}]
} -returnCodes error -match glob -result {*garbled.tcl: line 6: missing close-brace}

test spec-2.3 {exec and set are unknown commands} -body {
    list [catch {::ilot::spec::read [variant exec {"kit sky130A" "kit sky130A\nexec ls"}]} exec] $exec \
        [catch {::ilot::spec::read [variant set {"kit sky130A" "set x 1"}]} set] $set
} -match glob -result {1 {*exec.tcl: line 6: unknown command 'exec' (known: *)} 1 {*set.tcl: line 5: unknown command 'set'*}}

test spec-2.4 {a repeated target fails} -body {
    ::ilot::spec::read [variant twice {"target tail -l 1.2" "target tail -l 1.2\ntarget tail -l 0.8"}]
} -returnCodes error -match glob -result {*twice.tcl: line *: target tail given twice}

test spec-2.5 {a non-number option fails} -body {
    ::ilot::spec::read [variant word {"-gm_id 14" "-gm_id fourteen"}]
} -returnCodes error -match glob -result {*word.tcl: line *: target pair -gm_id 'fourteen' is not a number}

test spec-2.6 {an unknown option and a repeated corner fail} -body {
    list [catch {::ilot::spec::read [variant option {"-temp 27" "-temperature 27"}]} option] $option \
        [catch {::ilot::spec::read [variant corner {"corner ff_cold" "corner tt"}]} corner] $corner
} -match glob -result {1 {*line 18: corner tt: unknown option '-temperature'} 1 {*line 22: corner tt given twice}}

test spec-2.7 {a block without the prefix, a missing timing and the kit nokit fail} -body {
    lmap map {{"block rx_icmfb" "block tx_icmfb"} {"timing -clock" "# timing -clock"} {"kit sky130A" "kit nokit"}} {
        catch {::ilot::spec::read [variant part $map]} message
        lindex [split $message :] end
    }
} -match glob -result {{ block 'tx_icmfb' does not carry the prefix 'rx_'} { has no timing} { kit 'nokit' is not installed under *}}

test spec-3.1 {a condition off the limits file fails naming both values} -body {
    agree [variant vcm {"condition vcm 1.65" "condition vcm 1.6"}]
} -returnCodes error -match glob -result {*vcm.tcl: disagrees with *rx_icmfb.limits.toml:
  condition vcm at corner tt: spec 1.6, limits file 1.65
*  condition vcm at corner fs_hot: spec 1.6, limits file 1.65}

test spec-3.2 {a corner at another temperature fails} -body {
    agree [variant temp {"-vdd 2.97 -temp 85" "-vdd 2.97 -temp 80"}]
} -returnCodes error -match glob -result {*
  corner ss_hot temp: spec 80, limits file 85
  corner fs_hot temp: spec 80, limits file 85}

test spec-3.3 {a bound just above or just below fails, an equal one written otherwise passes} -body {
    lmap bound {50.001 49.999 50.0 5e1} {
        list [catch {agree [variant bound [list "dc_gain -min 50 " "dc_gain -min $bound "]]} message] \
            [lindex [split $message \n] end]
    }
} -match glob -output {*agrees*agrees*} -result {{1 {  limit dc_gain min: spec 50.001, limits file 50}} {1 {  limit dc_gain min: spec 49.999, limits file 50}} {0 {}} {0 {}}}

test spec-3.4 {a missing bound, a lost stretch flag and another unit fail} -body {
    agree [variant bounds {"-min -10 -max 10 -unit mV" "-max 10 -unit mV" "-unit um2 -stretch" "-unit um2" "-unit ns" "-unit us"}]
} -returnCodes error -match glob -result {*
  limit cm_settle unit: spec us, limits file ns
  limit offset min: spec none, limits file -10
  limit area stretch: spec false, limits file true}

test spec-3.5 {a limit missing from the spec and an extra one both fail} -body {
    agree [variant limits {"limit area -max 2000 -unit um2 -stretch" "limit slew -min 10 -unit V/us"}]
} -returnCodes error -match glob -result {*
  limit slew: spec has it, limits file has no row
  limit area: spec has none, limits file has a row}

test spec-3.6 {a missing corner and a swapped order fail} -body {
    set cold "corner ss_cold -process ss -vdd 2.97 -temp 0\n"
    set hot "corner ff_hot -process ff -vdd 3.63 -temp 85\n"
    agree [variant order [list "$cold$hot" "$hot$cold" "corner ff_cold -process ff -vdd 3.63 -temp 0\n" ""]]
} -returnCodes error -match glob -result {*
  corner ff_cold: spec has none, limits file has process ff vdd 3.63 temp 0
  corner order: spec {tt ss_hot ff_hot ss_cold sf_cold fs_hot}, limits file {tt ss_hot ss_cold ff_hot sf_cold fs_hot}}

test spec-4.1 {a missing or garbled limits file fails} -body {
    set garbled [spill [file join $scratch garbled.toml] "\[\[corner\]\nname = \"tt\"\n"]
    list [catch {agree $real [file join $scratch absent.toml]} missing] $missing \
        [catch {agree $real $garbled} message] $message
} -match glob -result {1 {*absent.toml: no such limits file} 1 {*garbled.toml: is not valid TOML*}}

puts "reading the temperature sensor's topology and sweep"

set sensor [file join $root specs probe_tsense.tcl]
set sensor_text [slurp $sensor]
set sensor_sweep "sweep -from 0 -to 70 -step 5 -trim 35"

# Write a copy of the sensor's spec with some text replaced
proc sensor_variant {name map} {
    spill [file join $::scratch $name.tcl] [string map $map $::sensor_text]
}

# Return the last part of the message of a sensor spec with one sweep line, or "reads"
proc sweep_fault {line} {
    if {[catch {::ilot::spec::read [sensor_variant sweep [list $::sensor_sweep $line]]} message]} {
        return [regsub {^.*sweep\.tcl: } $message {}]
    }
    return reads
}

test spec-5.1 {the sensor's spec reads as delta_vbe with its sweep and no timing, and an OTA's as folded_cascode} -body {
    set spec [::ilot::spec::read $sensor]
    list [dict get $spec topology] [dict get $spec sweep] [dict get $spec timing] \
        [dict get [::ilot::spec::read $real] topology] [dict exists [::ilot::spec::read $real] sweep]
} -result {delta_vbe {from 0 to 70 step 5 trim 35} {} folded_cascode 0}

test spec-5.2 {the sensor's spec agrees with its locked limits file} -body {
    agree $sensor [file join $root signoff probe_tsense.limits.toml]
} -match glob -output "*probe_tsense.tcl agrees with *probe_tsense.limits.toml: 3 corners, 0 conditions, 4 limit rows\n"

test spec-5.3 {an unknown topology and a second topology line are refused} -body {
    list [catch {::ilot::spec::read [sensor_variant topology {"topology delta_vbe" "topology bandgap"}]} unknown] $unknown \
        [catch {::ilot::spec::read [sensor_variant topology {"topology delta_vbe" "topology delta_vbe\ntopology delta_vbe"}]} twice] $twice
} -match glob -result {1 {*topology.tcl: line 6: topology 'bandgap' is not one of folded_cascode, delta_vbe} 1 {*topology.tcl: line 7: topology given twice}}

test spec-5.4 {a delta_vbe spec without a sweep is refused} -body {
    ::ilot::spec::read [sensor_variant unswept [list $sensor_sweep ""]]
} -returnCodes error -match glob -result {*unswept.tcl: has no sweep, which a delta_vbe sensor needs}

test spec-5.5 {a downward sweep and a step that is not above zero are refused} -body {
    lmap line {"sweep -from 70 -to 0 -step 5 -trim 35" "sweep -from 70 -to 0 -step -5 -trim 35"
        "sweep -from 0 -to 70 -step 0 -trim 35" "sweep -from 0 -to 0 -step 5 -trim 0"} {
        sweep_fault $line
    }
} -result {{line 21: sweep runs from 70 to 0 C in steps of 5, not upwards} {line 21: sweep runs from 70 to 0 C in steps of -5, not upwards} {line 21: sweep runs from 0 to 70 C in steps of 0, not upwards} {line 21: sweep runs from 0 to 0 C in steps of 5, not upwards}}

test spec-5.6 {a step that does not divide the span is refused, and one that does reads} -body {
    lmap line {"sweep -from 0 -to 70 -step 7.5 -trim 30" "sweep -from 0 -to 70 -step 4.0 -trim 36"
        "sweep -from -40 -to 125 -step 2.5 -trim 37.5"} {
        sweep_fault $line
    }
} -result {{line 21: sweep steps of 7.5 C do not divide 0 to 70 C} {line 21: sweep steps of 4.0 C do not divide 0 to 70 C} reads}

# Written as whole numbers, 70 / 4 would divide to 17 in integer arithmetic, so the span would look divided
test spec-5.6b {a sweep from 0 to 70 C by a whole step of 4 C is refused} -body {
    sweep_fault "sweep -from 0 -to 70 -step 4 -trim 36"
} -result "line 21: sweep steps of 4 C do not divide 0 to 70 C"

test spec-5.7 {a trim outside the span is refused, one at either end reads} -body {
    lmap line {"sweep -from 0 -to 70 -step 5 -trim 75" "sweep -from 0 -to 70 -step 5 -trim -5"
        "sweep -from 0 -to 70 -step 5 -trim 0" "sweep -from 0 -to 70 -step 5 -trim 70"} {
        sweep_fault $line
    }
} -result {{line 21: sweep -trim 75 lies outside 0 to 70 C} {line 21: sweep -trim -5 lies outside 0 to 70 C} reads reads}

test spec-5.8 {a sweep without -trim, with an unknown option or a word for a number, or given twice is refused} -body {
    lmap line [list "sweep -from 0 -to 70 -step 5" "sweep -from 0 -to 70 -step 5 -trim 35 -points 15" \
        "sweep -from 0 -to 70 -step five -trim 35" "$sensor_sweep\n$sensor_sweep"] {
        sweep_fault $line
    }
} -result {{line 21: sweep: -trim is missing} {line 21: sweep: unknown option '-points'} {line 21: sweep -step 'five' is not a number} {line 22: sweep given twice}}

puts "holding lengths to the devices' least and naming the line of each declaration"

set spec_cases [file join $root tests cases spec]

# Write a copy of the OTA case whose tail differs from its bias, with some text replaced
proc case_variant {name map} {
    set text [slurp [file join $::spec_cases unequal_tail.tcl]]
    spill [file join $::scratch $name.tcl] [string map $map $text]
}

# Return the fault of reading a spec, less the folder of its file, or "reads"
proc read_fault {file} {
    if {[catch {::ilot::spec::read $file} message]} {
        return [string map [list [file dirname $file]/ ""] $message]
    }
    return reads
}

test spec-6.1 {a tail of 0.3 um is refused with its file and line} -body {
    read_fault [file join $spec_cases short_tail.tcl]
} -result {short_tail.tcl: line 42: target tail -l 0.3 is under 0.5 um, the least length of any MOS device}

test spec-6.2 {a target length just under 0.5 um is refused, one of 0.5 um reads} -body {
    lmap length {0.4999 0.5 0.50} {
        read_fault [case_variant length [list "target ncasc -l 0.5 " "target ncasc -l $length "]]
    }
} -result {{length.tcl: line 45: target ncasc -l 0.4999 is under 0.5 um, the least length of any MOS device} reads reads}

test spec-6.3 {a search length under 0.5 um is refused with its line, in the pair and in the folding source} -body {
    list [read_fault [file join $spec_cases short_pair_search.tcl]] \
        [read_fault [case_variant fold {"-fold_l {1.2 2.0}" "-fold_l {2.0 0.45}"}]]
} -result {{short_pair_search.tcl: line 53: search -pair_l 0.3 is under 0.5 um, the least length of any MOS device}\
    {fold.tcl: line 53: search -fold_l 0.45 is under 0.5 um, the least length of any MOS device}}

test spec-6.4 {the sensor's OTA load under 0.5 um is refused, and a wire width of 0.35 um is not a length} -body {
    list [catch {::ilot::spec::read [sensor_variant load {"-load_l 1.2" "-load_l 0.3"}]} message] \
        [regsub {^.*/load\.tcl: } $message {}] [dict get [::ilot::spec::read $sensor] targets resistor width]
} -result {1 {line 28: target ota -load_l 0.3 is under 0.5 um, the least length of any MOS device} 0.35}

test spec-6.5 {the least length of the reader is the least of the tables' MOS devices} -body {
    source [file join $root lib lut.tcl]
    list [::ilot::spec::least_length] \
        [lmap device {nfet_g5v0d10v5 pfet_g5v0d10v5} {::ilot::lut::least_length $device}]
} -result {0.5 {0.5 0.5}}

test spec-6.5b {the reader takes the least of unequal device lengths, in both orders} -body {
    set saved $::ilot::lut::devices
    set results {}
    try {
        foreach lengths {{0.5 0.35} {0.35 0.5}} {
            dict set ::ilot::lut::devices nfet_g5v0d10v5 least_l [lindex $lengths 0]
            dict set ::ilot::lut::devices pfet_g5v0d10v5 least_l [lindex $lengths 1]
            lappend results [::ilot::spec::least_length]
        }
    } finally {
        set ::ilot::lut::devices $saved
    }
    lappend results [::ilot::spec::least_length]
} -result {0.35 0.35 0.5}

test spec-6.6 {the reader keeps the line of every declaration, and place names it} -body {
    set file [file join $spec_cases unequal_tail.tcl]
    set spec [::ilot::spec::read $file]
    list [dict get $spec lines {target tail}] [dict get $spec lines {target bias}] [dict get $spec lines search] \
        [dict get $spec lines {corner tt}] [dict get $spec lines timing] [dict exists $spec lines topology] \
        [string equal [::ilot::spec::place $file $spec {target offset}] "$file: line 49"] \
        [string equal [::ilot::spec::place $file $spec topology] $file]
} -result {42 48 53 18 37 0 1 1}

test spec-6.7 {a target that names an undeclared corner is refused with its line} -body {
    read_fault [case_variant corner {"target offset -corner tt" "target offset -corner typical"}]
} -result {corner.tcl: line 49: target offset names corner 'typical', which is not declared}

puts "refusing a specification that its sizer can't take"

test spec-7.1 {a sensor spec held to the OTA's topology is refused at its topology line, naming size tsense} -body {
    set spec [::ilot::spec::read $sensor]
    catch {::ilot::spec::require_topology $sensor $spec folded_cascode} message
    string equal $message "$sensor: line 6: the specification's topology is delta_vbe, not folded_cascode, so size it with\
        `tclsh ilot.tcl size tsense -spec $sensor -topology delta_vbe -out build/probe_tsense`"
} -result 1

test spec-7.2 {an OTA spec held to the sensor's topology is refused, naming size ota, and each passes its own} -body {
    set spec [::ilot::spec::read $real]
    catch {::ilot::spec::require_topology $real $spec delta_vbe} message
    list [string equal $message "$real: the specification has no topology line, so its topology is folded_cascode, not delta_vbe;\
        size it with `tclsh ilot.tcl size ota -spec $real -topology folded_cascode -out build/rx_icmfb`"] \
        [::ilot::spec::require_topology $real $spec folded_cascode] \
        [::ilot::spec::require_topology $sensor [::ilot::spec::read $sensor] delta_vbe]
} -result {1 {} {}}

test spec-7.3 {a missing target and a target without a key are refused, the second at its line} -body {
    set file [case_variant targets {" -max_stack 8" "" "target headroom -min 0.1\n" ""}]
    set spec [::ilot::spec::read $file]
    set messages {}
    foreach needed {{tail l headroom min} {tail l bias {l max_stack}}} {
        catch {::ilot::spec::require_targets $file $spec folded_cascode $needed} message
        lappend messages [string map [list $file FILE] $message]
    }
    lappend messages [::ilot::spec::require_targets $file $spec folded_cascode {tail l bias {l unit_current}}]
} -result {{FILE: has no target headroom, which the folded_cascode sizer needs (-min)}\
    {FILE: line 48: target bias has no -max_stack, which the folded_cascode sizer needs} {}}

finish
