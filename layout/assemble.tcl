# a lane cell from library parts: the parts in one row, their port straps
# brought up into a channel of metal2 tracks, one track per net, and the
# whole in a tub with its guard rings

namespace eval assemble {
    variable part_gap 2.0
    variable channel_gap 1.5
    variable track_pitch 1.2
    variable track_half 0.2
    variable supply_half 0.45
    variable ring_margin 1.0
    variable ring {type p width 0.5 contacts 1 tub 1 substrate 1}
}

# plan: x of every part's left edge along one row, given the parts' widths,
# the row starting at x0 or, when right is given, ending there
proc assemble::place {order widths x0 {right ""}} {
    variable part_gap
    set total [expr {$part_gap * ([llength $order] - 1)}]
    foreach part $order {
        if {![dict exists $widths $part]} {
            error "part $part has no width"
        }
        set total [expr {$total + [dict get $widths $part]}]
    }
    set x [expr {$right eq "" ? $x0 : $right - $total}]
    set places {}
    foreach part $order {
        dict set places $part [toroid::q $x]
        set x [expr {$x + [dict get $widths $part] + $part_gap}]
    }
    return $places
}

# plan: a track for each net, bottom up in the order given, spanning every
# x it must reach; a "-" in the order leaves that track position empty
proc assemble::tracks {order taps base} {
    variable track_pitch
    variable track_half
    set tracks {}
    set index 0
    foreach net $order {
        if {$net eq "-"} {
            incr index
            continue
        }
        if {[dict exists $tracks $net]} {
            error "net $net has two tracks"
        }
        # a port that reaches no device keeps a short track of its own
        set xs {0.25 0.75}
        if {[dict exists $taps $net]} {
            set xs [lmap tap [dict get $taps $net] {lindex $tap 0}]
        }
        set y [toroid::q [expr {$base + $index * $track_pitch}]]
        dict set tracks $net [list $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
        incr index
    }
    foreach net [dict keys $taps] {
        if {$net ni $order} {
            error "net $net reaches a part but has no track"
        }
    }
    return $tracks
}

# the via of a body pad beside a metal1 label: a via1 that is there already,
# or else the local interconnect contact that the via1 will sit on
proc assemble::pad_under {rects x y} {
    foreach layer {via1 viali} kind {via lift} {
        if {![dict exists $rects $layer]} {
            continue
        }
        foreach item [dict get $rects $layer] {
            lassign [toroid::centre $item] cx cy
            if {abs($cx - $x) < 0.35 && abs($cy - $y) < 0.35} {
                return [list $kind [toroid::q $cx] [toroid::q $cy]]
            }
        }
    }
    error "no via or contact beside the label at $x $y"
}

# draw one part and return its bbox and the taps of its ports, in um of the part
proc assemble::part {cell part params nets} {
    set name ${cell}_$part
    toroid::plan $params
    toroid::draw $name $params
    save $name
    select top cell
    set bbox [lmap value [box values] {expr {$value * [toroid::unit]}}]
    set rects [toroid::mag_rects $name.mag]
    set taps {}
    foreach label [toroid::mag_labels $name.mag] {
        lassign $label port layer x0 y0 x1 y1
        if {![dict exists $nets $port]} {
            error "port $port of part $part has no net"
        }
        if {$layer eq "metal3"} {
            lappend taps [list $port strap [expr {($x0 + $x1) / 2.0}] $y1]
        } elseif {$layer eq "metal1"} {
            lappend taps [list $port {*}[assemble::pad_under $rects [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]]
        } else {
            error "port $port of part $part is labelled on $layer"
        }
    }
    foreach port [dict keys $nets] {
        if {$port ni [lmap tap $taps {lindex $tap 0}]} {
            error "part $part has no port $port"
        }
    }
    return [list $name $bbox $taps]
}

# plan: every tap in the cell's coordinates with the way to its track (1 up,
# -1 down), and each part's name, offset and flip
proc assemble::taps {description drawn places ceiling shift} {
    lassign [dict get $description rows] lower upper
    set taps {}
    set placed {}
    foreach part [concat $lower $upper] {
        lassign [dict get $drawn $part] name bbox part_taps
        lassign $bbox x0 y0 x1 y1
        set flip [expr {$part in $upper}]
        set dx [expr {[dict get $places $part] - $x0 + ($flip ? $shift : 0.0)}]
        set dy [expr {$flip ? $ceiling + $y1 : -$y0}]
        foreach tap $part_taps {
            lassign $tap port kind x y
            set net [dict get $description nets $part $port]
            set y [expr {$flip ? $dy - $y : $y + $dy}]
            dict lappend taps $net [list [toroid::q [expr {$x + $dx}]] [toroid::q $y] $kind [expr {$flip ? -1 : 1}]]
        }
        dict set placed $part [list $name [toroid::q $dx] [toroid::q $dy] $flip]
    }
    return [list $taps $placed]
}

# plan: pairs of risers, one from each row, that would lie within metal3
# spacing of each other, unless they are one net on one line
proc assemble::clashes {taps tracks} {
    set up {}
    set down {}
    dict for {net list} $taps {
        set track [lindex [dict get $tracks $net] 0]
        foreach tap $list {
            lassign $tap x y kind way
            if {$way > 0} {
                lappend up [list $net $x $track]
            } else {
                lappend down [list $net $x $track]
            }
        }
    }
    set count 0
    foreach riser $up {
        lassign $riser net x top
        foreach other $down {
            lassign $other other_net other_x bottom
            set apart [expr {abs($x - $other_x)}]
            if {$apart < 0.75 && ($net ne $other_net || $apart > 0.01) && $bottom < $top + 0.75} {
                incr count
            }
        }
    }
    return $count
}

# a cell from its description: parts, their nets, the track order and the
# top-level ports
proc assemble::cell {cell description} {
    variable supply_half
    variable track_pitch
    variable channel_gap
    variable track_half
    variable ring_margin
    variable ring

    set drawn {}
    set widths {}
    foreach {part params} [dict get $description parts] {
        set nets [dict get $description nets $part]
        set drawn_part [assemble::part $cell $part $params $nets]
        dict set drawn $part $drawn_part
        lassign [lindex $drawn_part 1] x0 y0 x1 y1
        dict set widths $part [expr {$x1 - $x0}]
    }
    # the lower row sits on y = 0 with its ports facing up; the upper row is
    # flipped upside down above the channel, its ports facing down
    lassign [dict get $description rows] lower upper
    set places [assemble::place $lower $widths 0.0]
    if {[dict exists $description align]} {
        lassign [dict get $description align] anchor
        set right [expr {[dict get $places $anchor] + [dict get $widths $anchor]}]
        set places [dict merge $places [assemble::place $upper $widths 0.0 $right]]
    } else {
        set places [dict merge $places [assemble::place $upper $widths 0.0]]
    }
    set height 0.0
    foreach part $lower {
        lassign [lindex [dict get $drawn $part] 1] x0 y0 x1 y1
        set height [expr {max($height, $y1 - $y0)}]
    }
    set base [toroid::q [expr {$height + $channel_gap}]]
    set count [llength [dict get $description tracks]]
    set ceiling [toroid::q [expr {$base + ($count - 1) * $track_pitch + $channel_gap}]]

    # the upper row slides along x until no strap coming down passes within
    # metal3 spacing of one going up
    set best ""
    for {set step 0} {$step <= 240} {incr step} {
        set shift [expr {($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
        lassign [assemble::taps $description $drawn $places $ceiling $shift] taps placed
        set tracks [assemble::tracks [dict get $description tracks] $taps $base]
        set clashes [assemble::clashes $taps $tracks]
        if {$best eq "" || $clashes < [lindex $best 0]} {
            set best [list $clashes $taps $placed $tracks]
        }
        if {$clashes == 0} {
            break
        }
    }
    lassign $best clashes taps places tracks
    if {$clashes} {
        error "$clashes straps of the two rows cross within metal3 spacing at every shift of the upper row"
    }

    cellname create $cell
    load $cell
    foreach part [concat $lower $upper] {
        lassign [dict get $places $part] name dx dy flip
        box [format %.3fum $dx] [format %.3fum $dy] [format %.3fum $dx] [format %.3fum $dy]
        if {$flip} {
            getcell $name v child 0 0
        } else {
            getcell $name child 0 0
        }
    }

    # straps and lifted body taps run up to their net's track
    dict for {net span} $tracks {
        lassign $span track left right
        toroid::rect metal2 $left [expr {$track - $track_half}] $right [expr {$track + $track_half}]
    }
    dict for {net list} $taps {
        set track [lindex [dict get $tracks $net] 0]
        foreach tap $list {
            lassign $tap x y kind way
            if {$kind ne "strap"} {
                if {$kind eq "lift"} {
                    toroid::pad via1 $x $y 0.13
                }
                toroid::pad metal2 $x $y 0.20
                toroid::pad via2 $x $y 0.14
                set from [expr {$y - $way * 0.25}]
            } else {
                set from [expr {$y - $way * 0.40}]
            }
            set to [expr {$track + $way * 0.20}]
            toroid::rect metal3 [expr {$x - 0.20}] [expr {min($from, $to)}] [expr {$x + 0.20}] [expr {max($from, $to)}]
            toroid::pad via2 $x $track 0.14
        }
    }

    # tub and rings around parts and channel
    select top cell
    set region [toroid::grow [lmap value [box values] {expr {$value * [toroid::unit]}}] $ring_margin]
    lassign $region rx0 ry0 rx1 ry1
    set plan [toroid::ring_plan [dict merge $ring [dict create inner_w [toroid::q [expr {$rx1 - $rx0}]] inner_h [toroid::q [expr {$ry1 - $ry0}]]]]]
    set shapes [toroid::draw_rings $cell $plan $region]

    # the supply tracks are widened and run out to their rings at both ends
    # of the channel. With a narrow VSSA track tied at one end, its
    # resistance bounced the tubs' ground at every edge and doubled the
    # kickback.
    foreach {net key} [dict get $description rings] {
        lassign [dict get $tracks $net] track left right
        set xs {}
        foreach strip {2 3} {
            lassign [lindex [dict get $shapes $key metal] $strip] sx0 sy0 sx1 sy1
            lappend xs [toroid::q [expr {($sx0 + $sx1) / 2.0}]]
        }
        lassign $xs x0 x1
        toroid::rect metal2 [expr {$x0 - 0.20}] [expr {$track - $supply_half}] [expr {$x1 + 0.20}] [expr {$track + $supply_half}]
        foreach x $xs {
            foreach dy {-0.25 0.25} {
                toroid::pad via1 $x [expr {$track + $dy}] 0.13
            }
        }
    }

    # ports on their tracks, the substrate on its ring
    set index 0
    foreach port [dict get $description ports] {
        incr index
        if {$port eq [dict get $description substrate]} {
            toroid::label_ring $port [dict get $shapes substrate_ring] $index
            continue
        }
        lassign [dict get $tracks $port] track left right
        toroid::label_port $port metal2 $left [expr {$track - $track_half}] [expr {$left + 0.5}] [expr {$track + $track_half}] $index 0
    }
    select top cell
    return [lmap value [box values] {expr {$value * [toroid::unit]}}]
}

# draw one cell from its description into FOLDER and GDS, with the parts'
# cases beside the GDS for the geometry check
proc assemble::main {script describe argv} {
    set arguments [lrange $argv [expr {[lsearch $argv --] + 1}] end]
    lassign $arguments cell folder gds
    if {[catch {
        set description [$describe $cell]
        file mkdir $folder [file dirname $gds]
        set gds [file normalize $gds]
        cd $folder
        assemble::cell $cell $description
        save $cell
        gds write $gds

        set handle [open [file rootname $gds].parts w]
        puts $handle "# generated by $script: one part of $cell per line, its case as keys and values"
        foreach {part params} [dict get $description parts] {
            puts $handle "$part $params"
        }
        close $handle
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    quit -noprompt
}
