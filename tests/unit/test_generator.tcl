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
