source [file join [file dirname [file normalize [info script]]] sense.tcl]

namespace eval kickback {
    variable levels {1 2 3 4}
    variable period 10e-9
    variable delay 2e-9
    variable cycles 2
    variable max_step 5e-12

    # RX must hold within this over the nanosecond before the first edge
    variable settle_window 1e-9
    variable settle_tolerance 0.1e-3
}

proc kickback::stop {} {
    variable delay
    variable period
    variable cycles
    return [expr {$delay + $cycles * $period}]
}

proc kickback::vectors {level} {
    set vectors [list v(clk) v(xl$level.rx)]
    foreach k {1 2 3} {
        lappend vectors v(xl$level.ref$k)
    }
    foreach k {1 2 3} {
        lappend vectors l${level}_d$k
    }
    return $vectors
}

# three amplifiers on the receiver at every level, one ideal clock for all
proc kickback::deck {cell netlist header vdd max_step {control {}}} {
    variable levels
    variable period
    variable delay
    set rise $sense::clock_rise
    set lines [list "kickback bench: three [lindex $cell 0] on the stand-in receiver at each level" \
        ".include $header" {*}[sense::receiver] ".include $netlist" ".option method=gear"]

    lappend lines ".subckt kick_level CLK VDD level=1" \
        "Xrx RX REF1 REF2 REF3 0 toroid_rx_standin level={level}" {*}[sense::bias nb NB VDD 0]
    foreach k {1 2 3} {
        # ammeters on the amplifier inputs
        lappend lines "Vin$k RX IN$k dc 0" [sense::instance X$k $cell \
            [dict create INP IN$k INN REF$k CLK CLK OUTP OUTP$k OUTN OUTN$k NB NB VDD VDD VSSA 0 VSUB 0]]
    }
    lappend lines ".ends kick_level"

    lappend lines "vdd vdd 0 dc $vdd" \
        [format "vclk clk 0 pulse(0 %g %g %g %g %g %g)" $vdd $delay $rise $rise [expr {$period / 2 - $rise}] $period]
    foreach level $levels {
        lappend lines "xl$level clk vdd kick_level level=$level"
    }

    lappend lines ".control" {*}[sense::print_settings [llength [kickback::vectors 1]]] \
        "tran [expr {$max_step / 2}] [kickback::stop] 0 $max_step"
    foreach level $levels {
        foreach k {1 2 3} {
            lappend lines "let l${level}_d$k = v(xl$level.outp$k) - v(xl$level.outn$k)"
        }
        lappend lines {*}[sense::table level$level [kickback::vectors $level]]
    }
    lappend lines {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# settled RX, largest excursion and the decisions of one level, as a dict
proc kickback::score_level {tables level vdd} {
    variable settle_window
    variable settle_tolerance
    variable cycles
    set wave [sense::columns $tables level$level [kickback::vectors $level]]
    set times [dict get $wave time]
    set clock [dict get $wave v(clk)]
    set rx [dict get $wave v(xl$level.rx)]
    sense::reached $times [kickback::stop]

    # settled value at the last sample before CLK leaves ground
    set start ""
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {[lindex $clock $index] > 0.001 * $vdd} {
            break
        }
        set start $index
    }
    if {$start eq ""} {
        error "CLK is not at ground at the start of the run"
    }
    if {$start == [llength $times] - 1} {
        error "CLK never leaves ground"
    }
    set begin [lindex $times $start]
    set settled [lindex $rx $start]
    if {$begin < $settle_window} {
        error [format "CLK leaves ground at %.4f ns, before RX has had %.1f ns to settle" [expr {$begin * 1e9}] [expr {$settle_window * 1e9}]]
    }
    set drift 0.0
    foreach time $times value $rx {
        if {$time >= $begin - $settle_window && $time <= $begin} {
            set drift [expr {max($drift, abs($value - $settled))}]
        }
    }
    if {$drift > $settle_tolerance} {
        error [format "RX moves %.4f mV in the %.1f ns before the first edge, so it has not settled" \
            [expr {$drift * 1e3}] [expr {$settle_window * 1e9}]]
    }

    set peak 0.0
    set peak_time $begin
    foreach time [lrange $times $start end] value [lrange $rx $start end] {
        if {abs($value - $settled) > abs($peak)} {
            set peak [expr {$value - $settled}]
            set peak_time $time
        }
    }
    set moved 0.0
    foreach k {1 2 3} {
        set reference [lrange [dict get $wave v(xl$level.ref$k)] $start end]
        set held [lindex $reference 0]
        foreach value $reference {
            set moved [expr {max($moved, abs($value - $held))}]
        }
    }

    # every rising edge should bring a decision before CLK falls; one the
    # wrong way, one that never comes and an amplifier that was not reset are
    # counted, not fatal, so that the kick of a broken latch is still measured
    lassign [sense::clock_edges $times $clock $vdd] rises falls
    if {[llength $rises] < $cycles} {
        error "the run holds [llength $rises] rising edges of CLK, not $cycles"
    }
    set margins {}
    set decided {}
    set wrong {}
    set failed {}
    foreach rise $rises {
        set fall [lindex $times end]
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        foreach k {1 2 3} {
            if {[catch {sense::first_decision $times [dict get $wave l${level}_d$k] $vdd $rise $fall} found]} {
                lappend failed [format "amplifier %d at the edge at %.4f ns: %s" $k [expr {$rise * 1e9}] $found]
                continue
            }
            if {![llength $found]} {
                lappend failed [format "amplifier %d at the edge at %.4f ns: OUTP - OUTN never reached half the supply between %.4f and %.4f ns" \
                    $k [expr {$rise * 1e9}] [expr {$rise * 1e9}] [expr {$fall * 1e9}]]
                continue
            }
            lassign $found time sign
            if {$sign != ($level > $k ? 1 : -1)} {
                lappend wrong [list $k $rise $time]
            }
            if {![dict exists $margins $k]} {
                set reference [dict get $wave v(xl$level.ref$k)]
                dict set margins $k [expr {[sense::value_at $times $rx $time] - [sense::value_at $times $reference $time]}]
                dict set decided $k $time
            }
        }
    }
    return [dict create settled $settled peak $peak peak_time $peak_time moved $moved margins $margins decided $decided wrong $wrong failed $failed]
}

proc kickback::report {cell tables vdd} {
    variable levels
    set scores {}
    set problems {}
    foreach level $levels {
        if {[catch {kickback::score_level $tables $level $vdd} score]} {
            lappend problems "level $level: $score"
        } else {
            dict set scores $level $score
        }
    }
    if {[llength $problems]} {
        error [join $problems "\n"]
    }

    puts "cell [lindex $cell 0]"
    set peaks {}
    set misses 0
    set failures 0
    dict for {level score} $scores {
        set peak [dict get $score peak]
        puts [format "  level %d: RX settled at %.4f mV, largest excursion %+.4f mV at %.4f ns, references move up to %.4f mV" \
            $level [expr {[dict get $score settled] * 1e3}] [expr {$peak * 1e3}] [expr {[dict get $score peak_time] * 1e9}] \
            [expr {[dict get $score moved] * 1e3}]]
        puts [format "peak_l%d_mv = %.4f" $level [expr {abs($peak) * 1e3}]]
        dict for {k margin} [dict get $score margins] {
            puts [format "  amplifier %d decided at %.4f ns" $k [expr {[dict get $score decided $k] * 1e9}]]
            puts [format "rx_ref%d_l%d_mv = %.4f" $k $level [expr {$margin * 1e3}]]
        }
        foreach miss [dict get $score wrong] {
            lassign $miss k edge time
            puts [format "  amplifier %d decided the wrong way at %.4f ns, after the edge at %.4f ns" \
                $k [expr {$time * 1e9}] [expr {$edge * 1e9}]]
            incr misses
        }
        foreach failure [dict get $score failed] {
            puts "  level $level: $failure"
            incr failures
        }
        dict set peaks $level [expr {abs($peak)}]
    }
    puts "wrong_decisions = $misses"
    puts "failed_decisions = $failures"
    set worst [sense::worst $peaks]
    puts "  worst at level $worst"
    puts [format "peak_mv = %.4f" [expr {[dict get $peaks $worst] * 1e3}]]
}

proc kickback::main {argv} {
    variable max_step
    set options [sense::options $argv $max_step]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cell [sense::cell $netlist]
    set vdd [sense::supply]
    set text [sense::output $options kickback [list kickback::deck $cell [file normalize $netlist]]]
    kickback::report $cell [sense::tables $text] $vdd
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kickback::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
