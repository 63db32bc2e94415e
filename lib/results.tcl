# Sign-off results and datasheet helpers

namespace eval ::ilot::results {
    variable here [file normalize [file dirname [info script]]]
    variable most_bytes 100000
    variable units {dB dB MHz MHz deg ° ns ns uA µA mV mV nV/rtHz nV/√Hz um2 µm² C °C kohm kΩ}
    namespace export fail read_json figure_key read_report read_values judge check_figures commit changed_inputs \
        append_control gnuplot quoted number series with_unit limit_text has_layout place publish
}

if {[info commands ::ilot::bench::fail] eq ""} {
    source [file join $::ilot::results::here bench.tcl]
}
package require json
package require csv
namespace eval ::ilot::results {
    namespace import ::ilot::run::finite
}

# Report a fault and stop, naming the file at fault
proc ::ilot::results::fail {file message} {
    return -code error -errorcode {ILOT DATASHEET} "$file: $message"
}

# Sign-off files

# Read a JSON file whose top level is an object, as a dict
#
# Python reads the JSON, because the Tcl reader ignores text after the
# closing brace, so a file cut and joined to another would pass.
proc ::ilot::results::read_json {file what} {
    set dump {
import json, sys
with open(sys.argv[1], encoding="utf-8") as handle:
    data = json.load(handle)
if not isinstance(data, dict):
    sys.exit("the top level is not an object")
json.dump(data, sys.stdout, allow_nan=False)
}
    if {[catch {exec python3 -c $dump $file 2>@1} text]} {
        set lines [lsearch -all -inline -not [split [string trim $text] \n] "child process exited abnormally"]
        fail $file "is not a JSON $what ([string trim [lindex $lines end]])"
    }
    return [::json::json2dict $text]
}

# Return the report's key of a row's figure, trying spec.NAME with each suffix in turn, or nothing
proc ::ilot::results::figure_key {report name {suffixes {{}}}} {
    foreach suffix $suffixes {
        if {[dict exists $report figures spec.$name$suffix]} {
            return spec.$name$suffix
        }
    }
    return ""
}

# Read report.json and check that it holds a finite figure for every row
#
# suffixes lists the endings that a row's figure key may carry after spec.NAME,
# for a block that is judged on its schematic as well as on its layout.
proc ::ilot::results::read_report {file block rows {suffixes {{}}}} {
    if {![file isfile $file]} {
        fail $file "no sign-off report (run signoff run signoff/$block.toml first)"
    }
    set report [read_json $file "sign-off report"]
    foreach key {name verdict figures checks} {
        if {![dict exists $report $key]} {
            fail $file "has no '$key', so it is not a whole sign-off report"
        }
    }
    if {[dict get $report name] ne $block} {
        fail $file "is the sign-off of '[dict get $report name]', not of $block"
    }
    foreach row $rows {
        set name [dict get $row name]
        set key [figure_key $report $name $suffixes]
        if {$key eq ""} {
            set keys [lmap suffix $suffixes {string cat spec.$name $suffix}]
            fail $file "has no figure [join $keys { or }], but the limits file has the row '$name'"
        }
        if {![finite [dict get $report figures $key]]} {
            fail $file "figure $key is '[dict get $report figures $key]', not a finite number"
        }
    }
    return $report
}

# Read values.csv as a dict of row name to its {where value unit netlist} entries
proc ::ilot::results::read_values {file rows} {
    set header {row where value unit netlist}
    if {![file isfile $file]} {
        fail $file "no sign-off values (run signoff run to write them)"
    }
    set lines [split [string map {\r ""} [::ilot::xschem::read_file $file "sign-off values"]] \n]
    if {[catch {::csv::split [lindex $lines 0]} names] || $names ne $header} {
        fail $file "line 1 is not the header '[join $header ,]'"
    }

    # Gather every line
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {::csv::split $line} fields] || [llength $fields] != [llength $header]} {
            fail $file "line $number is not a row of [llength $header] fields"
        }
        lassign $fields name where value unit netlist
        if {![finite $value]} {
            fail $file "line $number gives '$name' the value '$value', not a finite number"
        }
        dict lappend values $name [list $where $value $unit $netlist]
    }

    # Check that every row of the limits file has a value in its unit
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            fail $file "has no value of the row '$name', which the limits file has"
        }
        if {[dict exists $row unit]} {
            foreach entry [dict get $values $name] {
                if {[lindex $entry 2] ne [dict get $row unit]} {
                    fail $file "row '$name' is in [lindex $entry 2], but the limits file gives [dict get $row unit]"
                }
            }
        }
    }
    return $values
}

# Judge one row on its values, returning its worst value, where it was found and its margin
#
# The worst is picked as bench and signoff pick it. The margin is taken on the
# side that binds, relative to that limit, or in the row's unit when the limit is zero.
proc ::ilot::results::judge {row entries} {
    set candidates [lmap entry $entries {lrange $entry 0 1}]
    lassign [::ilot::bench::worst $row $candidates] where value
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [list [expr {$value - [dict get $row min]}] [dict get $row min]]
    }
    if {[dict exists $row max]} {
        lappend margins [list [expr {[dict get $row max] - $value}] [dict get $row max]]
    }
    lassign [lindex [lsort -real -index 0 $margins] 0] amount limit
    if {$limit == 0} {
        set relative ""
    } else {
        set relative [expr {$amount / abs(double($limit))}]
    }
    set stretch [expr {[dict exists $row stretch] && [string is true -strict [dict get $row stretch]]}]
    return [dict create where $where value $value margin $amount relative $relative \
        met [expr {$amount >= 0}] stretch $stretch]
}

# Check that the worst of each row agrees with the figure of the sign-off report
proc ::ilot::results::check_figures {file report rows judged {suffixes {{}}}} {
    foreach row $rows {
        set name [dict get $row name]
        set figure [dict get $report figures [figure_key $report $name $suffixes]]
        set value [dict get $judged $name value]
        if {abs($value - $figure) > 1e-6 * max(abs($figure), 1e-12)} {
            fail $file "gives the worst of '$name' as $value at [dict get $judged $name where], but the report has $figure,\
                so the two come from different runs"
        }
    }
}

# Return the short git commit of a project and whether its tree has local changes
proc ::ilot::results::commit {project} {
    if {[catch {exec git -C $project rev-parse --short HEAD 2>@1} hash]} {
        fail $project "git can't name the commit ([lindex [split $hash \n] 0])"
    }
    if {[catch {exec git -C $project status --porcelain 2>@1} status]} {
        fail $project "git can't list the local changes ([lindex [split $status \n] 0])"
    }
    return [list $hash [expr {[string trim $status] ne ""}]]
}

# Return the inputs of the sign-off run that changed since, each as "path (why)" with the path inside quote
proc ::ilot::results::changed_inputs {report root {quote ""}} {
    set changed {}
    if {![dict exists $report inputs]} {
        return $changed
    }
    dict for {path hash} [dict get $report inputs] {
        set file [file join $root $path]
        if {![file isfile $file]} {
            lappend changed "$quote$path$quote (gone)"
        } elseif {[catch {exec sha256sum $file 2>@1} line] || [lindex $line 0] ne $hash} {
            lappend changed "$quote$path$quote (changed)"
        }
    }
    return $changed
}

# Decks

# Return a bench deck's body with lines added at the end of its control block
proc ::ilot::results::append_control {file body lines} {
    set all [split $body \n]
    set ends [lsearch -all -exact [lmap line $all {string tolower [string trim $line]}] .endc]
    if {[llength $ends] == 0} {
        fail $file "has no .control block to add the data output to"
    }
    set added [concat {{set wr_singlescale} {set wr_vecnames}} $lines]
    return [join [linsert $all [lindex $ends end] {*}$added] \n]
}

# Plots

# Run gnuplot on a script written next to its image, and check the image
proc ::ilot::results::gnuplot {image script {size 800,560}} {
    variable most_bytes
    if {[auto_execok gnuplot] eq ""} {
        fail $image "gnuplot is not on PATH (bash .ci/install installs gnuplot-nox)"
    }
    set file [file rootname $image].gp
    set text "set terminal pngcairo size $size font 'sans,10' noenhanced\nset output [quoted $image]\n$script\nunset output\n"
    ::ilot::xschem::write_file $file $text
    file delete -force $image
    if {[catch {exec gnuplot $file 2>@1} message]} {
        set lines [lsearch -all -inline -not [split [string trim $message] \n] "child process exited abnormally"]
        fail $file "gnuplot failed ([string trim [lindex $lines end]])"
    }
    if {![file isfile $image] || [file size $image] == 0} {
        fail $image "gnuplot wrote no image"
    }
    if {[file size $image] >= $most_bytes} {
        fail $image "is [file size $image] bytes, over the $most_bytes bytes that a plot may take"
    }
    return $image
}

# Return a gnuplot string
proc ::ilot::results::quoted {text} {
    return '[string map {' ''} $text]'
}

# Text

# Return a number in four significant digits
proc ::ilot::results::number {value} {
    return [format %.4g $value]
}

# Return a list as words joined by commas and a last "and"
proc ::ilot::results::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Return a value with its unit as the datasheet writes it
proc ::ilot::results::with_unit {value unit} {
    variable units
    set shown [expr {[dict exists $units $unit] ? [dict get $units $unit] : $unit}]
    if {$shown eq "°"} {
        return "[number $value]°"
    }
    return "[number $value] $shown"
}

# Return a row's limit as text
proc ::ilot::results::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[number [dict get $row min]] to [with_unit [dict get $row max] $unit]"
    }
    if {[dict exists $row min]} {
        return "≥ [with_unit [dict get $row min] $unit]"
    }
    return "≤ [with_unit [dict get $row max] $unit]"
}

# Datasheet

# Return whether the sign-off configuration of a block gives its cell a layout
#
# A block without a configuration, or one that can't be read, counts as having a
# layout, so only a sign-off run of its extracted layout goes into doc/datasheets.
proc ::ilot::results::has_layout {project block} {
    set file [file join $project signoff $block.toml]
    if {![file isfile $file] || [catch {::ilot::limits::read $file} config] || ![dict exists $config cell]} {
        return 1
    }
    foreach cell [dict get $config cell] {
        if {[dict exists $cell name] && [dict get $cell name] eq $block} {
            return [expr {[dict exists $cell layout] && [string trim [dict get $cell layout]] ne ""}]
        }
    }
    return 1
}

# Return where the datasheet of a run goes, as {folder page reason}
#
# origin is signoff or bench, and netlists the kinds of netlist that the run judged
# its rows on (layout, schematic). Only a sign-off run of the extracted layout, or
# of the schematic of a block that has no layout, goes into doc/datasheets under
# root, where the committed datasheets are. Any other run's datasheet goes into the
# build folder as datasheet.md, with its plots beside it, and reason says why.
proc ::ilot::results::place {root build block origin netlists layout} {
    if {$origin eq "signoff" && ([lsort -unique $netlists] eq "layout" || !$layout)} {
        return [list [file join $root doc datasheets] $block.md ""]
    }
    if {$origin eq "signoff"} {
        set kinds [lmap kind [lsort -unique $netlists] {expr {$kind eq "layout" ? "the extracted layout" : "the $kind"}}]
        set reason "the sign-off run judged its rows on [series $kinds], not on the extracted layout alone"
    } else {
        set reason "its figures come from a bench run, not from a sign-off run"
    }
    return [list $build datasheet.md $reason]
}

# Put the plots and then the page into a folder, print what was written and from what, and return the page
#
# Each file is copied beside its place first and then renamed into it, so a copy
# that fails leaves the old datasheet whole. The line printed last says where the
# page went and why.
proc ::ilot::results::publish {folder name text images said} {
    file mkdir $folder
    foreach image $images {
        file copy -force $image [file join $folder [file tail $image].partial[pid]]
    }
    set page [file join $folder $name]
    ::ilot::xschem::write_file $page.partial[pid] $text
    foreach image $images {
        file rename -force [file join $folder [file tail $image].partial[pid]] [file join $folder [file tail $image]]
    }
    file rename -force $page.partial[pid] $page
    puts "datasheet: wrote [::ilot::bench::shown $page] and [llength $images] plots$said"
    flush stdout
    return $page
}
