lappend auto_path [file join $harness::root lib]
package require toroid::netlist

set ring_good {cell ring generator ring type p width 0.5 contacts 1 tub 0 inner_w 5 inner_h 4}

proc ring_inside {inner outer} {
    lassign $inner a b c d
    lassign $outer e f g h
    return [expr {$a >= $e - 1e-9 && $b >= $f - 1e-9 && $c <= $g + 1e-9 && $d <= $h + 1e-9}]
}

proc ring_bounds {boxes} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach box $boxes {
        lassign $box a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

case ring/strips_close_a_loop_around_the_region {
    set plan [toroid::ring_plan $ring_good]
    set shapes [toroid::ring_shapes $plan [dict get $plan region]]
    set ring [dict get $shapes ring]
    expect [dict get $ring inner] {-0.5 -0.5 5.5 4.5} "inner edge 0.5 um from the region"
    expect [dict get $ring outer] {-1.0 -1.0 6.0 5.0} "outer edge"
    # the four strips tile the loop exactly
    set area 0.0
    foreach box [dict get $ring tap] {
        lassign $box x0 y0 x1 y1
        set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
        expect [ring_inside $box [dict get $ring outer]] 1 "strip $box inside the loop"
    }
    expect_near $area [expr {7.0 * 6.0 - 6.0 * 5.0}] 1e-9 "loop area"
    # contacts on the centre line, inside the tap by the enclosure
    foreach box [dict get $ring contact] {
        expect [ring_inside $box [toroid::grow [dict get $ring outer] -0.12]] 1 "contact $box"
    }
}

case ring/n_ring_sits_in_a_well_annulus {
    set plan [toroid::ring_plan [dict replace $ring_good type n width 0.5]]
    set shapes [toroid::ring_shapes $plan [dict get $plan region]]
    set ring [dict get $shapes ring]
    set wells [dict get $shapes wells]
    expect [llength $wells] 4 "annulus strips"
    # the well encloses the taps by 0.18 um
    lassign [lindex $wells 0] x0 y0 x1 y1
    expect_near [expr {$y1 - $y0}] 0.86 1e-9 "annulus width"
    set narrow [toroid::ring_plan [dict replace $ring_good type n width 0.41]]
    lassign [lindex [dict get [toroid::ring_shapes $narrow [dict get $narrow region]] wells] 0] x0 y0 x1 y1
    expect_near [expr {$y1 - $y0}] 0.84 1e-9 "a narrow ring's well widened to its minimum"
    # the well keeps 1.4 um from the region and holds the taps
    expect_near $y1 -1.4 1e-9 "well's inner edge below the region"
    expect [ring_inside [toroid::grow [dict get $ring outer] 0.18] [ring_bounds $wells]] 1 "taps inside the well"
}

case ring/tub_well_ring_straddles_the_deep_well_edge {
    set plan [toroid::ring_plan [dict replace $ring_good tub 1 width 0.6]]
    set shapes [toroid::ring_shapes $plan [dict get $plan region]]
    lassign [dict get $shapes deep] dx0 dy0 dx1 dy1
    set wells [dict get $shapes wells]
    # bottom strip of the well ring: 1.13 um inside the deep well, 0.5 um outside
    lassign [lindex $wells 0] wx0 wy0 wx1 wy1
    expect_near [expr {$dy0 - $wy0}] 0.5 1e-9 "well outside the deep well"
    expect_near [expr {$wy1 - $dy0}] 1.13 1e-9 "well inside the deep well"
    expect [ring_inside [dict get $shapes ring outer] [list $dx0 $dy0 $dx1 $dy1]] 1 "p ring over the deep well"
    set tap [dict get $shapes tub_ring]
    expect [ring_inside [toroid::grow [dict get $tap outer] 0.18] [ring_bounds $wells]] 1 "n taps inside the well ring"
    expect [dict get $plan ports] {GR NW} "ports"
}

case ring/inner_pair_body_joins_a_p_ring {
    set pair [toroid::read_case tests/cases/ccpair_nvt_quad.case]
    set params [dict create cell ring generator ring type p width 0.5 contacts 1 tub 1 inner ccpair_nvt_quad inner_params $pair]
    set plan [toroid::ring_plan $params]
    expect [dict get $plan ports] {DA GA DB GB S GR NW} "ports"
    expect [dict get $plan body] GR "body on the ring"
    set text [toroid::netlist ring $params]
    expect [regexp {\nXcore DA GA DB GB S GR ring_core\n} $text] 1 "body on GR: $text"
    expect [regexp {\n\.subckt ring_core DA GA DB GB S B\n} $text] 1 "inner subcircuit"
    expect [regexp { m=} $text] 0 "no m="
}

case ring/inner_pmos_keeps_its_body_in_an_n_ring {
    set pair [toroid::read_case tests/cases/ccpair_plvt_small.case]
    set params [dict create cell ring generator ring type n width 0.5 contacts 1 tub 0 inner ccpair_plvt_small inner_params $pair]
    expect [dict get [toroid::ring_plan $params] ports] {DA GA DB GB S B GR} "ports"
    expect [regexp {\nXcore DA GA DB GB S B ring_core\n} [toroid::netlist ring $params]] 1 "body on B"
    set tub [dict replace $params type p tub 1]
    expect [dict get [toroid::ring_plan $tub] ports] {DA GA DB GB S GR NW} "ports in a tub"
    expect [regexp {\nXcore DA GA DB GB S NW ring_core\n} [toroid::netlist ring $tub]] 1 "body on NW in a tub"
}

case ring/substrate_ring_ties_the_outside_of_a_tub {
    set plan [toroid::ring_plan [dict replace $ring_good tub 1 substrate 1]]
    expect [dict get $plan ports] {GR NW SUB} "ports"
    set shapes [toroid::ring_shapes $plan [dict get $plan region]]
    set outer [dict get $shapes substrate_ring]
    lassign [ring_bounds [dict get $shapes wells]] x0 y0 x1 y1
    lassign [dict get $outer inner] a b c d
    expect_near [expr {$x0 - $a}] 0.6 1e-9 "gap from the well ring"
    expect_near [expr {$d - $y1}] 0.6 1e-9 "gap at the top"
    expect_error {toroid::ring_plan [dict replace $ring_good substrate 1]} "parameter substrate*tub*"
    expect [dict exists [toroid::ring_shapes [toroid::ring_plan [dict replace $ring_good tub 1]] {0 0 5 4}] substrate_ring] 0 "none unless asked"
}

case ring/empty_region_netlist_has_ports_only {
    set text [toroid::netlist ring [dict replace $ring_good tub 1]]
    expect [regexp {\n\.subckt ring GR NW\n\.ends ring\n} $text] 1 "ports only"
}

case ring/bad_parameters_name_the_parameter {
    expect_error {toroid::ring_plan [dict replace $ring_good width 0.40]} "parameter width*narrower than one tap*"
    expect_error {toroid::ring_plan [dict replace $ring_good contacts 2 width 0.74]} "parameter width*narrower*"
    expect_error {toroid::ring_plan [dict replace $ring_good width 0.415]} "parameter width*grid*"
    expect_error {toroid::ring_plan [dict replace $ring_good inner_h 0.995]} "parameter inner_h*too small*"
    expect_error {toroid::ring_plan [dict replace $ring_good type n tub 1]} "parameter tub*"
    expect_error {toroid::ring_plan [dict replace $ring_good type x]} "parameter type*"
    expect_error {toroid::ring_plan [dict replace $ring_good tub 2]} "parameter tub*"
    expect_error {toroid::ring_plan [dict replace $ring_good inner ccpair_nvt_quad]} "parameter inner*not both*"
    expect_error {toroid::ring_plan [dict remove [dict replace $ring_good inner nokit_pair] inner_w inner_h]} "parameter inner*no case*"
    expect_error {toroid::ring_plan [dict remove $ring_good inner_h]} "parameter inner_h is missing"
    expect_error {toroid::read_case tests/cases/bad/bad_ring_inner.case} "parameter inner: no case nokit_pair*"
}

case ring/limits_pass_just_inside {
    toroid::ring_plan [dict replace $ring_good width 0.41]
    toroid::ring_plan [dict replace $ring_good contacts 2 width 0.75]
    toroid::ring_plan [dict replace $ring_good inner_w 1 inner_h 1]
}

case ring/built_cells_have_labelled_ports {
    set cells 0
    foreach path [glob tests/cases/ring_*.case] {
        set params [toroid::read_case $path]
        set handle [open build/mag/[dict get $params cell].mag]
        set text [read $handle]
        close $handle
        foreach port [toroid::ring_ports $params] {
            expect [regexp "\n\[rf\]label metal\\d \[^\n\]* $port\nport " $text] 1 "$port in [dict get $params cell]"
        }
        incr cells
    }
    expect $cells 8 "ring cases"
}

# stands in for signoff's lvs, which refuses a schematic with no device
case ring/empty_rings_extract_to_their_ports_only {
    set cells 0
    foreach cell {ring_p_small ring_p_wide ring_n_small ring_n_wide} {
        set params [toroid::read_case tests/cases/$cell.case]
        set handle [open build/extracted/$cell.spice]
        set text [read $handle]
        close $handle
        set wanted [toroid::ring_ports $params]
        expect [regexp -line "^\\.subckt $cell (.*)\$" $text -> ports] 1 "$cell subcircuit"
        expect [string trim $ports] $wanted "$cell ports"
        expect [regexp -all -line {^[XxMmDdQq]} $text] 0 "$cell devices"
        # every line is a comment, the subcircuit or wiring capacitance to ground
        foreach line [split $text \n] {
            if {$line eq "" || [regexp {^(\*|\.subckt |\.ends|Cw\d+ |Rfloat\d+ untied_substrate 0 |Rsubstrate untied_substrate 0 )} $line]} {
                continue
            }
            error "$cell: unexpected line '$line'"
        }
        incr cells
    }
    expect $cells 4 "cells"
}
