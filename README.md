# venda-columns

venda-columns is a Tcl library of Magic layout generators for matched
1.2 V CMOS primitives on the IHP SG13G2 kit, and a compute-in-memory column
built from them. Every matched transistor is a single-gate active island
with equal source and drain diffusion lengths (SA = SB), every matched row
is closed by dummy islands, and the n-well edge is held at least 3.0 um from
every matched PMOS gate. Ratioed mirrors use the split-finger construction,
so a 1:4 mirror is drawn 2:8 and no matched finger sits at a diffusion edge
that its partner lacks.

## 1 Cells

The cells signed off so far are listed below.

| Cell | Function | Drawn as |
|---|---|---|
| readout_mirror | 2:1 wide-swing cascoded PMOS read-out mirror of the column, ports RBL, OUT, VB, VDD | mirror row 8:4 of W 8 um, L 3 um islands with gates on RBL, cascode row 16:8 of W 12 um, L 0.6 um islands with gates on VB, two dummies at each end of each row |
| cascode_bias | bias VB of the read-out cascodes, ports VDD, VB, VSS | diode-connected PMOS W 10 um, L 8 um over an rppd resistor of 6 segments of W 1 um, L 13 um (about 20 kohm) with dummy ends, PMOS decoupling capacitor |
| load_pair | matched load resistors R_L of the read-out, VM and VR to VSS, ports VM, VR, VSS | one rppd row D A B B A D of W 4.2 um, L 52 um segments, each load two segments in series (6.45 kohm at tt, Read-out mirror gain, run C1) |
| mirror_1to4 | 1:4 PMOS library mirror, ports IN, OUT, VDD | 2:8 of W 4 um, L 2 um islands, two dummies at each end |
| sense_comparator | PMOS preamplifier, PMOS-input StrongARM latch and NOR hold latch, ports INP, INN, CLK, PED, DOUT, VDD, VSS, preamplifier outputs PREP and PREN labelled | preamplifier pair of 12 + 12 W 16 um, L 1 um islands (ABBA six times) in its own n-well, tail row of 18 tail islands, bias diode and replica unit (W 8 um, L 1 um), NMOS loads 4 + 4 and their replica (W 6 um, L 12 um) over two rows, rppd loads D A B B A D of W 2 um, L 50 um, a 10-segment rppd bias resistor, two cross-coupled MIM capacitors 8.2 um square mirrored about the pair, latch pair of 2 + 2 W 16 um, L 0.55 um islands, latch rows and switch rows, two dummies at each end of each matched transistor row |
| cim_array | compute and reference columns of 16 data rows, 4 pedestal rows, the half cell and edge rows, with row drivers and the write driver | 8T bit cells and replicas whose read ports are upright W 0.4 um, L 4 um islands, one stack per device and column, closed by the edge rows |
| cim_array_trim | the same array with 4 data rows, for the write-and-read test | as cim_array |

The cascode gates of the read-out mirror sit on VB from `cascode_bias`,
the output drives one resistor of `load_pair`, and the diode-side cascodes
drain into RBL. The cascodes hold the drains of
the diode and output devices at the same voltage, so the output
conductance of the mirror row drops out of the ratio, and only the mirror
row's gates load the bitline. The gain figures, the bias and the earlier
designs are given in `doc/readout_gain.rst`.

The comparator evaluates while CLK is high and holds DOUT through the reset
phase, with DOUT = 1 when INP is above INN. Its preamplifier runs while PED
is high. Its offset at both input common modes, delay, the study that chose
it and the figures of the revision-3 cell are given in `doc/comparator.rst`.

The array's rows, drivers, read currents and write check are given in
`doc/array.rst`. Its schematics are written by `tools/array_netlist.tcl`
from the hand-written cells in `netlist/cim_leaf.spice`.

The decision margin and decision time of a schematic column built from
these cells were studied before the column exists, the margin at all five
corners and the steps at ss_hot, and the study is given in
`doc/decision_study.rst`. Its decks are written by
`bench/study/decision_study.tcl` and run with
`signoff sim bench/study/decision_study.toml BENCH --corner CORNER --schematic`,
with a swept value such as the wake time given as `--at twake=300n`.
The comparator's study, which chose its arrangement among four candidates,
is written by `bench/study/comparator_study.tcl` and run in the same way
through `bench/study/comparator_study.toml`, which adds the crossing
corner ff_hot_low (ff, 125 C, 1.08 V, wcs).

The sequencer and result counter `rtl/cim_sequencer.v` writes the weights,
raises PED and HALF, waits t_wake, steps RWLR under EQ and CLK and counts
the decisions. It is tested stand-alone with Icarus in `make test`, and
`make model` compiles it for ngspice's d_cosim. Its ports, timing, node
order in d_cosim and tests are given in `doc/sequencer.rst`.

## 2 Library

The generators live in `lib/` as the Tcl package `venda`, which Magic loads
after the kit's magicrc. The procedures are listed below.

| Procedure | Draws |
|---|---|
| finger_array | a row of islands from a role pattern such as `DDAABAAAABAADD`, with rails on Metal2 below the row, a tie ring and, for PMOS, the n-well |
| current_mirror | an m:n mirror in the split-finger construction, both devices centred on the row, with an optional cascode row below a second rail bundle, its gates on the input or on a bias net of their own |
| rppd_array | a row of straight rppd segments with dummy ends, the segments of each role joined in series, with group and role labels on every segment when given a group |
| diff_pair | two matched devices in one common-centroid row, the unit ABBA repeated with dummies at both ends, every source on one tail rail and every drain facing the row end |
| guard_ring | an n+ well tie ring (PMOS) or a p+ substrate ring (NMOS) |
| mirror_pattern | the symmetric role pattern of an m:n mirror |
| place | a row generator's output with one corner of its bounds on a given point in nm, after a trial in a scratch cell |
| dry_run | a drawing script in a scratch cell that is deleted afterwards, and returns the script's result |
| channel_tracks | no geometry, but returns the x spans in nm of vertical Metal3 tracks set side by side, one per net |
| route_channel | Metal2 runs from rail bundles to their nets' tracks with a Via2 on each, and the Metal3 tracks, with equal runs and spans for the nets of a matched group |
| channel_shield | a Metal3 strip of one net beside a matched group of tracks, tied by a Via2 to each of that net's rails beneath it |
| bitcell_row | one row of the array: a bit cell, a replica, or one of the two rows of the half cell, mirrored for the reference column |
| cim_array | the two-column array with its row drivers, write driver and supply buses, with the data row and pedestal counts as options |

Every island of a matched row, dummies included, carries a `group=` and a
`role=` label on the comment layer at its gate, which reach neither GDS nor
the extracted netlist. Dummies take the role `D`. The layout check reads
these labels and the list of expected groups in `signoff/lde_groups.tcl`,
which gives every generated cell an entry. The segments of a matched
resistor row, such as `load_pair`, carry the same labels at the centre of
each body.

With `-uniform 1` every strap of a `finger_array` row runs past the farthest
rail, so all straps have one length and cross the same rails, and
`diff_pair` always draws its row this way. With `-matched 0` the row holds
switches or logic, carries no labels, needs no end dummies, and its n-well
keeps only the kit's enclosure of the tie ring.

## 3 Use

The commands below serve the project.

| Command | Action |
|---|---|
| `make` | generates every layout into `build/`, builds the sequencer's d_cosim models, runs the layout check of matched groups and runs `signoff run signoff/cim_column.toml` |
| `make model` | builds the d_cosim models of the sequencer with `ngspice vlnggen`, `build/cosim/rows16/cim_sequencer.so` for cim_column and `build/cosim/rows4/cim_sequencer.so` for cim_column_trim |
| `make test` | runs the project's own tests and ends with a line `N passed, N failed` |
| `make lde` | runs `tools/lde_check.tcl` on every generated layout and fails when a cell reports a violation or the check cannot run |
| `make antenna` | runs the kit's antenna deck on every layout, one run folder per cell in `build/antenna/`, and fails on any marker or unreadable report |

The tools needed are Magic, KLayout, ngspice, Tcl with tcltest, Icarus
Verilog, Verilator with g++ and Yosys for the sequencer, Python 3
with NumPy for the scripts behind the design review's cases (`make test`
runs them with `$PYTHON_EXE`, or `python3` where that is unset, and
`.ci/run` installs NumPy from PyPI where that Python lacks it), and
`signoff`, the project's sign-off command, which runs the kit's DRC, LVS,
extraction and the specification's benches. Only a run whose last line is
`SIGNOFF PASS` is signed off. Items not yet met are listed with their
reasons in `signoff/pending`, which CI prints. `PDK_ROOT` must point at the
folder that holds `ihp-sg13g2`.

## 4 Layout

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| `lib/` | generator library |
| `cells/` | generator scripts of the signed-off cells |
| `netlist/` | schematics for LVS and benches, written apart from the layout generators (the array netlists by `tools/array_netlist.tcl`) |
| `rtl/` | sequencer and result counter in Verilog, with its Icarus testbench |
| `bench/` | ngspice decks of the specification's benches, in `bench/study/` the generated decks of the decision-time study, in `bench/review/` the two-pole deck of the design review, and in `bench/sequencer/` the d_cosim decks of the two sequencer models |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tools/` | layout reader, layout check of matched groups, array netlist writer, antenna marker count, coupling balance of mirror net pairs, and in `tools/review/` the Python scripts behind the figures of the design review's cases against revision 2 |
| `tests/` | tcltest files, own cases in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | reports and the design review table |
