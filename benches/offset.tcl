source [file join [file dirname [file normalize [info script]]] sense.tcl]

namespace eval offset {
    variable amplifiers {1 2 3}

    # search in mV of INP - INN
    variable range 250.0
    variable resolution 0.05
    variable lead 50.0

    # trial timing
    variable reset 0.2e-9
    variable wait 4e-9
    variable max_step 2.5e-12
}

# bisections after the lead probe that bring every bracket within the resolution
proc offset::bisections {} {
    variable range
    variable resolution
    variable lead
    set count 0
    set width [expr {$range + $lead}]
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
proc offset::trial {direction max_step} {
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
        lappend lines "let split$k = {\$trial}.last$k" "echo offset_trial $k $direction \$&vd$k \$&split$k \$&reached"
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

# the search from above probes +range, -range, then +lead before bisecting,
# and the search from below mirrors it, so for a trip within +-lead the two
# share no probe but the range ends
proc offset::search {direction max_step} {
    variable amplifiers
    variable range
    variable lead
    set sign [expr {$direction eq "down" ? 1 : -1}]
    set lines {}
    foreach value [list [expr {$sign * $range}] [expr {-$sign * $range}]] {
        foreach k $amplifiers {
            lappend lines "let vd$k = $value"
        }
        lappend lines {*}[offset::trial $direction $max_step]
    }
    foreach k $amplifiers {
        lappend lines "let lo$k = [expr {-$range}]" "let hi$k = $range" "let vd$k = [expr {$sign * $lead}]"
    }
    lappend lines {*}[offset::trial $direction $max_step] {*}[offset::narrow]
    lappend lines "repeat [offset::bisections]"
    foreach k $amplifiers {
        lappend lines "let vd$k = (lo$k + hi$k) / 2"
    }
    lappend lines {*}[offset::trial $direction $max_step] {*}[offset::narrow] "end"
    return $lines
}

# three amplifiers, each with its own bias diode and its inputs split evenly
# about a buffered copy of one reference
proc offset::deck {cell netlist header vdd max_step} {
    variable amplifiers
    variable reset
    set rise $sense::clock_rise
    set lines [list "offset bench: trip points of three [lindex $cell 0] at the threshold common modes" \
        ".include $header" {*}[sense::receiver] ".include $netlist" ".option method=gear noinit" \
        "vdd vdd 0 dc $vdd" [format "vclk clk 0 pulse(0 %g %g %g %g 100n 200n)" $vdd $reset $rise $rise] \
        "Xrx rx ref1 ref2 ref3 0 toroid_rx_standin level=1"]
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
    lappend lines "setplot const" "save $saved" {*}[offset::search down $max_step] \
        {*}[offset::search up $max_step] ".endc" ".end"
    return "[join $lines \n]\n"
}

proc offset::direction_name {direction} {
    return [dict get {down "from above" up "from below"} $direction]
}

# {refs {k volts} trials {k {direction {{probe split reached} ...}}}} of a log;
# a marked line that cannot be read voids the whole log
proc offset::parse {text} {
    variable amplifiers
    set refs {}
    set trials {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            offset_ref {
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
            }
            offset_trial {
                if {[llength $words] != 6 || [lindex $words 1] ni $amplifiers || [lindex $words 2] ni {down up}} {
                    error "unreadable line '[string trim $line]'"
                }
                lassign $words - k direction probe split reached
                foreach what {probe split reached} {
                    if {![spice::finite [set $what]]} {
                        error "sa$k: the $what of a trial [offset::direction_name $direction] is not a number: '[set $what]'"
                    }
                }
                set done [expr {[dict exists $trials $k $direction] ? [dict get $trials $k $direction] : {}}]
                dict set trials $k $direction [linsert $done end [list $probe $split $reached]]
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

# {lo hi} of one search, every trial checked
proc offset::bracket {trials direction vdd} {
    variable range
    variable resolution
    set name [offset::direction_name $direction]
    if {[llength $trials] < 2} {
        error "the search $name has [llength $trials] trials"
    }
    set stop [offset::stop]
    foreach trial $trials {
        lassign $trial probe split reached
        if {abs($reached - $stop) > 1e-4 * $stop} {
            error [format "the trial at %s mV %s ends at %.4f ns, not at %.4f ns" $probe $name \
                [expr {$reached * 1e9}] [expr {$stop * 1e9}]]
        }
        if {abs($split) < $vdd / 2.0} {
            error "the trial at $probe mV $name did not decide: OUTP - OUTN is $split V, less than half the supply"
        }
        if {abs($split) > 1.5 * $vdd} {
            error "the trial at $probe mV $name gave OUTP - OUTN of $split V, beyond the supply"
        }
    }

    set sign [expr {$direction eq "down" ? 1 : -1}]
    set ends [list [expr {$sign * $range}] [expr {-$sign * $range}]]
    foreach trial [lrange $trials 0 1] end $ends {
        if {abs([lindex $trial 0] - $end) > 1e-6 * $range} {
            error "the search $name does not start at [join $ends " and "] mV"
        }
    }
    foreach trial [lrange $trials 0 1] end $ends {
        lassign $trial probe split
        if {($split > 0) != ($end > 0)} {
            set side [expr {$split > 0 ? "INP > INN" : "INP < INN"}]
            error "the search $name does not bracket the trip: it decided $side at $probe mV, so the trip lies outside +-$range mV"
        }
    }
    lassign [offset::sides $trials] lo hi
    if {$lo >= $hi} {
        error "the decisions $name are not monotonic: INP < INN at $lo mV, INP > INN at $hi mV"
    }

    # the log keeps six digits, so allow for its rounding
    if {$hi - $lo > 1.01 * $resolution} {
        error [format "the search %s ended with a bracket of %.4f mV, wider than %s mV" $name [expr {$hi - $lo}] $resolution]
    }
    return [list $lo $hi]
}

# {trip difference down up} of one amplifier in mV, the trip being the mean
# of the two searches and the difference the one from above less the other
proc offset::trip {searches vdd} {
    foreach direction {down up} {
        if {![dict exists $searches $direction]} {
            error "no search [offset::direction_name $direction] in the ngspice output"
        }
        lassign [offset::bracket [dict get $searches $direction] $direction $vdd] lo hi
        set middle($direction) [expr {($lo + $hi) / 2.0}]
    }
    lassign [offset::sides [concat [dict get $searches down] [dict get $searches up]]] lo hi
    if {$lo >= $hi} {
        error "the two searches disagree: INP < INN at $lo mV, INP > INN at $hi mV"
    }
    return [list [expr {($middle(down) + $middle(up)) / 2.0}] [expr {$middle(down) - $middle(up)}] $middle(down) $middle(up)]
}

# print every amplifier's figures, return the number without them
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
        if {[catch {offset::trip [dict get $trials $k] $vdd} result]} {
            puts stderr "error: sa$k: $result"
            incr failures
            continue
        }
        lassign $result trip difference down up
        set count [expr {[llength [dict get $trials $k down]] + [llength [dict get $trials $k up]]}]
        puts [format "sa%d at %.2f mV common mode, trip from above %.4f mV, from below %.4f mV, %d trials" \
            $k [expr {1000.0 * $ref}] $down $up $count]
        puts [format "sa%d_mv = %.4f" $k $trip]
        puts [format "sa%d_search_mv = %.4f" $k $difference]
    }
    return $failures
}

proc offset::main {argv} {
    variable max_step
    set options [sense::options $argv $max_step]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cell [sense::cell $netlist]
    set vdd [spice::setting SIGNOFF_VDD]
    if {![spice::finite $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a supply voltage: $vdd"
    }
    set text [sense::output $options offset [list offset::deck $cell [file normalize $netlist]]]
    return [expr {[offset::report [offset::parse $text] $vdd] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
