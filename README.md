# toroid-bus

toroid-bus is a library of matched layout primitives for SKY130, written in Magic Tcl, and the first block built from it: a quaternary current-mode lane that sends two bits per symbol over one 500 um wire at 1.2 V. The lane follows *A Quaternary Current Mode Bus Driver and Receiver Circuits* (chapters 3, 4 and 6).

The first primitive is the two-dimensional common-centroid pair. The binary-ratioed cascode mirror, the guard ring with its deep n-well tub, the shielded wire and the lane itself are not built yet. `signoff/pending` lists every part, bench and row still open.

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

The eight parameter sets in `tests/cases` are built into `build/gds` and `build/spice` by `make primitives`.

## Checks

`checks/geometry.py` reads a built GDS and its parameter set and prints, for each cell, the distance between the gate-area centroids of A and B and the number of dummies missing from the row ends. The pair bench (`scripts/pair_bench.tcl`) prints the mismatch of gate and drain capacitance between A and B on the extracted cell. Both run as benches of `signoff/primitives.toml`.

## Layout of the repository

| folder | contains |
|---|---|
| lib/toroid | the generator package and the netlister |
| scripts | build and bench drivers |
| checks | the geometric check |
| signoff | sign-off configuration, the specification's limits and the open items |
| tests | the test runner, own cases (tests/cases), planted faults (tests/faults) |
| doc | design review and CI times |
