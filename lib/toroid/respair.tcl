# drawing of the resistor pair, from its plan

# one resistor bar by the PDK generator, and where its end heads lie
proc toroid::resistor_segment {cell device l} {
    set generator sky130::sky130_fd_pr__${device}
    set settings [dict merge [${generator}_defaults] [dict create l $l nx 1 m 1 guard 0 full_metal 1]]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    ${generator}_draw $settings
    save $cell

    set rects [toroid::mag_rects $cell.mag]
    set top {}
    set bottom {}
    foreach item [dict get $rects metal1] {
        lassign $item x0 y0 x1 y1
        if {$y0 + $y1 > 0} {
            lappend top $item
        } else {
            lappend bottom $item
        }
    }
    if {$top eq "" || $bottom eq ""} {
        toroid::fail "the generator of $device drew no metal on an end of the bar"
    }
    set all {}
    dict for {layer boxes} $rects {
        lappend all {*}$boxes
    }
    return [dict create bbox [toroid::bounds $all] top [toroid::bounds $top] bottom [toroid::bounds $bottom]]
}

# a via stack from a metal1 head to a labelled metal3 pad
proc toroid::head_port {name x y index} {
    toroid::pad via1 $x $y 0.13
    toroid::pad metal2 $x $y 0.20
    toroid::pad via2 $x $y 0.14
    toroid::label_port $name metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $index
}

proc toroid::respair {name params} {
    variable respair_gap
    variable respair_margin
    set plan [toroid::respair_plan $params]
    set device [dict get $params device]
    set segment [toroid::resistor_segment ${name}_seg $device [dict get $params l]]
    lassign [dict get $segment bbox] bx0 by0 bx1 by1
    set pitch [toroid::q [expr {$bx1 - $bx0 + $respair_gap}]]
    set top_y [lindex [toroid::centre [dict get $segment top]] 1]
    set bottom_y [lindex [toroid::centre [dict get $segment bottom]] 1]
    lassign [dict get $segment bottom] hx0 hy0 hx1 hy1

    cellname create $name
    load $name
    set columns {}
    set column 0
    foreach unit $plan {
        set x [toroid::q [expr {$column * $pitch}]]
        box [format %.3fum $x] 0 [format %.3fum $x] 0
        getcell ${name}_seg child 0 0
        dict lappend columns $unit $x
        incr column
    }
    set ring_left [toroid::q [expr {$bx0 - $respair_margin}]]
    set ring_right [toroid::q [expr {($column - 1) * $pitch + $bx1 + $respair_margin}]]

    # lower ends: A joined in metal2 over the B bar heads, B in metal1
    lassign [dict get $columns A] a0 a1
    lassign [dict get $columns B] b0 b1
    foreach x [list $a0 $a1] {
        toroid::pad via1 $x $bottom_y 0.13
    }
    toroid::rect metal2 [expr {$a0 - 0.20}] [expr {$bottom_y - 0.20}] [expr {$a1 + 0.20}] [expr {$bottom_y + 0.20}]
    toroid::rect metal1 $b0 $hy0 $b1 $hy1

    # dummies tie both ends to the body ring on their own side, and the
    # ring's lower corners carry the body label
    foreach x [dict get $columns D] {
        set edge [expr {$x < $a0 ? $ring_left : $ring_right}]
        foreach y [list $top_y $bottom_y] {
            toroid::rect metal1 [expr {min($x, $edge)}] [expr {$y - 0.20}] [expr {max($x, $edge)}] [expr {$y + 0.20}]
        }
    }
    set body_low [toroid::q [expr {$by0 - 0.40}]]
    set body_high [toroid::q [expr {$by1 + 0.40}]]
    foreach edge [list $ring_left $ring_right] {
        foreach y [list $top_y $bottom_y $body_low] {
            toroid::pad metal1 $edge $y 0.19
            toroid::pad viali $edge $y 0.085
        }
    }

    set index 0
    foreach {port x} [list HA $a0 LA $a1 HB $b0 LB $b1] {
        toroid::head_port $port $x $top_y [incr index]
    }
    toroid::body_ring nfet_01v8_lvt $ring_left $ring_right [list $body_low $body_high] [incr index]

    select top cell
    return [box values]
}
