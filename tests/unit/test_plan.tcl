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

set mirror {cell m generator mirror device pfet_01v8_lvt w 5 l 1 cascode_w 4 cascode_l 1 bits 2 reference 1 segments 4 rows 2 dummies 1 steered 1}

case mirror_plan/every_group_centred_with_end_dummies {
    foreach {bits reference segments rows dummies} {1 1 2 2 1  2 1 4 2 1  3 1 2 4 2  2 4 2 2 1  4 1 2 2 1  3 2 2 3 1} {
        set params [dict replace $mirror bits $bits reference $reference segments $segments rows $rows dummies $dummies]
        set plan [toroid::mirror_plan $params]
        set what "$bits bits, reference $reference, $segments segments, $rows rows"
        expect [llength $plan] $rows "rows, $what"
        set sums {}
        set y 0
        foreach row $plan {
            expect [lrange $row 0 [expr {$dummies - 1}]] [lrepeat $dummies D] "left dummies, $what"
            expect [lrange $row end-[expr {$dummies - 1}] end] [lrepeat $dummies D] "right dummies, $what"
            set x 0
            foreach unit [lrange $row $dummies end-$dummies] {
                dict lappend sums $unit [list $x $y]
                incr x
            }
            incr y
        }
        set width [expr {[llength [lindex $plan 0]] - 2 * $dummies}]
        dict for {group units} [toroid::mirror_groups $params] {
            set places [dict get $sums $group]
            expect [llength $places] [expr {$units * $segments}] "segments of $group, $what"
            set sum_x 0.0
            set sum_y 0.0
            foreach place $places {
                set sum_x [expr {$sum_x + [lindex $place 0]}]
                set sum_y [expr {$sum_y + [lindex $place 1]}]
            }
            expect_near [expr {$sum_x / [llength $places]}] [expr {($width - 1) / 2.0}] 1e-9 "x centroid of $group, $what"
            expect_near [expr {$sum_y / [llength $places]}] [expr {($rows - 1) / 2.0}] 1e-9 "y centroid of $group, $what"
        }
    }
}

case mirror_plan/bad_parameters_name_the_parameter {
    expect_error {toroid::mirror_plan [dict replace $mirror device nfet_03v3_nvt]} "parameter device*"
    expect_error {toroid::mirror_plan [dict replace $mirror device nokit_fet]} "parameter device*"
    expect_error {toroid::mirror_plan [dict replace $mirror bits 0]} "parameter bits*"
    expect_error {toroid::mirror_plan [dict replace $mirror bits 5]} "parameter bits*"
    expect_error {toroid::mirror_plan [dict replace $mirror reference 0]} "parameter reference*"
    expect_error {toroid::mirror_plan [dict replace $mirror segments 3]} "parameter segments*even*"
    expect_error {toroid::mirror_plan [dict replace $mirror segments 1]} "parameter segments*"
    expect_error {toroid::mirror_plan [dict replace $mirror rows 3]} "parameter rows*"
    expect_error {toroid::mirror_plan [dict replace $mirror rows 1]} "parameter rows*"
    expect_error {toroid::mirror_plan [dict replace $mirror dummies 0]} "parameter dummies*"
    expect_error {toroid::mirror_plan [dict replace $mirror steered 2]} "parameter steered*"
    expect_error {toroid::mirror_plan [dict replace $mirror l 0.3]} "parameter l:*"
    expect_error {toroid::mirror_plan [dict replace $mirror cascode_l 0.3]} "parameter cascode_l:*"
    expect_error {toroid::mirror_plan [dict replace $mirror cascode_w 0.41]} "parameter cascode_w:*"
    expect_error {toroid::mirror_plan [dict replace $mirror cascode_w 4.002]} "parameter cascode_w or cascode_l*grid*"
    expect_error {toroid::mirror_plan [dict remove $mirror cascode_w]} "parameter cascode_w is missing"
    expect_error {toroid::mirror_plan [dict replace $mirror cascode_l long]} "parameter cascode_l is not a number*"
    expect_error {toroid::plan [dict replace $mirror generator nokit_mirror]} "parameter generator*unknown*"
}

case mirror_plan/limits_pass_just_inside {
    toroid::mirror_plan [dict replace $mirror bits 4 rows 4]
    toroid::mirror_plan [dict replace $mirror cascode_l 0.35 cascode_w 0.42 l 0.35 w 0.42]
    toroid::mirror_plan [dict replace $mirror device nfet_01v8_lvt segments 2 rows 2]
}

case mirror_netlist/devices_ports_and_tied_places {
    set text [toroid::mirror_netlist m $mirror]
    expect [regexp -line {^\.subckt m G VC O1 GO1 GD1 O2 GO2 GD2 DUMP S B$} $text] 1 "ports"
    expect [regexp -all -line {^XM\d+ n\d+ G S B sky130_fd_pr__pfet_01v8_lvt w=5.000 l=1.000$} $text] 16 "mirror devices"
    expect [regexp -all -line {^XC\d+ G VC n\d+ B .* w=4.000 l=1.000$} $text] 4 "reference cascodes"
    expect [regexp -all -line {^XC\d+ O1 GO1 n\d+ B } $text] 4 "branch 1 output cascodes"
    expect [regexp -all -line {^XC\d+ O2 GO2 n\d+ B } $text] 8 "branch 2 output cascodes"
    expect [regexp -all -line {^XE\d+ DUMP GD1 n\d+ B } $text] 4 "branch 1 dump cascodes"
    expect [regexp -all -line {^XE\d+ DUMP GD2 n\d+ B } $text] 8 "branch 2 dump cascodes"
    expect [regexp -all -line {^XD\d+d B B B B } $text] 8 "tied third places: 4 of the reference and 4 of the dummy segments"
    expect [regexp -all {\ym=} $text] 0 "no multiplier"

    set plain [toroid::mirror_netlist m [dict replace $mirror steered 0]]
    expect [regexp -line {^\.subckt m G VC O1 O2 S B$} $plain] 1 "plain ports"
    expect [regexp -all -line {^XC\d+ O[12] VC n\d+ B } $plain] 12 "plain cascodes on VC"
    expect [regexp -all -line {^XE} $plain] 0 "no dump cascodes"
}

case mirror_plan/regulated_and_cascode_switches {
    expect [toroid::mirror_ports $mirror] {G VC O1 GO1 GD1 O2 GO2 GD2 DUMP S B} "diode ports"
    expect [toroid::mirror_ports [dict replace $mirror regulated 1]] {G VC RD O1 GO1 GD1 O2 GO2 GD2 DUMP S B} "regulated ports"
    expect [toroid::mirror_plan [dict replace $mirror regulated 1]] [toroid::mirror_plan $mirror] "regulated placement"

    set copy [dict replace [dict remove $mirror cascode_w cascode_l] cascodes 0 steered 0]
    expect [toroid::mirror_ports $copy] {G O1 O2 S B} "ports without cascodes"
    expect [toroid::mirror_ports [dict replace $copy regulated 1]] {G RD O1 O2 S B} "regulated ports without cascodes"
    expect [toroid::mirror_plan $copy] [toroid::mirror_plan [dict replace $mirror steered 0]] "placement without cascodes"
    expect [toroid::mirror_ports [dict replace $mirror cascodes 1]] [toroid::mirror_ports $mirror] "cascodes 1 is the default"

    foreach key {regulated cascodes} {
        expect_error {toroid::mirror_plan [dict replace $mirror $key 2]} "parameter $key must be 0 or 1, not 2"
        expect_error {toroid::mirror_ports [dict replace $mirror $key yes]} "parameter $key must be 0 or 1, not yes"
    }
    expect_error {toroid::mirror_plan [dict replace $copy steered 1]} "parameters steered and cascodes*"
    expect_error {toroid::mirror_plan [dict remove [dict replace $mirror steered 0] cascode_l]} "parameter cascode_l is missing"
}

# split sources give each device its own source port and net
case plan/split_sources_ports_and_netlist {
    expect [toroid::ccpair_ports $good] {DA GA DB GB S B} "common ports"
    set split [dict replace $good sources split]
    expect [toroid::ccpair_ports $split] {DA GA SA DB GB SB B} "split ports"
    set text [toroid::ccpair_netlist pair $split]
    expect [regexp -line {^XA1 DA GA SA B } $text] 1 "A source"
    expect [regexp -line {^XB1 DB GB SB B } $text] 1 "B source"
    expect_error {toroid::ccpair_plan [dict replace $good sources both]} "parameter sources: both is neither common nor split"
}

# the resistor pair's limits, each just past and just inside
case plan/resistor_pair_limits {
    set pair {cell load generator respair device res_xhigh_po_0p69 l 8 segments 2 dummies 1}
    expect [toroid::respair_plan $pair] {D A B B A D} "placement"
    expect [toroid::respair_plan [dict replace $pair dummies 2]] {D D A B B A D D} "two dummies"
    expect [llength [toroid::respair_plan [dict replace $pair l 1.0]]] 6 "shortest segment"
    expect_error {toroid::respair_plan [dict replace $pair l 0.995]} "parameter l: 0.995 um per segment is under 1 um"
    expect_error {toroid::respair_plan [dict replace $pair l 8.002]} "parameter l is off the 5 nm grid*"
    expect_error {toroid::respair_plan [dict replace $pair segments 3]} "parameter segments*not 3"
    expect_error {toroid::respair_plan [dict replace $pair dummies 0]} "parameter dummies*"
    expect_error {toroid::respair_plan [dict replace $pair device nokit_res]} "parameter device*not nokit_res"
    expect_error {toroid::respair_plan [dict remove $pair l]} "parameter l is missing"
    expect_error {toroid::respair_plan [dict replace $pair l eight]} "parameter l is not a number*"
    set text [toroid::respair_netlist load $pair]
    foreach line {{XA1 HA MA B} {XA2 MA LA B} {XB1 HB MB B} {XB2 MB LB B} {XD1 B B B}} {
        expect [regexp -line "^$line sky130_fd_pr__res_xhigh_po_0p69 l=8.000$" $text] 1 "$line"
    }
}
