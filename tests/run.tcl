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

# Read the listed misses: file, test name and reason
set misses {}
set listed [file join $here misses]
if {[file exists $listed]} {
    set channel [open $listed r]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lindex $line 1] [lrange $line 2 end]
    }
    close $channel
}

set passed 0
set failed 0
set skipped 0
set missed 0
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout

    # Run each file in its own interpreter process
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set totals [regexp -inline -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$totals eq ""} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    lassign $totals -> total file_passed file_skipped file_failed
    incr passed $file_passed
    incr skipped $file_skipped

    # Count a failure on the misses list apart
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {[dict exists $misses $name $test]} {
            puts "$name: $test is a listed miss: [dict get $misses $name $test]"
            incr missed
            incr file_failed -1
        }
    }
    incr failed $file_failed
}

if {$missed} {
    puts "listed misses: $missed"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed == 0 ? 0 : 1}]
