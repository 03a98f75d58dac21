source [file join [file dirname [file normalize [info script]]] sense.tcl]

namespace eval decision {
    variable overdrive 0.01
    variable delay 1e-9
    variable window 6e-9
    variable max_step 5e-12
    variable cases {1 above 1 below 2 above 2 below 3 above 3 below}

    # settling steps: the level changes lead before the second rising edge
    variable period 10e-9
    variable steps {4 1 1 4}
    variable leads {8.8e-9 7.5e-9}
    variable after 3e-9
    variable share_ua 40
}

proc decision::stop {} {
    variable delay
    variable window
    return [expr {$delay + $window}]
}

proc decision::name {k side} {
    return sa${k}_$side
}

proc decision::vectors {} {
    variable cases
    set vectors {v(clk) v(ref1) v(ref2) v(ref3)}
    foreach {k side} $cases {
        lappend vectors d_[decision::name $k $side]
    }
    return $vectors
}

# six amplifiers from one reset, each with its inputs at a threshold's common
# mode taken from the receiver's operating point
proc decision::deck {cell netlist header vdd max_step {control {}}} {
    variable overdrive
    variable delay
    variable window
    variable cases
    set rise $sense::clock_rise
    set lines [list [format "decision bench: %s from reset, %g mV about each threshold" [lindex $cell 0] [expr {$overdrive * 1e3}]] \
        ".include $header" {*}[sense::receiver] ".include $netlist" ".option method=gear" \
        "vdd vdd 0 dc $vdd" \
        [format "vclk clk 0 pulse(0 %g %g %g %g %g %g)" $vdd $delay $rise $rise [expr {2 * $window}] [expr {4 * $window}]] \
        "Xrx rx ref1 ref2 ref3 0 toroid_rx_standin level=1"]

    # the ideal inputs leave the references unloaded
    foreach {k side} $cases {
        set name [decision::name $k $side]
        set sign [expr {$side eq "above" ? "+" : "-"}]
        lappend lines "Binp_$name inp_$name 0 v=v(ref$k)$sign$overdrive" \
            "Binn_$name inn_$name 0 v=v(ref$k)" {*}[sense::bias nb_$name nb_$name vdd 0] \
            [sense::instance x_$name $cell [dict create INP inp_$name INN inn_$name CLK clk \
                OUTP outp_$name OUTN outn_$name NB nb_$name VDD vdd VSSA 0 VSUB 0]]
    }

    lappend lines ".control" {*}[sense::print_settings [llength [decision::vectors]]] \
        "tran [expr {$max_step / 2}] [decision::stop] 0 $max_step"
    foreach {k side} $cases {
        set name [decision::name $k $side]
        lappend lines "let d_$name = v(outp_$name) - v(outn_$name)"
    }
    lappend lines {*}[sense::table decision [decision::vectors]] {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# {delays thresholds}, the delay of every case by name and the three
# thresholds, or an error naming each case that failed
proc decision::delays {tables vdd} {
    variable cases
    set wave [sense::columns $tables decision [decision::vectors]]
    set times [dict get $wave time]
    sense::reached $times [decision::stop]
    lassign [sense::clock_edges $times [dict get $wave v(clk)] $vdd] rises
    if {[llength $rises] != 1} {
        error "the run holds [llength $rises] rising edges of CLK, not one"
    }
    set start [lindex $rises 0]

    set delays {}
    set problems {}
    foreach {k side} $cases {
        set name [decision::name $k $side]
        set sign [expr {$side eq "above" ? 1 : -1}]
        if {[catch {sense::decision $times [dict get $wave d_$name] $vdd $sign $start [lindex $times end]} time]} {
            lappend problems "$name: $time"
        } else {
            dict set delays $name [expr {$time - $start}]
        }
    }
    if {[llength $problems]} {
        error [join $problems "\n"]
    }
    set thresholds {}
    foreach k {1 2 3} {
        lappend thresholds [lindex [dict get $wave v(ref$k)] 0]
    }
    return [list $delays $thresholds]
}

proc decision::step_name {from to lead} {
    return [format "l%d_l%d_%s" $from $to [string map {. p} [format %.1f [expr {$lead * 1e9}]]]]
}

# {name tag from to lead} of every step; the tag names its nets, because
# ngspice cuts column heads at 15 characters
proc decision::steps {} {
    variable steps
    variable leads
    set found {}
    foreach {from to} $steps {
        foreach lead $leads {
            lappend found [list [decision::step_name $from $to $lead] p[expr {[llength $found] + 1}] $from $to $lead]
        }
    }
    return $found
}

# the amplifier next to a level, whose threshold the residual must not cross
proc decision::nearest {level} {
    return [expr {$level == 1 ? 1 : ($level == 4 ? 3 : "")}]
}

proc decision::settle_stop {} {
    variable delay
    variable period
    variable after
    return [expr {$delay + $period + $after}]
}

proc decision::settle_vectors {} {
    set vectors {v(clk) i(vdda)}
    foreach step [decision::steps] {
        lassign $step - tag
        lappend vectors v(rx_$tag) v(r1_$tag) v(r2_$tag) v(r3_$tag) lat_$tag
        foreach k {1 2 3} {
            lappend vectors d_${tag}_$k
        }
    }
    foreach level {1 4} {
        lappend vectors v(rx_q$level) v(r[decision::nearest $level]_q$level) lat_q$level
    }
    return $vectors
}

# receivers whose level steps lead before the second rising edge, each with
# three amplifiers, beside receivers held at the final levels. The
# amplifiers have their own supply, so the bias diodes stay out of its current.
proc decision::settle_deck {cell netlist nets header vdd max_step {control {}}} {
    variable delay
    variable period
    set rise $sense::clock_rise
    set second [expr {$delay + $period}]
    set lines [list "settling steps: [lindex $cell 0] on stand-in receivers stepped before the sampling edge" \
        ".include $header" {*}[sense::receiver] ".include $netlist" ".option method=gear" \
        "vdd vdd 0 dc $vdd" "vdda vdda 0 dc $vdd" \
        [format "vclk clk 0 pulse(0 %g %g %g %g %g %g)" $vdd $delay $rise $rise [expr {$period / 2 - $rise}] $period]]
    foreach step [decision::steps] {
        lassign $step - tag from to lead
        lappend lines [format "Xrx_%s rx_%s r1_%s r2_%s r3_%s 0 toroid_rx_standin level=%d step=%d step_at=%g" \
            $tag $tag $tag $tag $tag $from [expr {$to - $from}] [expr {$second - $lead}]] \
            {*}[sense::bias nb_$tag nb_$tag vdd 0]
        foreach k {1 2 3} {
            lappend lines [sense::instance x_${tag}_$k $cell [dict create INP rx_$tag INN r${k}_$tag CLK clk \
                OUTP outp_${tag}_$k OUTN outn_${tag}_$k NB nb_$tag VDD vdda VSSA 0 VSUB 0]]
        }
    }

    # the source in series with INP sets the sign of the gain: in = rx + vin
    foreach level {1 4} {
        lappend lines "Xrx_q$level rx_q$level r1_q$level r2_q$level r3_q$level 0 toroid_rx_standin level=$level" \
            {*}[sense::bias nb_q$level nb_q$level vdd 0]
        foreach k {1 2 3} {
            lappend lines "vin_q${level}_$k in_q${level}_$k rx_q$level dc 0" \
                [sense::instance x_q${level}_$k $cell [dict create INP in_q${level}_$k INN r${k}_q$level CLK clk \
                    OUTP outp_q${level}_$k OUTN outn_q${level}_$k NB nb_q$level VDD vdda VSSA 0 VSUB 0]]
        }
    }

    # latch input of the amplifier next to the final level, or its own input
    # when the cell has no preamplifier
    lappend lines ".control" {*}[sense::print_settings [llength [decision::settle_vectors]]] "op" \
        "echo settle_reset_current \$&i(vdda)"
    foreach level {1 4} {
        set k [decision::nearest $level]
        if {[llength $nets]} {
            lappend lines "tf v(x_q${level}_$k.xp,x_q${level}_$k.xn) vin_q${level}_$k" \
                "echo settle_gain $level \$&transfer_function" "setplot op1"
        }
    }
    lappend lines "tran [expr {$max_step / 2}] [decision::settle_stop] 0 $max_step"
    foreach step [decision::steps] {
        lassign $step - tag from to
        set k [decision::nearest $to]
        if {[llength $nets]} {
            lappend lines "let lat_$tag = v(x_${tag}_$k.xp) - v(x_${tag}_$k.xn)"
        } else {
            lappend lines "let lat_$tag = v(rx_$tag) - v(r${k}_$tag)"
        }
        foreach k {1 2 3} {
            lappend lines "let d_${tag}_$k = v(outp_${tag}_$k) - v(outn_${tag}_$k)"
        }
    }
    foreach level {1 4} {
        set k [decision::nearest $level]
        if {[llength $nets]} {
            lappend lines "let lat_q$level = v(x_q${level}_$k.xp) - v(x_q${level}_$k.xn)"
        } else {
            lappend lines "let lat_q$level = v(rx_q$level) - v(r${k}_q$level)"
        }
    }
    lappend lines {*}[sense::table settle [decision::settle_vectors]] {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# {gains reset} of a settling log: the small-signal gain to the latch input
# at each final level, and the supply current of all amplifiers in reset
proc decision::settle_points {text} {
    set gains {}
    set reset ""
    foreach line [split [string map {"\r" ""} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            settle_gain {
                if {[llength $words] != 3 || [lindex $words 1] ni {1 4} || ![spice::finite [lindex $words 2]]} {
                    error "unreadable line '[string trim $line]'"
                }
                if {[dict exists $gains [lindex $words 1]]} {
                    error "the gain at level [lindex $words 1] is given twice"
                }
                dict set gains [lindex $words 1] [lindex $words 2]
            }
            settle_reset_current {
                if {[llength $words] != 2 || ![spice::finite [lindex $words 1]] || $reset ne ""} {
                    error "unreadable line '[string trim $line]'"
                }
                set reset [lindex $words 1]
            }
        }
    }
    if {$reset eq ""} {
        error "no supply current in reset in the settling log"
    }
    return [list $gains $reset]
}

# residual, half step, decisions and reference excursions of every step,
# and the amplifiers' supply current, as a dict
proc decision::settle_scores {tables text vdd latched} {
    set wave [sense::columns $tables settle [decision::settle_vectors]]
    set times [dict get $wave time]
    sense::reached $times [decision::settle_stop]
    lassign [sense::clock_edges $times [dict get $wave v(clk)] $vdd] rises
    if {[llength $rises] != 2} {
        error "the settling run holds [llength $rises] rising edges of CLK, not two"
    }
    lassign $rises first second
    set sample [expr {$second - $sense::clock_rise / 2.0}]
    lassign [decision::settle_points $text] gains reset
    foreach level {1 4} {
        if {!$latched} {
            dict set gains $level 1.0
        } elseif {![dict exists $gains $level]} {
            error "no gain at level $level in the settling log"
        } elseif {[dict get $gains $level] < 1.0} {
            error "the gain to the latch input at level $level is [dict get $gains $level], below 1"
        }
    }

    set scores {}
    set excursions {1 0.0 2 0.0 3 0.0}
    foreach step [decision::steps] {
        lassign $step name tag from to lead
        set k [decision::nearest $to]
        set at [expr {$sample + $sense::clock_rise / 2.0 - $lead}]
        set moved [expr {[sense::value_at $times [dict get $wave lat_$tag] $sample] - [sense::value_at $times [dict get $wave lat_q$to] $sample]}]
        set residual [expr {$moved / [dict get $gains $to] * ($from > $to ? 1 : -1)}]
        set half [expr {abs([sense::value_at $times [dict get $wave v(rx_q$to)] $sample] - [sense::value_at $times [dict get $wave v(r${k}_q$to)] $sample])}]

        set wrong {}
        foreach j {1 2 3} {
            set found [sense::first_decision $times [dict get $wave d_${tag}_$j] $vdd $second [lindex $times end]]
            if {![llength $found]} {
                error [format "step %s: amplifier %d did not decide after the edge at %.4f ns" $name $j [expr {$second * 1e9}]]
            }
            if {[lindex $found 1] != ($to > $j ? 1 : -1)} {
                lappend wrong $j
            }
        }
        foreach j {1 2 3} {
            set reference [dict get $wave v(r${j}_$tag)]
            set held [sense::value_at $times $reference $at]
            foreach time $times value $reference {
                if {$time >= $at && $time <= $sample} {
                    dict set excursions $j [expr {max([dict get $excursions $j], abs($value - $held))}]
                }
            }
        }
        dict set scores $name [dict create residual $residual half $half wrong $wrong gain [dict get $gains $to]]
    }

    # average over the cycle before the sampling edge, for three amplifiers
    set total 0.0
    set span 0.0
    set current [dict get $wave i(vdda)]
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        if {$t0 >= $first - $sense::clock_rise / 2.0 && $t1 <= $sample} {
            set total [expr {$total + ($t1 - $t0) * ([lindex $current $index-1] + [lindex $current $index]) / 2.0}]
            set span [expr {$span + $t1 - $t0}]
        }
    }
    # every receiver copy carries three amplifiers
    set copies [expr {[llength [decision::steps]] + 2}]
    set cycle [expr {-$total / $span / $copies}]
    return [dict create steps $scores excursions $excursions cycle $cycle reset [expr {-$reset / $copies}]]
}

proc decision::settle_report {scores} {
    variable share_ua
    dict for {name score} [dict get $scores steps] {
        puts [format "  step %s: residual %+.4f mV toward the old level, half step %.4f mV, gain to the latch %.3f" \
            $name [expr {[dict get $score residual] * 1e3}] [expr {[dict get $score half] * 1e3}] [dict get $score gain]]
        puts [format "settle_%s_residual_mv = %.4f" $name [expr {[dict get $score residual] * 1e3}]]
        puts [format "settle_%s_half_step_mv = %.4f" $name [expr {[dict get $score half] * 1e3}]]
        foreach j [dict get $score wrong] {
            puts "  step $name: amplifier $j decided the wrong way"
        }
        puts "settle_${name}_right = [expr {[llength [dict get $score wrong]] == 0}]"
    }
    dict for {k excursion} [dict get $scores excursions] {
        puts [format "settle_ref%d_excursion_mv = %.4f" $k [expr {$excursion * 1e3}]]
    }
    puts [format "  three amplifiers draw %.3f uA in reset and %.3f uA over a cycle, against %s uA in the energy table" \
        [expr {[dict get $scores reset] * 1e6}] [expr {[dict get $scores cycle] * 1e6}] $share_ua]
    puts [format "supply_reset_ua = %.4f" [expr {[dict get $scores reset] * 1e6}]]
    puts [format "supply_cycle_ua = %.4f" [expr {[dict get $scores cycle] * 1e6}]]
}

proc decision::report {cell tables vdd} {
    lassign [decision::delays $tables $vdd] delays thresholds
    puts "cell [lindex $cell 0]"
    foreach threshold $thresholds k {1 2 3} {
        puts [format "  threshold %d at %.4f mV" $k [expr {$threshold * 1e3}]]
    }
    dict for {name delay} $delays {
        puts [format "delay_%s_ns = %.4f" $name [expr {$delay * 1e9}]]
    }
    set worst [sense::worst $delays]
    puts "  slowest $worst"
    puts [format "delay_ns = %.4f" [expr {[dict get $delays $worst] * 1e9}]]
}

# --settle-log FILE scores a saved log of the settling steps; --log and it
# go together. --without-settle runs the delays alone, as the decision row
# needs, and leaves the settling steps to their own bench.
proc decision::main {argv} {
    variable max_step
    set steps 1
    set index [lsearch -exact $argv --without-settle]
    if {$index >= 0} {
        set steps 0
        set argv [lreplace $argv $index $index]
    }
    set settle ""
    set index [lsearch -exact $argv --settle-log]
    if {$index >= 0} {
        if {$index + 1 >= [llength $argv]} {
            error "--settle-log takes a file"
        }
        set settle [lindex $argv $index+1]
        set argv [lreplace $argv $index $index+1]
    }
    set options [sense::options $argv $max_step]
    if {$steps && ([dict get $options log] eq "") != ($settle eq "")} {
        error "--log and --settle-log are given together or not at all"
    }
    if {!$steps && $settle ne ""} {
        error "--settle-log and --without-settle exclude each other"
    }
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cell [sense::cell $netlist]
    set vdd [sense::supply]
    set nets [sense::latch_nets $cell $netlist]
    set text [sense::output $options decision [list decision::deck $cell [file normalize $netlist]]]
    set tables [sense::tables $text]
    decision::delays $tables $vdd
    if {!$steps} {
        decision::report $cell $tables $vdd
        return 0
    }

    if {$settle ne ""} {
        set text [spice::read_text $settle "ngspice log"]
    } else {
        lassign [spice::conditions decision] header - folder
        set text [spice::run [decision::settle_deck $cell [file normalize $netlist] $nets $header $vdd [dict get $options max_step]] $folder settle]
    }
    set scores [decision::settle_scores [sense::tables $text] $text $vdd [llength $nets]]
    decision::report $cell $tables $vdd
    decision::settle_report $scores
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {decision::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
