namespace eval aspect_test {
    variable script [file join $harness::root benches aspect.tcl]
}

# the study refuses a width on or near a bin edge of the native model
case aspect/widths_near_a_bin_edge_are_refused {
    foreach {width pattern} {4.0 "*within 0.05 um of the bin edge at 4.0 um*" 4.04 "*bin edge at 4.0 um*"
            3.96 "*bin edge at 4.0 um*" 0.42 "*outside the native model's bins*" wide "*outside the native model's bins*"} {
        lassign [run tclsh $aspect_test::script --widths $width --cells toroid_sa_isolated] code output
        expect [expr {$code != 0}] 1 "exit code at $width"
        expect [string match $pattern $output] 1 "message at $width: $output"
        expect [regexp -line {^toroid_sa_isolated\s} $output] 0 "table at $width"
    }
}

# a width just clear of the edge passes its check, and a failed bench run
# then stops the study with no table
case aspect/failed_run_stops_without_a_table {
    lassign [run env NGSPICE=false tclsh $aspect_test::script --widths 4.06 --cells toroid_sa_isolated] code output
    expect [expr {$code != 0}] 1 "exit code"
    expect [string match "*toroid_sa_isolated at W 4.06 um: the kickback bench exited with*" $output] 1 "message: $output"
    expect [regexp -line {^toroid_sa_isolated\s} $output] 0 "table"
    expect [figures $output peak_mv] {} "figure"
}
