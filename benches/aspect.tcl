source [file join [file dirname [file dirname [file normalize [info script]]]] tests harness.tcl]
source [file join $harness::root benches spice.tcl]

namespace eval aspect {
    variable root $harness::root
    variable folder [file join $root build aspect]
    variable bench [file join $root benches kickback.tcl]
    variable cells {toroid_sa_isolated toroid_sa_conventional}
    variable pair {XMINP XMINN}
    variable model sky130_fd_pr__nfet_03v3_nvt
    variable length 0.8
    variable widths {2.5 5 10}
    variable vdd 1.2
    variable levels {1 2 3 4}

    # W bin edges of the native model in um, kept clear because either of
    # two parameter sets can apply on an edge
    variable edges {0.42 0.7 1.0 4.0 101}
    variable clearance 0.05
}

proc aspect::check_width {width} {
    variable edges
    variable clearance
    if {![spice::finite $width] || $width <= [lindex $edges 0] || $width >= [lindex $edges end]} {
        error "W $width um lies outside the native model's bins ([lindex $edges 0] to [lindex $edges end] um)"
    }
    foreach edge $edges {
        if {abs($width - $edge) < $clearance} {
            error "W $width um lies within $clearance um of the bin edge at $edge um"
        }
    }
}

# the built cell with both input devices at a new W and every other line kept
proc aspect::variant {cell width path} {
    variable root
    variable pair
    variable model
    variable length
    set source [file join $root build spice $cell.spice]
    set lines [split [spice::read_text $source netlist] \n]
    set changed {}
    set written {}
    foreach line $lines {
        set name [string toupper [lindex [regexp -inline {^\S+} $line] 0]]
        if {$name in $pair} {
            if {![regexp "\\s$model\\s+L=(\\S+)\\s+W=(\\S+)\\s" $line -> found_length found_width]} {
                error "$source: $name is not a $model with L and W on its first line"
            }
            if {$found_length != $length} {
                error "$source: $name has L $found_length um, not $length um"
            }
            if {[regsub -all {\sW=\S+\s} $line " W=$width " line] != 1} {
                error "$source: $name holds more than one W"
            }
            lappend changed $name
        }
        lappend written $line
    }
    if {[lsort $changed] ne [lsort $pair]} {
        error "$source: input devices found are [list $changed], not $pair"
    }

    set differ 0
    foreach old $lines new $written {
        incr differ [expr {$old ne $new}]
    }
    if {$differ > [llength $pair]} {
        error "$source: the variant differs on $differ lines"
    }
    return [write_text $path [join $written \n]]
}

# typical models with the kit's resistors, which the extracted wire needs
proc aspect::header {} {
    variable folder
    set kit [file join [spice::setting PDK_ROOT] sky130A libs.tech combined]
    set path [tt_header [file join $folder tt.spice]]
    set text [spice::read_text $path header]
    set corner ".include [file join $kit corners tt.spice]"
    set resistors ".include [file join $kit continuous models_resistors.spice]"
    if {[string first $corner $text] < 0} {
        error "the tt header has no line '$corner'"
    }
    return [write_text $path [string map [list $corner "$resistors\n$corner"] $text]]
}

proc aspect::names {} {
    variable levels
    set names [list peak_mv wrong_decisions]
    foreach level $levels {
        lappend names peak_l${level}_mv
        foreach k {1 2 3} {
            lappend names rx_ref${k}_l${level}_mv
        }
    }
    return $names
}

# one kickback run; returns the bench's figures as a dict, or stops
proc aspect::simulate {cell width header} {
    variable folder
    variable bench
    variable vdd
    set run [file join $folder $cell w$width]
    file mkdir $run
    set netlist [aspect::variant $cell $width [file join $run $cell.spice]]

    # the bench writes its own single-thread spiceinit only when none is given
    set start [clock milliseconds]
    lassign [run env -u SPICE_USERINIT_DIR SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header SIGNOFF_VDD=$vdd \
        SIGNOFF_DIR=$run [info nameofexecutable] $bench] code output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    write_text [file join $run kickback.out] $output
    if {$code != 0} {
        error "$cell at W $width um: the kickback bench exited with $code, see [file join $run kickback.out]\n$output"
    }

    set result [dict create seconds $seconds]
    foreach name [aspect::names] {
        set values [figures $output $name]
        if {[llength $values] != 1 || ![spice::finite [lindex $values 0]]} {
            error "$cell at W $width um: $name is '[join $values {, }]', not one number, see [file join $run kickback.out]"
        }
        dict set result $name [lindex $values 0]
    }
    return $result
}

proc aspect::report {results} {
    variable levels
    variable length
    puts [format "%-24s %6s %6s %9s %9s %9s %9s %9s %6s %7s" cell W_um W/L peak_mv \
        {*}[lmap level $levels {string cat l$level}] wrong run_s]
    foreach {key result} $results {
        lassign $key cell width
        set row [format "%-24s %6s %6.2f %9.3f" $cell $width [expr {$width / $length}] [dict get $result peak_mv]]
        foreach level $levels {
            append row [format " %9.3f" [dict get $result peak_l${level}_mv]]
        }
        append row [format " %6d %7.1f" [dict get $result wrong_decisions] [dict get $result seconds]]
        puts $row
    }

    puts "\nRX - REFK at the first decision after the first edge, mV"
    set heads {}
    foreach level $levels {
        foreach k {1 2 3} {
            lappend heads ref${k}_l$level
        }
    }
    puts [format "%-24s %6s%s" cell W_um [join [lmap head $heads {format " %9s" $head}] ""]]
    foreach {key result} $results {
        lassign $key cell width
        set row [format "%-24s %6s" $cell $width]
        foreach level $levels {
            foreach k {1 2 3} {
                append row [format " %9.3f" [dict get $result rx_ref${k}_l${level}_mv]]
            }
        }
        puts $row
    }
}

proc aspect::main {argv} {
    variable cells
    variable widths
    if {[llength $argv] % 2} {
        error "options take a value each: $argv"
    }
    foreach {option value} $argv {
        switch -- $option {
            --widths { set widths [split $value ,] }
            --cells { set cells [split $value ,] }
            default { error "unknown option $option (allowed: --widths W,W,..., --cells NAME,...)" }
        }
    }
    foreach width $widths {
        aspect::check_width $width
    }

    set header [aspect::header]
    set results {}
    set start [clock milliseconds]
    foreach cell $cells {
        foreach width $widths {
            set result [aspect::simulate $cell $width $header]
            puts stderr [format "%s at W %s um: peak_mv %.3f in %.1f s" $cell $width [dict get $result peak_mv] [dict get $result seconds]]
            lappend results [list $cell $width] $result
        }
    }
    aspect::report $results
    puts [format "\n%d runs in %.1f s, one ngspice thread each, at tt and %s V" \
        [expr {[llength $results] / 2}] [expr {([clock milliseconds] - $start) / 1000.0}] $aspect::vdd]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {aspect::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
