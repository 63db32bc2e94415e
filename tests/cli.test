# Command line

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set case [file join $root tests cases rx_icmfb_pair.sizing.tcl]

# Run ilot.tcl and return its exit status and output
proc ilot {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root ilot.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test cli-1.1 {help prints the usage lines} -body {
    lassign [ilot help] status output
    list $status [llength [lsearch -all [split $output "\n"] "  tclsh ilot.tcl *"]]
} -result {0 8}

test cli-1.2 {an unknown command fails} -body {
    lindex [split [lindex [ilot frobnicate] 1] "\n"] end
} -result {ilot: unknown command 'frobnicate'}

test cli-1.3 {every command of the usage is built} -body {
    lassign [ilot help] status output
    list $status [string match "*not built yet*" $output]
} -result {0 0}

test cli-1.4 {report on a missing build fails naming its sizing file} -body {
    ilot report build/absent -check
} -match glob -result {1 {ilot: *build/absent/sizing.tcl: no such sizing file}}

test cli-1.5 {the usage of op and bench gives -corners as optional, with its default, and names no fixed corner or block} -body {
    lassign [ilot help] status output
    set lines [lsearch -all -inline -regexp [split $output \n] {^  tclsh ilot\.tcl (op|bench|report|check) }]
    list $status [llength $lines] [lsearch -all -inline -regexp $lines {\mtt\M|ss_hot|rx_icmfb}] [lindex $lines end-2] \
        [string match "* bench build/B ?-corners {every corner of the limits file}? *" [lindex $lines end-1]]
} -result {0 4 {} {  tclsh ilot.tcl op build/B ?-corners {the sizing's offset and design corners}? ?-limits signoff/B.limits.toml?} 1}

test cli-2.1 {check sizing passes the pair case} -body {
    lindex [ilot check sizing $case] 0
} -result 0

test cli-2.2 {check sizing fails on a garbled file with one line} -body {
    set file [makeFile "set sizing \{format" garbled.tcl]
    lassign [ilot check sizing $file] status output
    list $status [llength [split $output "\n"]] [string match "ilot: *garbled.tcl: does not evaluate as Tcl*" $output]
} -result {1 1 1}

test cli-2.3 {check guard_ring fails on a build with no layout} -body {
    set build [makeDirectory cli_build]
    file copy $case [file join $build sizing.tcl]
    ilot check guard_ring $build
} -match glob -result {1 {ilot: */cli_build/layout/rx_icmfb_pair_flat.mag: no such layout}}

test cli-2.4 {an unknown check fails} -body {
    ilot check wells $case
} -result {1 {ilot: unknown check 'wells' (known: sizing, guard_ring, pins, spec, library)}}

test cli-3.1 {size without its options fails with the usage} -body {
    ilot size ota -spec specs/rx_icmfb.tcl
} -match glob -result {1 {ilot: missing -topology; usage: tclsh ilot.tcl size ota*}}

test cli-3.2 {size of an unknown topology fails} -body {
    ilot size ota -spec specs/rx_icmfb.tcl -topology two_stage -out build/none
} -result {1 {ilot: unknown topology 'two_stage' (known: folded_cascode)}}

test cli-3.3 {size with a missing specification fails naming it} -body {
    ilot size ota -spec specs/absent.tcl -topology folded_cascode -out build/none
} -result {1 {ilot: specs/absent.tcl: no such specification file}}

puts "sizing a specification that no candidate meets"

test cli-3.5 {wiring without its words prints its usage} -body {
    ilot wiring converge -spec specs/rx_icmfb.tcl
} -result {1 {ilot: usage: tclsh ilot.tcl wiring converge -spec S -out build/B | wiring estimate build/B}}

test cli-3.4 {a supply row that leaves no tail empties every tail axis, names both currents and writes no sizing file} -body {
    set out [makeDirectory unmeetable_build]
    lassign [ilot size ota -spec [file join $root tests cases ota unmeetable.tcl] -topology folded_cascode -out $out] status output
    list $status [regexp {0 of 0 candidates pass the screen} $output] \
        [llength [regexp -all -inline {the tail axis is empty, because the settling and UGB rows need a tail of [0-9.]+ uA, which draws [0-9.]+ uA of supply, while the supply row allows 142.5 uA and so a tail of about [0-9.]+ uA} $output]] \
        [regexp {no candidate was screened, because every tail axis is empty} $output] \
        [file exists [file join $out sizing.tcl]] [lindex [split $output \n] end]
} -result {1 1 2 1 0 {ilot: the sizing of rx_icmfb fails its checks, so no sizing file was written}}

# Return a copy of the project's code, specifications and limits in a fresh scratch folder, so its runs stay out of build/
set copies 0
proc project_copy {} {
    set copy [makeDirectory project_copy_[incr ::copies]]
    foreach name {ilot.tcl lib topologies specs signoff} {
        file copy [file join $::root $name] [file join $copy $name]
    }
    return $copy
}

# Run a command line through the shell in a folder and return its exit status and output
proc shell_in {folder line} {
    set status [catch {exec sh -c "cd [list $folder] && $line" 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Return the rows of a table at the given lengths, without its header
proc rows_at {file lengths} {
    set rows {}
    foreach line [split [slurp $file] \n] {
        if {[string match #* $line] || [string trim $line] eq "" || ![string is double -strict [lindex $line 0]]} {
            continue
        }
        if {[lsearch -real $lengths [lindex $line 0]] >= 0} {
            lappend rows $line
        }
    }
    return $rows
}

puts "building the nfet's tables at tt, ss and ff with ngspice, as a user types it"

test cli-4.1 {the user's table command builds the nfet's tables at tt, ss and ff, equal in the rows of its lengths to the committed ones} -body {
    set copy [project_copy]
    lassign [shell_in $copy {tclsh ilot.tcl lut build -device nfet_g5v0d10v5 -L {0.5 0.8 1.2} -corners {tt ss ff} -out luts/}] status output
    puts [lindex [split $output \n] end]
    set folder [file join nfet_g5v0d10v5 w4]
    set built [lsort [glob -nocomplain -tails -directory [file join $copy luts $folder] *.lut]]
    set wanted [lsort [glob -tails -directory [file join $root luts $folder] {tt_*.lut} {ss_*.lut} {ff_*.lut}]]
    set differ {}
    foreach name $built {
        set ours [rows_at [file join $copy luts $folder $name] {0.5 0.8 1.2}]
        set committed [rows_at [file join $root luts $folder $name] {0.5 0.8 1.2}]
        if {[llength $ours] == 0 || $ours ne $committed} {
            lappend differ $name
        }
    }
    list $status [expr {$built eq $wanted}] [llength $built] $differ
} -result {0 1 11 {}}

test cli-4.2 {a table of the unknown process section zz is refused before ngspice starts} -body {
    set copy [project_copy]
    set out [file join $copy x]
    file mkdir [file join $copy bin]
    spill [file join $copy bin ngspice] "#!/bin/sh\ntouch [list [file join $copy started]]\n"
    file attributes [file join $copy bin ngspice] -permissions 0755
    lassign [shell_in $copy "PATH=bin:\$PATH tclsh ilot.tcl lut build -device nfet_g5v0d10v5 -finger_width 4 -L {0.5} -tables {tt_27 zz_27} -out $out"] status output
    list $status [string match "ilot: */sky130A/libs.tech/combined/sky130.lib.spice: has no process section zz (its sections: tt, *)" $output] \
        [file exists [file join $copy started]] [file exists $out] [file exists [file join $copy build]]
} -result {1 1 0 0 0}

puts "refusing lengths under the devices' least and specifications of the other sizer"

set spec_cases [file join $root tests cases spec]

test cli-4.3 {a tail of 0.3 um is refused naming the file and line, and a pair search of 0.3 um suggests no lut build} -body {
    set out [makeDirectory short_build]
    lassign [ilot size ota -spec [file join $spec_cases short_tail.tcl] -topology folded_cascode -out $out] tail_status tail
    lassign [ilot size ota -spec [file join $spec_cases short_pair_search.tcl] -topology folded_cascode -out $out] pair_status pair
    list $tail_status [string map [list $spec_cases/ ""] $tail] $pair_status [string map [list $spec_cases/ ""] $pair] \
        [string match "*lut build*" $tail$pair] [file exists [file join $out sizing.tcl]]
} -result {1 {ilot: short_tail.tcl: line 42: target tail -l 0.3 is under 0.5 um, the least length of any MOS device}\
    1 {ilot: short_pair_search.tcl: line 53: search -pair_l 0.3 is under 0.5 um, the least length of any MOS device} 0 0}

test cli-4.4 {a tail length unequal to the bias length is refused naming the file and both lines} -body {
    set out [makeDirectory unequal_build]
    lassign [ilot size ota -spec [file join $spec_cases unequal_tail.tcl] -topology folded_cascode -out $out] status output
    list $status [string map [list $spec_cases/ ""] $output]
} -result {1 {ilot: unequal_tail.tcl: line 42: the tail length 0.8 must equal the bias length 1.2 of line 48, because the tail mirrors the reference}}

test cli-4.5 {a sensor specification given to size ota is refused at its topology line, naming size tsense} -body {
    set out [makeDirectory sensor_build]
    set sensor [file join $root specs probe_tsense.tcl]
    lassign [ilot size ota -spec $sensor -topology folded_cascode -out $out] status output
    list $status [string equal $output "ilot: $sensor: line 6: the specification's topology is delta_vbe, not folded_cascode, so size it with\
        `tclsh ilot.tcl size tsense -spec $sensor -topology delta_vbe -out build/probe_tsense`"] [file exists [file join $out sizing.tcl]]
} -result {1 1 0}

test cli-4.6 {an OTA specification given to size tsense is refused, naming size ota} -body {
    set out [makeDirectory ota_build]
    set ota [file join $root specs rx_icmfb.tcl]
    lassign [ilot size tsense -spec $ota -topology delta_vbe -out $out] status output
    list $status [string equal $output "ilot: $ota: the specification has no topology line, so its topology is folded_cascode,\
        not delta_vbe; size it with `tclsh ilot.tcl size ota -spec $ota -topology folded_cascode -out build/rx_icmfb`"] \
        [file exists [file join $out sizing.tcl]]
} -result {1 1 0}

test cli-4.7 {the topology option of the other sizer is refused, naming its command} -body {
    set sensor [file join $root specs probe_tsense.tcl]
    lassign [ilot size ota -spec $sensor -topology delta_vbe -out build/none] ota_status ota
    lassign [ilot size tsense -spec $sensor -topology folded_cascode -out build/none] tsense_status tsense
    list $ota_status [string match "ilot: topology delta_vbe is a temperature sensor, sized by `tclsh ilot.tcl size tsense -spec *`" $ota] \
        $tsense_status [string match "ilot: topology folded_cascode is an OTA, sized by `tclsh ilot.tcl size ota -spec *`" $tsense]
} -result {1 1 1 1}

finish
