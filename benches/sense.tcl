source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval sense {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ports {INP INN CLK OUTP OUTN NB VDD VSSA VSUB}
    variable bias_current 12e-6
    variable clock_rise 50e-12
}

# --log FILE and --max-step SECONDS, as a dict with the bench's own default step
proc sense::options {argv max_step} {
    if {[llength $argv] % 2} {
        error "options take a value each: $argv"
    }
    set options [dict create log "" max_step $max_step]
    foreach {option value} $argv {
        switch -- $option {
            --log { dict set options log $value }
            --max-step {
                if {![spice::finite $value] || $value <= 0 || $value > 1e-9} {
                    error "--max-step takes a step in seconds up to 1e-9: $value"
                }
                dict set options max_step $value
            }
            default { error "unknown option $option (allowed: --log FILE, --max-step SECONDS)" }
        }
    }
    return $options
}

# the corner's supply, which a saved log is scored at too
proc sense::supply {} {
    set vdd [spice::setting SIGNOFF_VDD]
    if {![spice::finite $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a supply voltage: $vdd"
    }
    return $vdd
}

# {name ports} of every subcircuit, continuation lines joined
proc sense::subckts {path} {
    set text [string map {"\r" ""} [spice::read_text $path netlist]]
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set pins {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                lappend pins [string toupper $word]
            }
            lappend found $name $pins
        }
    }
    return $found
}

# the one subcircuit of a netlist with exactly the amplifier's ports
proc sense::cell {netlist} {
    variable ports
    set found {}
    foreach {name pins} [sense::subckts $netlist] {
        if {[lsort $pins] eq [lsort $ports]} {
            lappend found $name $pins
        }
    }
    if {![llength $found]} {
        error "netlist $netlist defines no subcircuit with the ports $ports"
    }
    if {[llength $found] > 2} {
        error "netlist $netlist defines [expr {[llength $found] / 2}] amplifiers ([join [dict keys $found] {, }]), so the bench cannot tell which to measure"
    }
    return $found
}

# the nets between a cell's preamplifier and its latch, when it has both
proc sense::latch_nets {cell netlist} {
    set name [lindex $cell 0]
    set text [string map {"\r" ""} [spice::read_text $netlist netlist]]
    regsub -all {\n\+} $text " " text
    set inside 0
    set nets {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]} {
            set inside [expr {$found eq $name}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {$inside} {
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string toupper $word] in {XP XN}} {
                    dict set nets [string toupper $word] 1
                }
            }
        }
    }
    return [expr {[dict size $nets] == 2 ? {xp xn} : {}}]
}

proc sense::instance {label cell map} {
    lassign $cell name pins
    set nodes {}
    foreach pin $pins {
        lappend nodes [dict get $map $pin]
    }
    return "$label [join $nodes] $name"
}

# include lines of the stand-in receiver and the extracted wire it uses
proc sense::receiver {} {
    variable root
    set wire [file join $root build extracted shield_m3_lane.spice]
    set receiver [file join $root benches receiver.sp]
    if {![file readable $wire]} {
        error "$wire cannot be read (make build/extracted/shield_m3_lane.spice)"
    }
    if {![file readable $receiver]} {
        error "$receiver cannot be read"
    }
    return [list ".include $wire" ".include $receiver"]
}

# the tail bias line NB, an lvt diode on an ideal current; W 8 um keeps its
# overdrive, and so the tail's, low enough for 100 mV of saturation margin
proc sense::bias {label node supply ground} {
    variable bias_current
    return [list "I$label $supply $node dc $bias_current" \
        "X$label $node $node $ground $ground sky130_fd_pr__nfet_01v8_lvt w=8 l=1"]
}

# control lines that print named waveforms as one table under a marker
proc sense::table {name vectors} {
    return [list "echo table $name" "print [join $vectors]"]
}

proc sense::print_settings {columns} {
    return [list "set width=[expr {16 * ($columns + 2) + 8}]" "set nobreak" "set numdgt=8"]
}

# {name {columns rows}} of every table in a log. A row must carry the next
# index and a number in every column, and the first other line ends the
# table, so a cut or garbled table fails.
proc sense::tables {text} {
    set found {}
    set name ""
    set columns {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        if {[regexp {^\s*table\s+(\S+)\s*$} $line -> marker]} {
            if {[dict exists $found $marker]} {
                error "table $marker is given twice"
            }
            set name $marker
            set columns {}
            dict set found $name [list {} {}]
            continue
        }
        if {$name eq ""} {
            continue
        }
        if {![llength $columns]} {
            if {[regexp {^\s*Index\s+(.*)$} $line -> heads]} {
                set columns [string tolower [regexp -all -inline {\S+} $heads]]
                dict set found $name [list $columns {}]
            }
            continue
        }
        lassign [dict get $found $name] columns rows
        if {![regexp {^\s*(\d+)\s} $line -> index]} {
            if {[llength $rows]} {
                set name ""
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns] + 1} {
            error "table $name: row $index has [expr {[llength $words] - 1}] values, not [llength $columns]"
        }
        if {$index != [llength $rows]} {
            error "table $name: row $index follows row [expr {[llength $rows] - 1}]"
        }
        set values [lrange $words 1 end]
        foreach value $values {
            if {![spice::finite $value]} {
                error "table $name: row $index holds '$value', not a number"
            }
        }
        lappend rows $values
        dict set found $name [list $columns $rows]
    }
    return $found
}

# {time values} of the columns asked for, from one table
proc sense::columns {tables name wanted} {
    if {![dict exists $tables $name]} {
        error "no table $name in the ngspice output"
    }
    lassign [dict get $tables $name] columns rows
    if {![llength $columns]} {
        error "table $name has no column heads"
    }
    if {[llength $rows] < 2} {
        error "table $name has [llength $rows] rows"
    }
    set found {}
    foreach column [concat time $wanted] {
        set index [lsearch -exact $columns [string tolower $column]]
        if {$index < 0} {
            error "table $name has no column $column"
        }
        dict set found $column [lmap row $rows {lindex $row $index}]
    }
    set previous -Inf
    foreach time [dict get $found time] {
        if {$time < $previous} {
            error "table $name: time runs backwards at $time s"
        }
        set previous $time
    }
    return $found
}

# the run must reach its stop time, or ngspice gave up part way
proc sense::reached {times stop} {
    set last [lindex $times end]
    if {$last < $stop * (1.0 - 1e-6)} {
        error [format "the run ends at %.4f ns, not at %.4f ns" [expr {$last * 1e9}] [expr {$stop * 1e9}]]
    }
}

proc sense::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "no value at $time s, outside the run"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 == $t0} {
        return [lindex $values $high]
    }
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# times at which a waveform passes a level upward (rise) or downward (fall)
proc sense::crossings {times values level direction} {
    set found {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# {rises falls} of CLK at half supply; CLK must swing from ground to the supply
proc sense::clock_edges {times clock vdd} {
    set high [tcl::mathfunc::max {*}$clock]
    set low [tcl::mathfunc::min {*}$clock]
    if {abs($high - $vdd) > 0.01 * $vdd || abs($low) > 0.01 * $vdd} {
        error [format "CLK swings from %.4f to %.4f V, not from 0 to the %.4f V supply" $low $high $vdd]
    }
    return [list [sense::crossings $times $clock [expr {$vdd / 2.0}] rise] \
        [sense::crossings $times $clock [expr {$vdd / 2.0}] fall]]
}

# {time sign} at which OUTP - OUTN first reaches half the supply either way
# after start and before stop, or nothing; the outputs must be reset at the
# start
proc sense::first_decision {times difference vdd start stop} {
    set half [expr {$vdd / 2.0}]
    set before [sense::value_at $times $difference $start]
    if {abs($before) >= $half} {
        error [format "OUTP - OUTN is %.4f V at the edge at %.4f ns, so the outputs were not reset" $before [expr {$start * 1e9}]]
    }
    set t0 $start
    set v0 $before
    for {set index 0} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 <= $start} {
            continue
        }
        if {$t1 > $stop} {
            break
        }
        set v1 [lindex $difference $index]
        if {abs($v1) >= $half} {
            set sign [expr {$v1 > 0 ? 1 : -1}]
            set level [expr {$sign * $half}]
            return [list [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}] $sign]
        }
        set t0 $t1
        set v0 $v1
    }
    return {}
}

# time at which OUTP - OUTN first reaches half the supply with the wanted
# sign (+1 or -1); reaching the other sign first is a wrong decision
proc sense::decision {times difference vdd sign start stop} {
    set found [sense::first_decision $times $difference $vdd $start $stop]
    if {![llength $found]} {
        error [format "OUTP - OUTN never reached %+.4f V between %.4f and %.4f ns" [expr {$sign * $vdd / 2.0}] \
            [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    lassign $found time reached
    if {$reached != $sign} {
        error [format "OUTP - OUTN reached %+.4f V first, at %.4f ns, the wrong way" [expr {$reached * $vdd / 2.0}] [expr {$time * 1e9}]]
    }
    return $time
}

# key of the largest value of a dict
proc sense::worst {values} {
    set worst ""
    dict for {key value} $values {
        if {$worst eq "" || $value > [dict get $values $worst]} {
            set worst $key
        }
    }
    if {$worst eq ""} {
        error "no value to take the worst of"
    }
    return $worst
}

# ngspice output: a saved log, or a run of the deck that make gives
proc sense::output {options name make} {
    if {[dict get $options log] ne ""} {
        return [spice::read_text [dict get $options log] "ngspice log"]
    }
    lassign [spice::conditions $name] header vdd folder
    set deck [{*}$make $header $vdd [dict get $options max_step]]
    return [spice::run $deck $folder $name]
}
