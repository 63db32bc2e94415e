# Input-pair mismatch study
#
# Run from the project root: tclsh doc/studies/pair_mismatch.tcl
# Each sample is its own pair of devices in one netlist, because the kit's tt_mm models draw
# every instance afresh, so one model load gives all samples.

set samples 40
set seed 11
set sizes {{4 0.5 1} {4 1.2 1} {112 0.5 28} {112 1.2 28}}
set gate 0.8
set drain 1.2
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# Write the deck
set run [file join build studies pair_mismatch]
file mkdir $run
set deck [open [file join $run deck.sp] w]
puts $deck "* Input-pair mismatch, $samples samples a size, seed $seed"
puts $deck ".lib $models tt_mm"
puts $deck ".option seed=$seed"
puts $deck "vg g 0 $gate"
puts $deck "vd d 0 $drain"
set names {}
foreach size $sizes {
    lassign $size width length fingers
    for {set sample 0} {$sample < $samples} {incr sample} {
        foreach side {a b} {
            set name x[llength $names]
            lappend names $name
            puts $deck "$name d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=$width l=$length nf=$fingers"
        }
    }
}
puts $deck ".control\nset ngbehavior=hsa\nop"
foreach name $names {
    puts $deck "print @m.$name.msky130_fd_pr__nfet_g5v0d10v5\[id\] @m.$name.msky130_fd_pr__nfet_g5v0d10v5\[gm\]"
}
puts $deck ".endc\n.end"
close $deck

# Run ngspice and read id and gm of every device
puts "pair_mismatch: running ngspice on [llength $names] devices"
set output [exec ngspice -b [file join $run deck.sp] 2>@1]
set values {}
foreach line [split $output \n] {
    if {[regexp {^@m\.(x[0-9]+)\.\S+\[(id|gm)\] = (\S+)} $line -> name quantity value]} {
        dict set values $name $quantity $value
    }
}
if {[dict size $values] != [llength $names]} {
    puts stderr "pair_mismatch: ngspice gave [dict size $values] of [llength $names] devices"
    exit 1
}

# Report sigma of the gate-voltage difference of each pair size
puts [format "%8s %6s %8s %12s %14s" "W um" "L um" "W*L um2" "sigma mV" "A_VT mV*um"]
set index 0
foreach size $sizes {
    lassign $size width length fingers
    set deltas {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        set a [dict get $values x$index]
        set b [dict get $values x[expr {$index + 1}]]
        incr index 2
        set gm [expr {([dict get $a gm] + [dict get $b gm]) / 2}]
        lappend deltas [expr {([dict get $a id] - [dict get $b id]) / $gm}]
    }
    set mean [expr {[tcl::mathop::+ {*}$deltas] / $samples}]
    set sum 0.0
    foreach delta $deltas {
        set sum [expr {$sum + ($delta - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($samples - 1))}]
    set area [expr {$width * $length}]
    puts [format "%8.0f %6.1f %8.1f %12.2f %14.1f" $width $length $area [expr {$sigma * 1e3}] [expr {$sigma * 1e3 * sqrt($area / 2)}]]
}
