source [file join $harness::root benches pair.tcl]

namespace eval pair_test {
    variable folder [file join $harness::root build tests pair unit]
    variable bench [file join $harness::root benches pair.tcl]
    variable fixture [file join $harness::root build extracted ccpair_nlvt_small.spice]
}

proc pair_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

proc pair_test::caps {ga gb da db} {
    set caps {}
    foreach port {GA GB DA DB} value [list $ga $gb $da $db] {
        dict set caps $port [expr {$value * 1e-15}]
    }
    return $caps
}

# run the bench as signoff would, with the given environment, and restore it after
proc pair_test::bench {settings args} {
    variable bench
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        } else {
            lappend saved $name ""
        }
        set ::env($name) $value
    }
    try {
        return [run tclsh $bench --cases tests/cases {*}$args]
    } finally {
        foreach {name value} $saved {
            if {$value eq ""} {
                unset -nocomplain ::env($name)
            } else {
                set ::env($name) $value
            }
        }
    }
}

# two cells with cases, so that the saved-log path needs no simulation
proc pair_test::netlist {} {
    return [pair_test::write two.spice [join {
        ".subckt ccpair_nlvt_small DA GA DB GB S B" ".ends"
        ".subckt ccpair_nvt_8um2 DA GA DB GB S B" ".ends" ""} \n]]
}

proc pair_test::log {lines} {
    set text "Circuit: pair bench\n"
    foreach {cell ga gb da db} $lines {
        foreach port {GA GB DA DB} value [list $ga $gb $da $db] {
            if {$value ne "-"} {
                append text "pair_cap $cell $port $value\n"
            }
        }
    }
    return $text
}

proc pair_test::score {name lines} {
    set log [pair_test::write $name [pair_test::log $lines]]
    return [pair_test::bench [list SIGNOFF_NETLIST [pair_test::netlist]] --log $log]
}

proc pair_test::header {} {
    variable folder
    return [tt_header [file join $folder tt.spice]]
}

case pair/limit_just_past_and_just_inside {
    expect_near [pair::mismatch_pct 20.0e-15 21.026e-15] 5.001706 1e-5 "just past"
    expect_near [pair::mismatch_pct 20.0e-15 21.0256e-15] 4.999805 1e-5 "just inside"
    expect_near [pair::mismatch_pct 21.026e-15 20.0e-15] 5.001706 1e-5 "just past, swapped"
    expect [expr {[pair::cap_mismatch_pct [pair_test::caps 20 21.026 10 10]] > 5}] 1 "past the limit"
    expect [expr {[pair::cap_mismatch_pct [pair_test::caps 10 10 20 21.0256]] < 5}] 1 "inside the limit"
    expect [pair::mismatch_pct 7.5e-15 7.5e-15] 0.0 "equal"
}

case pair/worst_of_gate_and_drain_in_both_orders {
    expect_near [pair::cap_mismatch_pct [pair_test::caps 30 29 10 10.2]] 3.389831 1e-5 "gate worse, A larger"
    expect_near [pair::cap_mismatch_pct [pair_test::caps 12 12.3 8 7.9]] 2.469136 1e-5 "gate worse, B larger"
    expect_near [pair::cap_mismatch_pct [pair_test::caps 30 29.7 10.5 10]] 4.878049 1e-5 "drain worse, A larger"
    expect_near [pair::cap_mismatch_pct [pair_test::caps 12 12.1 7.7 8]] 3.821656 1e-5 "drain worse, B larger"
}

case pair/bad_values_are_refused {
    foreach value {nan -nan NaN inf 0 -1e-15 {} 1.2e-15fF} {
        expect_error {pair::mismatch_pct $value 1e-15} "*not a positive number*"
        expect_error {pair::mismatch_pct 1e-15 $value} "*not a positive number*"
    }
    expect_error {pair::cap_mismatch_pct [dict remove [pair_test::caps 1 1 1 1] DB]} "no capacitance of DB"
}

case pair/saved_log_scores_every_cell {
    lassign [pair_test::score good.log {
        ccpair_nlvt_small 6.57176E-15 6.5588E-15 5.26581E-15 5.13558E-15
        ccpair_nvt_8um2 2.91443E-14 2.91493E-14 1.56463E-14 1.55594E-14}] code output
    expect $code 0 "exit code"
    expect [regexp -all -line {^cell ccpair_(nlvt_small|nvt_8um2)$} $output] 2 "cells"
    set values [figures $output cap_mismatch_pct]
    expect [llength $values] 2 "figures"
    expect_near [lindex $values 0] 2.5041 1e-4 "ccpair_nlvt_small"
    expect_near [lindex $values 1] 0.5569 1e-4 "ccpair_nvt_8um2"
}

case pair/garbled_output_fails_without_a_figure {
    set good {ccpair_nlvt_small 6.57E-15 6.55E-15 5.26E-15 5.13E-15}
    foreach {name bad} {
        missing.log {ccpair_nvt_8um2 2.9E-14 2.9E-14 1.5E-14 -}
        nan.log {ccpair_nvt_8um2 2.9E-14 nan 1.5E-14 1.5E-14}
        garbled.log {ccpair_nvt_8um2 2.9E-14 2.9E-14 1.5E-14 1.5E-1x}
        empty.log {ccpair_nvt_8um2 - - - -}
    } {
        lassign [pair_test::score $name [concat $good $bad]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [regexp -line {^cell ccpair_nvt_8um2$} $output] 0 "$name figure of the bad cell"
        expect [llength [figures $output cap_mismatch_pct]] 1 "$name figures"
        expect [regexp {error: .*ccpair_nvt_8um2} $output] 1 "$name message"
    }

    lassign [pair_test::bench [list SIGNOFF_NETLIST [pair_test::netlist]] \
        --log [pair_test::write blank.log ""]] code output
    expect [expr {$code != 0}] 1 "blank log exit code"
    expect [figures $output cap_mismatch_pct] {} "blank log figures"
}

case pair/missing_netlist_or_case_fails {
    set absent [file join $pair_test::folder absent.spice]
    file delete $absent
    lassign [pair_test::bench [list SIGNOFF_NETLIST $absent] --log $absent] code output
    expect [expr {$code != 0}] 1 "missing netlist exit code"
    expect [string match "*cannot be read*" $output] 1 "missing netlist message"

    lassign [pair_test::bench [list SIGNOFF_NETLIST ""]] code output
    expect [expr {$code != 0}] 1 "unset netlist exit code"

    set stray [pair_test::write stray.spice ".subckt ccpair_stray DA GA DB GB S B\n.ends\n"]
    lassign [pair_test::bench [list SIGNOFF_NETLIST $stray] --log $stray] code output
    expect [expr {$code != 0}] 1 "cell without a case exit code"
    expect [string match "*ccpair_stray*has no case*" $output] 1 "cell without a case message"
    expect [figures $output cap_mismatch_pct] {} "cell without a case figures"
}

case pair/failed_simulation_fails {
    lassign [pair_test::bench [list SIGNOFF_NETLIST $pair_test::fixture SIGNOFF_HEADER [pair_test::header] \
        SIGNOFF_VDD 1.2 SIGNOFF_DIR [file join $pair_test::folder failed] NGSPICE false]] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [string match "*ngspice failed*" $output] 1 "message"
    expect [figures $output cap_mismatch_pct] {} "figures"
}

# the gate charge of a 10 mV step, integrated in a transient run, must give the AC figure
case pair/ac_capacitance_matches_gate_charge {
    set cells [pair::cells $pair_test::fixture tests/cases]
    set circuit {
        "vstep step 0 pwl(0 1.2 1n 1.2 1.1n 1.21)"
        "xstep mid step mid high 0 0 ccpair_nlvt_small"
    }
    set control {
        "tran 1p 2n 0 2p"
        "meas tran charge integ i(vstep) from=0.5n to=2n"
        "let c_step = abs(charge) / 0.01"
        "echo pair_cap charge GA $&c_step"
    }
    set deck [pair::deck $cells [pair_test::header] [file normalize $pair_test::fixture] 1.2 $circuit $control]
    set found [pair::parse [pair::simulate $deck [file join $pair_test::folder charge]]]

    set ac [dict get $found ccpair_nlvt_small GA]
    set step [dict get $found charge GA]
    expect_near [expr {$ac * 1e15}] 6.94 0.5 "AC gate capacitance in fF"
    expect_near [expr {$step / $ac}] 1.0 0.02 "charge over AC"
    expect_near [pair::cap_mismatch_pct [dict get $found ccpair_nlvt_small]] 0.21 0.01 "figure"
}
