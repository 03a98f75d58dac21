package provide toroid 0.1
package require toroid::plan

namespace eval toroid {
    # ring taps and device draw procedures of the PDK generators
    variable ring_types {
        nfet_01v8_lvt {plus_diff_type psd plus_contact_type psc sub_type psub}
        pfet_01v8_lvt {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.18}
        nfet_03v3_nvt {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub diff_spacing 0.30 diff_tap_space 0.38 diff_gate_space 0.38}
    }
    variable track_width 0.30
    variable track_pitch 0.60
    variable strap_width 0.40
}

proc toroid::rect {layer x0 y0 x1 y1} {
    set coords {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend coords [format %.3fum [toroid::q $value]]
    }
    box {*}$coords
    paint $layer
}

# box of one layer centred on a point
proc toroid::pad {layer x y half_x {half_y ""}} {
    if {$half_y eq ""} {
        set half_y $half_x
    }
    toroid::rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc toroid::label_port {name layer x0 y0 x1 y1 index {draw 1}} {
    if {$draw} {
        toroid::rect $layer $x0 $y0 $x1 $y1
    } else {
        box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    }
    label $name c $layer
    port make $index
}

# rectangles of a saved .mag, in um, grouped by layer
proc toroid::mag_rects {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    set layer ""
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                dict lappend rects $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            }
        }
    }
    return $rects
}

proc toroid::bounds {boxes} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach item $boxes {
        lassign $item a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# one transistor by the PDK generator, and where its metal lies
proc toroid::segment {cell params} {
    set device [dict get $params device]
    set generator sky130::sky130_fd_pr__${device}
    set settings [dict merge [${generator}_defaults] [dict create \
        w [dict get $params w] l [dict get $params l] nf 1 m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]]

    cellname create $cell
    load $cell
    box values 0 0 0 0
    ${generator}_draw $settings
    save $cell

    set rects [toroid::mag_rects $cell.mag]
    set all {}
    set diffusion {}
    dict for {layer boxes} $rects {
        lappend all {*}$boxes
        if {[regexp {^(mv)?[np]diff} $layer]} {
            lappend diffusion {*}$boxes
        }
    }
    set diff_top [lindex [toroid::bounds $diffusion] 3]
    set source {}
    set drain {}
    set gate {}
    foreach item [dict get $rects metal1] {
        lassign $item x0 y0 x1 y1
        if {($y0 + $y1) / 2.0 > $diff_top} {
            lappend gate $item
        } elseif {$x1 <= 0} {
            lappend source $item
        } else {
            lappend drain $item
        }
    }
    if {$source eq "" || $drain eq "" || $gate eq ""} {
        toroid::fail "the generator of $device drew no metal on a terminal"
    }
    return [dict create bbox [toroid::bounds $all] source [toroid::bounds $source] \
        drain [toroid::bounds $drain] gate [toroid::bounds $gate]]
}

proc toroid::centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# a vertical m1 stub from a terminal to its m2 track, with the via
proc toroid::drop {x from track} {
    toroid::rect metal1 [expr {$x - 0.13}] [expr {min($from, $track - 0.16)}] [expr {$x + 0.13}] [expr {max($from, $track + 0.16)}]
    toroid::pad via1 $x $track 0.13
}

proc toroid::ccpair {name params} {
    variable track_width
    variable track_pitch
    variable strap_width

    set plan [toroid::ccpair_plan $params]
    set device [dict get $params device]
    set segment [toroid::segment ${name}_seg $params]

    lassign [dict get $segment bbox] bx0 by0 bx1 by1
    set source_x [lindex [toroid::centre [dict get $segment source]] 0]
    set drain_x [lindex [toroid::centre [dict get $segment drain]] 0]
    set gate_x [lindex [toroid::centre [dict get $segment gate]] 0]
    set terminal_bottom [expr {min([lindex [dict get $segment source] 1], [lindex [dict get $segment drain] 1])}]
    set gate_top [lindex [dict get $segment gate] 3]

    # native devices sit in thick oxide, which needs wider gaps
    set gap [expr {$device eq "nfet_03v3_nvt" ? 0.80 : 0.50}]
    set pitch [toroid::q [expr {$bx1 - $bx0 + $gap}]]
    set columns [llength [lindex $plan 0]]
    set rows [llength $plan]
    set half [expr {$track_width / 2.0}]

    # four tracks below each row and three above, or five below when each
    # device has its own source
    set split [expr {"SA" in [toroid::ccpair_ports $params]}]
    set lowest [expr {$split ? 4 : 3}]
    set below [expr {$by0 - 0.55}]
    set above [expr {$by1 + 0.55}]
    set row_height [toroid::q [expr {($above + 2 * $track_pitch) - ($below - $lowest * $track_pitch) + $track_width + 0.40}]]

    cellname create $name
    load $name
    set left_device [expr {$bx0}]
    set right_device [expr {($columns - 1) * $pitch + $bx1}]
    set middle [toroid::q [expr {($columns - 1) * $pitch / 2.0}]]
    set strap_drain_left [expr {$left_device - 0.80}]
    set strap_gate_left [expr {$left_device - 1.60}]
    set strap_drain_right [expr {2 * $middle - $strap_drain_left}]
    set strap_gate_right [expr {2 * $middle - $strap_gate_left}]
    set ring_left [expr {$strap_gate_left - 1.00}]
    set ring_right [expr {2 * $middle - $ring_left}]

    set tracks {}
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $row_height}]
        set swap [expr {$row % 2}]
        if {$split} {
            set drain_a [expr {$base + $below - ($swap ? 3 : 0) * $track_pitch}]
            set source_a [expr {$base + $below - ($swap ? 2 : 1) * $track_pitch}]
            set source_b [expr {$base + $below - ($swap ? 1 : 2) * $track_pitch}]
            set drain_b [expr {$base + $below - ($swap ? 0 : 3) * $track_pitch}]
        } else {
            set drain_a [expr {$base + $below - ($swap ? 2 : 0) * $track_pitch}]
            set drain_b [expr {$base + $below - ($swap ? 0 : 2) * $track_pitch}]
            set source_a [expr {$base + $below - $track_pitch}]
            set source_b $source_a
        }
        set body_low [expr {$base + $below - $lowest * $track_pitch}]
        set gate_a [expr {$base + $above + ($swap ? 1 : 0) * $track_pitch}]
        set gate_b [expr {$base + $above + ($swap ? 0 : 1) * $track_pitch}]
        set body_high [expr {$base + $above + 2 * $track_pitch}]
        dict lappend tracks DA $drain_a
        dict lappend tracks DB $drain_b
        if {$split} {
            dict lappend tracks SA $source_a
            dict lappend tracks SB $source_b
        } else {
            dict lappend tracks S $source_a
        }
        dict lappend tracks GA $gate_a
        dict lappend tracks GB $gate_b
        dict lappend tracks B $body_low $body_high

        set column 0
        foreach unit [lindex $plan $row] {
            set x [toroid::q [expr {$column * $pitch}]]
            box [format %.3fum $x] [format %.3fum $base] [format %.3fum $x] [format %.3fum $base]
            getcell ${name}_seg child 0 0
            switch $unit {
                A { set targets [list $source_a $drain_a $gate_a] }
                B { set targets [list $source_b $drain_b $gate_b] }
                D { set targets [list $body_low $body_low $body_high] }
            }
            lassign $targets to_source to_drain to_gate
            toroid::drop [expr {$x + $source_x}] [expr {$base + $terminal_bottom + 0.05}] $to_source
            toroid::drop [expr {$x + $drain_x}] [expr {$base + $terminal_bottom + 0.05}] $to_drain
            toroid::drop [expr {$x + $gate_x}] [expr {$base + $gate_top - 0.05}] $to_gate
            incr column
        }

        # tracks mirror each other about the centre line
        set first [expr {-0.40}]
        set last [expr {($columns - 1) * $pitch + 0.40}]
        toroid::rect metal2 [expr {$strap_drain_left - 0.20}] [expr {$drain_a - $half}] $last [expr {$drain_a + $half}]
        toroid::rect metal2 $first [expr {$drain_b - $half}] [expr {$strap_drain_right + 0.20}] [expr {$drain_b + $half}]
        toroid::rect metal2 [expr {$strap_gate_left - 0.20}] [expr {$gate_a - $half}] $last [expr {$gate_a + $half}]
        toroid::rect metal2 $first [expr {$gate_b - $half}] [expr {$strap_gate_right + 0.20}] [expr {$gate_b + $half}]
        foreach level [lsort -unique [list $source_a $source_b]] {
            toroid::rect metal2 $first [expr {$level - $half}] $last [expr {$level + $half}]
        }
        foreach track [list $body_low $body_high] {
            toroid::rect metal2 [expr {$ring_left - 0.20}] [expr {$track - $half}] [expr {$ring_right + 0.20}] [expr {$track + $half}]
            foreach x [list $ring_left $ring_right] {
                toroid::pad metal1 $x $track 0.19
                toroid::pad viali $x $track 0.085
                toroid::pad via1 $x $track 0.13
            }
        }
    }

    # straps join the rows, the common source runs up the centre
    set strap_half [expr {$strap_width / 2.0}]
    # the A and B straps span the same height to load both sides alike, and
    # the source spine passes every row, where it lies beside an A drain in
    # some rows and a B drain in the others
    if {$split} {
        set straps [list GA $strap_gate_left 2 GB DA $strap_drain_left 1 DB SA [expr {$middle - 0.40}] 3 SB \
            SB [expr {$middle + 0.40}] 6 SA DB $strap_drain_right 4 DA GB $strap_gate_right 5 GA]
        set body_index 7
    } else {
        set straps [list GA $strap_gate_left 2 GB DA $strap_drain_left 1 DB S $middle 5 B DB $strap_drain_right 3 DA GB $strap_gate_right 4 GA]
        set body_index 6
    }
    foreach {net x index partner} $straps {
        set span [lsort -real [concat [dict get $tracks $net] [dict get $tracks $partner]]]
        set low [expr {[lindex $span 0] - $strap_half}]
        set high [expr {[lindex $span end] + $strap_half}]
        foreach level [dict get $tracks $net] {
            toroid::pad via2 $x $level 0.14
        }
        toroid::label_port $net metal3 [expr {$x - $strap_half}] $low [expr {$x + $strap_half}] $high $index
    }

    toroid::body_ring $device $ring_left $ring_right [dict get $tracks B] $body_index

    select top cell
    return [box values]
}

# body ring from the PDK's own guard ring procedure, through the end of every
# body track, labelled B on the first
proc toroid::body_ring {device ring_left ring_right body_tracks index} {
    variable ring_types
    set body_levels [lsort -real $body_tracks]
    set ring_bottom [expr {[lindex $body_levels 0] - 0.80}]
    set ring_top [expr {[lindex $body_levels end] + 0.80}]
    set ring_params [dict merge $sky130::ruleset [dict get $ring_types $device] {full_metal 1 rlcov 100 tbcov 100 grc 1 glc 1 gtc 1 gbc 1}]
    set centre_x [expr {($ring_left + $ring_right) / 2.0}]
    set centre_y [expr {($ring_bottom + $ring_top) / 2.0}]
    box [format %.3fum $centre_x] [format %.3fum $centre_y] [format %.3fum $centre_x] [format %.3fum $centre_y]
    sky130::guard_ring [toroid::q [expr {$ring_right - $ring_left}]] [toroid::q [expr {$ring_top - $ring_bottom}]] $ring_params
    if {[dict get $ring_types $device sub_type] eq "nwell"} {
        toroid::rect nwell [expr {$ring_left - 0.50}] [expr {$ring_bottom - 0.50}] [expr {$ring_right + 0.50}] [expr {$ring_top + 0.50}]
    }
    set body_label [lindex $body_levels 0]
    toroid::label_port B metal1 [expr {$ring_left - 0.19}] [expr {$body_label - 0.05}] [expr {$ring_left - 0.14}] [expr {$body_label + 0.05}] $index 0
    return [list $ring_left $ring_bottom $ring_right $ring_top]
}

# one cell by its generator; returns its bounding box in um
proc toroid::draw {name params} {
    switch [dict get $params generator] {
        ccpair { set bbox [toroid::ccpair $name $params] }
        mirror { set bbox [toroid::mirror $name $params] }
        ring { set bbox [toroid::ring $name $params] }
        shield { set bbox [toroid::shield $name $params] }
        respair { set bbox [toroid::respair $name $params] }
        mim { set bbox [toroid::mim $name $params] }
        default { toroid::fail "unknown generator [dict get $params generator]" }
    }
    return $bbox
}

# magic names a saved cell after its file, so work inside the folder
proc toroid::build {name params folder gds} {
    set gds [file normalize $gds]
    set here [pwd]
    cd $folder
    try {
        toroid::draw $name $params
        save $name
        gds write $gds
    } finally {
        cd $here
    }
}
