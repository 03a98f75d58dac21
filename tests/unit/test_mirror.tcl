source [file join $harness::root benches mirror.tcl]

namespace eval mirror_test {
    variable folder [file join $harness::root build tests mirror unit]
    variable bench [file join $harness::root benches mirror.tcl]
    variable extracted [file join $harness::root build extracted mirror_nlvt_plain3.spice]
    variable schematic [file join $harness::root build spice mirror_nlvt_plain3.spice]
    variable case [file join $harness::root tests cases mirror_nlvt_plain3.case]

    # sweep of each made-up cell: held level, step towards the rail, points
    variable sweeps {
        mirror_nlvt_plain3 {0.7 -0.005 141}
        mirror_plvt_tx {0.3 0.005 181}
    }

    # a clean log at 1.2 V: a plain NMOS cell of 4 uA units and a steered
    # PMOS cell of 12 uA units
    variable currents {
        {mirror_nlvt_plain3 output G} 0.5558
        {mirror_nlvt_plain3 output VDD} 1.2
        {mirror_nlvt_plain3 output O1} -4.006E-06
        {mirror_nlvt_plain3 output O2} -7.976E-06
        {mirror_nlvt_plain3 output O4} -1.6072E-05
        {mirror_plvt_tx output G} 0.5204
        {mirror_plvt_tx output VDD} 1.2
        {mirror_plvt_tx output O1} 1.2018E-05
        {mirror_plvt_tx output O2} 2.3952E-05
        {mirror_plvt_tx output DUMP} 3.0E-09
        {mirror_plvt_tx dump1 O1} -1.0E-09
        {mirror_plvt_tx dump1 DUMP} 1.197E-05
        {mirror_plvt_tx dump2 O2} 2.0E-09
        {mirror_plvt_tx dump2 DUMP} 2.4084E-05
    }

    # factors on the held current, each from the point given to the next one
    variable shapes {
        {mirror_nlvt_plain3 O1} {80 0.996 81 0.984 82 0.9}
        {mirror_nlvt_plain3 O2} {100 1.006 101 1.016 102 1.1}
        {mirror_nlvt_plain3 O4} {50 1.004 100 0.996 140 0.991}
        {mirror_plvt_tx O1} {120 0.995 121 0.97 122 0.8}
        {mirror_plvt_tx O2} {60 1.009 120 0.992}
    }

    # figures of the clean log, worked by hand
    variable expected {
        mirror_nlvt_plain3 {
            {O1 output} 0.15 {O1 compliance} 0.2975
            {O2 output} 0.3 {O2 compliance} 0.198
            {O4 output} 0.45 {O4 compliance} 0.0
        }
        mirror_plvt_tx {
            {O1 output} 0.15 {O1 dump} 0.25 {O1 compliance} 0.901
            {O2 output} 0.2 {O2 dump} 0.35 {O2 compliance} 1.2
        }
    }
}

proc mirror_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

proc mirror_test::bench {settings args} {
    variable bench
    set names {}
    foreach {name value} $settings {
        lappend names $name=$value
    }
    return [run env {*}$names tclsh $bench --cases tests/cases {*}$args]
}

proc mirror_test::netlist {} {
    return [mirror_test::write two.spice [join {
        ".subckt mirror_nlvt_plain3 G VC O1 O2 O4 S B" ".ends"
        ".subckt mirror_plvt_tx G VC RD O1 GO1 GD1 O2 GO2 GD2 DUMP S B" ".ends" ""} \n]]
}

# echo lines as the bench's deck prints them; an empty value gives a line cut short
proc mirror_test::lines {currents shapes} {
    variable sweeps
    set lines {"Circuit: mirror bench: branch currents of binary cascode mirrors" "" "No. of Data Rows : 1"}
    dict for {key value} $currents {
        lappend lines [string trimright "mirror_current $key $value"]
    }
    dict for {key shape} $shapes {
        lassign $key cell port
        lassign [dict get $sweeps $cell] start step count
        set held [dict get $mirror_test::currents [list $cell output $port]]
        set factor 1.0
        for {set k 0} {$k < $count} {incr k} {
            if {[dict exists $shape $k]} {
                set factor [dict get $shape $k]
            }
            lappend lines [format "mirror_sweep %s %s %.6g %.6E" $cell $port \
                [expr {round(($start + $k * $step) * 1e6) / 1e6}] [expr {$held * $factor}]]
        }
    }
    return $lines
}

proc mirror_test::score {name lines} {
    set log [mirror_test::write $name "[join $lines \n]\n"]
    return [mirror_test::bench [list SIGNOFF_NETLIST [mirror_test::netlist]] --log $log]
}

# the clean log with some currents set or removed and some sweeps reshaped or removed
proc mirror_test::variant {name {set {}} {unset {}} {reshape {}} {drop {}}} {
    set currents [dict merge $mirror_test::currents $set]
    foreach key $unset {
        dict unset currents $key
    }
    set shapes [dict merge $mirror_test::shapes $reshape]
    foreach key $drop {
        dict unset shapes $key
    }
    return [mirror_test::score $name [mirror_test::lines $currents $shapes]]
}

# figures of each cell in a bench's output, keyed by branch and side
proc mirror_test::read {output} {
    set found {}
    set cell ""
    set key {}
    foreach line [split $output \n] {
        if {[regexp {^cell (\S+)$} $line -> cell]} {
            dict set found $cell {}
        } elseif {[regexp {^\s+O(\d+) (output|dump) side} $line -> weight side]} {
            set key [list O$weight $side]
        } elseif {[regexp {^ratio_error_pct = (\S+)$} $line -> value]} {
            dict set found $cell $key $value
        } elseif {[regexp {^compliance_v = (\S+)$} $line -> value]} {
            dict set found $cell [list [lindex $key 0] compliance] $value
        }
    }
    return $found
}

proc mirror_test::expect_figures {output cell figures what} {
    set found [mirror_test::read $output]
    if {![dict exists $found $cell]} {
        error "$what: no figures of $cell in:\n$output"
    }
    expect [lsort [dict keys [dict get $found $cell]]] [lsort [dict keys $figures]] "$what, $cell figures"
    dict for {key value} $figures {
        expect_near [dict get $found $cell $key] $value 1e-4 "$what, $cell $key"
    }
}

# a refused cell: non-zero exit, an error, no figure of that cell, the other cell intact
proc mirror_test::expect_refused {result cell what {other ""}} {
    lassign $result code output
    expect [expr {$code != 0}] 1 "$what, exit code"
    expect [regexp -line {^error: } $output] 1 "$what, message"
    expect [dict exists [mirror_test::read $output] $cell] 0 "$what, figures of $cell"
    if {$other ne ""} {
        mirror_test::expect_figures $output $other [dict get $mirror_test::expected $other] $what
    }
}

proc mirror_test::header {} {
    variable folder
    return [tt_header [file join $folder tt.spice]]
}

# the bench as signoff runs it at tt, on the given netlist
proc mirror_test::simulate {netlist run} {
    variable folder
    return [mirror_test::bench [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER [mirror_test::header] \
        SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt SIGNOFF_DIR [file join $folder $run]]]
}

case mirror/saved_log_gives_the_hand_figures {
    lassign [mirror_test::variant good.log] code output
    expect $code 0 "exit code"
    expect [regexp -all -line {^cell mirror_(nlvt_plain3|plvt_tx)$} $output] 2 "cells"
    expect [llength [figures $output ratio_error_pct]] 7 "ratio figures"
    expect [llength [figures $output compliance_v]] 5 "compliance figures"
    dict for {cell figures} $mirror_test::expected {
        mirror_test::expect_figures $output $cell $figures "clean log"
    }
    expect [regexp -line {^\s+O1 off dump side 0\.02500 %$} $output] 1 "off dump side of O1"
    expect [regexp -line {^\s+O1 off output side 0\.00833 %$} $output] 1 "off output side of O1"
}

case mirror/reversed_current_reads_near_200_pct {
    foreach {key value figure hand} {
        {mirror_nlvt_plain3 output O2} 7.976E-06 {O2 output} 199.7
        {mirror_plvt_tx output O1} -1.2018E-05 {O1 output} 200.15
        {mirror_plvt_tx dump1 DUMP} -1.197E-05 {O1 dump} 199.75
    } {
        lassign [mirror_test::variant reversed.log [list $key $value]] code output
        expect $code 0 "[lindex $key 0] $figure, exit code"
        set found [mirror_test::read $output]
        expect_near [dict get $found [lindex $key 0] $figure] $hand 1e-4 "[lindex $key 0] $figure reversed"
    }
}

case mirror/off_side_just_under_and_just_over_0.1_pct {
    lassign [mirror_test::variant off_under.log {{mirror_plvt_tx output DUMP} 1.199E-08
        {mirror_plvt_tx dump2 O2} -1.199E-08}] code output
    expect $code 0 "just under, exit code"
    dict for {cell figures} $mirror_test::expected {
        mirror_test::expect_figures $output $cell $figures "just under"
    }
    expect [regexp -line {^\s+O2 off output side 0\.09992 %$} $output] 1 "just under, off output side of O2"

    foreach {name key value} {
        off_over_dump.log {mirror_plvt_tx output DUMP} 1.201E-08
        off_over_output.log {mirror_plvt_tx dump1 O1} -1.201E-08
        off_over_second.log {mirror_plvt_tx dump2 O2} 1.201E-08
    } {
        set result [mirror_test::variant $name [list $key $value]]
        mirror_test::expect_refused $result mirror_plvt_tx $name mirror_nlvt_plain3
        expect [string match "*mirror_plvt_tx: O*side carries 0.1001 % of the unit current*" [lindex $result 1]] 1 \
            "$name, message"
    }
}

case mirror/compliance_left_down_up_and_never {
    set result [mirror_test::variant compliance.log]
    foreach {cell key hand} {
        mirror_nlvt_plain3 O1 0.2975
        mirror_nlvt_plain3 O2 0.198
        mirror_nlvt_plain3 O4 0.0
        mirror_plvt_tx O1 0.901
        mirror_plvt_tx O2 1.2
    } {
        expect_near [dict get [mirror_test::read [lindex $result 1]] $cell [list $key compliance]] $hand 1e-4 \
            "$cell $key"
    }

    # a step straight out of the band from the held level
    lassign [mirror_test::variant first_step.log {} {} {{mirror_plvt_tx O2} {1 1.04}}] code output
    expect_near [dict get [mirror_test::read $output] mirror_plvt_tx {O2 compliance}] 0.30125 1e-4 "out at the first step"
}

# the sweep leaves the band, comes back and leaves again the other way
case mirror/compliance_takes_the_first_crossing {
    foreach {name first second} {up_then_down 1.018 0.97 down_then_up 0.982 1.03} {
        set shape [list 20 1.002 21 $first 22 1.0 60 0.995 61 $second]
        lassign [mirror_test::variant $name.log {} {} [list {mirror_nlvt_plain3 O1} $shape {mirror_plvt_tx O1} $shape]] \
            code output
        expect $code 0 "$name, exit code"
        set found [mirror_test::read $output]
        expect_near [dict get $found mirror_nlvt_plain3 {O1 compliance}] 0.5975 1e-4 "$name, NMOS"
        expect_near [dict get $found mirror_plvt_tx {O1 compliance}] 0.4025 1e-4 "$name, PMOS"
    }
}

case mirror/diode_node_just_inside_and_outside_the_rails {
    foreach cell {mirror_nlvt_plain3 mirror_plvt_tx} other {mirror_plvt_tx mirror_nlvt_plain3} {
        foreach value {0.0005 1.1995} {
            lassign [mirror_test::variant diode_in.log [list [list $cell output G] $value]] code output
            expect $code 0 "$cell G at $value V, exit code"
            mirror_test::expect_figures $output $cell [dict get $mirror_test::expected $cell] "$cell G at $value V"
        }
        foreach value {-0.0005 1.2005 0 1.2} {
            set result [mirror_test::variant diode_out.log [list [list $cell output G] $value]]
            mirror_test::expect_refused $result $cell "$cell G at $value V" $other
            expect [string match "*$cell: the diode node G sits at*" [lindex $result 1]] 1 "$cell G at $value V, message"
        }
    }
}

case mirror/missing_or_garbled_lines_fail_without_a_figure {
    set plain mirror_nlvt_plain3
    set tx mirror_plvt_tx
    foreach {name set unset drop cell} [list \
        missing_current {} [list "$plain output O2"] {} $plain \
        missing_diode {} [list "$tx output G"] {} $tx \
        missing_supply {} [list "$plain output VDD"] {} $plain \
        missing_dump_state {} [list "$tx dump2 DUMP"] {} $tx \
        missing_off_side {} [list "$tx dump1 O1"] {} $tx \
        missing_sweep {} {} [list "$plain O4"] $plain \
        missing_cell {} [dict keys [dict filter $mirror_test::currents key "$tx *"]] \
            [list "$tx O1" "$tx O2"] $tx \
        garbled_current [list "$tx output O1" 1.2018E-0x] {} {} $tx \
        nan_current [list "$plain output O4" nan] {} {} $plain \
        minus_nan_current [list "$tx output DUMP" -nan] {} {} $tx \
        inf_current [list "$plain output O1" inf] {} {} $plain \
        word_current [list "$tx dump1 DUMP" undefined] {} {} $tx \
        cut_current [list "$tx dump2 DUMP" ""] {} {} $tx \
        cut_diode [list "$plain output G" ""] {} {} $plain \
    ] {
        mirror_test::expect_refused [mirror_test::variant $name.log $set $unset {} $drop] $cell $name \
            [expr {$cell eq $plain ? $tx : $plain}]
    }

    # sweep lines edited in the text
    set lines [mirror_test::lines $mirror_test::currents $mirror_test::shapes]
    set place [lsearch -glob $lines "mirror_sweep $plain O2 0.35 *"]
    foreach {name line} [list \
        cut_sweep [lrange [lindex $lines $place] 0 3] \
        nan_sweep "[lrange [lindex $lines $place] 0 3] nan" \
        garbled_sweep "[lrange [lindex $lines $place] 0 3] -7.976E-0x" \
        inf_volts "[lrange [lindex $lines $place] 0 2] inf [lindex $lines $place 4]" \
    ] {
        set result [mirror_test::score $name.log [lreplace $lines $place $place $line]]
        mirror_test::expect_refused $result $plain $name
    }
    set one [lsearch -all -inline -not -glob $lines "mirror_sweep $tx O2 *"]
    mirror_test::expect_refused [mirror_test::score single_point.log [linsert $one end "mirror_sweep $tx O2 0.3 2.3952E-05"]] \
        $tx single_point $plain
    mirror_test::expect_refused [mirror_test::variant zero_start.log {} {} [list "$tx O2" {0 0.0 1 1.0}]] \
        $tx zero_start $plain

    lassign [mirror_test::score empty.log {}] code output
    expect [expr {$code != 0}] 1 "empty log, exit code"
    expect [mirror_test::read $output] {} "empty log, figures"
}

# a saved log that stops inside the last sweep must not give a compliance
# from the point where it stops
case mirror/log_cut_off_inside_a_sweep_fails {
    set lines [mirror_test::lines $mirror_test::currents $mirror_test::shapes]
    set place [lsearch -glob $lines "mirror_sweep mirror_plvt_tx O2 0.5 *"]
    set result [mirror_test::score cut_off.log [lrange $lines 0 $place]]
    mirror_test::expect_refused $result mirror_plvt_tx "cut off at 0.5 V" mirror_nlvt_plain3
}

case mirror/sweep_with_a_gap_or_pasted_twice_fails {
    set lines [mirror_test::lines $mirror_test::currents $mirror_test::shapes]
    set place [lsearch -glob $lines "mirror_sweep mirror_plvt_tx O2 0.5 *"]
    set result [mirror_test::score gap.log [lreplace $lines $place $place]]
    mirror_test::expect_refused $result mirror_plvt_tx "a point missing at 0.5 V" mirror_nlvt_plain3

    set sweep [lsearch -all -inline -glob $lines "mirror_sweep mirror_plvt_tx O1 *"]
    set result [mirror_test::score pasted.log [concat $lines $sweep]]
    mirror_test::expect_refused $result mirror_plvt_tx "the O1 sweep given twice" mirror_nlvt_plain3
}

case mirror/current_given_twice_fails {
    set lines [mirror_test::lines $mirror_test::currents $mirror_test::shapes]
    set line [lsearch -inline -glob $lines "mirror_current mirror_plvt_tx output O1 *"]
    lassign [mirror_test::score twice.log [concat $lines [list $line]]] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [string match "*given twice*" $output] 1 "message"
    expect [mirror_test::read $output] {} "figures"
}

case mirror/netlist_cells_must_match_their_cases {
    set log [mirror_test::write good.log "[join [mirror_test::lines $mirror_test::currents $mirror_test::shapes] \n]\n"]
    foreach {name text pattern} {
        stray.spice ".subckt mirror_stray G VC O1 S B\n.ends\n" "*mirror_stray has no case*"
        ports.spice ".subckt mirror_plvt_tx G VC O1 GO1 GD1 O2 GO2 GD2 S B\n.ends\n" "*mirror_plvt_tx has ports*"
        pair.spice ".subckt ccpair_nlvt_small DA GA DB GB S B\n.ends\n" "*ccpair_nlvt_small is not a mirror*"
    } {
        set netlist [mirror_test::write $name ".subckt mirror_nlvt_plain3 G VC O1 O2 O4 S B\n.ends\n$text"]
        lassign [mirror_test::bench [list SIGNOFF_NETLIST $netlist] --log $log] code output
        expect [expr {$code != 0}] 1 "$name, exit code"
        expect [string match $pattern $output] 1 "$name, message"
        expect [mirror_test::read $output] {} "$name, figures"
    }

    lassign [mirror_test::bench [list SIGNOFF_NETLIST [mirror_test::write empty.spice "* no cell\n"]] --log $log] code output
    expect [expr {$code != 0}] 1 "empty netlist, exit code"
    expect [string match "*defines no cell*" $output] 1 "empty netlist, message"
}

case mirror/extracted_plain3_at_tt {
    lassign [mirror_test::simulate $mirror_test::extracted extracted] code output
    expect $code 0 "exit code"
    set found [mirror_test::read $output]
    expect [dict keys $found] mirror_nlvt_plain3 "cells"
    foreach weight {1 2 4} {
        set error [dict get $found mirror_nlvt_plain3 [list O$weight output]]
        if {$error >= 1.0} {
            error "O$weight: ratio error $error % is 1 % or more"
        }
        set edge [dict get $found mirror_nlvt_plain3 [list O$weight compliance]]
        expect [expr {$edge >= 0.0 && $edge < 0.7}] 1 "O$weight compliance $edge V below the held 0.7 V"
    }
    expect [llength [figures $output ratio_error_pct]] 3 "ratio figures"
    expect [llength [figures $output compliance_v]] 3 "compliance figures"
}

# the mirror devices of each branch, found from the schematic: group by the
# drain of the cascode on each inner net, G for the reference
proc mirror_test::groups {netlist} {
    set mirrors {}
    set cascodes {}
    foreach line [split [spice::read_text $netlist netlist] \n] {
        lassign $line name drain gate source
        if {![string match -nocase x* $name]} {
            continue
        }
        if {$gate eq "G"} {
            dict set mirrors $drain $name
        } elseif {$gate eq "VC"} {
            dict set cascodes $source $drain
        }
    }
    set groups {}
    dict for {inner name} $mirrors {
        dict lappend groups [dict get $cascodes $inner] $name
    }
    return $groups
}

# one op of the schematic held as the bench holds it, with the drain current
# of every mirror device; at the default reltol the devices report currents
# 0.7 % off their terminal currents, so the tolerance is tightened
proc mirror_test::drain_currents {netlist} {
    variable case
    set params [toroid::read_case $case]
    set hold [expr {([dict get $params output_low] + [dict get $params output_high]) / 2.0}]
    set reference [expr {[dict get $params reference] * [dict get $params current] * 1e-6}]
    set groups [mirror_test::groups $netlist]
    set probes {}
    dict for {group names} $groups {
        foreach name $names {
            dict set probes $name "@m.xcell.[string tolower $name].msky130_fd_pr__nfet_01v8_lvt\[id\]"
        }
    }
    set control [list "save [join [dict values $probes]]" "op"]
    dict for {name probe} $probes {
        lappend control "echo drain $name \$&$probe"
    }
    set deck [join [list "mirror ratio from the drain currents of the mirror devices" \
        ".include [mirror_test::header]" ".include [file normalize $netlist]" \
        ".option reltol=1e-6 abstol=1e-15" "vhigh high 0 dc 1.2" \
        "iref high g dc $reference" ".nodeset v(g)=0.6" \
        "vshift shift 0 dc [dict get $params cascode_shift]" "evc vc shift g 0 1" \
        "vout out 0 dc $hold" "xcell g vc out out out 0 0 mirror_nlvt_plain3" \
        ".control" {*}$control ".endc" ".end" ""] \n]
    set log [spice::run $deck [file join $mirror_test::folder drains] drains]

    set currents {}
    foreach line [split $log \n] {
        if {[regexp {^drain (\S+) (\S+)$} $line -> name value]} {
            dict set currents $name $value
        }
    }
    set sums {}
    dict for {group names} $groups {
        set sum 0.0
        foreach name $names {
            if {![dict exists $currents $name] || ![spice::finite [dict get $currents $name]]} {
                error "no drain current of $name"
            }
            set sum [expr {$sum + [dict get $currents $name]}]
        }
        dict set sums $group $sum
    }
    return $sums
}

case mirror/ratio_agrees_with_device_drain_currents {
    set sums [mirror_test::drain_currents $mirror_test::schematic]
    expect [lsort [dict keys $sums]] {G O1 O2 O4} "groups"
    expect_near [expr {[dict get $sums G] * 1e6}] 4.0 0.001 "reference current in uA"

    lassign [mirror_test::simulate $mirror_test::schematic schematic] code output
    expect $code 0 "exit code"
    set found [mirror_test::read $output]
    foreach weight {1 2 4} {
        set hand [expr {100.0 * abs([dict get $sums O$weight] / ($weight * [dict get $sums G]) - 1.0)}]
        expect_near [dict get $found mirror_nlvt_plain3 [list O$weight output]] $hand 0.01 "O$weight"
    }
}

# with one of the four O4 units gone, O4 carries 3/4 of its current
case mirror/removed_unit_of_o4_reads_25_pct {
    set lines [split [spice::read_text $mirror_test::schematic netlist] \n]
    set units [lrange [dict get [mirror_test::groups $mirror_test::schematic] O4] 0 1]
    set inner {}
    foreach line $lines {
        if {[lindex $line 0] in $units} {
            lappend inner [lindex $line 1]
        }
    }
    set kept {}
    foreach line $lines {
        lassign $line name drain gate source
        if {$name ni $units && !($gate eq "VC" && $source in $inner)} {
            lappend kept $line
        }
    }
    expect [expr {[llength $lines] - [llength $kept]}] 4 "lines removed"
    set netlist [mirror_test::write removed_unit.spice [join $kept \n]]

    lassign [mirror_test::simulate $netlist removed_unit] code output
    expect $code 0 "exit code"
    set found [mirror_test::read $output]
    expect_near [dict get $found mirror_nlvt_plain3 {O4 output}] 25.0 1.0 "O4"
    foreach weight {1 2} {
        set error [dict get $found mirror_nlvt_plain3 [list O$weight output]]
        if {$error >= 1.0} {
            error "O$weight: ratio error $error % is 1 % or more"
        }
    }
}

case mirror/failed_simulation_fails {
    lassign [mirror_test::bench [list SIGNOFF_NETLIST $mirror_test::extracted SIGNOFF_HEADER [mirror_test::header] \
        SIGNOFF_VDD 1.2 SIGNOFF_DIR [file join $mirror_test::folder failed] NGSPICE false]] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [string match "*ngspice failed*" $output] 1 "message"
    expect [mirror_test::read $output] {} "figures"
    expect [figures $output ratio_error_pct] {} "ratio figures"
}

proc mirror_test::made_up {polarity steered regulated} {
    set ports [expr {$steered ? {G VC RD O1 GO1 GD1 DUMP S B} : {G VC RD O1 S B}}]
    if {!$regulated} {
        set ports [lsearch -all -inline -not -exact $ports RD]
    }
    return [dict create name cell ports $ports polarity $polarity reference 1 current 12e-6 \
        steered $steered regulated $regulated shift 0.3 from vss low 0.1 high 0.5 branches 1]
}

case mirror/regulated_reference_is_held_by_the_bias_amplifier {
    set deck [mirror::deck [list [mirror_test::made_up p 1 1]] header.spice cells.spice 1.2 amp.spice]
    set lines [split $deck \n]
    foreach line {".include amp.spice" "iref1 rd1 0 dc 1.2e-5" "vref1 ref1 0 dc 0.3"
            "xamp1 rd1 ref1 g1 nb1 high 0 toroid_bias_amp" "x1 g1 vc1 rd1 o1_1 go1_1 gd1_1 dump1 high high cell"
            "vvc1 vc1 0 dc 0.0" "vgo1_1 go1_1 0 dc 0.0" "vgd1_1 gd1_1 0 dc 1.2"} {
        expect [expr {$line in $lines}] 1 "line '$line'"
    }
    expect [llength [lsearch -all $lines "iref1 g1 *"]] 0 "ideal source on G"
    expect_error {mirror::deck [list [mirror_test::made_up p 1 1]] header.spice cells.spice 1.2} "*bias amplifier*"
}

# a diode reference copies only a cascode whose gate follows it, so a
# steered cell with a diode switches its cascodes between the rail and VC
case mirror/diode_steered_cascodes_switch_to_the_bias {
    set deck [mirror::deck [list [mirror_test::made_up n 1 0]] header.spice cells.spice 1.2]
    set lines [split $deck \n]
    foreach line {"iref1 high g1 dc 1.2e-5" "evc1 vc1 shift1 g1 0 1" "vshift1 shift1 0 dc 0.3"
            "vgo1_1 sel_go1_1 0 dc 1" "bgo1_1 go1_1 0 v = 0 + (v(vc1) - 0) * v(sel_go1_1)"
            "vgd1_1 sel_gd1_1 0 dc 0" "alter vgo1_1 dc = 0" "alter vgd1_1 dc = 1"} {
        expect [expr {$line in $lines}] 1 "line '$line'"
    }
    expect [string match "*toroid_bias_amp*" $deck] 0 "amplifier in a diode deck"
}

case mirror/regulated_nmos_case_is_refused {
    set folder [file join $mirror_test::folder nmos_regulated]
    file mkdir $folder
    set params [toroid::read_case [file join $harness::root tests cases mirror_nlvt_steer1.case]]
    dict set params regulated 1
    set handle [open [file join $folder mirror_nlvt_steer1.case] w]
    dict for {key value} $params {
        puts $handle "$key $value"
    }
    close $handle
    expect_error {mirror::cell mirror_nlvt_steer1 [toroid::mirror_ports $params] $folder} "*PMOS mirror only*"
}
