source [file join [file dirname [file normalize [info script]]] sense.tcl]

namespace eval offset {
    variable amplifiers {1 2 3}

    # search in mV of INP - INN. The narrowed-pair fault trips at up to 18 mV
    # on the schematic, and it must still be measured, not fail the range.
    variable range 32.0
    variable resolution 0.25

    # trial timing. The extracted amplifier regenerates slowly near its trip:
    # 1 mV from it, OUTP - OUTN is only about 0.2 V 4 ns after the edge. A
    # trial read short of half the supply is taken by its sign, and one whose
    # outputs are still within 1 mV of each other lies on the trip. The read
    # comes 4.8 ns after the edge, just inside the 5 ns high phase of the
    # lane's clock, because at ss_hot_low the extracted latch takes about
    # 4.2 ns to decide 10 mV and probes 11 to 15 mV from the trip had not
    # decided at 4 ns.
    variable reset 0.2e-9
    variable wait 4.8e-9
    variable max_step 20e-12
    variable sign_floor 1e-3
    variable slow_span 10.0

    # CLK from an ideal source at the pins, or from one driver shared by the
    # three amplifiers: two lvt inverters (NMOS and PMOS W in um) from an
    # ideal 100 ps edge
    variable clocks {ideal driver}
    variable driver {{2 4} {8 16}}
    variable driver_length 0.35
    variable driver_edge 100e-12
}

# bisections of the whole range that bring the bracket within the resolution
proc offset::bisections {} {
    variable range
    variable resolution
    set count 0
    set width [expr {2.0 * $range}]
    while {$width > $resolution} {
        set width [expr {$width / 2.0}]
        incr count
    }
    return $count
}

proc offset::stop {} {
    variable reset
    variable wait
    return [expr {$reset + $sense::clock_rise + $wait}]
}

# one trial: every amplifier at its own probe, from a DC reset through one
# rising edge, read at the end of the run
proc offset::trial {max_step} {
    variable amplifiers
    set lines {}
    foreach k $amplifiers {
        lappend lines "let half$k = vd$k / 2000" "alter vpos$k dc = half$k" "alter vneg$k dc = half$k"
    }
    lappend lines [format "tran %g %g 0 %g" [expr {4 * $max_step}] [offset::stop] $max_step]
    lappend lines "let reached = time\[length(time) - 1\]"
    foreach k $amplifiers {
        lappend lines "let split$k = v(outp$k) - v(outn$k)" "let last$k = split$k\[length(split$k) - 1\]"
    }

    # search vectors live in the const plot, and every trial plot is
    # dropped, so the run does not grow with the number of trials
    lappend lines {set trial = $curplot} "setplot const" {let reached = {$trial}.reached}
    foreach k $amplifiers {
        lappend lines "let split$k = {\$trial}.last$k" "echo offset_trial $k \$&vd$k \$&split$k \$&reached"
    }
    lappend lines {destroy $trial}
    return $lines
}

proc offset::narrow {} {
    variable amplifiers
    set lines {}
    foreach k $amplifiers {
        lappend lines "if split$k > 0" "let hi$k = vd$k" "else" "let lo$k = vd$k" "end"
    }
    return $lines
}

# a bisection of the whole range, from 0 mV; the range ends are never probed
proc offset::search {max_step} {
    variable amplifiers
    variable range
    set lines {}
    foreach k $amplifiers {
        lappend lines "let lo$k = [expr {-$range}]" "let hi$k = $range"
    }
    lappend lines "repeat [offset::bisections]"
    foreach k $amplifiers {
        lappend lines "let vd$k = (lo$k + hi$k) / 2"
    }
    lappend lines {*}[offset::trial $max_step] {*}[offset::narrow] "end"
    return $lines
}

# lines that drive the net clk, low until the reset time
proc offset::clock {clock vdd} {
    variable reset
    variable driver
    variable driver_length
    variable driver_edge
    switch -- $clock {
        ideal {
            set rise $sense::clock_rise
            return [list [format "vclk clk 0 pulse(0 %g %g %g %g 100n 200n)" $vdd $reset $rise $rise]]
        }
        driver {
            set lines [list [format "vclk clk0 0 pulse(0 %g %g %g %g 100n 200n)" $vdd $reset $driver_edge $driver_edge]]
            set nodes {clk0 clk1 clk}
            foreach stage $driver input [lrange $nodes 0 1] output [lrange $nodes 1 2] {
                lassign $stage nmos pmos
                lappend lines "X${output}n $output $input 0 0 sky130_fd_pr__nfet_01v8_lvt w=$nmos l=$driver_length" \
                    "X${output}p $output $input vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$pmos l=$driver_length"
            }
            return $lines
        }
        default {
            error "unknown clock $clock (allowed: [join $offset::clocks {, }])"
        }
    }
}

# three amplifiers, each with its own bias diode and its inputs split evenly
# about a buffered copy of one reference
proc offset::deck {cell netlist clock header vdd max_step} {
    variable amplifiers
    variable reset
    set lines [list "offset bench: trip points of three [lindex $cell 0] at the threshold common modes" \
        ".include $header" {*}[sense::receiver] ".include $netlist" ".option method=gear noinit" \
        "vdd vdd 0 dc $vdd" {*}[offset::clock $clock $vdd] "Xrx rx ref1 ref2 ref3 0 toroid_rx_standin level=1"]
    foreach k $amplifiers {
        lappend lines "Ecm$k cm$k 0 ref$k 0 1" "vpos$k inp$k cm$k dc 0" "vneg$k cm$k inn$k dc 0" \
            {*}[sense::bias nb$k nb$k vdd 0] [sense::instance xsa$k $cell \
                [dict create INP inp$k INN inn$k CLK clk OUTP outp$k OUTN outn$k NB nb$k VDD vdd VSSA 0 VSUB 0]]
    }

    set saved {}
    foreach k $amplifiers {
        lappend saved outp$k outn$k
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach k $amplifiers {
        lappend lines "echo offset_ref $k \$&v(ref$k)"
    }
    lappend lines "setplot const" "save $saved" {*}[offset::search $max_step] ".endc" ".end"
    return "[join $lines \n]\n"
}

# a reference line of a log, checked and added to refs
proc offset::reference {refs words line} {
    variable amplifiers
    if {[llength $words] != 3 || [lindex $words 1] ni $amplifiers} {
        error "unreadable line '[string trim $line]'"
    }
    lassign $words - k volts
    if {[dict exists $refs $k]} {
        error "reference $k is given twice"
    }
    if {![spice::finite $volts]} {
        error "reference $k is not a number: '$volts'"
    }
    dict set refs $k $volts
    return $refs
}

# {refs {k volts} trials {k {{probe split reached} ...}}} of a log; a marked
# line that cannot be read voids the whole log
proc offset::parse {text} {
    variable amplifiers
    set refs {}
    set trials {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            offset_ref {
                set refs [offset::reference $refs $words $line]
            }
            offset_trial {
                if {[llength $words] != 5 || [lindex $words 1] ni $amplifiers} {
                    error "unreadable line '[string trim $line]'"
                }
                lassign $words - k probe split reached
                foreach what {probe split reached} {
                    if {![spice::finite [set $what]]} {
                        error "sa$k: the $what of a trial is not a number: '[set $what]'"
                    }
                }
                dict lappend trials $k [list $probe $split $reached]
            }
        }
    }
    return [dict create refs $refs trials $trials]
}

# highest probe that decided INP < INN and lowest that decided INP > INN
proc offset::sides {trials} {
    set lo -Inf
    set hi Inf
    foreach trial $trials {
        lassign $trial probe split
        if {$split > 0} {
            set hi [expr {min($hi, $probe)}]
        } else {
            set lo [expr {max($lo, $probe)}]
        }
    }
    return [list $lo $hi]
}

# {lo hi} of the search, every trial checked
proc offset::bracket {trials vdd} {
    variable range
    variable resolution
    variable sign_floor
    variable slow_span
    if {[llength $trials] < 2} {
        error "the search has [llength $trials] trials"
    }
    set stop [offset::stop]
    set decided {}
    set on_trip {}
    foreach trial $trials {
        lassign $trial probe split reached
        if {abs($reached - $stop) > 1e-4 * $stop} {
            error [format "the trial at %s mV ends at %.4f ns, not at %.4f ns" $probe \
                [expr {$reached * 1e9}] [expr {$stop * 1e9}]]
        }
        if {abs($split) > 1.5 * $vdd} {
            error "the trial at $probe mV gave OUTP - OUTN of $split V, beyond the supply"
        }
        if {abs($split) < $sign_floor} {
            lappend on_trip $probe
        } else {
            lappend decided $trial
        }
    }
    lassign [offset::sides $decided] lo hi
    if {$lo >= $hi} {
        error "the decisions are not monotonic: INP < INN at $lo mV, INP > INN at $hi mV"
    }

    # the range ends are never probed, so a trip beyond them shows only as
    # every decision going the same way
    if {![llength $on_trip] && $hi == Inf} {
        error "every probe decided INP < INN, so the trip lies above $lo mV, at the top of the +-$range mV range or beyond it"
    }
    if {![llength $on_trip] && $lo == -Inf} {
        error "every probe decided INP > INN, so the trip lies below $hi mV, at the bottom of the +-$range mV range or beyond it"
    }

    # a probe left undecided pins the trip closer than the resolution
    set found [list $lo $hi]
    if {[llength $on_trip]} {
        foreach probe $on_trip {
            if {$probe <= $lo || $probe >= $hi} {
                error "the trial at $probe mV did not decide, but the trip lies between $lo and $hi mV"
            }
        }
        set low [tcl::mathfunc::min {*}$on_trip]
        set high [tcl::mathfunc::max {*}$on_trip]
        if {$high - $low > $resolution} {
            error [format "the trials at %s and %s mV both lie on the trip, %.4f mV apart, more than the resolution of %s mV" \
                $low $high [expr {$high - $low}] $resolution]
        }
        set middle [expr {double([tcl::mathop::+ {*}$on_trip]) / [llength $on_trip]}]
        set found [list $middle $middle]
    }

    # only a probe within the decision row's overdrive of the trip may be
    # read short of half the supply; further out the latch must have decided
    set trip [expr {([lindex $found 0] + [lindex $found 1]) / 2.0}]
    foreach trial $decided {
        lassign $trial probe split
        if {abs($split) < $vdd / 2.0 && abs($probe - $trip) > $slow_span} {
            error [format "the trial at %s mV, %.4f mV from the trip, did not decide: OUTP - OUTN is %s V, less than half the supply" \
                $probe [expr {abs($probe - $trip)}] $split]
        }
    }
    if {[llength $on_trip]} {
        return $found
    }

    # the log keeps six digits, so allow for its rounding
    if {$hi - $lo > 1.01 * $resolution} {
        error [format "the search ended with a bracket of %.4f mV, wider than %s mV" [expr {$hi - $lo}] $resolution]
    }
    return [list $lo $hi]
}

# print every amplifier's trip, the middle of its final bracket, and return
# the number without one
proc offset::report {found vdd} {
    variable amplifiers
    set refs [dict get $found refs]
    set trials [dict get $found trials]
    set failures 0
    foreach k $amplifiers {
        if {![dict exists $refs $k]} {
            puts stderr "error: sa$k: no reference $k in the ngspice output"
            incr failures
            continue
        }
        set ref [dict get $refs $k]
        if {$ref <= 0 || $ref >= $vdd} {
            puts stderr "error: sa$k: reference $k at $ref V lies outside the supply"
            incr failures
            continue
        }
        if {![dict exists $trials $k]} {
            puts stderr "error: sa$k: no trial in the ngspice output"
            incr failures
            continue
        }
        if {[catch {offset::bracket [dict get $trials $k] $vdd} result]} {
            puts stderr "error: sa$k: $result"
            incr failures
            continue
        }
        lassign $result lo hi
        puts [format "sa%d at %.2f mV common mode, trip between %.4f and %.4f mV, %d trials" \
            $k [expr {1000.0 * $ref}] $lo $hi [llength [dict get $trials $k]]]
        puts [format "sa%d_mv = %.4f" $k [expr {($lo + $hi) / 2.0}]]
    }
    return $failures
}

proc offset::main {argv} {
    variable max_step
    variable clocks
    set clock ideal
    if {[set at [lsearch -exact $argv --clock]] >= 0} {
        set clock [lindex $argv $at+1]
        if {$clock ni $clocks} {
            error "--clock takes one of [join $clocks {, }]: '$clock'"
        }
        set argv [lreplace $argv $at $at+1]
    }
    set options [sense::options $argv $max_step]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cell [sense::cell $netlist]
    set vdd [spice::setting SIGNOFF_VDD]
    if {![spice::finite $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a supply voltage: $vdd"
    }
    set text [sense::output $options offset [list offset::deck $cell [file normalize $netlist] $clock]]
    return [expr {[offset::report [offset::parse $text] $vdd] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
