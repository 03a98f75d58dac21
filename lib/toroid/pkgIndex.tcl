package ifneeded toroid::plan 0.1 [list source [file join $dir plan.tcl]]
package ifneeded toroid::netlist 0.1 [list source [file join $dir netlist.tcl]]
package ifneeded toroid 0.1 "[list source [file join $dir draw.tcl]]; [list source [file join $dir mirror.tcl]]"
