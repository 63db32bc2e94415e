# Command line

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set case [file join $root tests cases rx_icmfb_pair.sizing.tcl]

# Run ilot.tcl and return its exit status and output
proc ilot {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root ilot.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test cli-1.1 {help prints the usage lines} -body {
    lassign [ilot help] status output
    list $status [llength [lsearch -all [split $output "\n"] "  tclsh ilot.tcl *"]]
} -result {0 7}

test cli-1.2 {an unknown command fails} -body {
    lindex [split [lindex [ilot frobnicate] 1] "\n"] end
} -result {ilot: unknown command 'frobnicate'}

test cli-1.3 {every command of the usage is built} -body {
    lassign [ilot help] status output
    list $status [string match "*not built yet*" $output]
} -result {0 0}

test cli-1.4 {report on a missing build fails naming its sizing file} -body {
    ilot report build/absent -check
} -match glob -result {1 {ilot: *build/absent/sizing.tcl: no such sizing file}}

test cli-2.1 {check sizing passes the pair case} -body {
    lindex [ilot check sizing $case] 0
} -result 0

test cli-2.2 {check sizing fails on a garbled file with one line} -body {
    set file [makeFile "set sizing \{format" garbled.tcl]
    lassign [ilot check sizing $file] status output
    list $status [llength [split $output "\n"]] [string match "ilot: *garbled.tcl: does not evaluate as Tcl*" $output]
} -result {1 1 1}

test cli-2.3 {check guard_ring fails on a build with no layout} -body {
    set build [makeDirectory cli_build]
    file copy $case [file join $build sizing.tcl]
    ilot check guard_ring $build
} -match glob -result {1 {ilot: */cli_build/layout/rx_icmfb_pair_flat.mag: no such layout}}

test cli-2.4 {an unknown check fails} -body {
    ilot check wells $case
} -result {1 {ilot: unknown check 'wells' (known: sizing, guard_ring, pins, spec, library)}}

test cli-3.1 {size without its options fails with the usage} -body {
    ilot size ota -spec specs/rx_icmfb.tcl
} -match glob -result {1 {ilot: missing -topology; usage: tclsh ilot.tcl size ota*}}

test cli-3.2 {size of an unknown topology fails} -body {
    ilot size ota -spec specs/rx_icmfb.tcl -topology two_stage -out build/none
} -result {1 {ilot: unknown topology 'two_stage' (known: folded_cascode)}}

test cli-3.3 {size with a missing specification fails naming it} -body {
    ilot size ota -spec specs/absent.tcl -topology folded_cascode -out build/none
} -result {1 {ilot: specs/absent.tcl: no such specification file}}

puts "sizing a specification that no candidate meets"

test cli-3.4 {a specification that no candidate meets fails with the rows in conflict and writes no sizing file} -body {
    set out [makeDirectory unmeetable_build]
    lassign [ilot size ota -spec [file join $root tests cases ota unmeetable.tcl] -topology folded_cascode -out $out] status output
    list $status [regexp {0 of 4 candidates pass the screen} $output] \
        [regexp {the rows in conflict, with the best figure each reached:(\n  [^\n]*)*\n  supply_current: best 2[0-9.]+ uA against <= 142.5 uA} $output] \
        [file exists [file join $out sizing.tcl]] [lindex [split $output \n] end]
} -result {1 1 1 0 {ilot: the sizing of rx_icmfb fails its checks, so no sizing file was written}}

finish
