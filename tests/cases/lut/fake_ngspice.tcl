# Stand-in for ngspice on a lookup table deck

# Write every wrdata file of the deck with fixed values, the samples 5 % either side of 1 uA
set deck [lindex $argv end]
set channel [open $deck r]
set lines [split [read $channel] \n]
close $channel
lassign [lsearch -inline -glob $lines "dc vg *"] - - start stop step
set count [expr {int(round(($stop - $start) / $step)) + 1}]
set nominal {id 1e-6 gm 1e-5 gds 1e-7 cgg 2e-15 capbd 1e-16 cgdo 1e-15 cgd -1e-18 vth 0.8 vdsat 0.2}
foreach line $lines {
    if {![string match "wrdata *" $line]} {
        continue
    }
    set vectors [lrange $line 2 end]
    set rows [list [join [list v-sweep {*}$vectors]]]
    for {set index 0} {$index < $count} {incr index} {
        set row [list [format %.6g [expr {$start + $index * $step}]]]
        foreach vector $vectors {
            regexp {\[(\w+)\]$} $vector -> quantity
            if {[regexp {^@m\.xs[0-9]+_([0-9]+)\.} $vector -> sample] && $quantity eq "id"} {
                lappend row [expr {$sample % 2 ? 1.05e-6 : 0.95e-6}]
            } else {
                lappend row [dict get $nominal $quantity]
            }
        }
        lappend rows [join $row]
    }
    set channel [open [lindex $line 1] w]
    puts $channel [join $rows \n]
    close $channel
}
