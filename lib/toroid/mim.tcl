# one plate by the PDK generator, and where its capm and bottom plate lie
proc toroid::mim_segment {cell w l} {
    set generator sky130::sky130_fd_pr__cap_mim_m3_1
    set settings [dict merge [${generator}_defaults] [dict create w $w l $l nx 1 ny 1]]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    ${generator}_draw $settings
    save $cell

    set rects [toroid::mag_rects $cell.mag]
    set capm {}
    foreach layer {mimcap mimcapcontact} {
        if {[dict exists $rects $layer]} {
            lappend capm {*}[dict get $rects $layer]
        }
    }
    if {$capm eq "" || ![dict exists $rects metal3]} {
        toroid::fail "the generator of sky130_fd_pr__cap_mim_m3_1 drew no capm or no bottom plate"
    }
    return [dict create capm [toroid::bounds $capm] metal3 [toroid::bounds [dict get $rects metal3]]]
}

proc toroid::mim {name params} {
    variable mim_surround
    variable mim_strip
    set plan [toroid::mim_plan $params]
    set segment [toroid::mim_segment ${name}_seg [dict get $plan w] [dict get $plan l]]

    # the plan's bottom plate must be the one the generator drew
    lassign [dict get $segment capm] cx0 cy0 cx1 cy1
    lassign [dict get $segment metal3] mx0 my0 mx1 my1
    foreach {drawn planned} [list [expr {$cx0 - $mx0}] $mim_surround [expr {$cy0 - $my0}] $mim_surround \
            [expr {$my1 - $cy1}] $mim_surround [expr {$mx1 - $cx1}] $mim_strip] {
        if {abs($drawn - $planned) > 1e-6} {
            toroid::fail "the generator of sky130_fd_pr__cap_mim_m3_1 drew its bottom plate $drawn um beyond capm, not $planned um"
        }
    }

    cellname create $name
    load $name
    foreach plate [dict get $plan plates] {
        lassign $plate x0 y0
        set x [toroid::q [expr {$x0 - $cx0}]]
        set y [toroid::q [expr {$y0 - $cy0}]]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell ${name}_seg child 0 0
    }

    if {[dict get $plan bridge] ne ""} {
        toroid::rect metal3 {*}[dict get $plan bridge]
    }
    foreach port [toroid::mim_ports] {
        toroid::rect metal3 {*}[dict get $plan tabs $port]
    }
    foreach strap [dict get $plan straps] {
        toroid::rect metal4 {*}$strap
    }
    toroid::rect metal4 {*}[dict get $plan bar]
    toroid::rect via3 {*}[dict get $plan via]

    set index 0
    foreach port [toroid::mim_ports] {
        toroid::label_port $port metal3 {*}[dict get $plan tabs $port] [incr index] 0
    }

    select top cell
    return [box values]
}
