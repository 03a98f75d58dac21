source [file join [file dirname [file normalize [info script]]] kickback.tcl]

namespace eval compare {
    variable max_step 5e-12
    variable conventional [file join build spice toroid_sa_conventional.spice]

    # instance prefix of each cell's levels and supplies in the deck
    variable prefixes {isolated i conventional c}

    # the energy window opens this long before the second rising edge,
    # while every amplifier still rests in reset
    variable lead 1e-9
}

# {cell {name pins path} ...}. signoff passes both extracted cells in one
# netlist; a netlist with the isolated cell alone takes the conventional
# cell's schematic from the working tree, and says so.
proc compare::cells {} {
    variable conventional
    set isolated [spice::setting SIGNOFF_NETLIST]
    set amplifiers {}
    foreach {name pins} [sense::subckts $isolated] {
        if {[lsort $pins] eq [lsort $sense::ports]} {
            dict set amplifiers $name $pins
        }
    }
    if {[dict size $amplifiers] == 2} {
        if {![dict exists $amplifiers toroid_sa_conventional]} {
            error "netlist $isolated defines two amplifiers ([join [dict keys $amplifiers] {, }]) and neither is toroid_sa_conventional"
        }
        set other [lindex [dict keys [dict remove $amplifiers toroid_sa_conventional]] 0]
        set path [file normalize $isolated]
        puts "both cells from $path"
        return [dict create isolated [list $other [dict get $amplifiers $other] $path] \
            conventional [list toroid_sa_conventional [dict get $amplifiers toroid_sa_conventional] $path]]
    }
    puts "the conventional cell from [file normalize $conventional]"
    if {![file readable $conventional]} {
        error "the conventional cell's netlist [file join [pwd] $conventional] cannot be read (make lane builds it)"
    }
    set cells [dict create isolated [concat [sense::cell $isolated] [list [file normalize $isolated]]] \
        conventional [concat [sense::cell $conventional] [list [file normalize $conventional]]]]
    if {[lindex [dict get $cells isolated] 0] eq [lindex [dict get $cells conventional] 0]} {
        error "both netlists define [lindex [dict get $cells isolated] 0], so the bench would compare a cell with itself"
    }
    return $cells
}

# kickback's names of one level and the names that a cell's copy carries
proc compare::names {cell level} {
    variable prefixes
    set prefix [dict get $prefixes $cell]
    return [list xl$level. x$prefix$level. l${level}_d $prefix${level}_d]
}

proc compare::supply {cell level} {
    variable prefixes
    return i(v[dict get $prefixes $cell]$level)
}

proc compare::vectors {cell level} {
    set vectors [lmap vector [kickback::vectors $level] {string map [compare::names $cell $level] $vector}]
    return [concat $vectors [list [compare::supply $cell $level]]]
}

# a cell's tables renamed as kickback's, so its scorer reads them unchanged
proc compare::as_kickback {tables cell} {
    set renamed {}
    foreach level $kickback::levels {
        set table ${cell}_level$level
        if {![dict exists $tables $table]} {
            continue
        }
        set back [lreverse [compare::names $cell $level]]
        lassign [dict get $tables $table] columns rows
        dict set renamed level$level [list [lmap column $columns {string map $back $column}] $rows]
    }
    return $renamed
}

# three amplifiers of each cell on its own receiver at every level. Every
# level of a cell has its own supply, and the bias diodes another, so the
# energy holds the amplifiers alone.
proc compare::deck {cells header vdd max_step} {
    variable prefixes
    set rise $sense::clock_rise
    set period $kickback::period
    set delay $kickback::delay
    set isolated [lindex [dict get $cells isolated] 0]
    set conventional [lindex [dict get $cells conventional] 0]
    set lines [list "compare bench: three $isolated and three $conventional on the stand-in receiver at each level" \
        ".include $header" {*}[sense::receiver]]
    foreach path [lsort -unique [lmap {cell found} $cells {lindex $found 2}]] {
        lappend lines ".include $path"
    }
    lappend lines ".option method=gear"

    dict for {cell found} $cells {
        lappend lines ".subckt ${cell}_level CLK VDD BIAS level=1" \
            "Xrx RX REF1 REF2 REF3 0 toroid_rx_standin level={level}" {*}[sense::bias nb NB BIAS 0]
        foreach k {1 2 3} {
            lappend lines "Vin$k RX IN$k dc 0" [sense::instance X$k [lrange $found 0 1] \
                [dict create INP IN$k INN REF$k CLK CLK OUTP OUTP$k OUTN OUTN$k NB NB VDD VDD VSSA 0 VSUB 0]]
        }
        lappend lines ".ends ${cell}_level"
    }

    lappend lines "vbias bias 0 dc $vdd" \
        [format "vclk clk 0 pulse(0 %g %g %g %g %g %g)" $vdd $delay $rise $rise [expr {$period / 2 - $rise}] $period]
    dict for {cell prefix} $prefixes {
        foreach level $kickback::levels {
            lappend lines "v$prefix$level v$prefix$level 0 dc $vdd" \
                "x$prefix$level clk v$prefix$level bias ${cell}_level level=$level"
        }
    }

    set columns [llength [compare::vectors isolated 1]]
    lappend lines ".control" {*}[sense::print_settings $columns] "tran [expr {$max_step / 2}] [kickback::stop] 0 $max_step"
    dict for {cell prefix} $prefixes {
        foreach level $kickback::levels {
            foreach k {1 2 3} {
                lappend lines "let $prefix${level}_d$k = v(x$prefix$level.outp$k) - v(x$prefix$level.outn$k)"
            }
            lappend lines {*}[sense::table ${cell}_level$level [compare::vectors $cell $level]]
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# integral of a sampled waveform from start to end, by trapezoids
proc compare::integral {times values start end} {
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        error [format "no samples over %.4f to %.4f ns" [expr {$start * 1e9}] [expr {$end * 1e9}]]
    }
    set sum 0.0
    set t0 $start
    set v0 [sense::value_at $times $values $start]
    foreach t1 $times v1 $values {
        if {$t1 <= $start} {
            continue
        }
        if {$t1 >= $end} {
            break
        }
        set sum [expr {$sum + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [sense::value_at $times $values $end]
    return [expr {$sum + ($v0 + $v1) / 2.0 * ($end - $t0)}]
}

# energy that the supply of one level gives over the second clock cycle,
# as {energy start end}
proc compare::energy {tables cell level vdd} {
    variable lead
    set supply [compare::supply $cell $level]
    set wave [sense::columns $tables ${cell}_level$level [list v(clk) $supply]]
    set times [dict get $wave time]
    lassign [sense::clock_edges $times [dict get $wave v(clk)] $vdd] rises falls
    if {[llength $rises] < 2} {
        error "the run holds [llength $rises] rising edges of CLK, so it has no cycle after the first"
    }
    lassign $rises first second
    set start [expr {$second - $lead}]
    set end [expr {$start + $second - $first}]
    if {$start <= $first || $end > [lindex $times end]} {
        error [format "the cycle from %.4f to %.4f ns does not lie after the first edge and inside the run" \
            [expr {$start * 1e9}] [expr {$end * 1e9}]]
    }

    # a source's current runs into its positive node, so a supply's is negative
    set charge [expr {-[compare::integral $times [dict get $wave $supply] $start $end]}]
    return [list [expr {$charge * $vdd}] $start $end]
}

# kickback and energy of both cells, as {cell {level {score energy start end}}}
proc compare::score {tables vdd} {
    variable prefixes
    set scores {}
    set problems {}
    foreach cell [dict keys $prefixes] {
        set renamed [compare::as_kickback $tables $cell]
        foreach level $kickback::levels {
            set table ${cell}_level$level
            if {![dict exists $tables $table]} {
                lappend problems "$cell level $level: no table $table in the ngspice output"
                continue
            }

            # kickback's messages name its own tables and vectors
            set names [list "table level$level" "table $table" {*}[compare::names $cell $level]]
            if {[catch {kickback::score_level $renamed $level $vdd} score]} {
                lappend problems "$cell level $level: [string map $names $score]"
                continue
            }
            if {[catch {compare::energy $tables $cell $level $vdd} energy]} {
                lappend problems "$cell level $level: $energy"
                continue
            }
            dict set scores $cell $level [list $score {*}$energy]
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $scores
}

# worst kick in mV and mean energy a decision in fJ of each cell
proc compare::totals {cells scores} {
    set decisions [expr {3 * [llength $kickback::levels]}]
    set figures {}
    dict for {cell levels} $scores {
        set peaks {}
        set total 0.0
        dict for {level found} $levels {
            lassign $found score energy
            dict set peaks $level [expr {abs([dict get $score peak])}]
            set total [expr {$total + $energy}]
        }
        set worst [sense::worst $peaks]
        dict set figures $cell [list $worst [expr {[dict get $peaks $worst] * 1e3}] [expr {$total / $decisions * 1e15}]]
    }

    # a figure that prints as zero cannot stand under a ratio, and a cell
    # that gives the supply energy back is a broken run
    set problems {}
    dict for {cell found} $figures {
        lassign $found worst kick energy
        set name [lindex [dict get $cells $cell] 0]
        if {$cell eq "conventional" && [format %.4f $kick] <= 0} {
            lappend problems [format "the kickback of the conventional cell %s is %.4g mV, so there is no ratio" $name $kick]
        }
        if {[format %.4f $energy] <= 0} {
            lappend problems [format "the energy a decision of the %s cell %s is %.4g fJ" $cell $name $energy]
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $figures
}

proc compare::report {cells scores} {
    set figures [compare::totals $cells $scores]
    dict for {cell levels} $scores {
        puts "$cell cell [lindex [dict get $cells $cell] 0]"
        set misses 0
        dict for {level found} $levels {
            lassign $found score energy start end
            puts [format "  level %d: RX settled at %.4f mV, largest excursion %+.4f mV at %.4f ns" \
                $level [expr {[dict get $score settled] * 1e3}] [expr {[dict get $score peak] * 1e3}] \
                [expr {[dict get $score peak_time] * 1e9}]]
            puts [format "  level %d: %.4f fJ from VDD over %.4f to %.4f ns, %.4f fJ a decision" \
                $level [expr {$energy * 1e15}] [expr {$start * 1e9}] [expr {$end * 1e9}] [expr {$energy / 3 * 1e15}]]
            incr misses [llength [dict get $score wrong]]
        }
        puts "  $misses wrong decisions, largest kick at level [lindex [dict get $figures $cell] 0]"
    }

    lassign [dict get $figures isolated] -> kick_isolated energy_isolated
    lassign [dict get $figures conventional] -> kick_conventional energy_conventional
    puts [format "kickback_isolated_mv = %.4f" $kick_isolated]
    puts [format "kickback_conventional_mv = %.4f" $kick_conventional]
    puts [format "kickback_ratio = %.4f" [expr {$kick_isolated / $kick_conventional}]]
    puts [format "energy_isolated_fj = %.4f" $energy_isolated]
    puts [format "energy_conventional_fj = %.4f" $energy_conventional]
    puts [format "energy_ratio = %.4f" [expr {$energy_isolated / $energy_conventional}]]
}

proc compare::main {argv} {
    variable max_step
    set options [sense::options $argv $max_step]
    set cells [compare::cells]
    set vdd [sense::supply]
    set text [sense::output $options compare [list compare::deck $cells]]
    compare::report $cells [compare::score [sense::tables $text] $vdd]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} status]} {
        puts stderr "error: $status"
        exit 1
    }
    exit $status
}
