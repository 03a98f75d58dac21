lappend auto_path [file join $harness::root lib]
package require toroid::netlist

set shield_good {cell wire generator shield layer met3 length 500 width 1 spacing 2 shield_width 1
    strap_pitch 50 shields 1 aggressor 0}

proc shield_gaps {centres} {
    set gaps {}
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        lappend gaps [expr {$b - $a}]
    }
    return $gaps
}

case shield/straps_at_both_ends_and_within_the_pitch {
    foreach {length pitch} {500 50 20 10 120 30 300 50 60 20 200 40 101 50 51 50 53.005 17.5} {
        set plan [toroid::shield_plan [dict replace $shield_good length $length strap_pitch $pitch]]
        set centres [dict get $plan straps]
        expect_near [lindex $centres 0] 0.5 1e-9 "first strap, $length um"
        expect_near [lindex $centres end] [expr {$length - 0.5}] 1e-9 "last strap, $length um"
        foreach gap [shield_gaps $centres] {
            if {$gap > $pitch + 1e-9} {
                error "$length um at $pitch um pitch: gap $gap"
            }
            # every centre on the 5 nm grid
        }
        foreach x $centres {
            expect [toroid::on_grid $x] 1 "centre $x on the grid"
        }
        # two straps per position, one on each shield
        expect [llength [dict get $plan stubs]] [expr {2 * [llength $centres]}] "stubs, $length um"
        expect [llength [dict get $plan vias]] [expr {2 * [llength $centres]}] "vias, $length um"
    }
}

case shield/lane_wire_has_eleven_straps_49_9_apart {
    set centres [dict get [toroid::shield_plan $shield_good] straps]
    expect [llength $centres] 11 "straps per shield"
    foreach gap [shield_gaps $centres] {
        expect_near $gap 49.9 1e-9 "gap"
    }
}

case shield/exact_multiple_keeps_the_pitch {
    set centres [dict get [toroid::shield_plan [dict replace $shield_good length 101]] straps]
    expect $centres {0.5 50.5 100.5} "centres"
}

case shield/geometry_of_shields_and_aggressor {
    set plan [toroid::shield_plan [dict replace $shield_good aggressor 1 aggressor_distance 5]]
    expect [dict get $plan wire] {0 -0.5 500 0.5} "wire"
    expect [lsort [dict get $plan shields]] [lsort {{0 2.5 500 3.5} {0 -3.5 500 -2.5}}] "shields"
    expect [dict get $plan aggressor] {0 5.5 500 6.5} "aggressor"
    expect [dict get $plan ports] {W WB A G} "ports"
    set open [toroid::shield_plan [dict replace $shield_good shields 0 aggressor 1 aggressor_distance 5]]
    expect [dict get $open shields] {} "no shields"
    expect [dict get $open straps] {} "no straps"
    expect [dict get $open aggressor] {0 5.5 500 6.5} "same aggressor"
    expect [dict get $open ports] {W WB A} "ports without shields"
}

case shield/rails_join_at_both_ends {
    set plan [toroid::shield_plan $shield_good]
    lassign [dict get $plan bar] x0 y0 x1 y1
    lassign [dict get $plan far_bar] a b c d
    expect [list $x0 $x1] {-2.0 -1.0} "near bar"
    expect_near $a 502.5 1e-9 "far bar beyond the end pad"
    foreach rail [dict get $plan rails] {
        lassign $rail r0 s0 r1 s1
        expect_near $r0 -2.0 1e-9 "rail start"
        expect_near $r1 $c 1e-9 "rail reaches the far bar"
    }
}

case shield/end_resistor_can_be_left_out {
    set params [dict replace $shield_good end_resistor 0]
    set plan [toroid::shield_plan $params]
    expect [dict get $plan ports] {W G} "ports"
    expect [dict get $plan resistor] {} "no resistor"
    set text [toroid::netlist wire $params]
    expect [regexp -all -line {^[XMCRDQ]} $text] 0 "no device"
    expect_error {toroid::shield_plan [dict replace $shield_good end_resistor 2]} "parameter end_resistor*"
}

case shield/bad_parameters_name_the_parameter {
    expect_error {toroid::shield_plan [dict replace $shield_good strap_pitch 50.005]} "parameter strap_pitch*over the 50.0 um*"
    expect_error {toroid::shield_plan [dict replace $shield_good strap_pitch 1.995]} "parameter strap_pitch*under*"
    expect_error {toroid::shield_plan [dict replace $shield_good layer met5]} "parameter layer*"
    expect_error {toroid::shield_plan [dict replace $shield_good layer nokit_metal]} "parameter layer*"
    expect_error {toroid::shield_plan [dict replace $shield_good width 0.295]} "parameter width*minimum*"
    expect_error {toroid::shield_plan [dict replace $shield_good spacing 0.295]} "parameter spacing*minimum*"
    expect_error {toroid::shield_plan [dict replace $shield_good shield_width 0.295]} "parameter shield_width*minimum*"
    expect_error {toroid::shield_plan [dict replace $shield_good length 9.995]} "parameter length*"
    expect_error {toroid::shield_plan [dict replace $shield_good length 2000.005]} "parameter length*"
    expect_error {toroid::shield_plan [dict replace $shield_good shields 2]} "parameter shields*"
    expect_error {toroid::shield_plan [dict replace $shield_good aggressor 1]} "parameter aggressor_distance is missing"
    expect_error {toroid::shield_plan [dict replace $shield_good aggressor 1 aggressor_distance 4.595]} "parameter aggressor_distance*room*"
    expect_error {toroid::shield_plan [dict replace $shield_good width 1.002]} "parameter width*grid*"
    expect_error {toroid::shield_plan [dict remove $shield_good spacing]} "parameter spacing is missing"
}

case shield/limits_pass_just_inside {
    toroid::shield_plan [dict replace $shield_good strap_pitch 50]
    toroid::shield_plan [dict replace $shield_good strap_pitch 2]
    toroid::shield_plan [dict replace $shield_good width 0.3 spacing 0.3 shield_width 0.3]
    toroid::shield_plan [dict replace $shield_good layer met2 width 0.14 spacing 0.14 shield_width 0.14]
    toroid::shield_plan [dict replace $shield_good aggressor 1 aggressor_distance 4.6]
    toroid::shield_plan [dict replace $shield_good shields 0 aggressor 1 aggressor_distance 0.3]
    toroid::shield_plan [dict replace $shield_good length 10]
}

case shield/netlist_holds_the_end_resistor_only {
    set text [toroid::netlist wire [dict replace $shield_good aggressor 1 aggressor_distance 5]]
    expect [regexp {\n\.subckt wire W WB A G\n} $text] 1 "ports"
    set devices [regexp -all -line {^[A-Za-z]} $text]
    expect [llength [regexp -all -inline -line {^R\S+ W WB sky130_fd_pr__res_generic_m3 w=1\.000 l=0\.500$} $text]] 1 "end resistor"
    expect [regexp -all -line {^[XMCRDQ]} $text] 1 "one device"
    expect [regexp { m=} $text] 0 "no m="
    set text [toroid::netlist wire [dict replace $shield_good layer met2 width 0.5 shields 0]]
    expect [regexp {\n\.subckt wire W WB\n} $text] 1 "ports without shields"
    expect [regexp {res_generic_m2 w=0\.500} $text] 1 "met2 resistor"
}

case shield/built_cells_have_labelled_ports {
    set cells 0
    foreach path [glob tests/cases/shield_*.case] {
        set params [toroid::read_case $path]
        set handle [open build/mag/[dict get $params cell].mag]
        set text [read $handle]
        close $handle
        foreach port [toroid::shield_ports $params] {
            expect [regexp "\n\[rf\]label metal\\d \[^\n\]* $port\nport " $text] 1 "$port in [dict get $params cell]"
        }
        incr cells
    }
    expect $cells 8 "shield cases"
}
