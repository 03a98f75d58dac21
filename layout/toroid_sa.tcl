set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require toroid
source [file join $root layout assemble.tcl]

namespace eval sense_layout {
    variable upper {nlatch platch reset pout nout}
    variable outputs {
        reset {generator ccpair device pfet_01v8_lvt w 0.5 l 0.35 segments 2 rows 2 dummies 1}
        pout {generator ccpair device pfet_01v8_lvt w 0.5 l 0.35 segments 2 rows 2 dummies 1}
        nout {generator ccpair device nfet_01v8_lvt w 0.5 l 0.35 segments 2 rows 2 dummies 1}
    }
    variable output_nets {
        reset {DA LP GA CLK DB LN GB CLK S VDD B VDD}
        pout {DA OUTP GA LP DB OUTN GB LN S VDD B VDD}
        nout {DA OUTP GA LP DB OUTN GB LN S VSSA B VSSA}
    }
    variable ports {INP INN CLK OUTP OUTN NB VDD VSSA VSUB}
}

# parts, nets, rows and track order of each amplifier; segment widths split
# the schematic's devices into the pairs' segments. The preamplifier and the
# latch's lower devices face up into the channel, the rest of the latch faces
# down into it. The tracks of the two halves mirror each other about VDD, and
# LP and LN lie next to the upper row, between OUTP and OUTN. In the lane
# amplifier three empty track positions keep CLK away from LP and LN: one track
# nearer LP than LN put 0.94 fF more of CLK on LP, 4.4 mV of systematic
# offset at ff_hot_high.
proc sense_layout::description {cell} {
    variable upper
    variable outputs
    variable output_nets
    variable ports
    switch -- $cell {
        toroid_sa {
            set parts {
                pre {generator ccpair device nfet_03v3_nvt w 6.25 l 0.8 segments 4 rows 2 dummies 1}
                load {generator respair device res_xhigh_po_0p69 l 8 segments 2 dummies 1}
                tail {generator ccpair device nfet_01v8_lvt w 2.2 l 1 segments 2 rows 2 dummies 1}
                input {generator ccpair device nfet_01v8_lvt w 1 l 0.5 segments 2 rows 2 dummies 1}
                isolation {generator ccpair device nfet_01v8_lvt w 0.75 l 0.35 segments 2 rows 2 dummies 1 sources split}
                nlatch {generator ccpair device nfet_01v8_lvt w 3 l 0.35 segments 2 rows 2 dummies 1 sources split}
                platch {generator ccpair device pfet_01v8_lvt w 3 l 0.35 segments 2 rows 2 dummies 1}
                equaliser {generator ccpair device pfet_01v8_lvt w 0.42 l 0.35 segments 2 rows 2 dummies 1 sources split}
            }
            set nets {
                pre {DA XN GA INP DB XP GB INN S TAIL B VSSA}
                load {HA VDD LA XN HB VDD LB XP B VSSA}
                tail {DA TAIL GA NB DB TAIL GB NB S VSSA B VSSA}
                input {DA DP GA XP DB DN GB XN S VSSA B VSSA}
                isolation {DA SP GA CLK SA DP DB SN GB CLK SB DN B VSSA}
                nlatch {DA LP GA LN SA SP DB LN GB LP SB SN B VSSA}
                platch {DA LP GA LN DB LN GB LP S VDD B VDD}
                equaliser {DA SP GA CLK SA SN DB SN GB CLK SB SP B VDD}
            }
            set lower {tail pre load input isolation}
            set upper [linsert $upper 0 equaliser]
            set tracks {INP INN NB TAIL XP DP SP VDD SN DN XN VSSA CLK - - - OUTP LP LN OUTN}
        }
        toroid_sa_isolated {
            set parts {
                input {generator ccpair device nfet_03v3_nvt w 2.5 l 0.8 segments 2 rows 2 dummies 1}
                isolation {generator ccpair device nfet_01v8_lvt w 0.75 l 0.35 segments 2 rows 2 dummies 1 sources split}
                nlatch {generator ccpair device nfet_01v8_lvt w 0.5 l 0.35 segments 2 rows 2 dummies 1 sources split}
                platch {generator ccpair device pfet_01v8_lvt w 0.5 l 0.35 segments 2 rows 2 dummies 1}
            }
            set nets {
                input {DA DP GA INP DB DN GB INN S VSSA B VSSA}
                isolation {DA SP GA CLK SA DP DB SN GB CLK SB DN B VSSA}
                nlatch {DA LP GA LN SA SP DB LN GB LP SB SN B VSSA}
                platch {DA LP GA LN DB LN GB LP S VDD B VDD}
            }
            set lower {input isolation}
            set tracks {INP INN NB DP SP VDD SN DN VSSA CLK OUTP LP LN OUTN}
        }
        toroid_sa_conventional {
            set parts {
                input {generator ccpair device nfet_03v3_nvt w 2.5 l 0.8 segments 2 rows 2 dummies 1}
                tail {generator ccpair device nfet_01v8_lvt w 0.75 l 0.35 segments 2 rows 2 dummies 1}
                nlatch {generator ccpair device nfet_01v8_lvt w 0.5 l 0.35 segments 2 rows 2 dummies 1 sources split}
                platch {generator ccpair device pfet_01v8_lvt w 0.5 l 0.35 segments 2 rows 2 dummies 1}
            }
            set nets {
                input {DA SP GA INP DB SN GB INN S TAIL B VSSA}
                tail {DA TAIL GA CLK DB TAIL GB CLK S VSSA B VSSA}
                nlatch {DA LP GA LN SA SP DB LN GB LP SB SN B VSSA}
                platch {DA LP GA LN DB LN GB LP S VDD B VDD}
            }
            set lower {tail input}
            set tracks {INP INN NB TAIL SP VDD SN VSSA CLK OUTP LP LN OUTN}
        }
        default {
            error "no layout is described for cell $cell"
        }
    }
    set parts [concat $parts $outputs]
    set nets [concat $nets $output_nets]
    foreach {part params} $parts {
        dict set parts $part [dict merge $params [dict create cell ${cell}_$part]]
    }
    return [dict create parts $parts nets $nets rows [list $lower $upper] align [lindex $lower end] tracks $tracks \
        ports $ports substrate VSUB rings {VSSA ring VDD tub_ring}]
}

# magic -dnull -noconsole -rcfile RC layout/toroid_sa.tcl -- CELL FOLDER GDS
assemble::main layout/toroid_sa.tcl sense_layout::description $argv
