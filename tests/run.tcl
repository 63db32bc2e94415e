# Test runner

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file normalize $name}]
}
if {$files eq ""} {
    puts "no test files in $here"
    exit 1
}

set passed 0
set failed 0
set skipped 0
set misses {}
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout

    # Run each file in its own interpreter process, echoing as it goes
    set pipe [open "|[list [info nameofexecutable] $file] 2>@1" r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append output $line "\n"
        if {[string match "MISS *" $line]} {
            lappend misses "$name: [string range $line 5 end]"
        }
    }
    set status [catch {close $pipe}]
    set totals [regexp -inline -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$totals eq ""} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    lassign $totals -> total file_passed file_skipped file_failed
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$status && $file_failed == 0} {
        puts "$name: the test process exited with an error, counted as one failure"
        incr failed
    }
}

# List the known misses, which do not fail the run
if {[llength $misses]} {
    puts "[llength $misses] known misses, listed and not counted as failures:"
    foreach miss $misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed == 0 ? 0 : 1}]
