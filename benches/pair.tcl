lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require toroid::plan
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval pair {
    variable ports {GA GB DA DB}
    variable frequency 1e6
}

# difference of two values in percent of their mean
proc pair::mismatch_pct {a b} {
    foreach value [list $a $b] {
        if {![spice::finite $value] || $value <= 0} {
            error "capacitance '$value' is not a positive number"
        }
    }
    return [expr {200.0 * abs($a - $b) / ($a + $b)}]
}

# worse of the gate and drain mismatch, from a dict of GA GB DA DB
proc pair::cap_mismatch_pct {caps} {
    foreach port $pair::ports {
        if {![dict exists $caps $port]} {
            error "no capacitance of $port"
        }
    }
    set gate [pair::mismatch_pct [dict get $caps GA] [dict get $caps GB]]
    set drain [pair::mismatch_pct [dict get $caps DA] [dict get $caps DB]]
    return [expr {max($gate, $drain)}]
}

# {name polarity ports} of every cell, each checked against its case
proc pair::cells {netlist folder} {
    set cells {}
    foreach {name ports} [spice::subckts $netlist] {
        set path [file join $folder $name.case]
        if {![file exists $path]} {
            error "cell $name of $netlist has no case in $folder"
        }
        set params [toroid::read_case $path]
        if {[dict get $params generator] ne "ccpair"} {
            error "cell $name is not a pair (generator [dict get $params generator])"
        }
        foreach port [concat $pair::ports S B] {
            if {$port ni $ports} {
                error "cell $name has no port $port"
            }
        }
        set info [toroid::device_info $params]
        lappend cells [list $name [dict get $info polarity] $ports]
    }
    if {![llength $cells]} {
        error "netlist $netlist defines no cell"
    }
    return $cells
}

# one instance per measured port, each with its own AC source
proc pair::deck {cells header netlist vdd {circuit {}} {control {}}} {
    variable frequency
    set lines [list "pair bench: gate and drain capacitance of matched pairs" \
        ".include $header" ".include $netlist" ".option method=gear" \
        "vmid mid 0 dc [expr {$vdd / 2.0}]" "vhigh high 0 dc $vdd"]
    set measures {}
    set index 0
    foreach cell $cells {
        lassign $cell name polarity ports
        set rail [expr {$polarity eq "p" ? "high" : "0"}]

        # gates fully on, so every corner measures the channel too
        set gate [expr {$polarity eq "p" ? "0" : "high"}]
        set levels [dict create 0 0 high $vdd mid [expr {$vdd / 2.0}]]
        foreach port $pair::ports {
            incr index
            set node n$index
            set nodes {}
            foreach pin $ports {
                set bias [expr {$pin in {S B} ? $rail : ($pin in {GA GB} ? $gate : "mid")}]
                if {$pin eq $port} {
                    set level [dict get $levels $bias]
                    set bias $node
                }
                lappend nodes $bias
            }
            lappend lines "v$index $node 0 dc $level ac 1" "x$index $nodes $name"
            lappend measures "let c$index = abs(imag(i(v$index))) / (2 * pi * $frequency)" \
                "echo pair_cap $name $port \$&c$index"
        }
    }
    lappend lines {*}$circuit ".control" "set num_threads=1" \
        "ac lin 1 $frequency $frequency" {*}$measures {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

proc pair::simulate {deck folder} {
    return [spice::run $deck $folder pair]
}

# {cell {port value ...} ...} from the echo lines of a log
proc pair::parse {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*pair_cap\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name port value]} {
            dict set found $name $port $value
        }
    }
    return $found
}

# print every cell's figure, return the number of cells without one
proc pair::report {cells found} {
    set failures 0
    foreach cell $cells {
        set name [lindex $cell 0]
        if {![dict exists $found $name]} {
            puts stderr "error: no capacitance of $name in the ngspice output"
            incr failures
            continue
        }
        set caps [dict get $found $name]
        if {[catch {pair::cap_mismatch_pct $caps} percent]} {
            puts stderr "error: $name: $percent"
            incr failures
            continue
        }
        set femto {}
        foreach port $pair::ports {
            lappend femto $port [format %.3f [expr {[dict get $caps $port] * 1e15}]]
        }
        puts "cell $name"
        puts "  fF $femto"
        puts "cap_mismatch_pct = [format %.4f $percent]"
    }
    return $failures
}

proc pair::main {argv} {
    lassign [spice::options $argv] cases log
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cells [pair::cells $netlist $cases]

    # a saved log is scored again without running ngspice
    if {$log ne ""} {
        set text [spice::read_text $log "ngspice log"]
    } else {
        lassign [spice::conditions pair] header vdd folder
        set deck [pair::deck $cells $header [file normalize $netlist] $vdd]
        set text [pair::simulate $deck $folder]
    }
    return [expr {[pair::report $cells [pair::parse $text]] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pair::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
