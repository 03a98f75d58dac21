# plan of a matched pair of poly resistors: A and B split into two series
# segments each, placed A B B A between dummies, bars upright

namespace eval toroid {
    variable resistors {
        res_xhigh_po_0p35 {w 0.35}
        res_xhigh_po_0p69 {w 0.69}
        res_xhigh_po_1p41 {w 1.41}
    }
    # bar to bar, edge to edge, and from the outer bars to the body ring
    variable respair_gap 1.40
    variable respair_margin 1.20
}

proc toroid::respair_plan {params} {
    variable resistors
    if {![dict exists $params device]} {
        toroid::fail "parameter device is missing"
    }
    set device [dict get $params device]
    if {![dict exists $resistors $device]} {
        toroid::fail "parameter device: a resistor pair takes [join [dict keys $resistors] {, }], not $device"
    }
    set l [toroid::number $params l]
    if {$l < 1.0 - 1e-9} {
        toroid::fail "parameter l: $l um per segment is under 1 um"
    }
    if {![toroid::on_grid $l]} {
        toroid::fail "parameter l is off the 5 nm grid: $l"
    }
    set segments [toroid::count $params segments]
    if {$segments != 2} {
        toroid::fail "parameter segments: the pair is drawn with 2 series segments per resistor, not $segments"
    }
    set dummies [toroid::count $params dummies]
    return [concat [lrepeat $dummies D] {A B B A} [lrepeat $dummies D]]
}

proc toroid::respair_ports {} {
    return {HA LA HB LB B}
}
