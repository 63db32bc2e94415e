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

# Block abstract

# Return a LEF's ORIGIN and SIZE as a bounding box in um
proc lef_box {text} {
    if {![regexp -line {^\s*ORIGIN (\S+) (\S+) ;} $text -> x y]
            || ![regexp -line {^\s*SIZE (\S+) BY (\S+) ;} $text -> width height]} {
        error "LEF has no ORIGIN or SIZE"
    }
    list [expr {-$x}] [expr {-$y}] [expr {$width - $x}] [expr {$height - $y}]
}

# Return each PIN of a LEF, in order, with the layers of its PORT
proc lef_pins {text} {
    set pins {}
    set pin ""
    set port 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^PIN (\S+)$} $line -> pin]} {
            lappend pins $pin {}
        } elseif {$pin ne "" && $line eq "END $pin"} {
            set pin ""
        } elseif {$pin ne "" && $line eq "PORT"} {
            set port 1
        } elseif {$port && $line eq "END"} {
            set port 0
        } elseif {$port && [regexp {^LAYER (\S+) ;$} $line -> layer]} {
            lset pins end [lsort -unique [concat [lindex $pins end] $layer]]
        }
    }
    return $pins
}

# Return the ports whose PIN is missing, repeated or has no PORT on metal
proc lef_faults {text ports} {
    set pins [lef_pins $text]
    set faults {}
    foreach port $ports {
        set found [lsearch -all -exact $pins $port]
        if {[llength $found] != 1
                || [lsearch -regexp [lindex $pins [lindex $found 0]+1] {^met\d$}] < 0} {
            lappend faults $port
        }
    }
    return $faults
}

# Return a .mag cell's bounding box in um, from its own paint and its placed cells' boxes
proc mag_box {file} {
    set boxes {}
    set section ""
    foreach line [split [slurp $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {[regexp {^use } $line]} {
            set section use
        } elseif {[regexp {^transform (.*)$} $line -> transform]} {
        } elseif {$section eq "use" && [regexp {^box (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            lassign $transform a b c d e f
            set xs {}
            set ys {}
            foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
                lappend xs [expr {$a * $x + $b * $y + $c}]
                lappend ys [expr {$d * $x + $e * $y + $f}]
            }
            lappend boxes [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        } elseif {$section ni {checkpaint labels use}
                && [regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            lappend boxes [list $x1 $y1 $x2 $y2]
        }
    }
    if {$boxes eq ""} {
        error "$file holds no paint"
    }
    lassign [lindex $boxes 0] left bottom right top
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }

    # Convert from Magic's units at magscale 1 2
    lmap value [list $left $bottom $right $top] {expr {$value * 0.005}}
}

puts "checking the block's LEF abstract"
set block_case [::ilot::sizing::read [file join $root tests cases rx_icmfb_block.sizing.tcl]]
set block_ports [dict get $block_case cells rx_icmfb ports]
set lef_file [file join $block layout rx_icmfb.lef]

test layout-4.1 {the block's LEF is drawn again byte for byte from the same sizing} -body {
    set again [build_with layout_block_again [slurp [file join $root tests cases rx_icmfb_block.sizing.tcl]]]
    lassign [draw $again] status
    list $status [expr {[slurp [file join $again layout rx_icmfb.lef]] eq [slurp $lef_file]}]
} -result {0 1}

test layout-4.2 {the LEF's first line names the command that wrote it} -body {
    lindex [split [slurp $lef_file] \n] 0
} -result {# Written by: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ilot_layout.tcl build/rx_icmfb}

test layout-4.3 {the LEF's origin and size are the drawn cell's bounding box} -body {
    set lef [lef_box [slurp $lef_file]]
    set mag [mag_box [file join $block layout rx_icmfb.mag]]
    set differences {}
    foreach a $lef b $mag {
        if {abs($a - $b) >= 0.0025} {
            lappend differences "$a against $b"
        }
    }
    list $differences [format "%.3f by %.3f" [expr {[lindex $lef 2] - [lindex $lef 0]}] \
        [expr {[lindex $lef 3] - [lindex $lef 1]}]]
} -result {{} {76.480 by 103.390}}

test layout-4.4 {the LEF has exactly one PIN for each port, in order, each with a PORT on metal} -body {
    set pins [lef_pins [slurp $lef_file]]
    list [lmap {name layers} $pins {set name}] [lef_faults [slurp $lef_file] $block_ports]
} -result [list $block_ports {}]

test layout-4.5 {the port checks of the tests see a missing, a repeated and a metal-less PIN} -body {
    set text [slurp $lef_file]
    set out_pin [string range $text [string first "  PIN out\n" $text] [string first "  END out\n" $text]+9]
    set inn_pin [string range $text [string first "  PIN inn\n" $text] [string first "  END inn\n" $text]+9]
    set missing [string map [list $out_pin ""] $text]
    set repeated [string map [list $out_pin $out_pin$out_pin] $text]
    set no_metal [string map [list $inn_pin [regsub -all {LAYER met\d} $inn_pin {LAYER nwell}]] $text]
    list [lef_faults $missing $block_ports] [lef_faults $repeated $block_ports] [lef_faults $no_metal $block_ports]
} -result {out out inn}

test layout-4.6 {a drawn pair alone writes no LEF, because only the block's top cell gets one} -body {
    glob -nocomplain -directory [file join $good layout] *.lef
} -result {}

finish
