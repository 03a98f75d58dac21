set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require toroid
source [file join $root layout assemble.tcl]

namespace eval bias_layout {
    variable ports {IREF PG IRX VDD VSS VSUB}
}

# the NMOS side faces up: the IREF diode with its quarter copy, the level
# diode, the amplifier's pair and tail, then the Miller capacitor; the PMOS
# side, flipped, faces down: the reference stack with the receiver's copy,
# the amplifier's load and the line capacitor
proc bias_layout::description {cell} {
    variable ports
    if {$cell ne "toroid_bias"} {
        error "no layout is described for cell $cell"
    }
    set parts {
        copies {generator mirror device nfet_01v8_lvt w 1 l 1 cascodes 0 regulated 1 bits 1 reference 4 segments 2 rows 2 dummies 1 steered 0}
        level {generator ccpair device nfet_03v3_nvt w 0.5 l 0.8 segments 2 rows 2 dummies 1}
        pair {generator ccpair device nfet_03v3_nvt w 0.5 l 0.9 segments 2 rows 2 dummies 1}
        tail {generator ccpair device nfet_01v8_lvt w 1 l 1 segments 2 rows 2 dummies 1 sources split}
        stack {generator mirror device pfet_01v8_lvt w 2.5 l 1 cascode_w 2 cascode_l 1 bits 1 reference 1 segments 2 rows 2 dummies 1 steered 1 regulated 1}
        load {generator ccpair device pfet_01v8_lvt w 1.25 l 2 segments 2 rows 2 dummies 1}
        line {generator ccpair device pfet_01v8_lvt w 7.5 l 5 segments 4 rows 2 dummies 1}
        miller {generator mim w 22.4 l 22.4 segments 4}
    }
    set nets {
        copies {G IREF RD X O1 RD S VSS B VSS}
        level {DA IREF GA IREF DB IREF GB IREF S X B VSS}
        pair {DA AD GA RD DB PG GB X S TAIL B VSS}
        tail {DA TAIL GA IREF SA MID DB MID GB IREF SB VSS B VSS}
        stack {G PG VC VSS RD RD O1 IRX GO1 VSS GD1 VDD DUMP VSS S VDD B VDD}
        load {DA AD GA AD DB PG GB AD S VDD B VDD}
        line {DA VDD GA PG DB VDD GB PG S VDD B VDD}
        miller {A PG B RD}
    }
    foreach {part params} $parts {
        dict set parts $part [dict merge $params [dict create cell ${cell}_$part]]
    }
    return [dict create parts $parts nets $nets rows {{copies level pair tail miller} {stack load line}} \
        tracks {IREF X RD TAIL MID VSS AD PG IRX VDD} ports $ports substrate VSUB rings {VSS ring VDD tub_ring}]
}

# magic -dnull -noconsole -rcfile RC layout/toroid_bias.tcl -- CELL FOLDER GDS
assemble::main layout/toroid_bias.tcl bias_layout::description $argv
