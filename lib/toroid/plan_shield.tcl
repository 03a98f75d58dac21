# plan of the shielded wire: parameter checks and every shape's place, in um
#
# The wire runs along x from 0 to its length, centred on y = 0. A shield on
# each side runs the same length. Straps are short stubs on the wire's layer
# from each shield outward to a ground rail on the next layer, with a via, at
# both ends of the shields and at most strap_pitch apart between. The two
# rails are joined by a bar before the wire's start, where the ground port G
# is labelled, and by another beyond its far end. The wire's far end is a
# short piece of the kit's metal resistor, so that the two ends W and WB are
# separate ports; end_resistor 0 leaves it out for a wire drawn inside a
# larger cell, whose devices end the wire.

namespace eval toroid {
    variable shield_layers {
        met1 {magic metal1 rail met2 rail_magic metal2 via via1 min_w 0.14 min_s 0.14 resistor rmetal1 model res_generic_m1}
        met2 {magic metal2 rail met1 rail_magic metal1 via via1 min_w 0.14 min_s 0.14 resistor rmetal2 model res_generic_m2}
        met3 {magic metal3 rail met2 rail_magic metal2 via via2 min_w 0.30 min_s 0.30 resistor rmetal3 model res_generic_m3}
        met4 {magic metal4 rail met3 rail_magic metal3 via via3 min_w 0.30 min_s 0.30 resistor rmetal4 model res_generic_m4}
    }
    # the specification allows at most this run of shield between straps
    variable strap_pitch_max 50.0
    variable strap_w 1.0
    variable stub 1.3
    variable rail_gap 0.3
    variable rail_w 1.0
    variable via_half 0.25
    variable end_resistor 0.5
    variable end_pad 1.0
}

proc toroid::flag {params key} {
    if {![dict exists $params $key] || [dict get $params $key] ni {0 1}} {
        toroid::fail "parameter $key must be 0 or 1"
    }
    return [dict get $params $key]
}

# strap centres on the 5 nm grid: the first and last at the shield's ends,
# the rest spread evenly, no two more than the pitch apart
proc toroid::strap_centres {length pitch} {
    variable strap_w
    set span [expr {round(($length - $strap_w) * 200)}]
    set step [expr {round($pitch * 200)}]
    set intervals [expr {max(1, ($span + $step - 1) / $step)}]
    set centres {}
    for {set i 0} {$i <= $intervals} {incr i} {
        set offset [expr {($span * $i) / $intervals}]
        lappend centres [expr {$strap_w / 2.0 + $offset / 200.0}]
    }
    return $centres
}

proc toroid::shield_plan {params} {
    variable shield_layers
    variable strap_pitch_max
    variable strap_w
    variable stub
    variable rail_gap
    variable rail_w
    variable via_half
    variable end_resistor
    variable end_pad

    if {![dict exists $params layer]} {
        toroid::fail "parameter layer is missing"
    }
    set layer [dict get $params layer]
    if {![dict exists $shield_layers $layer]} {
        toroid::fail "parameter layer: $layer is not a routing layer of the shielded wire (allowed: [join [dict keys $shield_layers] {, }])"
    }
    set info [dict get $shield_layers $layer]
    set min_w [dict get $info min_w]
    set min_s [dict get $info min_s]

    set length [toroid::number $params length]
    set width [toroid::number $params width]
    set spacing [toroid::number $params spacing]
    set shield_width [toroid::number $params shield_width]
    set pitch [toroid::number $params strap_pitch]
    set shields [toroid::flag $params shields]
    set aggressor [toroid::flag $params aggressor]
    set ends 1
    if {[dict exists $params end_resistor]} {
        set ends [toroid::flag $params end_resistor]
    }
    foreach key {length width spacing shield_width strap_pitch} {
        if {![toroid::on_grid [dict get $params $key]]} {
            toroid::fail "parameter $key is off the 5 nm grid: [dict get $params $key]"
        }
    }
    if {$length < 10 || $length > 2000} {
        toroid::fail "parameter length: $length um is outside 10 to 2000 um"
    }
    if {$width < $min_w - 1e-9} {
        toroid::fail "parameter width: $width um is under the minimum $min_w um of $layer"
    }
    if {$spacing < $min_s - 1e-9} {
        toroid::fail "parameter spacing: $spacing um is under the minimum $min_s um of $layer"
    }
    if {$shield_width < $min_w - 1e-9} {
        toroid::fail "parameter shield_width: $shield_width um is under the minimum $min_w um of $layer"
    }
    if {$pitch > $strap_pitch_max + 1e-9} {
        toroid::fail "parameter strap_pitch: $pitch um is over the $strap_pitch_max um that the specification allows between straps"
    }
    if {$pitch < 2 * $strap_w} {
        toroid::fail "parameter strap_pitch: $pitch um is under [expr {2 * $strap_w}] um"
    }

    set half [expr {$width / 2.0}]
    set inner [expr {$half + $spacing}]
    set outer [expr {$inner + $shield_width}]
    set plan [dict create layer $layer info $info length $length width $width \
        wire [list 0 [expr {-$half}] $length $half] resistor {} far {} \
        shields {} straps {} stubs {} vias {} rails {} bar {} far_bar {} aggressor {} ports {W}]
    if {$ends} {
        dict set plan resistor [list $length [expr {-$half}] [expr {$length + $end_resistor}] $half]
        dict set plan far [list [expr {$length + $end_resistor}] [expr {-$half}] [expr {$length + $end_resistor + $end_pad}] $half]
        dict lappend plan ports WB
    }

    if {$aggressor} {
        set distance [toroid::number $params aggressor_distance]
        if {![toroid::on_grid $distance]} {
            toroid::fail "parameter aggressor_distance is off the 5 nm grid: $distance"
        }
        set least [expr {$shields ? $spacing + $shield_width + $stub + $min_s : $min_s}]
        if {$distance < $least - 1e-9} {
            toroid::fail "parameter aggressor_distance: $distance um leaves no room outside the shield and its straps (at least $least um)"
        }
        dict set plan aggressor [list 0 [expr {$half + $distance}] $length [expr {$half + $distance + $width}]]
        dict lappend plan ports A
    }

    if {$shields} {
        set centres [toroid::strap_centres $length $pitch]
        dict set plan straps $centres
        foreach side {1 -1} {
            dict lappend plan shields [toroid::span_y 0 $length $side $inner $outer]
            set rail [toroid::span_y -2.0 [expr {$length + $end_resistor + $end_pad + 2.0}] $side [expr {$outer + $rail_gap}] [expr {$outer + $rail_gap + $rail_w}]]
            dict lappend plan rails $rail
            set via_y [expr {$side * ($outer + $rail_gap + $rail_w / 2.0)}]
            foreach x $centres {
                dict lappend plan stubs [toroid::span_y [expr {$x - $strap_w / 2.0}] [expr {$x + $strap_w / 2.0}] $side $outer [expr {$outer + $stub}]]
                dict lappend plan vias [list [expr {$x - $via_half}] [expr {$via_y - $via_half}] [expr {$x + $via_half}] [expr {$via_y + $via_half}]]
            }
        }
        set reach [expr {$outer + $rail_gap + $rail_w}]
        dict set plan bar [list -2.0 [expr {-$reach}] -1.0 $reach]
        # a second bar beyond the far end, so every strap has ground from both ends of the rails
        set far_end [expr {$length + $end_resistor + $end_pad}]
        dict set plan far_bar [list [expr {$far_end + 1.0}] [expr {-$reach}] [expr {$far_end + 2.0}] $reach]
        dict lappend plan ports G
    }
    return $plan
}

# a box from x0 to x1 between two distances from the centre line, on one side
proc toroid::span_y {x0 x1 side near far} {
    if {$side > 0} {
        return [list $x0 $near $x1 $far]
    }
    return [list $x0 [expr {-$far}] $x1 [expr {-$near}]]
}

proc toroid::shield_ports {params} {
    return [dict get [toroid::shield_plan $params] ports]
}
