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

# the search that the deck runs, replayed on given trip points in mV {k trip},
# as the log of ngspice would print it
proc offset_test::replay {trips} {
    variable vdd
    variable references
    set text "Circuit: offset bench\n"
    foreach k {1 2 3} {
        append text "offset_ref $k [dict get $references $k]\n"
    }
    set range $offset::range
    set count [offset::bisections]
    set probes {}
    foreach k {1 2 3} {
        set trip [dict get $trips $k]
        set lo [expr {-$range}]
        set hi $range
        set sequence {}
        for {set step 0} {$step < $count} {incr step} {
            set probe [expr {($lo + $hi) / 2.0}]
            lappend sequence $probe
            if {$probe > $trip} {
                set hi $probe
            } else {
                set lo $probe
            }
        }
        dict set probes $k $sequence
    }
    for {set index 0} {$index < $count} {incr index} {
        append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        foreach k {1 2 3} {
            set probe [lindex [dict get $probes $k] $index]
            set split [expr {$probe > [dict get $trips $k] ? 0.99998 * $vdd : -0.99997 * $vdd}]
            append text [format "offset_trial %d %.6g %.6g %.6g\n" $k $probe $split [offset::stop]]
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
    }
}

case offset/trip_within_the_resolution {
    set trips {1 3.21 2 -7.65 3 0.0}
    lassign [offset_test::score [offset_test::write within.log [offset_test::replay $trips]]] code output
    expect $code 0 "exit code: $output"
    foreach k {1 2 3} {
        expect_near [figures $output sa${k}_mv] [dict get $trips $k] [expr {$offset::resolution / 2}] "sa$k"
        expect [figures $output sa${k}_search_mv] {} "sa$k search figure"
    }
    set trials [offset::bisections]
    expect [regexp "sa2 at 310.00 mV common mode, trip between (\\S+) and (\\S+) mV, $trials trials" $output -> lo hi] 1 "summary line: $output"
    expect [expr {$lo <= -7.65 && -7.65 < $hi}] 1 "bracket $lo to $hi"
}

# a saved ngspice log of toroid_sa_isolated in signoff's first mismatch sample
# at tt, from the earlier search that probed +-64 mV first and bisected to
# 0.125 mV, which the scorer still reads
case offset/saved_log_scores_again {
    lassign [offset_test::score [file join $offset_test::cases latch_tt_sample1.txt]] code output
    expect $code 0 "exit code: $output"
    expect [figures $output sa1_mv] 4.6250 "sa1"
    expect [figures $output sa2_mv] -5.6250 "sa2"
    expect [figures $output sa3_mv] -1.3750 "sa3"
    expect [regexp {sa3 at 377.94 mV common mode, trip between -1.5000 and -1.2500 mV, 8 trials} $output] 1 "summary"
}

# trials of given {probe split} pairs, each read at the stop time
proc offset_test::trials {probes} {
    return [lmap trial $probes {linsert $trial end [offset::stop]}]
}

case offset/bracket_from_the_closest_decisions {
    set trials [offset_test::trials {{0 -1.2} {16 1.2} {1.20 -1.2} {1.24 1.2} {1.22 -1.2}}]
    expect [offset::bracket $trials 1.2] {1.22 1.24} "bracket"

    # the order of the probes does not matter, only the closest on each side
    set trials [offset_test::trials {{1.22 -1.2} {16 1.2} {1.24 1.2} {0 -1.2}}]
    expect [offset::bracket $trials 1.2] {1.22 1.24} "shuffled bracket"

    # a bracket of exactly the resolution, and one just wider
    set wide [expr {1.2 + 1.02 * $offset::resolution}]
    set trials [offset_test::trials [list {1.2 -1.2} [list [expr {1.2 + $offset::resolution}] 1.2]]]
    expect [llength [offset::bracket $trials 1.2]] 2 "bracket at the resolution"
    set trials [offset_test::trials [list {1.2 -1.2} [list $wide 1.2]]]
    expect_error {offset::bracket $trials 1.2} "the search ended with a bracket of * mV, wider than $offset::resolution mV"
}

case offset/decisions_that_cross_fail {
    set trials [offset_test::trials {{1.30 -1.2} {1.22 1.2} {1.26 -1.2}}]
    expect_error {offset::bracket $trials 1.2} "the decisions are not monotonic: INP < INN at 1.3 mV, INP > INN at 1.22 mV"

    # a probe decided both ways
    set trials [offset_test::trials {{1.25 -1.2} {1.25 1.2}}]
    expect_error {offset::bracket $trials 1.2} "the decisions are not monotonic: INP < INN at 1.25 mV, INP > INN at 1.25 mV"
}

# the outermost probes lie one resolution inside the range ends
case offset/just_past_the_range {
    set edge [expr {$offset::range - $offset::resolution}]
    set past [expr {$edge + 0.01}]
    set inside [expr {$edge - 0.01}]
    foreach {name trips side} [list above [list 1 $past 2 0 3 0] "INP < INN, so the trip lies above $edge mV, at the top" \
        below [list 1 0 2 0 3 -$past] "INP > INN, so the trip lies below -$edge mV, at the bottom"] {
        lassign [offset_test::score [offset_test::write past_$name.log [offset_test::replay $trips]]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        set k [expr {$name eq "above" ? 1 : 3}]
        expect [string match "*error: sa$k: every probe decided $side of the +-$offset::range mV range or beyond it*" $output] 1 "$name message: $output"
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

# a search whose every probe went one way, in its own order and reversed
case offset/decisions_all_one_way_fail {
    set clean [offset_test::replay {1 3.0 2 -40.0 3 40.0}]
    set lines [split $clean \n]
    set trials [lsearch -all -glob $lines "offset_trial *"]
    set reversed $lines
    foreach from $trials to [lreverse $trials] {
        lset reversed $to [lindex $lines $from]
    }
    foreach {order text} [list search $clean reversed [join $reversed \n]] {
        lassign [offset_test::score [offset_test::write one_way_$order.log $text]] code output
        expect [expr {$code != 0}] 1 "$order exit code"
        expect [string match "*error: sa2: every probe decided INP > INN, so the trip lies below -31.75 mV*" $output] 1 "$order INP > INN: $output"
        expect [string match "*error: sa3: every probe decided INP < INN, so the trip lies above 31.75 mV*" $output] 1 "$order INP < INN: $output"
        expect [figures $output sa2_mv] {} "$order sa2 figure"
        expect [figures $output sa3_mv] {} "$order sa3 figure"
        expect_near [figures $output sa1_mv] 3.0 [expr {$offset::resolution / 2}] "$order sa1"
    }

    # a trial on the trip is a result even with every decision on one side
    set trials [offset_test::trials {{0 0.0004} {16 1.2} {8 1.2} {4 1.2} {2 1.2} {1 1.2} {0.5 1.2} {0.25 0.7}}]
    expect [offset::bracket $trials 1.2] {0.0 0.0} "on the trip at the first probe"
}

# half the 1.2 V supply is 0.6 V, and on these trips the probe at 16 mV lies
# 10.875 mV from the trip of sa3 and the one at -16 mV 12.125 mV from sa2's
case offset/trial_that_never_decides_fails {
    set clean [offset_test::replay {1 3.0 2 -4.0 3 5.0}]
    set figures {2 -4.0 3 5.0}
    foreach {name split pass} {under 0.599 0 over 0.601 1 negative -0.599 0 negative_over -0.601 1 zero 0 0
        beyond 1.81 0 inside 1.79 1} {
        set k [expr {$split > 0 ? 3 : 2}]
        set probe [expr {$split > 0 ? 16 : -16}]
        set line [format "offset_trial %d %d %s %.6g" $k $probe $split [offset::stop]]
        set text [offset_test::edit $clean "offset_trial $k $probe " 0 [list $line]]
        lassign [offset_test::score [offset_test::write split_$name.log $text]] code output
        if {$pass} {
            expect $code 0 "$name exit code: $output"
            expect_near [figures $output sa${k}_mv] [dict get $figures $k] [expr {$offset::resolution / 2}] "$name figure"
        } else {
            expect [expr {$code != 0}] 1 "$name exit code"
            expect [figures $output sa${k}_mv] {} "$name figure"
            expect [expr {[llength [figures $output sa1_mv]] == 1}] 1 "$name other amplifiers"
        }
    }
    set probe -16
    set text [offset_test::edit $clean "offset_trial 2 $probe " 0 [list [format "offset_trial 2 %d -0.3 %.6g" $probe [offset::stop]]]]
    lassign [offset_test::score [offset_test::write split_message.log $text]] code output
    expect [string match "*error: sa2: the trial at $probe mV, 12.1250 mV from the trip, did not decide: OUTP - OUTN is -0.3 V, less than half the supply*" $output] 1 "message: $output"

    # a run that stopped early, and one just short of its stop time
    set stop [offset::stop]
    foreach {name reached pass} [list early [expr {0.9 * $stop}] 0 short [expr {(1 - 2e-4) * $stop}] 0 \
        rounded [expr {(1 - 5e-5) * $stop}] 1] {
        set reached [format %.8g $reached]
        set line "offset_trial 2 $probe -1.19997 $reached"
        set text [offset_test::edit $clean "offset_trial 2 $probe " 0 [list $line]]
        lassign [offset_test::score [offset_test::write ${name}_run.log $text]] code output
        if {$pass} {
            expect $code 0 "$name run exit code: $output"
            continue
        }
        expect [expr {$code != 0}] 1 "$name run exit code"
        set message [format "error: sa2: the trial at %d mV ends at %.4f ns, not at %.4f ns" $probe [expr {$reached * 1e9}] [expr {$stop * 1e9}]]
        expect [string match "*$message*" $output] 1 "$name run message: $output"
        expect [figures $output sa2_mv] {} "$name run figure"
    }
}

case offset/garbled_output_fails_without_a_figure {
    set clean [offset_test::replay {1 3.0 2 -4.0 3 5.0}]
    set stop [format %.6g [offset::stop]]
    foreach {name marker index replacement message} [list \
        nan offset_trial 7 [list "offset_trial 2 nan -1.19997 $stop"] "the probe of a trial is not a number: 'nan'" \
        garbled offset_trial 22 [list "offset_trial 2 1.2e-3x 1.19998 $stop"] "is not a number: '1.2e-3x'" \
        unevaluated offset_trial 5 [list "offset_trial 3 16 \$&split3 $stop"] "the split of a trial is not a number" \
        short offset_trial 9 [list "offset_trial 1 4 1.19998"] "unreadable line 'offset_trial 1 4 1.19998'" \
        stranger offset_trial 9 [list "offset_trial 4 4 1.19998 $stop"] "unreadable line" \
        old_format offset_trial 9 [list "offset_trial 1 down 4 1.19998 $stop"] "unreadable line" \
        cut_line offset_trial 23 [list "offset_trial 3 5.25 1.19"] "unreadable line 'offset_trial 3 5.25 1.19'" \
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
    set lines [split $clean \n]
    set first [lsearch -glob $lines "offset_trial 1 *"]
    set single [lsearch -all -inline -not -glob [lreplace $lines $first $first] "offset_trial 1 *"]
    foreach {name text message k} [list \
        missing_reference [join [lsearch -all -inline -not -glob $lines "offset_ref 3 *"] \n] "error: sa3: no reference 3 in the ngspice output" 3 \
        missing_amplifier [join [lsearch -all -inline -not -glob $lines "offset_trial 2 *"] \n] "error: sa2: no trial in the ngspice output" 2 \
        one_trial [join [linsert $single $first [lindex $lines $first]] \n] "error: sa1: the search has 1 trials" 1 \
    ] {
        lassign [offset_test::score [offset_test::write $name.log $text]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*$message*" $output] 1 "$name message: $output"
        expect [figures $output sa${k}_mv] {} "$name figure"
        expect [llength [figures $output sa[expr {$k % 3 + 1}]_mv]] 1 "$name other amplifiers"
    }

    # a log cut short leaves a bracket wider than the resolution
    set cut [lsearch -all -glob $lines "offset_trial 1 *"]
    set text [join [lrange $lines 0 [lindex $cut end-2]] \n]
    lassign [offset_test::score [offset_test::write cut.log $text]] code output
    expect [expr {$code != 0}] 1 "cut exit code"
    expect [regexp "error: sa1: the search ended with a bracket of \\S+ mV, wider than $offset::resolution mV" $output] 1 "cut message: $output"
    expect [figures $output sa1_mv] {} "cut figure"

    # a decision against the rest of the search
    set text [offset_test::edit $clean "offset_trial 3 0 " 0 [list "offset_trial 3 0 1.19998 $stop"]]
    lassign [offset_test::score [offset_test::write turned.log $text]] code output
    expect [expr {$code != 0}] 1 "turned exit code"
    expect [string match "*error: sa3: the decisions are not monotonic: INP < INN at 5 mV, INP > INN at 0 mV*" $output] 1 "turned message: $output"
    expect_near [figures $output sa2_mv] -4.0 [expr {$offset::resolution / 2}] "turned other amplifiers"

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
    set deck [offset::deck $cell /cells.spice ideal /header.spice 1.2 $offset::max_step]
    set lines [split $deck \n]
    expect [lindex $lines 1] ".include /header.spice" "header first"
    expect [llength [lsearch -all -regexp $lines {^\.option method=gear\M}]] 1 "gear"
    expect [llength [lsearch -all -regexp $lines {seed}]] 0 "the header's seed only"
    expect [llength [lsearch -all -exact $lines "set num_threads=1"]] 1 "one thread"

    # one bisection loop of +-32 mV that starts at 0 mV, with no end probes
    set runs [lsearch -all -inline -regexp $lines {^tran }]
    expect [llength $runs] 1 "transients"
    expect [lindex $runs 0] "tran 8e-11 5.05e-09 0 2e-11" "maximum step and stop time"
    expect [offset::bisections] 8 "count"
    expect [expr {2 * $offset::range / 2 ** [offset::bisections] <= $offset::resolution}] 1 "resolution reached"
    expect [expr {2 * $offset::range / 2 ** ([offset::bisections] - 1) > $offset::resolution}] 1 "no spare bisection"
    set loop [lsearch -exact $lines "repeat 8"]
    expect [lrange $lines $loop-2 $loop+1] {{let lo3 = -32.0} {let hi3 = 32.0} {repeat 8} {let vd1 = (lo1 + hi1) / 2}} "loop"
    expect [lsearch -all -inline -regexp $lines {^let vd1 = }] {{let vd1 = (lo1 + hi1) / 2}} "probes"
    expect [lsearch -all -inline -regexp $lines {^let (lo|hi)1 = }] {{let lo1 = -32.0} {let hi1 = 32.0} {let hi1 = vd1} {let lo1 = vd1}} "bracket"
    expect [lsearch -all -inline -regexp $lines {clk0|lvt w=\S+ l=0.35}] {} "no driver"

    # a step given on the command line reaches every transient
    set deck [offset::deck $cell /cells.spice ideal /header.spice 1.2 2.5e-12]
    foreach run [lsearch -all -inline -regexp [split $deck \n] {^tran }] {
        expect $run "tran 1e-11 5.05e-09 0 2.5e-12" "given step"
    }

    # one rising edge in the run, from a DC start with CLK low
    expect [regexp {vclk clk 0 pulse\(0 1.2 2e-10 5e-11 5e-11 100n 200n\)} $deck] 1 "clock"
    expect [expr {[offset::stop] < 100e-9}] 1 "no falling edge"
    expect [regexp {xsa2 inp2 inn2 clk outp2 outn2 nb2 vdd 0 0 toroid_sa_isolated} $deck] 1 "instance"
    expect [regexp {Ecm3 cm3 0 ref3 0 1\nvpos3 inp3 cm3 dc 0\nvneg3 cm3 inn3 dc 0} $deck] 1 "inputs"
}

# every inverter of a deck as {input output nmos_w pmos_w length}, from its
# lvt NMOS to ground and PMOS to the supply on one gate and drain
proc offset_test::inverters {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^X\S+ (\S+) (\S+) 0 0 sky130_fd_pr__nfet_01v8_lvt w=(\S+) l=(\S+)$} $line -> drain gate width length]} {
            dict set found $gate,$drain nmos [list $width $length]
        }
        if {[regexp {^X\S+ (\S+) (\S+) vdd vdd sky130_fd_pr__pfet_01v8_lvt w=(\S+) l=(\S+)$} $line -> drain gate width length]} {
            dict set found $gate,$drain pmos [list $width $length]
        }
    }
    set inverters {}
    dict for {nets devices} $found {
        if {[dict size $devices] == 2} {
            lassign [dict get $devices nmos] nmos length
            lassign [dict get $devices pmos] pmos pmos_length
            expect $pmos_length $length "$nets lengths"
            lappend inverters [list {*}[split $nets ,] $nmos $pmos $length]
        }
    }
    return $inverters
}

case offset/driver_clock {
    set folder [file join $offset_test::folder driver]
    file delete -force $folder
    set settings [list SIGNOFF_NETLIST [offset_test::netlist] SIGNOFF_HEADER /header.spice SIGNOFF_VDD 1.2 \
        SIGNOFF_DIR $folder NGSPICE false]
    lassign [offset_test::bench $settings --clock driver] code output
    expect [string match "*ngspice failed*" $output] 1 "deck written, run refused: $output"
    set lines [split [spice::read_text [file join $folder offset.sp] deck] \n]

    # an ideal 100 ps edge, low until the reset time, then two inverters onto clk
    expect [lsearch -all -inline -glob $lines "vclk *"] {{vclk clk0 0 pulse(0 1.2 2e-10 1e-10 1e-10 100n 200n)}} "source"
    set chain {}
    set net clk0
    foreach inverter [offset_test::inverters $lines] {
        dict set chain [lindex $inverter 0] [lrange $inverter 1 end]
    }
    set stages {}
    while {[dict exists $chain $net]} {
        lassign [dict get $chain $net] net nmos pmos length
        lappend stages [list $nmos $pmos $length]
    }
    expect $net clk "driven net"
    expect $stages {{2 4 0.35} {8 16 0.35}} "stages"
    expect [dict size $chain] 2 "no other inverter"
    foreach k {1 2 3} {
        expect [llength [lsearch -all -regexp $lines "^xsa$k inp$k inn$k clk outp$k outn$k "]] 1 "sa$k on clk"
    }

    # an unknown clock is refused before a deck is written, and the ideal one is the default
    foreach {name arguments} {unknown {--clock square} empty {--clock} upper {--clock IDEAL}} {
        file delete -force $folder
        lassign [offset_test::bench $settings {*}$arguments] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*--clock takes one of ideal, driver*" $output] 1 "$name message: $output"
        expect [file exists $folder] 0 "$name wrote nothing"
    }
    lassign [offset_test::bench $settings --max-step 2e-11] code output
    expect [lsearch -all -inline -glob [split [spice::read_text [file join $folder offset.sp] deck] \n] "vclk *"] \
        {{vclk clk 0 pulse(0 1.2 2e-10 5e-11 5e-11 100n 200n)}} "default clock"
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

# a slow trial is taken by its sign, one still within the floor pins the trip
case offset/slow_and_undecided_trials {
    set stop [offset::stop]
    set vdd 1.2
    set base [list [list 16.0 1.2 $stop] [list -16.0 -1.2 $stop] [list 0.0 -0.2 $stop] [list 0.1 1.2 $stop]]
    lassign [offset::bracket [concat $base [list [list 0.05 0.0011 $stop]]] $vdd] lo hi
    expect [list $lo $hi] {0.0 0.05} "a slow positive trial narrows from above"
    lassign [offset::bracket [concat $base [list [list 0.05 -0.0011 $stop]]] $vdd] lo hi
    expect [list $lo $hi] {0.05 0.1} "a slow negative trial narrows from below"
    lassign [offset::bracket [concat $base [list [list 0.05 0.0009 $stop]]] $vdd] lo hi
    expect [list $lo $hi] {0.05 0.05} "an undecided trial is the trip"
    lassign [offset::bracket [concat $base [list [list 0.02 -0.0009 $stop] [list 0.06 0.0005 $stop]]] $vdd] lo hi
    expect_near $lo 0.04 1e-9 "two undecided trials give their mean"
    expect_error {offset::bracket [concat $base [list [list 40.0 0.0005 $stop]]] $vdd} "*did not decide, but the trip lies between 0.0 and 0.1 mV*"
    expect_error {offset::bracket [list [list 16.0 0.599 $stop] [list -16.0 -1.2 $stop]] $vdd} "*did not decide*"

    # trials on the trip must agree within the resolution, so outputs that
    # never part fail rather than give the mean of the probes
    set base [list [list 16.0 1.2 $stop] [list -16.0 -1.2 $stop] [list -0.1 -1.2 $stop] [list 0.3 1.2 $stop]]
    lassign [offset::bracket [concat $base [list [list 0.0 0.0005 $stop] [list 0.25 -0.0005 $stop]]] $vdd] lo hi
    expect_near $lo 0.125 1e-9 "trials on the trip at the resolution"
    expect_error {offset::bracket [concat $base [list [list 0.0 0.0005 $stop] [list 0.26 -0.0005 $stop]]] $vdd} \
        "the trials at 0.0 and 0.26 mV both lie on the trip, 0.2600 mV apart, more than the resolution of 0.25 mV"
    set dead [lmap probe {0 16 24 28 30 31 31.5 31.75} {list $probe 0 $stop}]
    expect_error {offset::bracket $dead $vdd} "the trials at 0 and 31.75 mV both lie on the trip*"
}

# a trial read short of half the supply counts only near the trip
case offset/slow_trial_far_from_the_trip_fails {
    set stop [offset::stop]
    set base [list [list 16.0 1.2 $stop] [list -16.0 -1.2 $stop] [list 0.0 -1.2 $stop] [list 0.1 1.2 $stop]]
    lassign [offset::bracket [concat $base [list [list 9.9 0.5 $stop]]] 1.2] lo hi
    expect [list $lo $hi] {0.0 0.1} "slow trial 9.85 mV from the trip"
    expect_error {offset::bracket [concat $base [list [list 10.1 0.5 $stop]]] 1.2} "*10.0500 mV from the trip, did not decide*"
    expect_error {offset::bracket [concat $base [list [list -10.1 -0.5 $stop]]] 1.2} "*10.1500 mV from the trip, did not decide*"
}
