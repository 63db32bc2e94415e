# Lookup tables

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib lut.tcl]

set luts [file join $root luts]
set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5
set hand [file join $root tests cases lut]
set hand_text [slurp [file join $hand $nfet tt.lut]]
set scratch [makeDirectory lut_scratch]
set ::ilot::lut::runs [file join $scratch runs]

# Return a fresh empty folder in the scratch folder
set folders 0
proc fresh_folder {} {
    set dir [file join $::scratch folder_[incr ::folders]]
    file mkdir $dir
    return $dir
}

# Write a table into a fresh folder under the given device and corner and return the folder
proc table_folder {text {corner tt} {device nfet_g5v0d10v5}} {
    set dir [fresh_folder]
    file mkdir [file join $dir $device]
    spill [file join $dir $device $corner.lut] $text
    return $dir
}

# Return the hand-made table with one line replaced
proc hand_with {old new} {
    set lines [split $::hand_text \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "the hand-made table has no line '$old'"
    }
    return [join [lreplace $lines $index $index {*}$new] \n]
}

# Tell whether two numbers agree to a relative tolerance
proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

# Run ilot.tcl and return its exit status and output
proc ilot {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root ilot.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Run one ngspice operating point of an nfet finger and return gm, id and gds
proc nfet_op {l vgs vds vsb} {
    set dir [fresh_folder]
    set device @m.xl0.msky130_fd_pr__nfet_g5v0d10v5
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    spill [file join $dir .spiceinit] "set ngbehavior=hsa\n"
    spill [file join $dir op.sp] [join [list \
        "* Operating point of one nfet finger" \
        ".lib $models tt" \
        "vg g 0 $vgs" "vd d 0 $vds" "vb b 0 [expr {-$vsb}]" \
        "xl0 d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=$::ilot::lut::width l=$l $::ilot::lut::finger" \
        .control op "print $device\[gm\] $device\[id\] $device\[gds\]" .endc .end] \n]\n
    set here [pwd]
    cd $dir
    try {
        set output [exec ngspice -b op.sp 2>@1]
    } finally {
        cd $here
    }
    set values {}
    foreach quantity {gm id gds} {
        if {![regexp "\\\[$quantity\\\] = (\\S+)" $output -> value]} {
            error "ngspice printed no $quantity:\n$output"
        }
        lappend values $value
    }
    return $values
}

# Put a fake ngspice first on PATH that answers -v and runs the given shell body otherwise
proc fake_ngspice {body} {
    set bin [fresh_folder]
    set script [file join $bin ngspice]
    spill $script "#!/bin/sh\nif \[ \"\$1\" = -v \]; then echo '** ngspice-45 : fake'; exit 0; fi\n$body\n"
    file attributes $script -permissions 0755
    set ::saved_path $::env(PATH)
    set ::env(PATH) $bin:$::env(PATH)
}

# Take the fake ngspice off PATH
proc real_ngspice {} {
    set ::env(PATH) $::saved_path
}

# Return the text of a sweep output for one length, with an edit script applied to its rows
proc sweep_text {{edit {set rows}}} {
    set header [list v-sweep {*}[::ilot::lut::vectors $::nfet 1.2]]
    set rows {}
    foreach vgs [::ilot::lut::vgs_grid] {
        lappend rows [list $vgs 1e-6 1e-5 1e-7 2e-15 1e-16 1e-15 -1e-18 0.8 0.2]
    }
    set rows [apply [list rows $edit] $rows]
    return [join [list $header {*}$rows] \n]\n
}

# Return the text of a mismatch sweep output for one length, the samples 5 % either side of 1 uA at a gm of 10 uS
proc sample_text {{edit {set rows}}} {
    set header [list v-sweep {*}[::ilot::lut::sample_vectors $::nfet 1.2]]
    set rows {}
    foreach vgs [::ilot::lut::vgs_grid] {
        set row [list $vgs]
        for {set sample 0} {$sample < $::ilot::lut::samples} {incr sample} {
            lappend row [expr {$sample % 2 ? 1.05e-6 : 0.95e-6}] 1e-5
        }
        lappend rows $row
    }
    set rows [apply [list rows $edit] $rows]
    return [join [list $header {*}$rows] \n]\n
}

# Return the same sweep rows at every vsb and vds of the grid
proc grid_sweeps {rows} {
    set sweeps [dict create]
    for {set vsb_index 0} {$vsb_index < [llength $::ilot::lut::vsb_grid]} {incr vsb_index} {
        for {set vds_index 0} {$vds_index < [llength $::ilot::lut::vds_grid]} {incr vds_index} {
            dict set sweeps $vsb_index $vds_index $rows
        }
    }
    return $sweeps
}

# Write the sweep outputs of one length at one temperature into a fresh folder, the nominal ones and, unless told, the mismatch ones
proc sweep_outputs {{sets {nominal mismatch}}} {
    set dir [fresh_folder]
    for {set vsb_index 0} {$vsb_index < [llength $::ilot::lut::vsb_grid]} {incr vsb_index} {
        for {set vds_index 0} {$vds_index < [llength $::ilot::lut::vds_grid]} {incr vds_index} {
            foreach set $sets {
                set text [expr {$set eq "mismatch" ? [sample_text] : [sweep_text]}]
                spill [file join $dir [::ilot::lut::data_name 0 $vsb_index $vds_index $set]] $text
            }
        }
    }
    return $dir
}

# Reader against the simulator

test lut-1.1 {the committed nfet table agrees with a direct operating point between grid voltages} -body {
    set table [::ilot::lut::load $luts $nfet tt]
    set point [::ilot::lut::at $table 1.2 1.025 0.65 0]
    puts "  running ngspice at l 1.2 vgs 1.025 vds 0.65 vsb 0"
    lassign [nfet_op 1.2 1.025 0.65 0] gm id gds
    set errors [list \
        [expr {[dict get $point gm_id] / ($gm / $id) - 1}] \
        [expr {[dict get $point id_w] / ($id / $::ilot::lut::width) - 1}] \
        [expr {[dict get $point gm_gds] / ($gm / $gds) - 1}]]
    puts [format "  table against ngspice: gm/ID %+.2f %%, ID/W %+.2f %%, gm/gds %+.2f %%" \
        {*}[lmap error $errors {expr {100 * $error}}]]
    lmap error $errors {expr {abs($error) < 0.03}}
} -result {1 1 1}

test lut-1.1b {between two vsb planes the table stays close to a direct operating point} -body {
    set table [::ilot::lut::load $luts $nfet tt]
    set point [::ilot::lut::at $table 1.2 1.025 0.65 0.6]
    puts "  running ngspice at l 1.2 vgs 1.025 vds 0.65 vsb 0.6"
    lassign [nfet_op 1.2 1.025 0.65 0.6] gm id gds
    set errors [list \
        [expr {[dict get $point gm_id] / ($gm / $id) - 1}] \
        [expr {[dict get $point id_w] / ($id / $::ilot::lut::width) - 1}]]
    puts [format "  table against ngspice: gm/ID %+.2f %%, ID/W %+.2f %%" {*}[lmap error $errors {expr {100 * $error}}]]
    list [expr {abs([lindex $errors 0]) < 0.03}] [expr {abs([lindex $errors 1]) < 0.06}]
} -result {1 1}

test lut-1.2 {every committed table loads and names its own corner and device} -body {
    set loaded {}
    foreach device [list $nfet $pfet] {
        foreach corner {tt ss_hot ss_cold ff_hot ff_cold} {
            set table [::ilot::lut::load $luts $device $corner]
            lappend loaded [expr {[dict size [dict get $table points]] / [llength [::ilot::lut::lengths $table]]}]
        }
    }
    lsort -unique $loaded
} -result [expr {39 * [llength $::ilot::lut::vds_grid] * [llength $::ilot::lut::vsb_grid]}]

test lut-1.3 {the committed grid is the build grid, with the PMOS's extra 2 um length} -body {
    set table [::ilot::lut::load $luts $pfet ss_cold]
    list [::ilot::lut::lengths [::ilot::lut::load $luts $nfet tt]] [::ilot::lut::lengths $table] \
        [dict get $table vgs] [dict get $table vds] [dict get $table vsb]
} -result [list {0.5 0.8 1.2} {0.5 0.8 1.2 2.0} [lmap value [::ilot::lut::vgs_grid] {expr {double($value)}}] \
    [lmap value $::ilot::lut::vds_grid {expr {double($value)}}] [lmap value $::ilot::lut::vsb_grid {expr {double($value)}}]]

test lut-1.4 {the hot and cold tables of one process differ} -body {
    set hot [::ilot::lut::at [::ilot::lut::load $luts $nfet ss_hot] 1.2 0.8 1.2 0]
    set cold [::ilot::lut::at [::ilot::lut::load $luts $nfet ss_cold] 1.2 0.8 1.2 0]
    expr {[dict get $hot vth] < [dict get $cold vth] && [dict get $hot id_w] > [dict get $cold id_w]}
} -result 1

test lut-1.5 {the nfet mismatch at the pair study's bias agrees with the study} -body {
    set table [::ilot::lut::load $luts $nfet tt]
    set point [::ilot::lut::at $table 1.2 0.8 1.2 0]

    # The study's 5.46 mV is the sigma of a pair difference, so one device has 1/sqrt(2) of it
    set study [expr {5.46e-3 / sqrt(2)}]
    set ratio [expr {[dict get $point svgs] / $study}]
    puts [format "  svgs at w 4 l 1.2 vgs 0.8 vds 1.2: table %.2f mV, pair study %.2f mV, ratio %.2f" \
        [expr {1e3 * [dict get $point svgs]}] [expr {1e3 * $study}] $ratio]
    expr {$ratio > 0.7 && $ratio < 1.4}
} -result 1

test lut-1.6 {svgs is sid times ID over gm of the same row} -body {
    set table [::ilot::lut::load $luts $nfet tt]
    set point [::ilot::lut::at $table 0.5 0.9 1.2 0.8]
    set current [expr {[dict get $point id_w] * $::ilot::lut::width}]
    set gm [expr {[dict get $point gm_id] * $current}]
    set derived [expr {[dict get $point sid] * $current / $gm}]
    puts [format "  nfet l 0.5 vgs 0.9 vds 1.2 vsb 0.8: svgs %.4f mV, sid ID/gm %.4f mV" \
        [expr {1e3 * [dict get $point svgs]}] [expr {1e3 * $derived}]]
    near [dict get $point svgs] $derived 0.01
} -result 1

test lut-1.7 {every committed table has a positive mismatch at every point} -body {
    set bad {}
    foreach device [list $nfet $pfet] {
        foreach corner {tt ss_hot ss_cold ff_hot ff_cold} {
            dict for {key values} [dict get [::ilot::lut::load $luts $device $corner] points] {
                lassign [lrange $values end-1 end] sid svgs
                if {!($sid > 0 && $sid < 1 && $svgs > 1e-3 && $svgs < 0.05)} {
                    lappend bad "$device $corner $key: sid $sid svgs $svgs"
                }
            }
        }
    }
    set point [::ilot::lut::at [::ilot::lut::load $luts $pfet tt] 1.2 1.25 0.5 0]
    puts [format "  pfet tt l 1.2 vsg 1.25 vsd 0.5 vbs 0: sid %.4f, svgs %.3f mV" [dict get $point sid] \
        [expr {1e3 * [dict get $point svgs]}]]
    set bad
} -result {}

# Faulty tables

test lut-2.1 {a missing table fails with its name} -body {
    ::ilot::lut::load [fresh_folder] $nfet tt
} -returnCodes error -match glob -result {*/nfet_g5v0d10v5/tt.lut: no such lookup table}

test lut-2.2 {a bad number fails with its line and column} -body {
    ::ilot::lut::load [table_folder [hand_with {1 0.6 0.5 0 1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871} \
        {{1 0.6 0.5 0 1.0x5e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871}}]] $nfet tt
} -returnCodes error -match glob -result {*/tt.lut: line 12 column id_w: '1.0x5e-07' is not a number}

test lut-2.3 {a short row fails with its line} -body {
    ::ilot::lut::load [table_folder [hand_with {1 0.6 0.5 0 1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871} \
        {{1 0.6 0.5 0 1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06}}]] $nfet tt
} -returnCodes error -match glob -result {*/tt.lut: line 12 holds 12 values, not 13}

test lut-2.4 {a missing row fails as an incomplete grid} -body {
    ::ilot::lut::load [table_folder [hand_with {1 0.6 0.5 0 1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871} {}]] $nfet tt
} -returnCodes error -match glob -result {*/tt.lut: incomplete grid, 39 of 40 points, no row at l 1.0 vgs 0.6 vds 0.5 vsb 0.0}

test lut-2.5 {a repeated point fails} -body {
    ::ilot::lut::load [table_folder [hand_with {1 0.6 0.5 0 1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871} \
        {{1 0.4 0.5 0 1.05e-08 20.5 51 1.4e-15 5e-16 0.7 0.1 0.1 0.004878}}]] $nfet tt
} -returnCodes error -match glob -result {*/tt.lut: line 12 repeats the point l 1.0 vgs 0.4 vds 0.5 vsb 0.0}

test lut-2.6 {a copy of ss_hot named ss_cold fails} -body {
    ::ilot::lut::load [table_folder [slurp [file join $luts $nfet ss_hot.lut]] ss_cold] $nfet ss_cold
} -returnCodes error -match glob -result {*/nfet_g5v0d10v5/ss_cold.lut: header names corner ss_hot, not ss_cold}

test lut-2.7 {a table of the other device fails} -body {
    ::ilot::lut::load [table_folder [slurp [file join $luts $pfet tt.lut]]] $nfet tt
} -returnCodes error -match glob -result {*/nfet_g5v0d10v5/tt.lut: header names device pfet_g5v0d10v5, not nfet_g5v0d10v5}

test lut-2.8 {a header without a corner line fails} -body {
    ::ilot::lut::load [table_folder [hand_with {# corner: tt} {}]] $nfet tt
} -returnCodes error -match glob -result {*/tt.lut: has no corner line in its header}

test lut-2.9 {a column line in another order fails} -body {
    ::ilot::lut::load [table_folder [hand_with {l vgs vds vsb id_w gm_id gm_gds cgg_w cdd_w vth vdsat sid svgs} \
        {{l vgs vds vsb id_w gm_id gm_gds cgg_w cdd_w vth vdsat svgs sid}}]] $nfet tt
} -returnCodes error -match glob -result {*/tt.lut: line 9 names the columns 'l vgs * svgs sid', not 'l vgs * sid svgs'}

test lut-2.10 {an empty table fails} -body {
    ::ilot::lut::load [table_folder ""] $nfet tt
} -returnCodes error -match glob -result {*/tt.lut: has no corner line in its header}

test lut-2.11 {a table with a header and no rows fails} -body {
    ::ilot::lut::load [table_folder [join [lrange [split $hand_text \n] 0 8] \n]\n] $nfet tt
} -returnCodes error -match glob -result {*/tt.lut: holds no rows}

test lut-2.12 {a table without the mismatch columns fails and names them} -body {
    set lines {}
    foreach line [split [string trimright $hand_text \n] \n] {
        lappend lines [expr {[string match #* $line] ? $line : [join [lrange $line 0 end-2]]}]
    }
    ::ilot::lut::load [table_folder [join $lines \n]\n] $nfet tt
} -returnCodes error -match glob -result {*/tt.lut: line 9 lacks the columns sid, svgs, rebuild the table with lut build}

test lut-2.13 {a row value of 1e300 or more fails, one just under reads} -body {
    set under [hand_with {1 0.6 0.5 0 1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871} \
        {{1 0.6 0.5 0 1.05e-07 15.5 9.9e299 1.6e-15 5e-16 0.7 0.15 0.06 0.003871}}]
    set point [::ilot::lut::at [::ilot::lut::load [table_folder $under] $nfet tt] 1 0.6 0.5 0]
    set results [list [dict get $point gm_gds]]
    foreach value {1e300 -1e300} {
        catch {::ilot::lut::load [table_folder [string map [list 9.9e299 $value] $under]] $nfet tt} message
        lappend results [string match "*/tt.lut: line 12 column gm_gds: '$value' is not a number" $message]
    }
    set results
} -result {9.9e+299 1 1}

# Interpolation

set hand_table [::ilot::lut::load $hand $nfet tt]

test lut-3.1 {lengths lists the grid lengths} -body {
    ::ilot::lut::lengths $hand_table
} -result {1.0 2.0}

test lut-3.2 {at a grid point returns the row exactly} -body {
    set point [::ilot::lut::at $hand_table 1 0.6 0.5 0]
    set row {1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871}
    lmap quantity $::ilot::lut::quantities value $row {expr {[dict get $point $quantity] == $value}}
} -result {1 1 1 1 1 1 1 1 1}

test lut-3.3 {at the far corner of the grid returns the last row exactly} -body {
    set point [::ilot::lut::at $hand_table 2 1.0 1.5 1]
    set row [lrange [lindex [split [string trim $hand_text] \n] end] 4 end]
    lmap quantity $::ilot::lut::quantities value $row {expr {[dict get $point $quantity] == $value}}
} -result {1 1 1 1 1 1 1 1 1}

test lut-3.4 {at halfway between two gate voltages returns the mean, and the geometric mean of the current} -body {
    set point [::ilot::lut::at $hand_table 1 0.5 0.5 0]
    set low {1.05e-08 20.5 51 1.4e-15 5e-16 0.7 0.1 0.1 0.004878}
    set high {1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871}
    lmap quantity $::ilot::lut::quantities a $low b $high {
        near [dict get $point $quantity] [expr {$quantity eq "id_w" ? sqrt($a * $b) : ($a + $b) / 2}]
    }
} -result {1 1 1 1 1 1 1 1 1}

test lut-3.5 {at halfway in vds on a vsb plane returns the mean of two rows} -body {
    set point [::ilot::lut::at $hand_table 1 0.6 1.0 0]
    set low {1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871}
    set high {1.15e-07 16.5 151 1.6e-15 5e-16 0.7 0.15 0.066 0.004}
    lmap quantity $::ilot::lut::quantities a $low b $high {
        near [dict get $point $quantity] [expr {$quantity eq "id_w" ? sqrt($a * $b) : ($a + $b) / 2}]
    }
} -result {1 1 1 1 1 1 1 1 1}

test lut-3.6 {at echoes the point it was asked for} -body {
    set point [::ilot::lut::at $hand_table 2 0.5 1.0 0.5]
    lmap key {l vgs vds vsb} {dict get $point $key}
} -result {2.0 0.5 1.0 0.5}

test lut-3.7 {at just outside the grid fails on each side of each axis} -body {
    set failures {}
    foreach {vgs vds vsb} {0.19 0.5 0  1.01 0.5 0  0.6 0.49 0  0.6 1.51 0  0.6 0.5 -0.01  0.6 0.5 1.01} {
        catch {::ilot::lut::at $hand_table 1 $vgs $vds $vsb} message
        lappend failures [regexp {tt.lut: (vgs|vds|vsb) \S+ is outside the table} $message]
    }
    set failures
} -result {1 1 1 1 1 1}

test lut-3.8 {at a length off the grid fails} -body {
    ::ilot::lut::at $hand_table 1.5 0.6 0.5 0
} -returnCodes error -match glob -result {*/tt.lut: length 1.5 is not on the grid (1.0, 2.0)}

test lut-3.9 {at a voltage that is not a number fails} -body {
    ::ilot::lut::at $hand_table 1 0.6 high 0
} -returnCodes error -result {vds 'high' is not a number}

# Cross-lookups

test lut-4.1 {vgs_for_gm_id takes the strong-inversion answer of two} -body {
    set point [::ilot::lut::vgs_for_gm_id $hand_table 1 13 0.5 0]
    list [near [dict get $point vgs] 0.7 1e-9] [near [dict get $point gm_id] 13 1e-9]
} -result {1 1}

test lut-4.2 {vgs_for_gm_id between two drain voltages} -body {
    set point [::ilot::lut::vgs_for_gm_id $hand_table 1 13.5 1.0 0]
    list [near [dict get $point vgs] 0.7 1e-9] [near [dict get $point gm_id] 13.5 1e-9]
} -result {1 1}

test lut-4.3 {vgs_for_gm_id at the maximum returns its gate voltage} -body {
    dict get [::ilot::lut::vgs_for_gm_id $hand_table 1 20.5 0.5 0] vgs
} -result 0.4

test lut-4.4 {vgs_for_gm_id above the maximum fails with the reachable range} -body {
    ::ilot::lut::vgs_for_gm_id $hand_table 1 20.6 0.5 0
} -returnCodes error -match glob -result {*/tt.lut: gm/ID 20.6 is out of reach at l 1 vds 0.5 vsb 0, the strong-inversion side spans 5.5 to 20.5 1/V}

test lut-4.5 {vgs_for_gm_id below the strong-inversion end fails} -body {
    ::ilot::lut::vgs_for_gm_id $hand_table 1 5.4 0.5 0
} -returnCodes error -match glob -result {*gm/ID 5.4 is out of reach*spans 5.5 to 20.5 1/V}

test lut-4.6 {vgs_for_gm_id on the committed nfet table stays above the gm/ID peak} -body {
    set table [::ilot::lut::load $luts $nfet tt]
    set peak_vgs 0
    set peak 0
    foreach vgs [dict get $table vgs] {
        set value [dict get [::ilot::lut::at $table 1.2 $vgs 1.2 0] gm_id]
        if {$value > $peak} {
            set peak $value
            set peak_vgs $vgs
        }
    }
    set low_side [dict get [::ilot::lut::at $table 1.2 0.3 1.2 0] gm_id]
    set target [expr {($peak + $low_side) / 2}]
    set point [::ilot::lut::vgs_for_gm_id $table 1.2 $target 1.2 0]
    puts [format "  gm/ID %.3f 1/V found at vgs %.4f V, above the peak at %.2f V" $target [dict get $point vgs] $peak_vgs]
    list [expr {[dict get $point vgs] > $peak_vgs}] [near [dict get $point gm_id] $target 1e-9]
} -result {1 1}

test lut-4.7 {vgs_for_id_w round-trips with at} -body {
    set table [::ilot::lut::load $luts $nfet tt]
    set errors {}
    foreach {vgs vds vsb} {0.55 0.65 0.25  0.925 1.0 0  1.333 2.2 0.75  2.125 0.15 1.0} {
        set id_w [dict get [::ilot::lut::at $table 0.8 $vgs $vds $vsb] id_w]
        set point [::ilot::lut::vgs_for_id_w $table 0.8 $id_w $vds $vsb]
        lappend errors [expr {abs([dict get $point vgs] - $vgs) < 1e-6}]
    }
    set errors
} -result {1 1 1 1}

test lut-4.8 {vgs_for_id_w on the hand-made table finds the geometric midpoint halfway} -body {
    set low [dict get [::ilot::lut::at $hand_table 2 0.8 0.5 1] id_w]
    set high [dict get [::ilot::lut::at $hand_table 2 1.0 0.5 1] id_w]
    set point [::ilot::lut::vgs_for_id_w $hand_table 2 [expr {sqrt($low * $high)}] 0.5 1]
    near [dict get $point vgs] 0.9 1e-9
} -result 1

test lut-4.9 {vgs_for_id_w beyond the table fails with the reachable range} -body {
    ::ilot::lut::vgs_for_id_w $hand_table 1 1e-6 0.5 0
} -returnCodes error -match glob -result {*/tt.lut: id_w 1e-06 A/um is out of reach at l 1 vds 0.5 vsb 0, the table spans 1.05e-09 to 9.45e-07 A/um}

test lut-4.10 {vgs_for_id_w below the table fails} -body {
    ::ilot::lut::vgs_for_id_w $hand_table 1 1e-9 0.5 0
} -returnCodes error -match glob -result {*id_w 1e-09 A/um is out of reach*}

# Folder comparison

# Return two folders holding the hand-made table, the second with its own command line
proc equal_folders {} {
    set first [table_folder $::hand_text]
    set second [table_folder [hand_with {# command: written by hand, no build} {{# command: written by hand into another folder}}]]
    return [list $first $second]
}

test lut-5.1 {compare passes on equal folders whose command lines differ} -body {
    ::ilot::lut::compare {*}[equal_folders]
} -match glob -output "comparing nfet_g5v0d10v5/tt.lut\nequal: 1 tables in *"

test lut-5.2 {compare fails on one changed number} -body {
    lassign [equal_folders] first second
    spill [file join $second $nfet tt.lut] [hand_with {1 0.6 0.5 0 1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003871} \
        {{1 0.6 0.5 0 1.05e-07 15.5 51 1.6e-15 5e-16 0.7 0.15 0.06 0.003872}}]
    ::ilot::lut::compare $first $second
} -returnCodes error -match glob -output * \
    -result "nfet_g5v0d10v5/tt.lut line 12 column svgs: */tt.lut has 0.003871, */tt.lut has 0.003872"

test lut-5.3 {compare fails on a file missing from the second folder} -body {
    lassign [equal_folders] first second
    file copy [file join $first $nfet tt.lut] [file join $first $nfet ss_hot.lut]
    catch {::ilot::lut::compare $first $second} message
    string equal $message "[file join $second $nfet ss_hot.lut]: is missing, but [file join $first $nfet ss_hot.lut] exists"
} -result 1

test lut-5.4 {compare fails on a file missing from the first folder} -body {
    lassign [equal_folders] first second
    file copy [file join $second $nfet tt.lut] [file join $second $nfet ss_hot.lut]
    catch {::ilot::lut::compare $first $second} message
    string equal $message "[file join $first $nfet ss_hot.lut]: is missing, but [file join $second $nfet ss_hot.lut] exists"
} -result 1

test lut-5.5 {compare fails on a changed header line} -body {
    lassign [equal_folders] first second
    spill [file join $second $nfet tt.lut] [hand_with {# temp: 27 C} {{# temp: 85 C}}]
    ::ilot::lut::compare $first $second
} -returnCodes error -match glob -output * -result {nfet_g5v0d10v5/tt.lut line 5: * has '# temp: 27 C', * has '# temp: 85 C'}

test lut-5.6 {compare fails on an extra row} -body {
    lassign [equal_folders] first second
    spill [file join $second $nfet tt.lut] "$hand_text[string repeat " 1" 13]\n"
    ::ilot::lut::compare $first $second
} -returnCodes error -match glob -output * -result {nfet_g5v0d10v5/tt.lut line 50: */tt.lut ends before it, */tt.lut has ' 1 1 1 1 1 1 1 1 1 1 1 1 1'}

test lut-5.7 {compare fails on an empty folder} -body {
    ::ilot::lut::compare [fresh_folder] [fresh_folder]
} -returnCodes error -match glob -result {*: holds no tables}

test lut-5.8 {lut compare on the command line passes equal folders and fails a changed one} -body {
    lassign [equal_folders] first second
    set passed [lindex [ilot lut compare $first $second] 0]
    spill [file join $second $nfet tt.lut] [string map {1.05e-07 1.06e-07} $hand_text]
    lassign [ilot lut compare $first $second] status output
    list $passed $status [lindex [split $output \n] end]
} -match glob -result {0 1 {ilot: nfet_g5v0d10v5/tt.lut line 12 column id_w: * has 1.05e-07, * has 1.06e-07}}

test lut-5.9 {lut with an unknown subcommand prints its usage} -body {
    ilot lut frobnicate
} -result {1 {ilot: usage: tclsh ilot.tcl lut build -device D -L {0.5 0.8 1.2} -corners {tt ss ff} -out luts/ | lut compare DIR_A DIR_B}}

# Build

test lut-6.1 {build refuses a device it has no model for} -body {
    ::ilot::lut::build -device nfet_01v8 -L 1.2 -corners tt -out [fresh_folder]
} -returnCodes error -result {unknown device 'nfet_01v8' (known: nfet_g5v0d10v5, pfet_g5v0d10v5)}

test lut-6.2 {build needs an output folder} -body {
    ::ilot::lut::build -device nfet_g5v0d10v5 -L 1.2 -corners tt
} -returnCodes error -match glob -result {missing -out; usage: *}

test lut-6.3 {build refuses a length that is not a positive number} -body {
    ::ilot::lut::build -device nfet_g5v0d10v5 -L {0.5 -1} -corners tt -out [fresh_folder]
} -returnCodes error -result {length '-1' is not a positive number}

test lut-6.4 {build refuses a process that no corner uses} -body {
    ::ilot::lut::build -device nfet_g5v0d10v5 -L 1.2 -corners fs -out [fresh_folder]
} -returnCodes error -match glob -result {*rx_icmfb.limits.toml: no corner uses process 'fs'}

test lut-6.5 {build joins a braced list that a shell split into words} -body {
    ::ilot::lut::parse_options {-device nfet_g5v0d10v5 -L "{0.5" 0.8 "1.2}" -corners "{tt" "ss}" -out luts/} usage
} -result {-device nfet_g5v0d10v5 -L {0.5 0.8 1.2} -corners {tt ss} -out luts/}

test lut-6.6 {build refuses an option given twice} -body {
    ::ilot::lut::parse_options {-device nfet_g5v0d10v5 -device pfet_g5v0d10v5} usage
} -returnCodes error -result {option -device is given twice; usage}

test lut-6.7 {build fails on a kit folder without the model library} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [fresh_folder]
    try {
        ::ilot::lut::build -device nfet_g5v0d10v5 -L 1.2 -corners tt -out [fresh_folder]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {*/sky130A/libs.tech/combined/sky130.lib.spice: no such model library}

test lut-6.8 {a failing ngspice run fails the build and keeps the old table} -body {
    set out [table_folder "old table\n"]
    fake_ngspice {echo "fake ngspice stopped"; exit 1}
    try {
        set status [catch {::ilot::lut::build -device nfet_g5v0d10v5 -L 1.2 -corners tt -out $out} message]
    } finally {
        real_ngspice
    }
    list $status [string match "*sweep.log: ngspice failed on process tt: *fake ngspice stopped*" $message] \
        [slurp [file join $out $nfet tt.lut]]
} -output "nfet_g5v0d10v5 process tt (corners tt): started\n" -result [list 1 1 "old table\n"]

test lut-6.9 {an ngspice run that writes no sweep output fails the build} -body {
    fake_ngspice {exit 0}
    try {
        ::ilot::lut::build -device nfet_g5v0d10v5 -L 1.2 -corners tt -out [fresh_folder]
    } finally {
        real_ngspice
    }
} -returnCodes error -match glob -output * -result {*/t0_b0_d0.dat: no such sweep output, so the sweep did not finish}

test lut-6.10 {a well-formed sweep output reads} -body {
    set file [spill [file join [fresh_folder] sweep.dat] [sweep_text]]
    llength [::ilot::lut::read_sweep $file $nfet 1.2]
} -result 39

test lut-6.11 {a sweep output with a value that is not a number fails} -body {
    set file [spill [file join [fresh_folder] sweep.dat] [sweep_text {lset rows 5 3 -nan; set rows}]]
    ::ilot::lut::read_sweep $file $nfet 1.2
} -returnCodes error -match glob -result {*sweep.dat: line 7: '-nan' is not a number}

test lut-6.12 {a sweep output with a missing gate voltage fails} -body {
    set file [spill [file join [fresh_folder] sweep.dat] [sweep_text {lrange $rows 0 end-1}]]
    ::ilot::lut::read_sweep $file $nfet 1.2
} -returnCodes error -match glob -result {*sweep.dat: holds 38 gate voltages, not 39}

test lut-6.13 {a sweep output with a short line fails} -body {
    set file [spill [file join [fresh_folder] sweep.dat] [sweep_text {lset rows 10 [lrange [lindex $rows 10] 0 end-1]; set rows}]]
    ::ilot::lut::read_sweep $file $nfet 1.2
} -returnCodes error -match glob -result {*sweep.dat: line 12 holds 9 values, not 10}

test lut-6.14 {a sweep output at the wrong gate voltages fails} -body {
    set file [spill [file join [fresh_folder] sweep.dat] [sweep_text {lset rows 0 0 0.25; set rows}]]
    ::ilot::lut::read_sweep $file $nfet 1.2
} -returnCodes error -match glob -result {*sweep.dat: line 2 is at gate voltage 0.25, not 0.3}

test lut-6.15 {a sweep output with other columns fails} -body {
    set text [sweep_text]
    set file [spill [file join [fresh_folder] sweep.dat] [string map {{[gds]} {[gmbs]}} $text]]
    ::ilot::lut::read_sweep $file $nfet 1.2
} -returnCodes error -match glob -result {*sweep.dat: names the columns *, not the saved vectors}

test lut-6.16 {a zero drain current fails instead of dividing} -body {
    set rows [::ilot::lut::read_sweep [spill [file join [fresh_folder] sweep.dat] [sweep_text {lset rows 3 1 0; set rows}]] $nfet 1.2]
    set sweeps [dict create]
    for {set vsb_index 0} {$vsb_index < [llength $::ilot::lut::vsb_grid]} {incr vsb_index} {
        for {set vds_index 0} {$vds_index < [llength $::ilot::lut::vds_grid]} {incr vds_index} {
            dict set sweeps $vsb_index $vds_index $rows
        }
    }
    set samples [::ilot::lut::read_sweep [spill [file join [fresh_folder] mismatch.dat] [sample_text]] $nfet 1.2 mismatch]
    ::ilot::lut::table_rows $sweeps [grid_sweeps $samples] 1.2
} -returnCodes error -result "zero current or output conductance at l 1.2 vgs 0.45\
    vds [lindex $::ilot::lut::vds_grid 0] vsb [lindex $::ilot::lut::vsb_grid 0]"

# Mismatch

test lut-7.1 {the deck loads the models once and draws the samples after the nominal sweeps} -body {
    set deck [split [::ilot::lut::deck $nfet tt 27.0 {0.5 1.2} /kit/sky130.lib.spice] \n]
    set libraries [lsearch -all -glob $deck .lib*]
    set samples [lsearch -all -regexp $deck {^xs[01]_[0-9]+ d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=(0.5|1.2) }]
    set switch [lsearch -exact $deck "alterparam mc_mm_switch=1"]
    set nominal [lsearch -all -glob $deck "wrdata t0_*"]
    set mismatch [lsearch -all -glob $deck "wrdata mismatch_t0_*"]
    list [lmap index $libraries {lindex $deck $index}] [llength $samples] [lsearch -exact $deck ".option seed=11"] \
        [expr {[lindex $nominal end] < $switch}] [lindex $deck $switch+1] [expr {[lindex $mismatch 0] > $switch}] \
        [llength $nominal] [llength $mismatch]
} -result [list {{.lib /kit/sky130.lib.spice tt}} 32 2 1 reset 1 40 40]

test lut-7.2 {a well-formed mismatch sweep output reads} -body {
    set file [spill [file join [fresh_folder] mismatch.dat] [sample_text]]
    set rows [::ilot::lut::read_sweep $file $nfet 1.2 mismatch]
    list [llength $rows] [llength [lindex $rows 0]]
} -result [list 39 [expr {1 + 2 * $::ilot::lut::samples}]]

test lut-7.3 {a nominal sweep output in place of a mismatch one fails} -body {
    set file [spill [file join [fresh_folder] mismatch.dat] [sweep_text]]
    ::ilot::lut::read_sweep $file $nfet 1.2 mismatch
} -returnCodes error -match glob -result {*mismatch.dat: names the columns *, not the saved vectors}

test lut-7.4 {a mismatch sweep output with a garbled value fails} -body {
    set file [spill [file join [fresh_folder] mismatch.dat] [sample_text {lset rows 2 7 1.0.5e-6; set rows}]]
    ::ilot::lut::read_sweep $file $nfet 1.2 mismatch
} -returnCodes error -match glob -result {*mismatch.dat: line 4: '1.0.5e-6' is not a number}

test lut-7.5 {sid and svgs are the samples' sigma over their mean current and mean gm} -body {
    set nominal [::ilot::lut::read_sweep [spill [file join [fresh_folder] sweep.dat] [sweep_text]] $nfet 1.2]
    set samples [::ilot::lut::read_sweep [spill [file join [fresh_folder] mismatch.dat] [sample_text]] $nfet 1.2 mismatch]
    set rows [::ilot::lut::table_rows [grid_sweeps $nominal] [grid_sweeps $samples] 1.2]
    set sigma [expr {0.05e-6 * sqrt(16.0 / 15)}]
    list [llength [lindex $rows 0]] [lrange [lindex $rows 0] end-1 end] \
        [list [format %.5g [expr {$sigma / 1e-6}]] [format %.5g [expr {$sigma / 1e-5}]]]
} -result {13 {0.05164 0.005164} {0.05164 0.005164}}

test lut-7.6 {the spread of samples does not depend on their order} -body {
    list [::ilot::lut::spread {1e-6 1e-5 2e-6 3e-5}] [::ilot::lut::spread {2e-6 3e-5 1e-6 1e-5}]
} -match glob -result {{0.4714* 0.03535*} {0.4714* 0.03535*}}

test lut-7.7 {a zero mean gm over the samples fails instead of dividing} -body {
    set nominal [::ilot::lut::read_sweep [spill [file join [fresh_folder] sweep.dat] [sweep_text]] $nfet 1.2]
    set text [sample_text {set rows [lmap row $rows {lmap value $row index [lsearch -all $row *] {expr {$index > 0 && $index % 2 == 0 ? 0 : $value}}}]}]
    set samples [::ilot::lut::read_sweep [spill [file join [fresh_folder] mismatch.dat] $text] $nfet 1.2 mismatch]
    ::ilot::lut::table_rows [grid_sweeps $nominal] [grid_sweeps $samples] 1.2
} -returnCodes error -result "zero mean current or gm over the samples at l 1.2 vgs 0.3\
    vds [lindex $::ilot::lut::vds_grid 0] vsb [lindex $::ilot::lut::vsb_grid 0]"

test lut-7.8 {a run that writes the nominal sweeps but no mismatch sweeps fails the build} -body {
    set outputs [sweep_outputs nominal]
    fake_ngspice "cp $outputs/*.dat ."
    try {
        ::ilot::lut::build -device nfet_g5v0d10v5 -L 1.2 -corners tt -out [fresh_folder]
    } finally {
        real_ngspice
    }
} -returnCodes error -match glob -output * -result {*/mismatch_t0_b0_d0.dat: no such sweep output, so the sweep did not finish}

test lut-7.9 {a build from complete sweep outputs writes the mismatch columns and the sampling header} -body {
    set outputs [sweep_outputs]
    set out [fresh_folder]
    fake_ngspice "cp $outputs/*.dat ."
    try {
        ::ilot::lut::build -device nfet_g5v0d10v5 -L 1.2 -corners tt -out $out
    } finally {
        real_ngspice
    }
    set table [::ilot::lut::load $out $nfet tt]
    set text [slurp [file join $out $nfet tt.lut]]
    list [dict get [::ilot::lut::at $table 1.2 1.0 0.5 0.4] sid] [dict get [::ilot::lut::at $table 1.2 1.0 0.5 0.4] svgs] \
        [regexp {# mismatch: 16 samples of each length, seed 11} $text] [regexp {alterparam MC_MM_SWITCH=1 and reset} $text]
} -output * -match glob -result {0.05164 0.005164 1 1}

finish
