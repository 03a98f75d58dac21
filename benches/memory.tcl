source [file join [file dirname [file normalize [info script]]] offset.tcl]

namespace eval memory {
    variable amplifiers {1 2 3}
    variable signs {positive negative}

    # inputs in mV of INP - INN, the full scale beyond the lane's largest
    # input (L4 against threshold 1, about 190 mV)
    variable full_scale 250.0
    # the extracted amplifier trips up to about 30 mV off centre after a
    # full-scale decision at the slow corners, so the window is twice that
    variable window 64.0
    variable bisections 9

    # the lane's 100 MHz clock, with the input moving to the probe 7.5 ns
    # before the second rising edge, as after a launch. CLK then stays high,
    # because a probe near the trip can take several nanoseconds to decide
    # at ss, -20 C.
    variable edge 0.2e-9
    variable period 10e-9
    variable settle 7.5e-9
    variable wait 6e-9

    # doubling the step from 10 ps moved trips by up to 0.125 mV at
    # ss_cold_low, 0.06 mV at ff_hot_high and not at all at tt, which is
    # within half the resolution
    variable max_step 20e-12
}

proc memory::resolution {} {
    variable window
    variable bisections
    return [expr {2.0 * $window / 2 ** $bisections}]
}

proc memory::fall {} {
    variable edge
    variable period
    return [expr {$edge + $period / 2}]
}

proc memory::second {} {
    variable edge
    variable period
    return [expr {$edge + $period}]
}

proc memory::stop {} {
    variable wait
    return [expr {[memory::second] + $sense::clock_rise + $wait}]
}

proc memory::label {k sign} {
    return [string index $sign 0]$k
}

proc memory::labels {} {
    variable amplifiers
    variable signs
    set found {}
    foreach sign $signs {
        foreach k $amplifiers {
            lappend found $k $sign [memory::label $k $sign]
        }
    }
    return $found
}

# one trial: a full-scale decision, a reset, then every amplifier at its own
# probe on the second rising edge, read at the end of the run
proc memory::trial {max_step} {
    set lines {}
    foreach {k sign name} [memory::labels] {
        lappend lines "let half_$name = vd_$name / 2000" "alter vprobe_$name dc = half_$name"
    }
    lappend lines [format "tran %g %g 0 %g" [expr {4 * $max_step}] [memory::stop] $max_step]
    lappend lines "let reached = time\[length(time) - 1\]"
    foreach {k sign name} [memory::labels] {
        lappend lines "let split_$name = v(outp_$name) - v(outn_$name)" \
            [format "meas tran first_%s find split_%s at=%g" $name $name [memory::fall]] \
            [format "meas tran reset_%s find split_%s at=%g" $name $name [memory::second]] \
            "let last_$name = split_$name\[length(split_$name) - 1\]"
    }

    # as in the offset bench, results move to the const plot and the trial
    # plot is dropped
    lappend lines {set trial = $curplot} "setplot const" {let reached = {$trial}.reached}
    foreach {k sign name} [memory::labels] {
        lappend lines "let split_$name = {\$trial}.last_$name" "let first_$name = {\$trial}.first_$name" \
            "let reset_$name = {\$trial}.reset_$name" \
            "echo memory_trial $k $sign \$&vd_$name \$&first_$name \$&reset_$name \$&split_$name \$&reached"
    }
    lappend lines {destroy $trial}
    return $lines
}

proc memory::search {max_step} {
    variable window
    variable bisections
    set lines {}
    foreach {k sign name} [memory::labels] {
        lappend lines "let lo_$name = [expr {-$window}]" "let hi_$name = $window"
    }
    lappend lines "repeat $bisections"
    foreach {k sign name} [memory::labels] {
        lappend lines "let vd_$name = (lo_$name + hi_$name) / 2"
    }
    lappend lines {*}[memory::trial $max_step]
    foreach {k sign name} [memory::labels] {
        lappend lines "if split_$name > 0" "let hi_$name = vd_$name" "else" "let lo_$name = vd_$name" "end"
    }
    lappend lines "end"
    return $lines
}

# the offset bench's three amplifiers and inputs, twice: one set decides a
# full-scale positive input first, the other a negative one
proc memory::deck {cell netlist header vdd max_step} {
    variable amplifiers
    variable full_scale
    variable edge
    variable settle
    set rise $sense::clock_rise
    set switch [expr {[memory::second] - $settle}]
    set lines [list "memory bench: trip points of [lindex $cell 0] after a full-scale decision of either sign" \
        ".include $header" {*}[sense::receiver] ".include $netlist" ".option method=gear noinit" \
        "vdd vdd 0 dc $vdd" \
        [format "vclk clk 0 pwl(0 0 %g 0 %g %g %g %g %g 0 %g 0 %g %g)" $edge [expr {$edge + $rise}] $vdd \
            [memory::fall] $vdd [expr {[memory::fall] + $rise}] [memory::second] [expr {[memory::second] + $rise}] $vdd] \
        [format "vselect select 0 pwl(0 1 %g 1 %g 0)" $switch [expr {$switch + 100e-12}]] \
        "Xrx rx ref1 ref2 ref3 0 toroid_rx_standin level=1" \
        "vfirst_positive first_positive 0 dc [expr {$full_scale / 2000}]" \
        "vfirst_negative first_negative 0 dc [expr {-$full_scale / 2000}]"]
    foreach k $amplifiers {
        lappend lines "Ecm$k cm$k 0 ref$k 0 1"
    }

    # each side of the input holds half the full scale, then half the probe
    foreach {k sign name} [memory::labels] {
        set half "v(select) * v(first_$sign) + (1 - v(select)) * v(probe_$name)"
        lappend lines "vprobe_$name probe_$name 0 dc 0" "Bpos_$name inp_$name cm$k v = $half" \
            "Bneg_$name cm$k inn_$name v = $half" {*}[sense::bias nb_$name nb_$name vdd 0] \
            [sense::instance xsa_$name $cell [dict create INP inp_$name INN inn_$name CLK clk \
                OUTP outp_$name OUTN outn_$name NB nb_$name VDD vdd VSSA 0 VSUB 0]]
    }

    set saved {}
    foreach {k sign name} [memory::labels] {
        lappend saved outp_$name outn_$name
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach k $amplifiers {
        lappend lines "echo memory_ref $k \$&v(ref$k)"
    }
    lappend lines "setplot const" "save $saved" {*}[memory::search $max_step] ".endc" ".end"
    return "[join $lines \n]\n"
}

# {refs {k volts} trials {k {sign {{probe first reset split reached} ...}}}}
# of a log; a marked line that cannot be read voids the whole log
proc memory::parse {text} {
    variable amplifiers
    variable signs
    set refs {}
    set trials {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            memory_ref {
                set refs [offset::reference $refs $words $line]
            }
            memory_trial {
                if {[llength $words] != 8 || [lindex $words 1] ni $amplifiers || [lindex $words 2] ni $signs} {
                    error "unreadable line '[string trim $line]'"
                }
                lassign $words - k sign probe first reset split reached
                foreach what {probe first reset split reached} {
                    if {![spice::finite [set $what]]} {
                        error "sa$k: the $what of a trial after a $sign decision is not a number: '[set $what]'"
                    }
                }
                set done [expr {[dict exists $trials $k $sign] ? [dict get $trials $k $sign] : {}}]
                dict set trials $k $sign [linsert $done end [list $probe $first $reset $split $reached]]
            }
        }
    }
    return [dict create refs $refs trials $trials]
}

# trip point in mV after decisions of one sign, every trial checked
proc memory::trip {trials sign vdd} {
    variable window
    set half [expr {$vdd / 2.0}]
    set stop [memory::stop]
    set wanted [expr {$sign eq "positive" ? 1 : -1}]
    set decided {}
    set on_trip {}
    foreach trial $trials {
        lassign $trial probe first reset split reached
        set at "the trial at $probe mV after a $sign decision"
        if {abs($reached - $stop) > 1e-4 * $stop} {
            error [format "%s ends at %.4f ns, not at %.4f ns" $at [expr {$reached * 1e9}] [expr {$stop * 1e9}]]
        }
        if {$wanted * $first < $half} {
            error "$at: the full-scale decision before it gave OUTP - OUTN of $first V, not $sign beyond half the supply"
        }
        if {abs($reset) >= $half} {
            error "$at: OUTP - OUTN is $reset V at the second rising edge, so the outputs were not reset"
        }
        if {abs($split) > 1.5 * $vdd} {
            error "$at gave OUTP - OUTN of $split V, beyond the supply"
        }
        if {abs($split) < $offset::sign_floor} {
            lappend on_trip $probe
        } else {
            lappend decided [list $probe $split]
        }
    }

    # as in the offset bench, a slow trial counts by its sign and one still
    # within the floor lies on the trip
    lassign [offset::sides $decided] lo hi
    if {[llength $on_trip]} {
        foreach probe $on_trip {
            if {$probe <= $lo || $probe >= $hi} {
                error "the trial at $probe mV after a $sign decision did not decide, but the trip lies between $lo and $hi mV"
            }
        }
        return [expr {[tcl::mathop::+ {*}$on_trip] / [llength $on_trip]}]
    }
    if {$hi == Inf} {
        error "no trial after a $sign decision gave INP > INN, so the trip lies near or above +$window mV"
    }
    if {$lo == -Inf} {
        error "no trial after a $sign decision gave INP < INN, so the trip lies near or below -$window mV"
    }
    if {$lo >= $hi} {
        error "the decisions after a $sign decision are not monotonic: INP < INN at $lo mV, INP > INN at $hi mV"
    }
    if {$hi - $lo > 1.01 * [memory::resolution]} {
        error [format "the search after a %s decision ended with a bracket of %.4f mV, wider than %.4f mV" \
            $sign [expr {$hi - $lo}] [memory::resolution]]
    }
    return [expr {($lo + $hi) / 2.0}]
}

# print every amplifier's figures, return the number without them
proc memory::report {found vdd} {
    variable amplifiers
    variable signs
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
        set trips {}
        set count 0
        foreach sign $signs {
            if {![dict exists $trials $k $sign]} {
                puts stderr "error: sa$k: no trial after a $sign decision in the ngspice output"
                break
            }
            if {[catch {memory::trip [dict get $trials $k $sign] $sign $vdd} trip]} {
                puts stderr "error: sa$k: $trip"
                break
            }
            dict set trips $sign $trip
            incr count [llength [dict get $trials $k $sign]]
        }
        if {[dict size $trips] != [llength $signs]} {
            incr failures
            continue
        }
        set positive [dict get $trips positive]
        set negative [dict get $trips negative]
        set shift [expr {$positive - $negative}]
        puts [format "sa%d at %.2f mV common mode, trip after a positive decision %.4f mV, after a negative one %.4f mV, %d trials" \
            $k [expr {1000.0 * $ref}] $positive $negative $count]
        puts [format "sa%d_after_positive_mv = %.4f" $k $positive]
        puts [format "sa%d_after_negative_mv = %.4f" $k $negative]
        puts [format "sa%d_shift_signed_mv = %.4f" $k $shift]
        puts [format "shift_mv = %.4f" [expr {abs($shift)}]]
    }
    return $failures
}

proc memory::main {argv} {
    variable max_step
    set options [sense::options $argv $max_step]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cell [sense::cell $netlist]
    set vdd [sense::supply]
    set text [sense::output $options memory [list memory::deck $cell [file normalize $netlist]]]
    return [expr {[memory::report [memory::parse $text] $vdd] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {memory::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
