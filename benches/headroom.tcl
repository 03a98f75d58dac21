lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require toroid::plan
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval headroom {
    variable corners {
        ss_cold_low {process ss rescap high temperature -20 vdd 1.08}
        ff_hot_high {process ff rescap low temperature 85 vdd 1.32}
        tt {process tt rescap typical temperature 27 vdd 1.2}
        ss_hot_low {process ss rescap high temperature 85 vdd 1.08}
        ff_cold_high {process ff rescap low temperature -20 vdd 1.32}
        ff_hot_low {process ff rescap low temperature 85 vdd 1.08}
    }
    variable unit_current 12e-6
    variable dump_level 0.3
    variable sweep {0.1 0.5 0.01}
    variable floor 0.050
    variable drift_pct 1.0
    variable sink {device nfet_01v8_lvt w 4 l 1}
    variable amplifier [file join [file dirname [file dirname [file normalize [info script]]]] build spice toroid_bias_amp.spice]

    # a gated cascode carrying less than this share of its segment's current is shown as off
    variable off_share 0.01
}

# the kit's combined models, as signoff writes them for its corners
proc headroom::header {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner (allowed: [join [dict keys $corners] {, }])"
    }
    dict with corners $corner {}
    set parameters [expr {$rescap eq "typical" ? "nom" : $rescap}]
    set kit [file join [spice::setting PDK_ROOT] sky130A libs.tech combined]
    set lines [list "* $corner" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$parameters.spice \
            continuous/parameters_cap_$parameters.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${rescap}__cap_$rescap.spice rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".option seed=1" ".temp $temperature" ".param vdd=$vdd" ""
    return [join $lines \n]
}

# extraction splits a net into pieces named NET__something
proc headroom::base {net} {
    return [string toupper [regsub {__.*$} $net {}]]
}

# ports and {name d g s b model} of every device in one subcircuit
proc headroom::read_cell {path cell} {
    set text [spice::read_text $path netlist]
    regsub -all {\n\+} $text { } text

    set ports ""
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set ports [string toupper [lrange $words 2 end]]
            }
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            set model [lsearch -inline -glob [lrange $words 5 end] {sky130_fd_pr__*}]
            if {$model eq ""} {
                set model [lindex $words 5]
            }
            lappend devices [concat [lindex $words 0] [lrange $words 1 4] [list $model]]
        }
    }
    if {$ports eq ""} {
        error "netlist $path has no subcircuit $cell"
    }
    return [list $ports $devices]
}

# role of every device of a steered mirror, found from the nets on its terminals
proc headroom::roles {devices params} {
    set model sky130_fd_pr__[dict get $params device]
    set regulated [headroom::regulated $params]
    set top [expr {$regulated ? "RD" : "G"}]
    set found {}
    set inner {}
    set dummies 0
    foreach device $devices {
        lassign $device name drain gate source body kind
        if {$kind ne $model} {
            error "device $name is $kind, not $model"
        }
        lassign [lmap net [list $drain $gate $source $body] {headroom::base $net}] d g s b
        if {$b ne "B"} {
            error "device $name has its body on $b, not B"
        }
        if {$d eq "B" && $g eq "B" && $s eq "B"} {
            incr dummies
            continue
        }

        # extraction names drain and source in either order
        set role ""
        if {$g eq "G" && "S" in [list $d $s]} {
            set role mirror
            set outer S
        } elseif {$g eq "VC" && $top in [list $d $s]} {
            set role "reference cascode"
            set outer $top
        } elseif {$regulated && $g eq "B" && "DUMP" in [list $d $s]} {
            set role "reference dump cascode"
            set outer DUMP
        } elseif {[regexp {^GO([0-9]+)$} $g -> bit] && "O$bit" in [list $d $s]} {
            set role "branch $bit output cascode"
            set outer O$bit
        } elseif {[regexp {^GD([0-9]+)$} $g -> bit] && "DUMP" in [list $d $s]} {
            set role "branch $bit dump cascode"
            set outer DUMP
        }
        if {$role eq ""} {
            error "device $name ($d $g $s) fits no role of a steered mirror"
        }
        if {$d eq $outer} {
            set pieces [list $drain $source]
            set node $s
        } else {
            set pieces [list $source $drain]
            set node $d
        }
        if {$role ne "mirror"} {
            dict lappend inner $node $role
        }
        lappend found [dict create name $name role $role node $node outer [lindex $pieces 0] \
            inner [lindex $pieces 1]]
    }

    # a mirror device takes its role from the cascode on its drain
    set devices {}
    set mirrors {}
    foreach device $found {
        set node [dict get $device node]
        if {[dict get $device role] eq "mirror"} {
            if {$node in $mirrors} {
                error "two mirror devices share the drain node $node"
            }
            lappend mirrors $node
            set above [expr {[dict exists $inner $node] ? [dict get $inner $node] : {}}]
            set cascode [lsearch -inline -regexp $above {^(reference|branch [0-9]+ output) cascode$}]
            if {$cascode eq ""} {
                error "mirror device [dict get $device name] has no cascode on its drain ($node)"
            }
            dict set device role [string map {cascode mirror { output} {}} $cascode]
        } elseif {$node eq "S"} {
            error "cascode [dict get $device name] has its source on S"
        }
        dict set device kind [expr {[regexp {(output|dump) cascode$} [dict get $device role]] ? "gated" : "held"}]
        lappend devices $device
    }
    foreach device $found {
        if {[dict get $device role] ne "mirror" && [dict get $device node] ni $mirrors} {
            error "cascode [dict get $device name] sits on node [dict get $device node], which no mirror device drives"
        }
    }

    # every role as often as the case asks for
    set segments [dict get $params segments]
    set expected {}
    dict for {group units} [toroid::mirror_groups $params] {
        set count [expr {$units * $segments}]
        if {$group eq "R"} {
            dict set expected "reference mirror" $count
            dict set expected "reference cascode" $count
            if {$regulated} {
                dict set expected "reference dump cascode" $count
            }
        } else {
            foreach part {mirror "output cascode" "dump cascode"} {
                dict set expected "branch $group $part" $count
            }
        }
    }
    set counted [dict map {role count} $expected {expr 0}]
    foreach device $devices {
        set role [dict get $device role]
        if {![dict exists $counted $role]} {
            error "device [dict get $device name] is a $role, which the case does not have"
        }
        dict incr counted $role
    }
    dict for {role count} $expected {
        if {[dict get $counted $role] != $count} {
            error "the netlist has [dict get $counted $role] devices of role $role, the case $count"
        }
    }
    set order [dict keys $expected]
    return [list [lsort -command [list headroom::by_role $order] $devices] $dummies]
}

proc headroom::regulated {params} {
    return [expr {[dict exists $params regulated] && [dict get $params regulated]}]
}

proc headroom::by_role {order a b} {
    set difference [expr {[lsearch $order [dict get $a role]] - [lsearch $order [dict get $b role]]}]
    if {$difference} {
        return $difference
    }
    set names [list [dict get $a name] [dict get $b name]]
    return [expr {[lsort -dictionary $names] eq $names ? -1 : 1}]
}

# ngspice vector of one device's operating point
proc headroom::column {quantity name} {
    return ${quantity}_[regsub -all {[^a-z0-9]} [string tolower $name] _]
}

proc headroom::branches {ports} {
    return [lsort -integer [lmap port $ports {
        expr {[regexp {^O([0-9]+)$} $port -> bit] ? $bit : [continue]}
    }]]
}

proc headroom::deck {ports devices params header netlist vdd table {control {}}} {
    variable sink
    variable unit_current
    variable dump_level
    variable sweep
    set name [dict get $params cell]
    set reference [expr {[dict get [toroid::mirror_groups $params] R] * $unit_current}]
    set levels [dict create G g VC 0 RD rd S vdd B vdd DUMP dump]
    set lines [list "headroom: $name at $unit_current A per unit" ".include $header" ".include $netlist" \
        "vsupply vdd 0 dc $vdd" "vdump dump 0 dc $dump_level" "vout out 0 dc [lindex $sweep 0]"]
    foreach bit [headroom::branches $ports] {
        dict set levels O$bit o$bit
        dict set levels GO$bit 0
        dict set levels GD$bit vdd
        lappend lines "vo$bit out o$bit 0"
    }
    set nodes [lmap port $ports {
        if {![dict exists $levels $port]} {
            error "port $port of $name has no bias on this bench"
        }
        dict get $levels $port
    }]
    lappend lines "xmirror $nodes $name"

    # sink for the reference, an lvt diode and its copy; a regulated
    # reference has the bias cell's amplifier hold RD at the dump's level
    set model sky130_fd_pr__[dict get $sink device]
    set size "w=[dict get $sink w] l=[dict get $sink l]"
    if {[headroom::regulated $params]} {
        variable amplifier
        if {![file readable $amplifier]} {
            error "the bias amplifier's netlist $amplifier cannot be read; make builds it"
        }
        lappend lines ".include $amplifier" "iref vdd sink dc $reference" "xsinkd sink sink 0 0 $model $size" \
            "xsinkm rd sink 0 0 $model $size" "inb vdd nb dc $unit_current" "xnb nb nb 0 0 $model w=8 l=1" \
            "xamp rd dump g nb vdd 0 toroid_bias_amp" \
            ".nodeset v(g)=[expr {$vdd - 0.6}] v(rd)=$dump_level"
    } else {
        lappend lines "iref vdd sink dc $reference" "xsinkd sink sink 0 0 $model $size" "xsinkm g sink 0 0 $model $size"
    }

    set paths [list sinkd m.xsinkd.m$model sinkm m.xsinkm.m$model]
    set mirror sky130_fd_pr__[dict get $params device]
    foreach device $devices {
        set device_name [string tolower [dict get $device name]]
        lappend paths [dict get $device name] m.xmirror.$device_name.m$mirror
    }
    set saves {}
    set lets {}
    set columns {}
    foreach bit [headroom::branches $ports] {
        lappend saves i(vo$bit)
        lappend lets "let i_o$bit = i(vo$bit)"
        lappend columns i_o$bit
    }
    foreach {device_name path} $paths {
        foreach quantity {vds vdsat id} {
            lappend saves @$path\[$quantity\]
            lappend lets "let [headroom::column $quantity $device_name] = @$path\[$quantity\]"
            lappend columns [headroom::column $quantity $device_name]
        }
    }
    lappend lines {*}[lmap line [headroom::wrap $saves] {string cat ".save " $line}]
    lappend lines ".control" "set num_threads=1" "dc vout [join $sweep { }]" {*}$lets \
        "set wr_singlescale" "set wr_vecnames" "wrdata $table [join $columns { }]" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

proc headroom::wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length $line] + [string length $word] > 200} {
            lappend lines $line
            set line ""
        }
        append line " " $word
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# columns of a wrdata table with one scale, each checked to be a number
proc headroom::read_sweep {path names} {
    variable sweep
    set text [spice::read_text $path "sweep table"]
    set rows [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {![llength $rows]} {
        error "sweep table $path is empty"
    }
    set header [string tolower [regexp -all -inline {\S+} [lindex $rows 0]]]
    foreach name $names {
        if {$name ni $header} {
            error "sweep table $path has no column $name"
        }
    }

    set values [lrepeat [llength $header] {}]
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != [llength $header]} {
            error "line $number of $path has [llength $fields] fields, not [llength $header]"
        }
        set index 0
        foreach field $fields {
            if {![spice::finite $field]} {
                error "line $number of $path: '$field' is not a number"
            }
            lset values $index end+1 $field
            incr index
        }
    }

    # the sweep must run exactly from start to stop
    lassign $sweep start stop step
    set points [expr {round(($stop - $start) / $step) + 1}]
    set scale [lindex $values 0]
    if {[llength $scale] != $points} {
        error "sweep table $path has [llength $scale] points, not $points"
    }
    set index 0
    foreach level $scale {
        if {abs($level - ($start + $index * $step)) > $step / 100.0} {
            error "point [expr {$index + 1}] of $path is at $level V, not [expr {$start + $index * $step}] V"
        }
        incr index
    }
    set columns {}
    foreach name $header column $values {
        dict set columns $name $column
    }
    return $columns
}

# smallest of |Vds| - |Vdsat| over a sweep, in volts
proc headroom::smallest_margin {vds vdsat} {
    if {![llength $vds] || [llength $vds] != [llength $vdsat]} {
        error "Vds and Vdsat have [llength $vds] and [llength $vdsat] points"
    }
    set smallest ""
    foreach drain $vds saturation $vdsat {
        foreach value [list $drain $saturation] {
            if {![spice::finite $value]} {
                error "'$value' is not a voltage"
            }
        }
        set margin [expr {abs($drain) - abs($saturation)}]
        if {$smallest eq "" || $margin < $smallest} {
            set smallest $margin
        }
    }
    return $smallest
}

# largest change of a current over a sweep against its first point, in percent
proc headroom::largest_change_pct {currents} {
    if {![llength $currents]} {
        error "no current"
    }
    foreach value $currents {
        if {![spice::finite $value]} {
            error "'$value' is not a current"
        }
    }
    set first [lindex $currents 0]
    if {$first == 0} {
        error "current at the first point is zero"
    }
    set largest 0.0
    foreach value $currents {
        set change [expr {100.0 * abs($value - $first) / abs($first)}]
        if {$change > $largest} {
            set largest $change
        }
    }
    return $largest
}

# every figure of one corner, and the number of misses, before anything is printed
proc headroom::score {ports devices columns params} {
    variable floor
    variable drift_pct
    variable unit_current
    variable off_share
    variable sweep
    set segment [expr {$unit_current / [dict get $params segments]}]
    set rows {}
    set misses 0
    set all [concat $devices [list [dict create name sinkd role "sink diode" kind held] \
        [dict create name sinkm role "sink mirror" kind held]]]
    foreach device $all {
        set name [dict get $device name]
        set vds [dict get $columns [headroom::column vds $name]]
        set vdsat [dict get $columns [headroom::column vdsat $name]]
        if {[catch {headroom::smallest_margin $vds $vdsat} margin]} {
            error "$name: $margin"
        }
        set state ""
        if {[dict get $device kind] eq "gated"} {
            set current 0.0
            foreach value [dict get $columns [headroom::column id $name]] {
                set current [expr {max($current, abs($value))}]
            }
            if {$current < $off_share * $segment} {
                set state off
            } elseif {$margin < $floor} {
                set state triode
            }
        } elseif {$margin < $floor} {
            set state "under [expr {round($floor * 1000)}] mV"
            incr misses
        }
        lappend rows [list margin_mv [format %.2f [expr {$margin * 1000}]] $name [dict get $device role] $state]
    }
    foreach bit [headroom::branches $ports] {
        set currents [dict get $columns i_o$bit]
        if {[catch {headroom::largest_change_pct $currents} change]} {
            error "branch $bit: $change"
        }
        set state ""
        if {$change > $drift_pct} {
            set state "over $drift_pct%"
            incr misses
        }
        set microamps [format %.3f [expr {-1e6 * [lindex $currents 0]}]]
        lappend rows [list change_pct [format %.3f $change] O$bit "branch $bit, $microamps uA at [lindex $sweep 0] V" $state]
    }
    return [list $rows $misses]
}

proc headroom::report {corner rows dummies} {
    variable corners
    variable sweep
    dict with corners $corner {}
    lassign $sweep start stop step
    puts "corner $corner ($process, $temperature C, $vdd V), outputs from $start to $stop V in [expr {round($step * 1000)}] mV steps"
    foreach row $rows {
        lassign $row figure value name label state
        set line [format "  %-10s = %8s   %-6s %s" $figure $value $name $label]
        if {$state ne ""} {
            append line ", $state"
        }
        puts $line
    }
    puts "  $dummies dummies, every terminal on B, are not scored"
}

# case, ports, scored devices and sweep columns of one cell
proc headroom::load {netlist case} {
    set params [toroid::read_case $case]
    toroid::mirror_plan $params
    if {[dict get $params generator] ne "mirror" || ![dict get $params steered]} {
        error "case $case is not a steered mirror"
    }
    if {[dict get [toroid::device_info $params] polarity] ne "p"} {
        error "case $case is not a PMOS mirror, which is all this bench biases"
    }
    lassign [headroom::read_cell $netlist [dict get $params cell]] ports found
    lassign [headroom::roles $found $params] devices dummies

    set names {}
    foreach bit [headroom::branches $ports] {
        lappend names i_o$bit
    }
    foreach name [concat [lmap device $devices {dict get $device name}] sinkd sinkm] {
        foreach quantity {vds vdsat id} {
            lappend names [headroom::column $quantity $name]
        }
    }
    return [dict create netlist [file normalize $netlist] params $params ports $ports devices $devices \
        dummies $dummies names $names]
}

# one corner's sweep in a folder of its own, returns the table
proc headroom::simulate {bench corner folder {control {}}} {
    variable corners
    set run [file normalize [file join $folder $corner]]
    file mkdir $run
    set table [file join $run sweep.txt]
    file delete $table
    set header [file join $run header.spice]
    set handle [open $header w]
    puts -nonewline $handle [headroom::header $corner]
    close $handle
    dict with bench {}
    set deck [headroom::deck $ports $devices $params $header $netlist [dict get $corners $corner vdd] $table $control]
    spice::run $deck $run headroom
    return $table
}

proc headroom::main {argv} {
    variable corners
    set netlist build/extracted/mirror_plvt_tx.spice
    set case tests/cases/mirror_plvt_tx.case
    set folder build/tests/headroom
    set saved ""
    set selected [dict keys $corners]
    if {[llength $argv] % 2} {
        error "options take a value each: $argv"
    }
    foreach {option value} $argv {
        switch -- $option {
            --netlist { set netlist $value }
            --case { set case $value }
            --folder { set folder $value }
            --corner { set selected [split $value ,] }
            --saved { set saved $value }
            default { error "unknown option $option (allowed: --netlist FILE, --case FILE, --corner NAMES, --folder DIR, --saved DIR)" }
        }
    }
    foreach corner $selected {
        if {![dict exists $corners $corner]} {
            error "unknown corner $corner (allowed: [join [dict keys $corners] {, }])"
        }
    }
    set bench [headroom::load $netlist $case]
    dict with bench {}

    # a saved run is scored again without ngspice
    set broken {}
    set misses 0
    foreach corner $selected {
        set failed [catch {
            if {$saved ne ""} {
                set table [file join $saved $corner sweep.txt]
            } else {
                set table [headroom::simulate $bench $corner $folder]
            }
            headroom::score $ports $devices [headroom::read_sweep $table $names] $params
        } result]
        if {$failed} {
            puts stderr "error: $corner: $result"
            lappend broken $corner
            continue
        }
        lassign $result rows count
        headroom::report $corner $rows $dummies
        incr misses $count
    }
    if {[llength $broken]} {
        puts "headroom: no verdict, no figures at [join $broken { and }]"
        return 2
    }
    puts "headroom: [expr {$misses ? "FAIL, $misses figures outside the limits" : "PASS"}]"
    return [expr {$misses > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main $argv} status]} {
        puts stderr "error: $status"
        exit 2
    }
    exit $status
}
