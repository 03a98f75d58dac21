# plan of the guard ring: parameter checks, ports, and the rings' places
# around a region box, in um
#
# A p ring is p+ taps on the substrate; an n ring is n+ taps in an n-well
# annulus. With a tub, a deep n-well lies under the region and the p ring, and
# an n-well ring with n+ taps sits on the deep n-well's edge; the p ring is
# then the tub's ground, and an outer p ring can tie the substrate around the
# tub. The region is either a size or a pair or mirror case of the library,
# drawn inside and with its ports brought to the top.

namespace eval toroid {
    variable ring_region_min 1.0
    # contact and its enclosure by the tap, across the ring
    variable ring_contact 0.17
    variable ring_contact_space 0.17
    variable ring_tap_enclosure 0.12
    # gaps from the region to each ring, set by the spacing rules of the
    # wells with a margin
    variable ring_gap_p 0.50
    variable ring_gap_n 1.40
    variable ring_well_enclosure 0.18
    variable ring_well_min 0.84
    variable tub_gap 0.60
    variable tub_inside 1.13
    variable tub_outside 0.50
}

# least tap width that holds the given rows of contacts
proc toroid::ring_width_min {contacts} {
    variable ring_contact
    variable ring_contact_space
    variable ring_tap_enclosure
    return [expr {$contacts * $ring_contact + ($contacts - 1) * $ring_contact_space + 2 * $ring_tap_enclosure}]
}

proc toroid::ring_plan {params} {
    variable ring_region_min
    foreach key {type width contacts tub} {
        if {![dict exists $params $key]} {
            toroid::fail "parameter $key is missing"
        }
    }
    set type [dict get $params type]
    if {$type ni {p n}} {
        toroid::fail "parameter type: $type is neither p (p+ taps on the substrate) nor n (n+ taps in an n-well)"
    }
    set width [toroid::number $params width]
    set contacts [toroid::count $params contacts]
    set tub [toroid::flag $params tub]
    set substrate 0
    if {[dict exists $params substrate]} {
        set substrate [toroid::flag $params substrate]
    }
    if {$substrate && !$tub} {
        toroid::fail "parameter substrate: an outer substrate ring is drawn around a tub only"
    }
    if {abs($width * 100 - round($width * 100)) > 1e-6} {
        toroid::fail "parameter width: $width um is off the 10 nm grid, so its centre line would be off the 5 nm grid"
    }
    set least [toroid::ring_width_min $contacts]
    if {$width < $least - 1e-9} {
        toroid::fail "parameter width: $width um is narrower than one tap with $contacts row(s) of contacts ($least um)"
    }
    if {$tub && $type ne "p"} {
        toroid::fail "parameter tub: a tub needs a p ring as its ground; an n-well ring cannot sit inside the tub"
    }

    set plan [dict create type $type width $width contacts $contacts tub $tub substrate $substrate \
        inner "" inner_ports {} body B]
    if {[dict exists $params inner]} {
        if {[dict exists $params inner_w] || [dict exists $params inner_h]} {
            toroid::fail "parameter inner: give either an inner cell or inner_w and inner_h, not both"
        }
        if {![dict exists $params inner_params]} {
            toroid::fail "parameter inner: no case of cell [dict get $params inner] was read"
        }
        set inner [dict get $params inner_params]
        set generator [dict get $inner generator]
        if {$generator ni {ccpair mirror}} {
            toroid::fail "parameter inner: [dict get $params inner] is a $generator case; a ring holds a pair or a mirror"
        }
        toroid::plan $inner
        set polarity [dict get [toroid::device_info $inner] polarity]
        if {$generator eq "ccpair"} {
            set ports [toroid::ccpair_ports $inner]
        } else {
            set ports [toroid::mirror_ports $inner]
        }
        # an NMOS body on the same p region as a p ring is the ring's net,
        # and an n-well inside a tub joins the deep n-well and its ring
        set body B
        if {$type eq "p" && $polarity eq "n"} {
            set body GR
        } elseif {$tub && $polarity eq "p"} {
            set body NW
        }
        if {$body ne "B"} {
            set ports [lsearch -all -inline -not -exact $ports B]
        }
        dict set plan inner [dict get $params inner]
        dict set plan inner_case $inner
        dict set plan inner_ports $ports
        dict set plan body $body
    } else {
        set size_w [toroid::number $params inner_w]
        set size_h [toroid::number $params inner_h]
        foreach key {inner_w inner_h} {
            set value [dict get $params $key]
            if {$value < $ring_region_min - 1e-9} {
                toroid::fail "parameter $key: the region is too small, $value um against at least $ring_region_min um"
            }
            if {![toroid::on_grid $value]} {
                toroid::fail "parameter $key is off the 5 nm grid: $value"
            }
        }
        dict set plan region [list 0 0 $size_w $size_h]
    }
    set ports [dict get $plan inner_ports]
    lappend ports GR
    if {$tub} {
        lappend ports NW
    }
    if {$substrate} {
        lappend ports SUB
    }
    dict set plan ports $ports
    return $plan
}

proc toroid::ring_ports {params} {
    return [dict get [toroid::ring_plan $params] ports]
}

proc toroid::grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

# four strips of a loop of the given width outside an inner box
proc toroid::loop {inner width} {
    lassign $inner x0 y0 x1 y1
    set a [expr {$x0 - $width}]
    set b [expr {$y0 - $width}]
    set c [expr {$x1 + $width}]
    set d [expr {$y1 + $width}]
    return [list [list $a $b $c $y0] [list $a $y1 $c $d] [list $a $y0 $x0 $y1] [list $x1 $y0 $c $y1]]
}

# one tap ring: its inner box and the strips of diffusion, contacts and metal
proc toroid::tap_ring {inner width contacts} {
    variable ring_contact
    variable ring_contact_space
    set half [expr {$width / 2.0}]
    set cut [expr {$contacts * $ring_contact + ($contacts - 1) * $ring_contact_space}]
    set centre [toroid::grow $inner [expr {$half - $cut / 2.0}]]
    return [dict create inner $inner outer [toroid::grow $inner $width] \
        tap [toroid::loop $inner $width] contact [toroid::loop $centre $cut] \
        metal [toroid::loop $inner $width]]
}

# every ring's shapes around a region box
proc toroid::ring_shapes {plan region} {
    variable ring_gap_p
    variable ring_gap_n
    variable ring_well_enclosure
    variable ring_well_min
    variable tub_gap
    variable tub_inside
    variable tub_outside

    set width [dict get $plan width]
    set contacts [dict get $plan contacts]
    set shapes [dict create wells {} deep {}]
    if {[dict get $plan type] eq "p"} {
        set ring [toroid::tap_ring [toroid::grow $region $ring_gap_p] $width $contacts]
    } else {
        set enclosure [expr {max($ring_well_enclosure, ($ring_well_min - $width) / 2.0)}]
        set ring [toroid::tap_ring [toroid::grow $region [expr {$ring_gap_n + $enclosure}]] $width $contacts]
        dict set shapes wells [toroid::loop [toroid::grow [dict get $ring inner] -$enclosure] [expr {$width + 2 * $enclosure}]]
    }
    dict set shapes ring $ring

    if {[dict get $plan tub]} {
        # the n-well ring sits on the deep n-well's edge, tub_inside over it
        # and tub_outside beyond it, with its n+ taps in the middle
        set well_inner [toroid::grow [dict get $ring outer] $tub_gap]
        set well_width [expr {max($tub_inside + $tub_outside, $width + 2 * $ring_well_enclosure + 0.2)}]
        set tap_inner [toroid::grow $well_inner [expr {($well_width - $width) / 2.0}]]
        set tap_inner [lmap value $tap_inner {toroid::q $value}]
        dict set shapes tub_ring [toroid::tap_ring $tap_inner $width $contacts]
        dict set shapes wells [toroid::loop $well_inner $well_width]
        dict set shapes deep [toroid::grow $well_inner [expr {$well_width - $tub_outside}]]
        if {[dict get $plan substrate]} {
            set outside [toroid::grow $well_inner [expr {$well_width + $tub_gap}]]
            dict set shapes substrate_ring [toroid::tap_ring $outside $width $contacts]
        }
    }
    return $shapes
}
