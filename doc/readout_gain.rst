====================
Read-out mirror gain
====================

``readout_mirror`` copies the bitline current into the load resistor at a
ratio of 4:1. It is drawn as ten equal single-gate sg13_lv_pmos islands,
eight in the diode on RBL and two in the output on OUT, with every source and
well on VDD. Because the islands are equal, the drawn ratio 2/8 is exactly
1/4, and the systematic gain error that remains comes from the output
conductance acting on the difference between the output's source-drain
voltage and the diode's. Mismatch adds a random error on top, which the two
output islands dominate.


1 Cell
======

The islands of the cell are listed in Table 1.

.. table:: Table 1: Islands of readout_mirror

   ======== ============ ======= ======= ===== ====
   Group    Instances    W       L       Drain Gate
   ======== ============ ======= ======= ===== ====
   Diode    XA1 to XA8   4.00 um 2.00 um RBL   RBL
   Output   XB1, XB2     4.00 um 2.00 um OUT   RBL
   ======== ============ ======= ======= ===== ====


2 Testbench
===========

``bench/readout_gain.sp`` sinks the bitline current from RBL with an ideal
current source and loads OUT with an ideal 22.2 kohm resistor to ground. That
value is the R_L which puts VM at 0.8 V at ff_cold full scale (18 units of
about 8 uA, 36 uA out). A resistor is used rather than a source at
R_L I_in / 4, so the output's drain voltage follows its own current as it
does in the column. The resistor is ideal, so the rppd corner does not move
the load line. Zero-volt sources read I_in and I_out, and one DC sweep gives
both cases of Table 2.

.. table:: Table 2: Input cases

   ========== ===== ====== ============ ==========
   Case       Units I_in   Ideal I_out  Ideal VM
   ========== ===== ====== ============ ==========
   Mid-scale  10    50 uA  12.5 uA      0.2775 V
   Full scale 18    90 uA  22.5 uA      0.4995 V
   ========== ===== ====== ============ ==========

The unit current is held at its tt value of 5 uA in every corner, so a
corner changes the mirror, the supply and the temperature, but not the
input or the load line. The bench prints the figures in Table 3.

.. table:: Table 3: Figures of readout_gain

   ====================== ================================================ ====
   Figure                 Meaning                                          Unit
   ====================== ================================================ ====
   gain_err_pct           larger of abs(4 I_out / I_in - 1) of the cases   %
   gain_err_mid_pct       4 I_out / I_in - 1 at mid-scale, signed          %
   gain_err_full_pct      4 I_out / I_in - 1 at full scale, signed         %
   vm_mid_v, vm_full_v    VM                                               V
   rbl_mid_v, rbl_full_v  RBL                                              V
   ====================== ================================================ ====

Row gain_err holds gain_err_pct at 1.0 % or less, and the stretch row
gain_err_goal at 0.5 %, at five corners with 30 mismatch samples each.


3 Hand calculation
==================

Every island has the same source-gate voltage V_SG and no body bias. A diode
island runs at V_SD = V_SG and carries I_in / 8. An output island runs at
V_SD = VDD - VM, so its current differs from that of a diode island only
through the output conductance, and

.. math::

   \frac{4 I_{out}}{I_{in}} - 1
     = \exp\left( \int_{V_{SG}}^{VDD - VM} \frac{g_{ds}}{I_d}\, dV_{SD} \right) - 1
     \approx \frac{g_{ds}}{I_d} \left( VDD - VM - V_{SG} \right)

At mid-scale VM is low and the output sits 0.30 V further from VDD than the
diode, which makes the gain high. At full scale the two voltages nearly
coincide. The ratio g_ds / I_d was read from operating points of a single
island (W 4 um, L 2 um) with the kit's tt model at 27 C, at the diode's V_SG
from the bench, and at three drain voltages from V_SG to the output's V_SD.
Table 4 lists them.

.. table:: Table 4: Output conductance of one island at tt

   ========== ======== ======== ========= ============ ========
   Case       V_SG (V) V_SD (V) I_d       g_ds         g_ds/I_d
   ========== ======== ======== ========= ============ ========
   Mid-scale  0.61618  0.61618  6.250 uA  0.2539 uA/V  0.0406/V
   Mid-scale  0.61618  0.76804  6.283 uA  0.1897 uA/V  0.0302/V
   Mid-scale  0.61618  0.91989  6.309 uA  0.1520 uA/V  0.0241/V
   Full scale 0.71326  0.71326  11.250 uA 0.3605 uA/V  0.0320/V
   Full scale 0.71326  0.70699  11.248 uA 0.3656 uA/V  0.0325/V
   Full scale 0.71326  0.70071  11.246 uA 0.3709 uA/V  0.0330/V
   ========== ======== ======== ========= ============ ========

The integral was taken by Simpson's rule over the three points. Table 5
compares the result with the bench's nominal tt run.

.. table:: Table 5: Gain error at tt, hand calculation and simulation

   ========== ============= =========== =========== =====================
   Case       V_SD - V_SG   Hand        Simulated   Hand / simulated
   ========== ============= =========== =========== =====================
   Mid-scale  +0.3037 V     +0.943 %    +0.942 %    1.001
   Full scale -0.0126 V     -0.0408 %   -0.0412 %   0.99
   ========== ============= =========== =========== =====================

Both cases agree in sign, and the ratio of hand to simulated error lies
between 0.99 and 1.001, so a slip of a factor of two (0.47 % or 1.88 % at
mid-scale) or a swapped sign would stand out. Note that g_ds / I_d falls
from 0.041/V to 0.024/V across the mid-scale span, so a single value taken
at the diode overstates the mid-scale error at 1.24 %.


4 Simulated gain error
======================

4.1 Nominal
-----------

Table 6 gives the nominal figures on the schematic. The last column is the
mid-scale error divided by its V_SD difference, and at every corner it lies
between 0.029/V and 0.034/V, inside the range of Table 4. The nominal error
is therefore output conductance at all five corners. It is largest at
ff_cold, where the higher supply and the lower V_SG leave the output 0.47 V
further from VDD than the diode at mid-scale.

.. table:: Table 6: Nominal gain error per corner

   ======= ====== ============ ========= ============ ========= ============ =========
   Corner  VDD    V_SD - V_SG  Error     V_SD - V_SG  Error     gain_err_pct Error per
           (V)    mid (V)      mid (%)   full (V)     full (%)  (%)          volt, mid
   ======= ====== ============ ========= ============ ========= ============ =========
   tt      1.20   +0.304       +0.942    -0.013       -0.041    0.942        0.031/V
   ss_hot  1.08   +0.153       +0.446    -0.180       -0.652    0.652        0.029/V
   ff_cold 1.32   +0.472       +1.609    +0.167       +0.554    1.609        0.034/V
   sf      1.20   +0.329       +1.054    +0.013       +0.044    1.054        0.032/V
   fs      1.20   +0.279       +0.843    -0.037       -0.117    0.843        0.030/V
   ======= ====== ============ ========= ============ ========= ============ =========

4.2 Mismatch
------------

Table 7 gives the 30 mismatch samples at each corner. Row gain_err is not
met on the schematic. The worst sample is 3.16 % at ff_cold (sample 18), and
every corner has samples above 1.0 %. ff_cold and sf fail at their nominal
points already (1.61 % and 1.05 %). At tt, ss_hot and fs a nominal error of
0.65 % to 0.94 % and a mismatch sigma of 0.30 % to 0.45 % together exceed
the limit. Sample 18 is the worst at every corner, about three sigma above
the mean.

.. table:: Table 7: Gain error over 30 mismatch samples

   ======= ========== ========== ========== ========== ========== ========= ========
   Corner  Mean mid   Sigma mid  Mean full  Sigma full Least      Worst     Samples
           (%)        (%)        (%)        (%)        gain_err   gain_err  over 1 %
                                                       (%)        (%)
   ======= ========== ========== ========== ========== ========== ========= ========
   tt      +0.956     0.448      -0.036     0.347      0.484      2.306     14
   ss_hot  +0.455     0.383      -0.650     0.299      0.582      1.604     5
   ff_cold +1.628     0.509      +0.563     0.388      0.529      3.161     27
   sf      +1.068     0.450      +0.050     0.348      0.429      2.424     16
   fs      +0.856     0.447      -0.111     0.347      0.500      2.203     11
   ======= ========== ========== ========== ========== ========== ========= ========

The gain sigma at tt full scale, 0.35 %, is above the 0.27 % per mirror that
the matching budget carries (Architecture, Section 7.2). The tool and kit
observations give 0.27 % for a 2:8 mirror of the same islands, whose output
has eight islands rather than two.


5 Planted fault
===============

The fault ``readout_finger_missized`` narrows output island XB1 from 4 um to
3.5 um. At tt it gives the figures in Table 8.

.. table:: Table 8: Gain error with XB1 at 3.5 um, tt

   ======================= ========== ========== ============
   Run                     Mid (%)    Full (%)   gain_err_pct
   ======================= ========== ========== ============
   Nominal                 -5.002     -5.887     5.887
   30 samples, range                             4.88 to 6.65
   ======================= ========== ========== ============

At the full-scale bias a 3.5 um island carries 0.881 of a 4 um island's
current rather than 7/8, so the output falls by 5.94 % at equal VM, and the
lower VM (0.470 V) returns about 0.1 % through the output conductance. The
fault moves gain_err by about five times the limit. Note that the fault
counts as caught only once the clean cell meets the row.


6 Runs
======

The figures above come from the runs in Table 9. The signoff runs were made
from the project's root with OMP_NUM_THREADS=1, and the fault runs from a
copy of the project with the fault's patch applied (``patch -p1``). The
single-island decks of Section 7 were run in a scratch folder beside a copy
of the kit's ``.spiceinit``, with PDK=ihp-sg13g2.

.. table:: Table 9: Runs

   ========= ======================================================================================== ==========
   Tables    Command                                                                                  Date
   ========= ======================================================================================== ==========
   5, 6      ``signoff sim signoff/cim_column.toml readout_gain --schematic --corner C --samples 0``  2026-12-25
   7         ``signoff sim signoff/cim_column.toml readout_gain --schematic --corner C --samples 30`` 2026-12-25
   4, 5      ``ngspice -b finger_gds.sp``                                                             2026-12-25
   8         ``signoff sim ... --corner tt --samples 0``, then ``--samples 30``, on the fault copy    2026-12-25
   Section 5 ``ngspice -b narrow_island.sp``                                                          2026-12-25
   ========= ======================================================================================== ==========

C stands for each of tt, ss_hot, ff_cold, sf and fs.


7 Single-island decks
=====================

The deck that gave Table 4 is listed below. The diode's V_SG and the
output's V_SD are the bench's tt nominal values.

.. code-block:: spice

   read-out finger gds/Id along VSD at the diode's VSG, tt
   .lib cornerMOSlv.lib mos_tt
   .options num_threads=1 reltol=1e-4
   .temp 27
   Vs S 0 1.2
   Vg S G 0.61618
   Vd S D 0.61618
   X1 D G S S sg13_lv_pmos w=4u l=2u ng=1
   .control
   foreach vsg 0.61618 0.71326
     alter Vg dc = $vsg
     if $vsg < 0.7
       set drains = ( 0.61618 0.76804 0.91989 )
     else
       set drains = ( 0.71326 0.70699 0.70071 )
     end
     foreach vsd $drains
       alter Vd dc = $vsd
       op
       let ratio = @n.x1.nsg13_lv_pmos[gds] / @n.x1.nsg13_lv_pmos[ids]
       echo "vsg $vsg vsd $vsd id $&@n.x1.nsg13_lv_pmos[ids] gds $&@n.x1.nsg13_lv_pmos[gds] gds_over_id $&ratio"
     end
   end
   .endc
   .end

The narrow-island figure of Section 5 comes from the same set-up with two
islands, W 4 um and W 3.5 um, side by side at V_SG 0.71326 V and V_SD
0.70071 V, and the ratio of their ``ids``.
