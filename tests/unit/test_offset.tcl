source [file join $harness::root benches offset.tcl]

namespace eval offset_test {
    variable folder [file join $harness::root build tests offset unit]
    variable bench [file join $harness::root benches offset.tcl]
    variable cases [file join $harness::root tests cases offset]
    variable latch [file join $harness::root build spice toroid_sa_isolated.spice]
    variable vdd 1.2
    variable references {1 0.247 2 0.310 3 0.384}
}

proc offset_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

proc offset_test::bench {settings args} {
    variable bench
    return [run_bench $bench $settings {*}$args]
}

proc offset_test::header {} {
    variable folder
    return [tt_header_with_resistors [file join $folder tt.spice]]
}

# an empty amplifier, enough to score a saved log
proc offset_test::netlist {} {
    return [offset_test::write amplifier.spice ".subckt toroid_sa_isolated INP INN CLK OUTP OUTN NB VDD VSSA VSUB\n.ends\n"]
}

proc offset_test::score {log} {
    variable vdd
    return [offset_test::bench [list SIGNOFF_NETLIST [offset_test::netlist] SIGNOFF_VDD $vdd] --log $log]
}

# the search that the deck runs, replayed on given trip points in mV ({k trip}
# or {k {down trip up trip}}), as the log of ngspice would print it
proc offset_test::replay {trips} {
    variable vdd
    variable references
    set text "Circuit: offset bench\n"
    foreach k {1 2 3} {
        append text "offset_ref $k [dict get $references $k]\n"
    }
    set count [offset::bisections]
    foreach direction {down up} {
        set sign [expr {$direction eq "down" ? 1 : -1}]
        set probes {}
        foreach k {1 2 3} {
            set trip [dict get $trips $k]
            if {[llength $trip] > 1} {
                set trip [dict get $trip $direction]
            }
            set lo [expr {-$offset::range}]
            set hi $offset::range
            set sequence [list [expr {$sign * $offset::range}] [expr {-$sign * $offset::range}]]
            set probe [expr {$sign * $offset::lead}]
            for {set step 0} {$step <= $count} {incr step} {
                lappend sequence $probe
                if {$probe > $trip} {
                    set hi $probe
                } else {
                    set lo $probe
                }
                set probe [expr {($lo + $hi) / 2.0}]
            }
            dict set probes $k [list $trip $sequence]
        }
        for {set index 0} {$index < $count + 3} {incr index} {
            append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            foreach k {1 2 3} {
                lassign [dict get $probes $k] trip sequence
                set probe [lindex $sequence $index]
                set split [expr {$probe > $trip ? 0.99998 * $vdd : -0.99997 * $vdd}]
                append text [format "offset_trial %d %s %.6g %.6g %.6g\n" $k $direction $probe $split [offset::stop]]
            }
        }
    }
    return $text
}

# the log with the nth line that starts with a marker replaced
proc offset_test::edit {text marker index replacement} {
    set lines [split $text \n]
    set found -1
    set seen 0
    foreach line $lines {
        incr found
        if {[string match "$marker*" $line]} {
            if {$seen == $index} {
                return [join [lreplace $lines $found $found {*}$replacement] \n]
            }
            incr seen
        }
    }
    error "no line $index with $marker"
}

proc offset_test::no_figures {output what} {
    foreach k {1 2 3} {
        expect [figures $output sa${k}_mv] {} "$what sa${k}_mv"
        expect [figures $output sa${k}_search_mv] {} "$what sa${k}_search_mv"
    }
}

case offset/trip_from_both_directions {
    set trips {1 3.21 2 -7.65 3 0.0}
    lassign [offset_test::score [offset_test::write both.log [offset_test::replay $trips]]] code output
    expect $code 0 "exit code: $output"
    foreach k {1 2 3} {
        expect_near [figures $output sa${k}_mv] [dict get $trips $k] [expr {$offset::resolution / 2}] "sa$k"
        set difference [figures $output sa${k}_search_mv]
        expect [expr {abs($difference) <= $offset::resolution}] 1 "sa$k search difference $difference"
    }
    expect [regexp {sa2 at 310.00 mV common mode, trip from above (\S+) mV, from below (\S+) mV, 32 trials} $output] 1 "summary line"
}

# a saved ngspice log of toroid_sa_isolated in signoff's first mismatch sample at tt
case offset/saved_log_scores_again {
    lassign [offset_test::score [file join $offset_test::cases latch_tt_sample1.txt]] code output
    expect $code 0 "exit code: $output"
    expect [figures $output sa1_mv] 2.6001 "sa1"
    expect [figures $output sa2_mv] -8.0566 "sa2"
    expect [figures $output sa3_mv] 16.0767 "sa3"
    expect [figures $output sa1_search_mv] -0.0122 "sa1 search"
    expect [figures $output sa3_search_mv] -0.0123 "sa3 search"
    expect [regexp {sa3 at 377.94 mV common mode, trip from above 16.0705 mV, from below 16.0828 mV, 32 trials} $output] 1 "summary"
}

# trials of one search: its two range ends in its own order, then the given
# {probe split} pairs
proc offset_test::search {direction probes} {
    set range $offset::range
    set ends [expr {$direction eq "down" ? [list [list $range 1.2] [list -$range -1.2]] : [list [list -$range -1.2] [list $range 1.2]]}]
    return [lmap trial [concat $ends $probes] {linsert $trial end [offset::stop]}]
}

case offset/search_difference_in_both_orders {
    set searches [dict create down [offset_test::search down {{1.20 -1.2} {1.24 1.2}}] \
        up [offset_test::search up {{1.22 -1.2} {1.26 1.2}}]]
    lassign [offset::trip $searches 1.2] trip difference down up
    expect_near $trip 1.23 1e-9 "trip"
    expect_near $difference -0.02 1e-9 "above lower"
    expect_near $down 1.22 1e-9 "from above"
    expect_near $up 1.24 1e-9 "from below"

    set searches [dict create down [offset_test::search down {{1.22 -1.2} {1.26 1.2}}] \
        up [offset_test::search up {{1.20 -1.2} {1.24 1.2}}]]
    lassign [offset::trip $searches 1.2] trip difference
    expect_near $trip 1.23 1e-9 "swapped trip"
    expect_near $difference 0.02 1e-9 "above higher"

    set trips {1 {down 5.1 up 5.1} 2 {down -20.0 up -20.0} 3 {down 0.7 up 0.7}}
    lassign [offset_test::score [offset_test::write orders.log [offset_test::replay $trips]]] code output
    expect $code 0 "exit code: $output"
    expect_near [figures $output sa1_mv] 5.1 [expr {$offset::resolution / 2}] "replayed sa1"
}

case offset/searches_that_disagree_fail {
    foreach {high low} {down up up down} {
        set searches [dict create $high [offset_test::search $high {{1.30 -1.2} {1.34 1.2}}] \
            $low [offset_test::search $low {{1.18 -1.2} {1.22 1.2}}]]
        expect_error {offset::trip $searches 1.2} "the two searches disagree: INP < INN at 1.3 mV, INP > INN at 1.22 mV"
    }

    set text [offset_test::replay {1 {down 2.0 up 2.5} 2 1.0 3 1.0}]
    lassign [offset_test::score [offset_test::write disagree.log $text]] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [string match "*error: sa1: the two searches disagree*" $output] 1 "message: $output"
    expect [figures $output sa1_mv] {} "sa1 figure"
    expect_near [figures $output sa2_mv] 1.0 [expr {$offset::resolution / 2}] "other amplifiers"
}

case offset/just_past_the_range {
    set past [expr {$offset::range + 0.01}]
    set inside [expr {$offset::range - 0.02}]
    foreach {name trips} [list above [list 1 $past 2 0 3 0] below [list 1 0 2 0 3 -$past]] {
        lassign [offset_test::score [offset_test::write past_$name.log [offset_test::replay $trips]]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        set k [expr {$name eq "above" ? 1 : 3}]
        expect [regexp "error: sa$k: the search from \\S+ does not bracket the trip: it decided INP \[<>\] INN at \\S+ mV, so the trip lies outside \\+-[format %.1f $offset::range] mV" $output] 1 "$name message: $output"
        expect [figures $output sa${k}_mv] {} "$name figure"
        expect [llength [figures $output sa2_mv]] 1 "$name other amplifiers"
    }
    foreach {name trips} [list above [list 1 $inside 2 0 3 0] below [list 1 0 2 0 3 -$inside]] {
        lassign [offset_test::score [offset_test::write inside_$name.log [offset_test::replay $trips]]] code output
        expect $code 0 "$name inside exit code: $output"
        set k [expr {$name eq "above" ? 1 : 3}]
        expect_near [figures $output sa${k}_mv] [dict get $trips $k] [expr {$offset::resolution / 2}] "$name inside"
    }
}

# half the 1.2 V supply is 0.6 V
case offset/trial_that_never_decides_fails {
    set clean [offset_test::replay {1 3.0 2 -4.0 3 5.0}]
    foreach {name split pass} {under 0.599 0 over 0.601 1 negative -0.599 0 negative_over -0.601 1 zero 0 0 beyond 1.81 0} {
        set probe [expr {$split > 0 ? round($offset::range) : -round($offset::range)}]
        set line [format "offset_trial 2 up %d %s %.6g" $probe $split [offset::stop]]
        set text [offset_test::edit $clean "offset_trial 2 up $probe " 0 [list $line]]
        lassign [offset_test::score [offset_test::write split_$name.log $text]] code output
        if {$pass} {
            expect $code 0 "$name exit code: $output"
            expect_near [figures $output sa2_mv] -4.0 [expr {$offset::resolution / 2}] "$name figure"
        } else {
            expect [expr {$code != 0}] 1 "$name exit code"
            expect [figures $output sa2_mv] {} "$name figure"
            expect [expr {[llength [figures $output sa1_mv]] == 1}] 1 "$name other amplifiers"
        }
    }
    set end [expr {-round($offset::range)}]
    set text [offset_test::edit $clean "offset_trial 2 up $end " 0 [list [format "offset_trial 2 up %d -0.3 %.6g" $end [offset::stop]]]]
    lassign [offset_test::score [offset_test::write split_message.log $text]] code output
    expect [string match "*error: sa2: the trial at $end mV from below did not decide: OUTP - OUTN is -0.3 V, less than half the supply*" $output] 1 "message: $output"

    set text [offset_test::edit $clean "offset_trial 2 up $end " 0 [list "offset_trial 2 up $end -1.19997 3.9e-09"]]
    lassign [offset_test::score [offset_test::write short_run.log $text]] code output
    expect [expr {$code != 0}] 1 "short run exit code"
    expect [string match "*error: sa2: the trial at $end mV from below ends at 3.9000 ns, not at*" $output] 1 "short run message: $output"
    expect [figures $output sa2_mv] {} "short run figure"
}

case offset/garbled_output_fails_without_a_figure {
    set clean [offset_test::replay {1 3.0 2 -4.0 3 5.0}]
    set stop [format %.6g [offset::stop]]
    foreach {name marker index replacement message} [list \
        nan offset_trial 7 [list "offset_trial 2 down nan -1.19997 $stop"] "the probe of a trial from above is not a number: 'nan'" \
        garbled offset_trial 40 [list "offset_trial 2 down 1.2e-3x 1.19998 $stop"] "is not a number: '1.2e-3x'" \
        unevaluated offset_trial 5 [list "offset_trial 3 down 50 \$&split3 $stop"] "the split of a trial from above is not a number" \
        short offset_trial 9 [list "offset_trial 1 down -25 1.19998"] "unreadable line 'offset_trial 1 down -25 1.19998'" \
        stranger offset_trial 9 [list "offset_trial 4 down -25 1.19998 $stop"] "unreadable line" \
        sideways offset_trial 9 [list "offset_trial 1 sideways -25 1.19998 $stop"] "unreadable line" \
        reference offset_ref 1 [list "offset_ref 2 inf"] "reference 2 is not a number" \
        twice offset_ref 1 [list "offset_ref 2 0.31" "offset_ref 2 0.31"] "reference 2 is given twice" \
        cut_reference offset_ref 0 [list "offset_ref 1"] "unreadable line 'offset_ref 1'" \
    ] {
        lassign [offset_test::score [offset_test::write $name.log [offset_test::edit $clean $marker $index $replacement]]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*$message*" $output] 1 "$name message: $output"
        if {$name in {nan garbled unevaluated}} {
            expect [string match "*error: sa*" $output] 1 "$name names its amplifier"
        }
        offset_test::no_figures $output $name
    }

    # a missing part leaves only its own amplifier without figures
    foreach {name marker message k} {
        missing_reference "offset_ref 3 " "error: sa3: no reference 3 in the ngspice output" 3
        missing_amplifier "offset_trial 2 " "error: sa2: no trial in the ngspice output" 2
        missing_search "offset_trial 1 up " "error: sa1: no search from below in the ngspice output" 1
    } {
        set text [join [lsearch -all -inline -not -glob [split $clean \n] "$marker*"] \n]
        lassign [offset_test::score [offset_test::write $name.log $text]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*$message*" $output] 1 "$name message: $output"
        expect [figures $output sa${k}_mv] {} "$name figure"
    }

    # a log cut short leaves a bracket wider than the resolution
    set lines [split $clean \n]
    set cut [lsearch -all -glob $lines "offset_trial 1 up *"]
    set text [join [lrange $lines 0 [lindex $cut end-3]] \n]
    lassign [offset_test::score [offset_test::write cut.log $text]] code output
    expect [expr {$code != 0}] 1 "cut exit code"
    expect [regexp {error: sa1: the search from below ended with a bracket of \S+ mV, wider than 0.05 mV} $output] 1 "cut message: $output"
    expect [figures $output sa1_mv] {} "cut figure"

    # a search that skips its end probes
    set end [expr {round($offset::range)}]
    set text [offset_test::edit $clean "offset_trial 1 down $end " 0 {}]
    lassign [offset_test::score [offset_test::write no_end.log $text]] code output
    expect [expr {$code != 0}] 1 "no end exit code"
    expect [string match "*error: sa1: the search from above does not start at [format %.1f $offset::range] and -[format %.1f $offset::range] mV*" $output] 1 "no end message: $output"

    # a decision against the rest of its own search
    set text [offset_test::edit $clean "offset_trial 3 down -25 " 0 [list "offset_trial 3 down -25 1.19998 $stop"]]
    lassign [offset_test::score [offset_test::write turned.log $text]] code output
    expect [expr {$code != 0}] 1 "turned exit code"
    expect [string match "*error: sa3: the decisions from above are not monotonic*" $output] 1 "turned message: $output"

    lassign [offset_test::score [offset_test::write blank.log ""]] code output
    expect [expr {$code != 0}] 1 "blank exit code"
    offset_test::no_figures $output blank

    set absent [file join $offset_test::folder absent.log]
    file delete $absent
    lassign [offset_test::score $absent] code output
    expect [expr {$code != 0}] 1 "absent exit code"
    expect [string match "*cannot be read*" $output] 1 "absent message"
    offset_test::no_figures $output absent
}

case offset/amplifier_taken_from_the_netlist {
    set log [offset_test::write clean.log [offset_test::replay {1 1.0 2 2.0 3 3.0}]]
    set none [offset_test::write none.spice ".subckt other A B\n.ends\n"]
    lassign [offset_test::bench [list SIGNOFF_NETLIST $none SIGNOFF_VDD 1.2] --log $log] code output
    expect [expr {$code != 0}] 1 "no amplifier exit code"
    expect [string match "*defines no subcircuit with the ports*" $output] 1 "no amplifier message"

    set cell ".subckt NAME INP INN CLK OUTP OUTN NB VDD VSSA VSUB\n.ends\n"
    set two [offset_test::write two.spice "[string map {NAME one} $cell][string map {NAME two} $cell]"]
    lassign [offset_test::bench [list SIGNOFF_NETLIST $two SIGNOFF_VDD 1.2] --log $log] code output
    expect [expr {$code != 0}] 1 "two amplifiers exit code"
    expect [string match "*defines 2 amplifiers*" $output] 1 "two amplifiers message"
    offset_test::no_figures $output two

    lassign [offset_test::bench [list SIGNOFF_NETLIST [offset_test::netlist] SIGNOFF_VDD ""] --log $log] code output
    expect [expr {$code != 0}] 1 "no supply exit code"
    offset_test::no_figures $output "no supply"
}

case offset/deck_settings {
    set cell [list toroid_sa_isolated {INP INN CLK OUTP OUTN NB VDD VSSA VSUB}]
    set deck [offset::deck $cell /cells.spice /header.spice 1.2 2.5e-12]
    set lines [split $deck \n]
    expect [lindex $lines 1] ".include /header.spice" "header first"
    expect [llength [lsearch -all -regexp $lines {^\.option method=gear\M}]] 1 "gear"
    expect [llength [lsearch -all -regexp $lines {seed}]] 0 "the header's seed only"
    expect [llength [lsearch -all -exact $lines "set num_threads=1"]] 1 "one thread"

    # two searches, each with its two end probes, its lead probe and the bisection loop
    set runs [lsearch -all -inline -regexp $lines {^tran }]
    expect [llength $runs] 8 "transients"
    foreach run $runs {
        expect $run [format "tran 1e-11 %g 0 2.5e-12" [offset::stop]] "maximum step"
    }
    expect [llength [lsearch -all -exact $lines "repeat [offset::bisections]"]] 2 "bisections"
    expect [offset::bisections] 13 "count"
    expect [expr {($offset::range + $offset::lead) / 2 ** [offset::bisections] <= $offset::resolution}] 1 "resolution reached"

    set probes [lsearch -all -inline -regexp $lines {^let vd1 = -?[0-9.]+$}]
    expect $probes {{let vd1 = 250.0} {let vd1 = -250.0} {let vd1 = 50.0} {let vd1 = -250.0} {let vd1 = 250.0} {let vd1 = -50.0}} "probes"

    # one rising edge in the run, from a DC start with CLK low
    expect [regexp {vclk clk 0 pulse\(0 1.2 2e-10 5e-11 5e-11 100n 200n\)} $deck] 1 "clock"
    expect [expr {[offset::stop] < 100e-9}] 1 "no falling edge"
    expect [regexp {xsa2 inp2 inn2 clk outp2 outn2 nb2 vdd 0 0 toroid_sa_isolated} $deck] 1 "instance"
    expect [regexp {Ecm3 cm3 0 ref3 0 1\nvpos3 inp3 cm3 dc 0\nvneg3 cm3 inn3 dc 0} $deck] 1 "inputs"
}

proc offset_test::run_cell {name cell shift} {
    variable folder
    set ports [dict get [sense::subckts $cell] [file rootname [file tail $cell]]]
    set nodes [lmap pin $ports {expr {$pin eq "INP" ? "SHIFTED" : $pin}}]
    set wrapper [offset_test::write $name/shifted.spice [join [list ".include [file normalize $cell]" \
        ".subckt shifted [join $ports]" "vshift INP SHIFTED dc $shift" \
        "X1 [join $nodes] [file rootname [file tail $cell]]" ".ends shifted" ""] \n]]
    set settings [list SIGNOFF_NETLIST $wrapper SIGNOFF_HEADER [offset_test::header] SIGNOFF_VDD 1.2 \
        SIGNOFF_DIR [file join $folder $name]]
    return [offset_test::bench $settings]
}

# a source in series with INP lowers the input device's gate by a known
# amount, so every trip point must rise by that amount
case offset/known_shift_moves_the_trip {
    set trips {}
    foreach {name shift} {plain 0 shifted 10e-3} {
        lassign [offset_test::run_cell $name $offset_test::latch $shift] code output
        expect $code 0 "$name exit code: $output"
        foreach k {1 2 3} {
            dict set trips $name $k [figures $output sa${k}_mv]
        }
    }
    foreach k {1 2 3} {
        set moved [expr {[dict get $trips shifted $k] - [dict get $trips plain $k]}]
        expect_near $moved 10.0 0.5 "sa$k moved"
    }
}

case offset/failed_simulation_fails {
    set settings [list SIGNOFF_NETLIST [offset_test::netlist] SIGNOFF_HEADER [offset_test::header] SIGNOFF_VDD 1.2 \
        SIGNOFF_DIR [file join $offset_test::folder failed] NGSPICE false]
    lassign [offset_test::bench $settings] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [string match "*ngspice failed*" $output] 1 "message"
    offset_test::no_figures $output failed
}
