set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require toroid

# arguments come after -- on magic's command line
set arguments [lrange $argv [expr {[lsearch $argv --] + 1}] end]
lassign $arguments case folder gds
if {[catch {
    set params [toroid::read_case $case]
    toroid::plan $params
    file mkdir $folder [file dirname $gds]
    toroid::build [dict get $params cell] $params $folder $gds
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
