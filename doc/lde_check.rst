================================
Layout check of matched groups
================================

Magic extraction carries no stress or well-proximity data, so the matching
of a group rests on its drawn geometry. ``tools/lde_check.tcl`` reads a
generated layout, finds every matched group from the ``group=`` and
``role=`` labels at its gates or on its resistor segments, and measures
each island and segment from the drawn rectangles. Magic flattens and
extracts the cell in a work folder of the check's own, and every label is
paired with an extracted transistor or rppd resistor, so a matched device
drawn without labels or a label left on bare diffusion or poly is
reported. ``make lde`` runs the check on every generated cell and fails
when a cell reports a violation or the check cannot run. CI runs it on
every landing.


1 Measurements
==============

Each island of a matched row carries a group label and a role label at the
centre of its gate. Role ``D`` marks a dummy, and every other capital letter
marks a member of the group. The check measures every member as follows.

* SA and SB are the distances from the gate edges to the diffusion edges
  along the current, taken on the island's own rectangle. The island must
  be one rectangle crossed by exactly one gate, or it is reported and not
  measured.
* The spacing before and after an island is the gap along the current to
  the nearest diffusion of any kind (island, dummy or tie ring) that shares
  part of the island's span across the current.
* The dummies of a row are the islands labelled ``D`` in an unbroken run at
  each end of the row. A row is the set of a group's islands that share one
  span across the current.
* For a PMOS member, the n-well distance on each side is how far the union
  of n-well rectangles reaches beyond that gate edge over the gate's full
  extent. A gate outside the well is reported.

Each segment of a matched resistor row, dummies included, carries the same
two labels at the centre of its body. A segment is a body that Magic
extracts as an rppd, and it must be one rectangle with poly heads on
exactly two opposite edges, which set the direction of its current. Any
other body is reported and not measured. The check measures every segment
as follows.

* W is the drawn width of the body across the current, and L its drawn
  length along the current.
* The spacing on each side of a segment is the gap across the current to
  the nearest poly of any kind (resistor body, head, poly contact, gate or
  plain poly) that shares part of the segment's length. The segment's own
  heads lie beyond its length and are never counted.
* A row is the set of a group's segments with one current direction whose
  lengths overlap, in order across the current. Its dummies are counted at
  each end as for islands.

W and L are compared over every segment of a group, dummies included. The
spacing is compared over the members only, because the outer side of an
end dummy faces no poly.

The limits are read only from the locked ``signoff/lde_limits.tcl`` and are
listed in Table 1. A distance is compared in whole nanometres.

.. table:: Table 1: Limits of the check

   +--------------------------------------------------------+--------------------------+-----------+
   | Rule                                                   | Key                      | Limit     |
   +========================================================+==========================+===========+
   | SA equals SB on every member                           | sa_sb_difference_max     | 0 nm      |
   +--------------------------------------------------------+--------------------------+-----------+
   | SA and SB equal across a group                         | group_sa_sb_spread_max   | 0 nm      |
   +--------------------------------------------------------+--------------------------+-----------+
   | Spacing on both sides equal across a group             | neighbour_space_spread   | 0 nm      |
   +--------------------------------------------------------+--------------------------+-----------+
   | Dummy islands or segments at each end of each row      | dummies_per_end_min      | 1         |
   +--------------------------------------------------------+--------------------------+-----------+
   | PMOS gate to n-well edge, each of four sides           | pmos_well_edge_min       | 3.000 um  |
   +--------------------------------------------------------+--------------------------+-----------+
   | Drawn W and drawn L each equal across a resistor group | resistor_size_spread_max | 0 nm      |
   +--------------------------------------------------------+--------------------------+-----------+

Beside the geometry, the check compares the labels with the transistors
and resistors that Magic extracts. A label pair on a gate without an
extracted transistor, a label without its partner, a role that is not one
capital letter, two label pairs on one transistor or one resistor body,
and an extracted transistor without labels whose gate overlaps the
bounding box of a group's labelled islands and segments are each a
violation. So are a label pair on a resistor body that Magic does not
extract as an rppd (an rsil or rhigh body), and an extracted poly resistor
without labels whose body overlaps that box. A label pair on neither a
gate nor a resistor body is reported as having no transistor, or as lying
on no rppd when the other labels of its group lie on resistors. A group
with labels on both transistors and resistors is a violation, and its
resistors are not measured.

The groups found are compared with the list in
``signoff/lde_groups.tcl``, which gives every generated cell an entry with
the member count of each group. Dummies are not counted. A segment is
counted from its labels even when its shape keeps it from being measured,
while an island that cannot be measured is not counted. A listed group
that is missing, a group that is not listed and a member count that
differs from the list are each a violation.


2 Use
=====

The check is run from the project's root as
``tclsh tools/lde_check.tcl ?-groups FILE? ?-work DIR? LAYOUT.mag``. The
cell's name is the root name of the layout file. With ``-work`` the Magic
run and its output stay in the folder given, and only the files that the
check writes are replaced there. The output holds a heading, printed even
for a cell without transistor groups, and one line per transistor member.
When the cell has resistor groups, a second heading follows with one line
per segment, dummies included. Then comes one ``violation:`` line per
finding, and the output ends with ``violations = N``. The columns of both
kinds of line are listed in Table 2.

.. table:: Table 2: Columns of the output lines

   +------------+------------------------------------------+--------------------------------------------+
   | Column     | Transistor line                          | Segment line                               |
   +============+==========================================+============================================+
   | group      | group label                              | group label                                |
   +------------+------------------------------------------+--------------------------------------------+
   | role       | role label                               | role label                                 |
   +------------+------------------------------------------+--------------------------------------------+
   | gate_um,   | lower left corner of the gate            | lower left corner of the body              |
   | body_um    |                                          |                                            |
   +------------+------------------------------------------+--------------------------------------------+
   | w_um       | W of the extracted transistor            | drawn W, across the current                |
   +------------+------------------------------------------+--------------------------------------------+
   | l_um       | L of the extracted transistor            | drawn L, along the current                 |
   +------------+------------------------------------------+--------------------------------------------+
   | sa_um      | SA, on the left of the gate or below it  | not printed                                |
   +------------+------------------------------------------+--------------------------------------------+
   | sb_um      | SB, on the right of the gate or above it | not printed                                |
   +------------+------------------------------------------+--------------------------------------------+
   | dummy      | dummy islands at the two ends of the     | dummy segments at the two ends of the      |
   |            | member's row                             | segment's row                              |
   +------------+------------------------------------------+--------------------------------------------+
   | space_a    | spacing before the island along the      | spacing on the left of the body, or below  |
   |            | current                                  | it when the current runs along x           |
   +------------+------------------------------------------+--------------------------------------------+
   | space_b    | spacing after the island along the       | spacing on the right of the body, or above |
   |            | current                                  | it when the current runs along x           |
   +------------+------------------------------------------+--------------------------------------------+
   | well_l to  | n-well distance on the left, right,      | not printed                                |
   | well_t     | bottom and top, or ``-`` for NMOS        |                                            |
   +------------+------------------------------------------+--------------------------------------------+

The exit status is 0 whenever the check has measured the cell, whatever
the count. It is 2, with a message on the error output, when the check
cannot run: a missing, unreadable, garbled or empty layout, a layer that
the check does not know, a group with fewer than two members, a cell
without an entry in the group list, a missing limits file or one without
a number for a key, an extracted poly resistor that lies on no resistor
body, or a Magic run that leaves no flat layout or extraction.
``make lde`` fails on a non-zero exit, on a missing count line and on a
count above 0.


3 Results
=========

Every generated cell passes with no violation in run L1, which is
``make lde`` on the generators of the commit that adds this report, in
run L2, the same command on the commit that brings the wide-swing read-out
mirror, and in run L3, the check on every cell of the commit that brings
the 8:4 read-out mirror and ``load_pair``. Run L4 is ``make lde`` on the
commit that brings the comparator of revision 5 with its preamplifier, and
every cell passes there too. Table 3 summarises the groups, with the least
n-well distance of each side over the group's members. The
``readout_mirror`` rows come from run L3, the ``sense_comparator`` rows
from run L4 and the others from run L1. The comparator's resistor group
``pre_rload`` (four segments of W 2 um, L 50 um, one dummy at each end,
spacing 0.500 um) is given in its own datasheet.
``cascode_bias`` holds no matched group, its entry in the group list is
empty, and run L3 reports ``violations = 0`` for it. The arrays are described in the array's own
datasheet.

.. table:: Table 3: Matched groups of the generated cells (runs L1, L3 and L4)

   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+
   | Cell             | Group           | Members | W (um) | L (um) | SA =  | Dummy | Spacing | Least n-well distance (um),     |
   |                  |                 |         |        |        | SB    | ends  | (um)    | left / right / bottom / top     |
   |                  |                 |         |        |        | (um)  |       |         |                                 |
   +==================+=================+=========+========+========+=======+=======+=========+=================================+
   | readout_mirror   | readout         | 12      | 8.000  | 3.000  | 0.400 | 2 / 2 | 0.420   | 13.330 / 13.330 / 23.190 /      |
   |                  |                 |         |        |        |       |       |         | 3.000                           |
   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+
   | readout_mirror   | readout_cascode | 24      | 12.000 | 0.600  | 0.400 | 2 / 2 | 0.420   | 16.810 / 16.810 / 3.000 /       |
   |                  |                 |         |        |        |       |       |         | 19.190                          |
   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+
   | mirror_1to4      | mirror          | 10      | 4.000  | 2.000  | 0.400 | 2 / 2 | 0.420   | 7.940 / 7.940 / 3.620 / 3.000   |
   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+
   | sense_comparator | pre_pair        | 24      | 16.000 | 1.000  | 0.400 | 2 / 2 | 0.420   | 5.940 / 5.940 / 6.420 / 3.000   |
   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+
   | sense_comparator | pre_tail        | 20      | 8.000  | 1.000  | 0.400 | 2 / 2 | 0.420   | 5.940 / 5.940 / 5.170 / 3.000   |
   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+
   | sense_comparator | pre_load        | 9       | 6.000  | 12.000 | 0.400 | 1 / 1 | 0.420   | NMOS, not measured              |
   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+
   | sense_comparator | pair            | 4       | 16.000 | 0.550  | 0.400 | 2 / 2 | 0.420   | 5.040 / 5.040 / 6.420 / 3.000   |
   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+
   | sense_comparator | latch_p         | 4       | 8.000  | 0.550  | 0.400 | 2 / 2 | 0.420   | 5.040 / 5.040 / 5.170 / 3.000   |
   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+
   | sense_comparator | latch_n         | 4       | 8.000  | 0.550  | 0.400 | 2 / 2 | 0.420   | NMOS, not measured              |
   +------------------+-----------------+---------+--------+--------+-------+-------+---------+---------------------------------+

Every PMOS group meets the well limit exactly on one side, the side where
the generator places the well edge at 3.000 um from the nearest matched
gate. The row ``latch_p`` holds a dummy between its two halves
(``DDABDBADD``), so its members see the same 0.420 um spacing on both
sides.

The check's output for each cell follows, copied from
``build/lde/CELL.txt`` without change, from run L3 for ``readout_mirror``,
from run L4 for ``sense_comparator`` and from run L1 for the others.

::

   cell readout_mirror
   group            role gate_um               w_um    l_um   sa_um   sb_um dummy space_a space_b  well_l  well_r  well_b  well_t
   readout          A    (8.840, 0.000)       8.000   3.000   0.400   0.400   2/2   0.420   0.420  13.330  59.750  23.190   3.000
   readout          B    (13.060, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  17.550  55.530  23.190   3.000
   readout          A    (17.280, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  21.770  51.310  23.190   3.000
   readout          A    (21.500, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  25.990  47.090  23.190   3.000
   readout          B    (25.720, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  30.210  42.870  23.190   3.000
   readout          A    (29.940, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  34.430  38.650  23.190   3.000
   readout          A    (34.160, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  38.650  34.430  23.190   3.000
   readout          B    (38.380, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  42.870  30.210  23.190   3.000
   readout          A    (42.600, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  47.090  25.990  23.190   3.000
   readout          A    (46.820, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  51.310  21.770  23.190   3.000
   readout          B    (51.040, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  55.530  17.550  23.190   3.000
   readout          A    (55.260, 0.000)      8.000   3.000   0.400   0.400   2/2   0.420   0.420  59.750  13.330  23.190   3.000
   readout_cascode  A    (12.320, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  16.810  58.670   3.000  19.190
   readout_cascode  B    (14.140, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  18.630  56.850   3.000  19.190
   readout_cascode  A    (15.960, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  20.450  55.030   3.000  19.190
   readout_cascode  A    (17.780, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  22.270  53.210   3.000  19.190
   readout_cascode  B    (19.600, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  24.090  51.390   3.000  19.190
   readout_cascode  A    (21.420, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  25.910  49.570   3.000  19.190
   readout_cascode  A    (23.240, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  27.730  47.750   3.000  19.190
   readout_cascode  B    (25.060, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  29.550  45.930   3.000  19.190
   readout_cascode  A    (26.880, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  31.370  44.110   3.000  19.190
   readout_cascode  A    (28.700, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  33.190  42.290   3.000  19.190
   readout_cascode  B    (30.520, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  35.010  40.470   3.000  19.190
   readout_cascode  A    (32.340, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  36.830  38.650   3.000  19.190
   readout_cascode  A    (34.160, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  38.650  36.830   3.000  19.190
   readout_cascode  B    (35.980, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  40.470  35.010   3.000  19.190
   readout_cascode  A    (37.800, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  42.290  33.190   3.000  19.190
   readout_cascode  A    (39.620, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  44.110  31.370   3.000  19.190
   readout_cascode  B    (41.440, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  45.930  29.550   3.000  19.190
   readout_cascode  A    (43.260, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  47.750  27.730   3.000  19.190
   readout_cascode  A    (45.080, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  49.570  25.910   3.000  19.190
   readout_cascode  B    (46.900, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  51.390  24.090   3.000  19.190
   readout_cascode  A    (48.720, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  53.210  22.270   3.000  19.190
   readout_cascode  A    (50.540, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  55.030  20.450   3.000  19.190
   readout_cascode  B    (52.360, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  56.850  18.630   3.000  19.190
   readout_cascode  A    (54.180, -20.190)   12.000   0.600   0.400   0.400   2/2   0.420   0.420  58.670  16.810   3.000  19.190
   violations = 0

::

   cell mirror_1to4
   group            role gate_um               w_um    l_um   sa_um   sb_um dummy space_a space_b  well_l  well_r  well_b  well_t
   mirror           B    (6.840, 0.000)       4.000   2.000   0.400   0.400   2/2   0.420   0.420   7.940  36.920   3.620   3.000
   mirror           B    (10.060, 0.000)      4.000   2.000   0.400   0.400   2/2   0.420   0.420  11.160  33.700   3.620   3.000
   mirror           A    (13.280, 0.000)      4.000   2.000   0.400   0.400   2/2   0.420   0.420  14.380  30.480   3.620   3.000
   mirror           B    (16.500, 0.000)      4.000   2.000   0.400   0.400   2/2   0.420   0.420  17.600  27.260   3.620   3.000
   mirror           B    (19.720, 0.000)      4.000   2.000   0.400   0.400   2/2   0.420   0.420  20.820  24.040   3.620   3.000
   mirror           B    (22.940, 0.000)      4.000   2.000   0.400   0.400   2/2   0.420   0.420  24.040  20.820   3.620   3.000
   mirror           B    (26.160, 0.000)      4.000   2.000   0.400   0.400   2/2   0.420   0.420  27.260  17.600   3.620   3.000
   mirror           A    (29.380, 0.000)      4.000   2.000   0.400   0.400   2/2   0.420   0.420  30.480  14.380   3.620   3.000
   mirror           B    (32.600, 0.000)      4.000   2.000   0.400   0.400   2/2   0.420   0.420  33.700  11.160   3.620   3.000
   mirror           B    (35.820, 0.000)      4.000   2.000   0.400   0.400   2/2   0.420   0.420  36.920   7.940   3.620   3.000
   violations = 0

::

   cell sense_comparator
   group            role gate_um               w_um    l_um   sa_um   sb_um dummy space_a space_b  well_l  well_r  well_b  well_t
   latch_n          A    (4.800, -140.610)    8.000   0.550   0.400   0.400   2/2   0.420   0.420       -       -       -       -
   latch_n          B    (6.570, -140.610)    8.000   0.550   0.400   0.400   2/2   0.420   0.420       -       -       -       -
   latch_n          B    (8.340, -140.610)    8.000   0.550   0.400   0.400   2/2   0.420   0.420       -       -       -       -
   latch_n          A    (10.110, -140.610)   8.000   0.550   0.400   0.400   2/2   0.420   0.420       -       -       -       -
   latch_p          A    (5.040, -106.950)    8.000   0.550   0.400   0.400   2/2   0.420   0.420   5.040  12.120   5.170   3.000
   latch_p          B    (6.810, -106.950)    8.000   0.550   0.400   0.400   2/2   0.420   0.420   6.810  10.350   5.170   3.000
   latch_p          B    (10.350, -106.950)   8.000   0.550   0.400   0.400   2/2   0.420   0.420  10.350   6.810   5.170   3.000
   latch_p          A    (12.120, -106.950)   8.000   0.550   0.400   0.400   2/2   0.420   0.420  12.120   5.040   5.170   3.000
   pair             A    (5.040, -88.530)    16.000   0.550   0.400   0.400   2/2   0.420   0.420   5.040  10.350   6.420   3.000
   pair             B    (6.810, -88.530)    16.000   0.550   0.400   0.400   2/2   0.420   0.420   6.810   8.580   6.420   3.000
   pair             B    (8.580, -88.530)    16.000   0.550   0.400   0.400   2/2   0.420   0.420   8.580   6.810   6.420   3.000
   pair             A    (10.350, -88.530)   16.000   0.550   0.400   0.400   2/2   0.420   0.420  10.350   5.040   6.420   3.000
   pre_load         A    (14.480, -50.630)    6.000  12.000   0.400   0.400   1/1   0.420   0.420       -       -       -       -
   pre_load         B    (27.700, -50.630)    6.000  12.000   0.400   0.400   1/1   0.420   0.420       -       -       -       -
   pre_load         R    (40.920, -50.630)    6.000  12.000   0.400   0.400   1/1   0.420   0.420       -       -       -       -
   pre_load         B    (54.140, -50.630)    6.000  12.000   0.400   0.400   1/1   0.420   0.420       -       -       -       -
   pre_load         A    (67.360, -50.630)    6.000  12.000   0.400   0.400   1/1   0.420   0.420       -       -       -       -
   pre_load         B    (14.480, -63.600)    6.000  12.000   0.400   0.400   1/1   0.420   0.420       -       -       -       -
   pre_load         A    (27.700, -63.600)    6.000  12.000   0.400   0.400   1/1   0.420   0.420       -       -       -       -
   pre_load         A    (54.140, -63.600)    6.000  12.000   0.400   0.400   1/1   0.420   0.420       -       -       -       -
   pre_load         B    (67.360, -63.600)    6.000  12.000   0.400   0.400   1/1   0.420   0.420       -       -       -       -
   pre_pair         A    (5.940, -19.000)    16.000   1.000   0.400   0.400   2/2   0.420   0.420   5.940  57.000   6.420   3.000
   pre_pair         B    (8.160, -19.000)    16.000   1.000   0.400   0.400   2/2   0.420   0.420   8.160  54.780   6.420   3.000
   pre_pair         B    (10.380, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  10.380  52.560   6.420   3.000
   pre_pair         A    (12.600, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  12.600  50.340   6.420   3.000
   pre_pair         A    (14.820, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  14.820  48.120   6.420   3.000
   pre_pair         B    (17.040, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  17.040  45.900   6.420   3.000
   pre_pair         B    (19.260, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  19.260  43.680   6.420   3.000
   pre_pair         A    (21.480, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  21.480  41.460   6.420   3.000
   pre_pair         A    (23.700, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  23.700  39.240   6.420   3.000
   pre_pair         B    (25.920, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  25.920  37.020   6.420   3.000
   pre_pair         B    (28.140, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  28.140  34.800   6.420   3.000
   pre_pair         A    (30.360, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  30.360  32.580   6.420   3.000
   pre_pair         A    (32.580, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  32.580  30.360   6.420   3.000
   pre_pair         B    (34.800, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  34.800  28.140   6.420   3.000
   pre_pair         B    (37.020, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  37.020  25.920   6.420   3.000
   pre_pair         A    (39.240, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  39.240  23.700   6.420   3.000
   pre_pair         A    (41.460, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  41.460  21.480   6.420   3.000
   pre_pair         B    (43.680, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  43.680  19.260   6.420   3.000
   pre_pair         B    (45.900, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  45.900  17.040   6.420   3.000
   pre_pair         A    (48.120, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  48.120  14.820   6.420   3.000
   pre_pair         A    (50.340, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  50.340  12.600   6.420   3.000
   pre_pair         B    (52.560, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  52.560  10.380   6.420   3.000
   pre_pair         B    (54.780, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  54.780   8.160   6.420   3.000
   pre_pair         A    (57.000, -19.000)   16.000   1.000   0.400   0.400   2/2   0.420   0.420  57.000   5.940   6.420   3.000
   pre_tail         T    (5.940, -37.420)     8.000   1.000   0.400   0.400   2/2   0.420   0.420   5.940  48.120   5.170   3.000
   pre_tail         T    (8.160, -37.420)     8.000   1.000   0.400   0.400   2/2   0.420   0.420   8.160  45.900   5.170   3.000
   pre_tail         T    (10.380, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  10.380  43.680   5.170   3.000
   pre_tail         T    (12.600, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  12.600  41.460   5.170   3.000
   pre_tail         T    (14.820, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  14.820  39.240   5.170   3.000
   pre_tail         T    (17.040, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  17.040  37.020   5.170   3.000
   pre_tail         T    (19.260, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  19.260  34.800   5.170   3.000
   pre_tail         T    (21.480, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  21.480  32.580   5.170   3.000
   pre_tail         T    (23.700, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  23.700  30.360   5.170   3.000
   pre_tail         B    (25.920, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  25.920  28.140   5.170   3.000
   pre_tail         R    (28.140, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  28.140  25.920   5.170   3.000
   pre_tail         T    (30.360, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  30.360  23.700   5.170   3.000
   pre_tail         T    (32.580, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  32.580  21.480   5.170   3.000
   pre_tail         T    (34.800, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  34.800  19.260   5.170   3.000
   pre_tail         T    (37.020, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  37.020  17.040   5.170   3.000
   pre_tail         T    (39.240, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  39.240  14.820   5.170   3.000
   pre_tail         T    (41.460, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  41.460  12.600   5.170   3.000
   pre_tail         T    (43.680, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  43.680  10.380   5.170   3.000
   pre_tail         T    (45.900, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  45.900   8.160   5.170   3.000
   pre_tail         T    (48.120, -37.420)    8.000   1.000   0.400   0.400   2/2   0.420   0.420  48.120   5.940   5.170   3.000
   group            role body_um               w_um    l_um dummy space_a space_b
   pre_rload        D    (30.370, -122.770)   2.000  50.000   1/1  10.620   0.500
   pre_rload        A    (32.870, -122.770)   2.000  50.000   1/1   0.500   0.500
   pre_rload        B    (35.370, -122.770)   2.000  50.000   1/1   0.500   0.500
   pre_rload        B    (37.870, -122.770)   2.000  50.000   1/1   0.500   0.500
   pre_rload        A    (40.370, -122.770)   2.000  50.000   1/1   0.500   0.500
   pre_rload        D    (42.870, -122.770)   2.000  50.000   1/1   0.500   3.720
   violations = 0

The resistor groups were added to the check after runs L1 and L2. Run L3
is ``tclsh tools/lde_check.tcl -groups signoff/lde_groups.tcl -work DIR
CELL.mag`` on each of the seven layouts that the generators of commit
200239d write, with the check of the commit that adds the resistor groups.
Every cell reports ``violations = 0``. For the six cells without resistor
groups the output is the same, line for line, as that of the check before
the change on the same layouts. Table 4 summarises the resistor group of
``load_pair``, and its extracted W and L are read from the rppd records of
the extraction in the run's work folder.

.. table:: Table 4: Matched resistor group of load_pair (run L3)

   +-----------+-------+---------+----------+--------+--------+----------------+-------+---------+
   | Cell      | Group | Members | Segments | W (um) | L (um) | Extracted W /  | Dummy | Spacing |
   |           |       |         |          |        |        | L (um)         | ends  | (um)    |
   +===========+=======+=========+==========+========+========+================+=======+=========+
   | load_pair | load  | 4       | 6        | 4.200  | 52.000 | 4.200 / 52.000 | 1 / 1 | 0.500   |
   +-----------+-------+---------+----------+--------+--------+----------------+-------+---------+

The generator draws every segment W 4.2 um by L 52 um with a space of
0.5 um (the ``-w`` and ``-l`` values in ``cells/load_pair.tcl`` and the
default ``-space`` of ``rppd_array``), and the check measured exactly
these values on all six segments. The extraction gives w 840 and l 10400
in its 5 nm unit, which is the same 4.2 um by 52 um. The outer side of each
end dummy faces no poly and is printed as ``-``. The test load-pair repeats
the comparison on a freshly generated ``load_pair``. The check's output
for ``load_pair`` in run L3 follows without change.

::

   cell load_pair
   group            role gate_um               w_um    l_um   sa_um   sb_um dummy space_a space_b  well_l  well_r  well_b  well_t
   group            role body_um               w_um    l_um dummy space_a space_b
   load             D    (0.000, 0.000)       4.200  52.000   1/1       -   0.500
   load             A    (4.700, 0.000)       4.200  52.000   1/1   0.500   0.500
   load             B    (9.400, 0.000)       4.200  52.000   1/1   0.500   0.500
   load             B    (14.100, 0.000)      4.200  52.000   1/1   0.500   0.500
   load             A    (18.800, 0.000)      4.200  52.000   1/1   0.500   0.500
   load             D    (23.500, 0.000)      4.200  52.000   1/1   0.500       -
   violations = 0


4 Tests and fault
=================

``tests/lde.test`` runs the check on hand-written case layouts in
``tests/cases/lde_*.mag``, described one by one in
``tests/cases/lde_groups.tcl``. The cases lie one 5 nm grid step past each
limit (SA against SB in both orders, SA and SB across a group in both
orders, spacing in both orders, an n-well edge of 2.995 um on each side
against the clean case at 3.000 um, and no dummy at either end against one
at each), and cover a transistor without labels, a label without a
transistor, a label without its partner, a lower-case role, a group that
has lost every label, groups one member short and one over the list, an
NMOS row with its current along y, and a work folder that holds other
files. A missing, garbled or empty layout, an unknown layer, a group of one
member, a list entry of one member, a cell without an entry, a missing list
and a missing limits file must each stop the check with exit 2.

The resistor cases ``tests/cases/lde_res_*.mag`` draw a row D A B D of
rppd segments of W 1.000 um and L 4.000 um, 0.500 um apart, with plain
poly heads. They lie one 5 nm step past each limit (spacing in both
orders, L in both orders, W in both orders with the spacing kept, and no
dummy at either end against one at each), and cover a label on plain
poly, a label on an rsil body, an rppd without labels in the group's
area, a segment with a head at one end only, a group with labels on both
transistors and resistors, and a row with its current along x, clean and
without its top dummy. A resistor group of one member, and a limits file
that lacks ``resistor_size_spread_max`` or gives it as a word, must each
stop the check with exit 2. All 59 tests of ``tests/lde.test``, transistor
and resistor cases together, pass when the file is run on its own with
``tclsh tests/lde.test``.

The test mirror-sa compares the reported SA of the generated
``mirror_1to4`` with a hand calculation from the drawn pitch. The gates lie
3.220 um apart, L is 2.000 um and the island spacing 0.420 um, so
SA = (3.220 - 2.000 - 0.420) / 2 = 0.400 um, which equals the reported SA
and SB of every member.

The planted fault ``mirror_1to4_no_dummies`` is a patch that redraws
``mirror_1to4`` as 1:4 (islands ``BBABB``) with no dummy island, opening
the generator checks that refuse such a row. ``signoff run
signoff/cim_column.toml --only faults`` reported it caught: ``make lde``
exited with 2 and printed ``0 dummy islands``. The check's output for the
patched cell was as follows.

::

   mirror           B    (0.400, 0.000)       4.000   2.000   0.400   0.400   0/0   2.000   0.420   3.000  15.880   3.620   3.000
   mirror           B    (3.620, 0.000)       4.000   2.000   0.400   0.400   0/0   0.420   0.420   6.220  12.660   3.620   3.000
   mirror           A    (6.840, 0.000)       4.000   2.000   0.400   0.400   0/0   0.420   0.420   9.440   9.440   3.620   3.000
   mirror           B    (10.060, 0.000)      4.000   2.000   0.400   0.400   0/0   0.420   0.420  12.660   6.220   3.620   3.000
   mirror           B    (13.280, 0.000)      4.000   2.000   0.400   0.400   0/0   0.420   2.000  15.880   3.000   3.620   3.000
   violation: group mirror has 5 members, the list gives 10
   violation: group mirror, row at y 0.000 um: 0 dummy islands at the left end, at least 1
   violation: group mirror, row at y 0.000 um: 0 dummy islands at the right end, at least 1
   violation: group mirror: diffusion spacing beside its islands ranges from 0.420 to 2.000 um
   violations = 4


5 What the check does not cover
===============================

The check measures drawn geometry only, and some cases lie outside it.

* The area in which an unlabelled transistor or resistor is reported is
  the bounding box of the group's labelled islands and segments. A dummy at
  a row end that has lost its labels lies outside it, so it is reported as
  a missing dummy, not as an unlabelled device.
* Dummies are recognised by their labels. Their gates and diffusions are
  tied off in the schematic, and LVS, not this check, compares them.
* Island spacing is measured along the current only. The distance across
  the width to the next row or rail is not a limit and is not printed.
* NMOS gates are not measured against a neighbouring n-well.
* Magic extracts a gate with diffusion on one side only as a transistor of
  L 0. Such a member is measured with an SA or SB of 0 and reported, but no
  case of the tests draws it.
* Only rppd forms a matched resistor group. A label on an rsil or rhigh
  body is a violation, and such bodies count only as poly beside a segment.
* Resistor spacing is measured across the current to poly only. The
  distance along the current to the next row, and the distances to
  diffusion, the tie ring and metal, are not limits and are not printed.
* W and L of a segment are taken from its drawn body. The extracted w and l
  are not compared with them, though they agree on ``load_pair`` in run L3.
* A body with a bend, or with heads on other than two opposite edges, is
  reported and not measured, so a folded resistor cannot form a matched
  group.
* The heads, their contacts and the EXTBlock over a row are not checked,
  and the series joins of the segments are left to LVS.
* Every generated cell so far is flat. The check flattens a hierarchical
  cell with Magic before it reads it, but no hierarchical case has been
  run.
