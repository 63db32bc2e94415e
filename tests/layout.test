# Magic layout of the pair

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib sizing.tcl]
source [file join $root lib guard_ring.tcl]
source [file join $root lib pins.tcl]
set case [file join $root tests cases rx_icmfb_pair.sizing.tcl]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Make a build folder holding a sizing file
proc build_with {name text} {
    set build [makeDirectory $name]
    spill [file join $build sizing.tcl] $text
    return $build
}

# Draw a build with Magic and return its exit status and stderr
proc draw {build} {
    puts "  drawing $build"
    set status [catch {exec magic -dnull -noconsole -rcfile $::rcfile \
        [file join $::root ilot_layout.tcl] $build </dev/null 2>@1} output]
    set lines [lsearch -all -inline [split $output "\n"] ilot_layout:*]
    return [list $status [lindex $lines end]]
}

set good [build_with layout_good [slurp $case]]

test layout-1.1 {the pair case draws with Magic} -body {
    lindex [draw $good] 0
} -result 0

test layout-1.2 {the drawn pair has its guard ring} -body {
    ::ilot::guard_ring::check [file join $good layout rx_icmfb_pair_flat.mag] vss
} -match glob -result {* *}

test layout-1.3 {the drawn ports follow the cell's port order} -body {
    set text [slurp [file join $good layout rx_icmfb_pair.mag]]
    set ports {}
    foreach {-> name index} [regexp -all -inline {rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)\nport (\d+)} $text] {
        lappend ports [list $index $name]
    }
    lmap port [lsort -integer -index 0 $ports] {lindex $port 1}
} -result [dict get [::ilot::sizing::read $case] cells rx_icmfb_pair ports]

test layout-1.4 {each pair device is drawn with exactly its fingers} -body {
    set text [slurp [file join $good layout rx_icmfb_pair_flat.mag]]
    set count 0
    foreach {-> gates} [regexp -all -inline -line {^<< mvnmos >>\n((?:rect .*\n)+)} $text] {
        incr count [llength [regexp -all -inline -line {^rect } $gates]]
    }
    set count
} -result [expr {2 * 28 + 4}]

test layout-2.1 {a garbled sizing file fails with one line naming it} -body {
    set build [build_with layout_garbled "set sizing \{format 1"]
    draw $build
} -match glob -result {1 {ilot_layout: */layout_garbled/sizing.tcl: does not evaluate as Tcl*}}

test layout-2.2 {a garbled sizing file leaves the earlier layout untouched} -body {
    set before [slurp [file join $good layout rx_icmfb_pair.mag]]
    spill [file join $good sizing.tcl] "set sizing \{format 1\n"
    set status [lindex [draw $good] 0]
    list $status [expr {[slurp [file join $good layout rx_icmfb_pair.mag]] eq $before}] \
        [file exists [file join $good layout.partial]]
} -result {1 1 0}

test layout-2.3 {a pair of another device fails with one line naming the file} -body {
    set build [build_with layout_pmos [string map {nfet_g5v0d10v5 pfet_g5v0d10v5} [slurp $case]]]
    draw $build
} -match glob -result {1 {ilot_layout: */layout_pmos/sizing.tcl: rx_icmfb_pair: the pair generator draws nfet_g5v0d10v5 in a p+ ring, not pfet_g5v0d10v5}}

test layout-2.4 {a missing build folder fails} -body {
    draw [file join [temporaryDirectory] layout_absent]
} -match glob -result {1 {ilot_layout: usage: *is not a folder)}}

# Whole block

set block [build_with layout_block [slurp [file join $root tests cases rx_icmfb_block.sizing.tcl]]]

test layout-3.1 {the whole block draws with Magic} -body {
    draw $block
} -result {0 {ilot_layout: wrote */layout}} -match glob

test layout-3.2 {the block's ports match its schematic's, in order} -body {
    puts "  netlisting the block with xschem"
    exec [info nameofexecutable] [file join $root ilot.tcl] emit xschem $block
    ::ilot::pins::check $block
} -result {rx_icmfb_pair rx_icmfb}

test layout-3.3 {a garbled block sizing leaves the earlier block layout untouched} -body {
    set before [slurp [file join $block layout rx_icmfb.mag]]
    spill [file join $block sizing.tcl] "set sizing \{format 1 cells \{rx_icmfb\n"
    set status [lindex [draw $block] 0]
    list $status [expr {[slurp [file join $block layout rx_icmfb.mag]] eq $before}] \
        [file exists [file join $block layout.partial]]
} -result {1 1 0}

finish
