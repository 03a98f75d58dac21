namespace eval harness {
    variable results {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# a case passes when its body returns without error
proc case {name body} {
    variable harness::results
    if {[catch {uplevel 1 $body} message]} {
        lappend harness::results $name fail $message
    } else {
        lappend harness::results $name pass ""
    }
}

proc expect {actual expected {what ""}} {
    if {$actual ne $expected} {
        error "$what: expected '$expected', got '$actual'"
    }
}

proc expect_near {actual expected tolerance {what ""}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what: expected $expected within $tolerance, got '$actual'"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# run a program, return {exit-code output}
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

# "name = value" lines of a program's output
proc figures {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            lappend found $value
        }
    }
    return $found
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the kit's typical models, as the sign-off header gives them at tt
proc tt_header {path} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines {"* tt" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach file {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice
        corners/tt.spice rescap/res_typical__cap_typical.spice} {
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".option seed=1" ".temp 27" ".param vdd=1.2" ""
    return [write_text $path [join $lines \n]]
}

# the typical header with the kit's resistor models, which the extracted
# wire's end piece and the stand-in receiver need
proc tt_header_with_resistors {path} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set handle [open [tt_header $path]]
    set text [read $handle]
    close $handle
    set corner ".include [file join $kit corners tt.spice]"
    set resistors ".include [file join $kit continuous models_resistors.spice]\n.include [file join $kit continuous models_capacitors.spice]"
    return [write_text $path [string map [list $corner "$resistors\n$corner"] $text]]
}

# run a bench script with environment settings {NAME value ...}
proc run_bench {script settings args} {
    set names {}
    foreach {name value} $settings {
        lappend names $name=$value
    }
    return [run env {*}$names tclsh $script {*}$args]
}

# value at a time of a piecewise-linear waveform {t v t v ...}
proc pwl_value {points time} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    foreach {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# an ngspice print table of piecewise-linear columns {name points ...} at a
# fixed step
proc print_table {name columns stop step} {
    set text "table $name\n\n                 bench\n                 Transient Analysis\n[string repeat - 60]\n"
    append text "Index   time            [join [dict keys $columns] {    }]\n[string repeat - 60]\n"
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set row [list $index [format %.8e $time]]
        foreach points [dict values $columns] {
            lappend row [format %.8e [pwl_value $points $time]]
        }
        append text "[join $row \t]\t\n"
    }
    return $text
}
