# Shared test helpers

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Give the tests a fresh scratch folder under the system's temporary folder
close [file tempfile scratch_base ilot_tests]
file delete $scratch_base
file mkdir $scratch_base
configure -tmpdir $scratch_base

# Print each test as it passes, and the body of a failure
configure -verbose {pass body error}

# Read a whole file
proc slurp {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file and return its name
proc spill {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Remove the scratch folder after the tests
proc finish {} {
    cleanupTests
    file delete -force $::scratch_base
}

# Run a case that the project lists as a known miss
#
# The case stays in the suite and prints its outcome, but a miss does not fail
# the file. tests/run.tcl counts the MISS lines and lists them at the end.
proc known_miss {name description script expected} {
    set status [catch {uplevel 1 $script} result]
    if {!$status && $result eq $expected} {
        puts "CAUGHT $name: $description"
    } else {
        set shown [string range [string map {\n " | "} $result] 0 300]
        puts "MISS $name: $description (expected '$expected', got '$shown')"
    }
    flush stdout
}
