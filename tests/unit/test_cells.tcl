source [file join $harness::root scripts spice.tcl]

namespace eval cells_test {
    variable folder [file join $harness::root build tests cells]
    variable ports {INP INN CLK OUTP OUTN NB VDD VSSA}

    # name drain gate source body model w l
    variable latch_devices {
        XMPLP LP LN VDD VDD pfet_01v8_lvt 1 0.35
        XMPLN LN LP VDD VDD pfet_01v8_lvt 1 0.35
        XMNLP LP LN SP VSSA nfet_01v8_lvt 1 0.35
        XMNLN LN LP SN VSSA nfet_01v8_lvt 1 0.35
        XMRSTP LP CLK VDD VDD pfet_01v8_lvt 1 0.35
        XMRSTN LN CLK VDD VDD pfet_01v8_lvt 1 0.35
        XMPOP OUTP LP VDD VDD pfet_01v8_lvt 1 0.35
        XMPON OUTN LN VDD VDD pfet_01v8_lvt 1 0.35
        XMNOP OUTP LP VSSA VSSA nfet_01v8_lvt 0.5 0.35
        XMNON OUTN LN VSSA VSSA nfet_01v8_lvt 0.5 0.35
    }
    variable devices [dict create toroid_sa_latch [concat $latch_devices {
        XMISOP SP CLK DP VSSA nfet_01v8_lvt 1.5 0.35
        XMISON SN CLK DN VSSA nfet_01v8_lvt 1.5 0.35
        XMINP DP INP VSSA VSSA nfet_03v3_nvt 5 0.8
        XMINN DN INN VSSA VSSA nfet_03v3_nvt 5 0.8
    }] toroid_sa_conventional [concat $latch_devices {
        XMINP SP INP TAIL VSSA nfet_03v3_nvt 5 0.8
        XMINN SN INN TAIL VSSA nfet_03v3_nvt 5 0.8
        XMTAIL TAIL CLK VSSA VSSA nfet_01v8_lvt 3 0.35
    }]]
}

proc cells_test::netlist {cell} {
    return [file join $harness::root build spice $cell.spice]
}

# element lines of a netlist with their continuations joined
proc cells_test::elements {cell} {
    set lines {}
    foreach line [split [spice::read_text [cells_test::netlist $cell] netlist] \n] {
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[string trim $line] ne "" && ![regexp {^\s*[*.]} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# {name drain gate source body model w l} of each device, in netlist order
proc cells_test::devices {cell} {
    set found {}
    foreach line [cells_test::elements $cell] {
        lassign [regexp -all -inline {\S+} $line] name drain gate source body model
        if {![regexp -nocase {\yW=(\S+)} $line -> w] || ![regexp -nocase {\yL=(\S+)} $line -> l]} {
            error "no W or L on $name"
        }
        regsub {^sky130_fd_pr__} $model {} model
        lappend found [list $name $drain $gate $source $body $model [expr {double($w)}] [expr {double($l)}]]
    }
    return $found
}

# one deck with the cell twice, INP 10 mV above INN on one and below on the other
proc cells_test::decide {cell} {
    variable folder
    set run [file join $folder $cell]
    file mkdir $run
    set lines [list "* decision of $cell at 0.3 V common mode" \
        ".include [tt_header [file join $run tt.spice]]" ".include [cells_test::netlist $cell]" \
        "Vdd vdd 0 1.2" "Vclk clk 0 pwl 0 0 2n 0 2.05n 1.2" "Vhigh high 0 0.305" "Vlow low 0 0.295" \
        "Xabove high low clk outp_above outn_above 0 vdd 0 $cell" \
        "Xbelow low high clk outp_below outn_below 0 vdd 0 $cell" \
        ".option method=gear" ".control" "set num_threads=1" "tran 5p 4n 0 5p"]
    foreach side {above below} {
        foreach output {outp outn} {
            lappend lines "meas tran ${output}_${side}_reset find v(${output}_$side) at=1.9n" \
                "meas tran ${output}_${side} find v(${output}_$side) at=4n"
        }
    }
    lappend lines ".endc" ".end" ""
    return [spice::run [join $lines \n] $run decision]
}

proc cells_test::ports {cell} {
    variable ports
    expect [file exists [cells_test::netlist $cell]] 1 "netlist [cells_test::netlist $cell]"
    set subckts [spice::subckts [cells_test::netlist $cell]]
    expect [dict keys $subckts] $cell "subcircuits"
    expect [dict get $subckts $cell] $ports "ports"
}

proc cells_test::drawn {cell} {
    variable devices
    set expected {}
    foreach {name drain gate source body model w l} [dict get $devices $cell] {
        lappend expected [list $name $drain $gate $source $body $model [expr {double($w)}] [expr {double($l)}]]
    }
    set found [lsort -index 0 [cells_test::devices $cell]]
    set expected [lsort -index 0 $expected]
    expect [llength $found] [llength $expected] "device count"
    foreach device $found wanted $expected {
        expect $device $wanted "device [lindex $wanted 0]"
    }
}

proc cells_test::kit_only {cell} {
    foreach line [cells_test::elements $cell] {
        set name [lindex $line 0]
        expect [string toupper [string index $name 0]] X "element kind of $name"
        expect [regexp -nocase {(^|\s)(m|mult)\s*=} $line] 0 "m= on $name"
    }
    foreach device [cells_test::devices $cell] {
        lassign $device name - - - - model w l
        switch -- $model {
            nfet_03v3_nvt {
                if {$l <= 0.6 || $l >= 0.908} {
                    error "$name: L $l outside the native bin"
                }
                if {$w in {0.42 0.7 1.0 4.0}} {
                    error "$name: W $w on a native bin edge"
                }
            }
            nfet_01v8_lvt - pfet_01v8_lvt {
                if {$l < 0.35} {
                    error "$name: L $l below 0.35 um"
                }
            }
            default {
                error "$name: model $model is not used in the lane"
            }
        }
    }
}

proc cells_test::decides {cell} {
    set log [cells_test::decide $cell]
    set values {}
    foreach name {outp_above outn_above outp_below outn_below} {
        set value [figures $log $name]
        expect [spice::finite $value] 1 "$name at 4 ns"
        dict set values $name $value
        set reset [figures $log ${name}_reset]
        if {![spice::finite $reset] || $reset >= 0.3} {
            error "$name is '$reset' V in reset, expected below 0.3 V"
        }
    }
    foreach {high low} {outp_above outn_above outn_below outp_below} {
        if {[dict get $values $high] <= 0.9 || [dict get $values $low] >= 0.3} {
            error "$high [dict get $values $high] V and $low [dict get $values $low] V at 4 ns"
        }
    }
}

foreach cell {toroid_sa_latch toroid_sa_conventional} {
    case cells/$cell/subckt_has_the_eight_ports_in_order [list cells_test::ports $cell]
    case cells/$cell/holds_exactly_the_drawn_devices [list cells_test::drawn $cell]
    case cells/$cell/kit_devices_only_without_m [list cells_test::kit_only $cell]
    case cells/$cell/decides_10mv_at_0v3 [list cells_test::decides $cell]
}

# the sheets are generated; the committed ones must be what the script writes
case cells/sheets_match_their_generator {
    set folder [file join $harness::root build tests cells sheets]
    file delete -force $folder
    file mkdir $folder
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    lassign [run $python cells/sheets.py $folder toroid_sa_latch toroid_sa_conventional] code output
    expect $code 0 "generator: $output"
    foreach cell {toroid_sa_latch toroid_sa_conventional} {
        set handle [open [file join $folder $cell.sch]]
        set made [read $handle]
        close $handle
        set handle [open cells/$cell.sch]
        set committed [read $handle]
        close $handle
        expect [expr {$made eq $committed}] 1 "$cell.sch as generated"
    }
}
