================
Sense comparator
================

``sense_comparator`` decides each step of the column. A continuous-time
PMOS preamplifier takes VM and VR, shifts them up to its own output level
and amplifies their difference about seven to twelve times, and a
PMOS-input StrongARM latch strobed by CLK decides on the preamplifier's
outputs. A NOR set-reset latch keeps the decision on DOUT through the
reset phase that follows. DOUT is 1 when INP (the compute side, VM) is
above INN (the reference side, VR) by more than the offset. The
preamplifier runs while PED is high, which the column holds high while it
is in use.

This is revision 5 of the cell, drawn from the arrangement of Section 5.4
of the Architecture and chosen by the study of Section 6. Revision 3, a
StrongARM latch driven straight from VM and VR, missed row comp_offset
behind the revision-4 read-out at every corner, and its figures are kept
in Section 9. Every figure names its run, and the runs are listed with
their commands in Section 11. The Architecture is SG13G2 Matched
Primitives and CIM Column: Architecture.


1 Cell
======

The ports are listed in Table 1. PREP and PREN are not ports, but they are
labelled on their Metal3 tracks, so a deck can probe them on the extracted
netlist as ``v(xdut.PREP)`` and ``v(xdut.PREN)``.

.. table:: Table 1: Ports and probe nets of sense_comparator

   ====== ===== ===============================================================
   Net    Dir.  Function
   ====== ===== ===============================================================
   INP    in    compute-side input, VM
   INN    in    reference-side input, VR
   CLK    in    strobe, evaluates while high, resets while low
   PED    in    preamplifier tail on while high
   DOUT   out   1 when INP - INN exceeds the offset, held through reset
   VDD    inout supply and n-well of every PMOS
   VSS    inout ground and substrate
   PREP   probe preamplifier output, rises with INP - INN
   PREN   probe preamplifier output, falls with INP - INN
   ====== ===== ===============================================================

The devices are listed in Table 2. Every transistor is an island of one
gate with equal source and drain lengths. Every matched transistor row has
two dummy islands at each end, the resistive loads have a dummy segment at
each end, and each matched group carries its label for the layout check.

.. table:: Table 2: Devices of sense_comparator

   ============== ========== ======= ======= ==========================================
   Devices        Type       W       L       Role
   ============== ========== ======= ======= ==========================================
   XPA1 to XPA12  PMOS       16 um   1 um    preamplifier input, gate INP, drain PREN
   XPB1 to XPB12  PMOS       16 um   1 um    preamplifier input, gate INN, drain PREP
   XPT1 to XPT18  PMOS       8 um    1 um    preamplifier tail, gate TG
   XBD            PMOS       8 um    1 um    bias diode BP
   XBR            PMOS       8 um    1 um    tail unit into the load replica
   XRS1 to XRS10  rppd       0.5 um  28 um   bias resistor, BP to VSS, about 140 kohm
   XPS, XPU       NMOS, PMOS 4 um    0.55 um PED switch of the tail gate, TG to BP
                                             while PED is high, TG to VDD while low
   XNR            NMOS       6 um    12 um   load replica, diode NB
   XNA1 to XNA4   NMOS       6 um    12 um   current-source load of PREN, gate NB
   XNB1 to XNB4   NMOS       6 um    12 um   current-source load of PREP, gate NB
   XRA1, XRA2     rppd       2 um    50 um   resistive load of PREN, in series
   XRB1, XRB2     rppd       2 um    50 um   resistive load of PREP, in series
   XCA, XCB       cap_cmim   8.2 um  8.2 um  neutralisation, INP to PREP and INN to
                                             PREN, top plate on the input
   XA1, XA2       PMOS       16 um   0.55 um latch input, gate PREP, drain P
   XB1, XB2       PMOS       16 um   0.55 um latch input, gate PREN, drain Q
   XT1, XT2       PMOS       4 um    0.55 um latch tail, gate CLKT
   XLPA1 to XLPB2 PMOS       8 um    0.55 um latch, X from P and Y from Q
   XLNA1 to XLNB2 NMOS       8 um    0.55 um latch, X and Y to VSS
   XRP to XRY     NMOS       4 um    0.55 um reset of P, Q, X, Y, gate CLKB
   XCP to XDN2    PMOS, NMOS 4 um    0.55 um clock inverter and tail delay
   XN1P to XN2B   PMOS, NMOS 4 um    0.55 um NOR latch, QN = NOR(Y, QL),
                                             QL = NOR(X, QN)
   XOP, XON       PMOS, NMOS 4 um    0.55 um output driver, DOUT = not QN
   ============== ========== ======= ======= ==========================================


2 Operation
===========

The tail carries 18 units of the current that the rppd resistor sets in
the bias diode, about 5 uA each at tt (run Q3). Each output takes one side
of the pair's current, 45.6 uA at tt (run H1). The four NMOS loads of each
side sink four units (20.7 uA at tt), mirrored from the replica XNR that
one more tail unit feeds, and the rppd load of 13 kohm carries the rest
and sets the output common mode near 0.34 V at tt and 0.30 V at ss_hot
(run G1). The current sources keep the output common mode low enough that
the pair stays saturated with its gates at 0.05 V, while the resistors,
which dominate the output resistance, set the gain, which then holds over
the column's whole input range at each corner. The neutralising
capacitors cross from each input to the opposite output, so they carry a
charge opposite to that of the pair's gate-drain capacitance, and VM and
VR see little of the output swing.

While PED is low the PMOS switch XPU holds TG at VDD and the tail is off,
while the bias diode, the replica unit and the load replica stay on
(10.4 uA at tt, run Q3). The gates of the NMOS loads therefore stay
charged while the column is out of use. The time that TG takes to follow a
rising PED was not measured on its own and is left to the wake case of the
column's decision bench, which is not built yet.

While CLK is low the reset switches hold P, Q, X and Y at VSS and the
latch tail is off. When CLK rises the tail turns on two inverter delays
after the reset switches have opened. The side whose gate is lower charges
faster, so INP above INN gives PREN below PREP, the larger current on the
PREN side, Y high, QN low and DOUT high. When CLK falls X and Y return to
VSS, both NOR inputs are low, and the latch keeps QN and QL, so DOUT holds.
Revision 3 needed a keeper to limit the kick of the tail into the
high-impedance inputs. Behind the preamplifier the latch sees the
preamplifier's outputs, the kick reaches VM and VR only through the
preamplifier's reverse path, and the keeper and its static current are
gone.


3 Layout
========

The cell is 112.57 um wide and 178.94 um high, 20,143 um2 (run A1). Nine
transistor rows are stacked with their left edges aligned: the
preamplifier pair in its own n-well, the tail row, the two rows of NMOS
loads, and the five rows of the latch (input pair, latch PMOS, PMOS
switches, latch NMOS, NMOS switches). Each row has its own tie ring and its
own Metal2 rail bundle, and the rows are joined by vertical Metal3 tracks
in a channel left of the stack. The resistors fill the space beside the
narrow latch rows: the loads in one row D A B B A D with each load two
segments in series, and the bias resistor in a row of its own. A second,
shorter channel between the latch rows and the resistors picks up PREN,
PREP, VSS and BP from the rails of the tail and load rows, which run over
the full width above.

The tail row reads DD, nine tail islands, the diode B, the replica unit
R, nine tail islands, DD. The NMOS loads and their replica are one group
over two rows, D A B R B A D and D B A D A B D, so the centroids of A and
B coincide in each row and 13 islands of L 12 um do not set the width of
the cell. The two MIM capacitors sit above the preamplifier pair,
mirrored about its axis, and each plate drops on Metal4 straight onto its
rail of the pair's bundle. The rails of the load rows run VSS, PREN, NB,
PREP and VDD, so PREN and PREP each lie between NB and a supply.

The tracks of PREN and PREP share one span and lie between two VSS shields
in both channels, and the tracks of X, P, Q and Y keep the order and
shields of revision 3. Table 3 gives the totals of the coupling
capacitance of each mirror pair of nets and the largest difference per
neighbour, from the extracted netlist as summed by
``tools/cap_balance.tcl`` (run B2). PREP and PREN differ by 31 fF to VDD
and by as much the other way to VSS, because one lies next to the VDD
rail and the other next to the VSS rail of the load rows, and both
supplies are AC ground to the preamplifier's outputs, so the totals are
what counts.

.. table:: Table 3: Wiring balance of the extracted cell (run B2)

   ========== ==================== ===================== =============
   Pair       Totals               Largest difference    Difference of
                                   per neighbour         the totals
   ========== ==================== ===================== =============
   INP, INN   80.70 fF, 80.91 fF   VSS, -0.31 fF         -0.22 fF
   PREP, PREN 215.44 fF, 214.29 fF VDD, +31.03 fF        +1.15 fF
   P, Q       62.34 fF, 61.65 fF   VDD, +0.91 fF         +0.69 fF
   X, Y       72.52 fF, 72.65 fF   PED, -0.12 fF         -0.13 fF
   QN, QL     49.27 fF, 49.81 fF   VSS, +4.31 fF         -0.54 fF
   ========== ==================== ===================== =============

Extraction carries capacitance only, no wire resistance, as for every cell
but the read-out mirror. The layout check finds every matched group of
Table 4 with no violation (run L4), and the kit's antenna deck reports no
marker on the cell.

.. table:: Table 4: Matched groups of the cell (run L4)

   ========= ======= ====== ====== ==========================
   Group     Members W (um) L (um) Pattern
   ========= ======= ====== ====== ==========================
   pre_pair  24      16     1      DD ABBA six times DD
   pre_tail  20      8      1      DD T x 9, B, R, T x 9 DD
   pre_load  9       6      12     D A B R B A D, D B A D A B D
   pre_rload 4       2      50     D A B B A D (rppd)
   pair      4       16     0.55   DD ABBA DD
   latch_p   4       8      0.55   DD A B D B A DD
   latch_n   4       8      0.55   DD ABBA DD
   ========= ======= ====== ====== ==========================


4 Testbenches
=============

4.1 Offset
----------

``bench/comparator.sp`` gives each input the source of the column: one
side of the read-out runs the current of a column state through
``readout_mirror`` into its own R_L, so the current is the corner's own,
and a copy of it flows into each input through its own R_L (one load of
``load_pair``, two rppd segments of W 4.2 um, L 52 um in series) in
parallel with 122 fF for the output of the mirror. The mirror's cascode
gates take VB from ``cascode_bias``. A source at the foot of the two
loads sets the difference. The bench runs at two input common modes, that
of state (0,0) (4.25 units, the mean of 4 pedestal units on the compute
side and 4.5 on the reference side) and that of (16,16) (20.25 units).
PED is tied to the supply, and the steps follow the column's: 40 ns, CLK
high for 20 ns, 100 ps edges.

At each common mode the trip point is found by bisection. The first trial
runs with the feet level, and its operating point gives the static
difference that the sample's mismatch of R_L leaves, on which the others
are centred. Each trial alters the foot source and runs two strobes, and
only the second is read, 12 ns after its rise. The first strobe of each
trial is forced to a 1 by a current of 1.5 uA from PREN into PREP that is
switched off 5 ns into the strobe, so every read strobe follows a firm 1,
as the stopping decision of a count does. Without it the second strobe
mostly repeated the first one's decision, and the trip point moved by 0.1
mV to 0.2 mV with the last decision (Section 10). Six trials over 2.5 mV
either side of the centre leave an interval of 78 uV, and offset_mv is the
middle of the last interval. The gain of the preamplifier at each common
mode is read from the operating points of the first two trials as the
change of v(PREP) - v(PREN) over the change of v(INP) - v(INN).
offset_mv is the offset at the common mode of the lower gain, and the
other is printed beside it as offset_other_mv.

The hold check follows each search. Every forced 1 must hold through its
reset, 12 checks per sample, and one strobe per common mode 1 mV below the
trip point must give a 0 and hold it. hold_failures counts the decisions
that DOUT did not keep from the falling clock edge to the next rising one,
and hold_margin_v is the least distance of DOUT from half the supply over
those intervals. The bench prints the figures of Table 5.

.. table:: Table 5: Figures of the comparator bench

   ================================= ============================================= =====
   Figure                            Meaning                                       Unit
   ================================= ============================================= =====
   offset_mv                         trip point at the common mode of lower gain   mV
   offset_other_mv                   trip point at the other common mode           mV
   offset_00_mv, offset_1616_mv      trip points at (0,0) and (16,16)              mV
   interval_00_mv, interval_1616_mv  width of the last interval                    mV
   gain_00, gain_1616                preamplifier gain at each common mode
   vcm_00_v, vcm_1616_v              common mode of the inputs                     V
   static_00_mv, static_1616_mv      static difference of the inputs with the feet mV
                                     level
   hold_failures                     decisions not held through reset              count
   hold_margin_v                     least distance of DOUT from half the supply   V
                                     while held
   undecided, pushes_missed          strobes between 20 % and 80 % of the supply,  count
                                     first strobes not forced to 1
   ================================= ============================================= =====

A trip point outside the search range, an undecided strobe or a first
strobe that the push did not set prints no offset_mv, so the run fails.
Row comp_offset holds the mean of offset_mv plus and minus three sigma
within 1.5 mV, at the five corners with 20 samples each. The project's
stretch row comp_hold holds hold_failures at 0 at the five corners. The
bench's measurement has its own tcltest cases (``tests/bench.test``): an
ideal stand-in comparator with a set offset of either sign, offsets just
past 1.5 mV of either sign, unequal offsets at the two common modes with
the lower gain at each in turn, a trip point outside the range of either
sign, an undecided stand-in, a stand-in whose DOUT is 1 in every reset
phase, and a missing or a garbled comparator.

One extracted sample with both common modes takes 8.3 s of one thread on
a quiet machine (run T1): 0.43 s to load, 0.21 s for four operating
points, 0.25 s of script and operating points of the transients, and 7.4 s
of time stepping. With other work on the host the same deck took 9.1 s to
11.0 s. In the CI run on two cores of the commit that brings the cell
(run S9), each of the 105 runs of the bench took a median of 11.4 s and at
most 17.8 s of wall time, 1,220 s in all with two runs side by side,
about 10 of the 16 minutes of the whole CI run, against the 8 minutes that
the plan's budget gives the comparator. The cheapest changes left are
five trials per common mode (about 15 % less, with an interval of 156 uV)
and a reltol of 5e-4 (about 12 % less, with decisions wrong by about 40 uV
near the trip point). The bench
runs at reltol 3e-4, because at 1e-3 decisions within about 50 uV of the
trip point came out either way, and with the KLU solver, which gave the
same trip points as the default solver to 1 nV on four decks and saves
about a tenth of the time. The landed ramp cost 31 s to 35 s per sample
for one common mode.

4.2 Delay, current and energy
-----------------------------

``bench/comparator_delay.sp`` holds both inputs at the common mode of
(0,0) and then of (16,16), taken from one read-out side into R_L, with
ideal sources 1.5 mV apart, and strobes every 40 ns with the sign changed
in reset. The first strobe after the operating point is not judged.
clk_dout_ns is the larger of the rising and falling delay from CLK to DOUT
at half the supply over both common modes. The bench also prints the
supply current of the cell in evaluation and in reset with PED high, the
static current with PED low, and the energy per 40 ns step. Its tcltest
cases give the stand-in unequal rise and fall delays in both orders.
The project's stretch row comp_delay holds clk_dout_ns at 6.0 ns, the
delay that the plan's decision budget takes.

4.3 Input capacitance and studies
---------------------------------

``bench/comparator_cin.sp`` drives the inputs with a small signal at
10 MHz at the operating point of each common mode, with CLK low and PED
high, and prints the capacitance across the inputs and that of each input
driven in opposite phase and in phase. ``bench/comparator_ideal.sp``
drives the inputs from ideal sources at the same common modes,
``bench/comparator_skew.sp`` adds 5.2 fF from INN to VDD, and
``bench/comparator_mirror.sp`` feeds each input from its own
``readout_mirror``. ``bench/study/comparator_ramp.sp`` is the landed
triangle ramp on the circuit of the offset bench, kept to compare the two
methods. No row judges them.


5 Figures
=========

5.1 Offset
----------

Table 6 gives the offset over 20 samples per corner on the extracted
netlist, as sign-off uses it (run S8). The limit is 1.5 mV for the mean
plus and minus three sigma.

.. table:: Table 6: Offset per corner and common mode, extracted, 20 samples (run S8)

   ======= ======= ======= ====== ======= ====== ========= ========= ======== ========
   Corner  Common  VCM     Gain   Mean    Sigma  Mean - 3  Mean + 3  Least    Greatest
           mode                                  sigma     sigma
   ======= ======= ======= ====== ======= ====== ========= ========= ======== ========
   tt      (0,0)   0.100 V 9.49   +0.030  0.238  -0.684    +0.744    -0.438   +0.421
   tt      (16,16) 0.398 V 10.06  +0.036  0.232  -0.660    +0.733    -0.370   +0.413
   ss_hot  (0,0)   0.054 V 7.08   -0.006  0.232  -0.702    +0.690    -0.461   +0.402
   ss_hot  (16,16) 0.217 V 7.39   -0.025  0.234  -0.728    +0.679    -0.482   +0.381
   ff_cold (0,0)   0.166 V 11.41  +0.042  0.232  -0.653    +0.738    -0.346   +0.436
   ff_cold (16,16) 0.649 V 12.60  +0.050  0.229  -0.637    +0.736    -0.354   +0.430
   sf      (0,0)   0.096 V 9.45   +0.033  0.233  -0.666    +0.733    -0.432   +0.428
   sf      (16,16) 0.394 V 10.28  +0.038  0.232  -0.658    +0.734    -0.368   +0.414
   fs      (0,0)   0.104 V 9.45   +0.031  0.244  -0.701    +0.763    -0.441   +0.418
   fs      (16,16) 0.399 V 9.85   +0.031  0.237  -0.680    +0.742    -0.371   +0.411
   ======= ======= ======= ====== ======= ====== ========= ========= ======== ========

Offsets are in mV, and gains are means over the samples. Row comp_offset
is met at every corner, the least room 0.74 mV at fs, and the CI run of
the same commit gives the same worst bound, +0.7625 mV at fs (run S9). The gain is lower at
(0,0) at every corner and in every sample, so offset_mv is the (0,0)
offset throughout. Every sample kept every decision through reset
(hold_failures 0, hold margin at least 0.46 V), and no strobe ended
undecided. The schematic gives a sigma of 0.278 mV to 0.297 mV and bounds
within -0.787 mV and +1.011 mV over the same corners (run N2). The mismatch
draws follow the order of the devices in the netlist, which differs
between the schematic and the extraction, so the samples of the two runs
are not paired.

The bisection was compared with the ramp on the same 20 schematic samples
at ss_hot at the (0,0) common mode (run R1, the ramp at 0.05 mV per strobe
on the bisection's timing, without the equaliser). The static differences
of the two decks agree within 15 nV in every sample, so the samples carry
the same mismatch. Nineteen of the 20 bisection offsets lie within 0.1 mV
of the mean of the ramp's two crossings, and the largest difference is
+0.104 mV. The difference is systematic, +0.068 mV on average (standard
deviation 0.026 mV): the ramp's falling crossing, which follows marginal
ones, sits 0.107 mV below the bisection, and its rising crossing 0.030 mV
below. The landed ramp with its equaliser read offsets 1.3 to 1.45 times
larger in the three samples compared (run R2), because its strobes fell
where the inputs had not settled back after the equaliser.

5.2 Delay, current and energy
-----------------------------

Table 7 gives the clock-to-DOUT delay at 1.5 mV, the worst of both edges
and both common modes, with the supply current and energy on the
extracted netlist without mismatch (run D6). The falling edge is the
slower everywhere, and the two common modes differ by less than 0.07 ns.

.. table:: Table 7: Delay, current and energy per 40 ns step, extracted (runs D6 and D7)

   ======= =========== =========== ============= ============== ========= =============
   Corner  Delay,      Delay,      Reset, PED    Evaluation,    PED low   Energy per
           schematic   extracted   high          PED high                 step
   ======= =========== =========== ============= ============== ========= =============
   tt      3.79 ns     5.45 ns     136.6 uA      160.2 uA       10.78 uA  7.12 pJ
   ss_hot  6.06 ns     9.04 ns     110.7 uA      131.2 uA       8.83 uA   5.22 pJ
   ff_cold 2.57 ns     3.57 ns     173.9 uA      203.5 uA       14.04 uA  9.96 pJ
   sf      3.75 ns     5.37 ns     140.0 uA      164.4 uA       11.08 uA  7.30 pJ
   fs      3.82 ns     5.51 ns     133.4 uA      156.6 uA       10.49 uA  6.96 pJ
   ======= =========== =========== ============= ============== ========= =============

Currents and energy are at the (0,0) common mode; at (16,16) they are up
to 4 % lower. The stretch row comp_delay (6.0 ns) is missed at ss_hot, by
0.06 ns on the schematic (run D7) and by 3.04 ns extracted, where the
wiring adds about half; the extracted latch of revision 3 added about a
third. With the decision study's 33.15 ns of referred output (Section 6)
the decision time at ss_hot comes to about 42.2 ns before the column's own
wiring, against the 50 ns of row t_mac_dec. On the schematic the currents
are about 8 % lower (tt: 126.8 uA in reset, 145.5 uA in evaluation, 10.68
uA with PED low, 6.53 pJ). With PED low only the bias diode and the two
replicas draw current, and a column that is out of use idles at about
11 uA of comparator current at tt.

5.3 Input capacitance
---------------------

Table 8 gives the small-signal input capacitance at 10 MHz with CLK low
and PED high, extracted (run C3), for the (0,0) and (16,16) common modes.
The schematic is within about 3 % (run C4).

.. table:: Table 8: Input capacitance, extracted, (0,0) / (16,16) (run C3)

   ======= ================= ========================== =====================
   Corner  Across the inputs Each input, opposite phase Each input, in phase
   ======= ================= ========================== =====================
   tt      667 / 638 fF      1335 / 1277 fF             640 / 656 fF
   ss_hot  575 / 557 fF      1151 / 1114 fF             646 / 651 fF
   ======= ================= ========================== =====================

The differential load of about 1.15 pF per input at ss_hot includes the
Miller part of the pair's gate-drain capacitance that the MIM capacitors
leave. Behind R_L of about 6.4 kohm and the mirror's output, each input
settles with a time constant of about 8 ns to 9 ns at ss_hot, against
3.2 ns for the 0.5 pF that the decision study put on VM and VR.


6 Choice of the arrangement
===========================

The arrangement was chosen by a study on the schematic of four
candidates, each with the cell's port list
(``bench/study/comparator_candidates.inc``): revision 5 as drawn (rev5),
the same with a fifth NMOS load island per side (rev5_load5), the
split-load preamplifier of revision 4 (rev4: tail 12 islands, NMOS loads 3
per side, rppd loads W 2 um, L 150 um, six PMOS neutralising devices per
side of W 16 um, L 1 um with their gates on the inputs, the bias of rev5),
and the StrongARM of revision 3 alone with 5.5 um MIM capacitors from each
input to the opposite latch drain (strongarm), whose probe nets PREP and
PREN are its inputs, so the offset bench's forcing current flows through
R_L and its gain reads 1. Every deck is written by
``bench/study/comparator_study.tcl`` and run through
``bench/study/comparator_study.toml``, which adds the corner ff_hot_low
(ff, 125 C, 1.08 V, wcs resistors and capacitors) for the crossing.

Table 9 gives the figures that decide. The decision time is that of the
schematic column of the decision study at ss_hot with the candidate in
place of the 0.5 pF loads and CLK held low (``tran 200p``), from the
50 % point of the rise of EQ to the last time the preamplifier's output,
divided by its gain from a DC operating point at the final state in the
same deck, holds the strobe level (3.684 mV for (16,16) and 2.925 mV for
(1,0), 1.5 mV plus three sigma of run M2 of the decision study). The
StrongARM alone is timed on VM - VR. The offsets are the mean less and
plus three sigma over 20 samples of copies of the offset bench of Section
4.1 with the candidate in place.

.. table:: Table 9: Candidates at ss_hot, schematic (runs G1, Q1, Q2, O1)

   ============================== ============== ============== ============== ==============
   Figure                         rev5           rev5_load5     rev4           strongarm
   ============================== ============== ============== ============== ==============
   Gain, ss_hot range             7.05 to 7.37   6.28 to 6.34   7.52 to 7.71   none
   Gain at 0.05 V, ff_hot_low     3.64           6.26           5.00           none
   VM - VR at level, (16,16)      25.20 ns       25.45 ns       28.73 ns       18.99 ns
   Referred at level, (16,16)     33.15 ns       37.05 ns       43.22 ns       none
   VM - VR at level, (1,0)        24.32 ns       24.26 ns       25.50 ns       19.99 ns
   Referred at level, (1,0)       30.40 ns       32.85 ns       36.03 ns       none
   Clock-to-DOUT at 1.5 mV        5.95 ns        6.04 ns        6.52 ns        6.07 ns
   Offset bounds at (0,0)         -0.79 / +1.00  -0.88 / +0.95  -1.01 / +0.85  -1.95 / +2.72
   Offset bounds at (16,16)       -0.76 / +0.96  -0.88 / +0.94  -1.07 / +0.82  -1.47 / +2.00
   Offset bounds at (0,0), tt     -0.73 / +0.96  -0.84 / +0.96  -0.87 / +0.97  -1.66 / +2.45
   Offset bounds at (16,16), tt   -0.73 / +0.96  -0.84 / +0.95  -0.89 / +0.93  -1.24 / +1.66
   Mean current over a step, tt   134 uA         134 uA         104 uA         110 uA
   ============================== ============== ============== ============== ==============

Revision 5 is taken. The three preamplified candidates meet comp_offset
at both common modes with bounds within 1.07 mV, and revision 5 decides
soonest among them: its referred output reaches the (16,16) level 10 ns before that of
revision 4, because the MIM capacitors load VM and VR less than the PMOS
neutralising devices and the preamplifier's output pole is faster. With
the clock-to-DOUT delay the decision time at ss_hot is about 39.1 ns
before extraction, against the 50 ns of row t_mac_dec. The StrongARM
alone decides about 13 ns sooner but misses the row at every common mode
and corner run. The fifth load island costs 2.5 ns to 3.9 ns and leaves
its loads 39 mV to 43 mV below their saturation voltage at ss_hot (run
G1), and it is not needed at the crossing (Section 8). The decision times
agree within 0.4 ns with the schematic study that the plan cites for this
arrangement (Architecture, Section 5.4: 32.8 ns and 30.3 ns). For the
offset at (16,16) at ss_hot that study gave bounds of -1.00 / +0.70 mV,
a sigma near 0.28 mV and a mean near -0.15 mV. Run O1 gives the same sigma (0.286 mV) and a mean of +0.10 mV. The
measurement after a firm 1 accounts for about 0.07 mV of the difference
(Section 5.1), and the rest was not traced.

Table 10 gives the gain and output common mode of the revision-5
preamplifier over the whole input range at every corner (run G1). Each
corner's own range of VM and VR runs from the (0,0) common mode to full
scale: 0.05 V to 0.22 V at ss_hot, to 0.40 V at tt and to 0.66 V at
ff_cold. Above it the tail leaves saturation and the gain falls, at
ss_hot from 0.6 V up, which the column never reaches.

.. table:: Table 10: Preamplifier gain and output common mode (V), revision 5 (run G1)

   ====== ============ ============ ============ ============ ============ ============
   Input  tt           ss_hot       ff_cold      sf           fs           ff_hot_low
   ====== ============ ============ ============ ============ ============ ============
   0.05 V 9.18, 0.340  7.05, 0.298  9.93, 0.401  8.98, 0.353  9.22, 0.329  3.64, 0.340
   0.10 V 9.48, 0.339  7.24, 0.297  10.78, 0.399 9.48, 0.351  9.43, 0.327  6.22, 0.338
   0.20 V 9.80, 0.334  7.37, 0.293  11.62, 0.394 9.93, 0.347  9.67, 0.323  8.02, 0.335
   0.30 V 9.97, 0.329  7.38, 0.289  12.07, 0.388 10.15, 0.342 9.79, 0.318  8.32, 0.331
   0.40 V 10.05, 0.323 7.30, 0.283  12.34, 0.382 10.27, 0.336 9.84, 0.311  8.41, 0.326
   0.50 V 10.06, 0.315 7.02, 0.271  12.50, 0.374 10.31, 0.328 9.82, 0.302  8.38, 0.319
   0.60 V 9.95, 0.300  5.45, 0.221  12.58, 0.363 10.24, 0.315 9.64, 0.284  8.09, 0.302
   0.70 V 8.54, 0.233  2.48, 0.111  12.55, 0.347 9.58, 0.268  6.85, 0.195  5.86, 0.231
   0.81 V 2.22, 0.077  0.55, 0.024  11.97, 0.291 3.13, 0.107  1.54, 0.053  2.14, 0.097
   ====== ============ ============ ============ ============ ============ ============

At 0.05 V the pair keeps 0.23 V of source-drain voltage at ss_hot and
0.11 V at ff_hot_low, where it sits 48 mV below its saturation voltage
and the gain falls to 3.64. The bench's (0,0) common mode there is 0.071 V
(gain 4.75 on the extracted cell, run X2).


7 Hand checks
=============

The gain of the preamplifier is checked against gm of one side of the
pair times the output resistance, 1 / (gds of the pair + gds of the NMOS
loads) in parallel with the small-signal resistance of the rppd load, all
read from the operating point at the (16,16) common mode (run H1). Table
11 gives the parts. The product matches the simulated gain to 0.01 %,
inside the 25 % that the check allows.

.. table:: Table 11: Gain of the preamplifier by hand (run H1)

   ====== ======= ======= ======== ========= ====== ====== ====== =========
   Corner VCM     gm      gds pair gds loads rppd   R_out  Hand   Simulated
   ====== ======= ======= ======== ========= ====== ====== ====== =========
   tt     0.394 V 851 uS  3.95 uS  3.77 uS   12.99k 11.81k 10.047 10.047
   ss_hot 0.215 V 573 uS  3.42 uS  5.66 uS   14.57k 12.87k 7.379  7.379
   ====== ======= ======= ======== ========= ====== ====== ====== =========

Each side of the pair carries 45.6 uA at tt (gm / Id 18.7 /V) and 35.9 uA
at ss_hot (16.0 /V), so the pair runs in moderate inversion.

The offset of the pair alone is checked against the kit's mismatch
parameters for PMOS. Each side has twelve islands of W 16 um, L 1 um, so
the threshold term is

.. math::

   \sigma(\Delta V_T) = \sqrt{2} \, \frac{2.2\ \mathrm{mV\,um}}
     {\sqrt{12 \times 16 \times 1\ \mathrm{um^2}}} = 0.2245\ \mathrm{mV}

The current factor of one island varies by 0.0825 % from the factor term
(0.33 % um over 4 um), 0.2 % from the 2 nm of length on 1 um and 0.025 %
from the 4 nm of width on 16 um, in all 0.218 %, or 0.0889 % between the
two sides of twelve. Referred to the input through Id / gm (1 / 15.96 V
at ss_hot) it adds 0.0557 mV, and the pair's sigma is 0.231 mV. A study
copy of the cell with the mismatch of every other device switched off
(``mm_ok=0``) gave 0.230 mV over 40 samples at ss_hot from the DC output
(run P1), a ratio of 0.995, and 0.239 mV and 0.245 mV at the two common
modes by bisection (run P2). The pair therefore carries nearly all of the
cell's sigma of 0.28 mV to 0.30 mV on the schematic (run N2).


8 Crossing
==========

The crossing ff, 125 C, 1.08 V with wcs resistors gives the lowest common
mode of the column, (0,0) at 0.071 V in the bench, where the preamplifier's
gain is least. The offset bench was run there once outside CI on the
extracted cell, 20 samples (run X2). Table 12 gives the result, which
meets the row at both common modes, so the fifth load island of Section
6 is not taken. The schematic gives -0.872 / +1.336 mV (sigma 0.368 mV)
at the (0,0) common mode (run X1).

.. table:: Table 12: Offset at ff, 125 C, 1.08 V, extracted, 20 samples (run X2)

   ============ ======= ====== ======= ====== ========= ========= ======== ========
   Common mode  VCM     Gain   Mean    Sigma  Mean - 3  Mean + 3  Least    Greatest
                                               sigma     sigma
   ============ ======= ====== ======= ====== ========= ========= ======== ========
   (0,0)        0.071 V 4.75   -0.034  0.283  -0.883    +0.815    -0.604   +0.331
   (16,16)      0.286 V 8.31   -0.142  0.246  -0.879    +0.595    -0.615   +0.247
   ============ ======= ====== ======= ====== ========= ========= ======== ========

Offsets are in mV. Every sample kept every decision through reset.


9 Revision 3
============

Revision 3 of the cell was a PMOS-input StrongARM latch driven straight
from VM and VR: an input pair of eight islands per side (W 16 um, L 0.55
um, ABBA four times), a tail of two W 4 um islands, a keeper that held the
pair conducting through reset, the same latch, switches and NOR hold
latch, and ports INP, INN, CLK, DOUT, VDD and VSS. It measured 37.2 um by
89.8 um, 3341.8 um2. Its offset bench was a slow triangle ramp of 40
strobes up and 40 down over 12 mV at the full-scale common mode only, with
the column's equaliser in every 32 ns step, and offset_mv was the mean of
the two crossings. Its figures are kept here from the runs of Table 18,
which were made on that cell and are not repeated on revision 5.

Table 13 gives its offset behind the read-out of revision 2 of the plan,
the self-cascoded mirror with R_L of W 2.4 um, L 172 um (run S5), Table 14
behind the wide-swing read-out of revision 3 with R_L of W 1 um, L 51 um
(run S6), and Table 15 behind the 8:4 mirror of revision 4 with one load
of ``load_pair`` per input (run S7). Each is over 20 extracted samples per
corner.

.. table:: Table 13: Revision 3, offset behind the read-out of revision 2 (run S5)

   ======= ======= ========= ======== ========= ========= ========= ========= ===
   Corner  VCM     Mean      Sigma    Mean - 3  Mean + 3  Smallest  Largest   Met
                                      sigma     sigma
   ======= ======= ========= ======== ========= ========= ========= ========= ===
   tt      0.419 V +0.165 mV 0.430 mV -1.126 mV +1.456 mV -0.589 mV +0.999 mV yes
   ss_hot  0.238 V +0.225 mV 0.601 mV -1.579 mV +2.028 mV -0.936 mV +1.257 mV no
   ff_cold 0.660 V +0.111 mV 0.414 mV -1.132 mV +1.354 mV -0.708 mV +0.888 mV yes
   sf      0.425 V +0.154 mV 0.407 mV -1.068 mV +1.376 mV -0.585 mV +0.996 mV yes
   fs      0.412 V +0.161 mV 0.448 mV -1.183 mV +1.506 mV -0.592 mV +1.105 mV no
   ======= ======= ========= ======== ========= ========= ========= ========= ===

.. table:: Table 14: Revision 3, offset behind the read-out of revision 3 (run S6)

   ======= ======= ======= ====== ====== ========= ========= ======== ======= ===
   Corner  VCM (V) Nominal Mean   Sigma  Mean - 3  Mean + 3  Smallest Largest Met
                   (mV)    (mV)   (mV)   sigma     sigma     (mV)     (mV)
                                         (mV)      (mV)
   ======= ======= ======= ====== ====== ========= ========= ======== ======= ===
   tt      0.402   +0.182  +0.084 0.431  -1.209    +1.377    -0.709   +0.624  yes
   ss_hot  0.220   +0.420  +0.156 0.640  -1.764    +2.076    -1.047   +1.028  no
   ff_cold 0.656   -0.062  +0.141 0.416  -1.106    +1.388    -0.686   +0.744  yes
   sf      0.398   +0.180  +0.108 0.431  -1.185    +1.400    -0.697   +0.624  yes
   fs      0.404   +0.183  +0.103 0.437  -1.207    +1.412    -0.720   +0.645  yes
   ======= ======= ======= ====== ====== ========= ========= ======== ======= ===

.. table:: Table 15: Revision 3, offset behind the read-out of revision 4 (run S7)

   ======= ======= ======= ====== ====== ========= ========= ======== ======= ===
   Corner  VCM (V) Nominal Mean   Sigma  Mean - 3  Mean + 3  Smallest Largest Met
                   (mV)    (mV)   (mV)   sigma     sigma     (mV)     (mV)
                                         (mV)      (mV)
   ======= ======= ======= ====== ====== ========= ========= ======== ======= ===
   tt      0.394   +0.215  +0.083 0.521  -1.480    +1.646    -0.930   +0.815  no
   ss_hot  0.215   +0.356  +0.164 0.681  -1.880    +2.207    -1.455   +1.095  no
   ff_cold 0.643   -0.072  +0.032 0.529  -1.556    +1.620    -1.224   +0.781  no
   sf      0.390   +0.214  +0.091 0.541  -1.532    +1.713    -1.203   +0.815  no
   fs      0.396   +0.215  +0.090 0.555  -1.575    +1.755    -0.933   +1.102  no
   ======= ======= ======= ====== ====== ========= ========= ======== ======= ===

Behind the revision-4 read-out the cell missed comp_offset at every
corner, by 0.15 mV at tt and by 0.71 mV at ss_hot. With ideal sources its
sigma was 0.418 mV at tt and 0.435 mV at ss_hot (run I1), against 0.601 mV
through R_L at ss_hot (run S5). The excess came for the most part from the
feedback of the pair's drains onto the high-impedance inputs through
about 67 fF of gate-drain capacitance, which ideal sources suppress. Every
sample kept every decision through reset in all three runs.

Table 16 gives its clock-to-DOUT delay at 1.5 mV on the extracted netlist
without mismatch at the full-scale common mode of the revision-2 read-out
(run D1). With the revision-4 read-out it was 4.78 ns at tt and 7.74 ns at
ss_hot for the falling edge (run D5). Its keeper drew 123 uA at tt in
reset, almost all of the cell's static current.

.. table:: Table 16: Revision 3, clock-to-DOUT delay at 1.5 mV (run D1)

   ======= ======= =========== ============ =============
   Corner  VCM     Rising DOUT Falling DOUT Supply, reset
   ======= ======= =========== ============ =============
   tt      0.419 V 3.99 ns     4.79 ns      123 uA
   ss_hot  0.238 V 6.50 ns     7.68 ns      92 uA
   ff_cold 0.660 V 3.08 ns     3.58 ns      132 uA
   sf      0.425 V 3.92 ns     4.71 ns      132 uA
   fs      0.412 V 4.06 ns     4.85 ns      117 uA
   ======= ======= =========== ============ =============


10 Open points
==============

The points below are open or were not done.

* The stretch row comp_delay (6.0 ns) is missed at ss_hot, 9.04 ns
  extracted and 6.06 ns on the schematic (runs D6 and D7). The latch and
  its switches were not re-sized for the longer tracks of the taller cell,
  and the wiring adds about half to the delay against a third in
  revision 3. The decision time at ss_hot comes to about 42.2 ns before
  the column's own wiring (Section 5.2), inside the 50 ns of row
  t_mac_dec, which the column benches judge.
* The trip point depends on the last decision by about 0.1 mV. With the
  inputs held by ideal sources, the threshold after a 1 lies 0.08 mV to
  0.14 mV above the threshold after a 0, even after 128 ns of reset, in
  probe runs on the schematic that are not kept in the repository. It
  follows the state of the NOR hold latch, whose output driver loads QN
  and not QL, and not the kickback into the inputs. The bench measures
  the trip point after a firm 1, the decision that ends a count, and the
  ramp's crossings bracket it (run R1). The trip point after a 0 is not
  a figure of the bench.
* One extracted sample of the offset bench takes 8.3 s of one thread on a
  quiet machine and 9.1 s to 11.0 s with other work on the host (run T1),
  and a median of 11.4 s of wall time in CI on two cores (run S9), so the
  budget of 9 s holds only on a quiet machine, and the bench takes about
  10 minutes of CI against 8. Section 4.1 names the cheapest changes left.
* The bench runs on the KLU solver. The kit's start-up file warns that KLU
  does not work on every circuit. It gave the same trip points as the
  default solver on four decks and no run failed in runs S8, N2 and X2,
  but a failing sample would void its run; the default solver cost about
  1.3 s more per sample in the timing of run T1.
* The mirror's output capacitance in the offset bench is still the 122 fF
  measured at full scale and tt. It was not measured at the (0,0) current.
* The first strobe after an operating point can decide either way, even
  with the inputs 1 mV from the trip point, because the operating point
  leaves the NOR latch balanced near 0.43 V with about 100 uA through it
  (seen in the study's delay decks, run Q2).
  Every bench discards that strobe, and no static current is read from an
  operating point.
* The study's decision times are on the schematic column with the
  schematic comparator. The column's decision bench on the extracted
  column, with the strobe placed from the preamplifier's output referred
  to its input, is still to come, and so is the wake case of PED.
* The comparator is extracted with capacitance only, so the wire
  resistance of the long channel tracks is not in the figures.
* The cell measures 20,143 um2 against the plan's estimate of about 5,800
  um2 for the latch and preamplifier. The NMOS loads of L 12 um, the
  resistor rows and one ring and bundle per row set its size. The stretch
  row area of the column will be missed by more than the plan expects.


11 Runs
=======

The figures of revision 5 come from the runs in Table 17, all dated
2026-12-26 and made from the project's root on the commit that brings
the cell. C stands for a corner, and signoff sim runs every corner of the
row when no corner is given. The study's decks are written by
``bench/study/comparator_study.tcl``, and its statistics are taken with
``tclsh bench/study/comparator_stats.tcl FOLDER FIGURE ...`` from the
run's output folder.

.. table:: Table 17: Runs of revision 5

   === ================================================================== ==========================================
   Run Command                                                            Netlist and corners
   === ================================================================== ==========================================
   A1  ``signoff run signoff/cim_column.toml --only drc,lvs,pex``         every cell, DRC, LVS, PEX and area
   L4  ``make lde``                                                       every cell, layout check
   B2  ``tclsh tools/cap_balance.tcl NETLIST INP INN PREP PREN P Q X Y    extracted netlist of
       QN QL SN1 SN2``                                                    ``signoff extract``
   S8  ``signoff sim signoff/cim_column.toml comparator --samples 20``    extracted, 5 corners, 20 samples each
   S9  ``.ci/run`` on a clean clone, pinned to two cores                  extracted, every row of CI; the same
                                                                          comp_offset figure as S8
   N2  as S8 with ``--schematic``                                         schematic, 5 corners, 20 samples each
   T1  ngspice on the deck of one sample of S8 at ss_hot, user time       extracted, one sample
   R1  ``signoff sim signoff/cim_column.toml comparator_ramp --corner     schematic, ss_hot, 20 samples, against
       ss_hot --schematic --samples 20 --at units=4.25 --at span=0.004    the ss_hot samples of N2
       --at nramp=80 --at equalise=0 --at tstep=40n --at tsettle=20n
       --at tedge=100p``
   R2  ``signoff sim signoff/cim_column.toml comparator_ramp --corner     schematic, ss_hot, 20 samples
       ss_hot --schematic --samples 20 --at units=4.25,20.25
       --at span=0.004``
   D6  ``signoff sim signoff/cim_column.toml comparator_delay``           extracted, 5 corners, no mismatch
   D7  as D6 with ``--schematic``                                         schematic, 5 corners, no mismatch
   C3  ``signoff sim signoff/cim_column.toml comparator_cin --corner      extracted, tt and ss_hot
       tt,ss_hot``
   C4  as C3 with ``--schematic``                                         schematic, tt and ss_hot
   K2  ``signoff sim signoff/cim_column.toml comparator_ideal             schematic, ss_hot, no mismatch
       comparator_skew comparator_mirror --corner ss_hot --schematic
       --samples 0``
   X2  ``signoff sim bench/study/comparator_study.toml comparator         extracted, ff, 125 C, 1.08 V, wcs, 20
       --corner ff_hot_low --samples 20``                                 samples
   G1  ``signoff sim bench/study/comparator_study.toml comparator_gain    schematic, 5 corners and ff_hot_low
       --corner tt,ss_hot,ff_cold,sf,fs,ff_hot_low --schematic
       --samples 0``
   Q1  ``signoff sim bench/study/comparator_study.toml                    schematic column, ss_hot, no mismatch
       comparator_column_CAND_16_15_to_16_16
       comparator_column_CAND_0_0_to_1_0 --corner ss_hot --schematic
       --samples 0``, CAND each of rev5, rev5_load5, rev4, strongarm
   Q2  ``signoff sim bench/study/comparator_study.toml                    schematic, tt and ss_hot, no mismatch
       comparator_delay_CAND --corner tt,ss_hot --schematic
       --samples 0``, CAND as Q1
   Q3  ``signoff sim bench/study/comparator_study.toml                    schematic, tt and ff_cold
       comparator_delay_rev5 --corner tt,ff_cold --schematic
       --samples 0``
   O1  ``signoff sim bench/study/comparator_study.toml                    schematic, tt and ss_hot, 20 samples
       comparator_offset_CAND --corner ss_hot,tt --schematic
       --samples 20``, CAND as Q1
   X1  ``signoff sim bench/study/comparator_study.toml                    schematic, ff_hot_low, 20 samples
       comparator_offset_rev5 comparator_offset_rev5_load5 --corner
       ff_hot_low --schematic --samples 20``
   H1  ``signoff sim bench/study/comparator_study.toml                    schematic, tt and ss_hot, no mismatch
       comparator_hand_rev5 --corner tt,ss_hot --schematic
       --samples 0``
   P1  ``signoff sim bench/study/comparator_study.toml                    schematic, ss_hot, 40 samples
       comparator_pair_rev5 --corner ss_hot --schematic --samples 40``
   P2  ``signoff sim bench/study/comparator_study.toml                    schematic, ss_hot, 20 samples
       comparator_offset_rev5_pair --corner ss_hot --schematic
       --samples 20``
   === ================================================================== ==========================================

The runs of revision 3 in Table 18 were dated 2026-12-25. Runs S7 and D5 were
made with the revision-4 read-out, run S6 with the wide-swing read-out
and the others at commit 8f0690a with the revision-2 read-out.

.. table:: Table 18: Runs of revision 3

   === =========================================================== =====================================
   Run Command                                                     Netlist and corners
   === =========================================================== =====================================
   S5  ``signoff run signoff/cim_column.toml``                     extracted, 5 corners, 20 samples each
   S6  ``signoff run signoff/cim_column.toml``                     as S5, revision-3 read-out
   S7  ``signoff run signoff/cim_column.toml``                     as S5, revision-4 read-out
   D1  ``signoff sim signoff/cim_column.toml comparator_delay      extracted, each corner, no mismatch
       mirror_cout comparator --corner C --samples 0``
   D5  ``signoff sim signoff/cim_column.toml comparator_delay      extracted, tt and ss_hot, no mismatch,
       --corner C --samples 0``                                    revision-4 read-out
   I1  ``signoff sim signoff/cim_column.toml comparator_ideal      extracted, tt and ss_hot, 20 samples
       --corner C --samples 20``
   === =========================================================== =====================================
