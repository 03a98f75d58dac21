lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require toroid::plan
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval wire {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 1e6
    variable rise 100e-12
    variable stop 1e-9
    variable max_step 2e-12
    # charges under 1 aC are the run's noise, never a coupling
    variable floor 1e-18
}

# --gds DIR besides the options of every bench, as {cases gds log}
proc wire::options {argv} {
    if {[llength $argv] % 2} {
        error "options take a value each: $argv"
    }
    set gds build/gds
    set rest {}
    foreach {option value} $argv {
        if {$option eq "--gds"} {
            set gds $value
        } else {
            lappend rest $option $value
        }
    }
    lassign [spice::options $rest] cases log
    return [list $cases $gds $log]
}

proc wire::read_shield {name folder} {
    set path [file join $folder $name.case]
    if {![file exists $path]} {
        error "cell $name has no case in $folder"
    }
    set params [toroid::read_case $path]
    if {[dict get $params generator] ne "shield"} {
        error "cell $name is not a shielded wire (generator [dict get $params generator])"
    }
    return $params
}

# the twin's subcircuit is taken from the bench's own netlist when it is
# there, else from TWIN.spice beside that netlist
proc wire::twin {name params netlist subckts folder} {
    set twin [dict get $params twin]
    if {$twin eq $name} {
        error "cell $name names itself as its twin"
    }
    if {![dict get $params aggressor]} {
        error "cell $name names a twin but has no aggressor"
    }
    set wanted [toroid::shield_ports [wire::read_shield $twin $folder]]
    if {"A" ni $wanted} {
        error "twin $twin of $name has no aggressor"
    }
    if {[dict exists $subckts $twin]} {
        set ports [dict get $subckts $twin]
        set source ""
    } else {
        set source [file join [file dirname $netlist] $twin.spice]
        if {![file readable $source]} {
            error "no netlist of twin $twin: it is not in $netlist and $source cannot be read"
        }
        set found [spice::subckts $source]
        if {![dict exists $found $twin]} {
            error "twin netlist $source defines no cell $twin"
        }
        set ports [dict get $found $twin]
        set source [file normalize $source]
    }
    if {$ports ne $wanted} {
        error "twin $twin has ports {$ports}, its case gives {$wanted}"
    }
    return [dict create name $twin ports $ports source $source]
}

# name, ports, layer and twin of every cell. A cell whose twin cannot be
# found keeps the reason as its problem, so that the other cells still run.
proc wire::cells {netlist folder} {
    set subckts [spice::subckts $netlist]
    set cells {}
    foreach {name ports} $subckts {
        set params [wire::read_shield $name $folder]
        set wanted [toroid::shield_ports $params]
        if {$ports ne $wanted} {
            error "cell $name has ports {$ports}, its case gives {$wanted}"
        }
        set cell [dict create name $name ports $ports layer [dict get $params layer] twin "" problem ""]
        if {[dict exists $params twin]} {
            if {[catch {wire::twin $name $params $netlist $subckts $folder} twin]} {
                dict set cell problem $twin
            } else {
                dict set cell twin $twin
            }
        }
        lappend cells $cell
    }
    if {![llength $cells]} {
        error "netlist $netlist defines no cell"
    }
    return $cells
}

# instance line of a cell, with each port on the node the map gives
proc wire::instance {label ports name map} {
    set nodes [lmap port $ports {dict get $map $port}]
    return "$label [join $nodes] $name"
}

proc wire::deck {cell header netlist vdd} {
    variable frequency
    variable rise
    variable stop
    variable max_step
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    set lines [list "wire bench: capacitance and coupled charge of $name" \
        ".include $header" ".include $netlist"]
    set twin [dict get $cell twin]
    if {$twin ne "" && [dict get $twin source] ne ""} {
        lappend lines ".include [dict get $twin source]"
    }
    lappend lines ".option method=gear"

    # WB is the wire's own far end, so it is driven with W
    lappend lines "vcap cap 0 dc 0 ac 1" \
        [wire::instance xcap $ports $name {W cap WB cap A 0 G 0}]
    set control [list "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "let wire_cap = abs(imag(i(vcap))) / (2 * pi * $frequency)" "echo wire_cap $name \$&wire_cap"]

    if {"A" in $ports} {
        set step [format "pwl(0 0 %g 0 %g %g)" $rise [expr {2 * $rise}] $vdd]
        lappend lines "vstep step 0 $step" "vhold hold 0 dc 0" \
            [wire::instance xhold $ports $name {W hold WB hold A step G 0}]
        set measures [list "meas tran charge integ i(vhold) from=0 to=$stop" "echo wire_charge $name \$&charge"]
        if {$twin ne ""} {
            lappend lines "vtwin twin 0 dc 0" \
                [wire::instance xtwin [dict get $twin ports] [dict get $twin name] {W twin WB twin A step G 0}]
            lappend measures "meas tran twin_charge integ i(vtwin) from=0 to=$stop" \
                "echo wire_charge [dict get $twin name] \$&twin_charge"
        }
        lappend control "tran [expr {$max_step / 2}] $stop 0 $max_step" {*}$measures
    }
    lappend lines ".control" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# {kind {cell value}} from the echo lines of a log
proc wire::parse {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(wire_cap|wire_charge)\s} $line]} {
            if {![regexp {^\s*(wire_cap|wire_charge)\s+(\S+)\s+(\S+)\s*$} $line -> kind name value]} {
                error "unreadable line: [string trim $line]"
            }
            if {[dict exists $found $kind $name]} {
                error "$kind of $name is given twice"
            }
            dict set found $kind $name $value
        }
    }
    return $found
}

proc wire::value {found kind name} {
    if {![dict exists $found $kind $name]} {
        error "no $kind of $name in the ngspice output"
    }
    set value [dict get $found $kind $name]
    if {![spice::finite $value]} {
        error "$kind of $name is not a number: '$value'"
    }
    return $value
}

proc wire::capacitance {found name} {
    set value [wire::value $found wire_cap $name]
    if {$value <= 0} {
        error "wire_cap of $name is not positive: $value"
    }
    return $value
}

proc wire::charge {found name} {
    variable floor
    set value [wire::value $found wire_charge $name]
    if {$value < -$floor} {
        error "wire_charge of $name is negative: $value"
    }
    return [expr {abs($value) < $floor ? 0.0 : $value}]
}

# coupled charge of a cell over that of its twin
proc wire::coupling_ratio {charge twin_charge twin} {
    variable floor
    foreach value [list $charge $twin_charge] {
        if {![spice::finite $value]} {
            error "coupled charge '$value' is not a number"
        }
    }
    if {$twin_charge < $floor} {
        error "twin $twin has no coupled charge ($twin_charge C), so no ratio can be taken"
    }
    return [expr {$charge / $twin_charge}]
}

# sheet resistance of a layer, from the rescap file that the header includes
proc wire::sheet_resistance {header layer} {
    if {![regexp {^met(\d)$} $layer -> level]} {
        error "no sheet resistance of layer $layer"
    }
    set parameter rm$level
    set found {}
    foreach line [split [spice::read_text $header "model header"] \n] {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            continue
        }
        if {[file tail [file dirname $path]] ne "rescap"} {
            continue
        }
        if {[file pathtype $path] eq "relative"} {
            set path [file join [file dirname $header] $path]
        }
        foreach row [split [spice::read_text $path "rescap file"] \n] {
            if {[regexp -nocase "^\\s*\\+?\\s*$parameter\\s*=\\s*(\\S+)\\s*\$" $row -> value]} {
                if {![spice::finite $value] || $value <= 0} {
                    error "$parameter in $path is not a sheet resistance: $value"
                }
                lappend found $value [file tail $path]
            }
        }
    }
    if {[llength $found] != 2} {
        error "the rescap files of $header give $parameter [expr {[llength $found] / 2}] times, not once"
    }
    return $found
}

proc wire::squares {gds name layer} {
    variable root
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set path [file join $gds $name.gds]
    if {![file readable $path]} {
        error "GDS $path cannot be read"
    }
    if {[catch {exec $python [file join $root checks wire_res.py] --gds $path --cell $name --layer $layer 2>@1} output]} {
        error "wire_res.py failed: [string trim $output]"
    }
    if {![regexp {^squares (\S+)$} [string trim $output] -> count] || ![spice::finite $count] || $count <= 0} {
        error "wire_res.py printed no squares: [string trim $output]"
    }
    return $count
}

# stand-in for the wire's resistance, the squares of the drawn wire between
# its labels times the kit's sheet resistance
proc wire::resistance {gds cell header} {
    set layer [dict get $cell layer]
    lassign [wire::sheet_resistance $header $layer] sheet file
    set count [wire::squares $gds [dict get $cell name] $layer]
    return [list [expr {$count * $sheet}] $count $sheet $file]
}

# one cell's lines, or an error and no figure
proc wire::figures {cell found resistance} {
    set name [dict get $cell name]
    set capacitance [wire::capacitance $found $name]
    lassign $resistance ohms count sheet file
    set lines [list "cell $name" \
        [format "  note: wire_res_ohm is %.2f squares of %s between the W and WB labels (klayout.pex square counting on the GDS) at %s ohm per square from %s" \
            $count [dict get $cell layer] $sheet $file] \
        [format "wire_cap_ff = %.4f" [expr {$capacitance * 1e15}]] \
        [format "wire_res_ohm = %.4f" $ohms]]
    if {"A" in [dict get $cell ports]} {
        set charge [wire::charge $found $name]
        set twin [dict get $cell twin]
        if {$twin ne ""} {
            set twin_name [dict get $twin name]
            set twin_charge [wire::charge $found $twin_name]
            set ratio [wire::coupling_ratio $charge $twin_charge $twin_name]
            lappend lines [format "  twin %s coupled %.4f fC" $twin_name [expr {$twin_charge * 1e15}]]
        }
        lappend lines [format "coupled_fc = %.4f" [expr {$charge * 1e15}]]
        if {$twin ne ""} {
            lappend lines [format "coupling_ratio = %.6f" $ratio]
        }
    }
    return [join $lines \n]
}

proc wire::main {argv} {
    lassign [wire::options $argv] cases gds log
    set netlist [spice::setting SIGNOFF_NETLIST]
    set cells [wire::cells $netlist $cases]
    set header [file normalize [spice::setting SIGNOFF_HEADER]]

    # a saved log is scored again without running ngspice
    set text ""
    if {$log ne ""} {
        set text [spice::read_text $log "ngspice log"]
    } else {
        lassign [spice::conditions wire] header vdd folder
    }

    set failures 0
    foreach cell $cells {
        set name [dict get $cell name]
        if {[catch {
            if {[dict get $cell problem] ne ""} {
                error [dict get $cell problem]
            }
            set resistance [wire::resistance $gds $cell $header]
            if {$log eq ""} {
                set text [spice::run [wire::deck $cell $header [file normalize $netlist] $vdd] $folder $name]
            }
            wire::figures $cell [wire::parse $text] $resistance
        } output]} {
            puts stderr "error: $name: $output"
            incr failures
            continue
        }
        puts $output
    }
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wire::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
