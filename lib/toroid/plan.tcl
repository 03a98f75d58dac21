package provide toroid::plan 0.1

namespace eval toroid {
    # model bins of the native device, used to keep W and L off their edges
    variable devices {
        nfet_01v8_lvt {polarity n wmin 0.42 lmin 0.35 lmax 20.0 lbins {} wbins {}}
        pfet_01v8_lvt {polarity p wmin 0.42 lmin 0.35 lmax 20.0 lbins {} wbins {}}
        nfet_03v3_nvt {polarity n wmin 0.42 lmin 0.6 lmax 0.908 lbins {0.5 0.6 0.908} wbins {0.42 0.7 1.0 4.0}}
    }
}

proc toroid::fail {message} {
    return -code error -errorcode {TOROID PARAMS} $message
}

proc toroid::number {params key} {
    if {![dict exists $params $key]} {
        toroid::fail "parameter $key is missing"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        toroid::fail "parameter $key is not a number: $value"
    }
    return $value
}

proc toroid::count {params key {least 1}} {
    if {![dict exists $params $key]} {
        toroid::fail "parameter $key is missing"
    }
    set value [dict get $params $key]
    if {![string is integer -strict $value] || $value < $least} {
        toroid::fail "parameter $key must be a whole number of at least $least: $value"
    }
    return $value
}

# nearest point of the 5 nm grid
proc toroid::q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc toroid::on_grid {value} {
    return [expr {abs($value * 200.0 - round($value * 200.0)) < 1e-6}]
}

proc toroid::device_info {params} {
    variable devices
    if {![dict exists $params device]} {
        toroid::fail "parameter device is missing"
    }
    set device [dict get $params device]
    if {![dict exists $devices $device]} {
        toroid::fail "parameter device: unknown device $device (allowed: [join [dict keys $devices] {, }])"
    }
    set info [dict get $devices $device]
    set w [toroid::number $params w]
    set l [toroid::number $params l]

    if {$w < [dict get $info wmin] - 1e-9} {
        toroid::fail "parameter w: $w um is under the minimum [dict get $info wmin] um of $device"
    }
    if {$l < [dict get $info lmin] - 1e-9 || $l > [dict get $info lmax] + 1e-9} {
        toroid::fail "parameter l: $l um is outside [dict get $info lmin] to [dict get $info lmax] um for $device"
    }
    foreach edge [dict get $info lbins] {
        if {abs($l - $edge) < 1e-6} {
            toroid::fail "parameter l: $l um is on a model bin edge of $device"
        }
    }
    foreach edge [dict get $info wbins] {
        if {abs($w - $edge) < 1e-6 && $edge > [dict get $info wmin]} {
            toroid::fail "parameter w: $w um is on a model bin edge of $device"
        }
    }
    if {![toroid::on_grid $w] || ![toroid::on_grid $l]} {
        toroid::fail "parameter w or l is off the 5 nm grid: w $w l $l"
    }
    return $info
}

# ports of a pair; with split sources each device keeps its own source
proc toroid::ccpair_ports {params} {
    set sources common
    if {[dict exists $params sources]} {
        set sources [dict get $params sources]
    }
    switch -- $sources {
        common { return {DA GA DB GB S B} }
        split { return {DA GA SA DB GB SB B} }
        default { toroid::fail "parameter sources: $sources is neither common nor split" }
    }
}

# rows of A, B and D (dummy) for a common-centroid pair
proc toroid::ccpair_plan {params} {
    toroid::device_info $params
    toroid::ccpair_ports $params
    set segments [toroid::count $params segments]
    set rows [toroid::count $params rows 2]
    set dummies [toroid::count $params dummies]

    if {$segments % $rows != 0} {
        toroid::fail "parameter segments: $segments segments per device do not split evenly over $rows rows"
    }
    set per_row [expr {$segments / $rows}]
    if {$rows % 2 != 0 && $per_row % 2 != 0} {
        toroid::fail "parameter rows: $rows rows of $per_row segments per device cannot be placed in common centroid"
    }

    # ABBA ABBA ..., with a trailing AB when the count per row is odd
    set base {}
    for {set i 0} {$i < $per_row / 2} {incr i} {
        lappend base A B B A
    }
    if {$per_row % 2} {
        lappend base A B
    }

    # odd rows are swapped, which pairs an odd count with its mirror
    set plan {}
    for {set row 0} {$row < $rows} {incr row} {
        set line [lrepeat $dummies D]
        foreach unit $base {
            if {$row % 2} {
                set unit [string map {A B B A} $unit]
            }
            lappend line $unit
        }
        lappend line {*}[lrepeat $dummies D]
        lappend plan $line
    }
    return $plan
}

proc toroid::read_case {path} {
    if {![file readable $path]} {
        toroid::fail "case file $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set params {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            toroid::fail "case file $path: line is not a key and a value: $line"
        }
        dict set params {*}$line
    }
    foreach key {cell generator} {
        if {![dict exists $params $key]} {
            toroid::fail "case file $path has no $key"
        }
    }
    # a ring's inner cell is another case beside this one
    if {[dict exists $params inner]} {
        set inner [file join [file dirname $path] [dict get $params inner].case]
        if {![file readable $inner]} {
            toroid::fail "parameter inner: no case [dict get $params inner] in [file dirname $path]"
        }
        dict set params inner_params [toroid::read_case $inner]
    }
    return $params
}

# optional switches of a mirror, 0 or 1
proc toroid::mirror_flag {params key default} {
    if {![dict exists $params $key]} {
        return $default
    }
    set value [dict get $params $key]
    if {$value ni {0 1}} {
        toroid::fail "parameter $key must be 0 or 1, not $value"
    }
    return $value
}

# sizes of one mirror segment, checked like a pair's
proc toroid::mirror_devices {params} {
    set device [dict get $params device]
    if {$device ni {nfet_01v8_lvt pfet_01v8_lvt}} {
        toroid::fail "parameter device: a mirror takes nfet_01v8_lvt or pfet_01v8_lvt, not $device"
    }
    set info [toroid::device_info $params]
    if {![toroid::mirror_flag $params cascodes 1]} {
        return $info
    }
    foreach key {cascode_w cascode_l} {
        toroid::number $params $key
    }
    if {[catch {toroid::device_info [dict create device $device \
            w [dict get $params cascode_w] l [dict get $params cascode_l]]} message]} {
        toroid::fail [string map {{parameter w or l} {parameter cascode_w or cascode_l} {parameter w:} {parameter cascode_w:} {parameter l:} {parameter cascode_l:}} $message]
    }
    return $info
}

# groups of a binary mirror: R for the reference, then 1, 2, 4 ... units
proc toroid::mirror_groups {params} {
    set bits [toroid::count $params bits]
    if {$bits > 4} {
        toroid::fail "parameter bits: at most 4 binary branches, not $bits"
    }
    set reference [toroid::count $params reference]
    set groups [list R $reference]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend groups [expr {1 << $bit}] [expr {1 << $bit}]
    }
    return $groups
}

# rows of R, 1, 2, 4 and D (dummy) segments, point-symmetric about the
# array centre, so every group's centroid sits on it
proc toroid::mirror_plan {params} {
    toroid::mirror_devices $params
    set groups [toroid::mirror_groups $params]
    set segments [toroid::count $params segments 2]
    set rows [toroid::count $params rows 2]
    set dummies [toroid::count $params dummies]
    if {![dict exists $params steered] || [dict get $params steered] ni {0 1}} {
        toroid::fail "parameter steered must be 0 or 1"
    }
    toroid::mirror_flag $params regulated 0
    if {[dict get $params steered] && ![toroid::mirror_flag $params cascodes 1]} {
        toroid::fail "parameters steered and cascodes: a steered mirror is switched by its cascodes, so steered 1 needs cascodes 1"
    }
    if {$segments % 2} {
        toroid::fail "parameter segments: $segments segments per unit cannot be split about the centre; use an even count"
    }

    set total 0
    dict for {group units} $groups {
        incr total [expr {$units * $segments}]
    }
    if {$total % $rows} {
        toroid::fail "parameter rows: $total segments do not split evenly over $rows rows"
    }
    set columns [expr {$total / $rows}]

    # the first half in raster order takes groups by largest deficit, and
    # each position's mirror image about the centre takes the same group
    set half [expr {$total / 2}]
    set taken [dict map {group units} $groups {expr 0}]
    set order {}
    for {set step 1} {$step <= $half} {incr step} {
        set best ""
        set most -1e9
        dict for {group units} $groups {
            set deficit [expr {$units * $segments / 2.0 * $step / $half - [dict get $taken $group]}]
            if {$deficit > $most + 1e-9} {
                set most $deficit
                set best $group
            }
        }
        dict incr taken $best
        lappend order $best
    }
    set cells [concat $order [lreverse $order]]

    set plan {}
    for {set row 0} {$row < $rows} {incr row} {
        set line [lrepeat $dummies D]
        lappend line {*}[lrange $cells [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        lappend line {*}[lrepeat $dummies D]
        lappend plan $line
    }
    return $plan
}

# ports of a mirror, in the order of its schematic
proc toroid::mirror_ports {params} {
    set ports G
    if {[toroid::mirror_flag $params cascodes 1]} {
        lappend ports VC
    }
    if {[toroid::mirror_flag $params regulated 0]} {
        lappend ports RD
    }
    dict for {group units} [toroid::mirror_groups $params] {
        if {$group eq "R"} {
            continue
        }
        lappend ports O$group
        if {[dict get $params steered]} {
            lappend ports GO$group GD$group
        }
    }
    if {[dict get $params steered]} {
        lappend ports DUMP
    }
    lappend ports S B
    return $ports
}

proc toroid::plan {params} {
    if {![dict exists $params generator]} {
        toroid::fail "parameter generator is missing"
    }
    switch -- [dict get $params generator] {
        ccpair { return [toroid::ccpair_plan $params] }
        mirror { return [toroid::mirror_plan $params] }
        ring { return [toroid::ring_plan $params] }
        respair { return [toroid::respair_plan $params] }
        mim { return [toroid::mim_plan $params] }
        shield { return [toroid::shield_plan $params] }
        default { toroid::fail "parameter generator: unknown generator [dict get $params generator]" }
    }
}
