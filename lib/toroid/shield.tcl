# drawing of the shielded wire, from its plan

proc toroid::box_rect {layer box} {
    toroid::rect $layer {*}$box
}

proc toroid::shield {name params} {
    set plan [toroid::shield_plan $params]
    set info [dict get $plan info]
    set metal [dict get $info magic]
    set rail [dict get $info rail_magic]
    set via [dict get $info via]

    cellname create $name
    load $name

    toroid::box_rect $metal [dict get $plan wire]
    if {[dict get $plan resistor] ne ""} {
        toroid::box_rect [dict get $info resistor] [dict get $plan resistor]
        toroid::box_rect $metal [dict get $plan far]
    }
    foreach box [concat [dict get $plan shields] [dict get $plan stubs]] {
        toroid::box_rect $metal $box
    }
    foreach box [concat [dict get $plan rails] [list [dict get $plan bar] [dict get $plan far_bar]]] {
        if {$box ne ""} {
            toroid::box_rect $rail $box
        }
    }
    foreach box [dict get $plan vias] {
        toroid::box_rect $via $box
    }
    if {[dict get $plan aggressor] ne ""} {
        toroid::box_rect $metal [dict get $plan aggressor]
    }

    # ports: each label on a small box at the start of its metal
    set index 0
    lassign [dict get $plan wire] x0 y0 x1 y1
    toroid::label_port W $metal $x0 $y0 [expr {$x0 + 0.5}] $y1 [incr index] 0
    if {[dict get $plan far] ne ""} {
        lassign [dict get $plan far] x0 y0 x1 y1
        toroid::label_port WB $metal $x0 $y0 $x1 $y1 [incr index] 0
    }
    if {[dict get $plan aggressor] ne ""} {
        lassign [dict get $plan aggressor] x0 y0 x1 y1
        toroid::label_port A $metal $x0 $y0 [expr {$x0 + 0.5}] $y1 [incr index] 0
    }
    if {[dict get $plan bar] ne ""} {
        lassign [dict get $plan bar] x0 y0 x1 y1
        toroid::label_port G $rail $x0 -0.5 $x1 0.5 [incr index] 0
    }
    select top cell
    return [box values]
}
