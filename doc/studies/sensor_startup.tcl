# Sensor start-up over slow supply ramps
#
# Run from the project root after make xschem-probe_tsense: tclsh doc/studies/sensor_startup.tcl
# Each case is one ngspice run at the limits file's ss corner and 0 C, one thread, in its own folder.

source [file join [file dirname [file normalize [info script]]] .. .. lib bench.tcl]

set block probe_tsense
set netlist [file normalize [file join build $block xschem $block.spice]]
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set corner [lindex [::ilot::bench::pick_corners [file join signoff $block.limits.toml] ss] 0]
dict set corner temp 0
set probe {@r.xdut.xrcore.rend1[i]}
if {![file isfile $netlist]} {
    puts stderr "sensor_startup: $netlist is missing; run make xschem-$block first"
    exit 1
}

# Write a copy of the netlist without the start-up capacitor
set fd [open $netlist]
set text [read $fd]
close $fd
set stripped [regsub -line -all {^Xmpk .*\n(\+.*\n)*} $text {}]
if {$stripped eq $text} {
    puts stderr "sensor_startup: $netlist has no start-up capacitor Xmpk"
    exit 1
}

# Cases: name, netlist text, ramp time, end of the run, largest time step (s)
set cases [list \
    [list ramp_1ms $text 1e-3 1.2e-3 2e-6] \
    [list ramp_100ms $text 100e-3 120e-3 200e-6] \
    [list no_startup_10us $stripped 10e-6 10e-3 2e-6]]

# Run each case and read the supply and the time at which the core current first reaches half its final value
puts [format "%-16s %10s %12s %12s %12s" case ramp_s final_ua start_s start_vdd_v]
foreach case $cases {
    lassign $case name cell ramp stop step
    set run [file join build studies sensor_startup $name]
    file mkdir $run
    set fd [open [file join $run .spiceinit] w]
    puts $fd "set ngbehavior=hsa\nset num_threads=1"
    close $fd
    set fd [open [file join $run cell.spice] w]
    puts -nonewline $fd $cell
    close $fd
    set body "Vsupply vdd GND pwl 0 0 $ramp {vdd}
Xdut vdd GND ve1 ve8 vbe $block
.control
save v(vdd) $probe
tran $step $stop 0 $step
let core_ua = abs($probe)*1e6
meas tran final_ua find core_ua at=[expr {$stop * 0.999}]
let half = final_ua/2
meas tran start_s when core_ua=half rise=1
meas tran start_vdd_v find v(vdd) when core_ua=half rise=1
print final_ua start_s start_vdd_v
.endc"
    set deck [::ilot::bench::deck "Start-up of $block, case $name" "ss, 0 C" $library $corner [file normalize [file join $run cell.spice]] $body]
    set fd [open [file join $run deck.sp] w]
    puts -nonewline $fd $deck
    close $fd
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set values {}
    foreach key {final_ua start_s start_vdd_v} {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            puts stderr "sensor_startup: case $name printed no $key (see $run)"
            exit 1
        }
        lappend values $value
    }
    puts [format "%-16s %10.3g %12.4g %12.4g %12.4g" $name $ramp {*}$values]
}
