# Guard-ring check

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib guard_ring.tcl]
set cases [file join $root tests cases guard_ring]

# Run the check on a case and return its result or message
proc ring {name} {
    set status [catch {::ilot::guard_ring::check [file join $::cases $name.mag] vss} result]
    return [list $status [string map [list $::cases/ {}] $result]]
}

test guard_ring-1.1 {a closed, contacted and labelled ring passes} -body {
    ring closed
} -result {0 {1 5}}

test guard_ring-2.1 {a ring open on one side fails} -body {
    ring open
} -result {1 {open.mag: the guard ring does not enclose the device shape at 40 40 60 60}}

test guard_ring-2.2 {a slit of one unit opens the ring} -body {
    ring slit
} -result {1 {slit.mag: the guard ring does not enclose the device shape at 40 40 60 60}}

test guard_ring-2.3 {a device outside a closed ring fails} -body {
    ring outside
} -result {1 {outside.mag: the guard ring does not enclose the device shape at 120 40 140 60}}

test guard_ring-2.4 {a ring without a contact fails} -body {
    ring nocontact
} -result {1 {nocontact.mag: the guard ring has no contact}}

test guard_ring-2.5 {a ring without the net's label fails} -body {
    ring unlabelled
} -result {1 {unlabelled.mag: no metal1 label 'vss' lies on the guard ring}}

test guard_ring-2.6 {a label off the ring does not count} -body {
    ring offring
} -result {1 {offring.mag: no metal1 label 'vss' lies on the guard ring}}

test guard_ring-2.7 {a cell with no device fails} -body {
    ring nodevice
} -result {1 {nodevice.mag: no device to guard}}

test guard_ring-3.1 {a missing layout fails} -body {
    ring absent
} -result {1 {absent.mag: no such layout}}

test guard_ring-3.2 {a garbled rectangle fails} -body {
    ring garbled
} -result {1 {garbled.mag:6: garbled rectangle 'rect 40 40 sixty 60'}}

test guard_ring-3.3 {a cell with subcells fails} -body {
    ring hierarchical
} -result {1 {hierarchical.mag:4: the cell is not flat (it uses a subcell)}}

test guard_ring-3.4 {a truncated file fails} -body {
    ring truncated
} -result {1 {truncated.mag: ends without '<< end >>'}}

finish
