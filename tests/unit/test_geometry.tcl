lappend auto_path [file join $harness::root lib]
package require toroid::plan

namespace eval geometry {
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable work [file join build tests geometry]
    variable cell ccpair_nlvt_quad
    variable mirrors [lmap path [lsort [glob tests/cases/mirror_*.case]] {file rootname [file tail $path]}]
}

proc geometry::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc geometry::contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc geometry::check {gds netlist args} {
    variable python
    set cases tests/cases
    if {[set at [lsearch $args -cases]] >= 0} {
        set cases [lindex $args $at+1]
        set args [lreplace $args $at $at+1]
    }
    return [run $python checks/geometry.py --cases $cases --gds $gds --netlist $netlist {*}$args]
}

# a folder holding a damaged copy of one built cell
proc geometry::damage {folder cell args} {
    variable python
    variable work
    set folder [file join $work $folder]
    file delete -force $folder
    file mkdir $folder
    lassign [run $python tests/geometry/damage.py build/gds/$cell.gds $folder/$cell.gds $cell {*}$args] code output
    if {$code} {
        error "damage $args failed: $output"
    }
    return [list $folder $output]
}

# the schematic netlists of every case, one of them edited
proc geometry::netlist {name {cell ""} {pattern ""} {replacement ""}} {
    variable work
    set text ""
    foreach path [lsort [glob build/spice/*.spice]] {
        set part [geometry::contents $path]
        if {[file rootname [file tail $path]] eq $cell && ![regsub $pattern $part $replacement part]} {
            error "no '$pattern' in $path"
        }
        append text $part
    }
    set path [file join $work $name.spice]
    geometry::write $path $text
    return $path
}

proc geometry::expect_refusal {result pattern} {
    lassign $result code output
    if {$code == 0} {
        error "exit 0, expected a refusal: $output"
    }
    expect [figures $output centroid_offset_um] {} "offset figure"
    expect [figures $output missing_dummies] {} "dummy figure"
    if {![string match -nocase "*error:*$pattern*" $output]} {
        error "message does not match '$pattern': $output"
    }
}

file delete -force $geometry::work
file mkdir $geometry::work
set geometry::full [geometry::netlist full]

case geometry/clean_cases_are_centred {
    lassign [geometry::check build/gds $geometry::full] code output
    expect $code 0 "exit code"
    set cells [llength [glob tests/cases/*.case]]
    expect [llength [regexp -all -inline -line {^cell \S+$} $output]] $cells "cells"
    expect [llength [figures $output missing_dummies]] $cells "dummy figures"
    foreach offset [figures $output centroid_offset_um] missing [figures $output missing_dummies] {
        expect_near $offset 0 1e-4 "offset"
        expect $missing 0 "missing dummies"
    }
}

case geometry/extracted_netlist_through_include {
    set path [file normalize build/extracted/ccpair_nlvt_small.spice]
    set netlist [file join $geometry::work include.spice]
    geometry::write $netlist "* cells\n.include \"$path\"\n"
    lassign [geometry::check build/gds $netlist] code output
    expect $code 0 "exit code: $output"
    expect [regexp -all -inline -line {^cell \S+$} $output] {{cell ccpair_nlvt_small}} "cells"
    expect [figures $output centroid_offset_um] 0.000000 "offset"
    expect [figures $output missing_dummies] 0 "missing dummies"
}

# the moved A segment is the first after the dummy in row 0 (D A B B A D)
proc geometry::moved_offset {folder step} {
    variable cell
    lassign [geometry::damage $folder $cell move 0 1 $step] gds text
    if {![regexp {from ([-\d.]+),([-\d.]+) to ([-\d.]+),([-\d.]+)} $text -> x0 y0 x1 y1]} {
        error "no coordinates in '$text'"
    }
    expect $y1 $y0 "y of the moved segment"
    set segments [dict get [geometry::contents tests/cases/$cell.case] segments]
    lassign [geometry::check $gds $geometry::full $cell] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 0 "missing dummies"
    return [list [expr {($x1 - $x0) / $segments}] [figures $output centroid_offset_um]]
}

case geometry/segment_moved_to_the_limit {
    lassign [geometry::moved_offset moved_limit 0.040] hand figure
    expect_near $hand 0.005 1e-9 "hand calculation"
    expect_near $figure $hand 1e-6 "offset"
    expect $figure 0.005000 "printed offset"
}

case geometry/segment_moved_past_the_limit {
    lassign [geometry::moved_offset moved_past 0.050] hand figure
    expect_near $hand 0.00625 1e-9 "hand calculation"
    expect_near $figure $hand 1e-6 "offset"
    expect $figure 0.006250 "printed offset"
}

case geometry/dummy_deleted_from_the_layout {
    set gds [lindex [geometry::damage no_dummy $geometry::cell delete 0 0] 0]
    lassign [geometry::check $gds $geometry::full $geometry::cell] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 1 "missing dummies"
}

case geometry/dummy_dropped_from_the_netlist {
    set netlist [geometry::netlist no_dummy $geometry::cell {(?n)^XD1 B B B B .*\n}]
    lassign [geometry::check build/gds $netlist $geometry::cell] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 1 "missing dummies"
    expect [figures $output centroid_offset_um] 0.000000 "offset"
}

case geometry/dummy_missing_from_both_counts_once {
    set gds [lindex [geometry::damage both_short $geometry::cell delete 0 0] 0]
    set netlist [geometry::netlist both_short $geometry::cell {(?n)^XD1 B B B B .*\n}]
    lassign [geometry::check $gds $netlist $geometry::cell] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 1 "missing dummies"
}

case geometry/refuses_missing_gds {
    file mkdir [file join $geometry::work empty]
    geometry::expect_refusal [geometry::check [file join $geometry::work empty] $geometry::full $geometry::cell] "does not exist"
}

case geometry/refuses_garbled_gds {
    set folder [file join $geometry::work garbled]
    geometry::write [file join $folder $geometry::cell.gds] "cell $geometry::cell\nnot a stream file\n"
    geometry::expect_refusal [geometry::check $folder $geometry::full $geometry::cell] "cannot be read"
}

case geometry/refuses_gds_of_another_cell {
    set folder [file join $geometry::work other]
    file mkdir $folder
    file copy -force build/gds/ccpair_nlvt_small.gds [file join $folder $geometry::cell.gds]
    geometry::expect_refusal [geometry::check $folder $geometry::full $geometry::cell] "no cell $geometry::cell"
}

case geometry/refuses_gds_without_labels {
    set gds [lindex [geometry::damage unlabelled $geometry::cell unlabel] 0]
    geometry::expect_refusal [geometry::check $gds $geometry::full $geometry::cell] "labelled DA"
}

case geometry/refuses_missing_case_file {
    set cases [file join $geometry::work no_cases]
    file mkdir $cases
    geometry::expect_refusal [geometry::check build/gds $geometry::full $geometry::cell -cases $cases] "cannot be read"
}

case geometry/refuses_garbled_case_file {
    set cases [file join $geometry::work garbled_cases]
    set text [string map {"segments 8" "segments eight per row"} [geometry::contents tests/cases/$geometry::cell.case]]
    geometry::write [file join $cases $geometry::cell.case] $text
    geometry::expect_refusal [geometry::check build/gds $geometry::full $geometry::cell -cases $cases] "not a key and a value"
}

case geometry/refuses_cell_absent_from_netlist {
    set netlist [geometry::netlist absent $geometry::cell {\.subckt.*\.ends[^\n]*\n}]
    geometry::expect_refusal [geometry::check build/gds $netlist $geometry::cell] "no .subckt $geometry::cell"
}

case geometry/refuses_unparsable_netlist_line {
    set netlist [geometry::netlist unparsable $geometry::cell {(?n)^XA1 DA GA S B } {XA1 DA GA S }]
    geometry::expect_refusal [geometry::check build/gds $netlist $geometry::cell] "transistor needs four terminals"
}

case geometry/refusal_keeps_other_cells {
    set folder [file join $geometry::work one_cell]
    file mkdir $folder
    file copy -force build/gds/ccpair_nlvt_small.gds $folder
    lassign [geometry::check $folder $geometry::full ccpair_nlvt_small $geometry::cell] code output
    expect [expr {$code != 0}] 1 "non-zero exit"
    expect [regexp -all -inline -line {^cell \S+$} $output] {{cell ccpair_nlvt_small}} "cells"
    expect [figures $output missing_dummies] 0 "missing dummies"
}

# {row column} of the first mirror device or output cascode of a group, in
# the layout's places counted from the bottom left
proc geometry::place {cell group kind} {
    set params [toroid::read_case tests/cases/$cell.case]
    set places [expr {[dict get $params steered] ? 3 : 2}]
    set row 0
    foreach line [toroid::mirror_plan $params] {
        set column [lsearch -exact $line $group]
        if {$column >= 0} {
            return [list $row [expr {$column * $places + ($kind eq "cascode")}]]
        }
        incr row
    }
    error "no segment of group $group in $cell"
}

# offset of one moved device, from its group's device count and gate areas
proc geometry::hand_offset {cell group kind step} {
    set params [toroid::read_case tests/cases/$cell.case]
    set count 0
    foreach line [toroid::mirror_plan $params] {
        incr count [llength [lsearch -all -exact $line $group]]
    }
    expect $count [expr {$group * [dict get $params segments]}] "devices of group $group"
    if {$kind eq "mirror"} {
        set area [expr {[dict get $params w] * [dict get $params l]}]
    } else {
        set area [expr {[dict get $params cascode_w] * [dict get $params cascode_l]}]
    }
    return [expr {$step * $area / ($count * $area)}]
}

# a damaged copy with several devices moved, each {group kind step}
proc geometry::moved_mirror {folder cell moves} {
    variable python
    variable work
    set folder [file join $work $folder]
    file delete -force $folder
    file mkdir $folder
    set source build/gds/$cell.gds
    set hand {}
    foreach move $moves {
        lassign $move group kind step
        lassign [geometry::place $cell $group $kind] row column
        lassign [run $python tests/geometry/damage.py $source $folder/$cell.gds $cell move $row $column $step] code text
        if {$code} {
            error "move of group $group failed: $text"
        }
        set suffix [expr {$kind eq "mirror" ? "m" : "c"}]
        if {![regexp {^moved (\S+) from ([-\d.]+),([-\d.]+) to ([-\d.]+),([-\d.]+)} $text -> moved x0 y0 x1 y1]} {
            error "no coordinates in '$text'"
        }
        expect $moved ${cell}_$suffix "moved cell"
        expect $y1 $y0 "y of the moved device"
        expect_near [expr {$x1 - $x0}] $step 1e-9 "step"
        dict set hand $group $kind [geometry::hand_offset $cell $group $kind $step]
        set source $folder/$cell.gds
    }
    lassign [geometry::check $folder $geometry::full $cell] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 0 "missing dummies"
    return [list $hand $output]
}

# {branch {mirror offset cascode offset}} from the detail lines
proc geometry::branches {output} {
    set found {}
    foreach {-> branch mirror cascode} [regexp -all -inline -line {^branch (\d+): mirror devices (\S+) um and cascodes (\S+) um} $output] {
        dict set found $branch [list mirror $mirror cascode $cascode]
    }
    return $found
}

# every branch's printed offsets against the hand figures, unmoved ones at 0
proc geometry::expect_branches {cell output hand} {
    set branches [geometry::branches $output]
    expect [dict size $branches] [dict get [toroid::read_case tests/cases/$cell.case] bits] "branch lines"
    dict for {branch offsets} $branches {
        foreach kind {mirror cascode} {
            set expected 0
            if {[dict exists $hand $branch $kind]} {
                set expected [dict get $hand $branch $kind]
            }
            expect_near [dict get $offsets $kind] $expected 1e-6 "branch $branch $kind"
        }
    }
    set worst 0
    dict for {branch kinds} $hand {
        dict for {kind offset} $kinds {
            set worst [expr {max($worst, $offset)}]
        }
    }
    expect_near [figures $output centroid_offset_um] $worst 1e-6 "offset"
    return $worst
}

case geometry/clean_mirrors_are_centred {
    lassign [geometry::check build/gds $geometry::full {*}$geometry::mirrors] code output
    expect $code 0 "exit code: $output"
    expect [llength $geometry::mirrors] 8 "mirror cases"
    expect [regexp -all -inline -line {^cell \S+$} $output] [lmap cell $geometry::mirrors {list cell $cell}] "cells"
    expect [figures $output centroid_offset_um] [lrepeat 8 0.000000] "offsets"
    expect [figures $output missing_dummies] [lrepeat 8 0] "missing dummies"
    set branches 0
    foreach cell $geometry::mirrors {
        incr branches [dict get [toroid::read_case tests/cases/$cell.case] bits]
    }
    set lines [regexp -all -inline -line {^branch \d+: mirror devices 0\.000000 um and cascodes 0\.000000 um off the reference$} $output]
    expect [llength $lines] $branches "branch lines at 0"
}

# branch 1 of mirror_nlvt_steer1 has four mirror devices
case geometry/mirror_device_moved_to_the_limit {
    set cell mirror_nlvt_steer1
    lassign [geometry::moved_mirror mirror_limit $cell {{1 mirror 0.020}}] hand output
    expect_near [dict get $hand 1 mirror] 0.005 1e-9 "hand calculation"
    geometry::expect_branches $cell $output $hand
    expect [figures $output centroid_offset_um] 0.005000 "printed offset"
}

case geometry/mirror_device_moved_past_the_limit {
    set cell mirror_nlvt_steer1
    lassign [geometry::moved_mirror mirror_past $cell {{1 mirror 0.021}}] hand output
    expect_near [dict get $hand 1 mirror] 0.00525 1e-9 "hand calculation"
    geometry::expect_branches $cell $output $hand
    expect [figures $output centroid_offset_um] 0.005250 "printed offset"
}

case geometry/worst_branch_is_branch_1 {
    set cell mirror_nlvt_plain3
    lassign [geometry::moved_mirror worst_1 $cell {{1 mirror 0.030} {2 mirror 0.020}}] hand output
    expect_near [geometry::expect_branches $cell $output $hand] 0.015 1e-9 "hand worst"
}

case geometry/worst_branch_is_branch_2 {
    set cell mirror_nlvt_plain3
    lassign [geometry::moved_mirror worst_2 $cell {{1 mirror 0.010} {2 mirror 0.080}}] hand output
    expect_near [geometry::expect_branches $cell $output $hand] 0.020 1e-9 "hand worst"
}

case geometry/worst_kind_is_the_mirror_device {
    set cell mirror_plvt_tx
    lassign [geometry::moved_mirror worst_mirror $cell {{2 mirror 0.060} {2 cascode 0.020}}] hand output
    expect_near [geometry::expect_branches $cell $output $hand] 0.0075 1e-9 "hand worst"
}

case geometry/worst_kind_is_the_cascode {
    set cell mirror_plvt_tx
    lassign [geometry::moved_mirror worst_cascode $cell {{2 mirror 0.020} {2 cascode 0.080}}] hand output
    expect_near [geometry::expect_branches $cell $output $hand] 0.010 1e-9 "hand worst"
}

case geometry/mirror_dummy_deleted_from_the_layout {
    set cell mirror_plvt_steer3
    lassign [geometry::damage mirror_no_dummy $cell delete 0 0] gds text
    expect [lindex $text 1] ${cell}_m "deleted cell"
    lassign [geometry::check $gds $geometry::full $cell] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 1 "missing dummies"
    expect [figures $output centroid_offset_um] 0.000000 "offset"
}

# the tied place of a reference segment next to the right-hand dummies must
# not fill the gap of a deleted dummy device
case geometry/dummy_beside_a_steered_reference_deleted {
    set cell mirror_nlvt_steer1
    set params [toroid::read_case tests/cases/$cell.case]
    set line [lindex [toroid::mirror_plan $params] 1]
    set dummies [dict get $params dummies]
    expect [lindex $line end-$dummies] R "segment beside the dummies"
    lassign [geometry::damage steered_no_dummy $cell delete 1 [expr {([llength $line] - $dummies) * 3}]] gds text
    expect [lindex $text 1] ${cell}_m "deleted cell"
    lassign [geometry::check $gds $geometry::full $cell] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 1 "missing dummies"
}

# the steered reference's tied places must not stand in for a dropped dummy
case geometry/steered_dummy_dropped_from_the_netlist {
    set netlist [geometry::netlist mirror_no_dummy mirror_nlvt_steer2 {(?n)^XD1m B B B B .*\n}]
    lassign [geometry::check build/gds $netlist mirror_nlvt_steer2] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 1 "missing dummies"
}

# rc extraction names the pieces of B as B__*
case geometry/mirror_netlist_with_pieces_of_b {
    set text [geometry::contents build/spice/mirror_nlvt_steer2.spice]
    expect [regsub -all {(?n)^(X\S+) B B B B } $text {\1 B__t1 B__t2 B__t3 B__t4 } text] 14 "tied devices"
    set netlist [file join $geometry::work pieces.spice]
    geometry::write $netlist $text
    lassign [geometry::check build/gds $netlist mirror_nlvt_steer2] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 0 "missing dummies"
}

case geometry/refuses_missing_mirror_case_file {
    set cases [file join $geometry::work no_mirror_cases]
    file mkdir $cases
    geometry::expect_refusal [geometry::check build/gds $geometry::full mirror_nlvt_steer2 -cases $cases] "cannot be read"
}

case geometry/refuses_garbled_mirror_case_file {
    set cases [file join $geometry::work garbled_mirror_cases]
    set text [string map {"segments 2" "segments two per unit"} [geometry::contents tests/cases/mirror_nlvt_steer2.case]]
    geometry::write [file join $cases mirror_nlvt_steer2.case] $text
    geometry::expect_refusal [geometry::check build/gds $geometry::full mirror_nlvt_steer2 -cases $cases] "not a key and a value"
}

case geometry/refuses_mirror_gds_without_labels {
    set gds [lindex [geometry::damage mirror_unlabelled mirror_nlvt_steer2 unlabel] 0]
    geometry::expect_refusal [geometry::check $gds $geometry::full mirror_nlvt_steer2] "no net of mirror_nlvt_steer2 is labelled G"
}

case geometry/refuses_mirror_absent_from_netlist {
    set netlist [geometry::netlist mirror_absent mirror_nlvt_steer2 {\.subckt.*\.ends[^\n]*\n}]
    geometry::expect_refusal [geometry::check build/gds $netlist mirror_nlvt_steer2] "no .subckt mirror_nlvt_steer2"
}

case geometry/refuses_unparsable_mirror_netlist_line {
    set netlist [geometry::netlist mirror_unparsable mirror_nlvt_steer2 {(?n)^XM2 n2 G S B } {XM2 n2 G S }]
    geometry::expect_refusal [geometry::check build/gds $netlist mirror_nlvt_steer2] "transistor needs four terminals"
}
