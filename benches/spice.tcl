namespace eval spice {}

proc spice::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc spice::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# --cases DIR and --log FILE of a bench, as {cases log}
proc spice::options {argv} {
    set cases tests/cases
    set log ""
    if {[llength $argv] % 2} {
        error "options take a value each: $argv"
    }
    foreach {option value} $argv {
        switch -- $option {
            --cases { set cases $value }
            --log { set log $value }
            default { error "unknown option $option (allowed: --cases DIR, --log FILE)" }
        }
    }
    return [list $cases $log]
}

# model header, supply and run folder that signoff gives a bench
proc spice::conditions {bench} {
    set header [file normalize [spice::setting SIGNOFF_HEADER]]
    set vdd [spice::setting SIGNOFF_VDD]
    if {![spice::finite $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a supply voltage: $vdd"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "local"}]
        set folder [file join build tests $bench $corner]
    }
    return [list $header $vdd $folder]
}

proc spice::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# {name ports} of every subcircuit in a netlist
proc spice::subckts {path} {
    set text [spice::read_text $path netlist]
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            lappend found $name [string toupper [regexp -all -inline {\S+} $ports]]
        }
    }
    return $found
}

# run ngspice on a deck in a folder, return its log
proc spice::run {deck folder name} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle

    # outside signoff the kit models still need ngspice's hsa mode
    set settings [list OMP_NUM_THREADS=1]
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $handle
        lappend settings SPICE_USERINIT_DIR=[file normalize $folder]
    }
    set program [expr {[info exists ::env(NGSPICE)] ? $::env(NGSPICE) : "ngspice"}]

    # notes on stderr would land inside echoed lines, so keep them apart
    set notes [file join $folder $name.err]
    set failed [catch {exec env {*}$settings {*}$program -b $path > $log 2> $notes} message]
    set text ""
    set other ""
    if {[file readable $log]} {
        set text [spice::read_text $log "ngspice log"]
    }
    if {[file readable $notes]} {
        set other [spice::read_text $notes "ngspice notes"]
    }
    if {$failed} {
        error "ngspice failed ($message), see $log"
    }
    foreach line [split "$text\n$other" \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|Timestep too small|Unable to open} $line]} {
            error "ngspice reported '[string trim $line]', see $log"
        }
    }
    return $text
}
