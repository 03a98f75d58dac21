source [file join $harness::root benches headroom.tcl]

namespace eval headroom_test {
    variable folder [file join $harness::root build tests headroom unit]
    variable driver [file join $harness::root benches headroom.tcl]
    variable extracted [file join $harness::root build extracted mirror_plvt_tx.spice]
    variable case [file join $harness::root tests cases mirror_plvt_tx.case]
    variable sample [file join $harness::root tests cases headroom mirror_plvt_tx.case]
}

proc headroom_test::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc headroom_test::device {name one gate other swap {size "w=4 l=0.5"}} {
    if {$swap} {
        lassign [list $one $other] other one
    }
    return "X$name $one $gate $other B__label10xt$name sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 $size"
}

# an extraction of the tx cell as Magic would write it: split nets, devices
# numbered at random and drain and source in either order
proc headroom_test::netlist {name {skip {}}} {
    set lines [list "* made-up extraction" ".subckt mirror_plvt_tx G VC O1 GO1 GD1 O2 GO2 GD2 DUMP S B"]
    set numbers {17 3 29 8 41 12 5 33 21 38 1 26 14 44 9 30 2 19 35 11 24 6 40 15}
    set segment 0
    foreach group {R 2 1 2 R 2 1 2} {
        incr segment
        set swap [expr {$segment % 2}]
        set inner net_${segment}_0_31
        set mirror [lindex $numbers [expr {3 * ($segment - 1)}]]
        set top [lindex $numbers [expr {3 * ($segment - 1) + 1}]]
        set side [lindex $numbers [expr {3 * ($segment - 1) + 2}]]
        lappend lines [headroom_test::device $mirror ${inner}__a_${segment}t0 G__label0xt$segment \
            S__label9xt$segment $swap "w=10 l=1"]
        if {$group eq "R"} {
            lappend lines [headroom_test::device $top G__label0xt$top VC__label1xt$segment \
                ${inner}__a_${segment}t1 [expr {!$swap}]]
            continue
        }
        if {"$group $segment" in $skip} {
            continue
        }
        lappend lines [headroom_test::device $top O${group}__label2xt$segment GO${group}__label3xt$segment \
            ${inner}__a_${segment}t1 $swap] \
            [headroom_test::device $side DUMP__label8xt$segment GD${group}__label4xt$segment $inner [expr {!$swap}]]
    }
    lappend lines "X50 B__label10xt50 B__label10xt51 B__label10xt52 B__label10xt53 sky130_fd_pr__pfet_01v8_lvt" \
        "+ ad=2.9 pd=20.58 as=0 ps=0 w=10 l=1" \
        "R0 G__label0xt1 G__label0xt2 0.4" "C0 G__label0xt1 B 1.2e-15" ".ends mirror_plvt_tx" ""
    return [headroom_test::write [file join $headroom_test::folder $name] [join $lines \n]]
}

proc headroom_test::bench {} {
    return [headroom::load [headroom_test::netlist tx.spice] $headroom_test::sample]
}

proc headroom_test::named {role} {
    return [lmap device [dict get [headroom_test::bench] devices] {
        expr {[dict get $device role] eq $role ? [dict get $device name] : [continue]}
    }]
}

# a made-up sweep table: every device 200 mV clear of Vdsat, flat currents,
# dump cascodes off; changes give a value or a list of 41 values per column
proc headroom_test::table {name changes} {
    set bench [headroom_test::bench]
    set names [dict get $bench names]
    set columns {}
    foreach column $names {
        switch -glob -- $column {
            i_o* { set value [expr {-12e-6 * [string range $column 3 end]}] }
            vds_* { set value 0.3 }
            vdsat_* { set value 0.1 }
            id_* { set value 6e-6 }
        }
        dict set columns $column [lrepeat 41 $value]
    }
    foreach device [dict get $bench devices] {
        if {[string match {*dump cascode} [dict get $device role]]} {
            dict set columns [headroom::column id [dict get $device name]] [lrepeat 41 1e-18]
        }
    }
    dict for {column values} $changes {
        if {[llength $values] == 1} {
            set values [lrepeat 41 $values]
        }
        dict set columns $column $values
    }
    set rows [list "v-sweep [dict keys $columns]"]
    for {set k 0} {$k < 41} {incr k} {
        set row [format %.8e [expr {0.1 + 0.01 * $k}]]
        foreach values [dict values $columns] {
            append row " " [lindex $values $k]
        }
        lappend rows $row
    }
    return [headroom_test::saved $name "[join $rows \n]\n"]
}

proc headroom_test::saved {name text} {
    set folder [file join $headroom_test::folder $name]
    headroom_test::write [file join $folder ss_cold_low sweep.txt] $text
    return $folder
}

# one made-up corner scored by the driver
proc headroom_test::score {folder} {
    return [run tclsh $headroom_test::driver --netlist [file join $headroom_test::folder tx.spice] \
        --case $headroom_test::sample --saved $folder --corner ss_cold_low]
}

# the figure line of one device or branch
proc headroom_test::line {output name} {
    set found [regexp -all -inline -line "^\\s*\\S+\\s*=\\s*\\S+\\s+$name\\s.*$" $output]
    if {[llength $found] != 1} {
        error "[llength $found] figure lines of $name in:\n$output"
    }
    return [lindex $found 0]
}

proc headroom_test::value {output name} {
    regexp {=\s*(\S+)} [headroom_test::line $output $name] -> value
    return $value
}

# one repeated value with another at the first or the last point
proc headroom_test::with {value other where} {
    set values [lrepeat 41 $value]
    lset values [expr {$where eq "first" ? 0 : 40}] $other
    return $values
}

# one repeated value with two others at the given points
proc headroom_test::at {value one first other second} {
    set values [lrepeat 41 $value]
    lset values $first $one
    lset values $second $other
    return $values
}

# the lines outside the limits, with their corners, as the reason of a miss
proc headroom_test::misses {output} {
    set corner ""
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^corner (\S+)} $line -> corner]} {
            continue
        }
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s+(\S+)\s+(.*), (under|over) } $line -> figure value name label]} {
            set unit [expr {$figure eq "margin_mv" ? " mV" : "%"}]
            lappend found "$corner $name [lindex [split $label ,] 0] $value$unit"
        }
    }
    return [join $found "; "]
}

case headroom/extracted_tx_at_both_corners {
    lassign [run tclsh $headroom_test::driver --netlist $headroom_test::extracted --case $headroom_test::case] code output
    set corners [llength [dict keys $headroom::corners]]
    set devices [llength [dict get [headroom::load $headroom_test::extracted $headroom_test::case] devices]]
    expect [llength [figures $output margin_mv]] [expr {$corners * ($devices + 2)}] "margins"
    expect [llength [figures $output change_pct]] [expr {$corners * 2}] "current changes"
    if {$code == 1} {
        error "outside the limits: [headroom_test::misses $output]"
    }
    expect $code 0 "exit code"
    expect [regexp -line {^headroom: PASS$} $output] 1 "verdict"
}

case headroom/margin_just_under_and_just_over_50_mV {
    expect_near [headroom::smallest_margin {0.17499 0.3} {0.125 0.125}] 0.04999 1e-9 "just under"
    expect_near [headroom::smallest_margin {0.17501 0.3} {-0.125 0.125}] 0.05001 1e-9 "just over"

    set held [list [lindex [headroom_test::named "reference mirror"] 0] [lindex [headroom_test::named "reference cascode"] 1] \
        [lindex [headroom_test::named "branch 1 mirror"] 0] [lindex [headroom_test::named "branch 2 mirror"] 3] sinkm sinkd]
    foreach name $held {
        set column [headroom::column vds $name]
        lassign [headroom_test::score [headroom_test::table under_$name [dict create $column \
            [headroom_test::with 0.3 0.14999 last]]]] code output
        expect $code 1 "$name at 49.99 mV, exit code"
        expect [headroom_test::value $output $name] 49.99 "$name at 49.99 mV"
        expect [string match "*under 50 mV" [headroom_test::line $output $name]] 1 "$name at 49.99 mV, verdict"
        expect [regexp -line {^headroom: FAIL} $output] 1 "$name at 49.99 mV, verdict line"

        lassign [headroom_test::score [headroom_test::table over_$name [dict create $column \
            [headroom_test::with 0.3 0.15001 last]]]] code output
        expect $code 0 "$name at 50.01 mV, exit code"
        expect [headroom_test::value $output $name] 50.01 "$name at 50.01 mV"
    }
}

case headroom/change_just_under_and_just_over_1_pct {
    expect_near [headroom::largest_change_pct {-12e-6 -12.1212e-6}] 1.01 1e-9 "just over"
    expect_near [headroom::largest_change_pct {-12e-6 -11.8812e-6}] 0.99 1e-9 "just under"

    foreach {bit factor verdict} {1 1.0101 1 1 0.9899 1 2 1.0099 0 2 0.9901 0} {
        set first [expr {-12e-6 * $bit}]
        lassign [headroom_test::score [headroom_test::table change_$bit$factor [dict create i_o$bit \
            [headroom_test::with $first [expr {$first * $factor}] last]]]] code output
        expect $code $verdict "O$bit times $factor, exit code"
        expect [headroom_test::value $output O$bit] [format %.3f [expr {abs($factor - 1) * 100}]] "O$bit times $factor"
        expect [string match "*over 1.0%" [headroom_test::line $output O$bit]] $verdict "O$bit times $factor, verdict"
    }
}

case headroom/smallest_and_largest_in_either_order {
    expect_near [headroom::smallest_margin {0.2 0.3 0.4} {0.1 0.1 0.1}] 0.1 1e-12 "smallest first"
    expect_near [headroom::smallest_margin {0.4 0.3 0.2} {0.1 0.1 0.1}] 0.1 1e-12 "smallest last"
    expect_near [headroom::smallest_margin {-0.3 -0.25} {-0.1 0.2}] 0.05 1e-12 "signs of a PMOS"
    expect_near [headroom::largest_change_pct {10 10.3 10.1}] 3.0 1e-9 "largest in the middle, rising"
    expect_near [headroom::largest_change_pct {10 9.9 9.8 10.05}] 2.0 1e-9 "largest late, falling"
    expect_near [headroom::largest_change_pct {-10 -10.2 -9.9}] 2.0 1e-9 "negative current"

    lassign [headroom_test::named "branch 2 mirror"] one two
    foreach {where early late} {first 0 40 last 40 0} {
        set changes [dict create \
            [headroom::column vds $one] [headroom_test::at 0.25 0.21 $early 0.23 $late] \
            [headroom::column vds $two] [headroom_test::at 0.25 0.24 $early 0.23 $late] \
            i_o1 [headroom_test::at -12e-6 -12.06e-6 [expr {$early ? 35 : 5}] -12.036e-6 [expr {$early ? 5 : 35}]] \
            i_o2 [headroom_test::at -24e-6 -23.88e-6 [expr {$early ? 35 : 5}] -24.072e-6 [expr {$early ? 5 : 35}]]]
        lassign [headroom_test::score [headroom_test::table order_$where $changes]] code output
        expect $code 0 "$where, exit code"
        expect [headroom_test::value $output $one] 110.00 "$where, $one"
        expect [headroom_test::value $output $two] 130.00 "$where, $two"
        expect [headroom_test::value $output O1] 0.500 "$where, O1"
        expect [headroom_test::value $output O2] 0.500 "$where, O2"
    }
}

case headroom/gated_cascode_in_triode_is_not_a_failure {
    set changes {}
    foreach name [concat [headroom_test::named "branch 1 output cascode"] [headroom_test::named "branch 2 output cascode"]] {
        dict set changes [headroom::column vds $name] [headroom_test::with 0.3 0.11 last]
    }
    lassign [headroom_test::score [headroom_test::table triode $changes]] code output
    expect $code 0 "exit code"
    expect [regexp -all -line {= +10\.00 .*output cascode, triode$} $output] 6 "output cascodes in triode"
    expect [regexp -all -line {dump cascode, off$} $output] 6 "dump cascodes off"
    expect [regexp -line {^headroom: PASS$} $output] 1 "verdict"
}

case headroom/roles_found_from_nets {
    set expected {
        "reference mirror" {X14 X17} "reference cascode" {X3 X44}
        "branch 1 mirror" {X5 X35} "branch 1 output cascode" {X11 X33} "branch 1 dump cascode" {X21 X24}
        "branch 2 mirror" {X6 X8 X30 X38} "branch 2 output cascode" {X1 X2 X40 X41}
        "branch 2 dump cascode" {X12 X15 X19 X26}
    }
    set bench [headroom_test::bench]
    expect [dict get $bench dummies] 1 "dummies"
    set found {}
    foreach device [dict get $bench devices] {
        dict lappend found [dict get $device role] [dict get $device name]
    }
    dict for {role names} $expected {
        expect [lsort -dictionary [dict get $found $role]] $names $role
    }
    expect [dict get $bench ports] {G VC O1 GO1 GD1 O2 GO2 GD2 DUMP S B} "ports"

    set missing [headroom_test::netlist missing.spice {{2 4}}]
    expect_error {headroom::load $missing $headroom_test::sample} "*mirror device X38 has no cascode on its drain*"
    set stray [headroom_test::write [file join $headroom_test::folder stray.spice] [string map {GD1__label4xt3 VC__label1xt9} \
        [spice::read_text [headroom_test::netlist stray.spice] netlist]]]
    expect_error {headroom::load $stray $headroom_test::sample} "*fits no role*"
    expect_error {headroom::load [file join $headroom_test::folder absent.spice] $headroom_test::case} "*cannot be read*"
}

case headroom/garbled_output_fails_without_a_figure {
    set good [spice::read_text [file join [headroom_test::table good {}] ss_cold_low sweep.txt] sweep]
    set rows [split [string trimright $good \n] \n]
    set column [headroom::column vdsat [lindex [headroom_test::named "reference mirror"] 0]]
    set header [lindex $rows 0]
    set place [lsearch [lindex $rows 0] $column]
    set tables [dict create \
        empty "" \
        header_only "$header\n" \
        missing_column [join [lmap row $rows {lreplace $row $place $place}] \n] \
        nan [join [lreplace $rows 5 5 [lreplace [lindex $rows 5] $place $place nan]] \n] \
        garbled [join [lreplace $rows 5 5 [lreplace [lindex $rows 5] $place $place 1.2e-0x]] \n] \
        short_row [join [lreplace $rows 7 7 [lrange [lindex $rows 7] 0 end-1]] \n] \
        cut_off [join [lrange $rows 0 end-1] \n] \
        wrong_start [string map {{1.00000000e-01 } {0.00000000e+00 }} $good] \
        error_text "Error: no such vector\n" \
    ]
    dict for {name text} $tables {
        lassign [headroom_test::score [headroom_test::saved garbled_$name $text]] code output
        expect $code 2 "$name, exit code"
        expect [figures $output margin_mv] {} "$name, margins"
        expect [figures $output change_pct] {} "$name, current changes"
        expect [regexp {error: ss_cold_low: } $output] 1 "$name, message"
    }

    set folder [file join $headroom_test::folder garbled_absent]
    file delete -force $folder
    lassign [headroom_test::score $folder] code output
    expect $code 2 "absent table, exit code"
    expect [figures $output margin_mv] {} "absent table, margins"

    lassign [headroom_test::score [headroom_test::table zero_current [dict create i_o2 0.0]]] code output
    expect $code 2 "no current, exit code"
    expect [figures $output change_pct] {} "no current, figures"
}

case headroom/failed_simulation_fails {
    set folder [file join $headroom_test::folder failed]
    lassign [run env NGSPICE=false tclsh $headroom_test::driver --netlist $headroom_test::extracted \
        --case $headroom_test::case --folder $folder --corner ss_cold_low] code output
    expect $code 2 "exit code"
    expect [string match "*ngspice failed*" $output] 1 "message"
    expect [figures $output margin_mv] {} "figures"

    lassign [run env -u PDK_ROOT tclsh $headroom_test::driver --netlist $headroom_test::extracted \
        --case $headroom_test::case --folder $folder --corner ss_cold_low] code output
    expect $code 2 "no kit, exit code"
    expect [string match "*PDK_ROOT is not set*" $output] 1 "no kit, message"
}

# a mirror device's margin from its terminal voltages at 0.1 V against the driver's
# a port is read on the bench's own node, an inner net inside the instance
proc headroom_test::node {bench net} {
    set outside {S vdd B vdd G g DUMP dump}
    if {$net in [dict get $bench ports]} {
        if {![dict exists $outside $net]} {
            error "port $net has no bench node"
        }
        return v([dict get $outside $net])
    }
    return v(xmirror.[string tolower $net])
}

case headroom/margin_agrees_with_node_voltages {
    set bench [headroom::load $headroom_test::extracted $headroom_test::case]
    set device [lindex [dict get $bench devices] 0]
    expect [dict get $device role] "reference mirror" "device"
    set name [string tolower [dict get $device name]]
    set path @m.xmirror.$name.msky130_fd_pr__pfet_01v8_lvt
    set outer [headroom_test::node $bench [dict get $device outer]]
    set inner [headroom_test::node $bench [dict get $device inner]]
    set control [list "save $outer $inner $path\[vdsat\] $path\[vgs\] $path\[vth\] $path\[gm\] $path\[id\]" "op" \
        "echo hand \$&$outer \$&$inner \$&$path\[vdsat\] \$&$path\[vgs\] \$&$path\[vth\] \$&$path\[gm\] \$&$path\[id\]"]
    set folder [file join $headroom_test::folder hand]
    set table [headroom::simulate $bench ss_cold_low $folder $control]
    set log [spice::read_text [file join $folder ss_cold_low headroom.log] "ngspice log"]
    expect [regexp -line {^hand (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $log -> source drain vdsat vsg vth gm current] 1 "node voltages"

    lassign [headroom::score [dict get $bench ports] [dict get $bench devices] \
        [headroom::read_sweep $table [dict get $bench names]] [dict get $bench params]] rows
    set figure [lindex [lsearch -inline -index 2 $rows [dict get $device name]] 1]
    expect_near $figure [expr {1000 * ($source - $drain - $vdsat)}] 1.0 "margin in mV"

    # vdsat lies between the overdrive and 2 Id / gm in moderate inversion
    expect [expr {$vdsat > $vsg - $vth && $vdsat < 2 * $current / $gm}] 1 "vdsat $vdsat"
}
