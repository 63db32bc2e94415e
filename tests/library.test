# Library check of several blocks' GDS

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib library.tcl]
set python [::ilot::library::python]
set script [file join $root lib library.py]
set maker [file join $root tests cases library make_gds.py]
set scratch [makeDirectory library]

# Write a test GDS into the scratch folder and return its path
proc gds {name args} {
    set file [file join $::scratch $name.gds]
    exec $::python $::maker $file {*}$args
    return $file
}

# Run library.py and return its exit status, its standard output and then its standard error
# Read the two streams apart, because their order in one pipe depends on Python's buffering.
proc library {out args} {
    set errors [file join $::scratch stderr.txt]
    set status [catch {exec $::python $::script [file join $::scratch $out] {*}$args 2> $errors} output]
    regsub {\n?child process exited abnormally$} $output {} output
    set errors [string trim [slurp $errors]]
    return [list $status [string trim [join [list $output $errors] \n]]]
}

# Run ilot.tcl and return its exit status and output
proc ilot {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root ilot.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Make a build folder of one chip prefix holding a given GDS as its block's layout
proc build_with {name prefix gds} {
    set build [file join $::scratch $name]
    file mkdir [file join $build layout]
    set sizing [slurp [file join $::root tests cases rx_icmfb_pair.sizing.tcl]]
    spill [file join $build sizing.tcl] [string map [list rx_ ${prefix}_ "prefix rx" "prefix $prefix"] $sizing]
    if {$gds ne ""} {
        file copy $gds [file join $build layout ${prefix}_icmfb.gds]
    }
    return $build
}

# Run a script with PYTHON_EXE set to another interpreter
proc with_python {interpreter script} {
    set saved [array get ::env PYTHON_EXE]
    set ::env(PYTHON_EXE) $interpreter
    try {
        uplevel 1 $script
    } finally {
        unset ::env(PYTHON_EXE)
        array set ::env $saved
    }
}

# List the cells of a GDS with the shape count of each
proc cells_of {file} {
    exec $::python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
    print(cell.name, sum(cell.shapes(layer).size() for layer in layout.layer_indexes()))
} $file
}

puts "writing the test GDS files"
set rx [gds rx --top rx_icmfb --child rx_icmfb_pair]
set lrx [gds lrx --top lrx_icmfb --child lrx_icmfb_pair]
set one [gds one --top rx_one --child rx_icmfb_pair]
set moved [gds moved --top rx_two --child rx_icmfb_pair --shift 1]
set placed [gds placed --top rx_icmfb --child rx_icmfb_pair --place 1]
set pitch [gds pitch --top rx_icmfb --child rx_icmfb_pair --pitch 3001]
set bare [gds bare --top rx_icmfb --child icmfb_pair]
set crossed [gds crossed --top lrx_icmfb --child rx_icmfb_pair]
set reverse [gds reverse --top rx_icmfb --child lrx_icmfb_pair]
set tops [gds tops --top rx_icmfb --child rx_icmfb_pair --second-top rx_spare]
set twice [gds twice --top rx_icmfb --child rx_icmfb_pair --repeat-child]
set ghost [gds ghost --top rx_icmfb --child rx_icmfb_pair --ghost-child]
set coarse [gds coarse --top rx_three --child rx_three_pair --dbu 0.005]
set empty [spill [file join $scratch empty.gds] ""]
set garbled [spill [file join $scratch garbled.gds] "HEADER 600 BGNLIB rx_icmfb\n"]
set cif [spill [file join $scratch cif.gds] "L 1;\nB 10 10 5 5;\nE\n"]

# Cut the first GDS short inside a record
set channel [open $rx rb]
set bytes [read $channel 301]
close $channel
set truncated [file join $scratch truncated.gds]
set channel [open $truncated wb]
puts -nonewline $channel $bytes
close $channel

puts "checking blocks that merge"

test library-1.1 {two chips' blocks merge through ilot.tcl} -body {
    lassign [ilot check library [file join $scratch merged.gds] [build_with rx_build rx $rx] [build_with lrx_build lrx $lrx]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {library: 4 cells from 2 blocks, no name twice with different contents}}

test library-1.2 {the merged library holds the union of the cells} -body {
    cells_of [file join $scratch merged.gds]
} -result "lrx_icmfb 2\nlrx_icmfb_pair 4\nrx_icmfb 2\nrx_icmfb_pair 4"

test library-1.3 {a shared cell of the same contents passes and is written once} -body {
    lassign [library shared.gds rx=$rx rx=$one] status output
    list $status [lindex [split $output \n] end] [cells_of [file join $scratch shared.gds]]
} -result [list 0 {library: 3 cells from 2 blocks, no name twice with different contents} "rx_icmfb 2\nrx_icmfb_pair 4\nrx_one 2"]

test library-1.4 {each input is reported with its cells and top cell} -body {
    lindex [library single.gds rx=$rx] 1
} -match glob -result "rx: *rx.gds: 2 cells, top cell rx_icmfb\nlibrary: 2 cells from 1 block, no name twice with different contents"

puts "checking cell names against the chip prefix"

test library-2.1 {a cell without its prefix fails naming it} -body {
    library out.gds rx=$bare
} -match glob -result {1 {library: *bare.gds: cell icmfb_pair does not start with rx_}}

test library-2.2 {an rx cell in an lrx block fails through ilot.tcl} -body {
    ilot check library [file join $scratch out.gds] [build_with rx_good rx $rx] [build_with lrx_crossed lrx $crossed]
} -match glob -result {1 {rx: *rx_good/layout/rx_icmfb.gds: 2 cells, top cell rx_icmfb
ilot: library: *lrx_crossed/layout/lrx_icmfb.gds: cell rx_icmfb_pair does not start with lrx_}}

test library-2.3 {an lrx cell in an rx block fails} -body {
    library out.gds rx=$reverse
} -match glob -result {1 {library: *reverse.gds: cell lrx_icmfb_pair does not start with rx_}}

puts "checking shared cells of other contents"

test library-3.1 {a box moved by one unit fails naming the cell} -body {
    library out.gds rx=$one rx=$moved
} -match glob -result {1 {*library: *moved.gds: cell rx_icmfb_pair differs from the one in *one.gds (layer 66/20 polygon (901,-200;*) is not in *one.gds)}}

test library-3.2 {a box moved by one unit fails in the other order too} -body {
    library out.gds rx=$moved rx=$one
} -match glob -result {1 {*library: *one.gds: cell rx_icmfb_pair differs from the one in *moved.gds (layer 66/20 polygon (900,-200;*) is not in *moved.gds)}}

test library-3.3 {an instance moved by one unit fails naming its parent} -body {
    library out.gds rx=$rx rx=$placed
} -match glob -result {1 {*library: *placed.gds: cell rx_icmfb differs from the one in *rx.gds (instance of rx_icmfb_pair at 1,1000 is not in *rx.gds)}}

test library-3.4 {an array pitch one unit wider fails} -body {
    library out.gds rx=$pitch rx=$rx
} -match glob -result {1 {*library: *rx.gds: cell rx_icmfb differs from the one in *pitch.gds (instance of rx_icmfb_pair at 0,4000 is not in *pitch.gds)}}

test library-3.5 {a different database unit fails} -body {
    library out.gds rx=$rx rx=$coarse
} -match glob -result {1 {*library: *coarse.gds: database unit 0.005 um differs from 0.001 um of *rx.gds}}

test library-3.6 {a failed check leaves no library behind} -body {
    file exists [file join $scratch out.gds]
} -result 0

puts "checking missing and broken inputs"

test library-4.1 {a missing GDS fails} -body {
    library out.gds rx=[file join $scratch absent.gds]
} -match glob -result {1 {library: *absent.gds: no such GDS}}

test library-4.2 {a build without its GDS fails through ilot.tcl} -body {
    ilot check library [file join $scratch out.gds] [build_with rx_bare rx ""]
} -match glob -result {1 {ilot: *rx_bare/layout/rx_icmfb.gds: no such GDS of rx_icmfb}}

test library-4.3 {a missing build fails through ilot.tcl} -body {
    ilot check library [file join $scratch out.gds] [file join $scratch absent_build]
} -match glob -result {1 {ilot: *absent_build: no such build}}

test library-4.4 {an empty file fails} -body {
    library out.gds rx=$empty
} -match glob -result {1 {library: *empty.gds: is empty}}

test library-4.5 {a garbled file fails} -body {
    library out.gds rx=$garbled
} -match glob -result {1 {library: *garbled.gds: does not begin with a GDS header record}}

test library-4.6 {a truncated GDS fails} -body {
    library out.gds rx=$truncated
} -match glob -result {1 {library: *truncated.gds: is not a readable GDS (Unexpected end-of-file*)}}

test library-4.7 {a CIF file under a GDS name fails} -body {
    library out.gds rx=$cif
} -match glob -result {1 {library: *cif.gds: does not begin with a GDS header record}}

test library-4.8 {a GDS that defines a cell twice fails} -body {
    library out.gds rx=$twice
} -match glob -result {1 {library: *twice.gds: is not a readable GDS (A cell with name rx_icmfb_pair already exists*)}}

test library-4.9 {a GDS that places a cell it does not define fails} -body {
    library out.gds rx=$ghost
} -match glob -result {1 {library: *ghost.gds: cell rx_icmfb_pair is placed but not defined}}

test library-4.10 {a GDS with two top cells fails} -body {
    library out.gds rx=$tops
} -match glob -result {1 {library: *tops.gds: has 2 top cells (rx_icmfb rx_spare), not one}}

test library-4.11 {the same GDS given twice fails} -body {
    library out.gds rx=$rx rx=$rx
} -match glob -result {1 {rx: *rx.gds: 2 cells, top cell rx_icmfb
library: *rx.gds: is given twice}}

test library-4.12 {an output that is also an input fails} -body {
    library rx.gds rx=$rx
} -match glob -result {1 {library: *rx.gds: is also the output}}

puts "checking the command line"

test library-5.1 {check library without a build fails with the usage} -body {
    ilot check library [file join $scratch out.gds]
} -match glob -result {1 {ilot: usage: tclsh ilot.tcl check sizing FILE | * | check library OUT.gds build/A ?build/B ...?*}}

test library-5.2 {an interpreter without klayout fails} -body {
    set wrapper [spill [file join $scratch bare_python] "#!/bin/sh\nexec [list $python] -S \"\$@\"\n"]
    file attributes $wrapper -permissions 0755
    with_python $wrapper {
        ilot check library [file join $scratch out.gds] [build_with rx_python rx $rx]
    }
} -match glob -result {1 {ilot: *bare_python: cannot import klayout (ModuleNotFoundError: No module named 'klayout')}}

test library-5.3 {a missing interpreter fails} -body {
    with_python [file join $scratch absent_python] {
        ilot check library [file join $scratch out.gds] [build_with rx_absent_python rx $rx]
    }
} -match glob -result {1 {ilot: *absent_python: cannot import klayout (couldn't execute *)}}

finish
