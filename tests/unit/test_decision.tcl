source [file join $harness::root benches decision.tcl]

namespace eval decision_test {
    variable folder [file join $harness::root build tests decision unit]
    variable bench [file join $harness::root benches decision.tcl]
    variable cases [file join $harness::root tests cases sense]
    variable latch [file join $harness::root build spice toroid_sa_isolated.spice]
    variable vdd 1.2
    variable step 5e-12
    variable start 1.025e-9
    variable names {sa1_above sa1_below sa2_above sa2_below sa3_above sa3_below}
}

proc decision_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

proc decision_test::header {} {
    variable folder
    return [tt_header_with_resistors [file join $folder tt.spice]]
}

proc decision_test::bench {settings args} {
    variable bench
    return [run_bench $bench $settings {*}$args]
}

proc decision_test::table {name columns stop} {
    variable step
    return [print_table $name $columns $stop $step]
}

# a decision log: every case's OUTP - OUTN rises linearly to its sign
# times VDD and reaches half of it a given delay after the edge, unless
# shapes gives its waveform
proc decision_test::log {file delays {shapes {}} {stop 7e-9}} {
    variable vdd
    variable start
    set columns [dict create v(clk) [list 0 0 1e-9 0 1.05e-9 $vdd 1 $vdd] \
        v(ref1) {0 0.239} v(ref2) {0 0.311} v(ref3) {0 0.371}]
    foreach {name delay} $delays {
        set sign [expr {[string match *above $name] ? 1 : -1}]
        set points [list 0 0 $start 0 [expr {$start + 2 * $delay}] [expr {$sign * $vdd}] 1 [expr {$sign * $vdd}]]
        if {[dict exists $shapes $name]} {
            set points [dict get $shapes $name]
        }
        dict set columns d_$name $points
    }
    return [decision_test::write $file "Circuit: decision bench\n[decision_test::table decision $columns $stop]"]
}

proc decision_test::delays {values} {
    variable names
    set delays {}
    foreach name $names value $values {
        lappend delays $name [expr {$value * 1e-9}]
    }
    return $delays
}

# gain.spice has the nets XP and XN, so its residuals are referred through
# the logged gain
proc decision_test::score {log {settle ""} {netlist rc.spice}} {
    variable cases
    variable vdd
    if {$settle eq ""} {
        set settle [decision_test::settle_log settle.log]
    }
    return [decision_test::bench [list SIGNOFF_NETLIST [file join $cases $netlist] SIGNOFF_VDD $vdd] --log $log --settle-log $settle]
}

# a settling log of a cell with a preamplifier: CLK rises at 1 and 11 ns,
# latch inputs hold values that give known residuals, every amplifier
# decides its right way 0.2 ns after the second edge, and the references
# hold still unless changes gives other waveforms
proc decision_test::settle_log {file {changes {}} {lines {}}} {
    variable vdd
    set high $vdd
    set columns [dict create v(clk) [list 0 0 1e-9 0 1.05e-9 $high 6e-9 $high 6.05e-9 0 11e-9 0 11.05e-9 $high 1 $high] \
        i(vdda) {0 -2.2e-4}]
    set latch {1 -0.2 4 0.15}
    foreach step [decision::steps] {
        lassign $step name tag from to
        dict set columns v(rx_$tag) {0 0.3}
        foreach k {1 2 3} {
            dict set columns v(r${k}_$tag) [list 0 [expr {0.2 + 0.06 * $k}]]
        }
        dict set columns lat_$tag [list 0 [expr {[dict get $latch $to] + ($from > $to ? 0.01 : -0.005)}]]
        foreach k {1 2 3} {
            set sign [expr {$to > $k ? 1 : -1}]
            dict set columns d_${tag}_$k [list 0 0 11.025e-9 0 11.425e-9 [expr {$sign * $high}] 1 [expr {$sign * $high}]]
        }
    }
    set columns [dict merge $columns [dict create v(rx_q1) {0 0.195} v(r1_q1) {0 0.238} lat_q1 {0 -0.2} \
        v(rx_q4) {0 0.399} v(r3_q4) {0 0.372} lat_q4 {0 0.15}]]
    set columns [dict merge $columns $changes]
    if {![llength $lines]} {
        set lines {"settle_reset_current -0.00022" "settle_gain 1 5" "settle_gain 4 5"}
    }
    set text "Circuit: settling steps\n[join $lines \n]\n[print_table settle $columns 14e-9 20e-12]"
    return [decision_test::write $file $text]
}

proc decision_test::no_figures {output what} {
    expect [figures $output delay_ns] {} "$what delay_ns"
    expect [regexp {delay_sa\w+ =} $output] 0 "$what per-case figures"
}

case decision/slowest_in_both_orders {
    foreach {file values worst name} {
        rising.log {0.41 0.52 0.63 0.74 0.85 0.93} 0.93 sa3_below
        falling.log {0.93 0.85 0.74 0.63 0.52 0.41} 0.93 sa1_above
        middle.log {0.41 0.52 0.63 0.95 0.85 0.93} 0.95 sa2_below
    } {
        lassign [decision_test::score [decision_test::log $file [decision_test::delays $values]]] code output
        expect $code 0 "$file exit code: $output"
        expect_near [figures $output delay_ns] $worst 1e-4 "$file delay_ns"
        expect [regexp "slowest $name\n" $output] 1 "$file slowest case"
        foreach case $decision_test::names value $values {
            expect_near [figures $output delay_${case}_ns] $value 1e-4 "$file $case"
        }
    }
}

# the row's 1.5 ns is signoff's; the figure must keep the digits that decide it
case decision/row_limit_digits {
    foreach {file worst} {over_row.log 1.5001 under_row.log 1.4999} {
        lassign [decision_test::score [decision_test::log $file [decision_test::delays [list 0.4 0.5 $worst 0.7 0.8 0.9]]]] code output
        expect $code 0 "$file exit code: $output"
        expect [figures $output delay_ns] $worst "$file delay_ns"
    }
}

# a decision is half the supply with the right sign, so 0.1 mV short of it is none
case decision/half_supply_just_past_the_limit {
    set start $decision_test::start
    set delays [decision_test::delays {0.4 0.4 0.4 0.4 0.4 0.4}]
    foreach {file level verdict} {under.log 0.5999 fail over.log 0.6001 pass} {
        set shapes [dict create sa2_below [list 0 0 $start 0 [expr {$start + 1e-9}] -$level 1 -$level]]
        lassign [decision_test::score [decision_test::log $file $delays $shapes]] code output
        if {$verdict eq "pass"} {
            expect $code 0 "$file exit code: $output"
            expect_near [figures $output delay_sa2_below_ns] [expr {0.6 / $level}] 1e-4 "$file delay"
            expect_near [figures $output delay_ns] [expr {0.6 / $level}] 1e-4 "$file delay_ns"
        } else {
            expect [expr {$code != 0}] 1 "$file exit code"
            expect [string match "*sa2_below: OUTP - OUTN never reached -0.6000 V*" $output] 1 "$file message: $output"
            decision_test::no_figures $output $file
        }
    }
}

# S3: outputs that part the wrong way by half the supply before the right way fail
case decision/wrong_sign_first_fails {
    set start $decision_test::start
    set delays [decision_test::delays {0.4 0.4 0.4 0.4 0.4 0.4}]
    foreach {file dip verdict} {deep.log -0.6001 fail shallow.log -0.5999 pass} {
        set points [list 0 0 $start 0 [expr {$start + 0.1e-9}] $dip [expr {$start + 0.2e-9}] 0 \
            [expr {$start + 0.5e-9}] 1.2 1 1.2]
        lassign [decision_test::score [decision_test::log $file $delays [dict create sa1_above $points]]] code output
        if {$verdict eq "pass"} {
            expect $code 0 "$file exit code: $output"
            expect_near [figures $output delay_sa1_above_ns] 0.35 1e-4 "$file delay"
        } else {
            expect [expr {$code != 0}] 1 "$file exit code"
            expect [string match "*sa1_above: OUTP - OUTN reached -0.6000 V first*the wrong way*" $output] 1 "$file message: $output"
            decision_test::no_figures $output $file
        }
    }

    set points [list 0 0.7 1 0.7]
    lassign [decision_test::score [decision_test::log unreset.log $delays [dict create sa3_above $points]]] code output
    expect [expr {$code != 0}] 1 "unreset exit code"
    expect [string match "*sa3_above: *the outputs were not reset*" $output] 1 "unreset message: $output"
    decision_test::no_figures $output unreset
}

case decision/garbled_output_fails_without_a_figure {
    set delays [decision_test::delays {0.4 0.5 0.6 0.7 0.8 0.9}]
    set clean [spice::read_text [decision_test::log clean.log $delays] log]
    lassign [decision_test::score [decision_test::write copy.log $clean]] code output
    expect $code 0 "clean exit code: $output"

    set lines [split $clean \n]
    set row [lsearch -regexp $lines {^600\t}]
    set header [lsearch -regexp $lines {^Index}]
    set cut [lsearch -regexp $lines {^1002\t}]
    set garbled [list \
        nan.log [lreplace $lines $row $row [string map {1.20000000e+00 nan} [lindex $lines $row]]] "holds 'nan'" \
        letters.log [lreplace $lines $row $row [regsub {\t1\.2} [lindex $lines $row] "\t1.2x"]] "not a number" \
        short.log [lreplace $lines $row $row [join [lrange [split [lindex $lines $row] \t] 0 end-2] \t]] "row 600 has 10 values, not 11" \
        gap.log [lreplace $lines $row $row] "row 601 follows row 599" \
        ended.log [lrange $lines 0 $cut] "the run ends at 5.0100 ns, not at 7.0000 ns" \
        column.log [lreplace $lines $header $header [string map {d_sa2_below d_sa2_other} [lindex $lines $header]]] "no column d_sa2_below" \
        unmarked.log [lsearch -all -inline -not -regexp $lines {^table}] "no table decision" \
        twice.log [concat $lines $lines] "table decision is given twice" \
        headless.log [lreplace $lines $header $header] "no column heads" \
    ]
    foreach {file text message} $garbled {
        lassign [decision_test::score [decision_test::write $file [join $text \n]]] code output
        expect [expr {$code != 0}] 1 "$file exit code"
        expect [string match "*error: *$message*" $output] 1 "$file message: $output"
        decision_test::no_figures $output $file
    }

    lassign [decision_test::score [decision_test::write blank.log ""]] code output
    expect [expr {$code != 0}] 1 "blank exit code"
    decision_test::no_figures $output blank
}

case decision/missing_inputs_fail {
    set log [decision_test::log inputs.log [decision_test::delays {0.4 0.5 0.6 0.7 0.8 0.9}]]
    set cases $decision_test::cases
    foreach {netlist message} [list \
        [file join $decision_test::folder absent.spice] "cannot be read" \
        [file join $cases ports.spice] "defines no subcircuit with the ports INP INN CLK OUTP OUTN NB VDD VSSA VSUB" \
        [file join $cases two.spice] "defines 2 amplifiers (sense_one, sense_two)*" \
    ] {
        lassign [decision_test::bench [list SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.2] --log $log \
            --settle-log [decision_test::settle_log settle.log]] code output
        expect [expr {$code != 0}] 1 "[file tail $netlist] exit code"
        expect [string match "*$message*" $output] 1 "[file tail $netlist] message: $output"
        decision_test::no_figures $output [file tail $netlist]
    }

    set rc [file join $cases rc.spice]
    foreach {settings message} [list \
        [list SIGNOFF_NETLIST $rc] "SIGNOFF_VDD is not set" \
        [list SIGNOFF_NETLIST $rc SIGNOFF_VDD 0] "not a supply voltage" \
        [list SIGNOFF_NETLIST $rc SIGNOFF_VDD 1.08] "CLK swings from 0.0000 to 1.2000 V, not from 0 to the 1.0800 V supply" \
    ] {
        lassign [decision_test::bench $settings --log $log --settle-log [decision_test::settle_log settle.log]] code output
        expect [expr {$code != 0}] 1 "$message exit code"
        expect [string match "*$message*" $output] 1 "$message: $output"
        decision_test::no_figures $output $message
    }

    foreach {options message} {
        {--max-step 0} "--max-step takes a step*"
        {--log} "options take a value each*"
        {--settle-log} "--settle-log takes a file*"
        {--step 1e-12} "unknown option --step*"
    } {
        lassign [decision_test::bench [list SIGNOFF_NETLIST $rc SIGNOFF_VDD 1.2] {*}$options] code output
        expect [expr {$code != 0}] 1 "$options exit code"
        expect [string match "*$message*" $output] 1 "$options message: $output"
    }
}

proc decision_test::simulate {netlist name args} {
    variable vdd
    set settings [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER [decision_test::header] SIGNOFF_VDD $vdd \
        SIGNOFF_DIR [file join $decision_test::folder $name]]
    return [decision_test::bench [concat $settings $args]]
}

case decision/failed_simulation_fails {
    set rc [file join $decision_test::cases rc.spice]
    lassign [decision_test::simulate $rc false NGSPICE false] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [string match "*ngspice failed*" $output] 1 "message: $output"
    decision_test::no_figures $output false

    set absent [file join $decision_test::folder absent_header.spice]
    set settings [list SIGNOFF_NETLIST $rc SIGNOFF_HEADER $absent SIGNOFF_VDD 1.2 \
        SIGNOFF_DIR [file join $decision_test::folder absent_header]]
    lassign [decision_test::bench $settings] code output
    expect [expr {$code != 0}] 1 "missing header exit code"
    decision_test::no_figures $output "missing header"
}

# by hand: a ramp of T = 50 ps into one pole of tau = 0.5 ns reaches half
# its step tau ln(2 tau (exp(T / tau) - 1) / T) after the ramp starts, which
# is 0.3468 ns after the ramp's middle
case decision/behavioural_delay_matches_hand_calculation {
    set tau 0.5e-9
    set ramp $sense::clock_rise
    set hand [expr {($tau * log(2 * $tau * (exp($ramp / $tau) - 1) / $ramp) - $ramp / 2) * 1e9}]
    expect_near $hand 0.3468 1e-4 "hand delay"
    lassign [decision_test::simulate [file join $decision_test::cases rc.spice] rc] code output
    expect $code 0 "exit code: $output"
    foreach name $decision_test::names {
        expect_near [figures $output delay_${name}_ns] $hand 0.003 $name
    }
    expect_near [figures $output delay_ns] $hand 0.003 delay_ns
}

case decision/wrong_way_and_short_cells_fail {
    foreach {file message} {
        swapped.spice "sa2_above: OUTP - OUTN reached -0.6000 V first*the wrong way"
        short.spice "sa2_below: OUTP - OUTN never reached -0.6000 V between 1.0250 and 7.0000 ns"
    } {
        lassign [decision_test::simulate [file join $decision_test::cases $file] [file rootname $file]] code output
        expect [expr {$code != 0}] 1 "$file exit code"
        expect [string match "*$message*" $output] 1 "$file message: $output"
        decision_test::no_figures $output $file
    }
}

# the slowest delay of the latch again, from a separate run at a finer step
# and timed by ngspice's own meas between the two crossings
case decision/latch_delay_matches_a_separate_meas {
    set latch $decision_test::latch
    lassign [decision_test::simulate $latch latch] code output
    expect $code 0 "exit code: $output"
    set delay [figures $output delay_ns]
    expect [regexp {slowest (sa\d_(above|below))} $output -> name side] 1 "slowest case: $output"
    expect_near [figures $output delay_${name}_ns] $delay 1e-9 "slowest figure"

    set half [expr {$decision_test::vdd / 2}]
    set target [expr {$side eq "above" ? "val=$half rise=1" : "val=-$half fall=1"}]
    set control [list "meas tran check trig v(clk) val=$half rise=1 targ d_$name $target" "echo check_delay \$&check"]
    set cell [sense::cell $latch]
    set deck [decision::deck $cell $latch [decision_test::header] $decision_test::vdd 2e-12 $control]
    set text [spice::run $deck [file join $decision_test::folder meas] meas]
    expect [regexp {check_delay (\S+)} $text -> check] 1 "meas line"
    set check [expr {$check * 1e9}]
    if {abs($check - $delay) > max(0.01, 0.02 * $check)} {
        error "bench $delay ns against meas $check ns"
    }
}

# by hand: (latch input less its settled value) / gain, toward the old
# level; 10 mV / 5 = 2 mV and 5 mV / 5 = 1 mV
case settle/residual_half_step_and_current_by_hand {
    set delays [decision_test::log settle_delays.log [decision_test::delays {0.4 0.5 0.6 0.7 0.8 0.9}]]
    lassign [decision_test::score $delays [decision_test::settle_log settle.log] gain.spice] code output
    expect $code 0 "exit code: $output"
    foreach lead {8p8 7p5} {
        expect_near [figures $output settle_l4_l1_${lead}_residual_mv] 2.0 1e-3 "l4_l1_$lead residual"
        expect_near [figures $output settle_l1_l4_${lead}_residual_mv] 1.0 1e-3 "l1_l4_$lead residual"
        expect_near [figures $output settle_l4_l1_${lead}_half_step_mv] 43.0 1e-3 "l4_l1_$lead half step"
        expect_near [figures $output settle_l1_l4_${lead}_half_step_mv] 27.0 1e-3 "l1_l4_$lead half step"
        expect [figures $output settle_l4_l1_${lead}_right] 1 "l4_l1_$lead right"
    }
    foreach k {1 2 3} {
        expect_near [figures $output settle_ref${k}_excursion_mv] 0.0 1e-4 "ref$k excursion"
    }
    expect_near [figures $output supply_reset_ua] [expr {220.0 / 6}] 1e-3 "reset current"
    expect_near [figures $output supply_cycle_ua] [expr {220.0 / 6}] 1e-3 "cycle current"

    # without a preamplifier the latch input is the amplifier input
    lassign [decision_test::score $delays [decision_test::settle_log settle.log]] code output
    expect $code 0 "rc exit code: $output"
    expect_near [figures $output settle_l4_l1_8p8_residual_mv] 10.0 1e-3 "rc l4_l1_8p8 residual"
    expect_near [figures $output settle_l1_l4_8p8_residual_mv] 5.0 1e-3 "rc l1_l4_8p8 residual"
}

# the excursion is the largest of the four steps, whichever step moves most
case settle/largest_excursion_in_both_orders {
    set delays [decision_test::log settle_delays.log [decision_test::delays {0.4 0.5 0.6 0.7 0.8 0.9}]]
    foreach {file first second} {larger_first.log 0.0007 0.0003 larger_second.log 0.0003 0.0007} {
        set changes [dict create v(r2_p1) [list 0 0.32 5e-9 0.32 6e-9 [expr {0.32 + $first}] 7e-9 0.32 1 0.32] \
            v(r2_p3) [list 0 0.32 5e-9 0.32 6e-9 [expr {0.32 - $second}] 7e-9 0.32 1 0.32]]
        lassign [decision_test::score $delays [decision_test::settle_log $file $changes]] code output
        expect $code 0 "$file exit code: $output"
        expect_near [figures $output settle_ref2_excursion_mv] 0.7 1e-4 "$file ref2 excursion"
        expect_near [figures $output settle_ref1_excursion_mv] 0.0 1e-4 "$file ref1 excursion"
    }

    # before the step the reference may move; only the settling window counts
    set changes [dict create v(r1_p2) {0 0.26 1e-9 0.27 2e-9 0.26 1 0.26}]
    lassign [decision_test::score $delays [decision_test::settle_log early.log $changes]] code output
    expect $code 0 "early exit code: $output"
    expect_near [figures $output settle_ref1_excursion_mv] 0.0 1e-4 "early ref1 excursion"
}

case settle/wrong_decision_is_named {
    set delays [decision_test::log settle_delays.log [decision_test::delays {0.4 0.5 0.6 0.7 0.8 0.9}]]
    set changes [dict create d_p2_1 [list 0 0 11.025e-9 0 11.425e-9 1.2 1 1.2]]
    lassign [decision_test::score $delays [decision_test::settle_log wrong.log $changes]] code output
    expect $code 0 "exit code: $output"
    expect [figures $output settle_l4_l1_7p5_right] 0 "l4_l1_7p5 right"
    expect [figures $output settle_l4_l1_8p8_right] 1 "l4_l1_8p8 right"
    expect [string match "*step l4_l1_7p5: amplifier 1 decided the wrong way*" $output] 1 "message: $output"
}

case settle/broken_logs_fail {
    set delays [decision_test::log settle_delays.log [decision_test::delays {0.4 0.5 0.6 0.7 0.8 0.9}]]
    foreach {file changes lines message} {
        no_gain.log {} {"settle_reset_current -0.00022" "settle_gain 1 5"} "no gain at level 4"
        low_gain.log {} {"settle_reset_current -0.00022" "settle_gain 1 5" "settle_gain 4 0.9"} "below 1"
        no_current.log {} {"settle_gain 1 5" "settle_gain 4 5"} "no supply current in reset"
        garbled_gain.log {} {"settle_reset_current -0.00022" "settle_gain 1 5x" "settle_gain 4 5"} "unreadable line"
        twice.log {} {"settle_reset_current -0.00022" "settle_gain 1 5" "settle_gain 1 5" "settle_gain 4 5"} "given twice"
        one_edge.log {v(clk) {0 0 1e-9 0 1.05e-9 1.2 1 1.2}} {} "not two"
        undecided.log {d_p3_2 {0 0}} {} "amplifier 2 did not decide"
    } {
        lassign [decision_test::score $delays [decision_test::settle_log $file $changes $lines] gain.spice] code output
        expect [expr {$code != 0}] 1 "$file exit code"
        expect [string match "*$message*" $output] 1 "$file message: $output"
        expect [figures $output delay_ns] {} "$file delay_ns"
        expect [regexp {settle_\w+ =} $output] 0 "$file settling figures"
    }
    set rc [file join $decision_test::cases rc.spice]
    lassign [decision_test::bench [list SIGNOFF_NETLIST $rc SIGNOFF_VDD 1.2] --log $delays] code output
    expect [expr {$code != 0}] 1 "log alone exit code"
    expect [string match "*--log and --settle-log are given together*" $output] 1 "log alone message: $output"
}

# the gain that refers the residual to the input, against the latch input's
# move for a 1 mV input step in a separate operating point; the residual
# must shrink with a longer lead
case settle/lane_amplifier_gain_matches_a_dc_shift {
    set netlist [file join $harness::root build spice toroid_sa.spice]
    lassign [decision_test::simulate $netlist lane] code output
    expect $code 0 "exit code: $output"
    expect [regexp {step l4_l1_8p8: [^\n]* gain to the latch (\S+)} $output -> gain] 1 "gain line: $output"
    foreach {from to} {4 1 1 4} {
        set near [figures $output settle_l${from}_l${to}_8p8_residual_mv]
        set far [figures $output settle_l${from}_l${to}_7p5_residual_mv]
        if {!($near > 0 && $far > $near)} {
            error "l${from}_l$to residuals $near mV at 8.8 ns and $far mV at 7.5 ns"
        }
    }

    set cell [sense::cell $netlist]
    set lines [list "* latch input of toroid_sa 0.5 mV either side of level 1" ".include [decision_test::header]" \
        {*}[sense::receiver] ".include $netlist" "vdd vdd 0 1.2" "vclk clk 0 dc 0" \
        "Xrx rx ref1 ref2 ref3 0 toroid_rx_standin level=1" {*}[sense::bias nb nb vdd 0] \
        "vup up rx dc 0.5m" "vdown down rx dc -0.5m" \
        [sense::instance xa $cell [dict create INP up INN ref1 CLK clk OUTP pa NA na NB nb VDD vdd VSSA 0 VSUB 0 OUTN na]] \
        [sense::instance xb $cell [dict create INP down INN ref1 CLK clk OUTP pb OUTN nb2 NB nb VDD vdd VSSA 0 VSUB 0]] \
        ".control" "set num_threads=1" "op" "let shift = (v(xa.xp) - v(xa.xn) - v(xb.xp) + v(xb.xn)) / 1m" \
        "echo shift_gain \$&shift" ".endc" ".end"]
    set text [spice::run "[join $lines \n]\n" [file join $decision_test::folder shift] shift]
    expect [regexp {shift_gain (\S+)} $text -> shifted] 1 "shift line"
    expect_near $gain $shifted [expr {0.02 * $shifted}] "gain against the shift"
}

# the row's run: delays alone, no settling figure, and the option is checked
case decision/without_settle_prints_the_delays_alone {
    set log [decision_test::log alone.log [decision_test::delays {0.4 0.5 0.6 0.7 1.2 0.9}]]
    set settings [list SIGNOFF_NETLIST [file join $decision_test::cases rc.spice] SIGNOFF_VDD $decision_test::vdd]
    lassign [decision_test::bench $settings --log $log --without-settle] code output
    expect $code 0 "exit code: $output"
    expect_near [figures $output delay_ns] 1.2 1e-3 "delay_ns"
    expect [regexp {settle_} $output] 0 "settling figures: $output"
    lassign [decision_test::bench $settings --log $log --without-settle --settle-log [decision_test::settle_log settle.log]] code output
    expect [expr {$code != 0}] 1 "both options exit code"
    expect [string match "*exclude each other*" $output] 1 "both options message: $output"
}
