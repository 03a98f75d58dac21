set magic_command [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

foreach bad {bad_width bad_device} {
    case generator/$bad/draws_nothing [string map [list @bad@ $bad] {
        set folder [file join $harness::root build tests generator @bad@]
        file delete -force $folder
        file mkdir $folder
        set gds [file join $folder @bad@.gds]
        lassign [run {*}$magic_command scripts/build_case.tcl -- tests/cases/bad/@bad@.case $folder $gds] code output
        expect [expr {$code != 0}] 1 "exit code"
        expect [regexp {error: parameter (w|device)} $output] 1 "message names the parameter"
        expect [file exists $gds] 0 "gds written"
        expect [glob -nocomplain -directory $folder *.mag] {} "cells saved"
    }]
}

foreach {bad parameter} {bad_mirror_segments segments bad_mirror_cascode cascode_l bad_ring_width width
        bad_ring_region inner_h bad_ring_tub tub bad_ring_inner inner bad_shield_pitch strap_pitch} {
    case generator/$bad/draws_nothing [string map [list @bad@ $bad @parameter@ $parameter] {
        set folder [file join $harness::root build tests generator @bad@]
        file delete -force $folder
        file mkdir $folder
        set gds [file join $folder @bad@.gds]
        lassign [run {*}$magic_command scripts/build_case.tcl -- tests/cases/bad/@bad@.case $folder $gds] code output
        expect [expr {$code != 0}] 1 "exit code"
        expect [regexp {error: parameter @parameter@\y} $output] 1 "message names the parameter: $output"
        expect [file exists $gds] 0 "gds written"
        expect [glob -nocomplain -directory $folder *.mag] {} "cells saved"

        set out [file join $folder @bad@.spice]
        lassign [run tclsh scripts/netlist_case.tcl tests/cases/bad/@bad@.case $out] code output
        expect [expr {$code != 0}] 1 "netlister exit code"
        expect [file exists $out] 0 "netlist written"
    }]
}

case generator/netlister_refuses_bad_case {
    set out [file join $harness::root build tests generator bad.spice]
    lassign [run tclsh scripts/netlist_case.tcl tests/cases/bad/bad_width.case $out] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [file exists $out] 0 "netlist written"
}

case generator/built_mirrors_have_labelled_ports {
    lappend auto_path [file join $harness::root lib]
    package require toroid::plan
    set cells 0
    foreach path [glob tests/cases/mirror_*.case] {
        set params [toroid::read_case $path]
        set handle [open build/mag/[dict get $params cell].mag]
        set text [read $handle]
        close $handle
        foreach port [toroid::mirror_ports $params] {
            expect [regexp "\n\[rf\]label metal\\d \[^\n\]* $port\nport " $text] 1 "$port in [dict get $params cell]"
        }
        incr cells
    }
    expect $cells 8 "mirror cases"
}

case generator/built_cells_have_labelled_ports {
    foreach path [glob -directory build/mag ccpair_*.mag] {
        if {[string match *_seg.mag $path]} {
            continue
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach port {DA GA DB GB S B} {
            expect [regexp "\n\[rf\]label metal\\d \[^\n\]* $port\nport " $text] 1 "$port in [file tail $path]"
        }
    }
}

# the reference lines of each combination of cascodes, regulation and steering
case generator/mirror_reference_lines {
    lappend auto_path [file join $harness::root lib]
    package require toroid::netlist
    set stack {cell m generator mirror device pfet_01v8_lvt w 2.5 l 1 cascode_w 2 cascode_l 1 bits 1 reference 1 segments 2 rows 2 dummies 1 steered 1}

    set text [toroid::mirror_netlist m $stack]
    expect [regexp -line {^\.subckt m G VC O1 GO1 GD1 DUMP S B$} $text] 1 "diode ports"
    expect [regexp -all -line {^XC\d+ G VC n\d+ B sky130_fd_pr__pfet_01v8_lvt w=2.000 l=1.000$} $text] 2 "diode cascodes"
    expect [regexp -all -line {^XD\d+d B B B B } $text] 6 "tied third places"
    expect [regexp -all -line {^XE\d+ DUMP B } $text] 0 "reference dump cascodes"

    set text [toroid::mirror_netlist m [dict replace $stack regulated 1]]
    expect [regexp -line {^\.subckt m G VC RD O1 GO1 GD1 DUMP S B$} $text] 1 "regulated ports"
    expect [regexp -all -line {^XM\d+ n\d+ G S B } $text] 4 "mirror devices"
    expect [regexp -all -line {^XC\d+ RD VC n\d+ B sky130_fd_pr__pfet_01v8_lvt w=2.000 l=1.000$} $text] 2 "reference cascodes"
    expect [regexp -all -line {^XC\d+ G } $text] 0 "cascodes on G"
    expect [regexp -all -line {^XE\d+ DUMP B n\d+ B sky130_fd_pr__pfet_01v8_lvt w=2.000 l=1.000$} $text] 2 "reference dump cascodes"
    expect [regexp -all -line {^XE\d+ DUMP GD1 n\d+ B } $text] 2 "branch dump cascodes"
    expect [regexp -all -line {^XD\d+d B B B B } $text] 4 "tied third places of the dummies"

    set text [toroid::mirror_netlist m [dict replace $stack regulated 1 steered 0]]
    expect [regexp -line {^\.subckt m G VC RD O1 S B$} $text] 1 "plain regulated ports"
    expect [regexp -all -line {^XC\d+ RD VC n\d+ B } $text] 2 "plain regulated reference cascodes"
    expect [regexp -all -line {^XE} $text] 0 "no dump cascodes"

    set copy [dict replace [dict remove $stack cascode_w cascode_l] cascodes 0 steered 0]
    set text [toroid::mirror_netlist m $copy]
    expect [regexp -line {^\.subckt m G O1 S B$} $text] 1 "diode ports without cascodes"
    expect [regexp -all -line {^XM\d+ G G S B sky130_fd_pr__pfet_01v8_lvt w=2.500 l=1.000$} $text] 2 "diode devices"
    expect [regexp -all -line {^XM\d+ O1 G S B } $text] 2 "branch devices"
    expect [regexp -all -line {^XD\d+m B B B B } $text] 4 "dummies"
    expect [regexp -all -line {^X\S+ \S*n\d+ } $text] 0 "inner nodes"
    expect [regexp -all -line {^X(C|E|D\d+[cd])} $text] 0 "cascodes"

    set text [toroid::mirror_netlist m [dict replace $copy regulated 1]]
    expect [regexp -line {^\.subckt m G RD O1 S B$} $text] 1 "regulated ports without cascodes"
    expect [regexp -all -line {^XM\d+ RD G S B } $text] 2 "reference devices on RD"
    expect [regexp -all -line {^XM\d+ G G S B } $text] 0 "diode devices"
}
