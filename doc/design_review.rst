========================
CIM column design review
========================

The CIM column decides each step of its conversion by comparing two nearly
equal bitline currents through matched read-out mirrors, matched load
resistors and a dynamic comparator (SG13G2 Matched Primitives and CIM Column:
Architecture, Section 1, cited below as the Architecture). The decision
therefore rests on the signal at ss_hot, on mismatch, on settling and on the
layout check of matched groups, and the faults recorded here lie in those
areas. No limit of the specification was eased to resolve any of them.


1 Review of revision 1
======================

Revision 1 of the plan was worked through concrete cases at the worst corner
before any design work, with real loads and parasitics, and its budgets were
recomputed. This was done by reading and hand calculation, and the signal
figures of fault 3 come from a nominal ngspice run of the read-out alone.
Every fault was shown with a failing case, and revision 2 of the plan carries
every fix. Table 1 lists the faults, their fixes and the tests that cover
them.

.. table:: Table 1: Faults of revision 1

   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | No. | Failing case                      | Severity | Fix in revision 2               | Covered by               |
   +=====+===================================+==========+=================================+==========================+
   | 1   | The pedestal and half rows had no | serious  | Every row other than the 16     | code_err in              |
   |     | write word line, so their latches |          | compute cells is a replica      | mac_transfer, where a    |
   |     | powered up in any state. A half   |          | cell, the bit cell with Q       | wrong replica moves      |
   |     | cell at 0 makes the reference k,  |          | strapped to VDD and WWL tied to | every code. margin_mv of |
   |     | which leaves (8, 8) to offset     |          | VSS, which holds no state.      | (0, 0) and (1, 0) in     |
   |     | alone, and unequal pedestals      |          |                                 | mac_margin. rw_errors.   |
   |     | shift every count by one.         |          |                                 |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 2   | A PMOS-input StrongARM resets     | serious  | A NOR set-reset latch follows   | Row comp_hold, DOUT      |
   |     | both outputs low. Behind a NAND   |          | the comparator and holds DOUT   | held through reset for   |
   |     | set-reset latch DOUT is then 1 in |          | through reset.                  | both answers. code_err.  |
   |     | every reset phase, the counter    |          |                                 |                          |
   |     | never sees its stopping 0, and n  |          |                                 |                          |
   |     | = 1 counts 16.                    |          |                                 |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 3   | The half-unit signal was taken as | serious  | Read-out mirror 4:1, drawn 8:2  | dec_margin (mac_margin,  |
   |     | 4 R_L I_u / 2. Bitline            |          | (c near 0.78), and V_FS of 0.8  | 20 samples at 5          |
   |     | compression passes only c = gm_d  |          | V at ff_cold, which gives about | corners), with the       |
   |     | / (gm_d + N g_cell), about 0.6    |          | 4.7 mV at ss_hot.               | margin compared once     |
   |     | with a 2:8 read-out, and R_L must |          |                                 | with the half-unit       |
   |     | be set at the self-consistent     |          |                                 | signal by hand.          |
   |     | ff_cold point. The ss_hot signal  |          |                                 |                          |
   |     | was 1.9 to 2.9 mV, not 4.7 mV     |          |                                 |                          |
   |     | (1.9 mV in the nominal run of the |          |                                 |                          |
   |     | read-out alone in Table 6 of the  |          |                                 |                          |
   |     | Architecture, Section 7.1).       |          |                                 |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 4   | The error budget did not close    | serious  | Binding rows dec_margin (mean   | mac_margin and           |
   |     | (three sigma of 0.6 units against |          | less three sigma at least 1.5   | comparator benches.      |
   |     | a 0.5-unit margin at ss_hot). It  |          | mV) and comp_offset (three      |                          |
   |     | left out latch offset and noise,  |          | sigma within 1.5 mV).           |                          |
   |     | and no row held the relative gain |          | Comparator sized for 0.5 mV     |                          |
   |     | of the two mirrors, so both could |          | sigma with latch and noise.     |                          |
   |     | pass gain_err at 1 % while codes  |          | Budget redone in millivolts at  |                          |
   |     | fail.                             |          | ss_hot.                         |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 5   | t_mac_dec measured only the       | serious  | The decision time ends when VM  | mac_decision, with one   |
   |     | comparator delay. With matched    |          | - VR keeps the right sign with  | strobe placed at the     |
   |     | time constants the sign of VM -   |          | the 1.5 mV margin, plus         | measured time as a       |
   |     | VR is right within a nanosecond,  |          | clock-to-DOUT at that           | second opinion.          |
   |     | so the row read about 3 ns        |          | overdrive. Every case starts    |                          |
   |     | whatever the settling. A falling  |          | from the opposite answer, and a |                          |
   |     | bitline and the ramp's reversal   |          | falling bitline and a reversal  |                          |
   |     | step were missing, (0, 0) had no  |          | are included. PED and HALF rise |                          |
   |     | RWL edge, and PED rose with RWL,  |          | one decision time before the    |                          |
   |     | so the mirrors started from       |          | first RWL edge and stay high.   |                          |
   |     | cut-off.                          |          | Section 2.1 raises the level    |                          |
   |     |                                   |          | further.                        |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 6   | The diode node was taken as 1 pF. | serious  | 8:2 read-out with 4 x 2 um      | t_mac_dec at ss_hot.     |
   |     | At 17.5 fF/um2 with 160 um2 of    |          | fingers, about 1.1 pF and 150   |                          |
   |     | gate it is 1.5 to 1.7 pF, and     |          | uA/V, tau near 7 ns at ss_hot.  |                          |
   |     | with gm near 84 uA/V at 2.5 units |          |                                 |                          |
   |     | tau is near 20 ns at ss_hot,      |          |                                 |                          |
   |     | which puts the decision near 55   |          |                                 |                          |
   |     | ns, over the 50 ns row.           |          |                                 |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 7   | code_err with 3 samples per       | serious  | code_err runs nominal at 5      | dec_margin and code_err. |
   |     | corner reads 0 in every sample of |          | corners. Mismatch is sampled on |                          |
   |     | a working column, and signoff     |          | the DC margin bench with the    |                          |
   |     | refuses a row whose samples all   |          | 3sigma statistic, and every     |                          |
   |     | agree. Three samples cannot show  |          | bench that prints a count       |                          |
   |     | a 4-sigma margin either.          |          | prints an analog figure beside  |                          |
   |     |                                   |          | it.                             |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 8   | The layout check exited non-zero  | serious  | The check prints violations = N | tcltest cases            |
   |     | on a violation, which signoff     |          | and exits 0 once it has         | (unlabelled transistor,  |
   |     | takes as a check that could not   |          | measured everything, non-zero   | label without            |
   |     | run, so the dummy fault would     |          | only when it cannot run. It     | transistor, garbled      |
   |     | count as uncaught. A matched      |          | compares each group with the    | layout). Fault           |
   |     | transistor drawn without labels   |          | transistors extracted in its    | mirror_1to4_no_dummies.  |
   |     | was invisible to it.              |          | area. It gates CI as make lde,  |                          |
   |     |                                   |          | and the fault is a command      |                          |
   |     |                                   |          | fault. Section 2.3 extends it.  |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 9   | The mis-sized finger was planned  | moderate | The patch narrows one island of | Fault                    |
   |     | on the compute-side mirror only,  |          | readout_mirror itself, in       | readout_finger_missized, |
   |     | while gain_err measures the       |          | layout and schematic.           | which must fail          |
   |     | shared readout_mirror cell, so    |          |                                 | gain_err.                |
   |     | the fault could not fail its row. |          |                                 |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 10  | The sign-off time did not close.  | serious  | Mismatch only on DC benches and | CI wall time of every    |
   |     | At about 25 ms per time point for |          | on the comparator. Column       | landing. A bench over    |
   |     | 700 PSP transistors the transient |          | transients once per corner.     | its share is shortened   |
   |     | benches alone came to about 130   |          | write_read on cim_column_trim   | in cases or window,      |
   |     | minutes on two cores. A probe of  |          | (4 data rows). The first column | never in corners or      |
   |     | 780 PSP transistors (Tool and kit |          | issue times one extracted run   | samples.                 |
   |     | observations, Section 2) measured |          | of each bench and rewrites the  |                          |
   |     | 15 s per 100 ns of switching and  |          | budget.                         |                          |
   |     | 0.2 s per DC point, which puts    |          |                                 |                          |
   |     | them near 15 minutes, so the      |          |                                 |                          |
   |     | fault is real but smaller.        |          |                                 |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 11  | Energy per decision came to 22 to | moderate | The 8:2 read-out cuts the       | Stretch rows e_dec and   |
   |     | 50 pJ with the 1:4 read-out       |          | output current by 16 (about 8   | area.                    |
   |     | against the 10 pJ goal, and the   |          | pJ at tt by estimate). Area     |                          |
   |     | area goal closed only narrowly.   |          | stays a stretch goal.           |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+

The 1:4 mirror of the requirements stays in the library as ``mirror_1to4``
(drawn 2:8), and the planted dummy fault is drawn on it.


2 Cases against revision 2
==========================

Four further cases were raised against revision 2 by reading the plan and the
specification, in the issue "Cases from a second review of the plan". The
column, the comparator and the layout check were not built then, so no
circuit simulation of them was possible, and none was run. Each case was
checked instead by the shortest means that serves: arithmetic on the budgets
of the architecture, a hand estimate, the definition of the check and a
numeric Monte Carlo. The arithmetic, the estimates and the Monte Carlo are
done by the Python scripts in ``tools/review/``, and the two-pole step of
Section 2.2 is simulated a second time by an ngspice deck. Section 2.5 lists
them with their commands and runs. Every case holds for the plan. Table 2
gives the check and the status of each case.

.. table:: Table 2: Cases against revision 2

   +-----+--------------------------------+----------------------------+------------+----------------------------+
   | No. | Case                           | Check                      | Holds      | Status                     |
   +=====+================================+============================+============+============================+
   | 1   | Decision time ends at a        | Error rate and single-pole | yes        | not built yet              |
   |     | nominal 1.5 mV, so the strobe  | settling, strobe_error.py  |            | (mac_decision bench,       |
   |     | leaves 1.4 sigma               | (run R1)                   |            | sequencer strobe)          |
   +-----+--------------------------------+----------------------------+------------+----------------------------+
   | 2   | Comparator offset measured     | Hand estimate of R_L C_in, | yes, as a  | built, the bench drives    |
   |     | without the source resistance  | input_pole.py and          | bench gap  | both inputs through R_L    |
   |     | of the column                  | two_pole.py (runs R2, R3   |            | (Section 4)                |
   |     |                                | and R5)                    |            |                            |
   +-----+--------------------------------+----------------------------+------------+----------------------------+
   | 3   | Layout check passes a group    | Reading of the definition  | yes        | built, the check compares  |
   |     | that has lost all its labels   | of the check, no program   |            | every cell with a list of  |
   |     |                                | run                        |            | its groups (Layout check   |
   |     |                                |                            |            | of matched groups, Section |
   |     |                                |                            |            | 4)                         |
   +-----+--------------------------------+----------------------------+------------+----------------------------+
   | 4   | Worst case taken within each   | Monte Carlo,               | yes        | not built yet (mac_margin  |
   |     | sample before the statistic    | margin_statistic.py (run   |            | bench)                     |
   |     |                                | R4)                        |            |                            |
   +-----+--------------------------------+----------------------------+------------+----------------------------+

2.1 Decision time and strobe placement
--------------------------------------

The plan ends the MAC-to-decision time when the nominal VM - VR keeps the
right sign with at least 1.5 mV, and the step period of a conversion is that
time at the slowest corner (Architecture, Sections 6.3 and 9.1). The 1.5 mV of
dec_margin is what remains after three sigma of read-out mismatch, not a
nominal level. At full scale at ss_hot the total sigma at the comparator is
1.09 mV (Architecture, Section 7.2), so a strobe at the nominal 1.5 mV point
leaves 1.38 sigma. The check strobe of ``mac_decision`` and the conversions of
``mac_transfer`` run without mismatch, so both pass all the same. The case
holds.

The error probability is the normal tail Q(V / 1.09 mV), computed by
``strobe_error.py`` (run R1). Table 3 gives it at three levels of the nominal
VM - VR at the strobe.

.. table:: Table 3: Wrong decisions against strobe level, ss_hot, full scale

   +----------------------------------------+-------------------+-----------------+
   | Nominal VM - VR at the strobe          | Distance in sigma | Wrong decisions |
   +========================================+===================+=================+
   | 1.50 mV, end of t_mac_dec in the plan  | 1.38              | 8.4e-2          |
   +----------------------------------------+-------------------+-----------------+
   | 4.41 mV, 1.5 mV plus 3 x 0.97 mV       | 4.05              | 2.6e-5          |
   +----------------------------------------+-------------------+-----------------+
   | 4.70 mV, fully settled                 | 4.31              | 8.1e-6          |
   +----------------------------------------+-------------------+-----------------+

The settling cost was estimated by the same run for the case (15, 15) to
(16, 15) at ss_hot, in which VM - VR swings from -4.7 mV to +4.7 mV, with the
single 7 ns pole of the Architecture, Section 7.3. The nominal difference
reaches 1.5 mV after 7.5 ns (1.08 tau) and 4.41 mV after 24.4 ns (3.48 tau),
so the rule below adds 16.8 ns to the step. The 7 ns is the diode time
constant at its smallest current, so the figure is an upper value for a step
at full scale. Note that Section 2.2 finds the input pole larger than the few
nanoseconds that the settling budget allows, which adds to this cost.

The decision time of a case ends where the nominal VM - VR reaches 1.5 mV plus
three sigma of read-out mismatch at that level, and the sequencer places its
strobe there. The sigma is the spread of the margin of the same case over the
``mac_margin`` samples at the same corner, because every final state of
``mac_decision`` is one of the ``mac_margin`` cases. At full scale at ss_hot
the level is 4.41 mV. It is lower at small n, where the mirror and resistor
terms of the budget scale with VM. The rule is carried by the ``mac_decision``
bench and the strobe delay of the sequencer, neither of which is built yet.


2.2 Comparator input through the load resistor
----------------------------------------------

The comparator bench of the plan drives the inputs with a slow differential
ramp and strobes once per nanosecond, so the inputs see ideal sources
(Architecture, Section 9.1). In the column each input is driven by R_L and the
mirror output. R_L is 0.8 V / (18 x 8 uA / 4) = 22.2 kohm (Architecture,
Section 5.3). A 40 um2 input gate per side at 17.5 fF/um2 holds 0.70 pF of
oxide, and two thirds of it in saturation. Table 4 gives the resulting time
constants and the part of a disturbance left after the 1 ns strobe spacing of
the bench and after a 30 ns step period. These figures, R_L and the gate
capacitance are computed by ``input_pole.py`` (run R2).

.. table:: Table 4: Comparator input pole through R_L

   +--------------------------------------+--------+---------+-----------------+------------------+
   | Gate capacitance taken               | C      | R_L C   | Left after 1 ns | Left after 30 ns |
   +======================================+========+=========+=================+==================+
   | whole oxide                          | 700 fF | 15.6 ns | 94 %            | 15 %             |
   +--------------------------------------+--------+---------+-----------------+------------------+
   | two thirds of the oxide (saturation) | 467 fF | 10.4 ns | 91 %            | 6 %              |
   +--------------------------------------+--------+---------+-----------------+------------------+

With a pole of 10 to 16 ns, charge that the pair kicks back onto VM and VR
when CLK rises stays on the inputs through the decision, and 6 to 15 % of it
is still there at the next strobe of a 30 ns step (the decision time estimated
in the Architecture, Section 7.3). A difference in kickback between the two
sides is an input offset that the planned bench cannot see, and the column
transients that would see it run without mismatch (Architecture, Section 7.6).
The size of the kickback depends on the pair and its tail, which are not
drawn, so the 2 mV error that the case puts forward (a 0.2 V push differing by
1 % between the sides, run R2) is neither confirmed nor ruled out. The case
holds as a gap of the bench.

The pair sits near threshold in the reset phase, where its gate capacitance is
lower, so Table 4 gives upper values for tracking between strobes. Section 7.3
of the Architecture allows a few nanoseconds for this pole. With both poles at
their upper values, the case of Section 2.1 reaches 4.41 mV after 47.0 ns with
the 10.4 ns input pole and after 63.5 ns with the 15.6 ns one, before the
clock-to-DOUT delay, against the 50 ns of t_mac_dec (two-pole step response,
``two_pole.py``, run R3). A transient of two buffered RC poles gives the same
times within 0.01 ns (run R5). This is an open risk of t_mac_dec at ss_hot
until the comparator is drawn. A smaller input pair shortens the pole but
raises the offset, so the pair must be sized against comp_offset and t_mac_dec
together.

The comparator bench drives each input through R_L and the output capacitance
of ``readout_mirror``, at the full-scale common mode of each corner, and
places its strobes at the step period of the column. The rule is carried by
``sense_comparator`` and ``bench/comparator.sp``, and Section 4 gives what
the built comparator showed.


2.3 Layout check without a list of expected groups
--------------------------------------------------

The layout check finds matched groups only from their group and role labels,
and it compares labels with extracted transistors only inside the area of a
group that it has found (Architecture, Section 4.5). A cell whose generator
drops every label of a group therefore presents no group, and the transistors
of that group are never measured. The check prints ``violations = 0`` and
exits 0, and ``make lde`` passes. Nothing in the plan states which groups a
cell must contain, and cells without matched groups (the drivers) are
legitimate, so the loss cannot be told from a correct cell. DRC and LVS pass
such a cell, extraction carries no stress data, and the planned tcltest cases
remove single labels only. This was checked by reading the definition of the
check against the case, and no program was run. The case holds.

A committed list gives the matched groups of every generated cell and the
member count of each group. Every generated cell has an entry, an empty one
where the cell has no matched group, and a cell without an entry stops the
check with a non-zero exit. The check reports a violation for every listed
group that it does not find and for every group whose member count differs
from the list. Its tcltest cases add a cell that has lost every label of a
listed group, and groups one member short and one member over. The rule is
carried by the layout check, which reads the list from
``signoff/lde_groups.tcl``, and by its tests list-lost, list-short and
list-over (Layout check of matched groups, Section 4).


2.4 Margin statistic
--------------------

``mac_margin`` reports in each sample the smallest signed margin over its
threshold cases, and dec_margin takes mean less three sigma of that figure
over 20 samples (Architecture, Sections 8 and 9.1). A relative gain error d of
the two mirrors adds to the margin of (16, 15) and takes from that of (15,
15), so the figure of a sample is S - abs(d), which is not normally
distributed. ``margin_statistic.py`` (run R4) draws d from a normal
generator seeded with 1 for each sigma, 10^6 draws, takes the lower of S + d
and S - d in every draw, and compares the mean less three standard deviations
of that figure with the same statistic of the single case S + d over the same
draws. Table 5 gives the results for S = 4.7 mV, at the 1.2 mV sigma of the
case and at the 0.97 mV read-out sigma of the budget (Architecture, Section
7.2).

.. table:: Table 5: Margin statistic, S = 4.7 mV, 10^6 draws

   +---------+--------------+--------------+----------------+----------------+
   | Sigma   | Worst of     | Worst of     | Worst of pair, | Single case,   |
   |         | pair, mean   | pair, std    | mean - 3 std   | mean - 3 std   |
   +=========+==============+==============+================+================+
   | 1.20 mV | 3.745        | 0.723        | 1.575          | 1.105          |
   +---------+--------------+--------------+----------------+----------------+
   | 0.97 mV | 3.928        | 0.585        | 2.174          | 1.794          |
   +---------+--------------+--------------+----------------+----------------+

The worst-of-pair figure has a mean of S - 0.80 sigma and a spread of 0.60
sigma, so its mean less three sigma is S - 2.60 sigma. These agree with the
folded normal distribution, whose mean is S - 0.798 sigma and whose spread is
0.603 sigma (S - 2.61 sigma for the statistic), which the same run prints. At
1.2 mV the statistic reads 1.575 mV and passes the 1.5 mV limit, while each
decision taken alone has 1.105 mV and fails. Before the rerun this paragraph
gave these two rounded to 1.58 mV and 1.10 mV, and they now follow Table 5.
The budget point of the plan passes both ways, but the row as planned passes
any read-out sigma up to 1.23 mV, while a single decision meets the limit
only up to 1.07 mV (run R4, from the closed form), so read-outs between the
two pass a row that each decision misses. The case holds.

``margin_mv`` is the signed margin of one fixed case per corner, the case
with the lowest margin in the nominal run at that corner, taken in every
sample of that corner. The other cases are printed as separate figures
named by their case. The rule is carried by the ``mac_margin`` bench, which
is not built yet.


2.5 Scripts and runs
--------------------

The figures of Sections 2.1, 2.2 and 2.4 were first computed by scratch
scripts that were not kept. The scripts of ``tools/review/`` were written
again from this section's text and take its values as their defaults, so
each run in Table 5a is the command alone, from the project's root. They
were rerun with Python 3.11.7 and NumPy 2.4.6, and every figure of the
section came out as printed before, apart from the two of Section 2.4 that
now follow Table 5. Only ``margin_statistic.py`` needs NumPy. The
inputs that the scripts take from the Architecture are the total sigma of
1.09 mV and the read-out sigma of 0.97 mV at full scale at ss_hot (Section
7.2), the 7 ns diode pole (Section 7.3), and V_FS, the unit current, the port
count and the mirror ratio behind R_L (Section 5.3).

.. table:: Table 5a: Runs of the cases against revision 2

   +-----+-----------------------------------------------+------------------------------------------+
   | Run | Command                                       | Figures                                  |
   +=====+===============================================+==========================================+
   | R1  | ``python3 tools/review/strobe_error.py``      | Table 3, and the times to 1.5 mV and     |
   |     |                                               | 4.41 mV on one 7 ns pole (Section 2.1)   |
   +-----+-----------------------------------------------+------------------------------------------+
   | R2  | ``python3 tools/review/input_pole.py``        | R_L, Table 4 and the 2 mV kickback error |
   |     |                                               | (Section 2.2)                            |
   +-----+-----------------------------------------------+------------------------------------------+
   | R3  | ``python3 tools/review/two_pole.py``          | 46.99 ns and 63.51 ns to 4.41 mV behind  |
   |     |                                               | the 10.4 ns and 15.6 ns input poles      |
   |     |                                               | (Section 2.2)                            |
   +-----+-----------------------------------------------+------------------------------------------+
   | R4  | ``python3 tools/review/margin_statistic.py``  | Table 5, the coefficients of the folded  |
   |     |                                               | normal and the sigma limits (Section     |
   |     |                                               | 2.4)                                     |
   +-----+-----------------------------------------------+------------------------------------------+
   | R5  | ``ngspice -b bench/review/two_pole.sp``       | 46.9943 ns and 63.5087 ns for the runs   |
   |     |                                               | of R3, and 37.2592 ns with two equal 7   |
   |     |                                               | ns poles (37.26 ns by the script)        |
   +-----+-----------------------------------------------+------------------------------------------+

The tests in ``tests/review.test``, run by ``make test``, hold each script to
the figures of this section at the precision printed here. They also compare
the single-pole times with tau ln(2S / (S - V)), the draws with the folded
normal, and the script's two-pole times with run R5. A level just below the
swing must be reached and one just past it must fail, the statistic must lie
on the right side of 1.5 mV at 0.005 mV either side of the single-case sigma
limit and 0.01 mV either side of the pair's, and garbled or missing values
must fail.


3 Review of the self-cascoded read-out mirror
=============================================

The change to Section 5.3 of the Architecture replaces the plain 4:1 read-out
mirror by a self-cascoded one (``netlist/readout_mirror.spice``). The mirror
row holds eight diode-side islands of W 4 um, L 4 um (M1, drain XD) and two
output islands (M2, drain YD). The cascode row holds sixteen diode-side
islands of W 12 um, L 0.6 um (M3, from XD to RBL) and four output islands
(M4, from YD to OUT). Every gate sits on RBL and every bulk on VDD. The change
was worked through the column's own conditions by simulation, with the runs
of Table 9, and the plain mirror of 8:2 islands of W 4 um, L 2 um was run
beside it in the same decks.

The column decks hold both bitlines. Each bitline carries 21 read ports, each
modelled as the read port of Section 5.1 of the Architecture (two
sg13_lv_nmos of W 0.40 um, L 4.00 um in series, the data gate on VDD), and
20 fF of wire. The reference half cell is two such ports in series. Each
mirror output drives an ideal 22.2 kohm R_L and 0.5 pF of comparator input.
The ports set their own current, so the unit current follows RBL, and at
full scale it comes to 8.4 uA at ff_cold, 4.7 uA at tt and 2.4 uA at ss_hot
(run D1). The transient decks use the extracted read-out mirror of run S1
(Magic, with wire resistance and coupling capacitance). The comparator is not
drawn, so every decision time below ends at its input and leaves out its
clock-to-DOUT delay, which can only add. The decks and the Python script that
wrote them (Python 3.11, ngspice-45, one thread a run) are scratch files in a
temporary folder and are not kept in the repository.

Two figures quoted with the change were checked first. The time constant of
the diode node at 2.5 units at ss_hot (5.75 uA, mirror alone) is 20.9 ns on
the schematic and 22.4 ns extracted, against 5.1 ns for the plain mirror
(run A1), so that figure holds. The worst gain error over 150 samples on the
extracted cell is 0.635 % (ss_hot, sample 11, run S1), not 0.67 %. The
premise of the change does not hold, because M1 is not saturated in any case
at any condition, and the gain figure is met only at the bench's fixed 5 uA
unit. Table 6 lists the faults found.

.. table:: Table 6: Faults of the self-cascoded read-out mirror

   +-----+----------------------------------------+----------+--------------------------------------+------------------------+
   | No. | Failing case                           | Severity | Fix proposed or reason for none      | Covered by             |
   +=====+========================================+==========+======================================+========================+
   | 1   | t_mac_dec is out of reach. In the case | serious  | Take the cascode gates off RBL and   | mac_decision, case     |
   |     | (16, 0) to (0, 0) VM - VR settles      |          | bring the diode node back near the   | (16, 0) to (0, 0),     |
   |     | below -1.5 mV only 73.8 ns after the   |          | plain mirror's 5 ns. On the          | t_dec_ns at 5 corners. |
   |     | RWL edge at ss_hot, 55.7 ns at tt and  |          | schematic at ss_hot, M1 and M2 at L  | Until it is built, the |
   |     | 53.8 ns at ss, -40 C, 1.08 V, before   |          | 2 um with the same cascode row still | decks of run T1.       |
   |     | any comparator delay (run T1,          |          | give 53.0 ns, and with an 8:2        |                        |
   |     | extracted mirror). The plain mirror    |          | cascode row 48.9 ns before the       |                        |
   |     | takes 44.1 ns at ss_hot. With only     |          | comparator delay (run D3), so the    |                        |
   |     | 0.05 pF on OUT the cascoded mirror     |          | cascode gate area on RBL must go,    |                        |
   |     | still takes 55.0 ns (run T2), so the   |          | for example to cascodes biased from  |                        |
   |     | diode node alone misses the 50 ns row. |          | a separate low-current bias. This    |                        |
   |     | The reversal (15, 15) to (16, 15)      |          | fix is proposed and not simulated.   |                        |
   |     | reaches +1.5 mV after 27.2 ns at       |          | The output pole R_L x 0.5 pF (11.1   |                        |
   |     | ss_hot, and the strobe level of        |          | ns) must be budgeted as well,        |                        |
   |     | Section 2.1 with the read-out sigma of |          | because it alone holds the plain     |                        |
   |     | Section 3.3 (1.5 mV + 3 x 0.71 mV,     |          | mirror at 44.1 ns (26.1 ns with 0.25 |                        |
   |     | about 3.7 mV) after 46.9 ns (run T1).  |          | pF, run T2).                         |                        |
   +-----+----------------------------------------+----------+--------------------------------------+------------------------+
   | 2   | gain_err is missed at the column's own | serious  | Drive readout_gain through 10 and 18 | gain_err with the      |
   |     | full scale at ff_cold. With 18 read    |          | read ports of the bit cell at each   | bench so changed. The  |
   |     | ports on RBL the bitline carries 151   |          | corner, so both cases sit on the     | crossing ff with wcs   |
   |     | uA (8.4 uA a unit at RBL = 0.365 V)    |          | column's own input and load line.    | resistors (Section 9.6 |
   |     | and VM reaches 0.828 V. M4 then leaves |          | Give the output its headroom back.   | of the Architecture).  |
   |     | saturation (V_SD 0.060 V against vdss  |          | At ff_cold VM must stay below VDD -  |                        |
   |     | 0.136 V) and the gain error is -1.31 % |          | V_SD(M2) - vdss(M4), about 0.75 V,   |                        |
   |     | (run D1). On the extracted cell with   |          | at 18.5 units. An R_L of 18.5 kohm   |                        |
   |     | an ideal input it is 0.50 % at 8.0 uA  |          | gives -0.25 % at ff_cold full scale  |                        |
   |     | a unit, 0.79 % at 8.2 uA and 1.27 % at |          | and 3.56 mV of half-unit signal at   |                        |
   |     | 8.4 uA (run S2), and the worst of 30   |          | ss_hot (run D2). The bench's ideal   |                        |
   |     | samples at 8.0 uA is 0.76 % (run S3).  |          | R_L leaves out the rppd corner, and  |                        |
   |     | The bench cannot see this, because it  |          | a wcs resistor raises VM further.    |                        |
   |     | holds the unit at 5 uA at every        |          |                                      |                        |
   |     | corner. That puts ff_cold full scale   |          |                                      |                        |
   |     | at VM = 0.50 V, and ss_hot full scale  |          |                                      |                        |
   |     | at 90 uA with RBL at 0.115 V, a state  |          |                                      |                        |
   |     | the column never reaches (run S1).     |          |                                      |                        |
   +-----+----------------------------------------+----------+--------------------------------------+------------------------+
   | 3   | The self-cascode lowers RBL. M1 runs   | moderate | Rewrite Sections 5.1 and 7.4 of the  | mac_margin at 5        |
   |     | 20 mV to 31 mV below its saturation    |          | Architecture with the figures of the | corners and its        |
   |     | voltage in every case at every         |          | mirror that fault 1 leads to, and    | crossing runs, with    |
   |     | condition (V_SD 0.387 V against vdss   |          | print RBL at full scale in           | RBL printed.           |
   |     | 0.418 V at tt full scale), and         |          | mac_margin. No row fails at the slow |                        |
   |     | V_SG(M3) exceeds V_T(M1) by 0.09 V to  |          | crossing itself, where the half-unit |                        |
   |     | 0.17 V at full scale. RBL is VDD -     |          | signal is 6.3 mV (run D1).           |                        |
   |     | V_SG(M1), and M1 is twice as long as   |          |                                      |                        |
   |     | the plain diode, so RBL at full scale  |          |                                      |                        |
   |     | falls from 0.425 V to 0.320 V at       |          |                                      |                        |
   |     | ss_hot and from 0.327 V to 0.234 V at  |          |                                      |                        |
   |     | ss, -40 C, 1.08 V (0.231 V on RBLR at  |          |                                      |                        |
   |     | 18.5 units), below the 0.3 V to 0.5 V  |          |                                      |                        |
   |     | of Section 5.1 (run D1).               |          |                                      |                        |
   +-----+----------------------------------------+----------+--------------------------------------+------------------------+
   | 4   | The bitline compression is worse than  | moderate | None needed for dec_margin now. The  | dec_margin             |
   |     | the 0.75 to 0.8 of Section 7.1. At     |          | cascoded mirror matches better       | (mac_margin, 20        |
   |     | full scale c is 0.655 at ss_hot, 0.606 |          | (Section 3.3), so the read-out sigma | samples at 5 corners). |
   |     | at tt and 0.568 at ff_cold, against    |          | comes to about 0.71 mV and the       |                        |
   |     | 0.796, 0.767 and 0.737 for the plain   |          | margin to 4.27 - 3 x 0.71 = 2.1 mV.  |                        |
   |     | mirror (run D1). A hand check at       |          | Sections 7.1 and 7.2 must carry the  |                        |
   |     | ss_hot gives g_d / (g_d + N g_cell) =  |          | new figures. The fix of fault 2      |                        |
   |     | 186 / (186 + 93) uA/V = 0.67 (runs A1  |          | lowers the signal to about 3.6 mV,   |                        |
   |     | and C1). The half-unit signal at       |          | which leaves about 1.8 mV.           |                        |
   |     | ss_hot full scale is 4.27 mV, against  |          |                                      |                        |
   |     | 6.28 mV for the plain mirror and the   |          |                                      |                        |
   |     | 4.7 mV design point.                   |          |                                      |                        |
   +-----+----------------------------------------+----------+--------------------------------------+------------------------+
   | 5   | The gain report describes the old      | minor    | Rewrite the report for the cell      | The report's           |
   |     | cell. ``doc/readout_gain.rst`` lists   |          | under sign-off, with the hand check  | comparison table.      |
   |     | the diode islands as W 4 um, L 2 um    |          | of the gain against the ratio of     |                        |
   |     | with drain RBL, and its hand           |          | drawn widths (Architecture, Section  |                        |
   |     | calculation is of the plain mirror's   |          | 9.1).                                |                        |
   |     | output conductance, so the cascoded    |          |                                      |                        |
   |     | gain figure has no hand check. Section |          |                                      |                        |
   |     | 5.3 of the Architecture still gives L  |          |                                      |                        |
   |     | 2.00 um and about 1.1 pF on the diode  |          |                                      |                        |
   |     | node.                                  |          |                                      |                        |
   +-----+----------------------------------------+----------+--------------------------------------+------------------------+


3.1 Figures of the column
-------------------------

Table 7 gives the full-scale state of the column with both mirrors. RBL and c
are those of the case (16, 15), the signal is the smallest of abs(VM - VR)
over (15, 15), (16, 15) and (16, 16), and the gain error is 4 I_out / I_in - 1
of the compute side at (16, 15), on the column's own load line.

.. table:: Table 7: Column at full scale, cascoded and plain mirror (run D1)

   +-------------------+-----------+----------+-----------+---------+-----------+----------+-----------+
   | Condition         | RBL,      | RBL,     | c,        | c,      | Signal,   | Signal,  | Gain      |
   |                   | cascoded  | plain    | cascoded  | plain   | cascoded  | plain    | error,    |
   |                   | (V)       | (V)      |           |         | (mV)      | (mV)     | cascoded  |
   |                   |           |          |           |         |           |          | (%)       |
   +===================+===========+==========+===========+=========+===========+==========+===========+
   | tt                | 0.333     | 0.453    | 0.606     | 0.767   | 7.84      | 12.05    | -0.06     |
   +-------------------+-----------+----------+-----------+---------+-----------+----------+-----------+
   | ss_hot            | 0.320     | 0.425    | 0.655     | 0.796   | 4.27      | 6.28     | +0.02     |
   +-------------------+-----------+----------+-----------+---------+-----------+----------+-----------+
   | ff_cold           | 0.365     | 0.509    | 0.568     | 0.737   | 9.45      | 8.55     | -1.31     |
   +-------------------+-----------+----------+-----------+---------+-----------+----------+-----------+
   | sf                | 0.356     | 0.481    | 0.631     | 0.800   | 8.26      | 12.40    | -0.06     |
   +-------------------+-----------+----------+-----------+---------+-----------+----------+-----------+
   | fs                | 0.313     | 0.428    | 0.587     | 0.739   | 7.46      | 11.70    | -0.06     |
   +-------------------+-----------+----------+-----------+---------+-----------+----------+-----------+
   | ss, -40 C, 1.08 V | 0.234     | 0.327    | 0.576     | 0.741   | 6.31      | 10.15    | -0.08     |
   +-------------------+-----------+----------+-----------+---------+-----------+----------+-----------+
   | ff, 125 C, 1.08 V | 0.364     | 0.482    | 0.653     | 0.798   | 5.57      | 8.20     | +0.01     |
   +-------------------+-----------+----------+-----------+---------+-----------+----------+-----------+


Table 8 gives the time from the 50 % point of the control edge until VM - VR
holds the right sign with 1.5 mV, from each prior state, with the extracted
cascoded mirror at four conditions and the plain mirror at ss_hot. In the
last case PED and HALF rise from the state without current (RBL at 0.954 V at
ss_hot) with every RWL low.

.. table:: Table 8: Time to 1.5 mV at the comparator input, ns (run T1)

   +---------------------------+---------+---------+---------+-------------------+----------+
   | Case                      | ss_hot  | tt      | ff_cold | ss, -40 C, 1.08 V | Plain,   |
   |                           |         |         |         |                   | ss_hot   |
   +===========================+=========+=========+=========+===================+==========+
   | (15, 15) to (16, 15)      | 27.2    | 19.3    | 19.2    | 19.4              | 15.5     |
   +---------------------------+---------+---------+---------+-------------------+----------+
   | (16, 15) to (16, 16)      | 27.3    | 19.4    | 19.9    | 19.4              | 15.6     |
   +---------------------------+---------+---------+---------+-------------------+----------+
   | (16, 0) to (0, 0)         | 73.8    | 55.7    | 48.6    | 53.8              | 44.1     |
   +---------------------------+---------+---------+---------+-------------------+----------+
   | (0, 0) to (1, 0)          | 37.3    | 25.2    | 19.9    | 24.4              | 17.2     |
   +---------------------------+---------+---------+---------+-------------------+----------+
   | (1, 0) to (0, 0)          | 36.1    | 24.3    | 18.9    | 23.3              | 16.7     |
   +---------------------------+---------+---------+---------+-------------------+----------+
   | PED and HALF rise, (0, 0) | 44.9    | 26.9    | 17.4    | 30.5              | 12.3     |
   +---------------------------+---------+---------+---------+-------------------+----------+


3.2 Disposition
---------------

Each fault of Table 6 was handled as Table 8a lists. The plain mirror cannot
meet gain_err (Read-out mirror gain, Sections 2.1 and 2.2) and the cascoded
mirror cannot meet t_mac_dec (Table 8), so the choice between them, or a
cascode biased apart from RBL, is left to the issue that builds the column,
where t_mac_dec is first measured. Until then the cascoded mirror stands,
because it meets the binding row of its own cell.

.. table:: Table 8a: Disposition of the faults of Table 6

   +-----+----------------------------------------------------------------------------+
   | No. | Disposition                                                                |
   +=====+============================================================================+
   | 1   | Open. Row t_mac_dec stays on the pending list with this case in its        |
   |     | reason. No fix was simulated in the project.                               |
   +-----+----------------------------------------------------------------------------+
   | 2   | Kept as the project's own stretch row gain_err_ports, whose bench          |
   |     | ``readout_gain_ports`` feeds each mirror from 10 and 18 read ports of the  |
   |     | bit cell at every corner. The sign-off run                                 |
   |     | ``signoff run signoff/cim_column.toml`` of 2026-12-25 printed it missed at |
   |     | 1.72 % (ff_cold sample 28), with 30 of 150 samples over 1.0 %, all at      |
   |     | ff_cold. The bench of row gain_err keeps the 5 uA unit that its issue      |
   |     | sets. R_L belongs to the column and was not changed.                       |
   +-----+----------------------------------------------------------------------------+
   | 3   | Open. The Architecture is not the project's to edit. The mac_margin bench  |
   |     | is to print RBL at full scale.                                             |
   +-----+----------------------------------------------------------------------------+
   | 4   | Open, for the dec_margin bench, which is not built yet.                    |
   +-----+----------------------------------------------------------------------------+
   | 5   | Mended. Read-out mirror gain now describes the cascoded cell, with a hand  |
   |     | calculation of its gain error from V(XD) - V(YD) and g_ds / I_d of M1 in   |
   |     | its Section 4.                                                             |
   +-----+----------------------------------------------------------------------------+


3.3 Checked and found sound
---------------------------

The matching of the two read-out mirrors is better than the budget. The gain
sigma of one mirror at full scale is 0.177 % at ss_hot with 2.3 uA units
(run S4), 0.118 % at ff_cold with 8 uA units (run S3) and 0.127 % to 0.156 %
at the five corners with 5 uA units (run S1), against 0.27 % in Section 7.2 of
the Architecture. Two mirrors at ss_hot then give 0.25 % of VM = 0.237 V, or
0.59 mV at the comparator against the 0.87 mV of the budget. With the cell
term scaled by c and VM (0.31 mV) and the resistor pair (0.24 mV), the
read-out sigma is about 0.71 mV. The worst gain error over 30 samples at
ss_hot with 2.3 uA units is 0.47 % (run S4).

Start-up from the state without current is sound. With PED, HALF and every
RWL low the mirror carries only leakage (RBL at 0.954 V, XD at 0.986 V at
ss_hot). When PED and HALF rise, the column reaches the (0, 0) answer with
1.5 mV after 44.9 ns at ss_hot (Table 8) and settles at the DC values of run
D1, so no state without current holds, and a pedestal lead of one decision
time covers it.

At the crossing ff, 125 C, 1.08 V the output stays saturated (M4 at V_SD
0.395 V against vdss 0.157 V at full scale), the gain error is +0.01 % and
RBL is 0.364 V (run D1). At mid-scale the gain error on the column's own
load line stays within 0.1 % at every condition of Table 7 (run D1).


3.4 Runs
--------

The figures of this section come from the runs in Table 9. The signoff runs
were made from the project's root with OMP_NUM_THREADS=1 and wrote into a
scratch folder. The ngspice runs used the kit's ``cornerMOSlv.lib`` sections
named by each condition, beside a copy of the kit's ``.spiceinit``, with
PDK=ihp-sg13g2.

.. table:: Table 9: Runs of the review of the self-cascoded mirror

   +------+----------------------------------------------+------------------------------------------+
   | Run  | Command or deck                              | Conditions                               |
   +======+==============================================+==========================================+
   | S1   | ``signoff sim signoff/cim_column.toml        | Extracted cell, 5 corners, 30 samples    |
   |      | readout_gain --samples 30 -j 4``             | each, 5 uA unit                          |
   +------+----------------------------------------------+------------------------------------------+
   | S2   | ``signoff sim ... --corner ff_cold --samples | Extracted cell, unit current swept at    |
   |      | 0 --at unit=7.5u,7.8u,8u,8.2u,8.4u``         | ff_cold                                  |
   +------+----------------------------------------------+------------------------------------------+
   | S3   | ``signoff sim ... --corner ff_cold --samples | Extracted cell, 30 samples at ff_cold, 8 |
   |      | 30 -j 4 --at unit=8u``                       | uA unit                                  |
   +------+----------------------------------------------+------------------------------------------+
   | S4   | ``signoff sim ... --corner ss_hot --samples  | Extracted cell, 30 samples at ss_hot,    |
   |      | 30 -j 4 --at unit=2.3u``                     | 2.3 uA unit                              |
   +------+----------------------------------------------+------------------------------------------+
   | A1   | ngspice AC, mirror alone at ss_hot           | 5.75 uA and 41.4 uA into RBL, 22.2 kohm  |
   |      |                                              | and 0.5 pF on OUT, corner of the         |
   |      |                                              | impedance at RBL. Schematic, extracted   |
   |      |                                              | and plain mirror                         |
   +------+----------------------------------------------+------------------------------------------+
   | C1   | ngspice DC, one read port                    | RBL swept from 0.1 V to 0.8 V at the 5   |
   |      |                                              | corners and both crossings               |
   +------+----------------------------------------------+------------------------------------------+
   | D1   | ngspice DC, both bitlines                    | Cases (0, 0), (1, 0), (8, 8), (9, 8),    |
   |      |                                              | (15, 15), (16, 15), (16, 16) at the 5    |
   |      |                                              | corners and the crossings ss, -40 C,     |
   |      |                                              | 1.08 V and ff, 125 C, 1.08 V. Schematic  |
   |      |                                              | and plain mirror, with the operating     |
   |      |                                              | points of M1 to M4. c from a 50 nA step  |
   |      |                                              | into RBL                                 |
   +------+----------------------------------------------+------------------------------------------+
   | D2   | ngspice DC, as D1                            | R_L of 18.5 kohm and 20 kohm at ff_cold  |
   |      |                                              | and ss_hot                               |
   +------+----------------------------------------------+------------------------------------------+
   | D3   | ngspice DC, AC and transient, as D1, A1 and  | M1 and M2 at L 2 um with the 16:4 and    |
   |      | T1                                           | with an 8:2 cascode row. DC at tt,       |
   |      |                                              | ss_hot, ff_cold and ss, -40 C, 1.08 V.   |
   |      |                                              | AC and the case (16, 0) to (0, 0) at     |
   |      |                                              | ss_hot                                   |
   +------+----------------------------------------------+------------------------------------------+
   | T1   | ngspice transient, both bitlines             | Cases of Table 8, RWL edges of 0.2 ns,   |
   |      |                                              | 0.05 ns step, 400 ns. Extracted,         |
   |      |                                              | schematic and plain mirror at tt,        |
   |      |                                              | ss_hot, ff_cold and ss, -40 C, 1.08 V    |
   +------+----------------------------------------------+------------------------------------------+
   | T2   | ngspice transient, as T1                     | Case (16, 0) to (0, 0) at ss_hot with    |
   |      |                                              | 0.25 pF and 0.05 pF on OUT               |
   +------+----------------------------------------------+------------------------------------------+


4 Review of the sense comparator
================================

``sense_comparator`` and its offset bench were built against the rule of
Section 2.2 (Sense comparator, the project's datasheet ``doc/comparator.rst``,
cited below as the datasheet). Driving the inputs through R_L exposed
faults that ideal sources hide, and Table 10 lists them with their fixes
and the tests or runs that cover them. Each was found in a run of the cell
or of a schematic variant, and the variants are not kept in the repository.

.. table:: Table 10: Faults found in the sense comparator

   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | No. | Failing case                      | Severity | Fix or reason for none          | Covered by               |
   +=====+===================================+==========+=================================+==========================+
   | 1   | In an earlier layout the pair's   | serious  | A VDD rail at each end of the   | comp_offset (run S5 of   |
   |     | VDD rail lay beside INN only, 5.2 |          | pair's bundle, and a keeper XK  | the datasheet), study    |
   |     | fF more than INP. Behind R_L the  |          | that holds the pair on through  | deck comparator_skew     |
   |     | tail edge kicks both inputs, and  |          | reset and cuts the step of the  | (run K1), generator      |
   |     | the extracted cell read -3.3 mV   |          | tail node. The same 5.2 fF now  | tests of the rail order. |
   |     | nominal against -0.4 mV with      |          | moves the offset by 0.36 to     |                          |
   |     | ideal sources.                    |          | 0.58 mV.                        |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 2   | With W 1 um reset switches X, Y,  | serious  | NMOS switches of W 4 um, which  | reversals and            |
   |     | P and Q were still settling when  |          | settle within the pulse.        | hold_failures of the     |
   |     | the 3 ns equaliser opened, so     |          |                                 | offset bench, printed in |
   |     | each decision pushed the next one |          |                                 | every run.               |
   |     | the other way. At ss_hot the      |          |                                 |                          |
   |     | decisions alternated over 50      |          |                                 |                          |
   |     | strobes of a ramp.                |          |                                 |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 3   | The outermost islands of device A | moderate | The outermost device islands    | Generator test of the    |
   |     | faced the dummies, so P took 1.4  |          | face their neighbours of B, so  | nets across each drain   |
   |     | fF more from VDD and 1.5 fF less  |          | each drain sees the other once  | gap.                     |
   |     | from the tail than Q.             |          | and the tail elsewhere.         |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 4   | QN and QL, which reach X and Y    | serious  | Rail and track orders of the    | tools/cap_balance.tcl on |
   |     | through the NOR gates, differed   |          | switch rows and the channel     | the extracted cell (run  |
   |     | by 8 fF, mostly to the clocks.    |          | rearranged, now within 0.35 fF. | B1 of the datasheet).    |
   |     | The same differences added to the |          |                                 |                          |
   |     | schematic moved the offset by     |          |                                 |                          |
   |     | -0.5 mV at tt.                    |          |                                 |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 5   | At ss_hot the sigma through R_L   | serious  | None yet. The excess points to  | comp_offset, open in     |
   |     | is 0.60 mV against 0.44 mV with   |          | the drains feeding back through |                          |
   |     | ideal sources, and comp_offset is |          | the pair's gate-drain           | signoff/pending.         |
   |     | missed (2.03 mV, and 1.506 mV at  |          | capacitance. Neutralising       |                          |
   |     | fs).                              |          | capacitors, a cascode or a      |                          |
   |     |                                   |          | preamplifier are the levers     |                          |
   |     |                                   |          | (datasheet, Section 5.3).       |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 6   | A change of decision leaves up to | moderate | None in the comparator. The     | Study deck               |
   |     | about 0.4 mV in the read-out      |          | column benches must carry it,   | comparator_mirror (run   |
   |     | mirror for the next step at       |          | and only the first step after a | M1 of the datasheet),    |
   |     | ss_hot.                           |          | conversion follows a change.    | mac_transfer once built. |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+
   | 7   | One strobe per nanosecond, as the | moderate | The bench steps at 32 ns with   | Offset bench.            |
   |     | plan asks, is shorter than the    |          | the column's equaliser pulse,   |                          |
   |     | clock-to-DOUT delay (3.6 to 7.7   |          | CLK rising 16 ns into the step. |                          |
   |     | ns) and than the input pole (near |          |                                 |                          |
   |     | 20 ns), so it would measure the   |          |                                 |                          |
   |     | bench.                            |          |                                 |                          |
   +-----+-----------------------------------+----------+---------------------------------+--------------------------+

The input pole of Section 2.2 remains. The pair holds about 0.8 pF of gate
per side, so R_L C is near 17 ns at ss_hot, and it was not simulated with
the column.

5 Review of revision 3
======================

Revision 3 of the plan replaced the read-out after the landed
self-cascoded mirror was measured (Section 3), with a wide-swing cascoded
mirror, a shared cascode bias and P = 4 pedestal rows. A review of that
revision worked cases at ss_hot and recomputed its budgets, and Table 11
gives its findings in the project's terms with the fix and the test or run
that covers each. The wide-swing read-out, its cascode bias and the gain
bench at the column's own currents carry the fix of item 13, and the
decision-time study of the schematic column measures item 12.

.. table:: Table 11: Faults of revision 3

   +-----+-------------------------------------+----------+---------------------------------+------------------------------+
   | No. | Failing case                        | Severity | Fix                             | Covered by                   |
   +=====+=====================================+==========+=================================+==============================+
   | 12  | The first step of a burst started   | serious  | PED and HALF lead the first EQ  | Decision time on a schematic |
   |     | from bitlines that were still       |          | pulse by t_ped, held by the     | column, run N1. The (1,0)    |
   |     | settling. With PED and HALF one     |          | sequencer as a count of cycles, | burst at ss_hot needs t_ped  |
   |     | decision time (25 ns) ahead of a    |          | and the decision bench gains    | of 600 ns to be no slower    |
   |     | (1,0) step at ss_hot, RBL and RBLR  |          | the first step of a burst       | than the slowest settled     |
   |     | were still about 0.1 V above their  |          | before (1,0) and before (0,0).  | step, because VB dips to     |
   |     | settled values, and VM - VR read    |          |                                 | 41 mV. mac_decision once     |
   |     | -0.27 mV where a settled column     |          |                                 | built.                       |
   |     | had 1.5 mV.                         |          |                                 |                              |
   +-----+-------------------------------------+----------+---------------------------------+------------------------------+
   | 13  | R_L sized with bcs resistors at     | serious  | R_L sized at that crossing for  | readout_gain at the          |
   |     | ff_cold left VM at 0.95 V at the    |          | VM of at most 0.8 V (rppd W 1   | crossing (Read-out mirror    |
   |     | crossing of ff, -40 C and 1.32 V    |          | um, L 51 um), which lowers the  | gain, run G3: VM 0.797 V,    |
   |     | with wcs resistors, where the       |          | ss_hot signal by about a sixth. | error -0.17 %); the          |
   |     | full-scale gain error reached       |          |                                 | crossing runs, still         |
   |     | -2.9 % and -3.6 %.                  |          |                                 | pending.                     |
   +-----+-------------------------------------+----------+---------------------------------+------------------------------+
   | 14  | mac_margin left out the final       | moderate | mac_margin runs every final     | mac_margin, not built yet    |
   |     | states (16,16) and (1,1), although  |          | state of mac_decision, and      | (row dec_margin pending).    |
   |     | (16,16) had the lowest margin in    |          | margin_mv takes the lowest      |                              |
   |     | the study, and the strobe rule      |          | nominal among them.             |                              |
   |     | needs a sigma at every final state. |          |                                 |                              |
   +-----+-------------------------------------+----------+---------------------------------+------------------------------+
   | 15  | The energy budget was low. The      | moderate | Budget restated, e_dec expected | Stretch row e_dec in         |
   |     | read-out draws about 308 uA at tt   |          | to be missed and reported as    | mac_decision, not built      |
   |     | full scale, so a decision costs     |          | measured.                       | yet.                         |
   |     | about 10 pJ at tt and 20 pJ at      |          |                                 |                              |
   |     | ff_cold before the comparator,      |          |                                 |                              |
   |     | against the 10 pJ goal.             |          |                                 |                              |
   +-----+-------------------------------------+----------+---------------------------------+------------------------------+

No limit of the specification was eased for any of them.


6 Review of revision 4
======================

Revision 4 of the plan closes the decision budget at ss_hot after the
project's own study of the revision-3 column showed it open. Its review
recorded items 16 to 25, and Table 12 gives those that the read-out carries,
items 16, 18, 20, 21 and 24, with the fix as built and the test or run that
covers each. Items 17, 19, 22, 23 and 25 concern the comparator's
preamplifier, the comparator in the column and the column's idle current.
Items 17, 19 and 25 are carried by the comparator of revision 5 (Section
7), and items 22 and 23 by the column work that follows.

.. table:: Table 12: Faults of revision 4 carried by the read-out

   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | No.   | Failing case                          | Severity   | Fix                               | Covered by                     |
   +=======+=======================================+============+===================================+================================+
   | 16    | The read-out budget did not close. At | serious    | Read-out 2:1 drawn 8:4 and the    | Decision time on a schematic   |
   |       | (16,16) at ss_hot the schematic       |            | cell load_pair, two rppd loads of | column, runs M1 and M2: at     |
   |       | column of revision 3 gave 4.46 mV     |            | W 4.2 um and 2 x 52 um each in    | ss_hot (16,16) 4.372 mV        |
   |       | nominal and 1.22 mV sigma over 20     |            | one row D A B B A D, sized at the | nominal, 0.728 mV sigma, mean  |
   |       | samples, a mean less three sigma of   |            | crossing of ff, -40 C, 1.32 V and | less three sigma 2.227 mV, and |
   |       | 0.80 mV against 1.5 mV, and the       |            | wcs resistors.                    | at least 4.14 mV at the other  |
   |       | strobe level of that state was never  |            |                                   | corners; run M3: VR 0.798 V at |
   |       | reached.                              |            |                                   | (16,16) at the crossing. Row   |
   |       |                                       |            |                                   | dec_margin on the extracted    |
   |       |                                       |            |                                   | column once it is built        |
   |       |                                       |            |                                   | (pending).                     |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 18    | The first step of a burst needed a    | serious    | PED and HALF stay high while the  | Decision time on a schematic   |
   |       | lead of 600 ns at ss_hot, because the |            | column is in use, and the first   | column, run W1: the (1,0) step |
   |       | cascode rows pulled VB from 237 mV to |            | EQ pulse comes t_wake after PED   | after t_wake of 300 ns is      |
   |       | 41 mV when the bitlines left idle and |            | rises.                            | 0.018 ns slower than the       |
   |       | VB recovered over microseconds.       |            |                                   | slowest settled step (19.85    |
   |       |                                       |            |                                   | ns), 0.21 ns at 200 ns; the    |
   |       |                                       |            |                                   | (0,0) step is no slower from   |
   |       |                                       |            |                                   | 100 ns. The mac_decision case  |
   |       |                                       |            |                                   | once the column is built (row  |
   |       |                                       |            |                                   | t_mac_dec pending).            |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 20    | A 2 us wake case of the column took   | serious    | cascode_bias at ten times its     | Read-out mirror gain, Table 2  |
   |       | 146 s of one thread, too long for CI  |            | current: diode W 10 um, L 8 um    | (run B1); run W1: VB dips from |
   |       | at five corners.                      |            | over 78 squares of rppd (about 20 | 225.2 mV to 124.3 mV and is    |
   |       |                                       |            | kohm), 9.8 uA at ss_hot. t_wake   | back at 224.7 mV after 300 ns; |
   |       |                                       |            | of 300 ns.                        | a 300 ns wake deck takes about |
   |       |                                       |            |                                   | 40 s of one thread. CI wall    |
   |       |                                       |            |                                   | time in each closing note.     |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 21    | The layout check knew only gates, so  | serious    | Resistor groups in the check:     | tcltest cases lde_res_* one 5  |
   |       | labels on the segments of load_pair   |            | every labelled segment on an      | nm step past each limit in     |
   |       | would each be a label without a       |            | extracted rppd, equal W and L     | both orders, a missing dummy   |
   |       | transistor and make lde would fail on |            | across the group                  | at each end and a label off a  |
   |       | a correct layout.                     |            | (resistor_size_spread_max), equal | resistor; make lde on          |
   |       |                                       |            | spacing on both sides, a dummy    | load_pair (Layout check of     |
   |       |                                       |            | segment at each end.              | matched groups, run L3: W      |
   |       |                                       |            |                                   | 4.200 um, L 52.000 um, spacing |
   |       |                                       |            |                                   | 0.500 um, no violation).       |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 24    | At 8:4, narrowing one of four output  | minor      | The patch is regenerated for the  | Fault readout_finger_missized: |
   |       | islands by 0.5 um shifts the gain by  |            | 8:4 row, narrows output island    | nominal -1.485 % extracted,    |
   |       | 1/64 (-1.56 %), while the fault's     |            | XB1, and its first lines and the  | and 150 of 150 samples outside |
   |       | text said 1/32.                       |            | datasheet give 1/64.              | the 1.0 % of gain_err, from    |
   |       |                                       |            |                                   | 1.259 % to 2.122 % (Read-out   |
   |       |                                       |            |                                   | mirror gain, run F2).          |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+

No limit of the specification was eased for any of them.


7 Review of revision 5
======================

Revision 5 of the plan re-sized the comparator for the decision time and
restated the CI budget from measured costs. Its reviews recorded the
comparator's own findings, items 17, 19, 25, 28 and 31 to 35, and the
comparator's part of item 20, and Table 13 gives them with the fix as
built in ``sense_comparator`` revision 5 and the test or run that covers
each. Runs G1, H1, O1, P1, P2, Q1 to Q3 and X1 are those of the comparator's
study on the schematic (Sense comparator, Sections 6 to 8), and runs S8,
T1 and X2 are extracted runs of its datasheet. Every run is listed in
the datasheet's Section 11.

.. table:: Table 13: Faults carried by the comparator of revision 5

   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | No.   | Failing case                          | Severity   | Fix                               | Covered by                     |
   +=======+=======================================+============+===================================+================================+
   | 17    | The StrongARM alone behind R_L missed | serious    | A PMOS preamplifier ahead of the  | Row comp_offset on the         |
   |       | comp_offset at ss_hot, +2.08 mV for   |            | StrongARM, whose pair is two      | extracted cell at five corners |
   |       | the mean plus three sigma, because    |            | islands per side with no keeper.  | and both common modes (run     |
   |       | its drains fed back onto the inputs   |            |                                   | S8): bounds within -0.728 mV   |
   |       | through about 67 fF of gate-drain     |            |                                   | and +0.763 mV, least room 0.74 |
   |       | capacitance.                          |            |                                   | mV at fs.                      |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 19    | A PMOS preamplifier with rppd loads   | serious    | Split loads: four NMOS current    | Run G1: gain 7.05 to 7.37 over |
   |       | to VSS lost its gain at the (0,0)     |            | sources per side from a replica   | the ss_hot range, 9.18 to      |
   |       | common mode of ff, 125 C, 1.08 V,     |            | of one tail unit, and rppd loads  | 10.05 at tt, 9.9 to 12.6 at    |
   |       | where VM is near 0.05 V and the pair  |            | of W 2 um, L 100 um that carry    | ff_cold, 3.64 at 0.05 V at ff, |
   |       | left saturation (gain 0.35).          |            | the rest. The pair's n-well stays | 125 C, 1.08 V. comp_offset at  |
   |       |                                       |            | on VDD.                           | the (0,0) and (16,16) common   |
   |       |                                       |            |                                   | modes (run S8); the crossing,  |
   |       |                                       |            |                                   | runs X1 and X2.                |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 20    | One sample of the comparator bench    | serious    | The ramp is replaced by a         | Run T1: 8.3 s of one thread    |
   |       | with the preamplifier took 19.6 s of  |            | bisection of two-strobe trials at | per extracted sample with both |
   |       | one thread, 17 minutes on two cores   |            | each common mode.                 | common modes on a quiet        |
   |       | for its 105 runs.                     |            |                                   | machine, 9.1 s to 11.0 s with  |
   |       |                                       |            |                                   | other work on the host,        |
   |       |                                       |            |                                   | against 31 s to 35 s for one   |
   |       |                                       |            |                                   | common mode of the ramp.       |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 25    | rppd loads of L 90 um alone (gain     | serious    | The split loads of item 19 and    | Run O1: sigma 0.297 mV and     |
   |       | 3.85 at ss_hot) with four StrongARM   |            | cross-coupled MIM capacitors, 8.2 | bounds -0.79 / +1.00 mV at the |
   |       | islands per side gave bounds of -1.75 |            | um square, from each input to the | (0,0) common mode at ss_hot,   |
   |       | mV and -1.80 mV at ss_hot through the |            | opposite output.                  | schematic; run S8 extracted.   |
   |       | read-out.                             |            |                                   |                                |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 28    | A ramp over 3 mV at 0.15 mV per       | serious    | Bisection of about seven trials   | Run T1 and the CI wall time of |
   |       | strobe needs 41 strobes per common    |            | per common mode, each a           | the closing note.              |
   |       | mode, about 33 s per sample and 29    |            | transient of two strobes from the |                                |
   |       | minutes of CI.                        |            | operating point.                  |                                |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 31    | The revision-4 comparator (six PMOS   | serious    | MIM neutralisation, a tail of 18  | Run Q1: VM - VR at 25.20 ns,   |
   |       | neutralising devices per side, tail   |            | islands and loads of L 100 um.    | the referred output at 33.15   |
   |       | of 12 islands, loads of L 150 um)     |            |                                   | ns for (16,15) to (16,16) and  |
   |       | left about 49 ns of decision time at  |            |                                   | 30.40 ns for (0,0) to (1,0),   |
   |       | ss_hot before extraction.             |            |                                   | 43.22 ns for revision 4; run   |
   |       |                                       |            |                                   | Q2: clock-to-DOUT 5.95 ns.     |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 32    | A StrongARM alone would save the      | serious    | The preamplifier stays.           | Run O1: bounds -1.95 / +2.72   |
   |       | preamplifier's delay, but it misses   |            |                                   | mV at (0,0) and -1.47 / +2.00  |
   |       | comp_offset at the (0,0) common mode. |            |                                   | mV at (16,16) at ss_hot for    |
   |       |                                       |            |                                   | the StrongARM with 5.5 um MIM  |
   |       |                                       |            |                                   | neutralisation, schematic.     |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 33    | Timing VM - VR reads about 7 ns early | serious    | The decision time is taken on the | Run Q1, whose decks divide the |
   |       | because the preamplifier lags.        |            | preamplifier's output divided by  | output by the gain of a DC     |
   |       |                                       |            | its gain from a DC operating      | operating point at the final   |
   |       |                                       |            | point at the final state.         | state: lag 7.96 ns and 6.08    |
   |       |                                       |            |                                   | ns. mac_decision once built.   |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 34    | With PED cutting the whole bias, the  | serious    | PED cuts only the tail (XPS joins | Run Q3: 10.4 uA at tt with PED |
   |       | gates of the NMOS loads would charge  |            | TG to BP while PED is high, XPU   | low; the wake case of          |
   |       | from one tail unit for about 1 us,    |            | pulls TG to VDD while it is low); | mac_decision's long form, and  |
   |       | longer than t_wake.                   |            | the bias diode and both replicas  | mac_transfer and write_read    |
   |       |                                       |            | stay on.                          | from an idle column, once      |
   |       |                                       |            |                                   | built.                         |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+
   | 35    | The output common mode left the pair  | serious    | Four load islands kept; the fifth | Runs X1 (schematic) and X2     |
   |       | about 0.11 V of source-drain voltage  |            | is the fallback.                  | (extracted): at the (0,0)      |
   |       | at 0.05 V at ff, 125 C, 1.08 V, with  |            |                                   | common mode of 0.071 V and a   |
   |       | a gain near 3.                        |            |                                   | gain of 4.75, bounds -0.883 mV |
   |       |                                       |            |                                   | and +0.815 mV over 20          |
   |       |                                       |            |                                   | extracted samples.             |
   +-------+---------------------------------------+------------+-----------------------------------+--------------------------------+

No limit of the specification was eased for any of them.
