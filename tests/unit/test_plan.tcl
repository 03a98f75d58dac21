lappend auto_path [file join $harness::root lib]
package require toroid::netlist

set good {cell pair generator ccpair device nfet_03v3_nvt w 2.5 l 0.8 segments 4 rows 2 dummies 1}

case plan/rows_are_common_centroid {
    set plan [toroid::ccpair_plan $good]
    expect [lindex $plan 0] {D A B B A D} "row 0"
    expect [lindex $plan 1] {D B A A B D} "row 1"
}

case plan/odd_count_per_row_swaps_rows {
    set plan [toroid::ccpair_plan [dict replace $good segments 6 w 1.5 l 0.7]]
    expect [lindex $plan 0] {D A B B A A B D} "row 0"
    expect [lindex $plan 1] {D B A A B B A D} "row 1"
}

case plan/centroids_coincide_on_the_grid {
    foreach {segments rows} {2 2 4 2 6 2 8 4 8 2 12 4 4 4} {
        set plan [toroid::ccpair_plan [dict replace $good segments $segments rows $rows]]
        foreach unit {A B} {
            set sx($unit) 0.0; set sy($unit) 0.0; set n($unit) 0
        }
        set y 0
        foreach row $plan {
            set x 0
            foreach unit $row {
                if {$unit ne "D"} {
                    set sx($unit) [expr {$sx($unit) + $x}]
                    set sy($unit) [expr {$sy($unit) + $y}]
                    incr n($unit)
                }
                incr x
            }
            incr y
        }
        expect $n(A) $segments "A count for $segments/$rows"
        expect_near [expr {$sx(A) / $n(A) - $sx(B) / $n(B)}] 0 1e-9 "x offset $segments/$rows"
        expect_near [expr {$sy(A) / $n(A) - $sy(B) / $n(B)}] 0 1e-9 "y offset $segments/$rows"
    }
}

case plan/bad_parameters_name_the_parameter {
    expect_error {toroid::ccpair_plan [dict replace $good device nokit_fet]} "parameter device*unknown*"
    expect_error {toroid::ccpair_plan [dict replace $good w 0.41]} "parameter w*minimum*"
    expect_error {toroid::ccpair_plan [dict replace $good l 0.6]} "parameter l*bin edge*"
    expect_error {toroid::ccpair_plan [dict replace $good l 0.55]} "parameter l*outside*"
    expect_error {toroid::ccpair_plan [dict replace $good l 0.908]} "parameter l*"
    expect_error {toroid::ccpair_plan [dict replace $good w 1.0]} "parameter w*bin edge*"
    expect_error {toroid::ccpair_plan [dict replace $good device nfet_01v8_lvt l 0.3]} "parameter l*outside*"
    expect_error {toroid::ccpair_plan [dict replace $good segments 3]} "parameter segments*"
    expect_error {toroid::ccpair_plan [dict replace $good segments 3 rows 3]} "parameter rows*common centroid*"
    expect_error {toroid::ccpair_plan [dict replace $good rows 1]} "parameter rows*"
    expect_error {toroid::ccpair_plan [dict replace $good dummies 0]} "parameter dummies*"
    expect_error {toroid::ccpair_plan [dict replace $good w 2.502]} "*grid*"
    expect_error {toroid::ccpair_plan [dict remove $good l]} "parameter l is missing"
    expect_error {toroid::ccpair_plan [dict replace $good w wide]} "parameter w is not a number*"
}

case plan/lvt_limits_pass_just_inside {
    toroid::ccpair_plan [dict replace $good device nfet_01v8_lvt l 0.35 w 0.42]
    toroid::ccpair_plan [dict replace $good device pfet_01v8_lvt l 0.35 w 0.42]
    toroid::ccpair_plan [dict replace $good l 0.605]
}

case netlist/counts_and_dummies {
    set text [toroid::ccpair_netlist pair $good]
    expect [regexp -all -line {^XA\d+ DA GA S B sky130_fd_pr__nfet_03v3_nvt w=2.500 l=0.800$} $text] 4 "A devices"
    expect [regexp -all -line {^XB\d+ DB GB S B } $text] 4 "B devices"
    expect [regexp -all -line {^XD\d+ B B B B } $text] 4 "dummies"
    expect [regexp -line {^\.subckt pair DA GA DB GB S B$} $text] 1 "ports"
    expect [regexp -all {\ym=} $text] 0 "no multiplier"
}

case netlist/refuses_what_the_plan_refuses {
    expect_error {toroid::ccpair_netlist pair [dict replace $good device nokit_fet]} "parameter device*"
}

case case_file/garbled_and_missing {
    set folder [file join $harness::root build tests]
    file mkdir $folder
    set path [file join $folder garbled.case]
    set handle [open $path w]
    puts $handle "cell broken\ngenerator ccpair\ndevice nfet_01v8_lvt extra words"
    close $handle
    expect_error {toroid::read_case $path} "*not a key and a value*"
    expect_error {toroid::read_case [file join $folder absent.case]} "*cannot be read*"
}
