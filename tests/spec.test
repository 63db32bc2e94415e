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
} -result {rx_icmfb {tt ss_hot ss_cold ff_hot ff_cold} {min -10 max 10 unit mV stretch 0} 20e-9 ss_hot}

test spec-1.2 {the real spec agrees with the locked limits file} -body {
    agree $real
} -match glob -output "*rx_icmfb.tcl agrees with *rx_icmfb.limits.toml: 5 corners, 7 conditions, 8 limit rows\n"

test spec-1.3 {check spec passes on the command line} -body {
    exec [info nameofexecutable] [file join $root ilot.tcl] check spec $real $locked 2>@1
} -match glob -result {*: 5 corners, 7 conditions, 8 limit rows}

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
*  condition vcm at corner ff_cold: spec 1.6, limits file 1.65}

test spec-3.2 {a corner at another temperature fails} -body {
    agree [variant temp {"-vdd 2.97 -temp 85" "-vdd 2.97 -temp 80"}]
} -returnCodes error -match glob -result {*
  corner ss_hot temp: spec 80, limits file 85}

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
  corner order: spec {tt ss_hot ff_hot ss_cold}, limits file {tt ss_hot ss_cold ff_hot}}

test spec-4.1 {a missing or garbled limits file fails} -body {
    set garbled [spill [file join $scratch garbled.toml] "\[\[corner\]\nname = \"tt\"\n"]
    list [catch {agree $real [file join $scratch absent.toml]} missing] $missing \
        [catch {agree $real $garbled} message] $message
} -match glob -result {1 {*absent.toml: no such limits file} 1 {*garbled.toml: is not valid TOML*}}

finish
