source [file join $harness::root benches memory.tcl]

namespace eval memory_test {
    variable folder [file join $harness::root build tests memory unit]
    variable bench [file join $harness::root benches memory.tcl]
    variable cases [file join $harness::root tests cases memory]
    variable amplifier [file join $harness::root build spice toroid_sa.spice]
    variable vdd 1.2
    variable references {1 0.239 2 0.311 3 0.371}
}

proc memory_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

proc memory_test::bench {settings args} {
    variable bench
    return [run_bench $bench $settings {*}$args]
}

# an empty amplifier, enough to score a saved log
proc memory_test::netlist {} {
    return [memory_test::write amplifier.spice ".subckt toroid_sa INP INN CLK OUTP OUTN NB VDD VSSA VSUB\n.ends\n"]
}

proc memory_test::score {log} {
    variable vdd
    return [memory_test::bench [list SIGNOFF_NETLIST [memory_test::netlist] SIGNOFF_VDD $vdd] --log $log]
}

# the bisection that the deck runs, replayed on given trip points in mV
# ({k {positive trip negative trip}}), as the log of ngspice would print it
proc memory_test::replay {trips} {
    variable vdd
    variable references
    set text "Circuit: memory bench\n"
    foreach k {1 2 3} {
        append text "memory_ref $k [dict get $references $k]\n"
    }
    set bounds {}
    foreach {k sign name} [memory::labels] {
        dict set bounds $name [list [expr {-$memory::window}] $memory::window]
    }
    for {set index 0} {$index < $memory::bisections} {incr index} {
        append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        foreach {k sign name} [memory::labels] {
            lassign [dict get $bounds $name] lo hi
            set probe [expr {($lo + $hi) / 2.0}]
            set first [expr {$sign eq "positive" ? 1.2 : -1.2}]
            if {$probe > [dict get $trips $k $sign]} {
                set split [expr {0.99998 * $vdd}]
                set hi $probe
            } else {
                set split [expr {-0.99997 * $vdd}]
                set lo $probe
            }
            dict set bounds $name [list $lo $hi]
            append text [format "memory_trial %d %s %.6g %.6g %.6g %.6g %.6g\n" $k $sign $probe $first \
                [expr {-$first * 3.6e-7}] $split [memory::stop]]
        }
    }
    return $text
}

# the log with the nth line that starts with a marker replaced
proc memory_test::edit {text marker index replacement} {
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

proc memory_test::no_figures {output what} {
    expect [figures $output shift_mv] {} "$what shift_mv"
    foreach k {1 2 3} {
        expect [figures $output sa${k}_shift_signed_mv] {} "$what sa${k}_shift_signed_mv"
    }
}

# a clean log from the trips {positive negative} of every amplifier
proc memory_test::clean {pairs} {
    set trips {}
    foreach k {1 2 3} {pair} $pairs {
        dict set trips $k [dict create positive [lindex $pair 0] negative [lindex $pair 1]]
    }
    return [memory_test::replay $trips]
}

case memory/trips_after_both_signs {
    set pairs {{0.66 -0.66} {-1.2 2.3} {0.0 0.0}}
    lassign [memory_test::score [memory_test::write both.log [memory_test::clean $pairs]]] code output
    expect $code 0 "exit code: $output"
    set half [expr {[memory::resolution] / 2}]
    foreach k {1 2 3} pair $pairs {
        lassign $pair positive negative
        expect_near [figures $output sa${k}_after_positive_mv] $positive $half "sa$k after positive"
        expect_near [figures $output sa${k}_after_negative_mv] $negative $half "sa$k after negative"
        expect_near [figures $output sa${k}_shift_signed_mv] [expr {$positive - $negative}] [expr {2 * $half}] "sa$k signed"
    }

    # one unsigned shift a line, in amplifier order
    set shifts [figures $output shift_mv]
    expect [llength $shifts] 3 "shift count"
    foreach shift $shifts expected {1.32 3.5 0.0} {
        expect_near $shift $expected [memory::resolution] "shift"
    }
    expect [regexp {sa2 at 311.00 mV common mode, trip after a positive decision (\S+) mV, after a negative one (\S+) mV, 18 trials} $output] 1 "summary line"
}

# a saved ngspice log of toroid_sa at tt, from signoff sim on the schematic
case memory/saved_log_scores_again {
    lassign [memory_test::score [file join $memory_test::cases tt.log]] code output
    expect $code 0 "exit code: $output"
    foreach k {1 2 3} {
        expect [figures $output sa${k}_after_positive_mv] 0.6562 "sa$k after positive"
        expect [figures $output sa${k}_after_negative_mv] -0.6562 "sa$k after negative"
        expect [figures $output sa${k}_shift_signed_mv] 1.3125 "sa$k signed"
    }
    expect [figures $output shift_mv] {1.3125 1.3125 1.3125} "shift"
    expect [regexp {sa3 at 371.41 mV common mode, trip after a positive decision 0.6562 mV, after a negative one -0.6562 mV, 16 trials} $output] 1 "summary: $output"
}

case memory/just_past_the_window {
    set past [expr {$memory::window + 0.01}]
    set inside [expr {$memory::window - [memory::resolution] - 0.1}]
    foreach {name pairs k message} [list \
        above [list [list $past 0] {0 0} {0 0}] 1 "no trial after a positive decision gave INP > INN, so the trip lies near or above +$memory::window mV" \
        below [list {0 0} {0 0} [list 0 -$past]] 3 "no trial after a negative decision gave INP < INN, so the trip lies near or below -$memory::window mV"] {
        lassign [memory_test::score [memory_test::write past_$name.log [memory_test::clean $pairs]]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*error: sa$k: $message*" $output] 1 "$name message: $output"
        expect [figures $output sa${k}_shift_signed_mv] {} "$name figure"
        expect [llength [figures $output shift_mv]] 2 "$name other amplifiers"
    }
    foreach {name pairs k} [list above [list [list $inside 0] {0 0} {0 0}] 1 below [list {0 0} {0 0} [list 0 -$inside]] 3] {
        lassign [memory_test::score [memory_test::write inside_$name.log [memory_test::clean $pairs]]] code output
        expect $code 0 "$name inside exit code: $output"
        expect_near [figures $output sa${k}_shift_signed_mv] $inside [memory::resolution] "$name inside"
    }
}

# half the 1.2 V supply is 0.6 V; the fifth trial of sa2 after a negative
# decision is at -4 mV
proc memory_test::trial {first reset split {reached ""}} {
    if {$reached eq ""} {
        set reached [format %.6g [memory::stop]]
    }
    return [list "memory_trial 2 negative -4 $first $reset $split $reached"]
}

case memory/trial_that_never_decides_fails {
    set clean [memory_test::clean {{0.5 -0.5} {0.7 -0.7} {0.6 -0.6}}]
    set half [expr {[memory::resolution] / 2}]
    foreach {name first reset split pass message} {
        slow -1.2 0 -0.0011 1 ""
        undecided -1.2 0 -0.0009 0 "the trial at -4 mV after a negative decision did not decide, but the trip lies between"
        beyond -1.2 0 -1.81 0 "the trial at -4 mV after a negative decision gave OUTP - OUTN of -1.81 V, beyond the supply"
        first_undecided -0.599 0 -1.2 0 "the full-scale decision before it gave OUTP - OUTN of -0.599 V, not negative beyond half the supply"
        first_decided -0.601 0 -1.2 1 ""
        first_wrong 1.2 0 -1.2 0 "the full-scale decision before it gave OUTP - OUTN of 1.2 V, not negative"
        not_reset -1.2 0.6 -1.2 0 "OUTP - OUTN is 0.6 V at the second rising edge, so the outputs were not reset"
        nearly_reset -1.2 0.599 -1.2 1 ""
    } {
        set text [memory_test::edit $clean "memory_trial 2 negative -4 " 0 [memory_test::trial $first $reset $split]]
        lassign [memory_test::score [memory_test::write split_$name.log $text]] code output
        if {$pass} {
            expect $code 0 "$name exit code: $output"
            expect_near [figures $output sa2_shift_signed_mv] 1.4 [expr {2 * $half}] "$name figure"
        } else {
            expect [expr {$code != 0}] 1 "$name exit code"
            expect [string match "*error: sa2: *$message*" $output] 1 "$name message: $output"
            expect [figures $output sa2_shift_signed_mv] {} "$name figure"
            expect [llength [figures $output shift_mv]] 2 "$name other amplifiers"
        }
    }

    set text [memory_test::edit $clean "memory_trial 2 negative -4 " 0 [memory_test::trial -1.2 0 -1.2 1.2e-08]]
    lassign [memory_test::score [memory_test::write short_run.log $text]] code output
    expect [expr {$code != 0}] 1 "short run exit code"
    expect [string match "*error: sa2: the trial at -4 mV after a negative decision ends at 12.0000 ns, not at*" $output] 1 "short run message: $output"
}

case memory/garbled_output_fails_without_a_figure {
    set clean [memory_test::clean {{0.5 -0.5} {0.7 -0.7} {0.6 -0.6}}]
    set stop [format %.6g [memory::stop]]
    foreach {name marker index replacement message} [list \
        nan memory_trial 7 [list "memory_trial 2 positive nan 1.2 0 1.2 $stop"] "sa2: the probe of a trial after a positive decision is not a number: 'nan'" \
        garbled memory_trial 20 [list "memory_trial 3 positive 1 1.2 0 1.2e-3x $stop"] "sa3: the split of a trial after a positive decision is not a number: '1.2e-3x'" \
        unevaluated memory_trial 9 [list "memory_trial 1 negative 1 \$&first_n1 0 1.2 $stop"] "sa1: the first of a trial after a negative decision is not a number" \
        short memory_trial 9 [list "memory_trial 1 negative 1 -1.2 0 1.2"] "unreadable line 'memory_trial 1 negative 1 -1.2 0 1.2'" \
        stranger memory_trial 9 [list "memory_trial 4 negative 1 -1.2 0 1.2 $stop"] "unreadable line" \
        sideways memory_trial 9 [list "memory_trial 1 sideways 1 -1.2 0 1.2 $stop"] "unreadable line" \
        reference memory_ref 1 [list "memory_ref 2 inf"] "reference 2 is not a number" \
        twice memory_ref 1 [list "memory_ref 2 0.31" "memory_ref 2 0.31"] "reference 2 is given twice" \
        cut_reference memory_ref 0 [list "memory_ref 1"] "unreadable line 'memory_ref 1'" \
    ] {
        lassign [memory_test::score [memory_test::write $name.log [memory_test::edit $clean $marker $index $replacement]]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*$message*" $output] 1 "$name message: $output"
        memory_test::no_figures $output $name
    }

    # a missing part leaves only its own amplifier without figures
    foreach {name marker message k} {
        missing_reference "memory_ref 3 " "error: sa3: no reference 3 in the ngspice output" 3
        missing_amplifier "memory_trial 2 " "error: sa2: no trial after a positive decision in the ngspice output" 2
        missing_sign "memory_trial 1 negative " "error: sa1: no trial after a negative decision in the ngspice output" 1
    } {
        set text [join [lsearch -all -inline -not -glob [split $clean \n] "$marker*"] \n]
        lassign [memory_test::score [memory_test::write $name.log $text]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*$message*" $output] 1 "$name message: $output"
        expect [figures $output sa${k}_shift_signed_mv] {} "$name figure"
        expect [llength [figures $output shift_mv]] 2 "$name other amplifiers"
    }

    # a log cut short leaves a bracket wider than the resolution
    set lines [split $clean \n]
    set cut [lsearch -all -glob $lines "memory_trial 1 positive *"]
    set text [join [lrange $lines 0 [lindex $cut end-1]] \n]
    lassign [memory_test::score [memory_test::write cut.log $text]] code output
    expect [expr {$code != 0}] 1 "cut exit code"
    expect [regexp {error: sa1: the search after a positive decision ended with a bracket of 0.5000 mV, wider than 0.2500 mV} $output] 1 "cut message: $output"

    # a decision against the rest of its own search
    set text [memory_test::edit $clean "memory_trial 3 positive 4 " 0 [list "memory_trial 3 positive 4 1.2 0 -1.2 $stop"]]
    lassign [memory_test::score [memory_test::write turned.log $text]] code output
    expect [expr {$code != 0}] 1 "turned exit code"
    expect [string match "*error: sa3: the decisions after a positive decision are not monotonic: INP < INN at 4 mV*" $output] 1 "turned message: $output"

    lassign [memory_test::score [memory_test::write blank.log ""]] code output
    expect [expr {$code != 0}] 1 "blank exit code"
    memory_test::no_figures $output blank

    set absent [file join $memory_test::folder absent.log]
    file delete $absent
    lassign [memory_test::score $absent] code output
    expect [expr {$code != 0}] 1 "absent exit code"
    expect [string match "*cannot be read*" $output] 1 "absent message"
    memory_test::no_figures $output absent
}

case memory/deck_settings {
    set cell [list toroid_sa {INP INN CLK OUTP OUTN NB VDD VSSA VSUB}]
    set deck [memory::deck $cell /cells.spice /header.spice 1.2 $memory::max_step]
    set lines [split $deck \n]
    expect [lindex $lines 1] ".include /header.spice" "header first"
    expect [llength [lsearch -all -regexp $lines {^\.option method=gear\M}]] 1 "gear"
    expect [llength [lsearch -all -regexp $lines {seed}]] 0 "the header's seed only"
    expect [llength [lsearch -all -exact $lines "set num_threads=1"]] 1 "one thread"

    # one bisection loop for all six amplifiers
    set runs [lsearch -all -inline -regexp $lines {^tran }]
    expect $runs [list [format "tran 8e-11 %g 0 2e-11" [memory::stop]]] "transient"
    expect [lsearch -all -inline -regexp $lines {^repeat }] [list "repeat $memory::bisections"] "loop"
    expect [memory::resolution] 0.25 "resolution"
    expect [llength [lsearch -all -regexp $lines {^xsa_}]] 6 "amplifiers"

    # the lane's clock up to the second rising edge, with the probe applied
    # 7.5 ns before it, then CLK high to the end of the run
    expect [regexp {vclk clk 0 pwl\(0 0 2e-10 0 2.5e-10 1.2 5.2e-09 1.2 5.25e-09 0 1.02e-08 0 1.025e-08 1.2\)} $deck] 1 "clock"
    expect [regexp {vselect select 0 pwl\(0 1 2.7e-09 1 2.8e-09 0\)} $deck] 1 "switch"
    expect_near [memory::stop] 16.25e-9 1e-15 "stop"
    expect [regexp {meas tran first_n2 find split_n2 at=5.2e-09\n} $deck] 1 "first decision read before the falling edge"
    expect [regexp {meas tran reset_p3 find split_p3 at=1.02e-08\n} $deck] 1 "reset read at the second edge"

    # full scale on both signs, inputs split about the buffered reference
    expect [regexp {vfirst_positive first_positive 0 dc 0.125\nvfirst_negative first_negative 0 dc -0.125\n} $deck] 1 "full scale"
    expect [regexp {Ecm2 cm2 0 ref2 0 1\n} $deck] 1 "buffer"
    set half {v(select) * v(first_negative) + (1 - v(select)) * v(probe_n3)}
    expect [string first "Bpos_n3 inp_n3 cm3 v = $half\nBneg_n3 cm3 inn_n3 v = $half\n" $deck] [expr {[string first "Bpos_n3 " $deck]}] "inputs"
    expect [regexp {xsa_p1 inp_p1 inn_p1 clk outp_p1 outn_p1 nb_p1 vdd 0 0 toroid_sa} $deck] 1 "instance"
    expect [regexp {Inb_p1 vdd nb_p1 dc 12e-6\nXnb_p1 nb_p1 nb_p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1} $deck] 1 "tail bias"
}

# A hand-written deck decides sa2 at tt about 0.15 mV either side of the saved
# log's trips, with its own sources and the offset bench's 2.5 ps step, so a
# shift off by a factor of 2 or of the wrong sign would not flip.
case memory/decisions_flip_at_the_trip {
    lassign [memory_test::score [file join $memory_test::cases tt.log]] code output
    expect $code 0 "saved log: $output"
    set positive [figures $output sa2_after_positive_mv]
    set negative [figures $output sa2_after_negative_mv]
    foreach {probe trip} [list 0.80 $positive 0.50 $positive -0.50 $negative -0.80 $negative] {
        expect [expr {abs($probe - $trip) < 0.2}] 1 "probe $probe mV beside the trip $trip mV"
    }

    # the saved log was made on the latch before its equaliser MEQ, which
    # leaves too small a shift to test, so the deck drops MEQ as well
    set netlist [string map {"\r" ""} [spice::read_text $memory_test::amplifier netlist]]
    regsub -all {\n\+} $netlist " " netlist
    set lines [lsearch -all -inline -not -regexp [split $netlist \n] {^XMEQ }]
    expect [expr {[llength $lines] < [llength [split $netlist \n]]}] 1 "the latch netlist holds MEQ"
    set unequalised [memory_test::write unequalised.spice [join $lines \n]]
    set header [tt_header_with_resistors [file join $memory_test::folder tt.spice]]
    set text [spice::read_text [file join $memory_test::cases flip.sp] deck]
    set deck [string map [list HEADER $header WIRE [file join $harness::root build extracted shield_m3_lane.spice] \
        RECEIVER [file join $harness::root benches receiver.sp] NETLIST $unequalised] $text]
    set log [spice::run $deck [file join $memory_test::folder flip] flip]
    expect [regexp -line {^flip_first (\S+) (\S+)$} $log -> first_positive first_negative] 1 "first decisions: $log"
    expect [expr {$first_positive > 0.6 && $first_negative < -0.6}] 1 "first decisions $first_positive $first_negative"
    expect [regexp -line {^flip_second (\S+) (\S+) (\S+) (\S+)$} $log -> above below negative_above negative_below] 1 "second decisions"
    expect [expr {$above > 0.6}] 1 "0.80 mV after a positive decision: $above"
    expect [expr {$below < -0.6}] 1 "0.50 mV after a positive decision: $below"
    expect [expr {$negative_above > 0.6}] 1 "-0.50 mV after a negative decision: $negative_above"
    expect [expr {$negative_below < -0.6}] 1 "-0.80 mV after a negative decision: $negative_below"
}

case memory/failed_simulation_fails {
    set settings [list SIGNOFF_NETLIST [memory_test::netlist] SIGNOFF_HEADER [memory_test::write header.spice "* none\n"] \
        SIGNOFF_VDD 1.2 SIGNOFF_DIR [file join $memory_test::folder failed] NGSPICE false]
    lassign [memory_test::bench $settings] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [string match "*ngspice failed*" $output] 1 "message"
    memory_test::no_figures $output failed
}
