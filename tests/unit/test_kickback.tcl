source [file join $harness::root benches kickback.tcl]

namespace eval kickback_test {
    variable folder [file join $harness::root build tests kickback unit]
    variable bench [file join $harness::root benches kickback.tcl]
    variable cases [file join $harness::root tests cases sense]
    variable latch [file join $harness::root build spice toroid_sa_isolated.spice]
    variable wire [file join $harness::root build extracted shield_m3_lane.spice]
    variable vdd 1.2
    variable step 5e-12
    variable received {1 0.195 2 0.277 3 0.342 4 0.399}
    variable references {1 0.239 2 0.311 3 0.371}
}

proc kickback_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

proc kickback_test::header {} {
    variable folder
    return [tt_header_with_resistors [file join $folder tt.spice]]
}

proc kickback_test::bench {settings args} {
    variable bench
    return [run_bench $bench $settings {*}$args]
}

proc kickback_test::table {name columns stop} {
    variable step
    return [print_table $name $columns $stop $step]
}

# OUTP - OUTN of an amplifier that reaches its sign times VDD 0.6 ns after
# each rising edge and is reset 0.2 ns after each falling edge
proc kickback_test::decisions {sign} {
    variable vdd
    set level [expr {$sign * $vdd}]
    return [list 0 0 2.025e-9 0 2.625e-9 $level 7.025e-9 $level 7.225e-9 0 \
        12.025e-9 0 12.625e-9 $level 17.025e-9 $level 17.225e-9 0 1 0]
}

# columns of one level whose RX holds its settled value but for the given
# points, each {time volts} from the settled value; shapes replaces columns
proc kickback_test::level {level bumps {shapes {}}} {
    variable vdd
    variable received
    variable references
    set base [dict get $received $level]
    set rx [list 0 $base 2e-9 $base]
    foreach {time excursion} $bumps {
        lappend rx [expr {$time - 0.04e-9}] $base $time [expr {$base + $excursion}] [expr {$time + 0.2e-9}] $base
    }
    lappend rx 1 $base
    set columns [dict create v(clk) [list 0 0 2e-9 0 2.05e-9 $vdd 7e-9 $vdd 7.05e-9 0 \
        12e-9 0 12.05e-9 $vdd 17e-9 $vdd 17.05e-9 0 1 0] v(xl$level.rx) $rx]
    foreach k {1 2 3} {
        dict set columns v(xl$level.ref$k) [list 0 [dict get $references $k]]
    }
    foreach k {1 2 3} {
        dict set columns l${level}_d$k [kickback_test::decisions [expr {$level > $k ? 1 : -1}]]
    }
    return [dict merge $columns $shapes]
}

# a kickback log from {level bumps ...}, with shapes {level {column points}}
proc kickback_test::log {file bumps {shapes {}} {stop 22e-9}} {
    set text "Circuit: kickback bench\n"
    foreach level {1 2 3 4} {
        set extra [expr {[dict exists $shapes $level] ? [dict get $shapes $level] : {}}]
        append text [kickback_test::table level$level [kickback_test::level $level [dict get $bumps $level] $extra] $stop]
    }
    return [kickback_test::write $file $text]
}

proc kickback_test::score {log {vdd 1.2}} {
    variable cases
    return [kickback_test::bench [list SIGNOFF_NETLIST [file join $cases rc.spice] SIGNOFF_VDD $vdd] --log $log]
}

proc kickback_test::no_figures {output what} {
    expect [figures $output peak_mv] {} "$what peak_mv"
    expect [regexp {(peak_l\d|rx_ref\d_l\d)_mv =} $output] 0 "$what per-level figures"
    expect [figures $output wrong_decisions] {} "$what wrong decisions"
}

proc kickback_test::quiet {} {
    return {1 {} 2 {} 3 {} 4 {}}
}

case kickback/worst_level_in_both_orders {
    foreach {file bumps worst level} {
        middle.log {1 {2.1e-9 3e-3} 2 {2.1e-9 8e-3} 3 {2.1e-9 -9.5e-3} 4 {2.1e-9 2e-3}} 9.5 3
        first.log {1 {2.1e-9 -9.5e-3} 2 {2.1e-9 2e-3} 3 {2.1e-9 8e-3} 4 {2.1e-9 3e-3}} 9.5 1
        last.log {1 {2.1e-9 2e-3} 2 {2.1e-9 3e-3} 3 {2.1e-9 8e-3} 4 {2.1e-9 9.5e-3}} 9.5 4
        late.log {1 {2.1e-9 2e-3} 2 {2.1e-9 7e-3 17.1e-9 -9.7e-3} 3 {2.1e-9 8e-3} 4 {2.1e-9 3e-3}} 9.7 2
    } {
        lassign [kickback_test::score [kickback_test::log $file $bumps]] code output
        expect $code 0 "$file exit code: $output"
        expect_near [figures $output peak_mv] $worst 1e-4 "$file peak_mv"
        expect [regexp "worst at level $level\n" $output] 1 "$file worst level"
        expect [figures $output wrong_decisions] 0 "$file wrong decisions"
        foreach {other points} $bumps {
            set largest 0.0
            foreach {time excursion} $points {
                set largest [expr {max($largest, abs($excursion))}]
            }
            expect_near [figures $output peak_l${other}_mv] [expr {$largest * 1e3}] 1e-4 "$file level $other"
        }
    }

    # decisions come 0.3 ns after the edge, when RX has come back
    foreach level {1 2 3 4} {
        foreach k {1 2 3} {
            set margin [expr {([dict get $kickback_test::received $level] - [dict get $kickback_test::references $k]) * 1e3}]
            expect_near [figures $output rx_ref${k}_l${level}_mv] $margin 1e-4 "level $level reference $k"
        }
    }
    expect [regexp {amplifier 2 decided at 2.3250 ns} $output] 1 "decision instant"
}

# the row's 10 mV is signoff's; the figure must keep the digits that decide it
case kickback/limits_just_past {
    foreach {file excursion printed} {over.log 10.001e-3 10.0010 under.log -9.999e-3 9.9990} {
        set bumps [dict replace [kickback_test::quiet] 3 [list 2.1e-9 $excursion]]
        lassign [kickback_test::score [kickback_test::log $file $bumps]] code output
        expect $code 0 "$file exit code: $output"
        expect [figures $output peak_mv] $printed "$file peak_mv"
    }

    # RX may move 0.1 mV in the nanosecond before the first edge
    set base [dict get $kickback_test::received 2]
    foreach {file drift verdict} {drift_over.log 0.1001e-3 fail drift_under.log 0.0999e-3 pass} {
        set rx [list 0 [expr {$base - $drift}] 1.2e-9 [expr {$base - $drift}] 2e-9 $base 1 $base]
        set log [kickback_test::log $file [kickback_test::quiet] [dict create 2 [dict create v(xl2.rx) $rx]]]
        lassign [kickback_test::score $log] code output
        if {$verdict eq "pass"} {
            expect $code 0 "$file exit code: $output"
            expect_near [figures $output peak_l2_mv] 0.0 1e-4 "$file peak"
        } else {
            expect [expr {$code != 0}] 1 "$file exit code"
            expect [string match "*level 2: RX moves 0.1001 mV in the 1.0 ns before the first edge*" $output] 1 "$file message: $output"
            kickback_test::no_figures $output $file
        }
    }
}

# a decision either way should come before CLK falls; a wrong one, a missing
# one and an unreset amplifier are counted and the kick is still measured
case kickback/decisions_at_every_edge {
    set vdd $kickback_test::vdd
    set never [list 0 0 2.025e-9 0 2.625e-9 -0.5999 7.025e-9 -0.5999 7.225e-9 0 1 0]
    set late [list 0 0 7.025e-9 0 7.035e-9 -1.2 7.225e-9 0 12.025e-9 0 12.625e-9 -1.2 17.025e-9 -1.2 17.225e-9 0 1 0]
    set stuck [list 0 0 2.025e-9 0 2.625e-9 1.2 1 1.2]
    set single [list 0 0 2e-9 0 2.05e-9 $vdd 1 $vdd]
    foreach {file shapes message} [list \
        never.log [dict create 2 [dict create l2_d3 $never]] \
            "level 2: amplifier 3 at the edge at 2.0250 ns: OUTP - OUTN never reached half the supply between 2.0250 and 7.0250 ns" \
        late.log [dict create 1 [dict create l1_d2 $late]] \
            "level 1: amplifier 2 at the edge at 2.0250 ns: OUTP - OUTN never reached half the supply between 2.0250 and 7.0250 ns" \
        stuck.log [dict create 3 [dict create l3_d1 $stuck]] \
            "level 3: amplifier 1 at the edge at 12.0250 ns: OUTP - OUTN is 1.2000 V at the edge*not reset" \
    ] {
        lassign [kickback_test::score [kickback_test::log $file [kickback_test::quiet] $shapes]] code output
        expect $code 0 "$file exit code: $output"
        expect [string match "*$message*" $output] 1 "$file message: $output"
        expect [expr {[figures $output failed_decisions] > 0}] 1 "$file failed decisions"
        expect_near [figures $output peak_mv] 0.0 0.01 "$file peak"
    }
    lassign [kickback_test::score [kickback_test::log single.log [kickback_test::quiet] [dict create 1 [dict create v(clk) $single]]]] code output
    expect [expr {$code != 0}] 1 "single.log exit code"
    expect [string match "*level 1: the run holds 1 rising edges of CLK, not 2*" $output] 1 "single.log message: $output"
    kickback_test::no_figures $output single.log

    # CLK falls at 7.025 ns, and this decision reaches half the supply at 7.02 ns
    set early [list 0 0 7.015e-9 0 7.025e-9 -1.2 7.225e-9 0 12.025e-9 0 12.625e-9 -1.2 17.025e-9 -1.2 17.225e-9 0 1 0]
    lassign [kickback_test::score [kickback_test::log early.log [kickback_test::quiet] [dict create 1 [dict create l1_d2 $early]]]] code output
    expect $code 0 "early exit code: $output"
    expect [regexp {amplifier 2 decided at 7.0200 ns} $output] 1 "early decision: $output"

    foreach {file level verdict} {short_way.log 0.5999 right wrong_way.log 0.6001 counted} {
        set points [list 0 0 12.025e-9 0 12.2e-9 -$level 12.4e-9 0 12.625e-9 1.2 17.025e-9 1.2 17.225e-9 0 1 0]
        set shapes [dict create 4 [dict create l4_d1 [concat [lrange [kickback_test::decisions 1] 0 9] [lrange $points 2 end]]]]
        lassign [kickback_test::score [kickback_test::log $file [kickback_test::quiet] $shapes]] code output
        expect $code 0 "$file exit code: $output"
        if {$verdict eq "counted"} {
            expect [figures $output wrong_decisions] 1 "$file wrong decisions"
            expect [regexp {amplifier 1 decided the wrong way at 12.2000 ns, after the edge at 12.0250 ns} $output] 1 "$file note: $output"
        } else {
            expect [figures $output wrong_decisions] 0 "$file wrong decisions"
        }
    }
}

case kickback/garbled_output_fails_without_a_figure {
    set clean [spice::read_text [kickback_test::log clean.log [kickback_test::quiet]] log]
    lassign [kickback_test::score [kickback_test::write copy.log $clean]] code output
    expect $code 0 "clean exit code: $output"

    set lines [split $clean \n]
    set third [lsearch -exact $lines "table level3"]
    set row [lsearch -start $third -regexp $lines {^1000\t}]
    set header [lsearch -start $third -regexp $lines {^Index}]
    set fourth [lsearch -exact $lines "table level4"]
    set cut [lsearch -start $fourth -regexp $lines {^4000\t}]
    set garbled [list \
        nan.log [lreplace $lines $row $row [string map {3.42000000e-01 nan} [lindex $lines $row]]] "table level3: row 1000 holds 'nan'" \
        letters.log [lreplace $lines $row $row [regsub {\t3\.42} [lindex $lines $row] "\t3.4x2"]] "row 1000 holds '3.4x2*', not a number" \
        short.log [lreplace $lines $row $row [join [lrange [split [lindex $lines $row] \t] 0 end-2] \t]] "row 1000 has 8 values, not 9" \
        gap.log [lreplace $lines $row $row] "row 1001 follows row 999" \
        ended.log [lrange $lines 0 $cut] "level 4: the run ends at 20.0000 ns, not at 22.0000 ns" \
        column.log [lreplace $lines $header $header [string map {l3_d2 l3_dx} [lindex $lines $header]]] "level 3: table level3 has no column l3_d2" \
        unmarked.log [lreplace $lines $third $third] "level 3: no table level3 in the ngspice output" \
        twice.log [concat $lines $lines] "table level1 is given twice" \
        missing.log [lrange $lines 0 [expr {$fourth - 1}]] "level 4: no table level4 in the ngspice output" \
    ]
    foreach {file text message} $garbled {
        lassign [kickback_test::score [kickback_test::write $file [join $text \n]]] code output
        expect [expr {$code != 0}] 1 "$file exit code"
        expect [string match "*$message*" $output] 1 "$file message: $output"
        kickback_test::no_figures $output $file
    }

    lassign [kickback_test::score [kickback_test::write blank.log ""]] code output
    expect [expr {$code != 0}] 1 "blank exit code"
    expect [string match "*level 1: no table level1*" $output] 1 "blank message: $output"
    kickback_test::no_figures $output blank

    lassign [kickback_test::score [file join $kickback_test::folder clean.log] 1.32] code output
    expect [expr {$code != 0}] 1 "other supply exit code"
    expect [string match "*CLK swings from 0.0000 to 1.2000 V, not from 0 to the 1.3200 V supply*" $output] 1 "other supply message: $output"
    kickback_test::no_figures $output "other supply"
}

case kickback/missing_inputs_fail {
    set log [kickback_test::log inputs.log [kickback_test::quiet]]
    set cases $kickback_test::cases
    foreach {netlist message} [list \
        [file join $kickback_test::folder absent.spice] "cannot be read" \
        [file join $cases ports.spice] "defines no subcircuit with the ports INP INN CLK OUTP OUTN NB VDD VSSA VSUB" \
        [file join $cases two.spice] "defines 2 amplifiers (sense_one, sense_two)*" \
    ] {
        lassign [kickback_test::bench [list SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.2] --log $log] code output
        expect [expr {$code != 0}] 1 "[file tail $netlist] exit code"
        expect [string match "*$message*" $output] 1 "[file tail $netlist] message: $output"
        kickback_test::no_figures $output [file tail $netlist]
    }

    set settings [list SIGNOFF_NETLIST [file join $cases rc.spice] SIGNOFF_HEADER [kickback_test::header] \
        SIGNOFF_VDD 1.2 SIGNOFF_DIR [file join $kickback_test::folder false] NGSPICE false]
    lassign [kickback_test::bench $settings] code output
    expect [expr {$code != 0}] 1 "failed ngspice exit code"
    expect [string match "*ngspice failed*" $output] 1 "failed ngspice message: $output"
    kickback_test::no_figures $output "failed ngspice"
}

proc kickback_test::simulate {netlist name args} {
    variable vdd
    set settings [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER [kickback_test::header] SIGNOFF_VDD $vdd \
        SIGNOFF_DIR [file join $kickback_test::folder $name]]
    return [kickback_test::bench $settings {*}$args]
}

# an amplifier that draws no input charge leaves RX where it settled
case kickback/cell_without_input_charge_gives_no_kick {
    lassign [kickback_test::simulate [file join $kickback_test::cases rc.spice] rc] code output
    expect $code 0 "exit code: $output"
    if {[figures $output peak_mv] > 0.01} {
        error "peak_mv [figures $output peak_mv] from a cell without input charge"
    }
}

# the wrong-way cell is counted at every edge of every amplifier and level
case kickback/wrong_way_and_short_cells {
    lassign [kickback_test::simulate [file join $kickback_test::cases swapped.spice] swapped] code output
    expect $code 0 "swapped exit code: $output"
    expect [figures $output wrong_decisions] 24 "swapped wrong decisions"

    lassign [kickback_test::simulate [file join $kickback_test::cases short.spice] short] code output
    expect $code 0 "short exit code: $output"
    expect [string match "*level 4: amplifier 1 at the edge at 2.0250 ns: OUTP - OUTN never reached half the supply*" $output] 1 "short message: $output"
    expect [expr {[figures $output failed_decisions] > 0}] 1 "short failed decisions"
}

# R11: with gear, halving the maximum step moves no kickback figure by 1 mV
case kickback/halved_step_moves_peak_under_1mv {
    lassign [kickback_test::simulate $kickback_test::latch step] code output
    expect $code 0 "exit code: $output"
    lassign [kickback_test::simulate $kickback_test::latch half_step --max-step 2.5e-12] code finer
    expect $code 0 "halved step exit code: $finer"
    foreach name {peak_mv peak_l1_mv peak_l2_mv peak_l3_mv peak_l4_mv} {
        set value [figures $output $name]
        expect_near [figures $finer $name] $value 1.0 "$name at half the step"
    }
}

# sum of the netlist's capacitors from the wire's two ends to anything else
proc kickback_test::wire_capacitance {path} {
    set total 0.0
    foreach line [split [spice::read_text $path netlist] \n] {
        if {[regexp -nocase {^\s*C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {($a in {W WB}) != ($b in {W WB})} {
                set total [expr {$total + $value}]
            }
        }
    }
    return $total
}

# conductance and capacitance of RX alone at a level, from an AC run at 100 MHz
proc kickback_test::node {level header} {
    set frequency 1e8
    set lines [list "node admittance of the stand-in receiver" ".include $header" {*}[sense::receiver] \
        "Xrx rx ref1 ref2 ref3 0 toroid_rx_standin level=$level" "Iac 0 rx dc 0 ac 1" \
        ".control" "ac lin 1 $frequency $frequency" "let y = 1 / v(rx)" "let conductance = real(y)" \
        "let susceptance = imag(y)" "echo rx_admittance \$&conductance \$&susceptance" ".endc" ".end"]
    set text [spice::run "[join $lines \n]\n" [file join $kickback_test::folder node] node$level]
    if {![regexp -line {^rx_admittance (\S+) (\S+)$} $text -> conductance susceptance]} {
        error "no admittance in the AC run"
    }
    return [list $conductance [expr {$susceptance / (2 * acos(-1) * $frequency)}]]
}

# by hand, the excursion at the peak is the charge that the three input pins
# put into RX since the edge, less what the diode carried away, over the
# node's capacitance; returns {hand charge lost capacitance}
proc kickback_test::by_hand {tables level score conductance capacitance} {
    variable vdd
    set peak_time [dict get $score peak_time]
    set settled [dict get $score settled]
    set wave [sense::columns $tables charge [list v(xl$level.rx) i(v.xl$level.vin1) i(v.xl$level.vin2) i(v.xl$level.vin3)]]
    set times [dict get $wave time]
    set rx [dict get $wave v(xl$level.rx)]
    set currents {}
    foreach index [lsearch -all $times *] {
        set sum 0.0
        foreach k {1 2 3} {
            set sum [expr {$sum - [lindex [dict get $wave i(v.xl$level.vin$k)] $index]}]
        }
        lappend currents $sum
    }

    # from half a nanosecond before the clock edge that precedes the peak
    set clock [sense::columns $tables level$level [kickback::vectors $level]]
    lassign [sense::clock_edges [dict get $clock time] [dict get $clock v(clk)] $vdd] rises falls
    set from ""
    foreach edge [lsort -real [concat $rises $falls]] {
        if {$edge < $peak_time} {
            set from [expr {$edge - 0.5e-9}]
        }
    }
    if {$from eq ""} {
        error "no clock edge before the peak at $peak_time s"
    }

    set charge 0.0
    set lost 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        if {$t0 < $from || $t1 > $peak_time} {
            continue
        }
        set charge [expr {$charge + ([lindex $currents $index-1] + [lindex $currents $index]) / 2 * ($t1 - $t0)}]
        set lost [expr {$lost + $conductance * (([lindex $rx $index-1] + [lindex $rx $index]) / 2 - $settled) * ($t1 - $t0)}]
    }
    set start [expr {[sense::value_at $times $rx $from] - $settled}]
    return [list [expr {$start + ($charge - $lost) / $capacitance}] $charge $lost]
}

case kickback/peak_matches_charge_over_capacitance {
    set header [kickback_test::header]
    set latch $kickback_test::latch
    set vectors {}
    foreach level {1 2 3 4} {
        lappend vectors v(xl$level.rx) i(v.xl$level.vin1) i(v.xl$level.vin2) i(v.xl$level.vin3)
    }
    set control [concat [sense::print_settings [llength $vectors]] [sense::table charge $vectors]]
    set deck [kickback::deck [sense::cell $latch] $latch $header $kickback_test::vdd $kickback::max_step $control]
    set tables [sense::tables [spice::run $deck [file join $kickback_test::folder charge] charge]]
    set scores {}
    set peaks {}
    foreach level {1 2 3 4} {
        dict set scores $level [kickback::score_level $tables $level $kickback_test::vdd]
        dict set peaks $level [expr {abs([dict get $scores $level peak])}]
    }
    set level [sense::worst $peaks]
    set peak [dict get $scores $level peak]

    lassign [kickback_test::node $level $header] conductance capacitance
    set wire [kickback_test::wire_capacitance $kickback_test::wire]
    if {$capacitance <= $wire || $capacitance > $wire + 20e-15} {
        error [format "RX has %.2f fF, of which %.2f fF is the wire's" [expr {$capacitance * 1e15}] [expr {$wire * 1e15}]]
    }
    lassign [kickback_test::by_hand $tables $level [dict get $scores $level] $conductance $capacitance] hand charge lost
    if {abs($hand - $peak) > 0.1 * abs($peak)} {
        error [format "level %d: peak %+.3f mV at %.4f ns, by hand %+.3f mV (%.3f fC in, %.3f fC through the diode, %.2f fF)" \
            $level [expr {$peak * 1e3}] [expr {[dict get $scores $level peak_time] * 1e9}] [expr {$hand * 1e3}] \
            [expr {$charge * 1e15}] [expr {$lost * 1e15}] [expr {$capacitance * 1e15}]]
    }
}
