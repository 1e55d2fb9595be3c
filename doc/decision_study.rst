=====================================
Decision time on a schematic column
=====================================

The decision time of the column is set by how fast VM - VR settles after
the equalising pulse, and the column is not built yet. This study puts
the parts that exist into one schematic deck at ss_hot and measures every
case of the mac_decision bench of the plan, including the first step of a
burst. It is a study and no row of the specification judges it. The
comparator is not in the deck, so the times below end at the comparator
inputs and its clock-to-DOUT delay comes on top.

The figures are cited by the names of the runs in Section 8. Every deck is
written by ``bench/study/decision_study.tcl``, and the decks, their bench
list and the study's configuration are committed in ``bench/study/``.


1 Column deck
=============

Each bitline holds the read ports of the array's schematic
(``netlist/cim_leaf.spice``) in the order of the drawn array, and each
feeds a ``readout_mirror`` whose output drives its own rppd R_L to VSS.
Table 1 lists the parts of the deck.

.. table:: Table 1: Parts of the column deck

   ========================= ===============================================
   Part                      Content
   ========================= ===============================================
   Compute bitline RBL       16 data rows, 4 pedestal rows on PED, 3 replica
                             rows held off (two half rows and one edge row)
                             and one edge row
   Reference bitline RBLR    16 reference rows, 4 pedestal rows on PED, the
                             half cell on HALF, two edge rows held off
   Read-out                  two ``readout_mirror`` schematics, VB from one
                             ``cascode_bias`` schematic
   Loads                     rppd W 1 um, L 51 um from VM and from VR to VSS,
                             0.5 pF on each for the comparator and wiring
   Bitline equaliser         NMOS W 8 um and PMOS W 16 um, L 0.13 um,
                             from RBL to RBLR
   Output equaliser          NMOS W 2 um and PMOS W 4 um, L 0.13 um,
                             from VM to VR
   EQ                        3 ns between the 50 % points, 100 ps edges;
                             EQB from an inverter of the kit's devices
   Word lines, PED, HALF     ideal sources with 100 ps edges at the rise
                             of EQ
   ========================= ===============================================

The only ideal elements are the supply, the control sources and the two
0.5 pF capacitors. Three decks of Section 6 also hold VB with an ideal
source at its settled value, to separate the settling of VB from that of
the bitlines. The decks use gear integration, because trapezoidal
integration makes the currents of the held capacitive nodes alternate
between time points.


2 Cases and measurement
=======================

A case is a step from one state (n, k) to another, with n compute rows and
k reference rows on. VM - VR must end positive when n > k and negative
otherwise, because the reference bitline carries half a unit more. The
settled cases start from the first state at DC and switch the word lines
at the rise of EQ. A burst case starts from an idle column, with PED, HALF
and every word line off, raises PED and HALF t_ped before the rise of EQ,
and raises the rows of the final state with EQ. Every step is measured
over 80 ns from the 50 % point of the rise of EQ.

Two times are taken from the last crossing of each level by the margin,
VM - VR with the sign of the right answer. The 1.5 mV time uses a level of
1.5 mV. The strobe time uses 1.5 mV plus three times the sigma of the
margin at the case's final state, the level at which the plan places the
strobe. A level that the nominal margin does not reach within the window
prints no time.


3 Mismatch at the final states
==============================

The sigma at each final state was taken from 20 mismatch samples of every
transient deck that ends in it (run T1), and the largest over those decks
sets the strobe level of Table 2. A DC deck of the same column (run D1)
serves as a second simulation, and a DC deck with loads of three times the
width and length (W 3 um, L 153 um, the same resistance) shows the part of
the sigma that comes from R_L (run D2).

.. table:: Table 2: Margin and its sigma at the final states, ss_hot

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
the transient decks of Table 3 agree with the DC margins within 0.07 mV.
The margin falls and its sigma grows with the number of rows on, because
the mirror compresses at full scale while the mismatch of every port and
of the mirror adds. At (16,16) the nominal margin of 4.46 mV lies below
its strobe level of 5.16 mV, and mean less three sigma is 0.80 mV, so row
dec_margin of the plan would be missed at ss_hot by this column. Loads of
nine times the area take the sigma at (16,16) to 0.995 mV and the strobe
level to 4.49 mV, still above the margin.


4 Settled steps
===============

Table 3 gives the settled cases at ss_hot on the nominal column (run N1).

.. table:: Table 3: Settled decision steps at ss_hot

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


5 Hand estimate
===============

The settling was compared once with a two-pole estimate for the case
(8,7) to (8,8). The bitline pole is the gate capacitance on RBL over the
transconductance of the eight input islands. Their 240 um2 of gate give
about 2.5 pF at 15.4 fF/um2 and two thirds in saturation, and 37 uA at
ss_hot with an assumed gm/ID of 9 /V give 0.33 mS, so the pole is near
7.9 ns. The output pole is R_L, about 15 kohm at ss_hot from the
half-unit margin of Table 2 (6.1 mV for about 0.4 uA), on the 0.5 pF and
about 0.1 pF of mirror output, so it is near 9.0 ns. These two poles reach
29 % of the final margin (1.5 mV) after 9.0 ns and 80 % (4.128 mV) after
25.1 ns, which with the 3 ns of EQ gives 12.0 ns and 28.1 ns against
11.32 ns and 23.13 ns simulated. The estimate lies within a quarter of the
simulation, on the slow side, and the gm/ID of 9 /V is assumed rather than
read from the simulation.


6 First step of a burst
=======================

In the idle column the mirrors carry no current, RBL and RBLR rise towards
VDD and the cascodes of both mirrors are fully on at zero current. When PED
and HALF rise, the bitlines fall to their operating point, and the channel
charge of the cascode rows, coupled to their common gate, pulls VB from
237 mV to 41 mV at 50 ns after their rise. VB then recovers through the diode of
``cascode_bias`` over microseconds. Table 4 gives the first step of a
burst against t_ped (run N1).

.. table:: Table 4: First step of a burst at ss_hot against t_ped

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

Table 5 gives the same steps with VB held at 236.9 mV by an ideal source
(run N1), which leaves only the settling of the bitlines.

.. table:: Table 5: First step of a burst with VB held, ss_hot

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
reached settled step of Table 3 (23.13 ns) is 600 ns, set by the (1,0)
burst, while the (0,0) burst meets it from 50 ns. To match the settled
step (0,0) to (1,0) within 0.05 ns it takes 2000 ns, and no t_ped up to
4000 ns brings the (0,0) burst down to the 19.62 ns of (1,1) to (0,0). At 25 ns
both bursts are slower than every settled step, by 4.7 ns at (1,0).


7 Findings and cases not run
============================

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


8 Runs
======

The figures above come from the runs in Table 6, all made at ss_hot on the
schematics with the decks as committed, from the project's root.

.. table:: Table 6: Runs

   === ================================================================= =============
   Run Command                                                           Figures
   === ================================================================= =============
   D1  ``signoff sim bench/study/decision_study.toml decision_dc         Table 2
       --corner ss_hot --schematic --samples 20``, and ``--samples 0``
       for the nominal margins
   D2  as D1 with bench ``decision_dc_wide``                             Table 2
   T1  ``signoff sim bench/study/decision_study.toml BENCH --corner      Table 2
       ss_hot --schematic --samples 20`` for each settled deck and the
       burst decks at t_ped 100 ns
   N1  ``signoff sim bench/study/decision_study.toml BENCH --corner      Tables 3 to 5
       ss_hot --schematic --samples 0`` for every transient deck
   === ================================================================= =============

The decks of run N1 carry the strobe levels of Table 2, written into the
generator after run T1. The decks of run T1 were written with earlier
levels, which change no figure that T1 gives.
