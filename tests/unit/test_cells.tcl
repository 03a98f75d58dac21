source [file join $harness::root benches spice.tcl]

namespace eval cells_test {
    variable folder [file join $harness::root build tests cells]
    variable ports {INP INN CLK OUTP OUTN NB VDD VSSA VSUB}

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
        XMNOP OUTP LP VSSA VSSA nfet_01v8_lvt 1 0.35
        XMNON OUTN LN VSSA VSSA nfet_01v8_lvt 1 0.35
    }
    variable thesis_pair {
        XMISOP SP CLK DP VSSA nfet_01v8_lvt 1.5 0.35
        XMISON SN CLK DN VSSA nfet_01v8_lvt 1.5 0.35
        XMINP DP INP VSSA VSSA nfet_03v3_nvt 5 0.8
        XMINN DN INN VSSA VSSA nfet_03v3_nvt 5 0.8
    }
    variable lane_latch {
        XMPLP LP LN VDD VDD pfet_01v8_lvt 6 0.35
        XMPLN LN LP VDD VDD pfet_01v8_lvt 6 0.35
        XMNLP LP LN SP VSSA nfet_01v8_lvt 6 0.35
        XMNLN LN LP SN VSSA nfet_01v8_lvt 6 0.35
        XMRSTP LP CLK VDD VDD pfet_01v8_lvt 1 0.35
        XMRSTN LN CLK VDD VDD pfet_01v8_lvt 1 0.35
        XMPOP OUTP LP VDD VDD pfet_01v8_lvt 1 0.35
        XMPON OUTN LN VDD VDD pfet_01v8_lvt 1 0.35
        XMNOP OUTP LP VSSA VSSA nfet_01v8_lvt 1 0.35
        XMNON OUTN LN VSSA VSSA nfet_01v8_lvt 1 0.35
        XMISOP SP CLK DP VSSA nfet_01v8_lvt 1.5 0.35
        XMISON SN CLK DN VSSA nfet_01v8_lvt 1.5 0.35
        XMINP DP INP VSSA VSSA nfet_01v8_lvt 2 0.5
        XMINN DN INN VSSA VSSA nfet_01v8_lvt 2 0.5
        XMEQ SN CLK SP VDD pfet_01v8_lvt 1.68 0.35
    }
    variable preamp {
        XMPAP XN INP TAIL VSSA nfet_03v3_nvt 25 0.8
        XMPAN XP INN TAIL VSSA nfet_03v3_nvt 25 0.8
        XMTAIL TAIL NB VSSA VSSA nfet_01v8_lvt 8.8 1
    }
    variable devices [dict create toroid_sa_isolated [concat $latch_devices $thesis_pair] \
        toroid_sa_conventional [concat $latch_devices {
        XMINP SP INP TAIL VSSA nfet_03v3_nvt 5 0.8
        XMINN SN INN TAIL VSSA nfet_03v3_nvt 5 0.8
        XMTAIL TAIL CLK VSSA VSSA nfet_01v8_lvt 3 0.35
    }] toroid_sa_latch $lane_latch toroid_sa $preamp]

    # name, ends, body, model and L of each poly load
    variable resistors [dict create toroid_sa {
        XRLP XN VDD VSSA res_xhigh_po_0p69 16
        XRLN XP VDD VSSA res_xhigh_po_0p69 16
    }]
}

proc cells_test::netlist {cell} {
    return [file join $harness::root build spice $cell.spice]
}

# element lines of the cell's own subcircuit, continuations joined
proc cells_test::elements {cell} {
    set lines {}
    set inside 0
    foreach line [split [spice::read_text [cells_test::netlist $cell] netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {!$inside} {
            continue
        } elseif {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[string trim $line] ne "" && ![regexp {^\s*[*.]} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# {name end end body model l} of each poly resistor
proc cells_test::resistors {cell} {
    set found {}
    foreach line [cells_test::elements $cell] {
        lassign [regexp -all -inline {\S+} $line] name first second body model
        if {[string match sky130_fd_pr__res_* $model]} {
            if {![regexp -nocase {\yL=(\S+)} $line -> l]} {
                error "no L on $name"
            }
            regsub {^sky130_fd_pr__} $model {} model
            lappend found [list $name $first $second $body $model [expr {double($l)}]]
        }
    }
    return $found
}

# instance lines of the project's own subcircuits
proc cells_test::instances {cell} {
    return [lmap line [cells_test::elements $cell] {
        if {[string match sky130_fd_pr__* [lindex $line end]] || [regexp {sky130_fd_pr__} $line]} continue
        set line
    }]
}

# {name drain gate source body model w l} of each device, in netlist order
proc cells_test::devices {cell} {
    set found {}
    foreach line [cells_test::elements $cell] {
        lassign [regexp -all -inline {\S+} $line] name drain gate source body model
        if {![string match sky130_fd_pr__?fet* $model]} {
            continue
        }
        if {![regexp -nocase {\yW=(\S+)} $line -> w] || ![regexp -nocase {\yL=(\S+)} $line -> l]} {
            error "no W or L on $name"
        }
        regsub {^sky130_fd_pr__} $model {} model
        lappend found [list $name $drain $gate $source $body $model [expr {double($w)}] [expr {double($l)}]]
    }
    return $found
}

# one deck with the cell twice, INP 10 mV above INN on one and below on the other
# the lane's latch alone sits at its preamplifier's output common mode
proc cells_test::decide {cell common} {
    variable folder
    set run [file join $folder $cell]
    file mkdir $run
    set bias [expr {$cell eq "toroid_sa_latch" ? "" : "nb "}]
    set substrate [expr {$cell eq "toroid_sa_latch" ? "" : "vsub "}]
    set lines [list "* decision of $cell at $common V common mode" \
        ".include [tt_header_with_resistors [file join $run tt.spice]]" ".include [cells_test::netlist $cell]" \
        "Vdd vdd 0 1.2" "Vsub vsub 0 0" "Vclk clk 0 pwl 0 0 2n 0 2.05n 1.2" "Vhigh high 0 [expr {$common + 0.005}]" \
        "Vlow low 0 [expr {$common - 0.005}]" "Inb vdd nb 12u" "Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1" \
        "Xabove high low clk outp_above outn_above ${bias}vdd 0 $substrate$cell" \
        "Xbelow low high clk outp_below outn_below ${bias}vdd 0 $substrate$cell" \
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

proc cells_test::ports {cell subckts ports} {
    expect [file exists [cells_test::netlist $cell]] 1 "netlist [cells_test::netlist $cell]"
    set found [spice::subckts [cells_test::netlist $cell]]
    expect [dict keys $found] $subckts "subcircuits"
    expect [dict get $found $cell] $ports "ports"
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

    variable resistors
    set expected {}
    if {[dict exists $resistors $cell]} {
        foreach {name first second body model l} [dict get $resistors $cell] {
            lappend expected [list $name $first $second $body $model [expr {double($l)}]]
        }
    }
    expect [lsort -index 0 [cells_test::resistors $cell]] [lsort -index 0 $expected] "poly resistors"
    set latch [expr {$cell eq "toroid_sa" ? {{XLATCH XP XN CLK OUTP OUTN VDD VSSA toroid_sa_latch}} : {}}]
    expect [cells_test::instances $cell] $latch "subcircuit instances"
}

proc cells_test::kit_only {cell} {
    foreach line [cells_test::elements $cell] {
        set name [lindex $line 0]
        expect [string toupper [string index $name 0]] X "element kind of $name"
        expect [regexp -nocase {(^|\s)(m|mult)\s*=} $line] 0 "m= on $name"
    }
    foreach resistor [cells_test::resistors $cell] {
        if {![string match res_xhigh_po_* [lindex $resistor 4]]} {
            error "[lindex $resistor 0]: model [lindex $resistor 4] is not used in the lane"
        }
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

proc cells_test::decides {cell common} {
    set log [cells_test::decide $cell $common]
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

foreach {cell subckts common} {
    toroid_sa {toroid_sa toroid_sa_latch} 0.3
    toroid_sa_isolated toroid_sa_isolated 0.3
    toroid_sa_conventional toroid_sa_conventional 0.3
    toroid_sa_latch toroid_sa_latch 1.0
} {
    set ports [expr {$cell eq "toroid_sa_latch" ? {INP INN CLK OUTP OUTN VDD VSSA} : $cells_test::ports}]
    case cells/$cell/subckt_has_its_ports_in_order [list cells_test::ports $cell $subckts $ports]
    case cells/$cell/holds_exactly_the_drawn_devices [list cells_test::drawn $cell]
    case cells/$cell/kit_devices_only_without_m [list cells_test::kit_only $cell]
    case cells/$cell/decides_10mv_at_${common}v [list cells_test::decides $cell $common]
}

# the sheets are generated; the committed ones must be what the script writes
case cells/sheets_match_their_generator {
    set folder [file join $harness::root build tests cells sheets]
    file delete -force $folder
    file mkdir $folder
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set cells {toroid_sa toroid_sa_latch toroid_sa_isolated toroid_sa_conventional}
    lassign [run $python cells/sheets.py $folder {*}$cells] code output
    expect $code 0 "generator: $output"
    foreach cell $cells {
        set handle [open [file join $folder $cell.sch]]
        set made [read $handle]
        close $handle
        set handle [open cells/$cell.sch]
        set committed [read $handle]
        close $handle
        expect [expr {$made eq $committed}] 1 "$cell.sch as generated"
    }
}
