source [file join [file dirname [file normalize [info script]]] sense.tcl]

namespace eval decision {
    variable overdrive 0.01
    variable delay 1e-9
    variable window 6e-9
    variable max_step 5e-12
    variable cases {1 above 1 below 2 above 2 below 3 above 3 below}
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
                OUTP outp_$name OUTN outn_$name NB nb_$name VDD vdd VSSA 0]]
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

proc decision::main {argv} {
    variable max_step
    set options [sense::options $argv $max_step]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cell [sense::cell $netlist]
    set vdd [sense::supply]
    set text [sense::output $options decision [list decision::deck $cell [file normalize $netlist]]]
    decision::report $cell [sense::tables $text] $vdd
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {decision::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
