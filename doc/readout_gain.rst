====================
Read-out mirror gain
====================

``readout_mirror`` copies the bitline current into the load resistor R_L at
a ratio of 2:1. It is a wide-swing cascoded PMOS mirror of two rows. The
mirror row holds eight diode-side islands M1 and four output islands M2, all
W 8 um, L 3 um, with their gates on RBL. The cascode row holds sixteen
diode-side islands M3 and eight output islands M4, all W 12 um, L 0.6 um,
with their gates on the bias node VB. M1 drains into XD and M2 into YD. The
diode-side cascodes M3 carry their current on into RBL, so RBL is both the
drain of the diode branch and the gate of the mirror row, and M4 carries the
output current to OUT. Each cascode island carries I_in / 16 on both sides,
so M3 and M4 run at equal current density and hold XD and YD at nearly the
same voltage. M1 and M2 then see the same source-drain voltage, so their
output conductance drops out of the ratio on the output's load line, while
RBL sits one source-gate voltage below VDD. Only the mirror row's gates load
the bitline.

VB comes from ``cascode_bias``, shared by both mirrors of the column. The
two outputs drive the loads of ``load_pair``, a matched pair of rppd
resistors from VM and from VR to VSS. The figures below are cited by the
numbers of the runs in Section 10. The Architecture is SG13G2 Matched
Primitives and CIM Column: Architecture, revision 4; its Sections 5.3 and
7.1 to 7.3 set the 2:1 ratio, the load and the stiffer bias. The cells of
revision 3 (a 4:1 mirror and R_L of W 1 um, L 51 um) are described in
Section 8, and those of revision 2 in Section 9.


1 Cell
======

The islands of the cell are listed in Table 1. Every well is on VDD, and
each row closes with two dummy islands at each end.

.. table:: Table 1: Islands of readout_mirror

   ====== ============ ======= ======= ====== ===== ====
   Device Instances    W       L       Source Drain Gate
   ====== ============ ======= ======= ====== ===== ====
   M1     XA1 to XA8   8.00 um 3.00 um VDD    XD    RBL
   M2     XB1 to XB4   8.00 um 3.00 um VDD    YD    RBL
   M3     XC1 to XC16  12.0 um 0.60 um XD     RBL   VB
   M4     XE1 to XE8   12.0 um 0.60 um YD     OUT   VB
   ====== ============ ======= ======= ====== ===== ====

The mirror row is drawn DD ABAA BAAB AABA DD and the cascode row DD ABAA
BAAB AABA ABAA BAAB AABA DD, where A is a diode-side and B an output
island, so each row is split-finger and symmetric about its centre. The
ports are RBL, OUT, VB and VDD. The cell covers 2601.2 um2. It passes DRC,
LVS and PEX under ``signoff run`` (run S1), the kit's antenna deck finds no
marker, and the layout check of matched groups finds 12 members in the
mirror row and 24 in the cascode row and no violation (Layout check of
matched groups, run L3).


2 Load pair
===========

``load_pair`` holds the two R_L of the column, the compute-side load from
VM to VSS and the reference-side load from VR to VSS, in one row of rppd
segments drawn by ``rppd_array``. Each load is two segments of W 4.2 um,
L 52 um in series, so both loads have the same 24.8 squares and the same
heads. The row runs D A B B A D, where A is a segment of the VM load, B one
of the VR load and D a dummy segment tied to VSS, so the two loads share
one centroid and each segment has the same neighbours on both sides at the
same spacing. Every terminal lands in a bundle of metal rails below the
row. Table 2 gives the ports.

.. table:: Table 2: Ports of load_pair

   ==== ===== ===================================================
   Port Dir.  Function
   ==== ===== ===================================================
   VM   inout top of the compute-side load, OUT of its mirror
   VR   inout top of the reference-side load, OUT of its mirror
   VSS  inout foot of both loads, dummies and substrate
   ==== ===== ===================================================

The four load segments carry the group label ``load`` with the roles A and
B, and the layout check finds the group's four members, equal in W and L,
at equal spacing and with a dummy at each end (Layout check of matched
groups, run L3). The cell covers 1805.6 um2 and passes DRC, LVS, PEX and the
antenna deck (run S1).

The load was sized at the crossing of ff, -40 C and 1.32 V with the wcs
sheet resistance, the highest full scale the ranges allow, so that VR at
state (16,16) stays at or below 0.81 V there (Architecture, Section 5.3).
Each load measures 6.45 kohm at tt with the mirror's full-scale current
through it (``bench/mirror_cout.sp``, run C1), against about 13 kohm for
the revision-3 load of W 1 um, L 51 um; the ratio of 2:1 doubles the
current into it, so VM and VR keep their range.


3 Cascode bias
==============

``cascode_bias`` makes VB with a diode-connected sg13_lv_pmos (W 10 um,
L 8 um) from VDD to VB and an rppd resistor from VB to VSS. The resistor is
six segments of W 1 um and L 13 um in series, drawn by ``rppd_array`` with
a dummy segment at each end. A sg13_lv_pmos of W 10 um, L 10 um with its
gate on VB and the rest on VDD decouples VB. The cell runs at ten times the
current of revision 3, so that VB recovers from the kick of the cascode
rows within a few hundred nanoseconds after PED rises (design review, item
20; Decision time on a schematic column, run W1). It covers 904.97 um2.
Table 3 gives VB and the bias current on the extracted cell (run B1).

.. table:: Table 3: Cascode bias per corner

   ======= ======= =========== ================
   Corner  VB (V)  Bias (uA)   Resistor (kohm)
   ======= ======= =========== ================
   tt      0.304   14.87       20.46
   ss_hot  0.225   9.84        22.88
   ff_cold 0.396   21.64       18.31
   sf      0.318   15.52       20.46
   fs      0.292   14.27       20.46
   ======= ======= =========== ================

VB sits 12 mV to 24 mV below the revision-3 figures of Table W2, because the
wider diode runs at a lower current density at ten times the current. The
sf and fs corners take the typical sheet resistance.


4 Testbench
===========

``bench/readout_gain.sp`` feeds each of two mirrors from read ports of the
bit cell, two sg13_lv_nmos of W 0.4 um, L 4 um in series with both gates on
VDD. One mirror takes 12 ports (mid-scale, 8 data and P = 4 pedestal units)
on its input and drives the VM load of one ``load_pair``, and the other
takes 20 (full scale, 16 + 4) and drives the VR load, so the input is each
corner's own unit current at the bitline voltage that the mirror sets, and
the outputs see the drawn loads at the corner's resistor section. VB comes
from ``cascode_bias``. Zero-volt sources read I_in and I_out. The bench
prints the figures in Table 4.

.. table:: Table 4: Figures of readout_gain

   ===================== ============================================== ====
   Figure                Meaning                                        Unit
   ===================== ============================================== ====
   gain_err_pct          larger of abs(2 I_out / I_in - 1) of the cases %
   gain_err_mid_pct      2 I_out / I_in - 1 at mid-scale, signed        %
   gain_err_full_pct     2 I_out / I_in - 1 at full scale, signed       %
   unit_ua               full-scale input divided by 20                 uA
   vm_mid_v, vm_full_v   output voltage of the mid-scale and full-scale V
                         sides
   rbl_mid_v, rbl_full_v RBL                                            V
   vb_v                  VB                                             V
   sheet_ohm             rppd sheet resistance of the run               ohm
   ===================== ============================================== ====

Row gain_err holds gain_err_pct at 1.0 % or less, and the stretch row
gain_err_goal at 0.5 %, at five corners with 30 mismatch samples each. The
crossing is run as the ff_cold corner with ``--at rsh_rppd=286``, the wcs
sheet resistance, and the deck prints the sheet resistance it ran with. The
bench's measurement has its own tcltest cases (``tests/bench.test``), which
run the deck on ideal stand-ins for the mirror, the load pair, the read
devices, the resistor and the bias, with known errors at the two cases, and
on a missing or garbled mirror or load pair, which must fail.


5 Results
=========

Table 5 gives the nominal figures on the extracted netlist with wire
resistance, as sign-off uses it (run G1), and at the crossing (run G3).

.. table:: Table 5: Nominal gain error, extracted

   ================== ========= ========= ======= ======== ========= ======== ========= ======
   Corner             Error     Error     Unit    VM, mid  VR, full  RBL, mid RBL, full VB (V)
                      mid (%)   full (%)  (uA)    (V)      (V)       (V)      (V)
   ================== ========= ========= ======= ======== ========= ======== ========= ======
   tt                 +0.018    +0.019    6.107   0.258    0.394     0.551    0.475     0.304
   ss_hot             +0.035    +0.022    2.974   0.139    0.215     0.512    0.446     0.225
   ff_cold            +0.024    -0.012    11.174  0.426    0.643     0.624    0.533     0.396
   sf                 +0.020    +0.020    6.042   0.252    0.390     0.581    0.504     0.318
   fs                 +0.017    +0.018    6.133   0.262    0.396     0.524    0.450     0.292
   ff, -40 C, 1.32 V, +0.021    -0.149    11.149  0.520    0.783     0.624    0.531     0.431
   wcs resistors
   ================== ========= ========= ======= ======== ========= ======== ========= ======

At the crossing the full-scale output reaches 0.783 V, within the 0.81 V
that the load was sized for, and the full-scale error grows to -0.15 % as
the output cascode loses headroom. VB rises there too, because the bias
resistor takes the wcs sheet resistance as well.

Table 6 gives 30 mismatch samples at each corner on the same netlist (run
G2). Row gain_err is met, with the worst sample at 0.617 % (ss_hot sample
16) and 150 values from 0.048 % to 0.617 %. The stretch row gain_err_goal
is missed by five samples. The crossing over the same 30 samples (run G4)
gives a worst sample of 0.583 %. At every corner the worst is sample 16,
as read from the values of row gain_err in run S1, which takes the same
samples as run G2.

.. table:: Table 6: Gain error over 30 mismatch samples, extracted

   ======= ========= ========= ========= =========
   Corner  Sigma mid Sigma     Worst     Samples
           (%)       full (%)  gain_err  over 0.5 %
                               (%)
   ======= ========= ========= ========= =========
   tt      0.143     0.209     0.531     1
   ss_hot  0.165     0.244     0.617     2
   ff_cold 0.120     0.173     0.465     0
   sf      0.145     0.212     0.536     1
   fs      0.141     0.208     0.529     1
   ======= ========= ========= ========= =========

Against revision 3 (Table W5) the mid-scale sigma fell from 0.21 % to
0.29 % to 0.12 % to 0.17 %, with twice the output gate area, and the
full-scale sigma rose from 0.12 % to 0.18 % to 0.17 % to 0.24 %. The cause
of the rise at full scale was not traced; the worst samples stay within
the row's 1.0 % with 0.38 % to spare.


6 Hand calculation
==================

The drawn widths give exactly 2:1, and the cascodes pass their source
currents unchanged, so with equal islands the gain error is set by the
source-drain voltages of M1 and M2. An M2 island carries the current of an
M1 island times 1 + (g_ds / I_d) (V(XD) - V(YD)), so

.. math::

   \frac{2 I_{out}}{I_{in}} - 1 \approx
     \left( \frac{g_{ds}}{I_d} \right)_{M1,M2} \left( V(XD) - V(YD) \right)

which is positive when YD sits below XD. ``bench/readout_hand.sp`` reads
V(XD), V(YD) and g_ds / I_d of islands XA1 and XB1 at full scale from the
schematic, with R_L drawn as the two segments of one load, and prints both
sides (run H1). Table 7 gives the result.

.. table:: Table 7: Full-scale gain error, hand calculation and simulation

   ======= ========= ========== ========== ========== =====
   Corner  XD - YD   g_ds / I_d Hand       Simulated  Ratio
   ======= ========= ========== ========== ========== =====
   tt      +0.843 mV 0.139/V    +0.0117 %  +0.0106 %  1.11
   ss_hot  +1.962 mV 0.076/V    +0.0150 %  +0.0214 %  0.70
   ff_cold -1.743 mV 0.237/V    -0.0413 %  -0.0430 %  0.96
   sf      +1.266 mV 0.120/V    +0.0152 %  +0.0135 %  1.12
   fs      +0.525 mV 0.160/V    +0.0084 %  +0.0076 %  1.10
   ======= ========= ========== ========== ========== =====

At ff_cold full scale, the point of largest error, hand and simulation
agree in sign and within 4 %, so a factor of two or a swapped sign would
stand out. At ss_hot the error is small enough that gate current and
junction leakage at 125 C, which reach RBL without passing through M1,
account for the rest, as in revision 3 (Table W6). g_ds / I_d is lower than
in revision 3 at every corner, because each mirror island now carries twice
the current at the same size.


7 Planted fault
===============

The fault ``readout_finger_missized`` narrows output island XB1 from 8 um
to 7.5 um in layout and schematic. The output row then has 31.5 um of
width against 32 um, so the drawn widths give -1.5625 %, 1/64 of the gain
for 0.5 um (design review, item 24). The patched copy passes DRC and LVS,
so only the figure tells it apart. Nominal gain_err_pct is 1.485 % at tt
and ss_hot and 1.489 % at ff_cold, and row gain_err catches it over 30
samples at each corner (run F2): every one of the 150 samples lies outside
the limit, from 1.259 % to 2.122 %, the worst at ss_hot sample 16.
Mismatch spreads the figure on either side of the drawn 1.5625 %, and the
least of the faulty samples clears the limit by 0.26 %.


8 Wide-swing 4:1 mirror of revision 3
=====================================

The mirror of revision 3 had the same islands as Table 1 but two output
islands in the mirror row and four in the cascode row, a ratio of 4:1. Each
output drove an rppd R_L of W 1 um, L 51 um of its own in the bench, and
``cascode_bias`` ran at a tenth of today's current. The sections below
record its design, bench and figures as they were run on those cells (the
runs of Section 10.2). Revision 4 replaced it because the project's column
study put mean less three sigma of the margin at (16,16), ss_hot, at
0.80 mV against the 1.5 mV of dec_margin, with the loads the largest share
of the mismatch in the plan's split, and because VB took microseconds to
recover after PED rose (Decision time on a schematic column, Section 9;
design review, items 16 and 20).

8.1 Cell
--------

The islands of the cell are listed in Table W1. Every well is on VDD, and
each row closes with two dummy islands at each end.

.. table:: Table W1: Islands of readout_mirror

   ====== ============ ======= ======= ====== ===== ====
   Device Instances    W       L       Source Drain Gate
   ====== ============ ======= ======= ====== ===== ====
   M1     XA1 to XA8   8.00 um 3.00 um VDD    XD    RBL
   M2     XB1, XB2     8.00 um 3.00 um VDD    YD    RBL
   M3     XC1 to XC16  12.0 um 0.60 um XD     RBL   VB
   M4     XE1 to XE4   12.0 um 0.60 um YD     OUT   VB
   ====== ============ ======= ======= ====== ===== ====

The ports are RBL, OUT, VB and VDD. The cell passes DRC, LVS and PEX under
``signoff run`` and has no violation in the layout check of matched groups.
``current_mirror`` draws the cascode gates on the input (self-cascode) by
default and on a net of their own with ``-cascode_gate``.


8.2 Cascode bias
----------------

``cascode_bias`` makes VB with a diode-connected sg13_lv_pmos (W 1 um, L
8 um) from VDD to VB and an rppd resistor from VB to VSS. The resistor is 24
segments of W 0.5 um and L 16 um in series, drawn by ``rppd_array`` with a
dummy segment at each end, 768 squares or about 200 kohm at the typical
sheet resistance. A sg13_lv_pmos of W 10 um, L 10 um with its gate on VB and
the rest on VDD decouples VB (about 1.5 pF). Table W2 gives VB and the bias
current on the extracted cell (run WB1).

.. table:: Table W2: Cascode bias per corner

   ======= ======= =========== ================
   Corner  VB (V)  Bias (uA)   Resistor (kohm)
   ======= ======= =========== ================
   tt      0.321   1.618       198.4
   ss_hot  0.237   1.067       221.9
   ff_cold 0.420   2.369       177.4
   sf      0.336   1.694       198.4
   fs      0.307   1.548       198.4
   ======= ======= =========== ================

The Architecture (Section 5.3) expects about 0.22 V at ss_hot and 0.44 V at
ff_cold, figures taken with an ideal 200 kohm resistor. The drawn rppd is
higher at ss_hot (wcs sheet resistance) and lower at ff_cold (bcs), which
narrows the range by 17 mV at ss_hot and 22 mV at ff_cold. A larger or
smaller resistor moves both ends the same way, so the sizes were kept.


8.3 Testbench
-------------

``bench/readout_gain.sp`` feeds each of two mirrors from read ports of the
bit cell, two sg13_lv_nmos of W 0.4 um, L 4 um in series with both gates on
VDD. One mirror takes 12 ports (mid-scale, 8 data and P = 4 pedestal units)
and the other 20 (full scale, 16 + 4), so the input is each corner's own
unit current at the bitline voltage that the mirror sets. VB comes from
``cascode_bias`` and each output drives its own rppd R_L of W 1 um, L 51 um
at the corner's resistor section. Zero-volt sources read I_in and I_out.

R_L was sized at the crossing of ff, -40 C and 1.32 V with wcs resistors,
the highest full scale the ranges allow, so that VM stays at or below 0.8 V
there (design review, item 13). The bench prints the figures in Table W3.

.. table:: Table W3: Figures of readout_gain

   ===================== ============================================== ====
   Figure                Meaning                                        Unit
   ===================== ============================================== ====
   gain_err_pct          larger of abs(4 I_out / I_in - 1) of the cases %
   gain_err_mid_pct      4 I_out / I_in - 1 at mid-scale, signed        %
   gain_err_full_pct     4 I_out / I_in - 1 at full scale, signed       %
   unit_ua               full-scale input divided by 20                 uA
   vm_mid_v, vm_full_v   VM                                             V
   rbl_mid_v, rbl_full_v RBL                                            V
   vb_v                  VB                                             V
   sheet_ohm             rppd sheet resistance of the run               ohm
   ===================== ============================================== ====

Row gain_err holds gain_err_pct at 1.0 % or less, and the stretch row
gain_err_goal at 0.5 %, at five corners with 30 mismatch samples each. The
crossing is run as the ff_cold corner with ``--at rsh_rppd=286``, the wcs
sheet resistance, and the deck prints the sheet resistance it ran with. The
bench's measurement has its own tcltest cases (``tests/bench.test``), which
run the deck on ideal stand-ins for the mirror, the read devices, the
resistor and the bias, with known errors at the two cases.


8.4 Results
-----------

Table W4 gives the nominal figures on the extracted netlist with wire
resistance, as sign-off uses it (run WG1), and at the crossing (run WG3).

.. table:: Table W4: Nominal gain error, extracted

   ================== ========= ========= ======= ======== ========= ======== ========= ======
   Corner             Error     Error     Unit    VM, mid  VM, full  RBL, mid RBL, full VB (V)
                      mid (%)   full (%)  (uA)    (V)      (V)       (V)      (V)
   ================== ========= ========= ======= ======== ========= ======== ========= ======
   tt                 +0.016    +0.022    6.104   0.264    0.402     0.551    0.475     0.321
   ss_hot             +0.032    +0.021    2.974   0.142    0.220     0.512    0.446     0.237
   ff_cold            +0.025    -0.002    11.160  0.435    0.656     0.624    0.532     0.420
   sf                 +0.018    +0.023    6.040   0.258    0.398     0.581    0.504     0.336
   fs                 +0.016    +0.022    6.130   0.268    0.404     0.524    0.449     0.307
   ff, -40 C, 1.32 V, +0.025    -0.168    11.124  0.531    0.797     0.624    0.529     0.456
   wcs resistors
   ================== ========= ========= ======= ======== ========= ======== ========= ======

At the crossing VM reaches 0.797 V at full scale, within the 0.8 V that R_L
was sized for, and the full-scale error grows to -0.17 % as the output
cascode loses headroom. VB rises there too, because the bias resistor takes
the wcs sheet resistance as well.

Table W5 gives 30 mismatch samples at each corner on the same netlist (run
WG2). Row gain_err is met, with the worst sample at 0.706 % (ss_hot sample 4)
and 150 values from 0.035 % to 0.706 %. The stretch row gain_err_goal is
missed by eight samples.

.. table:: Table W5: Gain error over 30 mismatch samples, extracted

   ======= ========= ========= ========= ========= =========
   Corner  Sigma mid Sigma     Least     Worst     Samples
           (%)       full (%)  gain_err  gain_err  over 0.5 %
                               (%)       (%)
   ======= ========= ========= ========= ========= =========
   tt      0.248     0.150     0.062     0.589     2
   ss_hot  0.285     0.179     0.079     0.706     2
   ff_cold 0.209     0.120     0.035     0.490     0
   sf      0.251     0.152     0.061     0.601     2
   fs      0.245     0.149     0.063     0.582     2
   ======= ========= ========= ========= ========= =========

The mid-scale sigma is the larger, because the mid-scale mirror carries 12
units against 20 and its islands run at a lower overdrive.


8.5 Hand calculation
--------------------

The drawn widths give exactly 4:1, and the cascodes pass their source
currents unchanged, so with equal islands the gain error is set by the
source-drain voltages of M1 and M2. An M2 island carries the current of an
M1 island times 1 + (g_ds / I_d) (V(XD) - V(YD)), so

.. math::

   \frac{4 I_{out}}{I_{in}} - 1 \approx
     \left( \frac{g_{ds}}{I_d} \right)_{M1,M2} \left( V(XD) - V(YD) \right)

which is positive when YD sits below XD. ``bench/readout_hand.sp`` reads
V(XD), V(YD) and g_ds / I_d of islands XA1 and XB1 at full scale from the
schematic and prints both sides (run WH1). Table W6 gives the result.

.. table:: Table W6: Full-scale gain error, hand calculation and simulation

   ======= ========= ========== ========== ========== =====
   Corner  XD - YD   g_ds / I_d Hand       Simulated  Ratio
   ======= ========= ========== ========== ========== =====
   tt      +0.730 mV 0.168/V    +0.0123 %  +0.0113 %  1.08
   ss_hot  +1.854 mV 0.084/V    +0.0155 %  +0.0219 %  0.71
   ff_cold -1.840 mV 0.321/V    -0.0590 %  -0.0604 %  0.98
   sf      +1.123 mV 0.145/V    +0.0163 %  +0.0149 %  1.09
   fs      +0.431 mV 0.193/V    +0.0083 %  +0.0076 %  1.08
   ======= ========= ========== ========== ========== =====

At ff_cold full scale, the point of largest error, hand and simulation
agree in sign and within 2 %, so a factor of two or a swapped sign would
stand out. At ss_hot the error is small enough that gate current and
junction leakage at 125 C, which reach RBL without passing through M1,
account for the rest. The schematic's full-scale error at ff_cold (-0.060 %)
differs from the extracted one of Table W4 (-0.002 %), because the wire
resistance of the source rails shifts XD and YD by about a millivolt.


8.6 Planted fault
-----------------

The fault ``readout_finger_missized`` narrows output island XB1 from 8 um
to 7.5 um in layout and schematic, so the drawn widths give -3.125 %.
Row gain_err catches it (run WF1). Every one of the 150 samples lies
outside the limit, from 2.83 % to 3.35 %, the worst at ss_hot sample 22.
Mismatch spreads the figure on either side of the drawn 3.125 %. The
patched copy passes DRC and LVS, so only the figure tells it apart.


9 Self-cascoded mirror of revision 2
====================================

The mirror that this design replaced had W 4 um, L 4 um islands in the
mirror row and every cascode gate on RBL, and its bench held the unit
current at 5 uA. The sections below record its design, bench and figures as
they were run on that cell (the runs of Section 10.3). Its output cascode ran
out of headroom at the column's own ff_cold full scale, and its cascode
gates doubled the gate area on the bitline (design review, Section 3).

9.1 Design
----------

9.1.1 Output conductance and the load line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a plain mirror the diode sits at V_SD = V_SG, while the output sits at
VDD - VM, which moves along the load line of R_L between mid-scale and full
scale. The gain error is then about (g_ds / I_d) (VDD - VM - V_SG), and it
changes sign across the input range. The starting point of the Architecture
(Section 5.3), a plain 8:2 mirror of W 4 um, L 2 um islands, has a g_ds / I_d
of 0.041/V at the mid-scale V_SG and 0.032/V at the full-scale V_SG, at tt
(run R13). On the schematic its nominal errors are +0.94 % and -0.04 % at tt
(mid-scale and full scale), +0.45 % and -0.65 % at ss_hot and +1.61 % and
+0.55 % at ff_cold, with a mismatch sigma of 0.30 % to 0.51 % (run R8). Over
30 samples it reaches 3.16 % on the schematic (ff_cold sample 18, run R8) and
2.55 % extracted (ff_cold sample 13, 83 of 150 samples over 1 %, run R7),
against the 1.0 % of row gain_err.

9.1.2 Design attempts
~~~~~~~~~~~~~~~~~~~~~

Three ways of meeting gain_err were tried, and Table R2 gives the best figures
of each. The mismatch figures are the worst of 30 samples at each of the five
corners on the schematic, with seed 0 unless seeds are given.

.. table:: Table R2: Design attempts

   ========================== ================================= ======================== ===
   Attempt                    Geometry                          Worst gain error         Run
   ========================== ================================= ======================== ===
   Plain mirror, resized      W 3 to 12 um, L 2 to 4 um,        0.84 % nominal           R9
                              R_L 22.2, 25 and 28 kohm          (W 6, L 4, 22.2 kohm)
   Plain mirror, resized      W 4 um, L 4 um                    1.61 %                   R8
   Plain mirror, resized      W 8 um, L 4 um                    1.77 %                   R8
   Plain mirror, resized      W 8 um, L 6 um                    1.11 %                   R8
   Plain mirror, resized      W 12 um, L 8 um                   0.91 %                   R8
   Cascode on a short mirror  M1 W 4 um, L 2 um,                0.51 % nominal,          R8
                              cascode W 16 um, L 0.6 um, 8:2    0.95 % to 1.60 %
                                                                (seeds 0 to 4)
   Cascode on a short mirror  M1 W 4 um, L 3 um,                0.29 % nominal,          R8
                              cascode W 8 um, L 0.6 um, 16:4    0.72 % to 1.14 %
                                                                (seeds 0 to 4)
   Cascode, chosen            M1 W 4 um, L 4 um,                0.38 % nominal,          R3,
                              cascode W 12 um, L 0.6 um, 16:4   0.65 % to 0.82 %         R4
                                                                (seeds 0 to 4)
   ========================== ================================= ======================== ===

Resizing the plain mirror leaves a systematic error of at least 0.84 % at the
nominal points before any mismatch, and the only plain size tried that met
the row with mismatch (W 12 um, L 8 um) puts a 69 ns time constant on the
diode node at ss_hot (Table R3). The cascode cuts the nominal error to 0.29 %
to 0.51 %, and what separates the three cascoded versions is mismatch, which
falls as the gate area of M1 and M2 grows. With L 2 um the worst sample
exceeded 1 % for four seeds of five, and with L 3 um for three. With L 4 um
it stayed between 0.65 % and 0.82 % over the five seeds.

9.1.3 Choice and its cost
~~~~~~~~~~~~~~~~~~~~~~~~~

The cascoded mirror with M1 at W 4 um, L 4 um and a 16:4 cascode row of
W 12 um, L 0.6 um islands was chosen. Its cost is settling. Table R3 gives the
small-signal time constant of the diode node at its smallest current
(2.5 units of 2.3 uA, 5.75 uA, at ss_hot), with device capacitance only,
taken from the -3 dB point of an AC run of the mirror alone into R_L (run
R11).

.. table:: Table R3: Diode-node time constant at 5.75 uA, ss_hot

   ================================================ =============
   Mirror                                           Time constant
   ================================================ =============
   Plain, W 4 um, L 2 um                            5.1 ns
   Plain, W 4 um, L 3 um                            9.1 ns
   Plain, W 4 um, L 4 um                            13.7 ns
   Plain, W 12 um, L 8 um                           68.6 ns
   Cascoded, W 4 um, L 4 um, cascode W 12, L 0.6 um 20.9 ns
   ================================================ =============

The chosen mirror has four times the time constant of the starting point.
The MAC-to-decision time is about three diode time constants plus the output
pole and the comparator delay (Architecture, Section 7.3), so the diode node
alone now takes about 63 ns at ss_hot, against the 50 ns of row t_mac_dec.
This is the main risk of the design (Section 9.6).


9.2 Testbench
-------------

``bench/readout_gain.sp`` sinks the bitline current from RBL with an ideal
current source and loads OUT with an ideal 22.2 kohm resistor to ground. That
value is the R_L which puts VM at 0.8 V at ff_cold full scale (18 units of
about 8 uA, 36 uA out). A resistor is used rather than a source at
R_L I_in / 4, so the output's drain voltage follows its own current as it
does in the column. Zero-volt sources read I_in and I_out, and one DC sweep
gives both cases of Table R4.

.. table:: Table R4: Input cases

   ========== ===== ====== =========== ========
   Case       Units I_in   Ideal I_out Ideal VM
   ========== ===== ====== =========== ========
   Mid-scale  10    50 uA  12.5 uA     0.2775 V
   Full scale 18    90 uA  22.5 uA     0.4995 V
   ========== ===== ====== =========== ========

The unit current is held at its tt value of 5 uA in every corner, so a corner
changes the mirror, the supply and the temperature, but not the input or the
load line. The bench prints the figures in Table R5.

.. table:: Table R5: Figures of readout_gain

   ===================== ============================================== ====
   Figure                Meaning                                        Unit
   ===================== ============================================== ====
   gain_err_pct          larger of abs(4 I_out / I_in - 1) of the cases %
   gain_err_mid_pct      4 I_out / I_in - 1 at mid-scale, signed        %
   gain_err_full_pct     4 I_out / I_in - 1 at full scale, signed       %
   vm_mid_v, vm_full_v   VM                                             V
   rbl_mid_v, rbl_full_v RBL                                            V
   ===================== ============================================== ====

Row gain_err holds gain_err_pct at 1.0 % or less, and the stretch row
gain_err_goal at 0.5 %, at five corners with 30 mismatch samples each. The
bench's measurement has its own tcltest cases (``tests/bench.test``), which
run the bench with its title line replaced on an ideal stand-in mirror with
known errors at the two cases.


9.3 Hand calculation
--------------------

The drawn widths give exactly 4:1, so with equal islands the gain error is
set by the source-drain voltages of M1 and M2. Because the cascode holds
V_SD(M1) = V_SG(M1) - V_SG(M3), M1 runs 26 mV to 31 mV below its saturation
voltage, in the linear region. At tt its g_ds / I_d is 0.54/V to 0.67/V,
about 16 times that of the plain W 4 um, L 2 um island. An M2 island carries
the current of an M1 island times 1 + (g_ds / I_d) (V(XD) - V(YD)), so

.. math::

   \frac{4 I_{out}}{I_{in}} - 1 \approx
     \left( \frac{g_{ds}}{I_d} \right)_{M1} \left( V(XD) - V(YD) \right)

which is positive when YD sits below XD. V(XD), V(YD) and the g_ds and I_d of
island XA1 were read from nominal operating points of the schematic with the
kit's models (run R10), and Table R6 compares the result with the simulated
error of the same run. Those simulated errors agree with the schematic runs of
the bench (run R3) to 0.0001 %.

.. table:: Table R6: Gain error, hand calculation and simulation

   ======= ========== ========== ======== ======== ========== ========= ========= =====
   Corner  Case       XD - YD    V_SD     V_DSsat  g_ds / I_d Hand      Simulated Ratio
                                 (M1)     (M1)     (M1)
   ======= ========== ========== ======== ======== ========== ========= ========= =====
   tt      Mid-scale  +0.870 mV  0.302 V  0.330 V  0.668/V    +0.0581 % +0.0557 % 1.04
   tt      Full scale -1.558 mV  0.398 V  0.429 V  0.536/V    -0.0835 % -0.0865 % 0.97
   ss_hot  Mid-scale  +0.033 mV  0.365 V  0.393 V  0.497/V    +0.0017 % +0.0008 % 2.2
   ss_hot  Full scale -8.621 mV  0.476 V  0.507 V  0.410/V    -0.353 %  -0.379 %  0.93
   ff_cold Mid-scale  +1.696 mV  0.259 V  0.285 V  0.839/V    +0.142 %  +0.138 %  1.03
   ff_cold Full scale +0.138 mV  0.346 V  0.373 V  0.637/V    +0.0088 % +0.0060 % 1.46
   ======= ========== ========== ======== ======== ========== ========= ========= =====

The ratio is hand over simulated. At tt both cases agree in sign and within
4 %, so a slip of a factor of two (0.116 % or 0.029 % at mid-scale) or a
swapped sign would stand out. sf and fs agree within 5 % in both cases (run
R10).

Two cases depart further. At ss_hot mid-scale the prediction is 2.2 times the
simulated error. There XD and YD are 33 uV apart, and the conductance term of
0.0017 % is no larger than the effect of gate current. The gate current of
the 30 gates on RBL, 0.55 nA, reaches RBL without passing through M1 and
takes 0.0011 % from the ratio. The ratio of the M2 and M1 drain currents
alone is +0.0017 %, as predicted. The same gate current, 0.0013 % to
0.0028 % at the other points,
accounts for the smaller residue of ff_cold full scale and of the tt cases.
At ss_hot full scale RBL falls to 0.116 V while OUT sits at 0.498 V, so M4 is
left with 0.115 V across it and its g_ds rises to 13.5 uA/V against a g_m of
72 uA/V. YD then sits 8.6 mV above XD, and M2 moves up its g_ds / I_d curve
from 0.41/V to 0.45/V. The mean of the two slopes predicts -0.371 %, against
-0.370 % in the drain currents. Gate current and the junction leakage of
the cascode islands to the well at 125 C take the remaining 0.009 %.


9.4 Simulated gain error
------------------------

9.4.1 Nominal
~~~~~~~~~~~~~

Table R7 gives the nominal figures on the extracted netlist with wire
resistance, as sign-off uses it (run R1). The largest error is at ss_hot full
scale, where the output cascode runs short of headroom (Section 9.3). The
extraction with capacitance only (run R5) and the schematic (run R3) give
gain_err_pct within 0.05 % of these at every corner.

.. table:: Table R7: Nominal gain error per corner, extracted

   ======= ====== ======== ========= ============ ======== =========
   Corner  VDD    Error    Error     gain_err_pct RBL, mid RBL, full
                  mid (%)  full (%)  (%)          (V)      (V)
   ======= ====== ======== ========= ============ ======== =========
   tt      1.20 V +0.088   -0.042    0.088        0.458    0.316
   ss_hot  1.08 V +0.024   -0.349    0.349        0.283    0.115
   ff_cold 1.32 V +0.180   +0.062    0.180        0.643    0.517
   sf      1.20 V +0.099   -0.032    0.099        0.485    0.343
   fs      1.20 V +0.078   -0.050    0.078        0.434    0.292
   ======= ====== ======== ========= ============ ======== =========

9.4.2 Mismatch
~~~~~~~~~~~~~~

Table R8 gives 30 mismatch samples at each corner on the same netlist (run
R2). Row gain_err is met, with the worst sample at 0.635 % (ss_hot sample 11)
and 150 values from 0.041 % to 0.635 %. The stretch row gain_err_goal is
missed by three ss_hot samples. The sign-off run with wire resistance (run RS2)
gave the same worst value and sample. With capacitance only the worst sample
is 0.667 % (ss_hot sample 11, 150 values from 0.049 % to 0.667 %, six over
0.5 %), in run R5 and in the sign-off run RS1.

.. table:: Table R8: Gain error over 30 mismatch samples, extracted

   ======= ========= ========= ========= ========= ========= ========= ====== =========
   Corner  Mean mid  Sigma mid Mean full Sigma     Least     Worst     Worst  Samples
           (%)       (%)       (%)       full (%)  gain_err  gain_err  sample over 0.5 %
                                                   (%)       (%)
   ======= ========= ========= ========= ========= ========= ========= ====== =========
   tt      +0.050    0.186     -0.067    0.144     0.064     0.384     11     0
   ss_hot  -0.008    0.165     -0.369    0.127     0.190     0.635     11     3
   ff_cold +0.136    0.204     +0.033    0.156     0.041     0.499     6      0
   sf      +0.060    0.186     -0.057    0.144     0.057     0.389     21     0
   fs      +0.040    0.186     -0.076    0.145     0.072     0.395     11     0
   ======= ========= ========= ========= ========= ========= ========= ====== =========

The full-scale sigma of 0.13 % to 0.16 % is below the 0.27 % per mirror that
the matching budget carries (Architecture, Section 7.2).


9.4.3 Crossings
~~~~~~~~~~~~~~~

The bench was run once, nominal and outside CI, at the two crossings of
temperature and supply that the ranges allow. The resistor crossings do not
apply, because the bench loads the mirror with an ideal resistor. Table R8a
gives the results on the extracted netlist with wire resistance (runs X1 and
X2). The mirror meets the row at both, and RBL at full scale falls to 0.18 V
at ss and -40 C, the lowest of any point run.

.. table:: Table R8a: Gain error at the crossings, extracted

   ================== ====== ======== ========= ============ ======== =========
   Crossing           VDD    Error    Error     gain_err_pct RBL, mid RBL, full
                             mid (%)  full (%)  (%)          (V)      (V)
   ================== ====== ======== ========= ============ ======== =========
   ss, -40 C          1.08 V +0.048   -0.134    0.134        0.306    0.183
   ff, 125 C          1.08 V +0.060   -0.268    0.268        0.393    0.226
   ================== ====== ======== ========= ============ ======== =========


9.5 Planted fault
-----------------

The fault ``readout_finger_missized`` narrows output island XB1 from 4 um to
3.5 um in layout and schematic, so the drawn widths give -6.25 %. Table R9
gives the figures on the extracted netlist of the patched layout (run R6).

.. table:: Table R9: Gain error with XB1 at 3.5 um, extracted

   ================ ======== ========= ============= ==========
   Extraction       Mid, tt  Full, tt  gain_err_pct, Samples
                    (%)      (%)       30 samples at over 1 %
                                       5 corners (%)
   ================ ======== ========= ============= ==========
   Wire resistance  -5.697   -5.813    5.44 to 6.31  150 of 150
   Capacitance only -5.733   -5.863    5.50 to 6.35  150 of 150
   ================ ======== ========= ============= ==========

The worst sample is ss_hot sample 11 with both extractions, and the sign-off
run RS1 caught the fault at 6.35 % there. The least of the 150 faulty
samples, 5.44 %, is more than five times the limit of gain_err.


9.6 Risks
---------

The diode-node time constant of 20.9 ns at ss_hot (Table R3) threatens row
t_mac_dec. Three time constants alone exceed its 50 ns, and the wiring of the
column adds to the device capacitance of Table R3. The row stays pending until
the decision bench measures it.

The L 4 um mirror islands need a larger V_SG than the L 2 um islands of the
starting point, so RBL sits lower. At the column's own full-scale currents
(18 units of 5 uA at tt, 2.3 uA at ss_hot and 8 uA at ff_cold) RBL is 0.32 V,
0.33 V and 0.38 V, against 0.49 V, 0.46 V and 0.58 V with the plain W 4 um,
L 2 um mirror (run R12). The read devices of the bit cells run in the linear
region, so the unit current, the compression c and the headroom of the
Architecture (Sections 5.1, 7.1 and 7.4) must be recomputed for the lower
RBL.

The bench holds the unit current at 5 uA, so it does not reach the column's
ff_cold full scale of 144 uA, where VM is 0.79 V. There M4 is left with
0.09 V, and a nominal run gives -0.55 % against -0.94 % for the plain W 4 um,
L 2 um mirror (run R12). The project's own stretch row gain_err_ports holds
the same 1.0 % on the bench ``readout_gain_ports``, which feeds each mirror
from 10 and 18 read ports of the bit cell, so the input follows each corner's
own unit current. It is missed at ff_cold, where the nominal full-scale error
is -1.22 % at 8.4 uA a unit and VM = 0.83 V (run P1), and the sign-off run RS3
printed 1.72 % at ff_cold sample 28, with 30 of 150 samples over 1.0 %, all
at ff_cold. The other four corners stay within 0.1 % nominal. The load
resistor belongs to the column and is set there (design review, Section 3,
fault 2).


10 Runs
=======

10.1 Runs of the 2:1 mirror
---------------------------

The figures of Sections 1 to 7 come from the runs in Table 8, made from the
project's root or from a copy of it after ``make cells``, each
``signoff sim`` with its own ``--out`` folder.

.. table:: Table 8: Runs of the 2:1 mirror

   === ================================================================ ============================================
   Run Command                                                          Netlist
   === ================================================================ ============================================
   S1  ``signoff run signoff/cim_column.toml``                          every cell, DRC, LVS, PEX, rows and faults
   A1  ``make antenna``                                                 layouts of every cell
   B1  ``signoff sim signoff/cim_column.toml cascode_bias --corner C    extracted, capacitance only
       --samples 0``
   C1  ``signoff sim signoff/cim_column.toml mirror_cout --corner tt    extracted, wire resistance
       --samples 0``
   G1  ``signoff sim signoff/cim_column.toml readout_gain --samples 0`` extracted, wire resistance
   G2  ``signoff sim signoff/cim_column.toml readout_gain               extracted, wire resistance
       --samples 30``
   G3  ``signoff sim signoff/cim_column.toml readout_gain --corner      extracted, wire resistance
       ff_cold --at rsh_rppd=286 --samples 0``
   G4  as G3 with ``--samples 30``                                      extracted, wire resistance
   H1  ``signoff sim signoff/cim_column.toml readout_hand --corner C    schematic
       --schematic --samples 0``
   F2  ``signoff sim signoff/cim_column.toml readout_gain --samples 0`` extracted, in a copy with the fault's patch
       and ``--samples 30``                                             after ``make cells``
   === ================================================================ ============================================

C stands for a corner. Run G2 gives the same samples as row gain_err in run
S1, because both take the tool's fixed seeds.

10.2 Runs of the wide-swing 4:1 mirror
--------------------------------------

The figures of Section 8 come from the runs in Table W7, made on the
revision-3 cells at commit b4658d0 from a copy of the project's root after
``make cells``, each with its own ``--out`` folder.

.. table:: Table W7: Runs of the wide-swing mirror

   === ================================================================ ============================================
   Run Command                                                          Netlist
   === ================================================================ ============================================
   WB1 ``signoff sim signoff/cim_column.toml cascode_bias --corner C    extracted, capacitance only
       --samples 0``
   WG1 ``signoff sim signoff/cim_column.toml readout_gain --samples 0`` extracted, wire resistance
   WG2 ``signoff sim signoff/cim_column.toml readout_gain               extracted, wire resistance
       --samples 30``
   WG3 ``signoff sim signoff/cim_column.toml readout_gain --corner      extracted, wire resistance
       ff_cold --at rsh_rppd=286 --samples 0``
   WH1 ``signoff sim signoff/cim_column.toml readout_hand --schematic   schematic
       --samples 0``
   WF1 ``signoff run signoff/cim_column.toml``                          extracted, with the fault
   === ================================================================ ============================================

10.3 Runs of the self-cascoded mirror
-------------------------------------

The figures above come from the runs in Table R10, all dated 2026-12-25. The
signoff sim runs were made from the project's root, or from a scratch copy of
it where the table says so, each with its own ``--out`` folder. The ngspice
decks were run in a scratch folder beside a copy of the kit's ``.spiceinit``,
with PDK=ihp-sg13g2 and one thread each.

.. table:: Table R10: Runs

   ==== ================================================================ ============================================
   Run  Command                                                          Netlist
   ==== ================================================================ ============================================
   RS1  ``signoff run signoff/cim_column.toml``                          extracted, capacitance only, with the fault
   RS2  ``signoff run signoff/cim_column.toml --only lvs,pex,spec``      extracted, wire resistance
   R1   ``signoff sim signoff/cim_column.toml readout_gain               extracted, wire resistance
        --samples 0``
   R2   ``signoff sim signoff/cim_column.toml readout_gain               extracted, wire resistance
        --samples 30``
   R3   ``signoff sim signoff/cim_column.toml readout_gain               schematic
        --schematic --samples 0``
   R4   ``signoff sim signoff/cim_column.toml readout_gain               schematic
        --schematic --samples 30 --seed S``, S from 0 to 4
   R5   ``signoff sim signoff/cim_column.toml readout_gain               extracted, capacitance only, in a copy with
        --samples 0``, then ``--samples 30``                             parasitics "c"
   R6   ``signoff sim signoff/cim_column.toml readout_gain               extracted, in a copy with the fault's patch
        --samples 0``, then ``--samples 30``                             and ``make cells``, parasitics "rc" and "c"
   R7   ``signoff sim signoff/cim_column.toml readout_gain               extracted, capacitance only, in a copy of
        --samples 30``                                                   commit 48c96ed (plain mirror) after
                                                                         ``make cells``
   R8   ``signoff sim signoff/cim_column.toml readout_gain               schematic of each attempt, in copies
        --schematic --samples 0``, then ``--samples 30 --seed S``
   R9   ``ngspice -b d_C_wW_lL.sp``, 105 decks                           plain mirror, W 3, 4, 5, 6, 8, 10 and 12 um,
                                                                         L 2, 3 and 4 um, R_L 22.2, 25 and 28 kohm
   R10  ``ngspice -b op_C.sp``, ``leak_C.sp``, ``m2_ss_hot.sp``,         schematic with XD and YD as ports
        ``bulk_ss_hot.sp``
   R11  ``ngspice -b tau_M.sp``                                          each mirror of Table R3
   R12  ``ngspice -b col_C_M.sp``, ``col_ff_cold_probe.sp``              cascoded and plain W 4 um, L 2 um mirrors
   R13  ``ngspice -b finger_gds.sp``                                     one W 4 um, L 2 um island
   RS3  ``signoff run signoff/cim_column.toml``                          extracted, wire resistance, with row
                                                                         gain_err_ports
   P1   ``signoff sim signoff/cim_column.toml readout_gain_ports         extracted, wire resistance
        --samples 0``
   X1   ``signoff sim signoff/cim_column.toml readout_gain               extracted, wire resistance
        --corner ss_hot --at temp=-40 --samples 0``
   X2   ``signoff sim signoff/cim_column.toml readout_gain               extracted, wire resistance
        --corner ff_cold --at temp=125 --at vdd=1.08 --samples 0``
   ==== ================================================================ ============================================

C stands for a corner and M for a mirror. The plain mirrors of runs R8, R9,
R11 and R12 have eight diode and two output islands. The ngspice decks use
the kit's cornerMOSlv sections with the temperature and VDD of each corner
(Architecture, Section 2).

The hand calculation of Section 9.3 comes from the deck below, one for each
corner. ``mirror_probe.spice`` holds the schematic of ``readout_mirror`` with
XD and YD added as ports.

.. code-block:: spice

   read-out mirror operating point at tt, XD and YD probed
   .lib cornerMOSlv.lib mos_tt
   .include mirror_probe.spice
   .options num_threads=1 reltol=1e-4
   .temp 27

   Vdd VDD 0 1.2
   Vin RBL SINK 0
   Iin SINK 0 DC 50u
   xdut RBL OUT VDD XD YD readout_mirror_probe
   Vsense OUT LOAD 0
   Rload LOAD 0 22.2k

   .control
   foreach iin 50u 90u
     alter Iin dc = $iin
     op
     let err = 100 * (4 * i(Vsense) / i(Vin) - 1)
     let g1 = @n.xdut.xa1.nsg13_lv_pmos[gds] / @n.xdut.xa1.nsg13_lv_pmos[ids]
     let dxy = v(XD) - v(YD)
     let pred = 100 * g1 * dxy
     echo "iin $iin xd $&v(XD) yd $&v(YD) gds_over_id $&g1"
     echo "predicted_pct $&pred simulated_pct $&err"
   end
   .endc
   .end

The time constants of Table R3 come from the same set-up at ss_hot (mos_ss,
125 C, 1.08 V) with the input source replaced by ``Iin RBL 0 DC 5.75u AC 1``,
an AC sweep of V(RBL), and 1 / (2 pi f) at the frequency where V(RBL) has
fallen to 1/sqrt(2) of its low-frequency value.
