package provide toroid::mirror 0.1

# places of one segment (the mirror device, then its cascode and any dump
# cascode) side by side, with their left edges at the given offsets
proc toroid::mirror_slots {devices gap} {
    set slots {}
    set x 0.0
    foreach device $devices {
        lassign [dict get $device bbox] x0 y0 x1 y1
        lappend slots [toroid::q [expr {$x - $x0}]]
        set x [expr {$x + $x1 - $x0 + $gap}]
    }
    return [list $slots [toroid::q [expr {$x - $gap}]]]
}

# nets of the places of a segment: {source drain gate} each
proc toroid::mirror_nets {unit steered cascodes regulated} {
    set tie {B B B}
    set reference [expr {$regulated ? "RD" : "G"}]
    if {!$cascodes} {
        switch -- $unit {
            D { return [list $tie] }
            R { return [list [list S $reference G]] }
            default { return [list [list S O$unit G]] }
        }
    }
    switch -- $unit {
        D { set nets [list $tie $tie] }
        R { set nets [list {S inner G} [list inner $reference VC]] }
        default {
            if {$steered} {
                set nets [list {S inner G} [list inner O$unit GO$unit]]
            } else {
                set nets [list {S inner G} [list inner O$unit VC]]
            }
        }
    }
    # the dump cascode of a regulated reference is live but held off, its
    # gate on the body rail, so the reference stack matches a branch's
    if {$steered} {
        switch -- $unit {
            D { lappend nets $tie }
            R { lappend nets [expr {$regulated ? {inner DUMP B} : $tie}] }
            default { lappend nets [list inner DUMP GD$unit] }
        }
    }
    return $nets
}

# a row of body taps under a body track, so that no device lies far from a
# tap (latch-up rule LU.3), joined to the track at the given places
proc toroid::tap_stripe {device x0 x1 y joints} {
    variable ring_types
    set diffusion [dict get $ring_types $device plus_diff_type]
    set contact [dict get $ring_types $device plus_contact_type]
    toroid::rect $diffusion $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    toroid::rect $contact [expr {$x0 + 0.20}] [expr {$y - 0.085}] [expr {$x1 - 0.20}] [expr {$y + 0.085}]
    toroid::rect locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    toroid::rect viali [expr {$x0 + 0.20}] [expr {$y - 0.085}] [expr {$x1 - 0.20}] [expr {$y + 0.085}]
    toroid::rect metal1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    foreach x $joints {
        toroid::pad via1 $x $y 0.13
    }
}

proc toroid::mirror {name params} {
    variable track_width
    variable track_pitch
    variable strap_width

    set plan [toroid::mirror_plan $params]
    set device [dict get $params device]
    set steered [dict get $params steered]
    set cascodes [toroid::mirror_flag $params cascodes 1]
    set regulated [toroid::mirror_flag $params regulated 0]
    set reference [expr {$regulated ? "RD" : "G"}]
    set mirror [toroid::segment ${name}_m $params]
    set cells [list ${name}_m $mirror]
    if {$cascodes} {
        set cascode [toroid::segment ${name}_c [dict create device $device \
            w [dict get $params cascode_w] l [dict get $params cascode_l]]]
        lappend cells ${name}_c $cascode
        if {$steered} {
            lappend cells ${name}_c $cascode
        }
    }

    set gap 0.50
    lassign [toroid::mirror_slots [lmap {cell info} $cells {set info}] $gap] slots width
    set pitch [toroid::q [expr {$width + $gap}]]
    set columns [llength [lindex $plan 0]]
    set rows [llength $plan]
    set half [expr {$track_width / 2.0}]

    # tracks below the devices take sources and drains, those above the gates
    set ports [toroid::mirror_ports $params]
    set outputs [lsearch -all -inline -regexp $ports {^O\d+$}]
    set inner [expr {$cascodes ? "inner" : ""}]
    set bias [expr {$cascodes ? "VC" : ""}]
    set below [concat $inner S $reference $outputs [expr {$steered ? "DUMP" : ""}] B]
    set above [concat G $bias [lsearch -all -inline -regexp $ports {^G[OD]\d+$}] B]
    set height 0.0
    foreach {cell info} $cells {
        lassign [dict get $info bbox] x0 y0 x1 y1
        set height [expr {max($height, $y1 - $y0)}]
    }
    set row_height [toroid::q [expr {2 * 0.55 + ([llength $below] + [llength $above]) * $track_pitch + $height + 0.40}]]

    # straps: outputs and the bias on the left, steering gates and dump on the right
    set left_nets [concat G $bias [expr {$regulated ? "RD" : ""}] S $outputs]
    set right_nets [concat [lsearch -all -inline -regexp $ports {^G[OD]\d+$}] [expr {$steered ? "DUMP" : ""}]]
    set array_right [expr {($columns - 1) * $pitch + $width}]
    set strap_x {}
    set index 0
    foreach net $left_nets {
        dict set strap_x $net [toroid::q [expr {-0.80 * ($index + 1)}]]
        incr index
    }
    set ring_left [expr {-0.80 * [llength $left_nets] - 1.00}]
    set index 0
    foreach net $right_nets {
        dict set strap_x $net [toroid::q [expr {$array_right + 0.80 * ($index + 1)}]]
        incr index
    }
    set ring_right [expr {$array_right + 0.80 * [llength $right_nets] + 1.00}]

    cellname create $name
    load $name
    set tracks {}
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $row_height}]
        set level {}
        set k 0
        foreach net $below {
            dict set level below $net [expr {$base - 0.55 - $k * $track_pitch}]
            incr k
        }
        set k 0
        foreach net $above {
            dict set level above $net [expr {$base + $height + 0.55 + $k * $track_pitch}]
            incr k
        }
        dict for {net y} [dict get $level below] {
            if {$net ne "inner"} {
                dict lappend tracks $net $y
            }
        }
        dict for {net y} [dict get $level above] {
            dict lappend tracks $net $y
        }

        set column 0
        foreach unit [lindex $plan $row] {
            set origin [expr {$column * $pitch}]
            set inner_x {}
            foreach {cell info} $cells slot $slots nets [toroid::mirror_nets $unit $steered $cascodes $regulated] {
                lassign [dict get $info bbox] x0 y0 x1 y1
                set x [toroid::q [expr {$origin + $slot}]]
                set y [toroid::q [expr {$base - $y0}]]
                box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
                getcell $cell child 0 0

                set bottom [expr {$y + min([lindex [dict get $info source] 1], [lindex [dict get $info drain] 1]) + 0.05}]
                set top [expr {$y + [lindex [dict get $info gate] 3] - 0.05}]
                foreach terminal {source drain gate} net $nets {
                    set tx [expr {$x + [lindex [toroid::centre [dict get $info $terminal]] 0]}]
                    if {$terminal eq "gate"} {
                        toroid::drop $tx $top [dict get $level above $net]
                    } else {
                        toroid::drop $tx $bottom [dict get $level below $net]
                        if {$net eq "inner"} {
                            lappend inner_x $tx
                        }
                    }
                }
            }

            # mirror drain to its cascodes, local to the segment
            if {[llength $inner_x]} {
                set y [dict get $level below inner]
                toroid::rect metal2 [expr {[tcl::mathfunc::min {*}$inner_x] - 0.25}] [expr {$y - $half}] \
                    [expr {[tcl::mathfunc::max {*}$inner_x] + 0.25}] [expr {$y + $half}]
            }
            incr column
        }

        # tracks run from their strap across the array
        foreach side {below above} {
            dict for {net y} [dict get $level $side] {
                if {$net eq "inner"} {
                    continue
                }
                if {$net eq "B"} {
                    if {$side eq "below"} {
                        set joints {}
                        for {set column 1} {$column < $columns} {incr column} {
                            lappend joints [expr {$column * $pitch - $gap / 2.0}]
                        }
                        toroid::tap_stripe $device [expr {$ring_left + 0.50}] [expr {$ring_right - 0.50}] $y $joints
                    }
                    toroid::rect metal2 [expr {$ring_left - 0.20}] [expr {$y - $half}] [expr {$ring_right + 0.20}] [expr {$y + $half}]
                    foreach x [list $ring_left $ring_right] {
                        toroid::pad metal1 $x $y 0.19
                        toroid::pad viali $x $y 0.085
                        toroid::pad via1 $x $y 0.13
                    }
                } elseif {$net in $left_nets} {
                    toroid::rect metal2 [expr {[dict get $strap_x $net] - 0.20}] [expr {$y - $half}] [expr {$array_right + 0.40}] [expr {$y + $half}]
                } else {
                    toroid::rect metal2 -0.40 [expr {$y - $half}] [expr {[dict get $strap_x $net] + 0.20}] [expr {$y + $half}]
                }
            }
        }
    }

    # straps join the rows on met3
    set strap_half [expr {$strap_width / 2.0}]
    dict for {net x} $strap_x {
        set levels [lsort -real [dict get $tracks $net]]
        foreach y $levels {
            toroid::pad via2 $x $y 0.14
        }
        toroid::label_port $net metal3 [expr {$x - $strap_half}] [expr {[lindex $levels 0] - $strap_half}] \
            [expr {$x + $strap_half}] [expr {[lindex $levels end] + $strap_half}] [expr {[lsearch $ports $net] + 1}]
    }

    toroid::body_ring $device $ring_left $ring_right [dict get $tracks B] [llength $ports]

    select top cell
    return [box values]
}
