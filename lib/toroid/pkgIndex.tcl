package ifneeded toroid::plan 0.1 "[list source [file join $dir plan.tcl]]; [list source [file join $dir plan_ring.tcl]]; [list source [file join $dir plan_shield.tcl]]; [list source [file join $dir plan_respair.tcl]]"
package ifneeded toroid::netlist 0.1 [list source [file join $dir netlist.tcl]]
package ifneeded toroid 0.1 "[list source [file join $dir draw.tcl]]; [list source [file join $dir mirror.tcl]]; [list source [file join $dir ring.tcl]]; [list source [file join $dir shield.tcl]]; [list source [file join $dir respair.tcl]]"
