lappend auto_path [file join $harness::root lib]
package require toroid::plan

namespace eval geometry {
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable work [file join build tests geometry]
    variable cell ccpair_nlvt_quad
    variable mirrors [lmap path [lsort [glob tests/cases/mirror_*.case]] {file rootname [file tail $path]}]
    variable matched [lmap path [lsort [glob tests/cases/ccpair_*.case tests/cases/mirror_*.case]] {file rootname [file tail $path]}]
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
    foreach name {centroid_offset_um missing_dummies open_rings shield_gap_um floating_shields sa_outside_dnw} {
        expect [figures $output $name] {} "$name figure"
    }
    if {![string match -nocase "*error:*$pattern*" $output]} {
        error "message does not match '$pattern': $output"
    }
}

file delete -force $geometry::work
file mkdir $geometry::work
set geometry::full [geometry::netlist full]

case geometry/clean_cases_are_centred {
    lassign [geometry::check build/gds $geometry::full {*}$geometry::matched] code output
    expect $code 0 "exit code"
    set cells [llength $geometry::matched]
    expect $cells 16 "pair and mirror cases"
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

# the cascodes of a regulated reference drain into RD, so moving one moves
# the reference centroid that every branch's cascodes are held to
case geometry/regulated_reference_cascode_moved {
    set cell mirror_plvt_tx
    set params [toroid::read_case tests/cases/$cell.case]
    expect [dict get $params regulated] 1 "regulated case"
    set folder [file join $geometry::work regulated_moved]
    file delete -force $folder
    file mkdir $folder
    lassign [geometry::place $cell R cascode] row column
    lassign [run $geometry::python tests/geometry/damage.py build/gds/$cell.gds $folder/$cell.gds $cell move $row $column 0.040] code text
    expect $code 0 "damage: $text"
    lassign [geometry::check $folder $geometry::full $cell] code output
    expect $code 0 "exit code: $output"
    set hand [expr {0.040 / ([dict get $params reference] * [dict get $params segments])}]
    set branches [geometry::branches $output]
    expect [dict keys $branches] {1 2} "branch lines"
    dict for {branch offsets} $branches {
        expect [dict get $offsets mirror] 0.000000 "branch $branch mirror devices"
        expect_near [dict get $offsets cascode] $hand 1e-6 "branch $branch cascodes"
    }
    expect [figures $output missing_dummies] 0 "missing dummies"
}

# a regulated reference has no tied third place to stand in for a dummy
case geometry/regulated_dummy_dropped_from_the_netlist {
    set netlist [geometry::netlist regulated_no_dummy mirror_plvt_tx {(?n)^XD1m B B B B .*\n}]
    lassign [geometry::check build/gds $netlist mirror_plvt_tx] code output
    expect $code 0 "exit code: $output"
    expect [figures $output missing_dummies] 1 "missing dummies"
}

case geometry/refuses_bad_mirror_switches {
    set text [geometry::contents tests/cases/mirror_plvt_tx.case]
    foreach {name from to message} [list \
        regulated "regulated 1" "regulated 2" "regulated is not 0 or 1" \
        cascodes "regulated 1" "regulated 1\ncascodes on" "cascodes is not 0 or 1" \
        steered "regulated 1" "regulated 1\ncascodes 0" "steered 1 with cascodes 0" \
        cascode_size "cascode_l 1\n" "" "lacks cascode_l"] {
        set cases [file join $geometry::work switch_$name]
        geometry::write [file join $cases mirror_plvt_tx.case] [string map [list $from $to] $text]
        geometry::expect_refusal [geometry::check build/gds $geometry::full mirror_plvt_tx -cases $cases] $message
    }
}

# rings and shields

set geometry::magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set geometry::ringed [lmap path [lsort [glob tests/cases/ccpair_*.case tests/cases/mirror_*.case tests/cases/ring_*.case]] {file rootname [file tail $path]}]
set geometry::shielded {}
foreach path [lsort [glob tests/cases/shield_*.case]] {
    if {[dict get [toroid::read_case $path] shields]} {
        lappend geometry::shielded [file rootname [file tail $path]]
    }
}

# least spacing of diffusion or tap (difftap.3), which opens a loop of tap
set geometry::tap_space 0.27

# one figure of a check that must pass
proc geometry::figure {result name} {
    lassign $result code output
    expect $code 0 "exit code: $output"
    set values [figures $output $name]
    expect [llength $values] 1 "$name figures in '$output'"
    return [lindex $values 0]
}

# open_rings of a damaged copy of one cell
proc geometry::rings_after {folder cell args} {
    lassign [geometry::damage $folder $cell {*}$args] gds text
    if {![regexp {^(opened|enclosed|bridged [1-9]|erased|trimmed)} $text]} {
        error "no damage done: $text"
    }
    return [geometry::check $gds $geometry::full $cell]
}

# longest run between straps, and from each end, per the plan's centres;
# changes is a list of {side index dx}, with dx "removed" to drop a strap
proc geometry::hand_gap {plan changes} {
    set length [dict get $plan length]
    set worst 0
    foreach side {above below} {
        set centres [dict get $plan straps]
        set kept {}
        for {set i 0} {$i < [llength $centres]} {incr i} {
            set x [lindex $centres $i]
            foreach change $changes {
                lassign $change where index dx
                if {$where eq $side && $index == $i} {
                    set x [expr {$dx eq "removed" ? "" : $x + $dx}]
                }
            }
            if {$x ne ""} {
                lappend kept $x
            }
        }
        set points [concat 0 [lsort -real $kept] $length]
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            set worst [expr {max($worst, $b - $a)}]
        }
    }
    return $worst
}

# wire, via to the rail and rail of a shielded wire, as number/purpose
proc geometry::shield_layers {plan} {
    set numbers {met1 68 met2 69 met3 70 met4 71}
    set wire [dict get $numbers [dict get $plan layer]]
    set rail [dict get $numbers [dict get $plan info rail]]
    return [list $wire/20 [expr {min($wire, $rail)}]/44 $rail/20]
}

# damage words that remove or move straps, from the same changes
proc geometry::strap_damage {plan changes} {
    lassign [geometry::shield_layers $plan] wire via
    set count [llength [dict get $plan straps]]
    set words {}
    foreach change $changes {
        lassign $change side index dx
        set at [expr {$side eq "above" ? $index : $count + $index}]
        set stub [lindex [dict get $plan stubs] $at]
        set cut [lindex [dict get $plan vias] $at]
        if {$dx eq "removed"} {
            lappend words erase $wire {*}$stub erase $via {*}$cut
        } else {
            lappend words shift $wire {*}$stub $dx shift $via {*}$cut $dx
        }
    }
    return $words
}

# a case of tests/cases/geometry, built once into the work folder
proc geometry::built {cell} {
    variable magic
    variable work
    set folder [file join $work built $cell]
    set gds [file join $folder $cell.gds]
    set netlist [file join $folder $cell.spice]
    if {![file exists $gds]} {
        file mkdir $folder
        lassign [run {*}$magic scripts/build_case.tcl -- tests/cases/geometry/$cell.case [file join $folder mag] $gds] code text
        if {$code} {
            error "build of $cell failed: $text"
        }
        lassign [run tclsh scripts/netlist_case.tcl tests/cases/geometry/$cell.case $netlist] code text
        if {$code} {
            error "netlist of $cell failed: $text"
        }
    }
    return [list $cell $folder $netlist]
}

# shield_gap_um and the hand figure after changing straps of a built cell
proc geometry::shield_after {name cell changes} {
    variable python
    variable work
    if {$cell eq "shield_m3_gap50"} {
        lassign [geometry::built $cell] cell source netlist
        set cases tests/cases/geometry
    } else {
        set source build/gds
        set netlist $geometry::full
        set cases tests/cases
    }
    set plan [toroid::shield_plan [toroid::read_case $cases/$cell.case]]
    set folder $source
    if {[llength $changes]} {
        set folder [file join $work $name]
        file delete -force $folder
        file mkdir $folder
        lassign [run $python tests/geometry/damage.py $source/$cell.gds $folder/$cell.gds $cell {*}[geometry::strap_damage $plan $changes]] code text
        if {$code} {
            error "damage of $cell failed: $text"
        }
    }
    set result [geometry::check $folder $netlist $cell -cases $cases]
    expect [geometry::figure $result floating_shields] 0 "floating shields"
    return [list [geometry::hand_gap $plan $changes] [geometry::figure $result shield_gap_um] [lindex $result 1]]
}

case geometry/clean_rings_are_closed_and_shields_strapped {
    set cells [concat $geometry::ringed $geometry::shielded]
    expect [llength $cells] 31 "cells with a ring or a shield"
    lassign [geometry::check build/gds $geometry::full {*}$cells] code output
    expect $code 0 "exit code: $output"
    expect [regexp -all -inline -line {^cell \S+$} $output] [lmap cell $cells {list cell $cell}] "cells"
    expect [figures $output open_rings] [lrepeat 24 0] "open rings"
    expect [figures $output floating_shields] [lrepeat 7 0] "floating shields"
    foreach cell $geometry::shielded gap [figures $output shield_gap_um] {
        set hand [geometry::hand_gap [toroid::shield_plan [toroid::read_case tests/cases/$cell.case]] {}]
        expect_near $gap $hand 0.0005 "$cell gap"
    }
}

case geometry/pair_ring_opened {
    set result [geometry::rings_after pair_open $geometry::cell open 65/44 0 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 1 "open rings"
    expect [figures [lindex $result 1] centroid_offset_um] 0.000000 "offset"
}

case geometry/mirror_ring_opened {
    set result [geometry::rings_after mirror_open mirror_nlvt_steer1 open 65/44 0 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

# with its tap stripes joined to the ring, the rows of a mirror lie in
# several holes of one loop
case geometry/mirror_stripes_joined_to_the_ring {
    set result [geometry::rings_after mirror_joined mirror_nlvt_plain3 bridge 65/44]
    expect [geometry::figure $result open_rings] 0 "open rings"
}

case geometry/mirror_joined_ring_opened {
    set result [geometry::rings_after mirror_joined_open mirror_nlvt_plain3 bridge 65/44 open 65/44 0 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

case geometry/empty_ring_opened {
    set result [geometry::rings_after empty_open ring_p_small open 65/44 0 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

# loop 0 of ring_tub_nlvt is the inner pair's body ring, loop 1 the p ring
case geometry/ring_around_a_pair_opened {
    set result [geometry::rings_after around_open ring_tub_nlvt open 65/44 1 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

case geometry/inner_body_ring_opened {
    set result [geometry::rings_after inner_open ring_tub_nlvt open 65/44 0 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

case geometry/tub_well_ring_opened {
    set result [geometry::rings_after tub_open ring_p_tub open 64/20 0 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

case geometry/n_ring_well_opened {
    set result [geometry::rings_after well_open ring_n_plvt open 64/20 0 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

# loop 2 of ring_tub_nvt is the tub's n+ tap ring, loop 3 the substrate ring
case geometry/two_rings_opened_count_twice {
    set result [geometry::rings_after two_open ring_tub_nvt open 65/44 2 $geometry::tap_space 0 open 64/20 0 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 2 "open rings"
}

case geometry/substrate_ring_opened {
    set result [geometry::rings_after substrate_open ring_tub_nvt open 65/44 3 $geometry::tap_space 0]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

case geometry/refuses_a_substrate_ring_the_case_lacks {
    set cases [file join $geometry::work no_substrate]
    file mkdir $cases
    file copy -force tests/cases/ccpair_nvt_quad.case $cases
    set text [string map {"substrate 1\n" ""} [geometry::contents tests/cases/ring_tub_nvt.case]]
    geometry::write [file join $cases ring_tub_nvt.case] $text
    geometry::expect_refusal [geometry::check build/gds $geometry::full ring_tub_nvt -cases $cases] "4 closed loops of tap"
}

# the tub's n-well ring counts only on a deep n-well that fills its hole and
# reaches under it all around, by tub_inside in the built cells
case geometry/tub_without_deep_nwell {
    foreach cell {ring_tub_nvt ring_p_tub} {
        set result [geometry::rings_after no_deep_$cell $cell erase 64/18 -100 -100 100 100]
        expect [geometry::figure $result open_rings] 1 "$cell open rings"
    }
}

case geometry/deep_nwell_short_of_the_well_ring {
    set result [geometry::rings_after deep_short ring_tub_nvt trim 64/18 left $toroid::tub_inside]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

case geometry/deep_nwell_short_of_the_hole {
    set result [geometry::rings_after deep_shorter ring_tub_nvt trim 64/18 right [expr {$toroid::tub_inside + 0.005}]]
    expect [geometry::figure $result open_rings] 1 "open rings"
}

case geometry/deep_nwell_one_grid_step_under_the_well_ring {
    set result [geometry::rings_after deep_step ring_tub_nvt trim 64/18 left [expr {$toroid::tub_inside - 0.005}]]
    expect [geometry::figure $result open_rings] 0 "open rings"
}

case geometry/ring_notched_to_one_grid_step_stays_closed {
    set result [geometry::rings_after notched ring_p_small open 65/44 0 $geometry::tap_space 0.005]
    expect [geometry::figure $result open_rings] 0 "open rings"
}

case geometry/refuses_a_closed_ring_the_case_lacks {
    geometry::expect_refusal [geometry::rings_after extra_ring ring_n_plvt enclose 65/44 0.5 0.3] "3 closed loops of tap"
}

case geometry/refuses_a_ring_around_a_pair_without_gates {
    set gds [lindex [geometry::damage no_gates ring_tub_nlvt erase 66/20 -100 -100 100 100] 0]
    geometry::expect_refusal [geometry::check $gds $geometry::full ring_tub_nlvt] "no gate"
}

# the middle strap of the lane's upper shield
case geometry/shield_strap_removed {
    lassign [geometry::shield_after strap_removed shield_m3_lane {{above 1 removed}}] hand gap
    expect_near $hand 99.8 1e-9 "hand gap"
    expect_near $gap $hand 0.005 "gap"
}

case geometry/shield_gap_at_the_limit {
    lassign [geometry::shield_after gap_limit shield_m3_gap50 {}] hand gap
    expect_near $hand 50 1e-9 "hand gap"
    expect $gap 50.000 "printed gap"
}

case geometry/shield_gap_past_the_limit {
    lassign [geometry::shield_after gap_past shield_m3_gap50 {{above 1 0.005}}] hand gap
    expect_near $hand 50.005 1e-9 "hand gap"
    expect $gap 50.005 "printed gap"
}

case geometry/shield_gap_larger_right_of_a_strap {
    lassign [geometry::shield_after gap_right shield_m3_gap50 {{above 1 -0.3}}] hand gap
    expect_near $hand 50.3 1e-9 "hand gap"
    expect $gap 50.300 "printed gap"
}

case geometry/shield_gap_larger_left_of_a_strap {
    lassign [geometry::shield_after gap_left shield_m3_gap50 {{above 1 0.7}}] hand gap
    expect_near $hand 50.7 1e-9 "hand gap"
    expect $gap 50.700 "printed gap"
}

case geometry/shield_gap_worse_below {
    lassign [geometry::shield_after worse_below shield_m3_gap50 {{above 1 -0.3} {below 1 0.7}}] hand gap output
    expect $gap 50.700 "printed gap"
    expect [regexp -all -inline -line {longest run \S+} $output] {{longest run 50.300} {longest run 50.700}} "runs above and below"
}

case geometry/shield_gap_worse_above {
    lassign [geometry::shield_after worse_above shield_m3_gap50 {{above 1 0.7} {below 1 -0.3}}] hand gap output
    expect $gap 50.700 "printed gap"
    expect [regexp -all -inline -line {longest run \S+} $output] {{longest run 50.700} {longest run 50.300}} "runs above and below"
}

# the run from the last strap left to the shield's end
case geometry/shield_end_strap_removed {
    lassign [geometry::shield_after end_removed shield_m3_gap50 {{below 2 removed}}] hand gap
    expect_near $hand 50.5 1e-9 "hand gap"
    expect $gap 50.500 "printed gap"
}

# damage words for a contact stack at x y, from licon (unless dropped) up
# to met1 and a via to met2
proc geometry::contact_stack {x y {drop ""}} {
    set words {}
    foreach {layer half} {66/44 0.085 67/20 0.2 67/44 0.085 68/20 0.2 68/44 0.075} {
        if {$layer ne $drop} {
            lappend words add $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    return $words
}

# damage words for a p+ tap box with its implant
proc geometry::tap_box {x0 y0 x1 y1} {
    return [list add 65/44 $x0 $y0 $x1 $y1 add 94/20 [expr {$x0 - 0.125}] [expr {$y0 - 0.125}] [expr {$x1 + 0.125}] [expr {$y1 + 0.125}]]
}

# floating_shields of shield_m3_lane with a tap or diffusion under the
# middle of the ground bar, and the shield lines
proc geometry::bar_tied {folder below {drop ""}} {
    set cell shield_m3_lane
    set plan [toroid::shield_plan [toroid::read_case tests/cases/$cell.case]]
    expect [lindex [geometry::shield_layers $plan] 2] 69/20 "rail on met2"
    lassign [dict get $plan bar] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    if {$below eq "tap"} {
        set words [geometry::tap_box [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 0.3]
    } else {
        set words [list add 65/20 [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 0.3]
    }
    lassign [geometry::damage $folder $cell {*}$words {*}[geometry::contact_stack $x 0 $drop]] gds
    set result [geometry::check $gds $geometry::full $cell]
    expect [geometry::figure $result shield_gap_um] 49.900 "gap"
    return [list [geometry::figure $result floating_shields] [regexp -all -inline -line {^shield .*$} [lindex $result 1]]]
}

# both shields share G, so a tap on G ties both to the substrate
case geometry/ground_tied_to_a_substrate_tap {
    lassign [geometry::bar_tied bar_tap tap] floating lines
    expect $floating 2 "floating shields"
    expect [llength [lsearch -all $lines "*11 straps to G*, tied to tap or diffusion"]] 2 "tied shields"
}

case geometry/ground_tied_to_diffusion {
    lassign [geometry::bar_tied bar_diffusion diffusion] floating
    expect $floating 2 "floating shields"
}

case geometry/ground_over_a_tap_without_licon {
    lassign [geometry::bar_tied bar_no_licon tap 66/44] floating lines
    expect $floating 0 "floating shields"
    expect [lsearch -all $lines "*tied*"] {} "tied shields"
}

# the upper rail is cut from both ground bars, and a tap strip under the
# start bar and the cut rail, with a contact stack to each, is its only way
# to G; G then reaches the tap too, so the lower shield counts as well
case geometry/shield_strapped_to_a_substrate_tap {
    set cell shield_m3_lane
    set plan [toroid::shield_plan [toroid::read_case tests/cases/$cell.case]]
    expect [lindex [geometry::shield_layers $plan] 2] 69/20 "rail on met2"
    lassign [lindex [dict get $plan rails] 0] x0 y0 x1 y1
    set far [lindex [dict get $plan far_bar] 0]
    set middle [expr {($y0 + $y1) / 2.0}]
    set words [list erase 69/20 -0.9 $y0 -0.1 $y1 erase 69/20 [expr {$far - 0.9}] $y0 [expr {$far - 0.1}] $y1]
    lappend words {*}[geometry::tap_box -1.8 [expr {$middle - 0.3}] 3.0 [expr {$middle + 0.3}]]
    foreach x {-1.5 2.0} {
        lappend words {*}[geometry::contact_stack $x $middle]
    }
    lassign [geometry::damage tapped $cell {*}$words] gds
    set result [geometry::check $gds $geometry::full $cell]
    expect [geometry::figure $result floating_shields] 2 "floating shields"
    expect [geometry::figure $result shield_gap_um] 500.000 "gap of the floating shield"
    set lines [regexp -all -inline -line {\d+ straps to G.*$} [lindex $result 1]]
    expect $lines {{0 straps to G, longest run 500.000 um, tied to tap or diffusion} {11 straps to G, longest run 49.900 um, tied to tap or diffusion}} "shields above and below"
}

# pieces of shield removed from the middle of the upper shield between its
# second and third straps, or from both shields, each piece left strapped
proc geometry::shield_cut {folder cuts} {
    set cell shield_m3_lane
    set plan [toroid::shield_plan [toroid::read_case tests/cases/$cell.case]]
    set middle [expr {([lindex [dict get $plan straps] 1] + [lindex [dict get $plan straps] 2]) / 2.0}]
    set words {}
    foreach cut $cuts shield [dict get $plan shields] {
        lassign $shield x0 y0 x1 y1
        if {$cut ne ""} {
            set left [expr {$middle - 0.005 * round($cut / 0.01)}]
            lappend words erase 70/20 [format %.3f $left] $y0 [format %.3f [expr {$left + $cut}]] $y1
        }
    }
    lassign [geometry::damage $folder $cell {*}$words] gds
    set result [geometry::check $gds $geometry::full $cell]
    expect [geometry::figure $result shield_gap_um] 49.900 "gap"
    return [list [geometry::figure $result floating_shields] [regexp -all -inline -line {leaves \S+ um} [lindex $result 1]]]
}

case geometry/shield_piece_removed {
    lassign [geometry::shield_cut piece_removed {48 ""}] floating bare
    expect $floating 1 "floating shields"
    expect $bare {{leaves 48.000 um}} "bare length"
}

case geometry/shield_cut_one_grid_step {
    lassign [geometry::shield_cut shield_cut {0.005 ""}] floating bare
    expect $floating 1 "floating shields"
    expect $bare {{leaves 0.005 um}} "bare length"
}

case geometry/both_shields_cut_count_twice {
    lassign [geometry::shield_cut both_cut {0.005 48}] floating bare
    expect $floating 2 "floating shields"
    expect $bare {{leaves 0.005 um} {leaves 48.000 um}} "bare lengths above and below"
}

# end_resistor 0 leaves out the far end and its WB port
case geometry/shield_without_end_resistor {
    lassign [geometry::built shield_m2_bare] cell folder netlist
    set result [geometry::check $folder $netlist $cell -cases tests/cases/geometry]
    expect [geometry::figure $result floating_shields] 0 "floating shields"
    expect [geometry::figure $result shield_gap_um] 9.500 "gap"
}

case geometry/shield_cut_off_from_every_strap {
    set cell shield_m3_lane
    set plan [toroid::shield_plan [toroid::read_case tests/cases/$cell.case]]
    lassign [lindex [dict get $plan shields] 1] x0 y0 x1 y1
    lassign [geometry::damage cut_off $cell erase 70/20 $x0 [expr {$y0 - 0.2}] $x1 $y0] gds
    set result [geometry::check $gds $geometry::full $cell]
    expect [geometry::figure $result floating_shields] 1 "floating shields"
    expect [geometry::figure $result shield_gap_um] 500.000 "gap of the floating shield"
    expect [regexp -all -inline -line {\d+ straps to G} [lindex $result 1]] {{11 straps to G} {0 straps to G}} "straps above and below"
}

case geometry/refuses_missing_ring_and_shield_gds {
    file mkdir [file join $geometry::work empty]
    foreach cell {ring_tub_nvt shield_m3_lane} {
        geometry::expect_refusal [geometry::check [file join $geometry::work empty] $geometry::full $cell] "does not exist"
    }
}

case geometry/refuses_garbled_ring_and_shield_gds {
    set folder [file join $geometry::work garbled_new]
    foreach cell {ring_tub_nvt shield_m3_lane} {
        geometry::write [file join $folder $cell.gds] "cell $cell\nnot a stream file\n"
        geometry::expect_refusal [geometry::check $folder $geometry::full $cell] "cannot be read"
    }
}

case geometry/refuses_missing_ring_and_shield_cases {
    set cases [file join $geometry::work no_new_cases]
    file mkdir $cases
    foreach cell {ring_p_small shield_m3_lane} {
        geometry::expect_refusal [geometry::check build/gds $geometry::full $cell -cases $cases] "cannot be read"
    }
}

case geometry/refuses_garbled_ring_and_shield_cases {
    set cases [file join $geometry::work garbled_new_cases]
    foreach {cell from to message} {
        ring_p_small "tub 0" "tub none" "tub is not 0 or 1"
        ring_tub_nlvt "substrate 1" "substrate yes" "substrate is not 0 or 1"
        ring_p_small "tub 0" "tub 0\nsubstrate 1" "substrate 1 without a tub"
        ring_n_small "tub 0" "tub 1" "tub inside an n ring"
        shield_m2_short "aggressor 0" "aggressor 0\nend_resistor none" "end_resistor is not 0 or 1"
        ring_n_small "inner_w 8" "inner_w 8 um" "not a key and a value"
        shield_m3_lane "length 500" "length 500um" "length is not a positive number"
        shield_m2_short "layer met2" "layer metal2" "layer metal2 is not one of"
    } {
        set text [geometry::contents tests/cases/$cell.case]
        if {[string first $from $text] < 0} {
            error "no '$from' in $cell.case"
        }
        geometry::write [file join $cases $cell.case] [string map [list $from $to] $text]
        geometry::expect_refusal [geometry::check build/gds $geometry::full $cell -cases $cases] $message
    }
}

case geometry/refuses_ring_without_its_inner_case {
    set cases [file join $geometry::work no_inner]
    file mkdir $cases
    file copy -force tests/cases/ring_tub_nvt.case $cases
    geometry::expect_refusal [geometry::check build/gds $geometry::full ring_tub_nvt -cases $cases] "ccpair_nvt_quad.case cannot be read"
}

case geometry/refuses_unknown_generator {
    set cases [file join $geometry::work spiral]
    set text [string map {"generator ring" "generator spiral"} [geometry::contents tests/cases/ring_p_small.case]]
    geometry::write [file join $cases ring_p_small.case] $text
    geometry::expect_refusal [geometry::check build/gds $geometry::full ring_p_small -cases $cases] "generator spiral has no geometry check"
}

case geometry/refuses_unshielded_wire {
    geometry::expect_refusal [geometry::check build/gds $geometry::full shield_m3_open] "shields 0"
}

case geometry/refuses_shield_without_ground_label {
    set gds [lindex [geometry::damage shield_unlabelled shield_m3_lane unlabel] 0]
    geometry::expect_refusal [geometry::check $gds $geometry::full shield_m3_lane] "labelled"
}

# sense amplifiers

set geometry::amplifiers {toroid_sa toroid_sa_isolated toroid_sa_conventional}

proc geometry::amplifier {gds cell args} {
    variable python
    set parts build/gds
    if {[set at [lsearch $args -parts]] >= 0} {
        set parts [lindex $args $at+1]
        set args [lreplace $args $at $at+1]
    }
    return [run $python checks/geometry.py --parts $parts --gds $gds --netlist build/spice/$cell.spice {*}$args $cell]
}

# the parts of a built amplifier, each {part case}
proc geometry::parts {cell} {
    set parts {}
    foreach line [split [geometry::contents build/gds/$cell.parts] \n] {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            dict set parts [lindex $line 0] [lrange $line 1 end]
        }
    }
    return $parts
}

# devices that the plan of one part places, dummies included
proc geometry::plan_devices {params} {
    if {[dict get $params generator] eq "respair"} {
        return [llength [toroid::respair_plan $params]]
    }
    return [llength [concat {*}[toroid::ccpair_plan $params]]]
}

# {A x, A y, B x, B y, offset, missing} of one part line
proc geometry::part_figures {output part} {
    set number {(-?[\d.]+)}
    if {![regexp -line "^part $part \\(\\S+\\): A at $number, $number um and B at $number, $number um, $number um apart, (\\d+) end dummies missing$" \
        $output -> ax ay bx by offset missing]} {
        error "no line of part $part in '$output'"
    }
    return [list $ax $ay $bx $by $offset $missing]
}

# a damaged copy of an amplifier, the damage done to CELL, which is the
# amplifier or one of its part subcells
proc geometry::damaged_amplifier {folder amplifier cell args} {
    variable python
    variable work
    set folder [file join $work $folder]
    file delete -force $folder
    file mkdir $folder
    lassign [run $python tests/geometry/damage.py build/gds/$amplifier.gds $folder/$amplifier.gds $cell {*}$args] code text
    if {$code} {
        error "damage $args failed: $text"
    }
    return [list $folder $text]
}

case geometry/clean_amplifiers_are_centred_and_closed {
    foreach cell $geometry::amplifiers {
        lassign [geometry::amplifier build/gds $cell] code output
        expect $code 0 "$cell exit code: $output"
        expect [regexp -all -inline -line {^cell \S+$} $output] [list "cell $cell"] "$cell cells"
        set parts [geometry::parts $cell]
        expect [llength [regexp -all -inline -line {^part .*$} $output]] [dict size $parts] "$cell part lines"
        dict for {part params} $parts {
            lassign [geometry::part_figures $output $part] ax ay bx by offset missing
            expect_near $offset 0 1e-4 "$cell $part offset"
            expect $missing 0 "$cell $part missing dummies"
        }
        expect_near [figures $output centroid_offset_um] 0 1e-4 "$cell offset"
        expect [figures $output missing_dummies] 0 "$cell missing dummies"
        expect [figures $output open_rings] 0 "$cell open rings"
        expect [figures $output sa_outside_dnw] 0 "$cell devices off the deep n-well"
    }
}

case geometry/amplifier_cells_from_the_netlist {
    lassign [run $geometry::python checks/geometry.py --parts build/gds --gds build/gds --netlist build/spice/toroid_sa.spice] code output
    expect $code 0 "exit code: $output"
    expect [regexp -all -inline -line {^cell \S+$} $output] {{cell toroid_sa}} "cells"
}

# the bars stand at column c times the pitch, the bar width plus the gap,
# with their bodies centred on y = 0
case geometry/resistor_pair_centroids_by_hand {
    set params [dict get [geometry::parts toroid_sa] load]
    set pitch [expr {[dict get $toroid::resistors [dict get $params device] w] + $toroid::respair_gap}]
    set columns [lsearch -all -exact [toroid::respair_plan $params] A]
    set hand [expr {$pitch * ([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
    expect_near $hand 5.225 1e-9 "hand A centroid"
    lassign [geometry::amplifier build/gds toroid_sa] code output
    lassign [geometry::part_figures $output load] ax ay bx by offset
    expect_near $ax $hand 1e-6 "A x"
    expect_near $bx $hand 1e-6 "B x"
    expect_near $ay 0 1e-6 "A y"
    expect_near $by 0 1e-6 "B y"

    # moving one of the two A bars moves the A centroid by half the step
    set step 0.050
    lassign [geometry::damaged_amplifier load_moved toroid_sa toroid_sa_load move 0 [lindex $columns 0] $step] gds text
    if {![regexp {from ([-\d.]+),[-\d.]+ to ([-\d.]+),} $text -> x0 x1]} {
        error "no coordinates in '$text'"
    }
    expect_near $x0 [expr {[lindex $columns 0] * $pitch}] 1e-9 "x of the moved bar"
    lassign [geometry::amplifier $gds toroid_sa] code output
    expect $code 0 "exit code: $output"
    lassign [geometry::part_figures $output load] ax ay bx by offset missing
    expect_near $ax [expr {$hand + $step / 2}] 1e-6 "moved A x"
    expect_near $bx $hand 1e-6 "moved B x"
    expect $offset 0.025000 "printed offset"
    expect $missing 0 "missing dummies"
    expect [figures $output centroid_offset_um] 0.025000 "worst offset"
}

# a swap of the first A and B segments of row 0 moves the A centroid by
# the step over its segment count and the B centroid back by the same
proc geometry::swapped_part {folder amplifier part} {
    set params [dict get [geometry::parts $amplifier] $part]
    set plan [toroid::ccpair_plan $params]
    set row [lindex $plan 0]
    lassign [geometry::amplifier build/gds $amplifier] code clean
    lassign [geometry::part_figures $clean $part] ax ay bx by
    lassign [geometry::damaged_amplifier $folder $amplifier [dict get $params cell] swap 0 [lsearch -exact $row A] [lsearch -exact $row B]] gds text
    if {![regexp {at ([-\d.]+),([-\d.]+) and ([-\d.]+),([-\d.]+): 3 and 3 stubs, 3 and 3 vias} $text -> x0 y0 x1 y1]} {
        error "swap not as expected: $text"
    }
    expect $y1 $y0 "y of the swapped places"
    set count [llength [lsearch -all -exact [concat {*}$plan] A]]
    set shift [expr {($x1 - $x0) / $count}]
    lassign [geometry::amplifier $gds $amplifier] code output
    expect $code 0 "exit code: $output"
    lassign [geometry::part_figures $output $part] moved_ax moved_ay moved_bx moved_by offset missing
    expect_near $moved_ax [expr {$ax + $shift}] 1e-6 "A x"
    expect_near $moved_bx [expr {$bx - $shift}] 1e-6 "B x"
    expect_near $moved_ay $ay 1e-6 "A y"
    expect $missing 0 "missing dummies"
    expect_near $offset [expr {2 * abs($shift)}] 1e-6 "offset"
    expect_near [figures $output centroid_offset_um] [expr {2 * abs($shift)}] 1e-6 "worst offset"
    return $output
}

case geometry/amplifier_part_with_a_swapped_segment {
    geometry::swapped_part swapped_input toroid_sa input
}

case geometry/amplifier_split_source_part_with_a_swapped_segment {
    set output [geometry::swapped_part swapped_nlatch toroid_sa_isolated nlatch]
    expect [figures $output open_rings] 0 "open rings"
}

# loops of the tub on its own cell, innermost first: tap 0 the p ring, tap 1
# the tub's n+ ring, tap 2 the substrate ring, n-well 0 the tub's well ring
case geometry/amplifier_rings_opened {
    foreach {name layer rank} {p_ring 65/44 0 tub_taps 65/44 1 substrate_ring 65/44 2 well_ring 64/20 0} {
        lassign [geometry::damaged_amplifier sa_$name toroid_sa toroid_sa shallow open $layer $rank $geometry::tap_space 0] gds text
        if {![string match "*opened $layer loop $rank*" $text]} {
            error "no $name opened: $text"
        }
        lassign [geometry::amplifier $gds toroid_sa] code output
        expect $code 0 "$name exit code: $output"
        expect [figures $output open_rings] 1 "$name open rings"
        expect [figures $output sa_outside_dnw] 0 "$name devices off the deep n-well"
        expect [figures $output centroid_offset_um] 0.000000 "$name offset"
    }
}

case geometry/amplifier_without_deep_nwell {
    set total 0
    dict for {part params} [geometry::parts toroid_sa] {
        incr total [geometry::plan_devices $params]
    }
    lassign [geometry::damaged_amplifier sa_no_deep toroid_sa toroid_sa shallow erase 64/18 -100 -100 200 200] gds
    lassign [geometry::amplifier $gds toroid_sa] code output
    expect $code 0 "exit code: $output"
    expect [figures $output sa_outside_dnw] $total "devices off the deep n-well"
    expect [figures $output open_rings] 1 "open rings"
}

case geometry/amplifier_deep_nwell_short_of_the_well_ring {
    lassign [geometry::damaged_amplifier sa_deep_short toroid_sa toroid_sa shallow trim 64/18 left $toroid::tub_inside] gds
    lassign [geometry::amplifier $gds toroid_sa] code output
    expect $code 0 "exit code: $output"
    expect [figures $output open_rings] 1 "open rings"
    expect [figures $output sa_outside_dnw] 0 "devices off the deep n-well"
}

case geometry/amplifier_dummy_deleted {
    lassign [geometry::damaged_amplifier sa_no_dummy toroid_sa toroid_sa_tail delete 0 0] gds
    lassign [geometry::amplifier $gds toroid_sa] code output
    expect $code 0 "exit code: $output"
    expect [lindex [geometry::part_figures $output tail] 5] 1 "missing dummies of the tail"
    expect [figures $output missing_dummies] 1 "missing dummies"
}

case geometry/refuses_missing_parts_file {
    set folder [file join $geometry::work no_parts]
    file mkdir $folder
    geometry::expect_refusal [geometry::amplifier build/gds toroid_sa -parts $folder] "toroid_sa.parts cannot be read"
}

proc geometry::edited_parts {folder cell from to} {
    variable work
    set text [geometry::contents build/gds/$cell.parts]
    if {[string first $from $text] < 0} {
        error "no '$from' in $cell.parts"
    }
    set folder [file join $work $folder]
    geometry::write [file join $folder $cell.parts] [string map [list $from $to] $text]
    return $folder
}

case geometry/refuses_garbled_parts_line {
    foreach {name from to message} {
        value_dropped "segments 4 rows 2" "segments rows 2" "not a part followed by keys and values"
        word_count "segments 4 rows 2" "segments four rows 2" "segments is not a positive whole number"
        sources "sources split" "sources shared" "sources is neither common nor split"
        key_dropped "generator respair device res_xhigh_po_0p69 l 8" "generator respair device res_xhigh_po_0p69" "lacks l"
    } {
        set folder [geometry::edited_parts garbled_$name toroid_sa $from $to]
        geometry::expect_refusal [geometry::amplifier build/gds toroid_sa -parts $folder] $message
    }
}

case geometry/refuses_part_without_its_subcell {
    set folder [geometry::edited_parts absent_part toroid_sa "cell toroid_sa_tail" "cell toroid_sa_rail"]
    geometry::expect_refusal [geometry::amplifier build/gds toroid_sa -parts $folder] "holds no cell toroid_sa_rail for part tail"
}

case geometry/refuses_part_without_its_labels {
    lassign [geometry::damaged_amplifier sa_unlabelled toroid_sa toroid_sa_input unlabel] gds
    geometry::expect_refusal [geometry::amplifier $gds toroid_sa] "no net of toroid_sa_input is labelled DA"
}

case geometry/refuses_cases_and_parts_together {
    lassign [run $geometry::python checks/geometry.py --cases tests/cases --parts build/gds --gds build/gds --netlist build/spice/toroid_sa.spice toroid_sa] code output
    expect [expr {$code != 0}] 1 "non-zero exit"
    expect [string match "*either --cases or --parts*" $output] 1 "message: $output"
}

case geometry/resistor_pair_alone {
    lassign [geometry::built respair_xhigh] cell folder netlist
    set result [geometry::check $folder $netlist $cell -cases tests/cases/geometry]
    expect [geometry::figure $result centroid_offset_um] 0.000000 "offset"
    expect [geometry::figure $result missing_dummies] 0 "missing dummies"
    expect [geometry::figure $result open_rings] 0 "open rings"
}

# a regulated copy mirror without cascodes, written and built in the work folder
case geometry/mirror_without_cascodes {
    set cell mirror_nlvt_copy
    set folder [file join $geometry::work copy]
    file delete -force $folder
    set case [file join $folder cases $cell.case]
    geometry::write $case [join [list "cell $cell" "generator mirror" "device nfet_01v8_lvt" "w 1" "l 1" "cascodes 0" \
        "regulated 1" "bits 1" "reference 4" "segments 2" "rows 2" "dummies 1" "steered 0" ""] \n]
    set netlist [file join $folder $cell.spice]
    lassign [run {*}$geometry::magic scripts/build_case.tcl -- $case [file join $folder mag] [file join $folder gds $cell.gds]] code text
    expect $code 0 "build: $text"
    lassign [run tclsh scripts/netlist_case.tcl $case $netlist] code text
    expect $code 0 "netlist: $text"

    lassign [geometry::check [file join $folder gds] $netlist $cell -cases [file dirname $case]] code output
    expect $code 0 "exit code: $output"
    expect [regexp -all -inline -line {^branch .*$} $output] {{branch 1: mirror devices 0.000000 um off the reference}} "branch lines"
    expect [figures $output centroid_offset_um] 0.000000 "offset"
    expect [figures $output missing_dummies] 0 "missing dummies"
    expect [figures $output open_rings] 0 "open rings"

    # branch 1 has two devices, so a step of 0.020 um moves its centroid by half
    set column [lsearch [lindex [toroid::mirror_plan [toroid::read_case $case]] 0] 1]
    file mkdir [file join $folder moved]
    lassign [run $geometry::python tests/geometry/damage.py [file join $folder gds $cell.gds] [file join $folder moved $cell.gds] $cell \
        move 0 $column 0.020 delete 1 0] code text
    expect $code 0 "damage: $text"
    lassign [geometry::check [file join $folder moved] $netlist $cell -cases [file dirname $case]] code output
    expect $code 0 "exit code: $output"
    expect [figures $output centroid_offset_um] 0.010000 "offset"
    expect [figures $output missing_dummies] 1 "missing dummies"
}
