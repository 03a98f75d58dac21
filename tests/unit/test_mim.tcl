lappend auto_path [file join $harness::root lib]
package require toroid::netlist

set mim_good {cell cap generator mim w 15.6 l 15.8 segments 2}

case mim/limits_pass_on_the_edges {
    foreach {w l} {2.0 2.0 30.0 30.0 2.0 30.0} {
        toroid::mim_plan [dict replace $mim_good w $w l $l]
    }
    toroid::mim_plan [dict replace $mim_good segments 1 spacing 1.2]
}

case mim/bad_parameters_name_the_parameter {
    expect_error {toroid::mim_plan [dict replace $mim_good w 1.99]} "parameter w: *outside 2.0 to 30.0*"
    expect_error {toroid::mim_plan [dict replace $mim_good w 30.01]} "parameter w: *outside*"
    expect_error {toroid::mim_plan [dict replace $mim_good l 1.99]} "parameter l: *outside*"
    expect_error {toroid::mim_plan [dict replace $mim_good l 30.01]} "parameter l: *outside*"
    expect_error {toroid::mim_plan [dict replace $mim_good w 15.605]} "parameter w is off the 10 nm grid*"
    expect_error {toroid::mim_plan [dict replace $mim_good segments 0]} "parameter segments must be*"
    expect_error {toroid::mim_plan [dict replace $mim_good segments 1.5]} "parameter segments must be*"
    expect_error {toroid::mim_plan [dict replace $mim_good spacing 1.19]} "parameter spacing: *capm.2b*"
    expect_error {toroid::mim_plan [dict replace $mim_good spacing near]} "parameter spacing is not a number*"
    expect_error {toroid::mim_plan [dict remove $mim_good l]} "parameter l is missing"
    expect_error {toroid::mim_plan [dict remove $mim_good segments]} "parameter segments is missing"
    expect_error {toroid::mim_plan [dict replace $mim_good w wide]} "parameter w is not a number*"
    expect_error {toroid::plan [dict replace $mim_good w 31]} "parameter w: *"
}

# the assembler runs a metal3 riser up from each tab's top edge
case mim/tabs_sit_on_the_top_edge_clear_of_the_plates {
    foreach segments {1 2 3} {
        set plan [toroid::mim_plan [dict replace $mim_good segments $segments]]
        set top [lindex [dict get $plan bbox] 3]
        lassign [dict get $plan tabs A] ax0 ay0 ax1 ay1
        lassign [dict get $plan tabs B] bx0 by0 bx1 by1
        expect_near $ay1 $top 1e-9 "A tab top"
        expect_near $by1 $top 1e-9 "B tab top"
        expect [expr {$ax1 - $ax0 >= 0.4 && $bx1 - $bx0 >= 0.4}] 1 "tab widths"
        expect [expr {$ax0 - $bx1 >= 0.3}] 1 "tabs apart"
        expect [llength [dict get $plan plates]] $segments "plates"
        foreach plate [dict get $plan plates] {
            lassign $plate x0 y0 x1 y1
            expect [expr {$by0 - $y1 >= 1.34}] 1 "B tab above capm"
        }
        foreach left [lrange [dict get $plan bottoms] 0 end-1] right [lrange [dict get $plan bottoms] 1 end] {
            expect_near [expr {[lindex $right 0] - [lindex $left 2]}] 1.2 1e-9 "bottom plate gap"
        }
    }
}

case mim/netlist_lines_follow_the_kit_symbol {
    set text [toroid::netlist mim_1p [dict replace $mim_good cell mim_1p]]
    set lines [lrange [split [string trim $text] \n] 1 end]
    expect $lines [list ".subckt mim_1p A B" \
        "XC1 B A sky130_fd_pr__cap_mim_m3_1 W=15.600 L=15.800" \
        "XC2 B A sky130_fd_pr__cap_mim_m3_1 W=15.600 L=15.800" \
        ".ends mim_1p"] "netlist"
}

case mim/bad_case_draws_nothing {
    set folder [file join $harness::root build tests mim]
    file delete -force $folder
    set case [write_text [file join $folder bad_mim.case] "cell bad_mim\ngenerator mim\nw 40\nl 10\nsegments 1\n"]
    set gds [file join $folder bad_mim.gds]
    lassign [run magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        scripts/build_case.tcl -- $case $folder $gds] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [regexp {error: parameter w\y} $output] 1 "message names the parameter: $output"
    expect [file exists $gds] 0 "gds written"
    expect [glob -nocomplain -directory $folder *.mag] {} "cells saved"
}

case mim/built_cells_label_both_plates_on_metal3 {
    foreach cell {mim_1p mim_small} {
        set handle [open build/mag/$cell.mag]
        set text [read $handle]
        close $handle
        foreach port {A B} {
            expect [regexp "\nrlabel metal3 \[^\n\]* $port\nport " $text] 1 "$port in $cell"
        }
    }
}
