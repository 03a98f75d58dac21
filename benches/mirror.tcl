lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require toroid::plan
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval mirror {
    variable step 0.005
    variable off_limit_pct 0.1
    variable compliance_pct 1.0
    # the bias cell's IREF, which sets the amplifier's tail
    variable amplifier_bias 12e-6
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc mirror::positive {params key} {
    set value [toroid::number $params $key]
    if {$value <= 0} {
        error "$key must be positive: $value"
    }
    return $value
}

# bench conditions of one mirror cell, from its case
proc mirror::cell {name ports folder} {
    set path [file join $folder $name.case]
    if {![file exists $path]} {
        error "cell $name has no case in $folder"
    }
    set params [toroid::read_case $path]
    if {[dict get $params generator] ne "mirror"} {
        error "cell $name is not a mirror (generator [dict get $params generator])"
    }
    toroid::mirror_plan $params
    set wanted [toroid::mirror_ports $params]
    if {$ports ne $wanted} {
        error "cell $name has ports {$ports}, its case gives {$wanted}"
    }

    set info [toroid::device_info $params]
    set current [expr {[mirror::positive $params current] * 1e-6}]
    set low [toroid::number $params output_low]
    set high [toroid::number $params output_high]
    if {$low < 0 || $high <= $low} {
        error "cell $name: output_low and output_high must rise from 0 or more: $low $high"
    }
    if {![dict exists $params output_from] || [dict get $params output_from] ni {vss vdd}} {
        error "cell $name: output_from must be vss or vdd"
    }
    set steered [dict get $params steered]
    set regulated [expr {[dict exists $params regulated] ? [dict get $params regulated] : 0}]
    if {$regulated && [dict get $info polarity] ne "p"} {
        error "cell $name: the bench holds a regulated reference of a PMOS mirror only"
    }

    # rail-driven cascodes need the regulated reference; with a diode the
    # cascode gates are driven between the mirror's rail and the bias VC
    set shift 0.0
    if {!($steered && $regulated)} {
        set shift [mirror::positive $params cascode_shift]
    }
    set branches {}
    foreach port $wanted {
        if {[regexp {^O(\d+)$} $port -> weight]} {
            lappend branches $weight
        }
    }
    return [dict create name $name ports $ports polarity [dict get $info polarity] \
        reference [dict get $params reference] current $current steered $steered regulated $regulated shift $shift \
        from [dict get $params output_from] low $low high $high branches $branches]
}

proc mirror::cells {netlist folder} {
    set cells {}
    foreach {name ports} [spice::subckts $netlist] {
        lappend cells [mirror::cell $name $ports $folder]
    }
    if {![llength $cells]} {
        error "netlist $netlist defines no cell"
    }
    return $cells
}

# output voltage from a case value, measured from vss or down from vdd
proc mirror::level {cell vdd value} {
    if {[dict get $cell from] eq "vss"} {
        return $value
    }
    return [expr {$vdd - $value}]
}

proc mirror::hold {cell vdd} {
    return [mirror::level $cell $vdd [expr {([dict get $cell low] + [dict get $cell high]) / 2.0}]]
}

# the rail node, and the gate levels that turn a cascode on and off: on is
# the far rail
proc mirror::rails {cell vdd} {
    if {[dict get $cell polarity] eq "p"} {
        return [list high 0.0 $vdd]
    }
    return [list 0 $vdd 0.0]
}

proc mirror::deck {cells header netlist vdd {amplifier ""}} {
    variable step
    variable amplifier_bias
    set lines [list "mirror bench: branch currents of binary cascode mirrors" \
        ".include $header" ".include $netlist" ".option method=gear rshunt=1e12 reltol=1e-5 abstol=1e-14" "vhigh high 0 dc $vdd"]
    if {1 in [lmap cell $cells {dict get $cell regulated}]} {
        if {$amplifier eq ""} {
            error "a regulated mirror needs the bias amplifier's netlist"
        }
        lappend lines ".include $amplifier"
    }
    set control [list "set num_threads=1" "op"]
    set index 0
    set most 0
    foreach cell $cells {
        incr index
        lassign [mirror::rails $cell $vdd] rail on off
        set name [dict get $cell name]
        set reference [expr {[dict get $cell reference] * [dict get $cell current]}]
        set hold [mirror::hold $cell $vdd]
        if {[dict get $cell regulated]} {
            # the bias cell's amplifier holds RD at the outputs' level and
            # drives G; its tail mirrors an lvt diode as in the bias cell
            lappend lines "iref$index rd$index 0 dc $reference" "vref$index ref$index 0 dc $hold" \
                "inb$index high nb$index dc $amplifier_bias" \
                "xnb$index nb$index nb$index 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1" \
                "xamp$index rd$index ref$index g$index nb$index high 0 toroid_bias_amp" \
                ".nodeset v(g$index)=[expr {$vdd - 0.6}] v(rd$index)=$hold"
        } elseif {[dict get $cell polarity] eq "p"} {
            # an ideal current into a diode that starts off runs the node far
            # past the rail, so the first guess puts the diode near the far
            # rail, on
            lappend lines "iref$index g$index 0 dc $reference" ".nodeset v(g$index)=0.1"
        } else {
            lappend lines "iref$index high g$index dc $reference" ".nodeset v(g$index)=[expr {$vdd - 0.1}]"
        }

        # a diode reference copies only a cascode on the bias that follows
        # it, so only the regulated steered cells put their cascodes on the rail
        set railed [expr {[dict get $cell steered] && [dict get $cell regulated]}]
        if {$railed} {
            lappend lines "vvc$index vc$index 0 dc $on"
        } else {
            set sign [expr {[dict get $cell polarity] eq "p" ? -1 : 1}]
            lappend lines "vshift$index shift$index 0 dc [expr {$sign * [dict get $cell shift]}]" \
                "evc$index vc$index shift$index g$index 0 1"
        }
        lappend lines "vhold$index hold$index 0 dc $hold"

        set nodes {}
        foreach port [dict get $cell ports] {
            switch -regexp -matchvar match -- $port {
                {^G$} { lappend nodes g$index }
                {^VC$} { lappend nodes vc$index }
                {^RD$} { lappend nodes rd$index }
                {^[SB]$} { lappend nodes $rail }
                {^DUMP$} {
                    lappend nodes dump$index
                    lappend lines "vdump$index dump$index hold$index dc 0"
                }
                {^O(\d+)$} {
                    lappend nodes o[lindex $match 1]_$index
                    lappend lines "vo[lindex $match 1]_$index o[lindex $match 1]_$index hold$index dc 0"
                }
                {^G([OD])(\d+)$} {
                    set node g[string tolower [lindex $match 1]][lindex $match 2]_$index
                    set state [expr {[lindex $match 1] eq "O"}]
                    lappend nodes $node
                    if {$railed} {
                        lappend lines "v$node $node 0 dc [expr {$state ? $on : $off}]"
                    } else {
                        set far [expr {$rail eq "high" ? "v(high)" : "0"}]
                        lappend lines "v$node sel_$node 0 dc $state" \
                            "b$node $node 0 v = $far + (v(vc$index) - $far) * v(sel_$node)"
                    }
                }
                default { error "cell $name: unknown port $port" }
            }
        }
        lappend lines "x$index $nodes $name"

        lappend control "echo mirror_current $name output G \$&v(g$index)" \
            "echo mirror_current $name output VDD \$&v(high)"
        foreach weight [dict get $cell branches] {
            lappend control "echo mirror_current $name output O$weight \$&i(vo${weight}_$index)"
        }
        if {[dict get $cell steered]} {
            lappend control "echo mirror_current $name output DUMP \$&i(vdump$index)"
            set most [expr {max($most, [llength [dict get $cell branches]])}]
        }
    }

    # each branch in turn steered to the dump
    for {set bit 0} {$bit < $most} {incr bit} {
        set weight [expr {1 << $bit}]
        set change {}
        set restore {}
        set report {}
        set index 0
        foreach cell $cells {
            incr index
            if {![dict get $cell steered] || $weight ni [dict get $cell branches]} {
                continue
            }
            lassign [mirror::rails $cell $vdd] rail on off
            if {![dict get $cell regulated]} {
                lassign {1 0} on off
            }
            set name [dict get $cell name]
            lappend change "alter vgo${weight}_$index dc = $off" "alter vgd${weight}_$index dc = $on"
            lappend restore "alter vgo${weight}_$index dc = $on" "alter vgd${weight}_$index dc = $off"
            lappend report "echo mirror_current $name dump$weight O$weight \$&i(vo${weight}_$index)" \
                "echo mirror_current $name dump$weight DUMP \$&i(vdump$index)"
        }
        lappend control {*}$change "op" {*}$report {*}$restore
    }

    # output swept from the held level towards the mirror's rail
    set index 0
    foreach cell $cells {
        incr index
        set name [dict get $cell name]
        set start [mirror::hold $cell $vdd]
        lassign [mirror::rails $cell $vdd] rail on off
        set end [expr {[dict get $cell polarity] eq "p" ? $vdd : 0.0}]
        set signed [expr {$end > $start ? $step : -$step}]
        lappend control "dc vhold$index $start $end $signed" "let swept = v(hold$index)"
        foreach weight [dict get $cell branches] {
            lappend control "let current = i(vo${weight}_$index)" "let point = 0" \
                "while point < length(swept)" "let volts = swept\[point\]" "let amperes = current\[point\]" \
                "echo mirror_sweep $name O$weight \$&volts \$&amperes" "let point = point + 1" "end"
        }
    }

    lappend lines ".control" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# {cell {state {port value}} ...} and {cell/port {volts amperes ...}} from a log
proc mirror::parse {text} {
    set currents {}
    set sweeps {}
    foreach line [split $text \n] {
        if {[regexp {^\s*mirror_current\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name state port value]} {
            if {[dict exists $currents $name $state $port]} {
                error "current for $name $state $port is given twice"
            }
            dict set currents $name $state $port $value
        } elseif {[regexp {^\s*mirror_sweep\s} $line]} {
            if {![regexp {^\s*mirror_sweep\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name port volts amperes]} {
                error "unreadable sweep line: [string trim $line]"
            }
            dict lappend sweeps $name/$port $volts $amperes
        }
    }
    return [list $currents $sweeps]
}

proc mirror::value {table keys} {
    if {![dict exists $table {*}$keys]} {
        error "no current for [join $keys { }] in the ngspice output"
    }
    set value [dict get $table {*}$keys]
    if {![spice::finite $value]} {
        error "current for [join $keys { }] is not a number: '$value'"
    }
    return $value
}

# signed error of a branch current against weight times the unit current
proc mirror::ratio_error_pct {current weight unit} {
    return [expr {100.0 * ($current / ($weight * $unit) - 1.0)}]
}

# where the current first leaves the band about its value at the start of
# the sweep, interpolated between the points either side; the end of the
# sweep when it never does
proc mirror::compliance {voltages currents band_pct {start ""} {end ""}} {
    variable step
    if {[llength $voltages] < 2 || [llength $voltages] != [llength $currents]} {
        error "sweep has [llength $voltages] voltages and [llength $currents] currents"
    }
    foreach value [concat $voltages $currents] {
        if {![spice::finite $value]} {
            error "sweep value is not a number: '$value'"
        }
    }

    # a sweep cut short or pasted twice must not pass for a whole one
    if {$start ne ""} {
        set first [lindex $voltages 0]
        set last [lindex $voltages end]
        if {abs($first - $start) > 1e-3 || abs($last - $end) > 1e-3} {
            error "sweep runs from $first to $last V, not from $start to $end V"
        }
        set sign [expr {$end > $start ? 1 : -1}]
        for {set k 1} {$k < [llength $voltages]} {incr k} {
            set move [expr {$sign * ([lindex $voltages $k] - [lindex $voltages [expr {$k - 1}]])}]
            if {$move <= 0 || $move > $step + 1e-6} {
                error "sweep steps from [lindex $voltages [expr {$k - 1}]] to [lindex $voltages $k] V"
            }
        }
    }
    set first [lindex $currents 0]
    if {$first == 0} {
        error "no current at the start of the sweep"
    }
    set previous 0.0
    for {set k 1} {$k < [llength $voltages]} {incr k} {
        set deviation [expr {abs([lindex $currents $k] / $first - 1.0) * 100.0}]
        if {$deviation > $band_pct} {
            set v0 [lindex $voltages [expr {$k - 1}]]
            set v1 [lindex $voltages $k]
            return [expr {$v0 + ($v1 - $v0) * ($band_pct - $previous) / ($deviation - $previous)}]
        }
        set previous $deviation
    }
    return [lindex $voltages end]
}

# print one cell's figures; an error leaves the cell without any
proc mirror::figures {cell currents sweeps} {
    variable off_limit_pct
    variable compliance_pct
    set name [dict get $cell name]
    set sign [expr {[dict get $cell polarity] eq "p" ? 1.0 : -1.0}]
    set unit [dict get $cell current]
    if {![dict exists $currents $name]} {
        error "no current of $name in the ngspice output"
    }
    set table [dict get $currents $name]

    # a diode outside the rails is a false operating point, never a figure
    set diode [mirror::value $table {output G}]
    set supply [mirror::value $table {output VDD}]
    if {$diode <= 0 || $diode >= $supply} {
        error "$name: the diode node G sits at $diode V, outside the rails 0 and $supply V"
    }

    set lines [list "cell $name"]
    set offside {}
    foreach weight [dict get $cell branches] {
        set states [list output O$weight]
        if {[dict get $cell steered]} {
            lappend states dump$weight DUMP
        }
        foreach {state port} $states {
            set current [expr {$sign * [mirror::value $table [list $state $port]]}]
            set error [mirror::ratio_error_pct $current $weight $unit]
            lappend lines [format "  O%d %s side %.4f uA, error %+.3f %%" $weight \
                [expr {$port eq "DUMP" ? "dump" : "output"}] [expr {$current * 1e6}] $error] \
                [format "ratio_error_pct = %.4f" [expr {abs($error)}]]
        }
        if {[dict get $cell steered]} {
            set leaks [list [mirror::value $table [list output DUMP]] [mirror::value $table [list dump$weight O$weight]]]
            foreach leak $leaks side {dump output} {
                set percent [expr {100.0 * abs($leak) / $unit}]
                lappend lines [format "  O%d off %s side %.5f %%" $weight $side $percent]
                if {$percent >= $off_limit_pct} {
                    lappend offside [format "O%d %s side carries %.4f %% of the unit current when off (limit %s %%)" \
                        $weight $side $percent $off_limit_pct]
                }
            }
        }

        if {![dict exists $sweeps $name/O$weight]} {
            error "no output sweep of O$weight of $name in the ngspice output"
        }
        set voltages {}
        set amperes {}
        foreach {volts current} [dict get $sweeps $name/O$weight] {
            lappend voltages $volts
            lappend amperes $current
        }
        set end [expr {[dict get $cell polarity] eq "p" ? $supply : 0.0}]
        set edge [mirror::compliance $voltages $amperes $compliance_pct [mirror::hold $cell $supply] $end]
        lappend lines [format "compliance_v = %.4f" $edge]
    }
    if {[llength $offside]} {
        error "$name: [join $offside {; }]"
    }
    return [join $lines \n]
}

proc mirror::report {cells text} {
    if {[catch {mirror::parse $text} parsed]} {
        puts stderr "error: $parsed"
        return [llength $cells]
    }
    lassign $parsed currents sweeps
    set failures 0
    foreach cell $cells {
        if {[catch {mirror::figures $cell $currents $sweeps} output]} {
            puts stderr "error: $output"
            incr failures
            continue
        }
        puts $output
    }
    return $failures
}

proc mirror::main {argv} {
    lassign [spice::options $argv] cases log
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cells [mirror::cells $netlist $cases]

    # a saved log is scored again without running ngspice
    if {$log ne ""} {
        set text [spice::read_text $log "ngspice log"]
    } else {
        lassign [spice::conditions mirror] header vdd folder
        set amplifier ""
        if {1 in [lmap cell $cells {dict get $cell regulated}]} {
            set amplifier [file join $mirror::root build spice toroid_bias_amp.spice]
            if {![file readable $amplifier]} {
                error "the bias amplifier's netlist $amplifier cannot be read; make builds it"
            }
        }
        # one run a cell, so that a hard operating point in one cell does
        # not slow every other cell's sweep
        set text ""
        foreach cell $cells {
            append text [spice::run [mirror::deck [list $cell] $header [file normalize $netlist] $vdd $amplifier] \
                $folder [dict get $cell name]]
        }
    }
    return [expr {[mirror::report $cells $text] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mirror::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
