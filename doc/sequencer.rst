=============================
Sequencer and result counter
=============================

``cim_sequencer`` is the synchronous controller of the column. It writes
the weights, puts the column in use, runs conversions and read-backs, and
counts the decisions. The source is ``rtl/cim_sequencer.v``, synthesizable
Verilog with one clock. Every delay is a parameter counted in clock cycles,
and the values of Table 2 assume a 1 GHz clock, so one cycle is 1 ns. The
design is tested stand-alone with Icarus Verilog and compiled by
``ngspice vlnggen`` into a model for the d_cosim code model of ngspice,
which the column benches use to drive the column. Icarus is never
co-simulated.

A conversion applies the input vector to RWL with k = 0 on RWLR, then
raises one more RWLR line per decision step and counts the steps with
DOUT = 1 until the first DOUT = 0, so the count equals the dot product n
and a conversion of n takes n + 1 steps. Every word-line change of a step
comes from the clock edge that raises EQ (SG13G2 Matched Primitives and
CIM Column: Architecture, revision 5, Sections 5.6 and 6.1 to 6.4).


1 Ports
=======

The ports are listed in Table 1 in the order of the source. Ports in
capitals connect to the column port of the same name, and the others face
the controller that requests operations.

.. table:: Table 1: Ports

   +----------------+-----------+------------+------------------------------------------------------------+
   | Port           | Direction | Width      | Function                                                   |
   +================+===========+============+============================================================+
   | clock          | in        | 1          | sequencer clock, rising edge active                        |
   +----------------+-----------+------------+------------------------------------------------------------+
   | reset          | in        | 1          | synchronous reset, active high; every output low           |
   +----------------+-----------+------------+------------------------------------------------------------+
   | enable         | in        | 1          | keeps the column in use (PED and HALF high) between        |
   |                |           |            | operations                                                 |
   +----------------+-----------+------------+------------------------------------------------------------+
   | write_start    | in        | 1          | request: write weights to every data row                   |
   +----------------+-----------+------------+------------------------------------------------------------+
   | convert_start  | in        | 1          | request: convert vector                                    |
   +----------------+-----------+------------+------------------------------------------------------------+
   | read_start     | in        | 1          | request: read back the compute cell of row                 |
   +----------------+-----------+------------+------------------------------------------------------------+
   | row            | in        | ROW_BITS   | data row of a read-back                                    |
   +----------------+-----------+------------+------------------------------------------------------------+
   | DOUT           | in        | 1          | comparator decision, sampled as CLK falls                  |
   +----------------+-----------+------------+------------------------------------------------------------+
   | weights        | in        | ROWS       | weights of a write, bit i to data row i                    |
   +----------------+-----------+------------+------------------------------------------------------------+
   | vector         | in        | ROWS       | input vector of a conversion, bit i to RWL[i]              |
   +----------------+-----------+------------+------------------------------------------------------------+
   | busy           | out       | 1          | an operation is under way; requests are ignored            |
   +----------------+-----------+------------+------------------------------------------------------------+
   | done           | out       | 1          | the last operation has ended; low from the next request    |
   +----------------+-----------+------------+------------------------------------------------------------+
   | count          | out       | COUNT_BITS | result of a conversion                                     |
   +----------------+-----------+------------+------------------------------------------------------------+
   | over           | out       | 1          | DOUT was still 1 at k = ROWS (a fault, Section 3.6)        |
   +----------------+-----------+------------+------------------------------------------------------------+
   | stored         | out       | 1          | result of a read-back                                      |
   +----------------+-----------+------------+------------------------------------------------------------+
   | PED, HALF      | out       | 1 each     | pedestal rows and half cell, high while the column is in   |
   |                |           |            | use                                                        |
   +----------------+-----------+------------+------------------------------------------------------------+
   | WE, DIN        | out       | 1 each     | write enable and write data                                |
   +----------------+-----------+------------+------------------------------------------------------------+
   | EQ             | out       | 1          | equalise                                                   |
   +----------------+-----------+------------+------------------------------------------------------------+
   | CLK            | out       | 1          | comparator strobe                                          |
   +----------------+-----------+------------+------------------------------------------------------------+
   | RWL            | out       | ROWS       | read word lines of the compute rows                        |
   +----------------+-----------+------------+------------------------------------------------------------+
   | RWLR           | out       | ROWS       | read word lines of the reference rows                      |
   +----------------+-----------+------------+------------------------------------------------------------+
   | WWL            | out       | ROWS       | write word lines of the compute rows                       |
   +----------------+-----------+------------+------------------------------------------------------------+

The parameters are listed in Table 2. ROW_BITS and COUNT_BITS follow from
ROWS and are not set by hand. The values must satisfy T_WAKE >= 1,
T_EQ >= 1, T_EQ + T_S + T_CLK < T_STEP, T_DIN >= 1 and
T_DIN + T_WWL < T_ROW, and every one of them must stay below 65536.

.. table:: Table 2: Parameters

   +-------------+------------------+-----------+---------------------------------------------------------+
   | Parameter   | Value            | At 1 GHz  | Source                                                  |
   +=============+==================+===========+=========================================================+
   | ROWS        | 16               |           | data rows: 16 for cim_column, 4 for cim_column_trim     |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | T_WAKE      | 300              | 300 ns    | wait from the rise of PED to the first EQ               |
   |             |                  |           | (Architecture, Section 6.2)                             |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | T_EQ        | 3                | 3 ns      | EQ pulse (Architecture, Section 6.2)                    |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | T_S         | 30               | 30 ns     | strobe delay from the fall of EQ; CLK rises 33 ns after |
   |             |                  |           | EQ rises, where the preamplifier's output referred to   |
   |             |                  |           | its input reached the strobe level of (16,15) to        |
   |             |                  |           | (16,16) at 32.8 ns at ss_hot on the schematic column    |
   |             |                  |           | (Architecture, Section 5.4)                             |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | T_CLK       | 7                | 7 ns      | CLK high time; shorter than the extracted comparator's  |
   |             |                  |           | clock-to-DOUT delay of 9.04 ns at ss_hot (Sense         |
   |             |                  |           | comparator, Table 7, run D6), so at ss_hot DOUT is      |
   |             |                  |           | sampled before the decision and conversions and         |
   |             |                  |           | read-backs fail there                                   |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | T_STEP      | 42               | 42 ns     | step period, EQ rise to the next EQ rise; under the 50  |
   |             |                  |           | ns of t_mac_dec                                         |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | T_DIN       | 2                | 2 ns      | DIN and WE ahead of the rise of WWL                     |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | T_WWL       | 5                | 5 ns      | WWL pulse; the array's write check wrote every cell in  |
   |             |                  |           | it with 4.75 ns to spare at ss_hot (CIM array and bit   |
   |             |                  |           | cell, Section 5, run W1)                                |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | T_ROW       | 10               | 10 ns     | write slot of one data row                              |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | ROW_BITS    | $clog2(ROWS)     |           | width of row                                            |
   +-------------+------------------+-----------+---------------------------------------------------------+
   | COUNT_BITS  | $clog2(ROWS + 1) |           | width of count                                          |
   +-------------+------------------+-----------+---------------------------------------------------------+

T_S, T_CLK and T_STEP are the plan's values before extraction. The
mac_decision bench will measure the strobe delay and the clock-to-DOUT
delay on the extracted column, and the three parameters will then follow
it.


2 Column in use
===============

PED and HALF are registered and high while enable is high or a read or
conversion is waiting or under way. With enable held high they stay high
across every conversion, read-back and write, so only the first decision
after enable rises waits T_WAKE. With enable low, each read or conversion
raises PED itself, waits T_WAKE and lets PED fall one cycle after done.

The wait counts from the first cycle with PED high, and the first EQ rises
exactly T_WAKE cycles after PED. A new rise of PED starts the count again.


3 Operation
===========

3.1 Decision step
-----------------

A decision step takes T_STEP cycles and is given in Table 3, in cycles
from the clock edge that starts it.

.. table:: Table 3: Decision step

   +----------------------+------------+---------------------------------------------------------------+
   | Cycle                | At 1 GHz   | Event                                                         |
   +======================+============+===============================================================+
   | 0                    | 0 ns       | EQ rises. First step: RWL takes the vector (or the row of a   |
   |                      |            | read-back) and RWLR = 0. Ramp step: RWLR gains its next line, |
   |                      |            | from row 0 upward, and RWL is held                            |
   +----------------------+------------+---------------------------------------------------------------+
   | T_EQ                 | 3 ns       | EQ falls                                                      |
   +----------------------+------------+---------------------------------------------------------------+
   | T_EQ + T_S           | 33 ns      | CLK rises                                                     |
   +----------------------+------------+---------------------------------------------------------------+
   | T_EQ + T_S + T_CLK   | 40 ns      | CLK falls and DOUT is sampled; count, over, stored and done   |
   |                      |            | are set from it                                               |
   +----------------------+------------+---------------------------------------------------------------+
   | T_STEP               | 42 ns      | cycle 0 of the next step, if the conversion goes on           |
   +----------------------+------------+---------------------------------------------------------------+

3.2 Conversion
--------------

A request taken while busy is low latches the vector and clears count,
over, stored and done. The first step starts at the next clock edge at
which the column has waited T_WAKE, at the earliest one cycle after the
request. Each later step adds one RWLR line, so step k has k lines on.
Table 4 gives the decision at the end of step k.

.. table:: Table 4: End of a conversion step

   +--------+--------------+----------------------------------------------------+
   | DOUT   | k            | Action                                             |
   +========+==============+====================================================+
   | 1      | below ROWS   | count + 1, next step                               |
   +--------+--------------+----------------------------------------------------+
   | 0      | any          | done; count holds n = k                            |
   +--------+--------------+----------------------------------------------------+
   | 1      | ROWS         | over = 1, done; count holds ROWS                   |
   +--------+--------------+----------------------------------------------------+

A conversion of n takes n + 1 steps. With the column in use, the 16-row
conversion of n = 16 ends 1 + 16 x 42 + 40 = 713 cycles after the edge
that takes its request. The edge that ends the conversion also drops every
RWL and RWLR line, so the idle column rests in the state (0,0) from which
the next conversion starts. This is the only word-line edge outside an EQ
edge, and the next step begins with its own EQ pulse.

3.3 Write
---------

A write takes one slot of T_ROW cycles per data row, from row 0 upward,
with WE high from the edge that takes the request to the end of the last
slot. Table 5 gives one slot.

.. table:: Table 5: Write slot of data row i

   +------------------+------------+-------------------------------------------------------------------+
   | Cycle            | At 1 GHz   | Event                                                             |
   +==================+============+===================================================================+
   | 0                | 0 ns       | DIN = weights[i]; WE rises in the slot of row 0                   |
   +------------------+------------+-------------------------------------------------------------------+
   | T_DIN            | 2 ns       | WWL[i] rises                                                      |
   +------------------+------------+-------------------------------------------------------------------+
   | T_DIN + T_WWL    | 7 ns       | WWL[i] falls                                                      |
   +------------------+------------+-------------------------------------------------------------------+
   | T_ROW            | 10 ns      | cycle 0 of row i + 1; after the last row WE and DIN fall and done |
   |                  |            | rises                                                             |
   +------------------+------------+-------------------------------------------------------------------+

A write of 16 rows takes 160 cycles. It needs no wake and leaves PED as it
is.

3.4 Read-back
-------------

A read-back is one decision step with RWL one-hot on row and k = 0, so
DOUT is the stored bit (Architecture, Section 6.4). It waits T_WAKE like a
conversion, sets stored from DOUT, leaves count at 0 and ends with the
same drop of the word lines.

3.5 Requests
------------

A request is taken only at an edge with busy low. When more than one is
high, write comes first, then conversion, then read-back. A request while
busy is ignored, not queued. count, over and stored hold their values
until the next request is taken, and done stays high until then.

3.6 Comparator faults
---------------------

A DOUT stuck at either level gives the results in Table 6, which the
testbench checks at both heights (runs V1 and V2). Since n is at most ROWS
and the reference of the last step is ROWS + 1/2 units, over = 1 can only
come from a fault.

.. table:: Table 6: Results with a stuck comparator

   +--------------+---------+--------+--------+------------+
   | DOUT         | count   | over   | done   | Steps      |
   +==============+=========+========+========+============+
   | stuck at 1   | ROWS    | 1      | 1      | ROWS + 1   |
   +--------------+---------+--------+--------+------------+
   | stuck at 0   | 0       | 0      | 1      | 1          |
   +--------------+---------+--------+--------+------------+


4 d_cosim model
===============

4.1 Build
---------

``make model`` runs ``ngspice vlnggen -- -GROWS=N rtl/cim_sequencer.v`` in
``build/cosim/rows16`` and ``build/cosim/rows4``, which gives
``cim_sequencer.so`` for cim_column and for cim_column_trim. Both builds
took 16.2 s together on this machine with Verilator 5.046 (run V3). vlnggen
exits 0 when Verilator fails, so the target checks that the library
exists.

4.2 Node order
--------------

The d_cosim instance lists the model's input nodes, then its output nodes,
and each bus most significant bit first. The order of the ports is the
order in which Verilator lists them in the model's header, which groups
ports by storage width (8, 16 and 32 bits) and keeps the declaration order
only inside a group. The source therefore declares the narrow ports first
and the ROWS-wide buses last, so for 4 and 16 rows the nodes follow
Table 1, and a test reads the headers of both builds and checks this
order. The header of a 32-row build lists its ports in the same order
(run V6), but no 32-row model has been compiled or run. Table 7 gives the
nodes of the 16-row model.

.. table:: Table 7: Nodes of the 16-row model

   +----------+----------------------------------------------------------------------------------+
   | Side     | Nodes in order                                                                   |
   +==========+==================================================================================+
   | inputs   | clock reset enable write_start convert_start read_start row[3] row[2] row[1]     |
   |          | row[0] DOUT weights[15] ... weights[0] vector[15] ... vector[0]                  |
   +----------+----------------------------------------------------------------------------------+
   | outputs  | busy done count[4] ... count[0] over stored PED HALF WE DIN EQ CLK RWL[15] ...   |
   |          | RWL[0] RWLR[15] ... RWLR[0] WWL[15] ... WWL[0]                                   |
   +----------+----------------------------------------------------------------------------------+

4.3 Bridges
-----------

Analog nodes reach the model through adc_bridge with its threshold at
VDD/2, and the model drives the column through dac_bridge from 0 to VDD.
The adc_bridge has a default delay of 1 ns, a whole clock cycle, so the
deck sets rise_delay and fall_delay to 10 ps. The model's own output delay
is set to 10 ps as well.

4.4 Decks
---------

``bench/sequencer/sequencer_cosim.sp`` runs the 16-row model from the
project root with a behavioural column and no transistors. Each compute
cell is a flip-flop that takes DIN at the rise of its WWL. Two B-sources
give n and k in volts, and the comparator is an adc_bridge on their
difference with its threshold at +0.5 V, so DOUT = 1 means n > k + 1/2. A
flip-flop clocked by CLK holds it, and it returns to the model through
dac_bridge and adc_bridge as the column's DOUT will. The patterns are
asymmetric, so a reversed bus changes a figure: weights 0x0002 are written
from an idle column, 0x00FF is converted (n = 1) with enable rising with
the request, row 1 is read back, then 0xFFFF is written and converted
(n = 16). ``bench/sequencer/sequencer_cosim_trim.sp`` runs the 4-row model
the same way with weights 0x2, the vector 0x3 (n = 1), row 1, and 0xF for
both at the end (n = 4). Both decks take their measurements from
``bench/sequencer/sequencer_figures.inc``. Table 8 gives the figures of
run V4.

.. table:: Table 8: Figures of the d_cosim decks, run V4

   +---------------------------+------------+-----------+----------------------------------------------+
   | Figure                    | 16 rows    | 4 rows    | Meaning                                      |
   +===========================+============+===========+==============================================+
   | count_a, done_a, over_a   | 1, 1, 0    | 1, 1, 0   | first conversion (n = 1)                     |
   +---------------------------+------------+-----------+----------------------------------------------+
   | word_a                    | 2          | 2         | weights held by the behavioural cells after  |
   |                           |            |           | the first write                              |
   +---------------------------+------------+-----------+----------------------------------------------+
   | ramp_lines, ramp_line     | 1, 0       | 1, 0      | RWLR lines on during step 1 of that          |
   |                           |            |           | conversion, and the row of the line          |
   +---------------------------+------------+-----------+----------------------------------------------+
   | stored, ped               | 1, 1       | 1, 1      | read-back of row 1, with PED still high      |
   +---------------------------+------------+-----------+----------------------------------------------+
   | count_b, done_b, over_b   | 16, 1, 0   | 4, 1, 0   | conversion at full scale                     |
   +---------------------------+------------+-----------+----------------------------------------------+
   | word_b                    | 65535      | 15        | weights after the second write               |
   +---------------------------+------------+-----------+----------------------------------------------+

The times of the decks are compared with a hand calculation in Table 9.
The clock rises at 0.5 ns plus a whole number of nanoseconds, and every
edge reaches the analog side through about 30 ps of bridges and model
delay. The request of the last conversion, high from 950.2 ns (750.2 ns
at 4 rows), is taken at the edge 0.3 ns later.

.. table:: Table 9: Times of the decks against a hand calculation, run V4

   +--------------------------------------+--------------------------------------------------+--------------+
   | Event                                | Hand calculation                                 | Deck         |
   +======================================+==================================================+==============+
   | 16 rows: PED rises                   | 200.5 ns, the edge that sees enable              | 200.532 ns   |
   +--------------------------------------+--------------------------------------------------+--------------+
   | 16 rows: first EQ                    | 200.5 ns + T_WAKE = 500.5 ns                     | 500.535 ns   |
   +--------------------------------------+--------------------------------------------------+--------------+
   | 16 rows: end of the conversion of 16 | 950.5 ns + 1 + 16 x 42 + 40 cycles = 1663.5 ns   | 1663.53 ns   |
   +--------------------------------------+--------------------------------------------------+--------------+
   | 4 rows: PED rises                    | 100.5 ns                                         | 100.535 ns   |
   +--------------------------------------+--------------------------------------------------+--------------+
   | 4 rows: first EQ                     | 100.5 ns + T_WAKE = 400.5 ns                     | 400.532 ns   |
   +--------------------------------------+--------------------------------------------------+--------------+
   | 4 rows: end of the conversion of 4   | 750.5 ns + 1 + 4 x 42 + 40 cycles = 959.5 ns     | 959.532 ns   |
   +--------------------------------------+--------------------------------------------------+--------------+

5 Verification
==============

5.1 Testbench
-------------

``rtl/cim_sequencer_tb.v`` drives the sequencer with a behavioural column
at 1 GHz: cells that take DIN while their WWL and WE are high, and a
comparator that decides n > k at the rise of CLK and holds DOUT from 6 ns
later until the next rise. Draws use ``$random`` with the fixed seed 19.
The testbench runs these cases in order:

* a write of two ones (rows 1 and ROWS - 1) and a conversion of the
  all-ones vector from an idle column with enable low, which counts 2;
* with enable held high, for every n from 0 to ROWS, three draws of
  weights and vector whose product has n ones on drawn rows, each written
  through the sequencer and converted twice back to back;
* a conversion during which a write, a read-back and a second conversion
  are requested, all of which must be ignored;
* all three requests raised together in idle, then a conversion and a
  read-back together, which must be taken as a write and as a conversion;
* a checkerboard and its inverse written and every row read back;
* the comparator stuck at 1, then at 0.

A monitor samples every output at the falling clock edge and counts each
breach of these rules:

* a word line changes only at the edge that raises EQ, or all fall
  together at the end of an operation;
* EQ stays high for exactly T_EQ cycles;
* CLK rises once per step, with EQ low and at least T_S cycles after EQ
  falls;
* PED does not fall while enable stays high;
* the first step of an operation has RWLR at 0, and each later step has
  the lines of the step before and the next line from row 0 upward;
* RWL does not change between the steps of an operation;
* every EQ rises with PED high, and the first one at least T_WAKE cycles
  after PED rises;
* in a write, at most one WWL is high, never without WE, with DIN set up
  at least T_DIN cycles ahead and held through the pulse, which lasts
  exactly T_WWL cycles.

Each conversion is checked for count = n, over = 0, done and n + 1 steps,
each write for the stored word, and each read-back for the stored bit.
Waits are bounded by 4000 cycles. Table 10 gives the figures at both
heights.

.. table:: Table 10: Testbench figures, runs V1 and V2

   +------------------------------------------------+--------------------+--------------------+
   | Figure                                         | 16 rows            | 4 rows             |
   +================================================+====================+====================+
   | conversions, errors, draws off n               | 103, 0, 0          | 31, 0, 0           |
   +------------------------------------------------+--------------------+--------------------+
   | idle start: count, steps, first EQ after PED   | 2, 3, 300          | 2, 3, 300          |
   +------------------------------------------------+--------------------+--------------------+
   | writes checked, errors, WWL pulses             | 55, 0, 896         | 19, 0, 80          |
   +------------------------------------------------+--------------------+--------------------+
   | read-backs, errors                             | 32, 0              | 8, 0               |
   +------------------------------------------------+--------------------+--------------------+
   | requests while busy, errors                    | 1 case, 0          | 1 case, 0          |
   +------------------------------------------------+--------------------+--------------------+
   | requests together in idle, errors              | 2 cases, 0         | 2 cases, 0         |
   +------------------------------------------------+--------------------+--------------------+
   | steps checked                                  | 957                | 105                |
   +------------------------------------------------+--------------------+--------------------+
   | breaches of the timing rules, stuck runs too   | 0 of every kind    | 0 of every kind    |
   +------------------------------------------------+--------------------+--------------------+
   | stuck at 1: count, over, done, steps           | 16, 1, 1, 17       | 4, 1, 1, 5         |
   +------------------------------------------------+--------------------+--------------------+
   | stuck at 0: count, over, done, steps           | 0, 0, 1, 1         | 0, 0, 1, 1         |
   +------------------------------------------------+--------------------+--------------------+
   | time-outs                                      | 0                  | 0                  |
   +------------------------------------------------+--------------------+--------------------+

The counts are checked against the popcount that the testbench computes
for each draw, and the stuck cases against Table 6.

5.2 Planted sequencer bugs
--------------------------

Each patch in Table 11 is applied by the tests to a copy of the source,
which then runs through the 16-row testbench. Four of them sit one cycle
past a limit. Table 11 gives the figures that catch each one (run V5).

.. table:: Table 11: Planted sequencer bugs, run V5

   +----------------------------+----------------------------------+--------------------------------+
   | Patch                      | Change                           | Caught by                      |
   +============================+==================================+================================+
   | sequencer_lines_late       | new RWLR line one cycle after    | 820 word-line edges, 820 ramp  |
   |                            | the EQ edge                      | errors                         |
   +----------------------------+----------------------------------+--------------------------------+
   | sequencer_count_stop       | the stopping step is counted too | 97 conversion errors, count 1  |
   |                            |                                  | when stuck at 0                |
   +----------------------------+----------------------------------+--------------------------------+
   | sequencer_ped_released     | PED ignores enable               | 136 PED drops                  |
   +----------------------------+----------------------------------+--------------------------------+
   | sequencer_strobe_early     | CLK at T_S - 1                   | 957 early strobes              |
   +----------------------------+----------------------------------+--------------------------------+
   | sequencer_wake_short       | first EQ at T_WAKE - 1           | 2 wake errors, first EQ 299    |
   |                            |                                  | cycles after PED               |
   +----------------------------+----------------------------------+--------------------------------+
   | sequencer_vector_moves     | RWL loses a line each ramp step  | 466 vector changes, 82         |
   |                            |                                  | conversion errors              |
   +----------------------------+----------------------------------+--------------------------------+
   | sequencer_ramp_double      | two RWLR lines a step            | 435 ramp errors, 91 conversion |
   |                            |                                  | errors                         |
   +----------------------------+----------------------------------+--------------------------------+
   | sequencer_eq_long          | EQ for T_EQ + 1                  | 957 EQ width errors            |
   +----------------------------+----------------------------------+--------------------------------+
   | sequencer_wwl_short        | WWL for T_WWL - 1                | 896 write timing errors        |
   +----------------------------+----------------------------------+--------------------------------+
   | sequencer_priority_swapped | a conversion requested with a    | 2 priority errors              |
   |                            | write goes first                 |                                |
   +----------------------------+----------------------------------+--------------------------------+

5.3 Planted deck faults
-----------------------

Each patch in Table 12 is applied to a copy of its deck, which then runs
against the same model. A test fails when any figure of Table 8 differs,
and each patch must make it fail on the figures listed (run V5).

.. table:: Table 12: Planted deck faults, run V5

   +-----------------------------+--------------------------------+---------------------------------+
   | Patch                       | Change                         | Figures off                     |
   +=============================+================================+=================================+
   | cosim_count_reversed        | count nodes least significant  | count_a 16, count_b 1           |
   |                             | bit first                      |                                 |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_vector_reversed       | vector nodes reversed          | count_a 0, ramp_lines 0         |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_weights_reversed      | weight nodes reversed          | count_a 0, word_a 16384,        |
   |                             |                                | ramp_lines 0, stored 0          |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_row_reversed          | row nodes reversed             | stored 0                        |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_rwl_reversed          | RWL nodes reversed             | count_a 0, ramp_lines 0, stored |
   |                             |                                | 0                               |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_rwlr_reversed         | RWLR nodes reversed            | ramp_line 15                    |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_wwl_reversed          | WWL nodes reversed             | count_a 0, word_a 16384,        |
   |                             |                                | ramp_lines 0, stored 0          |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_half_unit_below       | comparator threshold at -0.5   | count_a 2, over_b 1             |
   |                             | V, the wrong side of zero      |                                 |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_threshold_above       | adc_bridge threshold above the | no edge reaches the model; the  |
   |                             | supply                         | times are not measured and the  |
   |                             |                                | figure reader refuses the run   |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_trim_count_reversed   | 4-row deck, count nodes        | count_a 4, count_b 1            |
   |                             | reversed                       |                                 |
   +-----------------------------+--------------------------------+---------------------------------+
   | cosim_trim_weights_reversed | 4-row deck, weight nodes       | count_a 0, word_a 4, ramp_lines |
   |                             | reversed                       | 0, stored 0                     |
   +-----------------------------+--------------------------------+---------------------------------+

A reversed RWLR bus changes no count, because the reference rows are
alike, so the deck also reads which RWLR line is on in step 1. A deck
whose model path does not load fails as well, because ngspice runs on
with every output of the failed instance low.

5.4 Sources
-----------

Yosys reads and elaborates the source at both heights with no warning
(``read_verilog``, ``hierarchy -check``, ``proc``, ``opt``,
``check -assert``), and a case with one implicit net shows that the count
sees a warning. Verilator lints both heights with ``-Wall`` clean.

5.5 Not covered
---------------

The testbench and the decks model the column's timing only as a fixed
DOUT delay, and the sequencer's timing against the transistor column is
left to the column benches. The testbench's DOUT delay of 6 ns is the
schematic delay (6.06 ns at ss_hot, Sense comparator, Table 7, run D7),
shorter than the 9.04 ns of the extracted comparator at ss_hot (run D6).
Only two of the deck faults are planted in the 4-row deck. No synthesized
netlist is simulated, and no 32-row model has been built.


6 Runs
======

Every figure above comes from one of the runs in Table 13, made from the
project root on the repository as committed, with Icarus Verilog 13.0,
Verilator 5.046 and ngspice 45.

.. table:: Table 13: Runs

   +-------+----------------------------------------------------------------+----------------------+
   | Run   | Command                                                        | Figures              |
   +=======+================================================================+======================+
   | V1    | ``iverilog -g2012 -o build/tb16.vvp rtl/cim_sequencer_tb.v     | Tables 6 and 10, 16  |
   |       | rtl/cim_sequencer.v && vvp -n build/tb16.vvp``, 0.9 s          | rows                 |
   +-------+----------------------------------------------------------------+----------------------+
   | V2    | as V1 with ``-P cim_sequencer_tb.ROWS=4``                      | Tables 6 and 10, 4   |
   |       |                                                                | rows                 |
   +-------+----------------------------------------------------------------+----------------------+
   | V3    | ``make model``, 16.2 s for both heights                        | Section 4.1, Table 7 |
   +-------+----------------------------------------------------------------+----------------------+
   | V4    | ``ngspice -b bench/sequencer/sequencer_cosim.sp`` (5.5 s) and  | Tables 8 and 9       |
   |       | ``ngspice -b bench/sequencer/sequencer_cosim_trim.sp`` (0.9 s) |                      |
   |       | after V3                                                       |                      |
   +-------+----------------------------------------------------------------+----------------------+
   | V5    | ``tclsh tests/all.tcl -file sequencer.test``, 49 tests in 83 s | Tables 11 and 12,    |
   |       |                                                                | Sections 4.2 and 5.4 |
   +-------+----------------------------------------------------------------+----------------------+
   | V6    | ``verilator --cc -GROWS=32 --prefix Vlng rtl/cim_sequencer.v`` | Section 4.2, 32 rows |
   |       | in a scratch folder, ports read from ``obj_dir/Vlng.h``        |                      |
   +-------+----------------------------------------------------------------+----------------------+
