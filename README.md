# toroid-bus

toroid-bus is a library of matched layout primitives for SKY130, written in Magic Tcl, and the first block built from it: a quaternary current-mode lane that sends two bits per symbol over one 500 um wire at 1.2 V. The lane follows *A Quaternary Current Mode Bus Driver and Receiver Circuits* (chapters 3, 4 and 6).

The first two primitives are the two-dimensional common-centroid pair and the binary-ratioed cascode mirror. The guard ring with its deep n-well tub, the shielded wire and the lane itself are not built yet. `signoff/pending` lists every part, bench and row still open.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the sky130A tech files | layout generators, DRC, extraction |
| ngspice 45 | benches, on the kit's combined models |
| KLayout Python module (`klayout.db`) | the geometric check |
| tclsh 8.6 | netlister, bench drivers, test runner |
| `signoff` | sign-off: the kit's DRC and LVS, extraction, the benches over corners |

`signoff` is installed on the design machines and is the project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

`PDK_ROOT` must point at the folder that holds sky130A. `PYTHON_EXE`, when set, names a Python with the klayout module.

## Use

    make signoff      # build every layout and netlist from source, then run the sign-off
    make test         # build, then run the project's own tests

CI runs `.ci/run`, which installs what is missing, builds from a clean tree, runs `make test` and `signoff run signoff/primitives.toml`, and prints the open items. The test runner ends with a line of the form `N passed, N failed`. Cases that fail and are kept are listed in `tests/misses`.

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

With `steered 1` every unit of a branch has a second cascode to the DUMP port. The mirror gates stay on G and the branch is steered by its two cascode gates (GOk to the output, GDk to the dump), which are driven to the far rail (on) or to the mirror's own rail (off) in antiphase.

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

| port | net |
|---|---|
| G | mirror gates and the reference's diode node, where the reference current is drawn (PMOS) or fed (NMOS) |
| VC | gate of the reference cascode, and of every cascode of a plain mirror |
| O1, O2, O4 ... | branch outputs, named by weight |
| GO1, GD1 ... | steered only: gates of a branch's output and dump cascodes |
| DUMP | steered only: common drain of the dump cascodes |
| S | sources of the mirror devices |
| B | body, the tap ring and tap rows; dummies are tied to it |

A case file also gives the bench conditions of the mirror bench: the unit current (`current`, in uA), the output range (`output_low`, `output_high`, in V, counted from `output_from`, vss or vdd) and, for a plain mirror, `cascode_shift`.

The eight parameter sets of each generator in `tests/cases` are built into `build/gds` and `build/spice` by `make primitives`.

## Checks

`checks/geometry.py` reads a built GDS and its parameter set and prints, for each cell, the distance between the gate-area centroids of A and B (of each mirror branch and the reference) and the number of dummies missing from the row ends. The pair bench (`scripts/pair_bench.tcl`) prints the mismatch of gate and drain capacitance between A and B on the extracted cell. The mirror bench (`scripts/mirror_bench.tcl`) prints each branch's current error against its ideal ratio and its output compliance. All three run as benches of `signoff/primitives.toml`. `make headroom` runs the DC headroom study of the transmitter-size mirror. `doc/checks.rst` describes each of them.

## Layout of the repository

| folder | contains |
|---|---|
| lib/toroid | the generator package and the netlister |
| scripts | build and bench drivers |
| checks | the geometric check |
| signoff | sign-off configuration, the specification's limits and the open items |
| tests | the test runner, own cases (tests/cases), planted faults (tests/faults) |
| doc | design review and CI times |
