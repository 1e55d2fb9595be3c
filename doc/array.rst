==========================
CIM array and bit cell
==========================

The array holds the two bitlines of the column. The compute column carries
one 8T bit cell per data row on RBL, and the reference column carries a
replica of the same cell per row on RBLR, so every read port of both
columns has the same drawn geometry. Each read port is two sg13_lv_nmos
islands of W 0.40 um and L 4.00 um in series from the bitline to VSS, the
access device gated by the row's word line and the data device by the
storage node Q. A replica is the bit cell with Q strapped to VDD and its
write word line tied to VSS, so it conducts as a stored one and holds no
state at power-up. ``cim_array`` has 16 data rows and ``cim_array_trim`` has
4. Both are drawn by ``venda::cim_array`` with the data row count and the
pedestal count P as parameters, and both use P = 4 (SG13G2 Matched
Primitives and CIM Column: Architecture, revision 3, Section 5.2).


1 Rows
======

Each row is 5.6 um high. Its two read islands stand upright, with the
current along y, so the islands of every row line up in two stacks per
column at one pitch. The edge rows at both ends of the array are replicas
whose read ports stay off, and they close every stack as its end dummies.
The rows are listed in Table 1 from the top of the array.

.. table:: Table 1: Rows of the array

   +----------------------+--------------------------------+--------------------------------+
   | Row                  | Compute column (RBL)           | Reference column (RBLR)        |
   +======================+================================+================================+
   | edge                 | replica, read port off         | replica, read port off         |
   +----------------------+--------------------------------+--------------------------------+
   | data 0 to N - 1      | bit cell, RWL[i] and WWL[i]    | replica, RWLR[i]               |
   +----------------------+--------------------------------+--------------------------------+
   | pedestal 0 to P - 1  | replica, PED                   | replica, PED                   |
   +----------------------+--------------------------------+--------------------------------+
   | half, two rows       | two replicas, read ports off   | half cell, HALF                |
   +----------------------+--------------------------------+--------------------------------+
   | edge                 | replica, read port off         | replica, read port off         |
   +----------------------+--------------------------------+--------------------------------+

The half cell takes the two rows of the half row. The data source of its
upper read port is joined on Metal2 to the access drain of its lower read
port, so the two ports are in series and the cell conducts half a unit at
the same bitline voltage. The compute column's half rows keep their read
ports off and serve as further dummies. The reference column is drawn as
the mirror image of the compute column about their shared VDD line.

The write bitlines of the compute column run through every row of that
column, and those of the reference column are tied to VSS below the array.


2 Bit cell
==========

The latch is written from WBL and WBLB through two access devices under
WWL. The read port is separate from the latch, so a read never disturbs
the stored value and the latch needs no read-stability ratio. The sizes are
listed in Table 2.

.. table:: Table 2: Devices of the bit cell

   +--------------------+--------------+--------+--------+------------------------+
   | Device             | Type         | W (um) | L (um) | Gate                   |
   +====================+==============+========+========+========================+
   | read access        | sg13_lv_nmos | 0.40   | 4.00   | RWL                    |
   +--------------------+--------------+--------+--------+------------------------+
   | read data          | sg13_lv_nmos | 0.40   | 4.00   | Q                      |
   +--------------------+--------------+--------+--------+------------------------+
   | write access (2)   | sg13_lv_nmos | 0.40   | 0.13   | WWL                    |
   +--------------------+--------------+--------+--------+------------------------+
   | pull-down (2)      | sg13_lv_nmos | 0.40   | 0.13   | Q, QB                  |
   +--------------------+--------------+--------+--------+------------------------+
   | pull-up (2)        | sg13_lv_pmos | 0.30   | 0.13   | Q, QB                  |
   +--------------------+--------------+--------+--------+------------------------+

The write was checked at sf, where the NMOS access devices are slow and the
PMOS pull-ups fast. A single cell at sf still writes with the write bitline
raised to 0.38 V, and it stops writing only with a pull-up about 2 um wide,
so L 0.13 um was kept. That study ran on scratch decks that are not kept.
Section 5 gives the write check of the whole trimmed array.


3 Drivers
=========

Every driven word line has its own row driver, a buffer of two equal
inverters (NMOS W 1 um, PMOS W 2 um, L 0.13 um) drawn beside its row. The
compute side has a RWL and a WWL driver in each data row and a PED driver
in each pedestal row. The reference side has a RWLR driver in each data
row, a PED driver in each pedestal row and one HALF driver for both rows of
the half cell. The RWL and RWLR drivers are the same drawing, mirrored, with
the same load. The PED inputs of both sides are joined on a Metal3 bus
below the array, beside the VSS and VDD buses.

The write driver sits below the compute column. While WE is high it puts
DIN on WBL and its complement on WBLB, through a NAND of each with WE
followed by an inverter, and while WE is low it holds both write bitlines
low.


4 Ports
=======

The ports of ``cim_array`` are listed in Table 3. ``cim_array_trim`` has
the same ports with four of each word line.

.. table:: Table 3: Ports of the array

   +-------------+-----------+------------------------------------------------+
   | Port        | Direction | Function                                       |
   +=============+===========+================================================+
   | RBL, RBLR   | out       | compute and reference read bitlines            |
   +-------------+-----------+------------------------------------------------+
   | RWL0-15     | in        | read word lines of the compute rows            |
   +-------------+-----------+------------------------------------------------+
   | RWLR0-15    | in        | read word lines of the reference rows          |
   +-------------+-----------+------------------------------------------------+
   | WWL0-15     | in        | write word lines of the compute cells          |
   +-------------+-----------+------------------------------------------------+
   | PED         | in        | enables the pedestal rows of both columns      |
   +-------------+-----------+------------------------------------------------+
   | HALF        | in        | enables the half cell                          |
   +-------------+-----------+------------------------------------------------+
   | WE, DIN     | in        | write enable and write data                    |
   +-------------+-----------+------------------------------------------------+
   | VDD, VSS    | supply    | 1.2 V supply and ground                        |
   +-------------+-----------+------------------------------------------------+


5 Characteristics
=================

The read currents were taken on the extracted arrays with each bitline
held by a source. Table 4 gives one read port (the unit), the half cell
and its ratio to the unit, and 18 and 20 ports at once (16 + 2 and 16 + P),
at bitlines of 0.3 V and 0.5 V. The leakage of the rows that are off is
subtracted. It is 13 nA on the 16-row reference column at ss_hot and 0.3 V,
0.27 % of a unit.

.. table:: Table 4: Read currents, run A1

   +---------+-----------------+----------------+-----------------+------------------+------------------+
   | Corner  | Unit (uA)       | Half cell (uA) | Half / unit     | 18 ports (uA)    | 20 ports (uA)    |
   |         | 0.3 V / 0.5 V   | 0.3 V / 0.5 V  | 0.3 V / 0.5 V   | 0.3 V / 0.5 V    | 0.3 V / 0.5 V    |
   +=========+=================+================+=================+==================+==================+
   | tt      | 4.340 / 6.303   | 2.173 / 3.161  | 0.5006 / 0.5014 | 78.13 / 113.46   | 86.81 / 126.06   |
   +---------+-----------------+----------------+-----------------+------------------+------------------+
   | ss_hot  | 2.259 / 3.170   | 1.130 / 1.585  | 0.5001 / 0.5001 | 40.67 / 57.08    | 45.19 / 63.42    |
   +---------+-----------------+----------------+-----------------+------------------+------------------+
   | ff_cold | 7.112 / 10.699  | 3.565 / 5.387  | 0.5013 / 0.5036 | 128.02 / 192.58  | 142.25 / 213.97  |
   +---------+-----------------+----------------+-----------------+------------------+------------------+
   | sf      | 4.174 / 6.014   | 2.090 / 3.017  | 0.5007 / 0.5016 | 75.13 / 108.25   | 83.48 / 120.28   |
   +---------+-----------------+----------------+-----------------+------------------+------------------+
   | fs      | 4.497 / 6.581   | 2.251 / 3.299  | 0.5004 / 0.5012 | 80.95 / 118.45   | 89.95 / 131.62   |
   +---------+-----------------+----------------+-----------------+------------------+------------------+

The 18 and 20 port currents equal 18 and 20 units to within 1e-5 at every
corner, so the ports of the full array add without loss.

The unit current was compared once with a hand calculation. A read port in
the linear region acts as one 0.4/8 device, I = K ((VGS - VT) VDS -
VDS^2 / 2). The kit's single-port figures at tt (4.3 uA at 0.3 V and 6.3
uA at 0.5 V, from a probe before this work) give K = 17.3 uA/V^2 and
VGS - VT = 0.98 V. The same fit predicts 18 ports at 77.4 uA and 113.4 uA
against 78.1 uA and 113.5 uA simulated, and a half cell of one 0.4/16
device, a ratio of 0.500.

Table 5 gives the reference bitline current of the extracted 16-row array
held at 0.4 V, with PED high and the reference rows raised one per 10 ns.
Every step adds one unit, and no step differs from another by more than
0.0001 uA.

.. table:: Table 5: Ramp of reference rows on cim_array, run S1

   +---------+---------------------+-------------------+----------------------+
   | Corner  | Pedestal, 4 units   | Step (uA)         | Full scale, 20 units |
   |         | (uA)                |                   | (uA)                 |
   +=========+=====================+===================+======================+
   | tt      | 21.70               | 5.424             | 108.49               |
   +---------+---------------------+-------------------+----------------------+
   | ss_hot  | 11.12               | 2.776             | 55.53                |
   +---------+---------------------+-------------------+----------------------+
   | ff_cold | 36.17               | 9.042             | 180.85               |
   +---------+---------------------+-------------------+----------------------+
   | sf      | 20.79               | 5.197             | 103.94               |
   +---------+---------------------+-------------------+----------------------+
   | fs      | 22.57               | 5.641             | 112.81               |
   +---------+---------------------+-------------------+----------------------+

The write check drives the trimmed array's schematic through its write
driver. Every compute cell starts at 0, each row is written to 1 with a
5 ns WWL pulse and then to 0, and the storage nodes are read from the
netlist. Table 6 gives the result. The margin is the pulse width less the
slowest flip, timed from the rising WWL to Q crossing mid-rail.

.. table:: Table 6: Write of every compute cell of cim_array_trim, run W1

   +---------+--------+---------------------+-------------+-------------------------+
   | Corner  | Errors | Slowest flip (ns)   | Margin (ns) | Q from its rail (mV)    |
   +=========+========+=====================+=============+=========================+
   | tt      | 0      | 0.166               | 4.83        | 0.12                    |
   +---------+--------+---------------------+-------------+-------------------------+
   | ss_hot  | 0      | 0.252               | 4.75        | 0.29                    |
   +---------+--------+---------------------+-------------+-------------------------+
   | ff_cold | 0      | 0.122               | 4.88        | 0.07                    |
   +---------+--------+---------------------+-------------+-------------------------+
   | sf      | 0      | 0.180               | 4.82        | 0.12                    |
   +---------+--------+---------------------+-------------+-------------------------+
   | fs      | 0      | 0.165               | 4.84        | 0.12                    |
   +---------+--------+---------------------+-------------+-------------------------+


6 Layout and sign-off
=====================

``cim_array`` covers 4326 um^2 and ``cim_array_trim`` 2297 um^2. Both pass
DRC, LVS and PEX under ``signoff run``, 0 markers of the kit's antenna deck
and the layout check of matched groups (``make lde``). The check finds the
read islands of each column as one group, 40 members in the compute column
and 44 in the reference column of ``cim_array`` (16 and 20 in
``cim_array_trim``), with SA = SB = 0.400 um, 0.800 um to the next island
on both sides, one dummy row at the top and three at the bottom of the
compute column, and one at each end of the reference column.

Magic extracts ``cim_array`` in 0.4 s, and ``signoff run
--only pex`` extracts all five cells of the library in 1.5 s. A DC run of
both arrays (run A1) takes about 3.4 s per corner. The ramp of Table 5 is a
170 ns transient of the extracted 16-row array and takes 44 s of one thread
at tt and 50 s at ss_hot. The write check of Table 6 takes about 21 s per
corner.

The schematics ``netlist/cim_array.spice`` and
``netlist/cim_array_trim.spice`` are written by ``tools/array_netlist.tcl``
from the hand-written cells of ``netlist/cim_leaf.spice``, and a test
compares the committed files with the generator's output.


7 Runs
======

Every figure above comes from one of the runs in Table 7, made on the
repository as committed with the layouts from ``make cells``.

.. table:: Table 7: Runs

   +------+--------------------------------------------------------------+-------------------------+
   | Run  | Command                                                      | Figures                 |
   +======+==============================================================+=========================+
   | A1   | ``signoff sim signoff/cim_column.toml array_dc --corner C    | Table 4                 |
   |      | --samples 0 --out DIR -j 1``, C each of the five corners     |                         |
   +------+--------------------------------------------------------------+-------------------------+
   | S1   | ``signoff sim signoff/cim_column.toml array_steps --corner C | Table 5, ramp run time  |
   |      | --samples 0 --out DIR -j 1``                                 |                         |
   +------+--------------------------------------------------------------+-------------------------+
   | W1   | ``signoff sim signoff/cim_column.toml array_write --corner C | Table 6                 |
   |      | --schematic --samples 0 --out DIR -j 1``                     |                         |
   +------+--------------------------------------------------------------+-------------------------+
   | L1   | ``signoff run signoff/cim_column.toml --only drc,lvs,pex``   | Section 6               |
   +------+--------------------------------------------------------------+-------------------------+

The write check runs on the schematic because it reads the storage nodes
by their names in the netlist, which the extracted netlist does not keep.
The array_dc and array_steps decks are extracted with capacitance only, so
their DC figures equal those of the schematic.
