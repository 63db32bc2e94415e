# Makefile over every specification

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Copy the project without its builds, and add a third chip's specification and limits
puts "copying the project into a scratch tree with a third specification"
set tree [makeDirectory third_chip]
exec rsync -a --exclude build --exclude .git $root/ $tree/
set text [slurp [file join $root specs rx_icmfb.tcl]]
set text [string map {"prefix rx\n" "prefix aux\n" "block rx_icmfb\n" "block aux_icmfb\n"} $text]

# Search only the receive chip's chosen candidate, to keep the test short
set text [regsub -line {^search .*$} $text {search -pair_l {0.5} -pair_gm_id {12} -fold_l {2.0} -unit_current {5e-6} -full 1}]
spill [file join $tree specs aux_icmfb.tcl] "# ICMFB OTA of a third chip, copied from the receive chip's for the Makefile's test\n[string range $text [string first \n $text] end]"
set limits [string map {rx_icmfb.area_um2 aux_icmfb.area_um2} [slurp [file join $root signoff rx_icmfb.limits.toml]]]
spill [file join $tree signoff aux_icmfb.limits.toml] $limits

# Give it a sign-off configuration of its cells alone, which the wiring loop's extraction reads
set config [slurp [file join $root signoff rx_icmfb.toml]]
set config [string range $config 0 [expr {[string first "\n\[\[rebuilt\]\]" $config] - 1}]]
spill [file join $tree signoff aux_icmfb.toml] "[string map {rx_icmfb aux_icmfb} $config]\n"

# Run make in the scratch tree and return its exit status and output
proc make_in {tree args} {
    set status [catch {exec make -C $tree {*}$args 2>@1} output]
    return [list $status $output]
}

test makefile-1.1 {make with no target plans every step of the third block, with no edit to the Makefile} -body {
    lassign [make_in $tree -n] status output
    set missing {}
    foreach step {
        {tclsh ilot.tcl check spec specs/aux_icmfb.tcl signoff/aux_icmfb.limits.toml}
        {tclsh ilot.tcl wiring converge -spec specs/aux_icmfb.tcl -out build/aux_icmfb}
        {tclsh ilot.tcl emit xschem build/aux_icmfb}
        {ilot_layout.tcl build/aux_icmfb}
        {tclsh ilot.tcl check guard_ring build/aux_icmfb}
        {tclsh ilot.tcl check pins build/aux_icmfb}
        {tclsh ilot.tcl op build/aux_icmfb}
        {tclsh ilot.tcl report build/aux_icmfb -check}
    } {
        if {[string first $step $output] < 0} {
            lappend missing $step
        }
    }
    set library [regexp {check library build/library.gds [^\n]*build/aux_icmfb} $output]
    list $status $missing $library [regexp {build/rx_icmfb} $output] [regexp {build/lrx_icmfb} $output]
} -result {0 {} 1 1 1}

puts "building and checking the third block's layout in the scratch tree"

test makefile-1.2 {make builds the third block through its wiring loop and checks its guard ring and ports} -body {
    lassign [make_in $tree check-layout-aux_icmfb] status output
    set cells [lsort [lmap file [glob -nocomplain -directory [file join $tree build aux_icmfb layout] *.mag] {file rootname [file tail $file]}]]
    set foreign [lmap cell $cells {expr {[string match aux_icmfb* $cell] ? [continue] : $cell}}]
    list $status [regexp {guard ring of aux_icmfb_pair: closed} $output] [regexp {ports of aux_icmfb: 6 labelled} $output] \
        [expr {[llength $cells] > 3}] $foreign [regexp {wiring: aux_icmfb settled in pass [23]} $output] \
        [regexp {Wiring of the named nets \(floorplan estimate\)} $output] [file exists [file join $tree build aux_icmfb wiring.tcl]]
} -result {0 1 1 1 {} 1 1 1}

test makefile-1.3 {a block named on the command line builds alone} -body {
    lassign [make_in $tree -n xschem BLOCKS=aux_icmfb] status output
    list $status [regexp {build/aux_icmfb} $output] [regexp {build/rx_icmfb} $output]
} -result {0 1 0}

puts "building the sensor alone in the scratch tree"

test makefile-1.4 {make builds a block that has no layout alone} -body {
    lassign [make_in $tree BLOCKS=probe_tsense] status output
    list $status [regexp {wrote build/probe_tsense/sizing.tcl} $output] [regexp {no block with a layout} $output] \
        [regexp {usage} $output] [file exists [file join $tree build probe_tsense xschem probe_tsense.spice]] \
        [regexp {emit xschem: wrote build/probe_tsense/xschem/probe_tsense\.\{sch,sym,spice\}} $output] \
        [regexp {emit xschem: wrote build/probe_tsense/xschem/bench_sweep\.\{sch,spice\}} $output]
} -result {0 1 1 0 1 1 1}

finish
