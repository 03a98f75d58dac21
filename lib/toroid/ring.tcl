# drawing of the guard ring, from its plan

# port labels of a saved cell: name, layer and box in um
proc toroid::mag_labels {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^(?:rlabel|flabel) (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (.*)$} $line -> layer x0 y0 x1 y1 name]} {
            lappend labels [list [string trim $name] $layer [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    return $labels
}

# the loop's diffusion, contacts and metal; the contacts' strip runs on the
# ring's centre line
proc toroid::draw_tap_ring {ring diffusion contact} {
    foreach box [dict get $ring tap] {
        toroid::rect $diffusion {*}$box
    }
    foreach box [dict get $ring metal] {
        toroid::rect locali {*}$box
    }
    foreach box [dict get $ring contact] {
        toroid::rect $contact {*}$box
    }
    foreach box [dict get $ring metal] {
        toroid::rect metal1 {*}$box
    }
    foreach box [dict get $ring contact] {
        lassign $box x0 y0 x1 y1
        # one row of metal contacts on the centre line of the contact strip
        if {$x1 - $x0 > $y1 - $y0} {
            set middle [expr {($y0 + $y1) / 2.0}]
            toroid::rect viali $x0 [expr {$middle - 0.085}] $x1 [expr {$middle + 0.085}]
        } else {
            set middle [expr {($x0 + $x1) / 2.0}]
            toroid::rect viali [expr {$middle - 0.085}] $y0 [expr {$middle + 0.085}] $y1
        }
    }
}

# a port label on the middle of a ring's bottom strip
proc toroid::label_ring {name ring index} {
    lassign [lindex [dict get $ring metal] 0] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    toroid::label_port $name metal1 [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}] $index 0
}

proc toroid::ring {name params} {
    set plan [toroid::ring_plan $params]
    set labels {}
    if {[dict get $plan inner] ne ""} {
        # the inner case is drawn afresh under this cell's name, so no two
        # cells of the library share a name
        set core ${name}_core
        set inner [dict replace [dict get $plan inner_case] cell $core]
        toroid::draw $core $inner
        save $core
        select top cell
        set region [lmap value [box values] {expr {$value * [toroid::unit]}}]
        foreach label [toroid::mag_labels $core.mag] {
            if {[lindex $label 0] in [dict get $plan inner_ports]} {
                lappend labels $label
            }
        }
        if {[llength $labels] != [llength [dict get $plan inner_ports]]} {
            toroid::fail "inner cell $core has labels for [lmap label $labels {lindex $label 0}], not every one of [dict get $plan inner_ports]"
        }
    } else {
        set region [dict get $plan region]
    }

    cellname create $name
    load $name
    if {[dict get $plan inner] ne ""} {
        box 0 0 0 0
        getcell $core child 0 0
    }

    set shapes [toroid::draw_rings $name $plan $region]

    # the inner ports come up as top-level labels on the inner cell's metal
    set index 0
    foreach port [dict get $plan inner_ports] {
        foreach label $labels {
            lassign $label text layer x0 y0 x1 y1
            if {$text eq $port} {
                toroid::label_port $port $layer $x0 $y0 $x1 $y1 [incr index]
                break
            }
        }
    }
    toroid::label_ring GR [dict get $shapes ring] [incr index]
    if {[dict get $plan tub]} {
        toroid::label_ring NW [dict get $shapes tub_ring] [incr index]
    }
    if {[dict get $plan substrate]} {
        toroid::label_ring SUB [dict get $shapes substrate_ring] [incr index]
    }
    select top cell
    return [lmap value [box values] {expr {$value * [toroid::unit]}}]
}

# wells, taps and the tub of a plan around a region box, in the cell being
# edited; returns the shapes
proc toroid::draw_rings {name plan region} {
    set shapes [toroid::ring_shapes $plan $region]
    foreach box [dict get $shapes wells] {
        toroid::rect nwell {*}$box
    }
    if {[dict get $plan type] eq "p"} {
        toroid::draw_tap_ring [dict get $shapes ring] psd psc
    } else {
        toroid::draw_tap_ring [dict get $shapes ring] nsd nsc
    }
    if {[dict get $plan tub]} {
        toroid::rect dnwell {*}[dict get $shapes deep]
        toroid::draw_tap_ring [dict get $shapes tub_ring] nsd nsc
        if {[dict get $plan substrate]} {
            toroid::draw_tap_ring [dict get $shapes substrate_ring] psd psc
        }
    }
    return $shapes
}

# um per magic internal unit
proc toroid::unit {} {
    set lambda [lindex [tech lambda] 0]
    set per [lindex [tech lambda] 1]
    return [expr {0.01 * $lambda / $per}]
}
