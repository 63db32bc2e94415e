# Stand-in for ngspice on a PNP table deck

# Write every wrdata file of the deck with VBE 0.6 V plus 6 mV a step less 2 mV/K, and beta 10.
# Given spoil first, the collector carries half its share, which no real run does.
set deck [lindex $argv end]
set spoil [expr {[lindex $argv 0] eq "spoil"}]
set channel [open $deck r]
set lines [split [read $channel] \n]
close $channel
regexp {i=(\S+)\*pow\(10, v\(x\)/([0-9]+)\)} [lsearch -inline -glob $lines "bie *"] -> start per_decade
set temp 27
foreach line $lines {
    if {[regexp {^option temp=(\S+)$} $line -> temp]} {
        continue
    }
    if {[regexp {^dc vx 0 ([0-9]+) 1$} $line -> last]} {
        continue
    }
    if {![string match "wrdata *" $line]} {
        continue
    }
    set rows [list "v-sweep v(e) i(vb) i(vc)"]
    for {set step 0} {$step <= $last} {incr step} {
        set ie [expr {$start * 10.0 ** (double($step) / $per_decade)}]
        set ib [expr {$ie / 11.0}]
        set ic [expr {$ie - $ib}]
        if {$spoil} {
            set ic [expr {$ic / 2}]
        }
        lappend rows [format "%d %.7e %.7e %.7e" $step [expr {0.6 + 0.006 * $step - 0.002 * $temp}] $ib $ic]
    }
    set channel [open [lindex $line 1] w]
    puts $channel [join $rows \n]
    close $channel
}
