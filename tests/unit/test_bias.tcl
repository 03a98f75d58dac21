source [file join $harness::root benches bias.tcl]

namespace eval bias_test {
    variable folder [file join $harness::root build tests bias unit]
    variable bench [file join $harness::root benches bias.tcl]
    variable cases [file join $harness::root tests cases bias]
    variable schematic [file join $harness::root build spice toroid_bias.spice]

    # a clean operating point: IREF 12 uA, so every copy aims at 3 uA and
    # the transmitter unit at 12 uA
    variable clean {
        iref 12e-6 irx 2.997e-6 vdd 7.4e-6 unit 12.006e-6
        msink {x7 1.5006e-6 x17 1.5e-6}
        stack {x1 1.5e-6 x11 1.5003e-6}
        nodes {pg 0.627 iref 0.587 irx 0.486 rd 0.332}
    }

    # start-up of every current, in us after the end of the VDD ramp
    variable times {
        before {iref -1.06 msink 0.12 stack 0.6 irx 0.61}
        with {iref -0.06 msink 0.11 stack 0.58 irx 0.59}
        after {iref 0.94 msink 1.06 stack 1.52 irx 1.5}
    }
}

proc bias_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

proc bias_test::score {text {name score.log}} {
    variable bench
    return [run_bench $bench {} --log [bias_test::write $name $text]]
}

proc bias_test::two_pole {gain low high} {
    set points {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {10 ** ($k / 20.0)}]
        set x [expr {$f / $low}]
        set y [expr {$f / $high}]
        set re [expr {$gain * (1 - $x * $y) / ((1 + $x * $x) * (1 + $y * $y))}]
        set im [expr {-$gain * ($x + $y) / ((1 + $x * $x) * (1 + $y * $y))}]
        lappend points [list $f $re $im]
    }
    return $points
}

# {frequency magnitude degrees ...} as loop points
proc bias_test::polar {values} {
    set points {}
    foreach {f magnitude degrees} $values {
        set angle [expr {$degrees * acos(-1) / 180.0}]
        lappend points [list $f [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    return $points
}

# a log as the bench's runs print it, from an operating point, loop points and
# start-up times
proc bias_test::log {operating loop times} {
    set text "Circuit: bias bench: copies of IREF in toroid_bias\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    foreach name {iref irx vdd unit} {
        append text "bias_current $name [dict get $operating $name]\n"
    }
    set final [dict create iref [dict get $operating iref] irx [dict get $operating irx]]
    foreach copy {msink stack} {
        dict for {instance value} [dict get $operating $copy] {
            append text "bias_device $copy $instance $value\n"
        }
        dict set final $copy [tcl::mathop::+ {*}[dict values [dict get $operating $copy]]]
    }
    dict for {name value} [dict get $operating nodes] {
        append text "bias_node $name $value\n"
    }
    append text "Circuit: bias bench: loop gain of toroid_bias opened at the amplifier's input\n"
    foreach point $loop {
        append text "bias_loop [join [lmap value $point {format %.6e $value}]]\n"
    }
    append text "Circuit: bias bench: start-up of toroid_bias with IREF before, with and after VDD\n"
    dict for {name entries} $times {
        dict for {current time} $entries {
            append text [format "bias_start %s %s %.6e %.6e 2.1e-12 %g\n" $name $current [dict get $final $current] \
                [expr {$bias::ramp_end + $time * 1e-6}] [bias::stop]]
        }
    }
    return $text
}

proc bias_test::clean_log {} {
    variable clean
    variable times
    return [bias_test::log $clean [bias_test::two_pole 500 3.5e3 3e6] $times]
}

# the log with every line that starts with a pattern replaced
proc bias_test::edit {text pattern replacement} {
    set lines {}
    set seen 0
    foreach line [split $text \n] {
        if {[string match "$pattern*" $line]} {
            lappend lines {*}$replacement
            incr seen
        } else {
            lappend lines $line
        }
    }
    if {!$seen} {
        error "no line $pattern"
    }
    return [join $lines \n]
}

proc bias_test::no_figures {output what} {
    foreach name {copy_error_pct phase_margin_deg startup_us supply_ua} {
        expect [figures $output $name] {} "$what $name"
    }
}

case bias/clean_log_figures {
    lassign [bias_test::score [bias_test::clean_log]] code output
    expect $code 0 "exit code: $output"
    set errors [figures $output copy_error_pct]
    foreach error $errors expected {0.02 0.01 0.1 0.05} {
        expect_near $error $expected 1e-4 "copy error"
    }
    expect [regexp {MSINK, 2 segments: 3.0006 uA against IREF/4 3.0000 uA, error \+0.020 %} $output] 1 "msink line: $output"
    expect [regexp {IRX, into its load: 2.9970 uA against IREF/4 3.0000 uA, error -0.100 %} $output] 1 "irx line"
    expect [regexp {transmitter unit, 8 segments on PG: 12.0060 uA against IREF 12.0000 uA, error \+0.050 %} $output] 1 "unit line"
    expect [regexp {largest copy error 0.100 % \(IRX\)} $output] 1 "largest"
    expect [figures $output supply_ua] 16.4030 "supply"
    expect [figures $output vdd_ua] 7.4000 "vdd"
    expect [regexp {RD 0.3320 V} $output] 1 "nodes"

    # the two-pole loop's margin, worked out at its exact unity crossing
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 100} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {500 / sqrt((1 + ($f / 3.5e3) ** 2) * (1 + ($f / 3e6) ** 2))}]
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set margin [expr {180 - (atan($f / 3.5e3) + atan($f / 3e6)) * 180 / acos(-1)}]
    expect_near [figures $output phase_margin_deg] $margin 0.1 "margin"
    expect_near [figures $output unity_gain_mhz] [expr {$f / 1e6}] 0.01 "unity gain"
    expect_near [figures $output loop_gain_db] [expr {20 * log10(500)}] 1e-3 "dc gain"

    # IREF settled before the ramp's end counts as zero
    expect [figures $output startup_us] {0.6100 0.5900 1.5200} "start-up"
    expect [regexp {iref 0.000 us, msink 0.120 us, stack 0.600 us, irx 0.610 us, latest irx} $output] 1 "before line"
    expect [regexp {latest start-up 1.5200 us \(IREF after VDD, stack\)} $output] 1 "latest"
}

# the bench prints figures as they are, and signoff judges them
case bias/figures_just_past_the_limits {
    set operating [dict replace $bias_test::clean msink {x7 1.5150e-6 x17 1.5153e-6}]
    set times [dict replace $bias_test::times after {iref 0.94 msink 1.06 stack 5.01 irx 1.5}]
    set loop [bias_test::polar {1 1000 -1 1e5 10 -90 1e6 1 -135.1 1e7 0.1 -170}]
    lassign [bias_test::score [bias_test::log $operating $loop $times]] code output
    expect $code 0 "exit code: $output"
    expect [lindex [figures $output copy_error_pct] 0] 1.0100 "copy error"
    expect [figures $output phase_margin_deg] 44.900 "margin"
    expect [figures $output unity_gain_mhz] 1.0000 "unity gain"
    expect [figures $output loop_gain_db] 60.000 "dc gain"
    expect [lindex [figures $output startup_us] 2] 5.0100 "start-up"
}

case bias/largest_and_smallest_in_both_orders {
    foreach {msink irx worst} {{x7 1.509e-6 x17 1.509e-6} 2.988e-6 {0.600 % (MSINK)} {x7 1.506e-6 x17 1.5e-6} 2.979e-6 {0.700 % (IRX)}} {
        set operating [dict replace $bias_test::clean msink $msink irx $irx]
        lassign [bias_test::score [bias_test::log $operating [bias_test::two_pole 500 3.5e3 3e6] $bias_test::times]] code output
        expect $code 0 "exit code: $output"
        expect [string match "*largest copy error $worst*" $output] 1 "largest $worst: $output"
    }

    # three crossings, the middle one upward
    foreach {values smallest} {
        {1 100 -5 1e5 1 -120 2e5 0.5 -130 5e5 2 -140 1e6 1 -150 1e7 0.1 -170} {30.000 1.0000}
        {1 100 -5 1e5 1 -150 2e5 0.5 -140 5e5 2 -130 1e6 1 -120 1e7 0.1 -170} {30.000 0.1000}
    } {
        lassign [bias_test::score [bias_test::log $bias_test::clean [bias_test::polar $values] $bias_test::times]] code output
        expect $code 0 "exit code: $output"
        expect [list [figures $output phase_margin_deg] [figures $output unity_gain_mhz]] $smallest "smallest margin"
        expect [regexp {unity gain at 0.1000 MHz with \S+ deg, 1.0000 MHz with \S+ deg} $output] 1 "both crossings"
    }

    foreach {before after latest} {
        {iref 0 msink 3.4 stack 0.6 irx 1.2} {iref 0.9 msink 1 stack 2.5 irx 1} {3.4000 us (IREF before VDD, msink)}
        {iref 0 msink 1.2 stack 0.6 irx 3.4} {iref 0.9 msink 1 stack 1.6 irx 3.5} {3.5000 us (IREF after VDD, irx)}
    } {
        set times [dict replace $bias_test::times before $before after $after]
        lassign [bias_test::score [bias_test::log $bias_test::clean [bias_test::two_pole 500 3.5e3 3e6] $times]] code output
        expect $code 0 "exit code: $output"
        expect [lindex [figures $output startup_us] 0] 3.4000 "latest current"
        expect [string match "*latest start-up $latest*" $output] 1 "latest case $latest: $output"
    }
}

# a run of the bench by signoff sim on the schematic at tt
case bias/saved_log_scores_again {
    set log [file join $bias_test::cases tt.log]
    lassign [run_bench $bias_test::bench {} --log $log] code output
    expect $code 0 "exit code: $output"
    expect [figures $output copy_error_pct] {0.0311 0.0311 0.1278 0.2458} "copies"
    expect [figures $output phase_margin_deg] 56.615 "margin"
    expect [figures $output startup_us] {1.3406 1.1909 1.6903} "start-up"
    expect [figures $output supply_ua] 16.4273 "supply"

    # MSINK's error from its segments' currents, by hand
    set text [spice::read_text $log log]
    expect [regexp -line {^bias_current iref (\S+)$} $text -> iref] 1 "iref"
    set total 0.0
    foreach {- value} [regexp -all -line -inline {^bias_device msink \S+ (\S+)$} $text] {
        set total [expr {$total + $value}]
    }
    expect [expr {$total > 0}] 1 "msink segments"
    expect_near [lindex [figures $output copy_error_pct] 0] [expr {abs(100.0 * ($total / ($iref / 4) - 1))}] 1e-4 "msink by hand"
}

case bias/missing_or_garbled_log_fails_without_figures {
    set clean [bias_test::clean_log]
    foreach {name pattern replacement message} {
        nan "bias_current irx" {"bias_current irx nan"} "is not a number: 'nan'"
        garbled "bias_device stack x11" {"bias_device stack x11 1.5e-6x"} "is not a number: '1.5e-6x'"
        unevaluated "bias_start with msink" {"bias_start with msink $&final_with_msink 1 1 1"} "is not a number"
        short "bias_loop 1.000000e+00" {"bias_loop 1.000000e+00 4.99e+02"} "unreadable line 'bias_loop 1.000000e+00 4.99e+02'"
        stranger "bias_current vdd" {"bias_voltage vdd 1.2"} "unreadable line"
        sideways "bias_start after irx" {"bias_start sideways irx 3e-6 1e-6 0 1.4e-05"} "unreadable line"
        twice "bias_current iref" {"bias_current iref 12e-6" "bias_current iref 12e-6"} "current iref is given twice"
        segment_twice "bias_device msink x7" {"bias_device msink x17 1.5e-6"} "segment x17 of msink is given twice"
    } {
        lassign [bias_test::score [bias_test::edit $clean $pattern $replacement] $name.log] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*$message*" $output] 1 "$name message: $output"
        bias_test::no_figures $output $name
    }

    lassign [bias_test::score "" blank.log] code output
    expect [expr {$code != 0}] 1 "blank exit code"
    bias_test::no_figures $output blank

    set absent [file join $bias_test::folder absent.log]
    file delete $absent
    lassign [run_bench $bias_test::bench {} --log $absent] code output
    expect [expr {$code != 0}] 1 "absent exit code"
    expect [string match "*cannot be read*" $output] 1 "absent message"
    bias_test::no_figures $output absent
}

# a missing or failed part leaves out its own figures only
case bias/failed_part_exits_non_zero {
    set clean [bias_test::clean_log]
    set stop [bias::stop]
    set flat [bias_test::polar {1 0.9 -1 1e5 0.5 -90}]
    set never [bias_test::polar {1 100 -1 1e5 10 -90 1e9 1.5 -179}]
    set positive [bias_test::polar {1 100 179 1e5 0.1 90}]
    foreach {name text message kept} [list \
        no_loop [join [lsearch -all -inline -not -glob [split $clean \n] bias_loop*] \n] "loop: the loop gain has 0 points" copy_error_pct \
        below_unity [bias_test::log $bias_test::clean $flat $bias_test::times] "loop: the loop gain at 1 Hz is 0.9000, so it never crosses unity" startup_us \
        never_falls [bias_test::log $bias_test::clean $never $bias_test::times] "loop: the loop gain never falls through unity up to 1e+09 Hz" startup_us \
        positive [bias_test::log $bias_test::clean $positive $bias_test::times] "the loop's feedback is not negative" startup_us \
        no_case [join [lsearch -all -inline -not -glob [split $clean \n] "bias_start with irx*"] \n] "startup: IREF with VDD: no start-up of irx in the ngspice output" phase_margin_deg \
        no_segment [join [lsearch -all -inline -not -glob [split $clean \n] "bias_device stack*"] \n] "copy: no segment of stack in the ngspice output" phase_margin_deg \
        no_unit [join [lsearch -all -inline -not -glob [split $clean \n] "bias_current unit*"] \n] "no current unit in the ngspice output" phase_margin_deg \
        moving [bias_test::edit $clean "bias_start before stack" [list "bias_start before stack 3.0003e-6 2.6e-6 0.0011 $stop"]] \
            "startup: IREF before VDD: stack moves 0.110 % in the last 3 us of the run, so it has not settled" copy_error_pct \
        dead [bias_test::edit $clean "bias_start after msink" [list "bias_start after msink 1.2e-9 2.6e-6 0 $stop"]] \
            "startup: IREF after VDD: msink ends at 0.0012 uA against 3.0006 uA at the operating point, so the cell did not start" copy_error_pct \
        cut [bias_test::edit $clean "bias_start with iref" [list "bias_start with iref 12e-6 1e-6 0 9e-06"]] \
            "startup: IREF with VDD: the start-up run ends at 9.0000 us, not at 14.0000 us" phase_margin_deg \
    ] {
        lassign [bias_test::score $text $name.log] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*error: *$message*" $output] 1 "$name message: $output"
        expect [expr {[llength [figures $output $kept]] > 0}] 1 "$name keeps $kept"
    }
}

# made-up netlists in both forms; the extraction swaps diffusions and
# renames every device
proc bias_test::netlists {} {
    set mos "sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1"
    set pmos "sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1"
    set native "sky130_fd_pr__nfet_03v3_nvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1.5 l=0.8"
    set flat [join [list "* toroid_bias, extracted by Magic" ".subckt toroid_bias IREF PG IRX VDD VSS VSUB" \
        "X0 x IREF VSS VSS $mos" "X1 rd IREF VSS VSS $mos" "X2 VSS IREF rd VSS $mos" "X3 VSS VSS VSS VSS $mos" \
        "X4 rd VSS ri1 VDD $pmos" "X5 ri2 VSS rd VDD $pmos" "X6 VSS VDD ri1 VDD $pmos" "X7 IRX VSS ii1 VDD $pmos" \
        "X8 xamp_tail rd xamp_ad VSS $native" "X9 PG x xamp_tail VSS $native" "X10 PG rd sky130_fd_pr__cap_mim_m3_1 l=22 w=22" \
        "C11 rd VSS 2.1f" ".ends"] \n]
    set hierarchical [join [list ".subckt toroid_bias IREF PG IRX VDD VSS VSUB" "*.PININFO IREF:I PG:O" \
        "XMSINK RD IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'" \
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0" \
        "XMRC1 RD VSS RI1 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1" "XMRD1 VSS VDD RI1 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1" \
        "XAMP RD X PG IREF VDD VSS toroid_bias_amp" ".ends" "" ".subckt toroid_bias_amp INP INN OUT NB VDD VSS" \
        "XMINP AD INP TAIL VSS sky130_fd_pr__nfet_03v3_nvt L=0.8 W=1.5 nf=2" ".ends"] \n]
    return [list $flat $hierarchical]
}

case bias/netlist_search {
    lassign [bias_test::netlists] flat hierarchical
    set subckts [bias::subckts $flat]
    set cell [bias::cell $subckts]
    expect $cell toroid_bias "flat cell"
    set lines [lindex [dict get $subckts $cell] 1]
    expect [bias::segments $lines msink] {{x1 sky130_fd_pr__nfet_01v8_lvt} {x2 sky130_fd_pr__nfet_01v8_lvt}} "flat msink"
    expect [bias::segments $lines stack] {{x4 sky130_fd_pr__pfet_01v8_lvt} {x5 sky130_fd_pr__pfet_01v8_lvt}} "flat stack"
    expect [bias::probe x2 sky130_fd_pr__nfet_01v8_lvt] {@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[id]} "probe"
    set open [split [bias::open_loop $flat $cell $subckts] \n]
    expect [lsearch -inline -glob $open .subckt*] ".subckt toroid_bias IREF PG IRX VDD VSS VSUB loop_input rd" "flat ports"
    expect [lsearch -inline -glob $open X8*] "X8 xamp_tail loop_input xamp_ad VSS [lrange [lsearch -inline -glob [split $flat \n] X8*] 5 end]" "flat input"
    expect [lsearch -inline -glob $open X10*] "X10 PG rd sky130_fd_pr__cap_mim_m3_1 l=22 w=22" "miller capacitor stays"

    set subckts [bias::subckts $hierarchical]
    set lines [lindex [dict get $subckts toroid_bias] 1]
    expect [bias::segments $lines msink] {{xmsink sky130_fd_pr__nfet_01v8_lvt}} "hierarchical msink"
    expect [bias::segments $lines stack] {{xmrc1 sky130_fd_pr__pfet_01v8_lvt}} "hierarchical stack"
    set open [split [bias::open_loop $hierarchical toroid_bias $subckts] \n]
    expect [lsearch -inline -glob $open XAMP*] "XAMP loop_input X PG IREF VDD VSS toroid_bias_amp" "amplifier input"
    expect [lsearch -inline -glob $open XMINP*] "XMINP AD INP TAIL VSS sky130_fd_pr__nfet_03v3_nvt L=0.8 W=1.5 nf=2" "inside the amplifier"

    # a copy or an input that is not there is an error, never a zero
    expect_error {bias::segments [lsearch -all -inline -not -glob [lindex [dict get [bias::subckts $flat] toroid_bias] 1] {X[12] *}] msink} \
        "no device of msink in the netlist*"
    set broken [string map {"X8 xamp_tail rd" "X8 xamp_tail x"} $flat]
    expect_error {bias::open_loop $broken toroid_bias [bias::subckts $broken]} "no amplifier input on rd in toroid_bias*"
    expect_error {bias::cell [bias::subckts [string map {VSUB SUB} $flat]]} "the netlist defines 0 subcircuits with the ports*"
}

case bias/deck_settings {
    lassign [bias_test::netlists] flat
    set subckts [bias::subckts $flat]
    set pins [lindex [dict get $subckts toroid_bias] 0]
    set lines [lindex [dict get $subckts toroid_bias] 1]
    set segments [dict create msink [bias::segments $lines msink] stack [bias::segments $lines stack]]
    foreach deck [list [bias::copies_deck toroid_bias $pins $segments /header.spice /cell.spice 1.2] \
            [bias::loop_deck toroid_bias $pins /header.spice /open.spice 1.2] \
            [bias::startup_deck toroid_bias $pins $segments /header.spice /cell.spice 1.2 with]] {
        set deck [split $deck \n]
        expect [lindex $deck 1] ".include /header.spice" "header first"
        expect [llength [lsearch -all -regexp $deck {^\.option method=gear\M}]] 1 "gear"
        expect [llength [lsearch -all -exact $deck "set num_threads=1"]] 1 "one thread"
        expect [llength [lsearch -all -regexp $deck {^(op|ac|tran)\M}]] 1 "one analysis"
        expect [llength [lsearch -all -regexp $deck {seed}]] 0 "the header's seed only"
    }

    # IREF from a PMOS mirror on its own supply, the PG line's load, IRX into its diode
    set deck [bias::copies_deck toroid_bias $pins $segments /header.spice /cell.spice 1.2]
    expect [regexp {\nxdut iref pg irx vdd_cell 0 0 toroid_bias\n} $deck] 1 "instance"
    expect [regexp {\nisource gate_source 0 dc 12e-6\nxdiode_source gate_source gate_source source source sky130_fd_pr__pfet_01v8_lvt} $deck] 1 "source"
    expect [regexp {\nxline vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=155 l=1\n} $deck] 1 "line load"
    expect [regexp {\nxreceiver irx_load irx_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=8.8 l=1\n} $deck] 1 "receiver diode"
    expect [regexp {\necho bias_device msink x2 \$&@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt\[id\]\n} $deck] 1 "segment"

    set deck [bias::loop_deck toroid_bias $pins /header.spice /open.spice 1.2]
    expect [regexp {\nxdut iref pg irx vdd_cell 0 0 loop_input loop_drain toroid_bias\n} $deck] 1 "open instance"
    expect [regexp {\nlbreak loop_drain loop_input 1e\+?12\ncbreak loop_input loop_drive 1.0\nvdrive loop_drive 0 dc 0 ac 1\n} $deck] 1 "break"
    expect [regexp {\nac dec 20 1 1e9\n} $deck] 1 "sweep"

    # VDD ramps over 1 to 2 us; IREF's supply ends 0.5 us before, with and 1 us after
    foreach {name start end} {before 5e-07 1.5e-06 with 1e-06 2e-06 after 2e-06 3e-06} {
        set deck [bias::startup_deck toroid_bias $pins $segments /header.spice /cell.spice 1.2 $name]
        expect [regexp {\nvsupply vdd 0 pwl\(0 0 1e-06 0 2e-06 1.2\)\n} $deck] 1 "$name vdd ramp"
        expect [regexp "\\nvsource source 0 pwl\\(0 0 $start 0 $end 1.2\\)\\n" $deck] 1 "$name ramp"
    }
    expect [regexp {\ntran 5e-09 1.4e-05 0 5e-09\n} $deck] 1 "transient"
    expect [regexp {\nlet current_stack = @m.xdut.x4.msky130_fd_pr__pfet_01v8_lvt\[id\] \+ @m.xdut.x5.msky130_fd_pr__pfet_01v8_lvt\[id\]\n} $deck] 1 "stack sum"
    expect [regexp {\nmeas tran late_irx max deviation_irx from=1.1e-05 to=1.4e-05\n} $deck] 1 "late window"
    expect [regexp {\necho bias_start after msink \$&final_msink \$&enter_msink \$&late_msink \$&reached\n} $deck] 1 "echo"
}

case bias/failed_simulation_fails {
    lassign [bias_test::netlists] flat
    set netlist [bias_test::write flat.spice $flat]
    set header [bias_test::write header.spice "* none\n"]
    set fake [bias_test::write fake_ngspice "#!/bin/sh\necho 'Error: unknown subckt: xdut'\n"]
    file attributes $fake -permissions 0755
    foreach {name program message} [list false false "ngspice failed" error $fake "ngspice reported 'Error: unknown subckt: xdut'"] {
        set settings [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header SIGNOFF_VDD 1.2 \
            SIGNOFF_DIR [file join $bias_test::folder $name] NGSPICE $program]
        lassign [run_bench $bias_test::bench $settings] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*error: copies: $message*" $output] 1 "$name message: $output"
        bias_test::no_figures $output $name
    }
}

# overshoot of a second-order loop with a given phase margin in degrees
proc bias_test::second_order_overshoot {margin} {
    set low 0.01
    set high 0.99
    for {set k 0} {$k < 60} {incr k} {
        set damping [expr {($low + $high) / 2}]
        set found [expr {atan(2 * $damping / sqrt(sqrt(1 + 4 * $damping ** 4) - 2 * $damping ** 2)) * 180 / acos(-1)}]
        if {$found < $margin} {
            set low $damping
        } else {
            set high $damping
        }
    }
    return [expr {100.0 * exp(-acos(-1) * $damping / sqrt(1 - $damping ** 2))}]
}

# The bench on the schematic at tt, and its loop closed again with a 1 mV
# step in series at the same break, which rd must follow back. A margin
# printed too high would show as more ringing than a second-order loop with
# that margin gives. The drawn loop rings less, because its Miller capacitor
# first moves rd the wrong way.
case bias/margin_against_a_closed_loop_step {
    set folder [file join $bias_test::folder live]
    set header [tt_header_with_resistors [file join $bias_test::folder tt.spice]]
    set settings [list SIGNOFF_NETLIST $bias_test::schematic SIGNOFF_HEADER $header SIGNOFF_VDD 1.2 SIGNOFF_DIR $folder]
    lassign [run_bench $bias_test::bench $settings] code output
    expect $code 0 "bench: $output"
    set margin [figures $output phase_margin_deg]

    set text [spice::read_text $bias_test::schematic netlist]
    set subckts [bias::subckts $text]
    set cell [bias::cell $subckts]
    set stop 6e-6
    set lines [list "closed-loop step at the loop break" ".include $header" ".include [file join $folder bias_open.spice]" \
        ".option method=gear reltol=1e-5 abstol=1e-14" "vsupply vdd 0 dc 1.2" "vsource source 0 dc 1.2" \
        {*}[bias::fixture $cell [lindex [dict get $subckts $cell] 0] "" vdd source {loop_input loop_drain}] \
        "vstep loop_input loop_drain pwl(0 0 1e-6 0 1.001e-6 1e-3)" ".control" "set num_threads=1" "tran 1e-10 $stop 0 1e-9" \
        "meas tran before find v(loop_drain) at=0.999e-6" "meas tran after find v(loop_drain) at=$stop" \
        "meas tran low min v(loop_drain) from=1e-6 to=$stop" "let move = after - before" "let beyond = low - after" \
        "echo step \$&move \$&beyond" ".endc" ".end"]
    set log [spice::run "[join $lines \n]\n" [file join $bias_test::folder step] step]
    expect [regexp -line {^step (\S+) (\S+)$} $log -> move beyond] 1 "step: $log"
    expect_near [expr {1e3 * $move}] -1.0 0.01 "settled move in mV"
    set overshoot [expr {100.0 * $beyond / $move}]
    set predicted [bias_test::second_order_overshoot $margin]
    expect [expr {$overshoot < $predicted + 3.0}] 1 "overshoot $overshoot % at $margin deg, second-order $predicted %"
}
