set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
cd [file dirname $here]

set misses {}
if {[file readable [file join $here misses]]} {
    set handle [open [file join $here misses]]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

# case bodies run at global level, so the runner keeps its own state apart
namespace eval runner {
    variable pattern [expr {[llength $::argv] ? [lindex $::argv 0] : "*"}]
    variable files [lsort [glob -directory [file join $::here unit] test_*.tcl]]
}
foreach runner::file $runner::files {
    if {[string match $runner::pattern [file tail $runner::file]]} {
        set runner::before [llength $harness::results]
        source $runner::file
        if {[llength $harness::results] == $runner::before} {
            lappend harness::results runner/[file tail $runner::file] fail "the file added no case"
        }
    }
}

set passed 0
set failed 0
set missed 0
foreach {name verdict message} $harness::results {
    set listed [expr {$name in $misses}]
    if {$verdict eq "pass"} {
        incr passed
        puts "pass  $name[expr {$listed ? "  (listed as a miss, now passes)" : ""}]"
    } elseif {$listed} {
        incr missed
        puts "miss  $name: $message"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
}
if {$missed} {
    puts "$missed listed misses (tests/misses), not counted as failures"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
