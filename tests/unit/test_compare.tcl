source [file join $harness::root benches compare.tcl]

namespace eval compare_test {
    variable folder [file join $harness::root build tests compare unit]
    variable bench [file join $harness::root benches compare.tcl]
    variable cases [file join $harness::root tests cases compare]
    variable stand_in [file join $harness::root tests cases sense rc.spice]
    variable isolated [file join $harness::root build spice toroid_sa_isolated.spice]
    variable conventional [file join $harness::root build spice toroid_sa_conventional.spice]
    variable vdd 1.2
    variable step 5e-12
    variable received {1 0.195 2 0.277 3 0.342 4 0.399}
    variable references {1 0.239 2 0.311 3 0.371}
    variable prefixes {isolated i conventional c}
    variable names {kickback_isolated_mv kickback_conventional_mv kickback_ratio
        energy_isolated_fj energy_conventional_fj energy_ratio}
    variable runs {}
}

proc compare_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

proc compare_test::header {} {
    variable folder
    return [tt_header_with_resistors [file join $folder tt.spice]]
}

# run the bench from another working directory, where it looks for the
# conventional netlist
proc compare_test::bench_in {directory settings args} {
    variable bench
    set here [pwd]
    file mkdir $directory
    cd $directory
    try {
        return [run_bench $bench $settings {*}$args]
    } finally {
        cd $here
    }
}

proc compare_test::score {log} {
    variable bench
    variable stand_in
    variable vdd
    return [run_bench $bench [list SIGNOFF_NETLIST $stand_in SIGNOFF_VDD $vdd] --log $log]
}

proc compare_test::no_figures {output what} {
    variable names
    foreach name $names {
        expect [figures $output $name] {} "$what $name"
    }
}

# OUTP - OUTN that reaches its sign times VDD 0.6 ns after each rising edge
# and is reset 0.2 ns after each falling edge
proc compare_test::decisions {sign} {
    variable vdd
    set level [expr {$sign * $vdd}]
    return [list 0 0 2.025e-9 0 2.625e-9 $level 7.025e-9 $level 7.225e-9 0 \
        12.025e-9 0 12.625e-9 $level 17.025e-9 $level 17.225e-9 0 1 0]
}

# supply current that delivers half of each cycle's charge 0.1 to 0.3 ns
# after the rising edge and half after the falling edge, as triangles
proc compare_test::supply {first second} {
    set points {0 0}
    foreach {edge charge} [list 2e-9 $first 7e-9 $first 12e-9 $second 17e-9 $second] {
        set peak [expr {-$charge / 2 / 1e-10}]
        lappend points [expr {$edge + 0.1e-9}] 0 [expr {$edge + 0.2e-9}] $peak [expr {$edge + 0.3e-9}] 0
    }
    return [concat $points {1 0}]
}

# columns of one cell and level: RX holds its settled value but for bumps
# {time excursion ...}, and the supply gives charges {first second} in the
# two cycles; shapes replaces columns
proc compare_test::level {cell level bumps charges {shapes {}}} {
    variable vdd
    variable received
    variable references
    variable prefixes
    set prefix [dict get $prefixes $cell]
    set base [dict get $received $level]
    set rx [list 0 $base 2e-9 $base]
    foreach {time excursion} $bumps {
        lappend rx [expr {$time - 0.04e-9}] $base $time [expr {$base + $excursion}] [expr {$time + 0.2e-9}] $base
    }
    lappend rx 1 $base
    set columns [dict create v(clk) [list 0 0 2e-9 0 2.05e-9 $vdd 7e-9 $vdd 7.05e-9 0 \
        12e-9 0 12.05e-9 $vdd 17e-9 $vdd 17.05e-9 0 1 0] v(x$prefix$level.rx) $rx]
    foreach k {1 2 3} {
        dict set columns v(x$prefix$level.ref$k) [list 0 [dict get $references $k]]
    }
    foreach k {1 2 3} {
        dict set columns $prefix${level}_d$k [compare_test::decisions [expr {$level > $k ? 1 : -1}]]
    }
    dict set columns i(v$prefix$level) [compare_test::supply {*}$charges]
    return [dict merge $columns $shapes]
}

# a compare log from {cell {level {bumps charges}}}, with shapes
# {cell {level {column points}}}
proc compare_test::log {file cells {shapes {}} {stop 22e-9}} {
    variable step
    set text "Circuit: compare bench\n"
    foreach cell {isolated conventional} {
        foreach level {1 2 3 4} {
            lassign [dict get $cells $cell $level] bumps charges
            set extra [expr {[dict exists $shapes $cell $level] ? [dict get $shapes $cell $level] : {}}]
            append text [print_table ${cell}_level$level [compare_test::level $cell $level $bumps $charges $extra] $stop $step]
        }
    }
    return [compare_test::write $file $text]
}

# {level {bumps charges}} of one cell, the first cycle's charge three times
# the second's
proc compare_test::cell {bumps charges} {
    set levels {}
    foreach level {1 2 3 4} charge $charges {
        dict set levels $level [list [dict get $bumps $level] [list [expr {3 * $charge}] $charge]]
    }
    return $levels
}

proc compare_test::quiet {} {
    return {1 {} 2 {} 3 {} 4 {}}
}

proc compare_test::plain {} {
    set bumps {1 {2.1e-9 20e-3} 2 {2.1e-9 10e-3} 3 {2.1e-9 -30e-3} 4 {2.1e-9 5e-3}}
    set charges {60e-15 66e-15 72e-15 78e-15}
    return [dict create isolated [compare_test::cell $bumps $charges] conventional [compare_test::cell $bumps $charges]]
}

case compare/ratios_in_both_orders {
    set larger [compare_test::cell {1 {2.1e-9 20e-3} 2 {12.1e-9 -45e-3} 3 {2.1e-9 30e-3} 4 {2.1e-9 10e-3}} \
        {90e-15 99e-15 108e-15 117e-15}]
    set smaller [compare_test::cell {1 {2.1e-9 15e-3} 2 {2.1e-9 5e-3} 3 {2.1e-9 -12e-3} 4 {12.1e-9 18e-3}} \
        {60e-15 66e-15 72e-15 78e-15}]

    # the second cycle's charge times VDD, over three decisions, averaged over the levels
    foreach {file isolated conventional figures} [list \
        isolated_larger.log $larger $smaller {45.0 18.0 2.5 41.4 27.6 1.5} \
        conventional_larger.log $smaller $larger {18.0 45.0 0.4 27.6 41.4 0.666667} \
    ] {
        set log [compare_test::log $file [dict create isolated $isolated conventional $conventional]]
        lassign [compare_test::score $log] code output
        expect $code 0 "$file exit code: $output"
        foreach name $compare_test::names value $figures {
            expect_near [figures $output $name] $value 1e-4 "$file $name"
        }
        expect [regexp {level 2: 79.2000 fJ from VDD over 11.0250 to 21.0250 ns, 26.4000 fJ a decision} $output] 1 "$file window: $output"
    }
    expect [regexp {largest kick at level 4\n} $output] 1 "worst level: $output"
}

case compare/zero_denominator_fails_without_a_figure {
    set plain [compare_test::plain]
    set faint [dict create 1 {2.1e-9 4e-8} 2 {} 3 {} 4 {}]
    set charges {60e-15 66e-15 72e-15 78e-15}
    foreach {file cells message} [list \
        quiet.log [dict replace $plain conventional [compare_test::cell [compare_test::quiet] $charges]] \
            "the kickback of the conventional cell toroid_sa_conventional is 0 mV, so there is no ratio" \
        faint.log [dict replace $plain conventional [compare_test::cell $faint $charges]] \
            "the kickback of the conventional cell toroid_sa_conventional is 4e-05 mV, so there is no ratio" \
        no_energy.log [dict replace $plain conventional [compare_test::cell [compare_test::quiet] {0 0 0 0}]] \
            "the energy a decision of the conventional cell toroid_sa_conventional is 0 fJ" \
        returned.log [dict replace $plain isolated [compare_test::cell [compare_test::quiet] {-60e-15 -66e-15 -72e-15 -78e-15}]] \
            "the energy a decision of the isolated cell sense_rc is -27.6 fJ" \
    ] {
        lassign [compare_test::score [compare_test::log $file $cells]] code output
        expect [expr {$code != 0}] 1 "$file exit code"
        expect [string match "*$message*" $output] 1 "$file message: $output"
        compare_test::no_figures $output $file
    }

    # a quiet isolated cell is a ratio of zero
    set cells [dict replace $plain isolated [compare_test::cell [compare_test::quiet] $charges]]
    lassign [compare_test::score [compare_test::log quiet_isolated.log $cells]] code output
    expect $code 0 "quiet isolated exit code: $output"
    expect [figures $output kickback_ratio] 0.0000 "quiet isolated ratio"
}

case compare/garbled_output_fails_without_a_figure {
    set clean [spice::read_text [compare_test::log clean.log [compare_test::plain]] log]
    lassign [compare_test::score [compare_test::write copy.log $clean]] code output
    expect $code 0 "clean exit code: $output"

    set lines [split $clean \n]
    set second [lsearch -exact $lines "table isolated_level2"]
    set row [lsearch -start $second -regexp $lines {^1000\t}]
    set third [lsearch -exact $lines "table conventional_level3"]
    set header [lsearch -start $third -regexp $lines {^Index}]
    set fourth [lsearch -exact $lines "table conventional_level4"]
    set cut [lsearch -start $fourth -regexp $lines {^4000\t}]
    set garbled [list \
        nan.log [lreplace $lines $row $row [string map {2.77000000e-01 nan} [lindex $lines $row]]] \
            "table isolated_level2: row 1000 holds 'nan'" \
        short.log [lreplace $lines $row $row [join [lrange [split [lindex $lines $row] \t] 0 end-2] \t]] \
            "table isolated_level2: row 1000 has 9 values, not 10" \
        gap.log [lreplace $lines $row $row] "table isolated_level2: row 1001 follows row 999" \
        ended.log [lrange $lines 0 $cut] "conventional level 4: the run ends at 20.0000 ns, not at 22.0000 ns" \
        supply.log [lreplace $lines $header $header [string map {i(vc3) i(vcx)} [lindex $lines $header]]] \
            "conventional level 3: table conventional_level3 has no column i(vc3)" \
        decision.log [lreplace $lines $header $header [string map {c3_d2 c3_dx} [lindex $lines $header]]] \
            "conventional level 3: table conventional_level3 has no column c3_d2" \
        missing.log [lreplace $lines $third $third] "conventional level 3: no table conventional_level3 in the ngspice output" \
        twice.log [concat $lines $lines] "table isolated_level1 is given twice" \
        blank.log {} "isolated level 1: no table isolated_level1 in the ngspice output" \
    ]
    foreach {file text message} $garbled {
        lassign [compare_test::score [compare_test::write $file [join $text \n]]] code output
        expect [expr {$code != 0}] 1 "$file exit code"
        expect [string match "*$message*" $output] 1 "$file message: $output"
        compare_test::no_figures $output $file
    }
}

case compare/missing_inputs_fail {
    set log [compare_test::log inputs.log [compare_test::plain]]
    set settings [list SIGNOFF_NETLIST $compare_test::stand_in SIGNOFF_VDD $compare_test::vdd]
    set elsewhere [file join $compare_test::folder elsewhere]
    file delete -force $elsewhere
    lassign [compare_test::bench_in $elsewhere $settings --log $log] code output
    expect [expr {$code != 0}] 1 "no conventional netlist exit code"
    expect [string match "*the conventional cell's netlist $elsewhere/build/spice/toroid_sa_conventional.spice cannot be read*" $output] 1 \
        "no conventional netlist message: $output"
    compare_test::no_figures $output "no conventional netlist"

    set itself [file join $compare_test::folder itself]
    file mkdir [file join $itself build spice]
    file copy -force $compare_test::stand_in [file join $itself build spice toroid_sa_conventional.spice]
    lassign [compare_test::bench_in $itself $settings --log $log] code output
    expect [expr {$code != 0}] 1 "same cell exit code"
    expect [string match "*both netlists define sense_rc*" $output] 1 "same cell message: $output"

    lassign [run_bench $compare_test::bench $settings --max-step 0] code output
    expect [expr {$code != 0}] 1 "zero step exit code"
    expect [string match "*--max-step takes a step in seconds*" $output] 1 "zero step message: $output"

    set settings [list SIGNOFF_NETLIST $compare_test::stand_in SIGNOFF_HEADER [compare_test::header] \
        SIGNOFF_VDD $compare_test::vdd SIGNOFF_DIR [file join $compare_test::folder false] NGSPICE false]
    lassign [run_bench $compare_test::bench $settings] code output
    expect [expr {$code != 0}] 1 "failed ngspice exit code"
    expect [string match "*ngspice failed*" $output] 1 "failed ngspice message: $output"
    compare_test::no_figures $output "failed ngspice"
}

# each behavioural cell fills its capacitor from VDD once a cycle, so a
# decision costs exactly C VDD^2: 72 fJ and 144 fJ at 1.2 V
case compare/switched_capacitor_costs_c_vdd_squared {
    set folder [file join $compare_test::folder switched]
    file mkdir [file join $folder build spice]
    file copy -force [file join $compare_test::cases switched_100f.spice] [file join $folder build spice toroid_sa_conventional.spice]
    set settings [list SIGNOFF_NETLIST [file join $compare_test::cases switched_50f.spice] \
        SIGNOFF_HEADER [compare_test::header] SIGNOFF_VDD $compare_test::vdd SIGNOFF_DIR [file join $folder run]]
    lassign [compare_test::bench_in $folder $settings] code output
    expect $code 0 "exit code: $output"
    set vdd $compare_test::vdd
    foreach {name capacitance} {energy_isolated_fj 50e-15 energy_conventional_fj 100e-15} {
        set hand [expr {$capacitance * $vdd * $vdd * 1e15}]
        expect_near [figures $output $name] $hand [expr {0.01 * $hand}] $name
    }
    expect_near [figures $output energy_ratio] 0.5 0.005 energy_ratio

    # 0.25 and 0.5 fF of kick capacitance on RX of about 53 fF
    expect_near [figures $output kickback_ratio] 0.5 0.025 kickback_ratio
}

# one run of the bench on the two thesis cells at tt, shared by the cases below
proc compare_test::thesis_run {} {
    variable runs
    variable bench
    variable isolated
    variable vdd
    variable folder
    if {![dict exists $runs tt]} {
        set settings [list SIGNOFF_NETLIST $isolated SIGNOFF_HEADER [compare_test::header] SIGNOFF_VDD $vdd \
            SIGNOFF_DIR [file join $folder tt]]
        dict set runs tt [run_bench $bench $settings]
    }
    lassign [dict get $runs tt] code output
    expect $code 0 "bench at tt exit code: $output"
    return $output
}

case compare/thesis_cells_at_tt_match_the_kickback_bench {
    set output [compare_test::thesis_run]
    foreach {cell netlist} [list isolated $compare_test::isolated conventional $compare_test::conventional] {
        set settings [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER [compare_test::header] \
            SIGNOFF_VDD $compare_test::vdd SIGNOFF_DIR [file join $compare_test::folder kickback_$cell]]
        lassign [run_bench [file join $harness::root benches kickback.tcl] $settings] code kick
        expect $code 0 "kickback bench on the $cell cell exit code: $kick"
        expect_near [figures $output kickback_${cell}_mv] [figures $kick peak_mv] 0.1 "kickback of the $cell cell"
    }
    foreach {ratio numerator denominator} {kickback_ratio kickback_isolated_mv kickback_conventional_mv
        energy_ratio energy_isolated_fj energy_conventional_fj} {
        set quotient [expr {[figures $output $numerator] / [figures $output $denominator]}]
        expect_near [figures $output $ratio] $quotient 1e-4 $ratio
    }
}

# the same amplifiers in a deck of their own, with one supply for the twelve
# of each cell, integrated by ngspice over the bench's cycle
case compare/energy_matches_a_separate_meas {
    set output [compare_test::thesis_run]
    set vdd $compare_test::vdd
    set lines [list "energy of the thesis cells by ngspice's integral" ".include [compare_test::header]" \
        {*}[sense::receiver] ".include $compare_test::isolated" ".include $compare_test::conventional" \
        ".option method=gear" "vbias bias 0 dc $vdd" "vclk clk 0 pulse(0 $vdd 2n 50p 50p 4.95n 10n)"]
    foreach {cell name} {isolated toroid_sa_isolated conventional toroid_sa_conventional} {
        set pins [lindex [sense::cell [set compare_test::$cell]] 1]
        expect $pins {INP INN CLK OUTP OUTN NB VDD VSSA VSUB} "$cell ports"
        lappend lines "v$cell supply_$cell 0 dc $vdd"
        foreach level {1 2 3 4} {
            set rx rx_${cell}_$level
            lappend lines "Xrx_${cell}_$level $rx ${rx}_1 ${rx}_2 ${rx}_3 0 toroid_rx_standin level=$level" \
                "Ib_${cell}_$level bias nb_${cell}_$level dc 12u" \
                "Xb_${cell}_$level nb_${cell}_$level nb_${cell}_$level 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1"
            foreach k {1 2 3} {
                lappend lines "Xa_${cell}_${level}_$k $rx ${rx}_$k clk p_${cell}_${level}_$k n_${cell}_${level}_$k\
                    nb_${cell}_$level supply_$cell 0 0 $name"
            }
        }
    }

    # the second rising edge crosses half the supply at 12.025 ns
    lappend lines ".control" "tran 2.5e-12 22n 0 5e-12" \
        "meas tran charge_isolated integ i(visolated) from=11.025n to=21.025n" \
        "meas tran charge_conventional integ i(vconventional) from=11.025n to=21.025n" \
        "echo energy_check \$&charge_isolated \$&charge_conventional" ".endc" ".end"
    set text [spice::run "[join $lines \n]\n" [file join $compare_test::folder meas] meas]
    if {![regexp -line {^energy_check (\S+) (\S+)$} $text -> isolated conventional]} {
        error "no charge in the separate run"
    }
    foreach {cell charge} [list isolated $isolated conventional $conventional] {
        set by_meas [expr {-$charge * $vdd / 12 * 1e15}]
        expect_near [figures $output energy_${cell}_fj] $by_meas [expr {0.01 * $by_meas}] "energy of the $cell cell"
    }
}

# signoff's netlist holds both cells: both come from it, and a netlist with
# two other amplifiers fails
case compare/both_cells_from_one_netlist {
    set both [compare_test::write both.spice "[spice::read_text $compare_test::stand_in netlist]\n.subckt toroid_sa_conventional INP INN CLK OUTP OUTN NB VDD VSSA VSUB\n.ends\n"]
    set cells [exec env SIGNOFF_NETLIST=$both tclsh << "source [file join $harness::root benches compare.tcl]; puts \[compare::cells\]"]
    expect [regexp {both cells from} $cells] 1 "source line: $cells"
    set found [lindex [split $cells \n] end]
    expect [lindex [dict get $found conventional] 0] toroid_sa_conventional "conventional cell"
    expect [lindex [dict get $found isolated] 2] [file normalize $both] "isolated path"
    expect [lindex [dict get $found conventional] 2] [file normalize $both] "conventional path"

    set other [compare_test::write other.spice "[spice::read_text $compare_test::stand_in netlist]\n.subckt sense_other INP INN CLK OUTP OUTN NB VDD VSSA VSUB\n.ends\n"]
    set code [catch {exec env SIGNOFF_NETLIST=$other tclsh << "source [file join $harness::root benches compare.tcl]; puts \[compare::cells\]"} output]
    expect $code 1 "other exit code"
    expect [string match "*neither is toroid_sa_conventional*" $output] 1 "other message: $output"
}
