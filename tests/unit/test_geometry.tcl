namespace eval geometry {
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable work [file join build tests geometry]
    variable cell ccpair_nlvt_quad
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
