lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require toroid::netlist

lassign $argv case out
if {[catch {
    set params [toroid::read_case $case]
    set text [toroid::netlist [dict get $params cell] $params]
} message]} {
    puts stderr "error: $message"
    exit 1
}
set handle [open $out w]
puts -nonewline $handle $text
close $handle
