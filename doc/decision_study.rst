=====================================
Decision time on a schematic column
=====================================

The decision time of the column is set by how fast VM - VR settles after
the equalising pulse, and its margin by how far the half-unit signal at
the comparator stands above the mismatch of the read-out. This study puts
the revision-4 read-out (2:1 mirrors drawn 8:4, the ``load_pair`` loads
and the stiffer ``cascode_bias``) into one schematic column with the
array's read ports, and measures the margin at every final state of the
mac_decision cases at the five corners, every settled case at ss_hot and
the first step after the column is put in use. It is a study and no row
of the specification judges it. The comparator is not in the deck, so the
times below end at the comparator inputs and its clock-to-DOUT delay comes
on top.

Every figure names its run, and the runs are listed with their commands
in Section 10. Every deck is written by ``bench/study/decision_study.tcl``,
and the decks, their bench list and the study's configuration are
committed in ``bench/study/``.


1 Column deck
=============

Each bitline holds the read ports of the array's schematic
(``netlist/cim_leaf.spice``) in the order of the drawn array, and each
feeds a ``readout_mirror`` whose output drives its side of one
``load_pair`` to VSS. Table 1 lists the parts of the deck.

.. table:: Table 1: Parts of the column deck

   ========================= ===============================================
   Part                      Content
   ========================= ===============================================
   Compute bitline RBL       16 data rows, 4 pedestal rows on PED, the two
                             half rows and the two edge rows held off
   Reference bitline RBLR    16 reference rows, 4 pedestal rows on PED, the
                             half cell on HALF, two edge rows held off
   Read-out                  two ``readout_mirror`` schematics (2:1, drawn
                             8:4), VB from one ``cascode_bias`` schematic
                             (diode W 10 um, L 8 um)
   Loads                     one ``load_pair`` schematic, each side two rppd
                             segments of W 4.2 um, L 52 um in series, and
                             0.5 pF on VM and on VR for the comparator
   Bitline equaliser         NMOS W 8 um and PMOS W 16 um, L 0.13 um,
                             from RBL to RBLR
   Output equaliser          NMOS W 2 um and PMOS W 4 um, L 0.13 um,
                             from VM to VR
   EQ                        3 ns between the 50 % points, 100 ps edges,
                             EQB from an inverter of the kit's devices
   Word lines, PED, HALF     ideal sources with 100 ps edges
   ========================= ===============================================

The column's only ideal elements are the supply, the control sources and
the two 0.5 pF capacitors. The transient decks use gear integration,
because trapezoidal integration makes the currents of the held capacitive
nodes alternate between time points.


2 Cases and measurement
=======================

A case is a step from one state (n, k) to another, with n compute rows and
k reference rows on. The reference bitline carries half a unit more, so
VM - VR must end positive when n > k and negative otherwise. The margin is
VM - VR with the sign of the right answer, so it is positive whenever the
column decides correctly.

The DC deck ``decision_dc`` solves the operating point of every final
state with the equalisers open and prints the margin, VM, VR and RBL of
each, VB and the sheet resistance of the rppd layer. The statistics of
Section 3 are taken from its run logs by ``bench/study/decision_stats.tcl``,
with the sample standard deviation over the tool's fixed seeds.

A settled case starts from the first state at DC and switches the word
lines at the rise of EQ. A case of the first step after the column is put
in use starts from an idle column, with PED, HALF and every word line low,
raises PED and HALF at 5 ns and keeps them high, and raises the rows of
the final state with the first EQ pulse, t_wake later. t_wake is the deck
parameter ``twake`` (300 ns unless set), swept with ``--at``. Every step is
measured over 80 ns from the 50 % point of the rise of EQ.

Two times are taken from the last crossing of each level by the margin.
The 1.5 mV time uses a level of 1.5 mV. The strobe time uses 1.5 mV plus
three times the sigma of the DC margin at the case's final state at
ss_hot (Table 3, run M2), the level at which the plan places the strobe.
A level that the nominal margin does not reach within the window prints no
time, and the run prints ``strobe_reached = 0``.


3 Margin at the final states
============================

Table 2 gives the margin at (16,16), the worst state at every corner, with
VM and VR at that state on the nominal column (runs M1 and M2).

.. table:: Table 2: Margin at (16,16) and worst state at each corner

   ======= ========= ======== ======== ========== ======= ======= =======
   Corner  Nominal   Mean     Sigma    Mean less  Worst   VM      VR
           (mV)      (mV)     (mV)     three      state   (V)     (V)
                                       sigma (mV)
   ======= ========= ======== ======== ========== ======= ======= =======
   tt      7.724     7.792    1.163    4.302      (16,16) 0.394   0.402
   ss_hot  4.372     4.411    0.728    2.227      (16,16) 0.215   0.220
   ff_cold 12.116    12.222   1.621    7.359      (16,16) 0.644   0.656
   sf      7.909     7.978    1.179    4.442      (16,16) 0.390   0.398
   fs      7.518     7.585    1.148    4.140      (16,16) 0.396   0.404
   ======= ========= ======== ======== ========== ======= ======= =======

At ss_hot the mean less three sigma at (16,16) is 2.23 mV over 20 samples,
against the 1.5 mV of row dec_margin, and every other corner holds more
than 4.1 mV. The ratio of the nominal margin to its sigma at (16,16) lies
between 6.0 and 7.5 at every corner. The plan's figures for the same
read-out (Architecture, Section 5.3, Table 5b) are 4.46 mV nominal, 0.70 mV
sigma and 2.32 mV. The drawn loads are 2 x 52 um long against 106 um in
the plan, which lowers R_L by 1.9 %, and the nominal margin here is 2.0 %
lower than the plan's.

Table 3 gives every final state at every corner (runs M1 and M2). The
ss_hot sigmas set the strobe levels of Tables 4 and 6.

.. table:: Table 3: Margin at every final state

   ======= ======= ========= ======== ======== ========== ========
   Corner  State   Nominal   Mean     Sigma    Mean less  Strobe
                   (mV)      (mV)     (mV)     three      level
                                               sigma (mV) (mV)
   ======= ======= ========= ======== ======== ========== ========
   tt      (0,0)   11.242    11.239   0.743    9.008
   tt      (1,0)   10.998    11.090   0.834    8.589
   tt      (1,1)   10.965    10.878   0.870    8.269
   tt      (8,8)   9.270     9.286    1.010    6.257
   tt      (16,16) 7.724     7.792    1.163    4.302
   ss_hot  (0,0)   5.992     5.990    0.423    4.722      2.769
   ss_hot  (1,0)   5.928     5.978    0.475    4.554      2.925
   ss_hot  (1,1)   5.862     5.815    0.496    4.326      2.988
   ss_hot  (8,8)   5.084     5.089    0.604    3.278      3.312
   ss_hot  (16,16) 4.372     4.411    0.728    2.227      3.684
   ff_cold (0,0)   18.841    18.838   1.155    15.374
   ff_cold (1,0)   18.049    18.196   1.295    14.311
   ff_cold (1,1)   18.341    18.203   1.350    14.154
   ff_cold (8,8)   15.177    15.212   1.503    10.703
   ff_cold (16,16) 12.116    12.222   1.621    7.359
   sf      (0,0)   10.955    10.953   0.738    8.739
   sf      (1,0)   10.707    10.796   0.832    8.299
   sf      (1,1)   10.744    10.658   0.869    8.052
   sf      (8,8)   9.311     9.324    1.019    6.268
   sf      (16,16) 7.909     7.978    1.179    4.442
   fs      (0,0)   11.436    11.432   0.746    9.196
   fs      (1,0)   11.188    11.281   0.832    8.786
   fs      (1,1)   11.102    11.016   0.868    8.413
   fs      (8,8)   9.180     9.198    1.000    6.198
   fs      (16,16) 7.518     7.585    1.148    4.140
   ======= ======= ========= ======== ======== ========== ========

The margin falls and its sigma grows with the number of rows on at every
corner, because the bitline compresses the signal at full scale while the
mismatch of every port and of both mirrors adds. The lowest VM, 0.051 V,
is at (0,0) at ss_hot.

R_L is sized so that VR stays at or below V_FS = 0.81 V at ff, -40 C and
1.32 V with wcs resistors. Run at ff_cold with the wcs sheet resistance of
286 ohm (run M3), VR at (16,16) is 0.798 V and VM 0.783 V, so the drawn
loads keep 12 mV below V_FS there.


4 Settled steps
===============

Table 4 gives the settled cases at ss_hot on the nominal column (run S1),
with the strobe levels of Table 3 and the least VB during the window.

.. table:: Table 4: Settled decision steps at ss_hot

   ================== ======== ========= ======== ========= ======== ========
   Case               Final    1.5 mV    Strobe   Strobe    Final    Least
                      margin   time (ns) level    time (ns) RBL (V)  VB (mV)
                      (mV)               (mV)
   ================== ======== ========= ======== ========= ======== ========
   (16,16) to (0,0)   5.885    10.42     2.769    14.99     0.626    212.6
   (16,16) to (1,0)   5.857    11.29     2.925    18.00     0.606    213.0
   (0,0) to (1,0)     5.918    14.65     2.925    19.85     0.606    223.5
   (1,1) to (0,0)     5.936    11.84     2.769    17.46     0.626    223.8
   (1,0) to (1,1)     5.857    13.98     2.988    19.18     0.606    223.6
   (8,7) to (8,8)     5.084    10.27     3.312    15.74     0.512    224.2
   (16,15) to (16,16) 4.372    9.85      3.684    18.92     0.446    224.2
   (16,0) to (0,0)    5.911    12.74     2.769    15.34     0.626    218.9
   ================== ======== ========= ======== ========= ======== ========

Every case reaches its strobe level within the window. The slowest is
(0,0) to (1,0), at 19.85 ns from the rise of EQ, and the ramp step to
(16,16), which never reached its strobe level in revision 3, reaches it at
18.92 ns. The final margins agree with the DC margins of Table 3 within
0.11 mV. VB starts every settled case at 225.2 mV, dips by at most 12.6 mV
in a conversion start from (16,16), and ends the window within 1.0 mV of
its start.


5 Hand check of the half-unit signal
====================================

At (16,16) both bitlines carry nearly the same current, and the extra half
unit on RBLR divides between the diode side of its mirror and the
conducting ports on that bitline. Only the share c = gm_d / (gm_d + N g_cell)
reaches the mirror, the mirror passes half of it, and R_L turns it into
the margin, so the half-unit signal is

    V_sig = R_L (I_u / 2) c / 2.

The deck ``decision_hand`` measures each part on the nominal column at
(16,16). Copies of a read port, of the half cell, of the mirror's diode
side and of the load pair are held by behavioural sources at the column's
own RBLR and VR and at 1 mV either side, which gives the unit current,
each conductance and the small-signal R_L without loading the column.
N g_cell is the conductance of the 20 ports and the half cell on RBLR.
Table 5 gives the parts at ss_hot (run H1) and at the crossing that sets
R_L (run H2).

.. table:: Table 5: Parts of the half-unit signal at (16,16)

   =============================== ============ ===================
   Part                            ss_hot       ff_cold, wcs sheet
   =============================== ============ ===================
   RBLR (V)                        0.443        0.527
   Unit current I_u (uA)           2.961        11.09
   Half-cell current (uA)          1.481        5.590
   Port conductance g_cell (uS)    4.029        14.27
   N g_cell (uS)                   82.59        292.8
   Diode side gm_d (uS)            358.9        842.6
   Share c                         0.813        0.742
   R_L, small signal (kohm)        7.237        7.029
   V_sig by hand (mV)              4.355        14.47
   Simulated margin (mV)           4.372        14.32
   =============================== ============ ===================

At ss_hot the hand figure lies 0.4 % below the simulated margin of the
same run, which is also the nominal margin of Table 2, against the 25 %
allowed. The plan's form of the same expression (Architecture, Section
7.1), V_FS (I_u,ss_hot / I_u,ff_cold) (R_L,ss_hot / R_L,ff_cold) c /
(2 (16 + P + 1/2)) with V_FS = 0.81 V and P = 4, gives 4.41 mV from the
parts of Table 5, 1.0 % above the simulated margin. With the 0.798 V that
VR reaches at the crossing (run M3) in place of V_FS it gives 4.35 mV.


6 First step after the column is put in use
===========================================

In the idle column the mirrors carry no current and the cascodes of both
mirrors are fully on. When PED and HALF rise, the bitlines fall to their
operating point and the channel charge of the cascode rows, coupled to
their common gate, pulls VB from 225.2 mV to 124.3 mV. VB then recovers
through the diode of ``cascode_bias``. Table 6 gives VB at the rise of EQ
and the first step of each case against t_wake (run W1). The strobe
levels are those of (1,0) and (0,0) in Table 3.

.. table:: Table 6: First step after the column is put in use, ss_hot

   ======= ======== =============== =============== =============== ===============
   t_wake  VB at    (1,0), 1.5 mV   (1,0), strobe   (0,0), 1.5 mV   (0,0), strobe
   (ns)    EQ (mV)  time (ns)       time (ns)       time (ns)       time (ns)
   ======= ======== =============== =============== =============== ===============
   50      129.2    19.03           25.17           13.27           21.50
   100     179.6    16.44           22.10           11.26           18.08
   200     220.3    14.81           20.06           11.99           17.85
   300     224.7    14.66           19.87           12.04           17.83
   400     225.1    14.65           19.85           12.05           17.83
   600     225.2    14.65           19.85           12.05           17.83
   1000    225.2    14.65           19.85           12.05           17.83
   ======= ======== =============== =============== =============== ===============

The slowest settled step of Table 4 is (0,0) to (1,0) at 19.853 ns, and
the (1,0) case converges on that step as VB recovers. Its strobe
time is 5.32 ns slower at a t_wake of 50 ns, 2.24 ns at 100 ns, 0.21 ns at
200 ns, 0.018 ns at 300 ns and 0.002 ns at 400 ns, and equal to within
0.001 ns from 600 ns. A t_wake of 300 ns therefore leaves the first step
within 0.02 ns of the slowest settled step, and 200 ns leaves it 0.21 ns
slower. The (0,0) case is no slower than the slowest settled step from a
t_wake of 100 ns on. At long t_wake it takes 17.83 ns, 0.37 ns more than
the settled step (1,1) to (0,0). Its step is an equalising pulse on a
column already at (0,0), with no word line switched.


7 Run time
==========

Table 7 gives the wall time of one run of each deck, taken from the
creation and the last write of the run's log. Every run used one thread,
and up to three runs of the study and other jobs shared the eight cores
of the machine, so runs of the same length spread widely.

.. table:: Table 7: Wall time of one run

   ============================ =================== ============== ==========
   Deck                         Simulated           Wall time      Run
   ============================ =================== ============== ==========
   ``decision_dc``              5 operating points  1.6 s to 5.9 s M1, M2, M3
   ``decision_hand``            1 operating point   1.3 s to 2.3 s H1, H2
   settled steps, each          85 ns               7.8 s to 11 s  S1
   wake, t_wake 50 ns           135 ns              17 s to 20 s   W1
   wake, t_wake 100 ns          185 ns              20 s to 25 s   W1
   wake, t_wake 200 ns          285 ns              29 s to 35 s   W1
   wake, t_wake 300 ns          385 ns              39 s to 41 s   W1
   wake, t_wake 400 ns          485 ns              47 s to 67 s   W1
   wake, t_wake 600 ns          685 ns              62 s to 107 s  W1
   wake, t_wake 1000 ns         1085 ns             101 s to 150 s W1
   ============================ =================== ============== ==========

The wake decks are the two decks ``decision_wake_1_0`` and
``decision_wake_0_0``, and each range covers both. The 100 runs of run M2
took 2.6 s each on average.


8 Findings and cases not run
============================

The findings of the study are the following.

* The margin at (16,16), the worst state at every corner, keeps a mean
  less three sigma of 2.23 mV at ss_hot over 20 samples, above the 1.5 mV
  of row dec_margin, and at least 4.14 mV at the other four corners.
* Every settled case at ss_hot reaches its strobe level, the slowest,
  (0,0) to (1,0), at 19.85 ns from the rise of EQ, and (16,15) to (16,16)
  at 18.92 ns.
* With the stiffer bias, VB dips to 124 mV when the column is put in use
  and is back within 0.5 mV of its settled value after 300 ns, where the
  first (1,0) step is 0.02 ns slower than the slowest settled step. The
  plan's t_wake of 300 ns holds at ss_hot, and 200 ns costs 0.21 ns.
* The half-unit signal worked from the measured unit current, share c and
  R_L agrees with the simulated margin at (16,16) within 0.4 % at ss_hot.

The mismatch was not split by device group, because the target at ss_hot
is met. The read ports of W 0.8 um, L 8 um stay the first lever if
extraction takes margin away, and they were not run here. The transient
cases ran at ss_hot only, on the nominal column, and the first step after
the column is put in use was not sampled. The comparator in place of the
0.5 pF loads, the extracted cells, the crossings other than ff_cold with
wcs resistors, and the energy per decision were not run.

The decks of revision 3 that held VB with an ideal source and the DC deck
with wide loads were dropped. The first separated the settling of VB from
that of the bitlines when VB took microseconds to recover, and the wake
cases of Table 6 now settle within 300 ns with the bias cell in place. The
second split off the share of the 1 um wide loads, and the drawn load pair
has taken their place. The burst decks, one for each t_ped, gave way to
the two wake decks with t_wake as a parameter.


9 Revision 3 results
====================

The figures of this section were measured on the revision-3 column and
are kept as they were. That column had 4:1 mirrors drawn 8:2, an rppd load
of W 1 um, L 51 um from each of VM and VR, and a ``cascode_bias`` at a
tenth of the present current (diode W 1 um, about 200 kohm), and PED and
HALF rose for each burst t_ped before its first step. Its decks and cells
are those of commit b4658d0, and its runs are listed in Section 10.2.

9.1 Mismatch at the final states
--------------------------------

The sigma at each final state was taken from 20 mismatch samples of every
transient deck that ends in it (run T1), and the largest over those decks
sets the strobe level of Table R2. A DC deck of the same column (run D1)
serves as a second simulation, and a DC deck with loads of three times the
width and length (W 3 um, L 153 um, the same resistance) shows the part of
the sigma that comes from R_L (run D2).

.. table:: Table R2: Margin and its sigma at the final states, ss_hot

   ======= ============ ============ ============ ============ ========
   Final   Nominal      Sigma,       Sigma, DC    Sigma, DC,   Strobe
   state   margin, DC   transient    (mV)         wide loads   level
           (mV)         (mV)                      (mV)         (mV)
   ======= ============ ============ ============ ============ ========
   (0,0)   6.116        0.422        0.423        0.396        2.766
   (1,0)   6.050        0.463        0.464        0.432        2.889
   (1,1)   5.984        0.525        0.525        0.487        3.075
   (8,8)   5.188        0.876        0.876        0.759        4.128
   (16,16) 4.460        1.220        1.220        0.995        5.160
   ======= ============ ============ ============ ============ ========

The transient and DC sigmas agree within 0.002 mV, and the final margins of
the transient decks of Table R3 agree with the DC margins within 0.07 mV.
The margin falls and its sigma grows with the number of rows on, because
the mirror compresses at full scale while the mismatch of every port and
of the mirror adds. At (16,16) the nominal margin of 4.46 mV lies below
its strobe level of 5.16 mV, and mean less three sigma is 0.80 mV, so row
dec_margin of the plan would be missed at ss_hot by this column. Loads of
nine times the area take the sigma at (16,16) to 0.995 mV and the strobe
level to 4.49 mV, still above the margin.


9.2 Settled steps
-----------------

Table R3 gives the settled cases at ss_hot on the nominal column (run N1).

.. table:: Table R3: Settled decision steps at ss_hot

   ================== ========== ========= ========= ========= ========
   Case               Final      1.5 mV    Strobe    Strobe    Final
                      margin     time (ns) level     time (ns) RBL (V)
                      (mV)                 (mV)
   ================== ========== ========= ========= ========= ========
   (16,16) to (0,0)   6.047      11.99     2.766     17.53     0.626
   (16,16) to (1,0)   6.003      13.23     2.889     20.38     0.606
   (0,0) to (1,0)     6.042      15.51     2.889     20.88     0.606
   (1,1) to (0,0)     6.082      13.86     2.766     19.62     0.626
   (1,0) to (1,1)     5.978      14.80     3.075     20.78     0.606
   (8,7) to (8,8)     5.187      11.32     4.128     23.13     0.512
   (16,15) to (16,16) 4.459      11.22     5.160     not       0.446
                                                     reached
   (16,0) to (0,0)    6.071      11.05     2.766     13.90     0.626
   ================== ========== ========= ========= ========= ========

Every case keeps its right sign with 1.5 mV within 15.5 ns. The slowest
strobe time that is reached is 23.13 ns, from (8,7) to (8,8). The ramp
step to (16,16) never reaches its strobe level, and under the rule of the
plan such a case voids the run, so at ss_hot the worst case of the study
is (16,15) to (16,16). With the comparator's 7.73 ns from CLK to DOUT at
1.5 mV at ss_hot (comparator datasheet, run D4), the slowest reached case
comes to about 30.9 ns against the 50 ns of row t_mac_dec. The case
(16,0) to (0,0), which took 73.8 ns behind the self-cascoded read-out of
revision 2 (design review, Section 3), takes 13.90 ns.

VB at the end of the window differs from VB at the rise of EQ by at most
3.6 mV in a settled step (run N1).


9.3 Hand estimate
-----------------

The settling was compared once with a two-pole estimate for the case
(8,7) to (8,8). The bitline pole is the gate capacitance on RBL over the
transconductance of the eight input islands. Their 240 um2 of gate give
about 2.5 pF at 15.4 fF/um2 and two thirds in saturation, and 37 uA at
ss_hot with an assumed gm/ID of 9 /V give 0.33 mS, so the pole is near
7.9 ns. The output pole is R_L, about 15 kohm at ss_hot from the
half-unit margin of Table R2 (6.1 mV for about 0.4 uA), on the 0.5 pF and
about 0.1 pF of mirror output, so it is near 9.0 ns. These two poles reach
29 % of the final margin (1.5 mV) after 9.0 ns and 80 % (4.128 mV) after
25.1 ns, which with the 3 ns of EQ gives 12.0 ns and 28.1 ns against
11.32 ns and 23.13 ns simulated. The estimate lies within a quarter of the
simulation, on the slow side, and the gm/ID of 9 /V is assumed rather than
read from the simulation.


9.4 First step of a burst
-------------------------

In the idle column the mirrors carry no current, RBL and RBLR rise towards
VDD and the cascodes of both mirrors are fully on at zero current. When PED
and HALF rise, the bitlines fall to their operating point, and the channel
charge of the cascode rows, coupled to their common gate, pulls VB from
237 mV to 41 mV at 50 ns after their rise. VB then recovers through the diode of
``cascode_bias`` over microseconds. Table R4 gives the first step of a
burst against t_ped (run N1).

.. table:: Table R4: First step of a burst at ss_hot against t_ped

   ====== ======== =============== =============== =============== ===============
   t_ped  VB at    (1,0), 1.5 mV   (1,0), strobe   (0,0), 1.5 mV   (0,0), strobe
   (ns)   EQ (mV)  time (ns)       time (ns)       time (ns)       time (ns)
   ====== ======== =============== =============== =============== ===============
   25     92       22.13           27.80           18.82           26.27
   50     41       20.19           26.95           13.75           21.90
   100    51       19.37           26.31           13.57           21.37
   150    72       19.07           25.93           13.69           21.33
   200    91       18.83           25.59           13.71           21.23
   300    123      18.34           24.89           13.76           21.02
   400    149      17.84           24.18           13.81           20.81
   600    186      16.95           22.91           13.89           20.44
   1000   222      15.94           21.50           13.99           20.04
   2000   236      15.53           20.91           14.03           19.87
   4000   237      15.51           20.88           14.03           19.86
   ====== ======== =============== =============== =============== ===============

Table R5 gives the same steps with VB held at 236.9 mV by an ideal source
(run N1), which leaves only the settling of the bitlines.

.. table:: Table R5: First step of a burst with VB held, ss_hot

   ====== =============== =============== =============== ===============
   t_ped  (1,0), 1.5 mV   (1,0), strobe   (0,0), 1.5 mV   (0,0), strobe
   (ns)   time (ns)       time (ns)       time (ns)       time (ns)
   ====== =============== =============== =============== ===============
   25     25.69           29.03           26.16           29.28
   50     19.93           24.31           3.98            19.28
   100    15.60           20.92           13.97           19.83
   ====== =============== =============== =============== ===============

With VB held, the bitlines have settled after 100 ns, where the (1,0) step
takes 20.92 ns against 20.88 ns settled. With the bias cell, VB sets the
pace. At 4000 ns the burst step equals the settled step (0,0) to (1,0) to
within 0.01 ns, and at 2000 ns it is 0.03 ns slower. The first step of a
(0,0) burst is an equaliser pulse on a column already at (0,0), and at
long t_ped it takes 19.86 ns, which is slower than each settled step into
(0,0), by 0.24 ns against the step from (1,1) to (0,0).

The t_ped that makes the first step of a burst no slower than the slowest
reached settled step of Table R3 (23.13 ns) is 600 ns, set by the (1,0)
burst, while the (0,0) burst meets it from 50 ns. To match the settled
step (0,0) to (1,0) within 0.05 ns it takes 2000 ns, and no t_ped up to
4000 ns brings the (0,0) burst down to the 19.62 ns of (1,1) to (0,0). At 25 ns
both bursts are slower than every settled step, by 4.7 ns at (1,0).


9.5 Findings of revision 3
--------------------------

The findings of the study are the following.

* The wide-swing read-out settles every reached case at ss_hot within
  23.13 ns of the rise of EQ, and (16,0) to (0,0) in 13.90 ns.
* The ramp step to (16,16) does not reach 1.5 mV plus three sigma. The
  margin at full scale (4.46 mV) is less than three sigma of the column's
  mismatch at that state (3.66 mV) plus 1.5 mV. From the wide loads of
  run D2, R_L contributes about 38 % of the variance there.
* The first step of a burst needs t_ped of 600 ns at ss_hot to be no slower
  than the slowest settled step, because the cascode rows pull VB down
  when the bitlines leave idle. A stiffer bias or a pedestal held on
  between bursts would remove the wait, and neither was tried.

Other corners, the comparator in place of the 0.5 pF loads, and the
extracted read-out were not run. The burst decks were sampled at t_ped of
100 ns only, and their sigmas (0.459 mV and 0.417 mV, run T1) agree with the
settled decks of the same final states. The energy per decision was not
measured.


10 Runs
=======

10.1 Runs of revision 4
-----------------------

The figures of Sections 3 to 8 come from the runs in Table 8, made on the
schematics with the decks as they stand in ``bench/study/`` and the cells
of commit 200239d, from the project's root, each with its own ``--out``
folder. Every transient run was made
once, on the nominal column. The statistics of runs M1 and M2 were taken
with ``tclsh bench/study/decision_stats.tcl
build/signoff/study_M1/spec/decision_dc
build/signoff/study_M2/spec/decision_dc``.

.. table:: Table 8: Runs of revision 4

   === ====================================================================== =============
   Run Command                                                                Figures
   === ====================================================================== =============
   M1  ``signoff sim bench/study/decision_study.toml decision_dc --corner     Tables 2, 3
       tt,ss_hot,ff_cold,sf,fs --schematic --samples 0 -j 3 --out
       build/signoff/study_M1``
   M2  as M1 with ``--samples 20 -j 3 --out build/signoff/study_M2``          Tables 2, 3
   M3  ``signoff sim bench/study/decision_study.toml decision_dc --corner     Sections 3, 5
       ff_cold --at rsh_rppd=286 --schematic --samples 0 -j 3 --out
       build/signoff/study_M3``
   S1  ``signoff sim bench/study/decision_study.toml decision_16_16_to_0_0    Table 4
       decision_16_16_to_1_0 decision_0_0_to_1_0 decision_1_1_to_0_0
       decision_1_0_to_1_1 decision_8_7_to_8_8 decision_16_15_to_16_16
       decision_16_0_to_0_0 --corner ss_hot --schematic --samples 0 -j 3
       --out build/signoff/study_S1``
   W1  ``signoff sim bench/study/decision_study.toml decision_wake_1_0        Table 6
       decision_wake_0_0 --corner ss_hot --schematic --samples 0 --at
       twake=50n,100n,200n,300n,400n,600n,1000n -j 3 --out
       build/signoff/study_W1``
   H1  ``signoff sim bench/study/decision_study.toml decision_hand --corner   Table 5
       ss_hot --schematic --samples 0 -j 3 --out build/signoff/study_H1``
   H2  ``signoff sim bench/study/decision_study.toml decision_hand --corner   Table 5
       ff_cold --at rsh_rppd=286 --schematic --samples 0 -j 3 --out
       build/signoff/study_H2``
   === ====================================================================== =============

The run times of Table 7 come from the logs of these runs.

10.2 Runs of revision 3
-----------------------

The figures of Section 9 come from the runs in Table R6, all made at
ss_hot on the schematics with the decks of commit b4658d0, from the
project's root.

.. table:: Table R6: Runs of revision 3

   === ================================================================= =============
   Run Command                                                           Figures
   === ================================================================= =============
   D1  ``signoff sim bench/study/decision_study.toml decision_dc         Table R2
       --corner ss_hot --schematic --samples 20``, and ``--samples 0``
       for the nominal margins
   D2  as D1 with bench ``decision_dc_wide``                             Table R2
   T1  ``signoff sim bench/study/decision_study.toml BENCH --corner      Table R2
       ss_hot --schematic --samples 20`` for each settled deck and the
       burst decks at t_ped 100 ns
   N1  ``signoff sim bench/study/decision_study.toml BENCH --corner      Tables R3 to R5
       ss_hot --schematic --samples 0`` for every transient deck
   === ================================================================= =============

The decks of run N1 carry the strobe levels of Table R2, written into the
generator after run T1. The decks of run T1 were written with earlier
levels, which change no figure that T1 gives.
