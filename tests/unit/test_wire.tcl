source [file join $harness::root benches wire.tcl]

namespace eval wire_test {
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    variable folder [file join $harness::root build tests wire unit]
    variable bench [file join $harness::root benches wire.tcl]
    variable extracted [file join $harness::root build extracted]

    # a clean log, capacitance in F and coupled charge in C
    variable clean {
        wire_cap shield_m3_lane 5.03313E-14
        wire_cap shield_m3_agg 5.03313E-14
        wire_charge shield_m3_agg 1.2E-16
        wire_charge shield_m3_open 8.22222E-15
        wire_cap shield_m3_open 4.53325E-14
    }
}

proc wire_test::write {name text} {
    variable folder
    return [write_text [file join $folder $name] $text]
}

proc wire_test::bench {settings args} {
    variable bench
    return [run_bench $bench $settings {*}$args]
}

proc wire_test::header {} {
    variable folder
    return [tt_header_with_resistors [file join $folder tt.spice]]
}

proc wire_test::netlist {name cells} {
    set lines {}
    foreach cell $cells {
        set ports [dict get {shield_m3_lane {W WB G} shield_m3_agg {W WB A G} shield_m3_open {W WB A}} $cell]
        lappend lines ".subckt $cell $ports" ".ends"
    }
    return [wire_test::write $name "[join $lines \n]\n"]
}

proc wire_test::log {name entries} {
    set text "Circuit: wire bench\n"
    foreach {kind cell value} $entries {
        append text "$kind $cell $value\n"
    }
    return [wire_test::write $name $text]
}

# score a log on a netlist as signoff would run the bench
proc wire_test::score {log {netlist ""} {header ""}} {
    if {$netlist eq ""} {
        set netlist [wire_test::netlist three.spice {shield_m3_lane shield_m3_agg shield_m3_open}]
    }
    if {$header eq ""} {
        set header [wire_test::header]
    }
    return [wire_test::bench [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header] --cases tests/cases --log $log]
}

# figures printed under each cell, as {cell {name value ...} ...}
proc wire_test::parse {output} {
    set found {}
    set cell ""
    foreach line [split $output \n] {
        if {[regexp {^cell (\S+)$} $line -> cell]} {
            dict set found $cell {}
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $cell $name $value
        }
    }
    return $found
}

# sum of the netlist's capacitors between two nets of a cell
proc wire_test::capacitors {path between} {
    set total 0.0
    foreach line [split [spice::read_text $path netlist] \n] {
        if {[regexp -nocase {^\s*C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {[lsort [list $a $b]] eq [lsort $between]} {
                set total [expr {$total + $value}]
            }
        }
    }
    return $total
}

case wire/ratio_in_both_orders {
    expect_near [wire::coupling_ratio 2.0e-15 8.0e-15 twin] 0.25 1e-12 "shielded smaller"
    expect_near [wire::coupling_ratio 9.0e-15 8.0e-15 twin] 1.125 1e-12 "shielded larger"
    expect [wire::coupling_ratio 0.0 8.0e-15 twin] 0.0 "no coupling"

    set entries [string map {1.2E-16 9.1E-15} $wire_test::clean]
    lassign [wire_test::score [wire_test::log larger.log $entries]] code output
    expect $code 0 "exit code"
    set figures [wire_test::parse $output]
    expect_near [dict get $figures shield_m3_agg coupling_ratio] [expr {9.1 / 8.22222}] 1e-5 "larger ratio"
    expect [expr {[dict get $figures shield_m3_agg coupling_ratio] > 1}] 1 "ratio above 1"

    lassign [wire_test::score [wire_test::log smaller.log $wire_test::clean]] code output
    expect $code 0 "exit code"
    set figures [wire_test::parse $output]
    expect_near [dict get $figures shield_m3_agg coupling_ratio] [expr {0.12 / 8.22222}] 1e-6 "smaller ratio"
    expect_near [dict get $figures shield_m3_agg coupled_fc] 0.12 1e-4 "coupled charge"
    expect_near [dict get $figures shield_m3_open coupled_fc] 8.2222 1e-4 "twin's coupled charge"
    expect_near [dict get $figures shield_m3_lane wire_cap_ff] 50.3313 1e-4 "lane capacitance"
    expect [dict exists $figures shield_m3_lane coupled_fc] 0 "lane has no aggressor"
    expect [dict exists $figures shield_m3_open coupling_ratio] 0 "open has no twin"
}

case wire/zero_twin_just_past_the_floor {
    expect_near [wire::coupling_ratio 1e-16 1.01e-18 twin] [expr {1e-16 / 1.01e-18}] 1e-6 "just inside"
    expect_error {wire::coupling_ratio 1e-16 0.99e-18 twin} "*twin twin has no coupled charge*"
    expect_error {wire::coupling_ratio 1e-16 0.0 twin} "*no coupled charge*"
    expect_error {wire::coupling_ratio 1e-16 -8e-15 twin} "*no coupled charge*"

    foreach {name twin} {zero.log 0.0 noise.log -3e-37 under.log 9.9e-19} {
        set entries [string map [list 8.22222E-15 $twin] $wire_test::clean]
        lassign [wire_test::score [wire_test::log $name $entries]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        set figures [wire_test::parse $output]
        expect [dict exists $figures shield_m3_agg] 0 "$name figures of the cell"
        expect [regexp {error: shield_m3_agg: twin shield_m3_open has no coupled charge} $output] 1 "$name message"
        expect [dict exists $figures shield_m3_lane wire_cap_ff] 1 "$name other cells"
    }
}

case wire/missing_twin_fails_the_cell {
    set lonely [wire_test::netlist lonely/agg.spice {shield_m3_lane shield_m3_agg}]
    file delete [file join [file dirname $lonely] shield_m3_open.spice]
    lassign [wire_test::score [wire_test::log lonely.log $wire_test::clean] $lonely] code output
    expect [expr {$code != 0}] 1 "exit code"
    set figures [wire_test::parse $output]
    expect [dict exists $figures shield_m3_agg] 0 "figures of the cell"
    expect [regexp {error: shield_m3_agg: no netlist of twin shield_m3_open} $output] 1 "message"
    expect [dict exists $figures shield_m3_lane wire_cap_ff] 1 "other cells"

    # the twin's own netlist beside the cell's serves as well
    set beside [wire_test::netlist beside/shield_m3_agg.spice {shield_m3_agg}]
    wire_test::netlist beside/shield_m3_open.spice {shield_m3_open}
    lassign [wire_test::score [wire_test::log beside.log $wire_test::clean] $beside] code output
    expect $code 0 "beside exit code"
    expect_near [dict get [wire_test::parse $output] shield_m3_agg coupling_ratio] [expr {0.12 / 8.22222}] 1e-6 "beside ratio"

    # a twin netlist that holds some other cell is no twin
    set wrong [wire_test::netlist wrong/shield_m3_agg.spice {shield_m3_agg}]
    wire_test::netlist wrong/shield_m3_open.spice {shield_m3_lane}
    lassign [wire_test::score [wire_test::log wrong.log $wire_test::clean] $wrong] code output
    expect [expr {$code != 0}] 1 "wrong twin exit code"
    expect [regexp {defines no cell shield_m3_open} $output] 1 "wrong twin message"
    expect [figures $output coupling_ratio] {} "wrong twin figures"
}

case wire/garbled_output_fails_without_a_figure {
    foreach {name from to message} {
        nan.log 5.03313E-14 nan {wire_cap of shield_m3_lane is not a number}
        garbled.log 1.2E-16 1.2E-1x {wire_charge of shield_m3_agg is not a number}
        unevaluated.log 8.22222E-15 {$&twin_charge} {wire_charge of shield_m3_open is not a number}
        zero.log 4.53325E-14 0 {wire_cap of shield_m3_open is not positive}
        negative.log 1.2E-16 -1.2E-16 {wire_charge of shield_m3_agg is negative}
    } {
        set entries $wire_test::clean
        set index [lsearch -exact $entries $from]
        lassign [wire_test::score [wire_test::log $name [lreplace $entries $index $index $to]]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*error: *$message*" $output] 1 "$name message"
        expect [expr {[llength [figures $output wire_cap_ff]] < 3}] 1 "$name figures"
    }

    foreach {name cut message} {
        missing_cap.log 0 {no wire_cap of shield_m3_lane}
        missing_charge.log 6 {no wire_charge of shield_m3_agg}
        missing_twin_charge.log 9 {no wire_charge of shield_m3_open}
    } {
        set entries [lreplace $wire_test::clean $cut [expr {$cut + 2}]]
        lassign [wire_test::score [wire_test::log $name $entries]] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*$message in the ngspice output*" $output] 1 "$name message"
    }

    # a line cut short or given twice leaves no cell scored
    foreach {name text message} {
        short.log "wire_cap shield_m3_lane\n" {unreadable line}
        twice.log "wire_cap shield_m3_lane 5.03313E-14\n" {given twice}
    } {
        set path [wire_test::log $name $wire_test::clean]
        set handle [open $path a]
        puts -nonewline $handle $text
        close $handle
        lassign [wire_test::score $path] code output
        expect [expr {$code != 0}] 1 "$name exit code"
        expect [string match "*$message*" $output] 1 "$name message"
        expect [figures $output wire_cap_ff] {} "$name figures"
    }

    lassign [wire_test::score [wire_test::write blank.log ""]] code output
    expect [expr {$code != 0}] 1 "blank log exit code"
    expect [figures $output wire_cap_ff] {} "blank log figures"
}

case wire/missing_inputs_fail {
    set log [wire_test::log clean.log $wire_test::clean]
    set netlist [wire_test::netlist three.spice {shield_m3_lane shield_m3_agg shield_m3_open}]
    set header [wire_test::header]

    set absent [file join $wire_test::folder absent.spice]
    file delete $absent
    lassign [wire_test::score $log $absent] code output
    expect [expr {$code != 0}] 1 "missing netlist exit code"
    expect [string match "*cannot be read*" $output] 1 "missing netlist message"

    lassign [wire_test::bench [list SIGNOFF_NETLIST "" SIGNOFF_HEADER $header] --log $log] code output
    expect [expr {$code != 0}] 1 "unset netlist exit code"

    set stray [wire_test::write stray.spice ".subckt shield_stray W WB G\n.ends\n"]
    lassign [wire_test::score $log $stray] code output
    expect [expr {$code != 0}] 1 "cell without a case exit code"
    expect [string match "*shield_stray has no case*" $output] 1 "cell without a case message"

    set ports [wire_test::write ports.spice ".subckt shield_m3_lane W WB A G\n.ends\n"]
    lassign [wire_test::score $log $ports] code output
    expect [expr {$code != 0}] 1 "wrong ports exit code"
    expect [string match "*has ports {W WB A G}, its case gives {W WB G}*" $output] 1 "wrong ports message"

    lassign [wire_test::score $log $netlist $absent] code output
    expect [expr {$code != 0}] 1 "missing header exit code"
    expect [figures $output wire_cap_ff] {} "missing header figures"

    set bare [wire_test::write bare.spice "* no rescap file\n.temp 27\n"]
    lassign [wire_test::score $log $netlist $bare] code output
    expect [expr {$code != 0}] 1 "header without rescap exit code"
    expect [string match "*give rm3 0 times, not once*" $output] 1 "header without rescap message"
    expect [figures $output wire_cap_ff] {} "header without rescap figures"

    set rescap [wire_test::write rescap/res_none__cap_none.spice ".param\n+ rm1=0.125\n+ rm2=0.125\n"]
    set partial [wire_test::write partial.spice ".include $rescap\n"]
    lassign [wire_test::score $log $netlist $partial] code output
    expect [expr {$code != 0}] 1 "rescap without rm3 exit code"
    expect [string match "*give rm3 0 times, not once*" $output] 1 "rescap without rm3 message"

    set empty [file join $wire_test::folder no_gds]
    file mkdir $empty
    lassign [wire_test::bench [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header] --gds $empty --log $log] code output
    expect [expr {$code != 0}] 1 "missing GDS exit code"
    expect [string match "*GDS * cannot be read*" $output] 1 "missing GDS message"
    expect [figures $output wire_res_ohm] {} "missing GDS figures"

    lassign [wire_test::bench [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header PYTHON_EXE false] --log $log] code output
    expect [expr {$code != 0}] 1 "failed klayout exit code"
    expect [string match "*wire_res.py failed*" $output] 1 "failed klayout message"
    expect [figures $output wire_res_ohm] {} "failed klayout figures"
}

# by hand, 500.75 squares from the W label at x = 0.25 um to the WB label at
# x = 501 um on a 1 um wire, at the kit's typical and high sheet resistance
case wire/resistance_is_squares_times_sheet {
    set cell [dict create name shield_m3_lane layer met3]
    lassign [wire::resistance build/gds $cell [wire_test::header]] ohms count sheet file
    expect_near $count 500.75 1e-6 "squares"
    expect $sheet 0.047 "typical sheet"
    expect $file res_typical__cap_typical.spice "rescap file"
    expect_near $ohms [expr {500.75 * 0.047}] 1e-9 "typical resistance"

    set high [wire_test::write high.spice ".include [file join $wire_test::kit rescap res_high__cap_high.spice]\n"]
    lassign [wire::resistance build/gds $cell $high] ohms
    expect_near $ohms [expr {500.75 * 0.0533}] 1e-9 "high resistance"

    set narrow [dict create name shield_m3_narrow layer met3]
    lassign [wire::resistance build/gds $narrow [wire_test::header]] ohms count
    expect_near $count [expr {200.75 / 0.3}] 1e-4 "narrow squares"
}

# the charge must be the netlist's W-A capacitance times the supply, and the
# capacitance the sum of the capacitors on W and WB
case wire/extracted_agg_and_open_match_their_capacitors {
    set agg [file join $wire_test::extracted shield_m3_agg.spice]
    set open [file join $wire_test::extracted shield_m3_open.spice]
    set settings [list SIGNOFF_NETLIST $agg SIGNOFF_HEADER [wire_test::header] SIGNOFF_VDD 1.2 \
        SIGNOFF_DIR [file join $wire_test::folder extracted]]
    lassign [wire_test::bench $settings --cases tests/cases] code output
    expect $code 0 "exit code: $output"
    set figures [dict get [wire_test::parse $output] shield_m3_agg]

    set twin [expr {[wire_test::capacitors $open {W A}] * 1.2e15}]
    set own [expr {[wire_test::capacitors $agg {W A}] * 1.2e15}]
    expect_near $twin 8.2222 0.01 "twin's hand charge in fC"
    expect [regexp {twin shield_m3_open coupled (\S+) fC} $output -> printed] 1 "twin's charge printed"
    expect_near [expr {$printed / $twin}] 1.0 0.02 "twin's charge over hand"
    expect_near [dict get $figures coupled_fc] $own [expr {0.02 * $twin}] "shielded charge"
    expect_near [dict get $figures coupling_ratio] [expr {$own / $twin}] 0.02 "ratio"

    set total 0.0
    foreach net {W WB} {
        foreach other {A G untied_substrate} {
            set total [expr {$total + [wire_test::capacitors $agg [list $net $other]]}]
        }
    }
    expect_near [expr {[dict get $figures wire_cap_ff] / ($total * 1e15)}] 1.0 0.02 "capacitance over the netlist sum"
    expect_near [dict get $figures wire_res_ohm] [expr {500.75 * 0.047}] 1e-3 "resistance"
}

# with the roles swapped the twin is the shielded wire, which couples nothing
case wire/extracted_zero_twin_fails {
    set settings [list SIGNOFF_NETLIST [file join $wire_test::extracted shield_m3_open.spice] \
        SIGNOFF_HEADER [wire_test::header] SIGNOFF_VDD 1.2 SIGNOFF_DIR [file join $wire_test::folder swapped]]
    lassign [wire_test::bench $settings --cases tests/cases/wire] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [regexp {error: shield_m3_open: twin shield_m3_agg has no coupled charge} $output] 1 "message: $output"
    expect [figures $output coupled_fc] {} "figures"
}

case wire/failed_simulation_fails {
    set settings [list SIGNOFF_NETLIST [file join $wire_test::extracted shield_m3_agg.spice] \
        SIGNOFF_HEADER [wire_test::header] SIGNOFF_VDD 1.2 SIGNOFF_DIR [file join $wire_test::folder failed] NGSPICE false]
    lassign [wire_test::bench $settings --cases tests/cases] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [string match "*ngspice failed*" $output] 1 "message"
    expect [figures $output wire_cap_ff] {} "figures"
}

# the settling plan allows the lane's wire at most 100 fF
case wire/lane_wire_within_the_settling_budget {
    set settings [list SIGNOFF_NETLIST [file join $wire_test::extracted shield_m3_lane.spice] \
        SIGNOFF_HEADER [wire_test::header] SIGNOFF_VDD 1.2 SIGNOFF_DIR [file join $wire_test::folder lane]]
    lassign [wire_test::bench $settings --cases tests/cases] code output
    expect $code 0 "exit code: $output"
    set capacitance [dict get [wire_test::parse $output] shield_m3_lane wire_cap_ff]
    if {$capacitance > 100.0 || $capacitance < 10.0} {
        error "shield_m3_lane: $capacitance fF against the 100 fF budget"
    }
}
