lappend auto_path [file join $harness::root lib]
package require toroid::plan
source [file join $harness::root layout assemble.tcl]

# rows of parts: left edges with the gap, or ending at a right edge
case assemble/place_from_either_end {
    set widths {a 10.0 b 4.0}
    expect [assemble::place {a b} $widths 0.0] {a 0.0 b 12.0} "from the left"
    expect [assemble::place {a b} $widths 0.0 30.0] {a 14.0 b 26.0} "to the right"
    expect_error {assemble::place {a c} $widths 0.0} "part c has no width"
}

# tracks bottom up, spanning their taps; a net with no track or a port with
# no tap is handled
case assemble/tracks_span_their_taps {
    set taps {X {{1.0 0 strap 1} {7.0 0 strap -1}} Y {{3.0 0 strap 1}}}
    set tracks [assemble::tracks {X Y NB} $taps 20.0]
    expect [dict get $tracks X] {20.0 0.75 7.25} "X"
    expect [dict get $tracks Y] {21.2 2.75 3.25} "Y"
    expect [dict get $tracks NB] {22.4 0.0 1.0} "port without a tap"
    expect_error {assemble::tracks {X} $taps 20.0} "net Y reaches a part but has no track"
}

# an empty position moves the tracks above it up one pitch; a net given twice fails
case assemble/empty_track_positions {
    set taps {X {{1.0 0 strap 1}} Y {{3.0 0 strap 1}}}
    set tracks [assemble::tracks {X - - Y} $taps 20.0]
    expect [dict keys $tracks] {X Y} "no track at an empty position"
    expect [lindex [dict get $tracks Y] 0] 23.6 "Y three pitches above X"
    expect [lindex [dict get [assemble::tracks {X - Y} $taps 20.0] Y] 0] 22.4 "one empty position"
    expect_error {assemble::tracks {X Y X} $taps 20.0} "net X has two tracks"
}

# risers of the two rows clash within metal3 spacing unless one net shares a line
case assemble/clashes_just_past_spacing {
    # the up riser reaches the higher track, so the two overlap in y
    set tracks {X {21.2 0 10} Y {20.0 0 10}}
    foreach {apart count} {0.74 1 0.76 0} {
        set taps [dict create X [list [list 5.0 0 strap 1]] Y [list [list [expr {5.0 + $apart}] 30 strap -1]]]
        expect [assemble::clashes $taps $tracks] $count "apart $apart, down riser to the right"
        set taps [dict create Y [list [list [expr {5.0 - $apart}] 30 strap -1]] X [list [list 5.0 0 strap 1]]]
        expect [assemble::clashes $taps $tracks] $count "apart $apart, down riser to the left"
    }
    set taps {X {{5.0 0 strap 1} {5.0 30 strap -1}}}
    expect [assemble::clashes $taps $tracks] 0 "one net on one line"
    set taps {X {{5.0 0 strap 1} {5.3 30 strap -1}}}
    expect [assemble::clashes $taps $tracks] 1 "one net beside itself"
    set taps [dict create X [list [list 5.0 0 strap 1]] Y [list [list 5.2 30 strap -1]]]
    expect [assemble::clashes $taps {X {20.0 0 10} Y {30.0 0 10}}] 0 "down riser ending above the up riser"
}
