================
Sense comparator
================

``sense_comparator`` decides each step of the column. It is a PMOS-input
StrongARM latch whose two outputs set a NOR set-reset latch, so DOUT keeps
the decision of the last evaluation through the reset phase that follows.
The comparator evaluates while CLK is high. DOUT is 1 when INP (the compute
side, VM) is above INN (the reference side, VR) by more than the offset.
The input pair sits in its own n-well and is driven in the column through
the load resistors R_L, so the cell is sized and measured against that
source rather than against ideal sources.

The figures below are cited by the names of the runs in Section 8. The
cell was designed and first measured behind the read-out of revision 2 of
the plan, the self-cascoded mirror with R_L of about 20 kohm (rppd W 2.4
um, L 172 um). Revision 3 brought the wide-swing mirror with its cascode
bias and R_L of about 13 kohm (W 1 um, L 51 um). Revision 4 brought the
8:4 mirror with a stiffer cascode bias and R_L of 6.45 kohm at tt (run
C2), one load of ``load_pair`` each (two rppd segments of W 4.2 um, L 52 um in series).
The benches now use the revision-4 read-out; Section 5.5 gives the offset
and delay measured with it and Section 5.4 those with revision 3. The other
figures of Sections 5 and 6 come from the runs of revision 2 and were not
repeated. The
Architecture is SG13G2 Matched Primitives and CIM Column: Architecture.


1 Cell
======

The ports are listed in Table 1.

.. table:: Table 1: Ports of sense_comparator

   ====== ===== ===============================================================
   Port   Dir.  Function
   ====== ===== ===============================================================
   INP    in    compute-side input, VM
   INN    in    reference-side input, VR
   CLK    in    strobe, evaluates while high, resets while low
   DOUT   out   1 when INP - INN exceeds the offset, held through reset
   VDD    inout supply and n-well of every PMOS
   VSS    inout ground and substrate
   ====== ===== ===============================================================

The devices are listed in Table 2. Every device is an island of one gate
with equal source and drain lengths. The input pair and both halves of the
latch are matched rows with two dummy islands at each end, and each of
them carries its group label for the layout check.

.. table:: Table 2: Devices of sense_comparator

   ============ ========== ===== ======= ==================================
   Devices      Type       W     L       Role
   ============ ========== ===== ======= ==================================
   XA1 to XA8   PMOS       16 um 0.55 um input, gate INP, drain P, source S
   XB1 to XB8   PMOS       16 um 0.55 um input, gate INN, drain Q, source S
   XT1, XT2     PMOS       4 um  0.55 um tail, gate CLKT
   XK           PMOS       4 um  0.55 um keeper, gate VSS, drain S
   XLPA1, XLPA2 PMOS       8 um  0.55 um latch, X from P, gate Y
   XLPB1, XLPB2 PMOS       8 um  0.55 um latch, Y from Q, gate X
   XLNA1, XLNA2 NMOS       8 um  0.55 um latch, X to VSS, gate Y
   XLNB1, XLNB2 NMOS       8 um  0.55 um latch, Y to VSS, gate X
   XRP to XRY   NMOS       4 um  0.55 um reset of P, Q, X, Y, gate CLKB
   XCP, XCN     PMOS, NMOS 4 um  0.55 um clock inverter, CLK to CLKB
   XDP1 to XDN2 PMOS, NMOS 4 um  0.55 um two inverters, CLKB to CLKT
   XN1P to XN2B PMOS, NMOS 4 um  0.55 um NOR latch, QN = NOR(Y, QL),
                                         QL = NOR(X, QN)
   XOP, XON     PMOS, NMOS 4 um  0.55 um output driver, DOUT = not QN
   ============ ========== ===== ======= ==================================

Each side of the input pair has 70.4 um2 of gate, eight islands of
W 16 um, L 0.55 um in the order DD ABBA ABBA ABBA ABBA DD. The gate length
of 0.55 um is the shortest that the library's gate strap allows, and the
switches use it too.


2 Operation
===========

While CLK is low the reset switches hold P, Q, X and Y at VSS and the tail
is off. The keeper XK stays on in both phases, so the pair conducts through
reset and its common source S does not fall to a threshold above the
inputs. When CLK rises the tail turns on two inverter delays after the
reset switches have opened, so the pair starts from released nodes. The
pair charges P and Q, the latch PMOS carry that charge on to X and Y, and
the cross-coupled pairs regenerate until one of X and Y is at VDD. The side
with the lower input gate carries more current, so INP above INN gives the
larger current on the INN side and Y rises. Y high drives QN low and DOUT
high. When CLK falls both X and Y return to VSS, both NOR inputs are low,
and the latch keeps QN and QL, so DOUT holds.

Three features serve the high-impedance inputs. The tail edge moves S, and
S couples into INP and INN through the gate capacitance of the pair (about
0.8 pF per side). Behind 20 kohm this common-mode kick does not return
before the decision, and any difference of capacitance between the two
inputs turns it into an offset. The keeper cuts the swing of S and with it
the kick. The pair's rail bundle carries a VDD rail at each end, so INP
and INN see the same neighbours (Section 3). The NMOS switches are W 4 um
so that X, Y, P and Q are back at VSS within the 3 ns equaliser pulse of
the column. With W 1 um switches they were still settling when the
equaliser opened, and the next decision leaned away from the last one.
These three needs were found in runs of schematic variants, which are not
kept in the repository, and Section 5.3 measures the result on the cell.

The keeper draws a static current, and the extra supply current of the
comparator in reset is given in Section 6.


3 Layout
========

The cell is 37.2 um wide and 89.8 um high, 3341.8 um2 (run S5). Five rows
are stacked: the input pair in its own n-well, the latch PMOS, the PMOS
switches, the latch NMOS and the NMOS switches. Each row has its own tie
ring and its own Metal2 rail bundle, and the rows are joined by vertical
Metal3 tracks in a channel under the pair. The tracks of X, P, Q and Y
share one span and are flanked by VSS shields, and the rail orders of the
switch rows are mirrored so that each net of a mirror pair meets the same
neighbours.

The input pair turns its islands so each drain faces the row end across a
gap to a tail strap, except the outermost device islands, which face their
neighbours of the other device. Each drain then sees the other drain once,
the tail in every other gap and the dummies never.

Table 3 gives the largest difference of coupling capacitance between the
nets of each mirror pair, neighbour by neighbour (X to P against Y to Q,
and so on), and the difference of their totals, from the extracted netlist
of run S5 as summed by ``tools/cap_balance.tcl`` (run B1). DOUT is driven
from QN alone, so QN and QL cannot match it exactly.

.. table:: Table 3: Wiring balance of the extracted cell

   ======== ================== ====================== =============
   Pair     Totals             Largest difference     Difference of
                               per neighbour          the totals
   ======== ================== ====================== =============
   INP, INN 38.92 fF, 38.95 fF S, -0.037 fF           -0.030 fF
   P, Q     87.70 fF, 87.76 fF Y against X, -0.053 fF -0.058 fF
   X, Y     72.34 fF, 72.46 fF VSS, -0.080 fF         -0.114 fF
   QN, QL   47.31 fF, 47.62 fF DOUT, -0.347 fF        -0.306 fF
   ======== ================== ====================== =============

Extraction carries capacitance only, no wire resistance, as for every cell
but the read-out mirror.


4 Testbenches
=============

4.1 Offset
----------

``bench/comparator.sp`` gives each input the operating point of the column
at full scale. One side of the read-out runs 16 data and 4 pedestal units
through ``readout_mirror`` into R_L, so its current is the corner's own. The
mirror's cascode gates take VB from the ``cascode_bias`` schematic. A
copy of that current flows into each input through its own R_L, in
parallel with 122 fF for the output of the mirror (Section 5.3). Since
revision 4 each R_L is one load of ``load_pair``, two rppd segments of
W 4.2 um, L 52 um in series, written out in the bench because the ramp
drives the foot of each load on its own; the 122 fF is the extracted 8:4
mirror alone at tt (run C2). A slow triangle ramp drives the foot of the two resistors in
opposite directions. The steps follow the column's: an equaliser shorts INP
and INN for the first 3 ns of each 32 ns step, and CLK rises 16 ns into the
step and stays high to its end. The operating point is taken first and the
ramp is centred on the static difference that the mismatch of the two R_L
sets, so every sample crosses within the ramp. The ramp spans 12 mV, 40
strobes up and 40 down, and rests half a strobe at its peak, so the falling
strobes fall between the rising ones.

The difference v(INP) - v(INN) is read 20 ps before each rising CLK edge and
DOUT 150 ps before CLK falls and again 100 ps before the next rising edge.
On the rising ramp the threshold lies between the last strobe that gave 0
and the one after it, and on the falling ramp between the last strobe that
gave 1 and the one after it. offset_mv is the mean of the two, and
hysteresis_mv their difference. This measurement lives in
``bench/comparator_measure.inc``, which the study decks of Section 4.3
include as well. The bench prints the figures of Table 4.

.. table:: Table 4: Figures of the comparator bench

   ============== ==================================================== =====
   Figure         Meaning                                              Unit
   ============== ==================================================== =====
   offset_mv      INP - INN at which the decisions change, mean of the mV
                  two ramps
   hysteresis_mv  rising-ramp threshold less falling-ramp threshold    mV
   offset_up_mv,  threshold of each ramp                               mV
   offset_down_mv
   hold_failures  decisions that DOUT did not keep to the next rising  count
                  edge, more than 1 mV from the threshold
   late_decisions the same within 1 mV of the threshold                count
   undecided      strobes with DOUT between 20 % and 80 % of VDD at    count
                  the end of evaluation
   reversals      changes of decision beyond one per ramp              count
   ramp_centre_mv foot difference that centres the ramp                mV
   vcm_v          common mode at the start                             V
   ============== ==================================================== =====

If either ramp shows no change of decision the bench prints no offset_mv,
so the run fails. Row comp_offset holds the mean of offset_mv plus and
minus three sigma within 1.5 mV, at the five corners with 20 samples each.
The project's own row comp_hold holds hold_failures at 0 at the five
corners (design review, fault 2). The bench's measurement has its own
tcltest cases (``tests/bench.test``): an ideal stand-in comparator with a
set offset of either sign, offsets just past 1.5 mV of either sign, a
hysteresis that the mean must remove, offsets outside the ramp of either
sign, a stand-in whose DOUT is 1 in every reset phase, and a missing or
garbled comparator. The ramp moves 0.3 mV per strobe at the foot, so the
mean of the two interleaved thresholds lies within 0.075 mV of the
stand-in's offset.

4.2 Delay
---------

``bench/comparator_delay.sp`` holds both inputs at the corner's full-scale
common mode, taken from one read-out side into R_L, with ideal sources 1.5
mV apart. The sign is -, +, - on three strobes 40 ns apart and changes in
the reset phase. clk_dout_rise_ns is the time from CLK to DOUT at half VDD
on the second strobe and clk_dout_fall_ns on the third, and clk_dout_ns is
the larger. Its tcltest cases give the stand-in unequal rise and fall
delays in both orders.

4.3 Studies
-----------

Three more decks serve the studies of Section 5 and are judged by no row.
``bench/comparator_ideal.sp`` drives the inputs with ideal sources at the
same common mode and ramp. ``bench/comparator_skew.sp`` includes the offset
bench and adds 5.2 fF from INN to VDD. ``bench/comparator_mirror.sp`` feeds each
input from its own ``readout_mirror`` instead of a copy of the current, and
prints input_jump_mv, the largest move of v(INP) - v(INN) from one strobe
to the next. ``bench/mirror_cout.sp`` measures the output capacitance of
the read-out mirror at full scale.


5 Offset
========

5.1 Hand calculation
--------------------

The kit gives PMOS mismatch as a threshold shift of 2.2 mV um over the
square root of the gate area of each instance, a current factor of
0.33 % um over the same root, and width and length deviations of 4 nm and
2 nm per instance. Each side of the pair has eight islands of 8.8 um2, so
the threshold term of the pair is

.. math::

   \sigma(\Delta V_T) = \sqrt{2} \, \frac{2.2\ \mathrm{mV\,um}}
     {\sqrt{8 \times 16 \times 0.55\ \mathrm{um^2}}} = 0.371\ \mathrm{mV}

The current factor of one island varies by 0.111 % from the factor term,
0.364 % from the 2 nm of length on 0.55 um and 0.025 % from the width, in
all 0.381 %, or 0.190 % between the two sides of eight. In strong inversion
that difference enters as (V_GS - V_T) / 2 times the relative difference,
0.19 mV to 0.38 mV for an overdrive of 0.2 V to 0.4 V during the
integration. The pair alone therefore contributes 0.42 mV to 0.53 mV, the
latch and the switches add to it, so the sampled sigma should not lie far
below 0.42 mV. Table 5 sets it against the runs.

.. table:: Table 5: Offset sigma, hand calculation and simulation

   ================================= =============== ===========
   Source                            Sigma           Run
   ================================= =============== ===========
   hand, threshold of the pair       0.371 mV        Section 5.1
   hand, pair with current factor    0.42 to 0.53 mV Section 5.1
   ideal sources, tt, 20 samples     0.418 mV        I1
   ideal sources, ss_hot, 20 samples 0.435 mV        I1
   through R_L, tt, 20 samples       0.430 mV        S5
   through R_L, ss_hot, 20 samples   0.601 mV        S5
   ================================= =============== ===========

With ideal sources the sampled sigma sits at the low end of the pair's
range at both corners, so the latch and the switches add little, and a
factor of two either way or a missing term of the pair would stand out.
Through R_L it agrees at tt and lies above the range at ss_hot, for the
reason given in Section 5.3. Twenty samples fix a sigma to about 16 %.

5.2 Sampled offset
------------------

Table 6 gives offset_mv over 20 samples per corner on the extracted
netlist, as sign-off uses it (run S5). The limit is 1.5 mV for the mean
plus and minus three sigma.

.. table:: Table 6: Offset per corner, extracted, 20 samples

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

Row comp_offset is missed at ss_hot by 0.53 mV and at fs by 0.006 mV. Every
sample kept every decision through reset (hold_failures 0 in all 100 runs),
no strobe ended undecided, and each ramp changed its decision two to six
times near the threshold (reversals 2 to 10). The nominal extracted cell
reads +0.15 mV at tt and +0.25 mV at ss_hot (run D1), against +0.05 mV and
+0.15 mV for the schematic (run N1). The remaining mean offset is therefore
for the most part in the schematic itself, where the output driver loads QN
and not QL.

5.3 Studies
-----------

The mirror's output capacitance at full scale is 98 fF to 107 fF over the five corners from the
extracted ``readout_mirror`` (run C1). That figure includes the terminal
capacitance of R_L, which the rppd model puts at about 23 fF for
W 2.4 um, L 172 um (0.5 (L + 0.86 um) W times 90 aF/um2, plus the
perimeter times 25 aF/um), so the offset bench adds 80 fF. The 8:4
mirror of revision 4 gives 145.28 fF at tt with one load of ``load_pair``
on its output, 22.83 fF of which is the load's, so 122.45 fF is the
mirror's own (run C2), and the offset bench adds 122 fF.

The sensitivity to unequal input capacitance was measured with 5.2 fF
more from INN to VDD, the excess of the first layout (run K1). The nominal
offset moved from +0.152 mV to -0.429 mV at tt and from +0.250 mV to
-0.111 mV at ss_hot, 0.07 mV to 0.11 mV per femtofarad. Table 3 keeps the
inputs within 0.04 fF of each other, worth about 4 uV.

Through R_L the sigma at ss_hot is 0.601 mV against 0.435 mV with ideal
sources (runs S5 and I1), while at tt the two agree (0.430 mV and 0.418 mV).
The difference adds about 0.41 mV in quadrature, and this term, not the
pair's own mismatch, is what misses the row. Its cause is not isolated.
The schematic shows the same excess at ss_hot, 0.72 mV through R_L
against 0.47 mV with ideal sources (run I2). Runs of schematic variants at
ss_hot, which are not kept in the repository, showed no gain from a keeper
of twice the width or from a tail that is always on, and a tenth less
sigma with 30 fF capacitors from P to INN and from Q to INP. That points to the feedback
of the drains onto the inputs through the gate-drain capacitance of the
pair, which ideal sources suppress, as the larger part. Neutralising
capacitors, a cascode between the pair and the latch, or a preamplifier
are the levers, each at a cost in area, headroom or current.

When each input is fed by its own read-out mirror instead of a copy of the
current (run M1, revision 2), the offset agrees with the offset bench within 0.01 mV
at tt and ss_hot, and the largest move of the inputs from one strobe to the
next is 0.22 mV at tt and 0.70 mV at ss_hot, against a ramp step of about
0.3 mV at the inputs. A change of decision therefore leaves up to about
0.4 mV in the mirror at ss_hot for the next step, which the column benches
must carry.

5.4 Offset and delay with the revision-3 read-out
-------------------------------------------------

Table 6a gives offset_mv over 20 samples per corner on the extracted
netlist with the wide-swing mirror, its cascode bias and R_L of W 1 um,
L 51 um (run S6). The nominal column is the run without mismatch.

.. table:: Table 6a: Offset per corner with the revision-3 read-out, extracted, 20 samples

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

Row comp_offset is now missed at ss_hot only, by 0.58 mV; fs, which missed
by 0.006 mV behind the revision-2 read-out, is met with 0.09 mV to spare.
The sigma at ss_hot is 0.640 mV against 0.601 mV before, so the excess over
ideal sources that Section 5.3 describes remains. Every sample kept every
decision through reset (hold_failures 0 in all 100 runs) and no strobe
ended undecided.

The delay at 1.5 mV with the new common mode (run D4) is 3.99 ns rising and
4.78 ns falling at tt (VCM 0.402 V), and 6.56 ns and 7.73 ns at ss_hot
(VCM 0.220 V), within 0.05 ns of Table 7. The supply current in reset is
127 uA at tt and 93 uA at ss_hot.

5.5 Offset and delay with the revision-4 read-out
-------------------------------------------------

Table 6b gives offset_mv over 20 samples per corner on the extracted
netlist with the 8:4 mirror, its stiffer cascode bias and R_L of 6.45
kohm at tt (run C2), one load of ``load_pair`` per input (run S7). The
nominal column is the run without mismatch.

.. table:: Table 6b: Offset per corner with the revision-4 read-out, extracted, 20 samples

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

Row comp_offset is now missed at every corner, by 0.15 mV at tt and by
0.71 mV at ss_hot. The comparator is the same cell as in Table 6a, yet the
sigma rose at every corner, from 0.431 mV to 0.521 mV at tt and from
0.640 mV to 0.681 mV at ss_hot, behind a source of half the resistance and
122 fF of mirror in place of 80 fF. The nominal hysteresis is 0.65 mV at
tt, 0.36 mV at ss_hot and 0.08 mV at ff_cold. The cause of the rise was
not traced; the comparator of revision 4 of the plan, with its
preamplifier, is the next step. Every sample kept every decision through
reset (hold_failures 0 in all 100 runs) and no strobe ended undecided.

The delay at 1.5 mV with the revision-4 common mode (run D5) is 3.99 ns
rising and 4.78 ns falling at tt (VCM 0.394 V), and 6.58 ns and 7.74 ns at
ss_hot (VCM 0.215 V), within 0.06 ns of Table 7. The supply current is
128.9 uA in reset and 117.9 uA on average at tt, and 93.6 uA and 98.4 uA
at ss_hot.


6 Delay and supply current
==========================

Table 7 gives the delay from CLK to DOUT at 1.5 mV of overdrive on the
extracted netlist without mismatch (run D1).

.. table:: Table 7: Clock-to-DOUT delay at 1.5 mV

   ======= ======= =========== ============ =============
   Corner  VCM     Rising DOUT Falling DOUT Supply, reset
   ======= ======= =========== ============ =============
   tt      0.419 V 3.99 ns     4.79 ns      123 uA
   ss_hot  0.238 V 6.50 ns     7.68 ns      92 uA
   ff_cold 0.660 V 3.08 ns     3.58 ns      132 uA
   sf      0.425 V 3.92 ns     4.71 ns      132 uA
   fs      0.412 V 4.06 ns     4.85 ns      117 uA
   ======= ======= =========== ============ =============

The clock-to-DOUT delay at 1.5 mV is 4.79 ns at tt and 7.68 ns at ss_hot,
the falling edge being the slower (run D2). The schematic gives 3.59 ns and
5.75 ns (run D3), so the wiring adds about a quarter, and the order of the
edges and the corners is the same.

The supply current of the comparator in reset is almost all keeper current
through the pair and the reset switches. With the keeper fully on (V_SG
1.2 V) and about 0.4 V across it at tt, a hand estimate with a PMOS
transconductance factor of 70 uA/V2 (assumed, not read from the kit) and
W / L of 7.3 gives
70 uA/V2 x 7.3 x (0.8 V x 0.4 V - 0.4 V x 0.4 V / 2) = 123 uA, as
simulated. The mean over a 40 ns step with CLK high for half of it is
114 uA at tt (run D2), 0.14 mW. That is about a third of the read-out's
own current at full scale, and it counts against the stretch row e_dec.


7 Open points
=============

The points below are open or were not done.

* Row comp_offset is missed at every corner with the revision-4 read-out,
  +1.646 mV at tt and +2.207 mV at ss_hot (run S7; ss_hot +2.08 mV and
  the other corners met with revision 3, run S6). Part of it is the term
  of Section 5.3, and the rise of sigma behind the revision-4 read-out
  (Section 5.5) was not traced. Of the levers named in Section 5.3 only
  ideal neutralising capacitors were tried, on the schematic.
* With the extracted 8:4 mirror, which carries wire resistance, one
  sample of the offset bench took 31 s to 35 s of one thread in run S7
  (from the times of its deck and log), so the 100 samples of row
  comp_offset weigh most in the time of CI.
* The plan asks for one strobe per nanosecond. With a clock-to-DOUT delay
  of 3.6 ns to 7.7 ns and inputs that settle through R_L with a time
  constant near 20 ns, such a rate measures the bench, not the comparator,
  so the bench steps at 32 ns with the column's equaliser pulse.
* The input capacitance is about 0.8 pF of gate per side, so R_L C was
  near 17 ns at ss_hot behind the revision-2 load and is near 11 ns behind
  the revision-3 load, a second pole on the read-out that bears on row
  t_mac_dec (design review, Section 2.2). The decision-time study of the
  revision-3 read-out puts 0.5 pF on VM and VR instead of the comparator
  itself.
* The hand calculation of the pair's current-factor term assumes an
  overdrive of 0.2 V to 0.4 V during the integration. It was not read
  from a simulation.
* The comparator is extracted with capacitance only. Wire resistance was
  not extracted, though S, P and Q run along the 35 um pair.
* The keeper is one island, so the PMOS switch row is not mirror
  symmetric at its centre. Table 3 shows no effect on X and Y.


8 Runs
======

The figures above come from the runs in Table 8, all dated 2026-12-25 and
made from the project's root, each signoff sim with its own ``--out``
folder. Runs S7, D5 and C2 were made with the revision-4 read-out on the
commit that brings it to these benches, runs S6 and D4 on the commit that
brings the wide-swing read-out, and the others at commit 8f0690a with the
revision-2 read-out.

.. table:: Table 8: Runs

   === =========================================================== =====================================
   Run Command                                                     Netlist and corners
   === =========================================================== =====================================
   S5  ``signoff run signoff/cim_column.toml``                     extracted, 5 corners, 20 samples each
   S6  ``signoff run signoff/cim_column.toml``                     as S5, revision-3 read-out
   S7  ``signoff run signoff/cim_column.toml``                     as S5, revision-4 read-out
   D5  as D4                                                       extracted, tt and ss_hot, no mismatch,
                                                                   revision-4 read-out
   C2  ``signoff sim signoff/cim_column.toml mirror_cout           extracted 8:4 readout_mirror, tt
       --corner tt --samples 0``
   D4  ``signoff sim signoff/cim_column.toml comparator_delay      extracted, tt and ss_hot, no mismatch,
       --corner C --samples 0 --out DIR -j 1``                     revision-3 read-out
   B1  ``tclsh tools/cap_balance.tcl NETLIST INP INN P Q X Y QN QL extracted netlist of S5
       SN1 SN2``, NETLIST the extracted comparator of S5
   D1  ``signoff sim signoff/cim_column.toml comparator_delay      extracted, each corner, no mismatch
       mirror_cout comparator --corner C --samples 0``
   D2  ``signoff sim signoff/cim_column.toml comparator_delay      extracted, each corner, no mismatch,
       --corner C --samples 0``                                    with the supply current
   D3  ``signoff sim signoff/cim_column.toml comparator_delay      schematic, tt and ss_hot
       --corner C --samples 0 --schematic``
   N1  ``signoff sim signoff/cim_column.toml comparator            schematic, tt and ss_hot
       --corner C --samples 0 --schematic``
   C1  as D1, bench mirror_cout                                    extracted readout_mirror, each corner
   K1  ``signoff sim signoff/cim_column.toml comparator_skew       extracted, tt and ss_hot
       comparator_mirror --corner C --samples 0``
   M1  as K1, bench comparator_mirror                              extracted, tt and ss_hot
   I1  ``signoff sim signoff/cim_column.toml comparator_ideal      extracted, tt and ss_hot, 20 samples
       --corner C --samples 20``
   I2  ``signoff sim signoff/cim_column.toml comparator            schematic, ss_hot, 20 samples
       comparator_ideal --corner ss_hot --samples 20 --schematic``
   === =========================================================== =====================================

C stands for a corner. Run D2 was made after the supply current was added
to the delay bench, at the commit that adds this datasheet.
