source [file join $harness::root benches spice.tcl]

namespace eval fault_test {
    variable folder [file join $harness::root build tests faults]
}

# the project's sources in a fresh folder, with a patch applied when given
proc fault_test::copy {name {patch ""}} {
    variable folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {lib scripts benches tests/cases} {
        file mkdir [file dirname [file join $copy $part]]
        file copy [file join $harness::root $part] [file join $copy $part]
    }
    if {$patch ne ""} {
        lassign [run patch -p1 -d $copy -i [file join $harness::root $patch]] code output
        if {$code} {
            error "patch $patch does not apply: $output"
        }
    }
    return $copy
}

# the mirror bench at tt on one cell's schematic, written by the copy's netlister
proc fault_test::ratios {copy cell} {
    set netlist [file join $copy build $cell.spice]
    file mkdir [file dirname $netlist]
    lassign [run tclsh [file join $copy scripts netlist_case.tcl] [file join $copy tests cases $cell.case] $netlist] code output
    if {$code} {
        error "netlister failed: $output"
    }
    # the regulated cases are held by the bias amplifier of the tree under test
    file mkdir [file join $copy build spice]
    file copy -force [file join $harness::root build spice toroid_bias_amp.spice] [file join $copy build spice]
    set saved [array get ::env SIGNOFF_*]
    try {
        set ::env(SIGNOFF_NETLIST) $netlist
        set ::env(SIGNOFF_HEADER) [tt_header [file join $copy tt.spice]]
        set ::env(SIGNOFF_VDD) 1.2
        set ::env(SIGNOFF_DIR) [file join $copy run]
        lassign [run tclsh [file join $copy benches mirror.tcl] --cases [file join $copy tests cases]] code output
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
    if {$code} {
        error "mirror bench failed: $output"
    }
    return [figures $output ratio_error_pct]
}

# the fault against the hand figure of one unit of two, on the schematic
case faults/removed_mirror_unit_fails_the_ratio_at_tt {
    set clean [fault_test::ratios [fault_test::copy clean] mirror_plvt_tx]
    set faulty [fault_test::ratios [fault_test::copy removed_mirror_unit tests/faults/removed_mirror_unit.patch] mirror_plvt_tx]
    expect [llength $clean] 4 "clean figures"
    expect [llength $faulty] 4 "figures with the fault"
    foreach value $clean {
        expect [expr {$value < 1.0}] 1 "clean figure $value"
    }

    # O1 output and dump, then O2 output and dump: one of two units left on O2
    expect [expr {[lindex $faulty 0] < 1.0 && [lindex $faulty 1] < 1.0}] 1 "O1 with the fault: $faulty"
    expect_near [lindex $faulty 2] 50.0 1.0 "O2 output side with the fault"
    expect_near [lindex $faulty 3] 50.0 1.0 "O2 dump side with the fault"
}

# signoff applies each planted fault to a copy of the tree as it stands; a
# patch that no configuration lists yet must be named in signoff/pending
case faults/every_patch_applies_and_says_it_is_a_test_bug {
    set listed {}
    foreach config [glob signoff/*.toml] {
        set handle [open $config]
        foreach {line path} [regexp -all -inline {patch = "([^"]+)"} [read $handle]] {
            lappend listed $path
        }
        close $handle
    }
    set handle [open signoff/pending]
    set pending [read $handle]
    close $handle
    set count 0
    foreach path [lsort [glob tests/faults/*.patch]] {
        set handle [open $path]
        set first [gets $handle]
        close $handle
        expect [string match "deliberate test bug*" $first] 1 "$path first line"
        lassign [run patch -p1 --dry-run -s -i $path] code output
        expect $code 0 "$path applies: $output"
        if {$path ni $listed && [string first $path $pending] < 0} {
            error "$path is neither a \[\[fault\]\] entry nor named in signoff/pending"
        }
        incr count
    }
    expect [expr {$count >= [llength $listed]}] 1 "every listed patch exists"
    foreach path $listed {
        expect [file exists $path] 1 "$path exists"
    }
}

# the kickback bench at tt on toroid_sa drawn, netlisted and extracted from a
# patched copy of the sources
proc fault_test::kickback {name patch} {
    variable folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir $copy [file join $copy tests]
    foreach part {cells lib layout scripts signoff Makefile tests/cases} {
        file copy [file join $harness::root $part] [file join $copy $part]
    }
    lassign [run patch -p1 -d $copy -i [file join $harness::root $patch]] code output
    if {$code} {
        error "patch $patch does not apply: $output"
    }
    lassign [run make -s -C $copy build/gds/toroid_sa.gds build/spice/toroid_sa.spice] code output
    if {$code} {
        error "the patched amplifier does not build: $output"
    }
    lassign [run sh -c "cd [list $copy] && signoff extract signoff/lane.toml toroid_sa"] code output
    set netlist [file join $copy build extracted toroid_sa.spice]
    if {$code || ![file exists $netlist]} {
        error "the patched amplifier does not extract: $output"
    }
    set settings [list SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.2 \
        SIGNOFF_HEADER [tt_header_with_resistors [file join $copy tt.spice]] SIGNOFF_DIR [file join $copy run]]
    lassign [run_bench [file join $harness::root benches kickback.tcl] $settings] code output
    if {$code} {
        error "kickback bench failed: $output"
    }
    return [figures $output peak_mv]
}

# design review R7: behind the preamplifier the bypass is expected to stay
# under the row, so this case is a listed miss
case faults/bypassed_isolation_fails_kickback_at_tt {
    set peak [fault_test::kickback bypassed_isolation tests/faults/bypassed_isolation.patch]
    if {![spice::finite $peak] || $peak <= 10.0} {
        error "peak_mv with the bypassed isolation device is '$peak', within the 10 mV row"
    }
}

case faults/bypassed_isolation_p_fails_kickback_at_tt {
    set peak [fault_test::kickback bypassed_isolation_p tests/faults/bypassed_isolation_p.patch]
    if {![spice::finite $peak] || $peak <= 10.0} {
        error "peak_mv with the bypassed isolation device is '$peak', within the 10 mV row"
    }
}
