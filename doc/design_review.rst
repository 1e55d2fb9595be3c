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
   | 2   | A PMOS-input StrongARM resets     | serious  | A NOR set-reset latch follows   | Comparator bench, DOUT   |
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
column, the comparator and the layout check are not built yet, so no circuit
simulation of them is possible now, and none was run. Each case was checked
instead by the shortest means that serves: arithmetic on the budgets of the
architecture, a hand estimate, the definition of the check and a numeric Monte
Carlo. The scratch Python scripts named below were run with Python 3.11 and
numpy 2.4.6 and are not kept in the repository. Every case holds for the plan.
Table 2 gives the check and the status of each case.

.. table:: Table 2: Cases against revision 2

   +-----+--------------------------------+----------------------------+------------+----------------------------+
   | No. | Case                           | Check                      | Holds      | Status                     |
   +=====+================================+============================+============+============================+
   | 1   | Decision time ends at a        | Error rate and single-pole | yes        | not built yet              |
   |     | nominal 1.5 mV, so the strobe  | settling, case1_strobe.py  |            | (mac_decision bench,       |
   |     | leaves 1.4 sigma               |                            |            | sequencer strobe)          |
   +-----+--------------------------------+----------------------------+------------+----------------------------+
   | 2   | Comparator offset measured     | Hand estimate of R_L C_in, | yes, as a  | not built yet              |
   |     | without the source resistance  | case2_input_pole.py        | bench gap  | (sense_comparator and its  |
   |     | of the column                  |                            |            | bench)                     |
   +-----+--------------------------------+----------------------------+------------+----------------------------+
   | 3   | Layout check passes a group    | Reading of the definition  | yes        | not built yet (layout      |
   |     | that has lost all its labels   | of the check, no program   |            | check)                     |
   |     |                                | run                        |            |                            |
   +-----+--------------------------------+----------------------------+------------+----------------------------+
   | 4   | Worst case taken within each   | Monte Carlo,               | yes        | not built yet (mac_margin  |
   |     | sample before the statistic    | case4_margin.py            |            | bench)                     |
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

The error probability is the normal tail Q(V / 1.09 mV), computed by the
scratch script ``case1_strobe.py``. Table 3 gives it at three levels of the
nominal VM - VR at the strobe.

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

The settling cost was estimated by the same script for the case (15, 15) to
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
the bench and after a 30 ns step period, computed by the scratch script
``case2_input_pole.py``.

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
1 % between the sides) is neither confirmed nor ruled out. The case holds as a
gap of the bench.

The pair sits near threshold in the reset phase, where its gate capacitance is
lower, so Table 4 gives upper values for tracking between strobes. Section 7.3
of the Architecture allows a few nanoseconds for this pole. With both poles at
their upper values, the case of Section 2.1 reaches 4.41 mV after 47.0 ns with
the 10.4 ns input pole and after 63.5 ns with the 15.6 ns one, before the
clock-to-DOUT delay, against the 50 ns of t_mac_dec (two-pole step response,
scratch script ``two_pole.py``). This is an open risk of t_mac_dec at ss_hot
until the comparator is drawn. A smaller input pair shortens the pole but
raises the offset, so the pair must be sized against comp_offset and t_mac_dec
together.

The comparator bench drives each input through R_L and the output capacitance
of ``readout_mirror``, at the full-scale common mode of each corner, and
places its strobes at the step period of the column. The rule is carried by
``sense_comparator`` and its bench, neither of which is built yet.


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
carried by the layout check and its tests, which are not written yet.


2.4 Margin statistic
--------------------

``mac_margin`` reports in each sample the smallest signed margin over its
threshold cases, and dec_margin takes mean less three sigma of that figure
over 20 samples (Architecture, Sections 8 and 9.1). A relative gain error d of
the two mirrors adds to the margin of (16, 15) and takes from that of (15,
15), so the figure of a sample is S - abs(d), which is not normally
distributed. The scratch script ``case4_margin.py`` draws d (seed 1, 10^6
draws) and compares the statistic of that figure with the statistic of a
single case. Its core is the following.

.. code-block:: python

   rng = numpy.random.default_rng(1)
   d = rng.normal(0.0, sigma, 1_000_000)
   worst = numpy.minimum(S + d, S - d)
   figure = worst.mean() - 3 * worst.std()

Table 5 gives the results for S = 4.7 mV, at the 1.2 mV sigma of the case and
at the 0.97 mV read-out sigma of the budget (Architecture, Section 7.2).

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
sigma, so its mean less three sigma is S - 2.60 sigma. At 1.2 mV it reads 1.58
mV and passes the 1.5 mV limit, while each decision taken alone has 1.10 mV
and fails. The budget point of the plan passes both ways, but the row as
planned passes any read-out sigma up to 1.23 mV, while a single decision meets
the limit only up to 1.07 mV, so read-outs between the two pass a row that
each decision misses. The case holds.

``margin_mv`` is the signed margin of one fixed case per corner, the case
with the lowest margin in the nominal run at that corner, taken in every
sample of that corner. The other cases are printed as separate figures
named by their case. The rule is carried by the ``mac_margin`` bench, which
is not built yet.
