# Sizer's search on specifications unlike either chip's

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Size one case with the command line and return its exit status, output and sizing file
proc size_case {name} {
    set out [makeDirectory search_$name]
    set status [catch {exec [info nameofexecutable] [file join $::root ilot.tcl] size ota \
        -spec [file join $::root tests cases ota $name.tcl] -topology folded_cascode -out $out 2>@1} output]
    return [list $status $output [file join $out sizing.tcl]]
}

# Return the least margin of the chosen candidate, in %
proc chosen_margin {output} {
    if {![regexp {chosen: candidate [0-9]+, the largest least margin of those solved in full \(([-0-9.]+) % on ([a-z_]+)\)} $output -> margin row]} {
        return none
    }
    return [list $margin $row]
}

puts "sizing a heavy load whose UGB row binds, from a specification without a search line"

test search-1.1 {a specification without a search line is sized from the lengths of its tables} -body {
    lassign [size_case wide_load] status output sizing
    lassign [chosen_margin $output] margin row
    list $status [regexp {base candidates from the lengths of the tables and the targets} $output] \
        [expr {$margin >= 2.0}] [file exists $sizing] [regexp {the tail axis is empty} $output]
} -result {0 1 1 1 1}

puts "sizing a 100 MHz read phase"

test search-1.2 {a 100 MHz read phase is sized with its own grid and a count of four full solves} -body {
    lassign [size_case fast_read] status output sizing
    lassign [chosen_margin $output] margin row
    list $status [regexp {base candidates from the specification's search line} $output] \
        [llength [regexp -all -inline {solving candidate [0-9]+ in full} $output]] [expr {$margin >= 2.0}] [file exists $sizing]
} -result {0 1 4 1 1}

finish
