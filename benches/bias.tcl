source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval bias {
    variable ports {IREF PG IRX VDD VSS VSUB}
    variable copies {msink stack irx unit}
    variable currents {iref msink stack irx}

    # the testbench's IREF source and loads, and the energy table's share
    variable source_current 12e-6
    variable budget_ua 17.0
    variable line_load_w 155

    # one transmitter unit on PG, drawn from the segment the transmitter and
    # replicas are built from rather than from the cell, so that a reference
    # stack of another segment shows as an error; its drain sits at the
    # wire's middle level
    variable unit {segments 8 w 2.5 l 1 cascode_w 2 cascode_l 1 drain 0.3}

    # loop break: the inductor must stay far above the impedance at rd
    # (several megohms) down to the first frequency of the sweep
    variable break_inductance 1e12
    variable break_capacitance 1.0
    variable sweep {dec 20 1 1e9}

    # start-up: VDD ramps over 1 us to ramp_end, and IREF's source supply
    # ramps over 1 us ending at ramp_end plus each case's offset
    variable ramp 1e-6
    variable ramp_end 2e-6
    variable cases {before -0.5e-6 with 0 after 1e-6}
    variable band 0.01

    # halving the step moved no start-up time by more than 1.2 ns at
    # ss_cold_low on the schematic
    variable max_step 5e-9

    # the final value is the one at the end of the run, so every current
    # must stay within settled of it over the last part of the run, and end
    # within the band of its operating point
    variable run_after 12e-6
    variable late 3e-6
    variable settled 1e-3
}

proc bias::stop {} {
    variable ramp_end
    variable run_after
    return [expr {$ramp_end + $run_after}]
}

proc bias::options {argv} {
    if {[llength $argv] % 2} {
        error "options take a value each: $argv"
    }
    set log ""
    foreach {option value} $argv {
        switch -- $option {
            --log { set log $value }
            default { error "unknown option $option (allowed: --log FILE)" }
        }
    }
    return $log
}

# {name {pins lines}} of every subcircuit, continuation lines joined and
# comments dropped
proc bias::subckts {text} {
    set text [string map {"\r" ""} $text]
    regsub -all {\n\+} $text " " text
    set found {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set pins {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                lappend pins $word
            }
            dict set found $name [list $pins {}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set name ""
            continue
        }
        if {$name ne "" && [regexp {^\s*[^*.\s]} $line]} {
            lassign [dict get $found $name] pins lines
            dict set found $name [list $pins [linsert $lines end [string trim $line]]]
        }
    }
    return $found
}

# the one subcircuit with the bias cell's ports
proc bias::cell {subckts} {
    variable ports
    set found {}
    dict for {name body} $subckts {
        if {[lsort [string toupper [lindex $body 0]]] eq [lsort $ports]} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "the netlist defines [llength $found] subcircuits with the ports $ports ([join $found {, }]), not one"
    }
    return [lindex $found 0]
}

# {name model nodes} of an instance line, in lower case; a piece NET__N of
# a net split by resistance extraction counts as NET
proc bias::instance {line} {
    set words {}
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend words [string tolower $word]
    }
    set name [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
    return [list $name [lindex $words end] [lmap node [lrange $words 0 end-1] {regsub {__.*$} $node ""}]]
}

# segments of one copy as {instance model}; the copy's output net rd may
# be on either diffusion, since extraction does not keep drain and source
proc bias::segments {lines copy} {
    switch -- $copy {
        msink { lassign {sky130_fd_pr__nfet_01v8_lvt iref} model gate }
        stack { lassign {sky130_fd_pr__pfet_01v8_lvt vss} model gate }
        default { error "unknown copy $copy" }
    }
    set found {}
    foreach line $lines {
        lassign [bias::instance $line] name type nodes
        if {![string match x* $name] || $type ne $model || [llength $nodes] != 4} {
            continue
        }
        lassign $nodes drain control source
        if {$control ne $gate} {
            continue
        }
        set diffusions [lsort [list $drain $source]]
        if {$copy eq "msink" ? $diffusions eq {rd vss} : ("rd" in $diffusions && $drain ne $source)} {
            lappend found [list $name $model]
        }
    }
    if {![llength $found]} {
        error "no device of $copy in the netlist (a $model with its gate on $gate and a diffusion on rd)"
    }
    return $found
}

# the kit's devices report [id] in their conducting direction, whichever
# diffusion the netlist names the drain
proc bias::probe {instance model} {
    return "@m.xdut.$instance.m$model\[id\]"
}

# the netlist with the amplifier's input gate moved off rd to a new port
# loop_input, and rd brought out as a port after the cell's own
proc bias::open_loop {text cell subckts} {
    set inputs {}
    dict for {name body} $subckts {
        dict set inputs [string tolower $name] [lsearch -exact [string toupper [lindex $body 0]] INP]
    }
    set count [llength [lindex [dict get $subckts $cell] 0]]
    set text [string map {"\r" ""} $text]
    regsub -all {\n\+} $text " " text
    set inside 0
    set moved 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            if {$inside} {
                set line [join [linsert $words [expr {$count + 2}] loop_input rd]]
            }
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*[Xx]} $line]} {
            lassign [bias::instance $line] name model nodes
            set index -1
            if {$model eq "sky130_fd_pr__nfet_03v3_nvt"} {
                set index 1
            } elseif {[dict exists $inputs $model]} {
                set index [dict get $inputs $model]
            }
            if {$index >= 0 && [lindex $nodes $index] eq "rd"} {
                set line [join [lreplace $words $index+1 $index+1 loop_input]]
                incr moved
            }
        }
        lappend lines $line
    }
    if {!$moved} {
        error "no amplifier input on rd in $cell (a native device with its gate on rd, or an instance with its INP pin on rd)"
    }
    return "[join $lines \n]\n"
}

# bench circuit around one instance of the cell: IREF from a PMOS mirror on
# its own supply, IRX into the receiver's diode, the shared gate line's load
proc bias::fixture {cell pins suffix supply source extra} {
    variable source_current
    variable line_load_w
    set map [dict create IREF iref$suffix PG pg$suffix IRX irx$suffix VDD vdd_cell$suffix VSS 0 VSUB 0]
    set nodes {}
    foreach pin $pins {
        lappend nodes [dict get $map [string toupper $pin]]
    }
    return [list "vcell$suffix $supply vdd_cell$suffix dc 0" \
        "isource$suffix gate_source$suffix 0 dc $source_current" \
        "xdiode_source$suffix gate_source$suffix gate_source$suffix $source $source sky130_fd_pr__pfet_01v8_lvt w=8 l=2" \
        "xsource$suffix drain_source$suffix gate_source$suffix $source $source sky130_fd_pr__pfet_01v8_lvt w=8 l=2" \
        "viref$suffix drain_source$suffix iref$suffix dc 0" \
        "xdut$suffix [join [concat $nodes $extra]] $cell" \
        "virx$suffix irx$suffix irx_load$suffix dc 0" \
        "xreceiver$suffix irx_load$suffix irx_load$suffix 0 0 sky130_fd_pr__nfet_01v8_lvt w=8.8 l=1" \
        "xline$suffix $supply pg$suffix $supply $supply sky130_fd_pr__pfet_01v8_lvt w=$line_load_w l=1"]
}

proc bias::copies_deck {cell pins segments header netlist vdd} {
    variable unit
    set lines [list "bias bench: copies of IREF in $cell" ".include $header" ".include $netlist" \
        ".option method=gear reltol=1e-5 abstol=1e-14" "vsupply vdd 0 dc $vdd" "vsource source 0 dc $vdd" \
        {*}[bias::fixture $cell $pins "" vdd source {}]]
    set mirror "w=[dict get $unit w] l=[dict get $unit l]"
    set cascode "w=[dict get $unit cascode_w] l=[dict get $unit cascode_l]"
    for {set k 1} {$k <= [dict get $unit segments]} {incr k} {
        lappend lines "xunit_mirror$k unit_inner$k pg vdd vdd sky130_fd_pr__pfet_01v8_lvt $mirror" \
            "xunit_cascode$k unit_drain 0 unit_inner$k vdd sky130_fd_pr__pfet_01v8_lvt $cascode"
    }
    lappend lines "vunit unit_drain 0 dc [dict get $unit drain]"
    lappend lines ".control" "set num_threads=1" "op" \
        "echo bias_current iref \$&i(viref)" "echo bias_current irx \$&i(virx)" "echo bias_current vdd \$&i(vcell)" \
        "echo bias_current unit \$&i(vunit)"
    dict for {copy found} $segments {
        foreach segment $found {
            lassign $segment instance model
            lappend lines "echo bias_device $copy $instance \$&[bias::probe $instance $model]"
        }
    }
    lappend lines "echo bias_node pg \$&v(pg)" "echo bias_node iref \$&v(iref)" "echo bias_node irx \$&v(irx)" \
        "echo bias_node rd \$&v(xdut.rd)" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc bias::loop_deck {cell pins header netlist vdd} {
    variable break_inductance
    variable break_capacitance
    variable sweep
    set lines [list "bias bench: loop gain of $cell opened at the amplifier's input" ".include $header" ".include $netlist" \
        ".option method=gear" "vsupply vdd 0 dc $vdd" "vsource source 0 dc $vdd" \
        {*}[bias::fixture $cell $pins "" vdd source {loop_input loop_drain}] \
        "lbreak loop_drain loop_input $break_inductance" "cbreak loop_input loop_drive $break_capacitance" \
        "vdrive loop_drive 0 dc 0 ac 1" \
        ".control" "set num_threads=1" "ac $sweep" \
        "let loop_gain = -v(loop_drain) / v(loop_input)" "let loop_frequency = real(frequency)" \
        "let loop_real = real(loop_gain)" "let loop_imag = imag(loop_gain)" "let point = 0" \
        "while point < length(loop_frequency)" "let f = loop_frequency\[point\]" "let re = loop_real\[point\]" \
        "let im = loop_imag\[point\]" "echo bias_loop \$&f \$&re \$&im" "let point = point + 1" "end" ".endc" ".end"]
    return "[join $lines \n]\n"
}

# one start-up case: the fixture's own IREF supply ramps to its offset
proc bias::startup_deck {cell pins segments header netlist vdd name} {
    variable cases
    variable ramp
    variable ramp_end
    variable late
    variable band
    variable max_step
    set stop [bias::stop]
    set end [expr {$ramp_end + [dict get $cases $name]}]
    set lines [list "bias bench: start-up of $cell with IREF $name VDD" ".include $header" ".include $netlist" ".option method=gear" \
        [format "vsupply vdd 0 pwl(0 0 %g 0 %g %g)" [expr {$ramp_end - $ramp}] $ramp_end $vdd] \
        [format "vsource source 0 pwl(0 0 %g 0 %g %g)" [expr {$end - $ramp}] $end $vdd] \
        {*}[bias::fixture $cell $pins "" vdd source {}]]
    set sums [dict create iref viref#branch irx virx#branch]
    set saved [dict values $sums]
    dict for {copy found} $segments {
        set terms [lmap segment $found {bias::probe {*}$segment}]
        lappend saved {*}$terms
        dict set sums $copy [join $terms " + "]
    }
    lappend lines ".control" "set num_threads=1" "save [join $saved]" [format "tran %g %g 0 %g" $max_step $stop $max_step] \
        "let reached = time\[length(time) - 1\]"
    dict for {current sum} $sums {
        lappend lines "let current_$current = $sum" "let final_$current = current_$current\[length(current_$current) - 1\]" \
            "let deviation_$current = abs(current_$current - final_$current) / (abs(final_$current) + 1e-15)" \
            "meas tran enter_$current when deviation_$current=$band cross=last" \
            [format "meas tran late_%s max deviation_%s from=%g to=%g" $current $current [expr {$stop - $late}] $stop] \
            "echo bias_start $name $current \$&final_$current \$&enter_$current \$&late_$current \$&reached"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc bias::number {value what} {
    if {![spice::finite $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# {currents devices nodes loop starts} of a log; a marked line that cannot
# be read voids the whole log
proc bias::parse {text} {
    variable currents
    variable cases
    set found [dict create currents {} devices {} nodes {} loop {} starts {}]
    foreach line [split [string map {"\r" ""} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set marker [lindex $words 0]
        if {![string match bias_* $marker]} {
            continue
        }
        set shape [dict create bias_current {3 2} bias_device {4 3} bias_node {3 2} bias_loop {4 1} bias_start {7 3}]
        if {![dict exists $shape $marker] || [llength $words] != [lindex [dict get $shape $marker] 0]} {
            error "unreadable line '[string trim $line]'"
        }
        foreach value [lrange $words [lindex [dict get $shape $marker] 1] end] {
            bias::number $value "a value in '[string trim $line]'"
        }
        switch -- $marker {
            bias_current {
                lassign $words - name value
                if {$name ni {iref irx vdd unit}} {
                    error "unreadable line '[string trim $line]'"
                }
                if {[dict exists $found currents $name]} {
                    error "current $name is given twice"
                }
                dict set found currents $name $value
            }
            bias_device {
                lassign $words - copy instance value
                if {$copy ni {msink stack}} {
                    error "unreadable line '[string trim $line]'"
                }
                if {[dict exists $found devices $copy $instance]} {
                    error "segment $instance of $copy is given twice"
                }
                dict set found devices $copy $instance $value
            }
            bias_node {
                dict set found nodes [lindex $words 1] [lindex $words 2]
            }
            bias_loop {
                dict lappend found loop [lrange $words 1 end]
            }
            bias_start {
                lassign $words - name current final enter late reached
                if {![dict exists $cases $name] || $current ni $currents} {
                    error "unreadable line '[string trim $line]'"
                }
                if {[dict exists $found starts $name $current]} {
                    error "start-up of $current with IREF $name VDD is given twice"
                }
                dict set found starts $name $current [list $final $enter $late $reached]
            }
        }
    }
    return $found
}

# {name current target} of every copy at the operating point
proc bias::copy_currents {found} {
    variable copies
    set measured [dict get $found currents]
    foreach name {iref irx unit} {
        if {![dict exists $measured $name]} {
            error "no current $name in the ngspice output"
        }
    }
    set iref [dict get $measured iref]
    if {$iref <= 0} {
        error [format "IREF is %.4g A, so the source did not feed the cell" $iref]
    }
    set result {}
    foreach copy $copies {
        if {$copy in {irx unit}} {
            set value [dict get $measured $copy]
            set count 1
        } else {
            if {![dict exists $found devices $copy]} {
                error "no segment of $copy in the ngspice output"
            }
            set value [tcl::mathop::+ {*}[dict values [dict get $found devices $copy]]]
            set count [dict size [dict get $found devices $copy]]
        }
        lappend result [list $copy $value [expr {$copy eq "unit" ? $iref : $iref / 4.0}] $count]
    }
    return $result
}

proc bias::copy_figures {found} {
    set lines {}
    set worst {}
    foreach entry [bias::copy_currents $found] {
        lassign $entry copy value target count
        set error [expr {100.0 * ($value / $target - 1.0)}]
        set label [dict get {msink MSINK stack "reference stack" irx IRX unit "transmitter unit"} $copy]
        switch -- $copy {
            irx { set parts "into its load" }
            unit { set parts "[dict get $bias::unit segments] segments on PG" }
            default { set parts "$count segment[expr {$count == 1 ? "" : "s"}]" }
        }
        lappend lines [format "%s, %s: %.4f uA against %s %.4f uA, error %+.3f %%" \
            $label $parts [expr {$value * 1e6}] [expr {$copy eq "unit" ? "IREF" : "IREF/4"}] [expr {$target * 1e6}] $error] \
            [format "copy_error_pct = %.4f" [expr {abs($error)}]]
        if {![llength $worst] || abs($error) > abs([lindex $worst 1])} {
            set worst [list $label $error]
        }
    }
    lappend lines [format "largest copy error %.3f %% (%s)" [expr {abs([lindex $worst 1])}] [lindex $worst 0]]
    return $lines
}

proc bias::supply_figures {found} {
    variable budget_ua
    set measured [dict get $found currents]
    foreach name {iref irx vdd} {
        if {![dict exists $measured $name]} {
            error "no current $name in the ngspice output"
        }
    }
    set vdd [expr {1e6 * [dict get $measured vdd]}]
    set iref [expr {1e6 * [dict get $measured iref]}]
    set irx [expr {1e6 * [dict get $measured irx]}]
    set total [expr {$vdd - $irx + $iref}]
    set lines [list [format "supply: cell VDD %.3f uA, of which IRX %.3f uA goes to the receiver, and IREF %.3f uA, so %.3f uA without IRX against %g uA in the energy table" \
        $vdd $irx $iref $total $budget_ua]]
    set nodes [dict get $found nodes]
    if {[dict size $nodes]} {
        lappend lines "nodes: [join [lmap {name value} $nodes {format "%s %.4f V" [string toupper $name] $value}] {, }]"
    }
    lappend lines [format "vdd_ua = %.4f" $vdd] [format "iref_ua = %.4f" $iref] [format "supply_ua = %.4f" $total]
    return $lines
}

# unity crossings of the loop gain {frequency real imaginary ...}, each as
# {frequency margin}, with the gain at the first frequency
proc bias::crossings {points} {
    if {[llength $points] < 2} {
        error "the loop gain has [llength $points] points"
    }
    set previous ""
    set phase 0.0
    set found {}
    foreach point $points {
        lassign $point frequency re im
        set magnitude [expr {hypot($re, $im)}]
        set angle [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous eq ""} {
            if {$re <= 0} {
                error [format "the loop gain at %g Hz is %.4g%+.4gj, so the loop's feedback is not negative" $frequency $re $im]
            }
            if {$magnitude <= 1} {
                error [format "the loop gain at %g Hz is %.4f, so it never crosses unity" $frequency $magnitude]
            }
            set phase $angle
            set first [list $frequency $magnitude]
        } else {
            lassign $previous f0 m0 p0
            if {$frequency <= $f0} {
                error "the loop gain's frequencies do not rise at $frequency Hz"
            }
            while {$angle - $phase > 180} {
                set angle [expr {$angle - 360}]
            }
            while {$angle - $phase < -180} {
                set angle [expr {$angle + 360}]
            }
            set phase $angle
            if {$m0 >= 1 && $magnitude < 1} {
                set share [expr {log($m0) / (log($m0) - log($magnitude))}]
                set at [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
                lappend found [list $at [expr {180.0 + $p0 + $share * ($phase - $p0)}]]
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    if {![llength $found]} {
        error [format "the loop gain never falls through unity up to %g Hz" [lindex $previous 0]]
    }
    return [list $first $found]
}

proc bias::loop_figures {found} {
    lassign [bias::crossings [dict get $found loop]] first crossings
    set smallest ""
    set parts {}
    foreach crossing $crossings {
        lassign $crossing frequency margin
        lappend parts [format "%.4f MHz with %.2f deg" [expr {$frequency / 1e6}] $margin]
        if {$smallest eq "" || $margin < [lindex $smallest 1]} {
            set smallest $crossing
        }
    }
    lassign $first low gain
    lassign $smallest frequency margin
    return [list [format "loop opened at the amplifier's input: gain %.2f dB at %g Hz, unity gain at %s" \
            [expr {20.0 * log10($gain)}] $low [join $parts {, }]] \
        [format "phase_margin_deg = %.3f" $margin] [format "unity_gain_mhz = %.4f" [expr {$frequency / 1e6}]] \
        [format "loop_gain_db = %.3f" [expr {20.0 * log10($gain)}]]]
}

# start-up time of every current of one case, from the end of the VDD ramp;
# the run must reach its end, hold every current still over its last part
# and end on the operating point
proc bias::startup_times {starts name operating} {
    variable currents
    variable ramp_end
    variable late
    variable band
    variable settled
    set stop [bias::stop]
    set times {}
    foreach current $currents {
        if {![dict exists $starts $name $current]} {
            error "no start-up of $current in the ngspice output"
        }
        lassign [dict get $starts $name $current] final enter moved reached
        if {abs($reached - $stop) > 1e-6 * $stop} {
            error [format "the start-up run ends at %.4f us, not at %.4f us" [expr {$reached * 1e6}] [expr {$stop * 1e6}]]
        }
        if {$moved > $settled} {
            error [format "%s moves %.3f %% in the last %g us of the run, so it has not settled" \
                $current [expr {100.0 * $moved}] [expr {$late * 1e6}]]
        }
        set target [dict get $operating $current]
        if {abs($final / $target - 1.0) > $band} {
            error [format "%s ends at %.4f uA against %.4f uA at the operating point, so the cell did not start" \
                $current [expr {$final * 1e6}] [expr {$target * 1e6}]]
        }
        dict set times $current [expr {max(0.0, $enter - $ramp_end)}]
    }
    return $times
}

proc bias::startup_figures {found} {
    variable cases
    set operating [dict create iref [dict get $found currents iref]]
    foreach entry [bias::copy_currents $found] {
        dict set operating [lindex $entry 0] [lindex $entry 1]
    }
    set lines {}
    set latest {}
    foreach {name offset} $cases {
        if {[catch {bias::startup_times [dict get $found starts] $name $operating} times]} {
            error "IREF $name VDD: $times"
        }
        set slowest ""
        dict for {current time} $times {
            if {$slowest eq "" || $time > [dict get $times $slowest]} {
                set slowest $current
            }
        }
        set time [dict get $times $slowest]
        lappend lines [format "start-up with IREF's supply at %+g us from the end of the VDD ramp: %s, latest %s" \
            [expr {$offset * 1e6}] [join [lmap {current value} $times {format "%s %.3f us" $current [expr {$value * 1e6}]}] {, }] $slowest] \
            [format "startup_us = %.4f" [expr {$time * 1e6}]]
        if {![llength $latest] || $time > [lindex $latest 1]} {
            set latest [list $name $time $slowest]
        }
    }
    lassign $latest name time slowest
    lappend lines [format "latest start-up %.4f us (IREF %s VDD, %s)" [expr {$time * 1e6}] $name $slowest]
    return $lines
}

# print every figure that the log holds, return the number of parts without
# their figures
proc bias::report {text} {
    if {[catch {bias::parse $text} found]} {
        puts stderr "error: $found"
        return 4
    }
    set failures 0
    foreach part {copy supply loop startup} {
        if {[catch {bias::${part}_figures $found} lines]} {
            puts stderr "error: $part: $lines"
            incr failures
            continue
        }
        puts [join $lines \n]
    }
    return $failures
}

proc bias::main {argv} {
    variable cases
    set log [bias::options $argv]
    if {$log ne ""} {
        return [expr {[bias::report [spice::read_text $log "ngspice log"]] > 0}]
    }

    lassign [spice::conditions bias] header vdd folder
    set netlist [file normalize [spice::setting SIGNOFF_NETLIST]]
    set text [spice::read_text $netlist netlist]
    set subckts [bias::subckts $text]
    set cell [bias::cell $subckts]
    set pins [lindex [dict get $subckts $cell] 0]
    set lines [lindex [dict get $subckts $cell] 1]
    set segments [dict create msink [bias::segments $lines msink] stack [bias::segments $lines stack]]
    file mkdir $folder
    set open [file join [file normalize $folder] bias_open.spice]
    set handle [open $open w]
    puts -nonewline $handle [bias::open_loop $text $cell $subckts]
    close $handle

    # one run per analysis; a failed run leaves its figures out
    set output ""
    set failed 0
    set decks [list copies [bias::copies_deck $cell $pins $segments $header $netlist $vdd] \
        loop [bias::loop_deck $cell $pins $header $open $vdd]]
    foreach {name offset} $cases {
        lappend decks startup_$name [bias::startup_deck $cell $pins $segments $header $netlist $vdd $name]
    }
    foreach {name deck} $decks {
        if {[catch {spice::run $deck $folder $name} result]} {
            puts stderr "error: $name: $result"
            incr failed
            continue
        }
        append output $result
    }
    set handle [open [file join $folder bias.log] w]
    puts -nonewline $handle $output
    close $handle
    return [expr {[bias::report $output] + $failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
