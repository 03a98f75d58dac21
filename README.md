# toroid-bus

toroid-bus is a library of matched layout primitives for SKY130, written in Magic Tcl, and the first block built from it: a quaternary current-mode lane that sends two bits per symbol over one 500 um wire at 1.2 V. The lane follows *A Quaternary Current Mode Bus Driver and Receiver Circuits* (chapters 3, 4 and 6).

The library holds six primitives: the two-dimensional common-centroid pair (with a common source or a source for each device), the binary-ratioed cascode mirror (diode-connected or with a regulated reference, with or without cascodes), the guard ring with its optional deep n-well tub, the shielded wire, the matched pair of poly resistors and the MIM capacitor. The resistor pair has no parameter sets in the primitives library yet; it is signed off inside the amplifier. The lane itself is not built yet. Its first cells are the sense amplifier `toroid_sa`, a native preamplifier ahead of an isolated-pair latch, and the bias cell `toroid_bias`, which makes the lane's one regulated PMOS gate line from IREF. Each is an xschem schematic, drawn from the library's parts in its own deep n-well tub by a script in `layout/`, and held after extraction to its rows of `signoff/lane.toml` by the benches in `benches/`. The thesis's isolated-pair latch and its conventional baseline are drawn beside the amplifier for the comparison rows (see `doc/sense_amplifier.rst`, and `doc/bias.rst` for the bias cell). `signoff/pending` lists every part, bench and row still open.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the sky130A tech files | layout generators, DRC, extraction |
| xschem 3.4 | the lane's cell schematics, netlisted in batch with `cells/xschemrc` |
| ngspice 45 | benches, on the kit's combined models |
| KLayout Python module (`klayout.db`) | the geometric check |
| tclsh 8.6 | netlister, bench drivers, test runner |
| `signoff` | sign-off: the kit's DRC and LVS, extraction, the benches over corners |

`signoff` is installed on the design machines and is the project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

`PDK_ROOT` must point at the folder that holds sky130A. `PYTHON_EXE`, when set, names a Python with the klayout module.

## Use

    make signoff      # build every layout and netlist from source, then run the sign-off
    make test         # build, then run the project's own tests

CI runs `.ci/run`, which installs what is missing, builds from a clean tree, runs `make test`, `signoff run signoff/primitives.toml` and `signoff run signoff/lane.toml`, and prints the open items and the time of each part, which `doc/ci_time.rst` holds against its share of the 60 minutes. The test runner ends with a line of the form `N passed, N failed`. Cases that fail and are kept are listed in `tests/misses`.

## Generators

The package is loaded into Magic with `lappend auto_path lib` and `package require toroid`. Every generator takes a cell name and a parameter dictionary, draws its devices with the PDK's own device generators, and labels every port on metal in the top cell. The netlister (`package require toroid::netlist`, plain tclsh) writes the schematic from the same dictionary.

### Common-centroid pair

`toroid::ccpair NAME PARAMS` draws devices A and B, each split into segments and placed in rows so that their centroids coincide (thesis section 6.2). Every row has dummies at both ends (thesis section 6.3). Gates and drains run on mirrored tracks to straps on either side, the common source runs up the centre on met3, and the array sits in a ring of body taps.

| parameter | meaning |
|---|---|
| device | nfet_01v8_lvt, pfet_01v8_lvt or nfet_03v3_nvt |
| w, l | width and length of one segment, in um |
| segments | segments per device |
| rows | rows of the array, two or more |
| dummies | dummies at each end of every row |

| port | net |
|---|---|
| DA, GA | drain and gate of A |
| DB, GB | drain and gate of B |
| S | common source |
| B | body, the tap ring; dummies are tied to it |

The lvt devices take L of 0.35 um or more. The native device takes L between 0.6 and 0.908 um, and neither its L nor its W may sit on a model bin edge. A parameter outside these ranges, or a segment count that cannot be placed in common centroid, stops the generator with an error that names the parameter, and nothing is drawn.

### Binary-ratioed cascode mirror

`toroid::mirror NAME PARAMS` draws a diode-connected reference and binary branches of 1, 2, 4 and so on units. Every unit is split into segments, and each segment is a mirror device beside its cascode. The segments of every group are placed in pairs that are point-symmetric about the centre of one two-dimensional array, so the centroid of every branch coincides with that of the reference (thesis section 6.2), and every row has dummy segments at both ends. The reference's cascode drains into G, the mirror gates' line, so the reference and the branches have the same stack. A row of body taps runs under every row of devices.

With `steered 1` every unit of a branch has a second cascode to the DUMP port. The mirror gates stay on G and the branch is steered by its two cascode gates (GOk to the output, GDk to the dump), which are driven to VC (on) with a diode-connected reference, or to the far rail (on) with a regulated one, and to the mirror's own rail (off) in antiphase.

| parameter | meaning |
|---|---|
| device | nfet_01v8_lvt or pfet_01v8_lvt |
| w, l | mirror device of one segment, in um |
| cascode_w, cascode_l | cascode of one segment, in um |
| bits | number of binary branches, 1 to 4 |
| reference | units in the reference |
| segments | segments per unit, even |
| rows | rows of the array, two or more |
| dummies | dummy segments at each end of every row |
| steered | 0 for a plain mirror, 1 for a steered one |
| cascodes | 0 for one mirror device per segment and no cascodes, which cannot be steered (optional, default 1) |
| regulated | 1 takes the reference stack's drain out to RD, and a steered reference's dump cascode is then live with its gate on B (optional, default 0) |

| port | net |
|---|---|
| G | mirror gates and, unless regulated, the reference's diode node, where the reference current is drawn (PMOS) or fed (NMOS) |
| VC | with cascodes only: gate of the reference cascode, and of every cascode of a plain mirror |
| RD | regulated only: drain of the reference stack, held by an amplifier outside that drives G |
| O1, O2, O4 ... | branch outputs, named by weight |
| GO1, GD1 ... | steered only: gates of a branch's output and dump cascodes |
| DUMP | steered only: common drain of the dump cascodes |
| S | sources of the mirror devices |
| B | body, the tap ring and tap rows; dummies are tied to it |

A case file also gives the bench conditions of the mirror bench: the unit current (`current`, in uA), the output range (`output_low`, `output_high`, in V, counted from `output_from`, vss or vdd) and, for a plain mirror, `cascode_shift`.

### Guard ring

`toroid::ring NAME PARAMS` draws a closed ring of taps around a region: p+ taps on the substrate, or n+ taps in an n-well annulus. The region is either a size or a pair or mirror case of the library, which is drawn inside under the name NAME_core and whose ports are labelled again in the top cell. With `tub 1` a deep n-well lies under the region and the p ring, and an n-well ring with n+ taps sits on the deep n-well's edge (1.13 um inside it, 0.5 um outside). The p ring is then the tub's ground, and the body of an NMOS case inside is the ring's net. The n-well body of a PMOS case inside joins the deep n-well, so its body is NW. With `substrate 1` an outer p+ ring around the tub ties the substrate outside it.

| parameter | meaning |
|---|---|
| type | p or n |
| width | width of the tap ring, in um, on the 10 nm grid |
| contacts | rows of contacts across the ring |
| tub | 1 for a deep n-well tub (p rings only) |
| substrate | with a tub, 1 for an outer p+ ring on the substrate (optional, default 0) |
| inner | a pair or mirror case in the same folder, or |
| inner_w, inner_h | the region's size, in um, 1 um or more |

| port | net |
|---|---|
| GR | the ring, on met1 |
| NW | with a tub only: the n-well ring, on met1 |
| SUB | with `substrate 1` only: the outer p+ ring, on met1 |
| the inner case's ports | as that case names them, except an NMOS body inside a p ring, which is GR, and a PMOS body inside a tub, which is NW |

The tap ring must hold its rows of contacts with 0.12 um of tap around them (0.41 um for one row). The ring keeps 0.5 um from the region (p) or 1.4 um from it to its n-well (n). An n ring cannot take a tub. A bad parameter stops the generator with an error naming it, and nothing is drawn.

### Shielded wire

`toroid::shield NAME PARAMS` draws a signal wire along x on one routing layer with a shield on each side. Straps on the wire's layer lead out from both shields to a ground rail on the next layer, one strap at each end of the shields and the rest spread evenly at most `strap_pitch` apart. The two rails join in a bar before the wire's start and in another beyond its far end. The straps reach ground only in metal, never through a substrate tap (design review R8). The wire's far end is a 0.5 um piece of the kit's metal resistor (sky130_fd_pr__res_generic_mN), so the two ends are separate ports. Magic's resistance extraction fails on that piece (see `signoff/pending`), so a wire drawn inside a larger cell, whose devices end it, leaves it out with `end_resistor 0`.

| parameter | meaning |
|---|---|
| layer | met1, met2, met3 or met4; the rails are on met2 for met1, else on the layer below |
| length, width | the wire, in um (length 10 to 2000) |
| spacing | from the wire's edge to each shield |
| shield_width | of each shield |
| strap_pitch | the longest distance between strap centres, at most 50 um |
| shields | 0 draws the wire without shields, straps or rails |
| aggressor, aggressor_distance | 1 adds a track of the wire's width beside it, at the given edge distance, outside a shield and its straps |
| end_resistor | 0 leaves out the end piece and WB (optional, default 1) |
| twin | for the wire bench: the case without shields to compare with |

| port | net |
|---|---|
| W | the wire's start |
| WB | the wire's far end, behind the end resistor, when drawn |
| A | the aggressor, when drawn |
| G | the shields, straps and rails, when drawn |

A strap pitch over 50 um is refused, because the specification allows at most 50 um of shield between straps. The lane's wire is the case shield_m3_lane: met3, 500 um by 1 um, shields of 1 um at 2 um, a strap every 49.9 um.

The eight parameter sets of each of the first four generators and the two of the MIM capacitor in `tests/cases` are built into `build/gds` and `build/spice` by `make primitives`. The size-only ring cases hold no device, so signoff's lvs cannot judge them (see `signoff/pending`).

### MIM capacitor

`toroid::mim NAME PARAMS` draws a capacitor of equal plates in parallel, each a sky130_fd_pr__cap_mim_m3_1 from the PDK's own generator, with its bottom plate on metal3 and its top plate on metal4. The plates sit in a row along x, w across and l up, and a metal3 bar below the row joins their bottom plates. A metal4 strap from the middle of every top plate runs up to a metal4 bar above the row, which comes down through a via3 onto the B tab beside the first plate. Both ports are labelled on metal3 tabs 0.5 um wide at the top edge of the cell, with no other metal3 above them, because the assembler runs a riser up from each tab. The B tab sits 1.4 um above the plates, since metal3 of another net must keep 1.34 um from capm in Magic's rules.

| parameter | meaning |
|---|---|
| w, l | width (x) and length (y) of one plate, in um, 2 to 30 on the 10 nm grid |
| segments | plates in parallel |
| spacing | between neighbouring bottom plates, in um, 1.2 or more (optional, default 1.2) |

| port | net |
|---|---|
| A | bottom plates, on metal3 |
| B | top plates, on metal4 and brought down to a metal3 tab |

The schematic has one line `XCn B A sky130_fd_pr__cap_mim_m3_1 W=w L=l` per plate, top plate first and without m, as the kit's symbol writes it. The device has no body terminal in the kit's netlist, and LVS merges the parallel plates by area. A plate outside the generator's 2 to 30 um, or a spacing under the 1.2 um of capm.2b, stops the generator with an error naming the parameter, and nothing is drawn.

The case mim_1p is the bias loop's 1 pF Miller capacitor and mim_small a single small plate. The hand value takes the kit's 2.0 fF/um2 of area and 0.19 fF/um of perimeter, and the model value is the kit's ngspice model, 2.0 fF/um2 over the plate grown by 0.15 um. The extracted value is ngspice's between A and B on signoff's extraction at tt, in a run on the tree of commit 7089ff1. It holds the model's device and about 0.1 fF/um2 of metal4 to metal3 coupling that Magic adds over every plate, although the capm plate lies between them.

| case | plates (um) | hand | model | extracted |
|---|---|---|---|---|
| mim_1p | 2 of 15.6 by 15.8 | 1009.8 fF | 1004.9 fF | 1051.5 fF |
| mim_small | 1 of 4 by 3 | 26.7 fF | 26.1 fF | 27.6 fF |

## Checks

`checks/geometry.py` reads a built GDS and its parameter set and prints, for each cell, the distance between the gate-area centroids of A and B (of each mirror branch and the reference), the number of dummies missing from the row ends, the number of tap and n-well rings that do not close around their devices (`open_rings`), and for a shielded wire the longest run of shield between ground straps (`shield_gap_um`) and the shields that have no metal path to G, reach a tap or diffusion, or leave part of the wire bare (`floating_shields`). The wire bench (`benches/wire.tcl`) prints the wire's capacitance and resistance and the charge coupled from an aggressor edge, and its ratio with and without shields. The pair bench (`benches/pair.tcl`) prints the mismatch of gate and drain capacitance between A and B on the extracted cell. The mirror bench (`benches/mirror.tcl`) prints each branch's current error against its ideal ratio and its output compliance. All four run as benches of `signoff/primitives.toml`. Given `--parts build/gds`, the geometry check reads the parts file that `make lane` writes beside each amplifier's GDS and checks every part's centroid and dummies, and the tub's rings and deep n-well under every device; `make test` runs it on the three amplifiers. `make headroom` runs the DC headroom study of the transmitter-size mirror (`benches/headroom.tcl`), `make aspect` the kickback of both thesis sense amplifiers at three input pair widths (`benches/aspect.tcl`), and `make crossings` the pair, mirror, decision and kickback benches at the crossings of the ranges. `doc/checks.rst` describes each of them.

## Layout of the repository

| folder | contains |
|---|---|
| lib/toroid | the generator package and the netlister |
| cells | xschem schematics and symbols of the lane's cells, and `cells/xschemrc` |
| layout | Magic Tcl scripts that draw the lane's cells from the library's parts |
| benches | every bench and study, named as signoff or make calls it: the primitives' pair, mirror and wire benches, the sense-amplifier benches (offset, decision, settling steps, kickback, memory, preamp, compare), the bias bench, the headroom and aspect studies, the stand-in receiver with decoupled references, and the shared ngspice runner (`spice.tcl`) |
| scripts | the build drivers of the primitive cases (layout and netlist) |
| checks | the geometric check and the wire's resistance from the GDS |
| signoff | sign-off configuration, the specification's limits and the open items |
| tests | the test runner, own cases (tests/cases), planted faults (tests/faults) |
| doc | design review and CI times |
