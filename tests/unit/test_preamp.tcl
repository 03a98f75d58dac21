source [file join $harness::root benches preamp.tcl]

namespace eval preamp_test {
    variable folder [file join $harness::root build tests preamp unit]
    variable bench [file join $harness::root benches preamp.tcl]
    variable cases [file join $harness::root tests cases sense]
}

proc preamp_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

# a log with one operating point and one AC line per amplifier
proc preamp_test::log {file gains poles {extra {}}} {
    set lines {"Circuit: preamp bench"}
    foreach k {1 2 3} gain $gains pole $poles {
        lappend lines "preamp_cm $k 0.9 0.9 [expr {0.2 + 0.06 * $k}]" "preamp_ac $k $gain $pole"
    }
    return [preamp_test::write $file "[join [concat $lines $extra] \n]\n"]
}

proc preamp_test::score {log {netlist pole.spice}} {
    variable bench
    variable cases
    return [run_bench $bench [list SIGNOFF_NETLIST [file join $cases $netlist] SIGNOFF_VDD 1.2] --log $log]
}

proc preamp_test::no_figures {output what} {
    expect [regexp {(gain|tau|cm)_\w+ =} $output] 0 "$what figures"
}

case preamp/lowest_gain_and_slowest_pole_in_both_orders {
    foreach {file gains poles low slow} {
        rising.log {4.5 5.0 5.5} {2e8 3e8 4e8} 4.5 0.7958
        falling.log {5.5 5.0 4.5} {4e8 3e8 2e8} 4.5 0.7958
        middle.log {5.5 4.2 5.0} {4e8 1.9e8 3e8} 4.2 0.8377
    } {
        lassign [preamp_test::score [preamp_test::log $file $gains $poles]] code output
        expect $code 0 "$file exit code: $output"
        expect_near [figures $output gain_min] $low 1e-4 "$file gain_min"
        expect_near [figures $output tau_max_ns] $slow 1e-4 "$file tau_max_ns"
    }
}

# the -3 dB point must lie inside the sweep, which starts at 1 MHz
case preamp/pole_just_past_the_sweep_start {
    foreach {file pole verdict} {inside.log 1.0001e6 pass outside.log 1e6 fail} {
        lassign [preamp_test::score [preamp_test::log $file {5 5 5} [list 3e8 $pole 3e8]]] code output
        if {$verdict eq "pass"} {
            expect $code 0 "$file exit code: $output"
        } else {
            expect [expr {$code != 0}] 1 "$file exit code"
            expect [string match "*sa2: the -3 dB frequency*" $output] 1 "$file message: $output"
            preamp_test::no_figures $output $file
        }
    }
}

case preamp/broken_logs_fail {
    set good [spice::read_text [preamp_test::log good.log {5 5 5} {3e8 3e8 3e8}] log]
    foreach {file text message} [list \
        missing.log [string map {"preamp_ac 2 5 3e8\n" ""} $good] "sa2: no AC result" \
        twice.log "$good\npreamp_ac 1 5 3e8\n" "given twice" \
        letters.log [string map {"preamp_ac 3 5 3e8" "preamp_ac 3 5x 3e8"} $good] "not a number" \
        short.log [string map {"preamp_cm 1 0.9 0.9 0.26" "preamp_cm 1 0.9 0.9"} $good] "unreadable line" \
        zero.log [string map {"preamp_ac 1 5 3e8" "preamp_ac 1 0 3e8"} $good] "sa1: the gain is 0" \
        blank.log "" "no operating point" \
    ] {
        lassign [preamp_test::score [preamp_test::write $file $text]] code output
        expect [expr {$code != 0}] 1 "$file exit code"
        expect [string match "*$message*" $output] 1 "$file message: $output"
        preamp_test::no_figures $output $file
    }

    # a cell with no preamplifier has nothing to measure
    lassign [preamp_test::score [preamp_test::write rc.log $good] rc.spice] code output
    expect [expr {$code != 0}] 1 "rc exit code"
    expect [string match "*has no nets XP and XN*" $output] 1 "rc message: $output"
}

# by hand: gain 5 and tau = 10 kOhm x 50 fF = 0.5 ns
case preamp/behavioural_pole_matches_hand_calculation {
    set settings [list SIGNOFF_NETLIST [file join $preamp_test::cases pole.spice] SIGNOFF_VDD 1.2 \
        SIGNOFF_HEADER [tt_header_with_resistors [file join $preamp_test::folder tt.spice]] \
        SIGNOFF_DIR [file join $preamp_test::folder pole]]
    lassign [run_bench $preamp_test::bench $settings] code output
    expect $code 0 "exit code: $output"
    foreach k {1 2 3} {
        expect_near [figures $output gain_sa$k] 5.0 1e-3 "gain_sa$k"
        expect_near [figures $output tau_sa${k}_ns] 0.5 2e-3 "tau_sa${k}_ns"
    }
}
