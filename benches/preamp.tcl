source [file join [file dirname [file normalize [info script]]] sense.tcl]

namespace eval preamp {
    variable amplifiers {1 2 3}
    variable start 1e6
    variable stop 1e11
}

# three amplifiers with their inputs split about the three references and
# CLK low, so the latch in reset is the preamplifier's load
proc preamp::deck {cell netlist header vdd} {
    variable amplifiers
    variable start
    variable stop
    set lines [list "preamp bench: gain and pole of [lindex $cell 0] at the threshold common modes" \
        ".include $header" {*}[sense::receiver] ".include $netlist" \
        "vdd vdd 0 dc $vdd" "vclk clk 0 dc 0" "Xrx rx ref1 ref2 ref3 0 toroid_rx_standin level=1"]
    foreach k $amplifiers {
        lappend lines "Ecm$k cm$k 0 ref$k 0 1" "vpos$k inp$k cm$k dc 0 ac 0.5" "vneg$k cm$k inn$k dc 0 ac 0.5" \
            {*}[sense::bias nb$k nb$k vdd 0] [sense::instance xsa$k $cell \
                [dict create INP inp$k INN inn$k CLK clk OUTP outp$k OUTN outn$k NB nb$k VDD vdd VSSA 0 VSUB 0]]
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach k $amplifiers {
        lappend lines "echo preamp_cm $k \$&v(xsa$k.xp) \$&v(xsa$k.xn) \$&v(ref$k)"
    }
    lappend lines "ac dec 40 $start $stop"
    foreach k $amplifiers {
        lappend lines "let gain$k = mag(v(xsa$k.xp) - v(xsa$k.xn))" "meas ac low$k find gain$k at=$start" \
            "let corner$k = low$k / sqrt(2)" "meas ac pole$k when gain$k=corner$k fall=1" \
            "echo preamp_ac $k \$&low$k \$&pole$k"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# {k {cm {xp xn ref} ac {gain pole}}} of a log; a marked line that cannot be
# read voids the log
proc preamp::parse {text} {
    variable amplifiers
    set found {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {preamp_cm preamp_ac}} {
            continue
        }
        set size [expr {$kind eq "preamp_cm" ? 5 : 4}]
        set k [lindex $words 1]
        if {[llength $words] != $size || $k ni $amplifiers} {
            error "unreadable line '[string trim $line]'"
        }
        foreach value [lrange $words 2 end] {
            if {![spice::finite $value]} {
                error "sa$k: '$value' is not a number"
            }
        }
        set part [expr {$kind eq "preamp_cm" ? "cm" : "ac"}]
        if {[dict exists $found $k $part]} {
            error "sa$k: $kind is given twice"
        }
        dict set found $k $part [lrange $words 2 end]
    }
    return $found
}

# print each amplifier's gain, time constant and output common mode, and the
# lowest gain and slowest time constant
proc preamp::report {found} {
    variable amplifiers
    variable start
    set rows {}
    foreach k $amplifiers {
        foreach part {cm ac} {
            if {![dict exists $found $k $part]} {
                error "sa$k: no [dict get {cm {operating point} ac {AC result}} $part] in the ngspice output"
            }
        }
        lassign [dict get $found $k ac] gain pole
        if {$gain <= 0} {
            error "sa$k: the gain is $gain"
        }
        if {$pole <= $start} {
            error "sa$k: the -3 dB frequency $pole Hz lies at or below the sweep's start"
        }
        dict set rows $k [list {*}[dict get $found $k cm] $gain [expr {1e9 / (2 * acos(-1) * $pole)}]]
    }

    set losses {}
    set taus {}
    dict for {k row} $rows {
        lassign $row xp xn ref gain tau
        puts [format "  sa%d at %.2f mV common mode: outputs at %.4f and %.4f V" $k [expr {$ref * 1e3}] $xp $xn]
        puts [format "gain_sa%d = %.4f" $k $gain]
        puts [format "tau_sa%d_ns = %.4f" $k $tau]
        puts [format "cm_sa%d_v = %.4f" $k [expr {($xp + $xn) / 2.0}]]
        dict set losses $k [expr {-$gain}]
        dict set taus $k $tau
    }
    puts [format "gain_min = %.4f" [expr {-[dict get $losses [sense::worst $losses]]}]]
    puts [format "tau_max_ns = %.4f" [dict get $taus [sense::worst $taus]]]
}

proc preamp::main {argv} {
    set options [sense::options $argv 1e-12]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cell [sense::cell $netlist]
    if {![llength [sense::latch_nets $cell $netlist]]} {
        error "[lindex $cell 0] has no nets XP and XN between a preamplifier and a latch"
    }
    set vdd [sense::supply]
    if {[dict get $options log] ne ""} {
        set text [spice::read_text [dict get $options log] "ngspice log"]
    } else {
        lassign [spice::conditions preamp] header - folder
        set text [spice::run [preamp::deck $cell [file normalize $netlist] $header $vdd] $folder preamp]
    }
    preamp::report [preamp::parse $text]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {preamp::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
