sequencer_cosim_trim: compiled 4-row sequencer in d_cosim with a behavioural column through the bridges
* ----------------------------------------------------------------------------
* sequencer_cosim_trim.sp    4-row sequencer model in d_cosim
* ----------------------------------------------------------------------------

* Runs from the project root after make model. Weights 0x2 are written,
* 0x3 is converted (n = 1) from an idle column, row 1 is read back, then
* 0xF is written and converted (n = 4). The patterns are asymmetric, so a
* reversed bus changes a printed figure.

.param vsupply = 1.2
.param tedge   = 10p

.options num_threads=1

* ============================================================================
* Stimulus
* ============================================================================

Vhi     HI     0 {vsupply}
Vlo     LO     0 0
Vclock  CLOCK  0 PULSE(0 {vsupply} 0.5n {tedge} {tedge} 0.49n 1n)
Vreset  RESET  0 PWL(0 {vsupply} 5n {vsupply} 5.01n 0)
Venable ENABLE 0 PWL(0 0 100n 0 100.01n {vsupply})
Vstep   STEP   0 PWL(0 0 600n 0 600.01n {vsupply})
Vwstart WSTART 0 PWL(0 0 10.2n 0 10.21n {vsupply} 11.2n {vsupply} 11.21n 0
+                    650.2n 0 650.21n {vsupply} 651.2n {vsupply} 651.21n 0)
Vcstart CSTART 0 PWL(0 0 100.2n 0 100.21n {vsupply} 101.2n {vsupply} 101.21n 0
+                    750.2n 0 750.21n {vsupply} 751.2n {vsupply} 751.21n 0)
Vrstart RSTART 0 PWL(0 0 550.2n 0 550.21n {vsupply} 551.2n {vsupply} 551.21n 0)

* row 1, weights 0x2 then 0xF, vector 0x3 then 0xF, MSB first
Ain [CLOCK RESET ENABLE WSTART CSTART RSTART
+    LO HI
+    DOUT
+    STEP STEP HI STEP
+    STEP STEP HI HI]
+   [dclock dreset denable dwstart dcstart drstart
+    drow1 drow0
+    ddout
+    dw3 dw2 dw1 dw0
+    dv3 dv2 dv1 dv0] tobit

* ============================================================================
* Sequencer
* ============================================================================

* Node order of the model: the Verilog ports in declaration order, inputs
* then outputs, each bus most significant bit first.
Aseq [dclock dreset denable dwstart dcstart drstart
+     drow1 drow0
+     ddout
+     dw3 dw2 dw1 dw0
+     dv3 dv2 dv1 dv0]
+    [dbusy ddone
+     dcount2 dcount1 dcount0
+     dover dstored dped dhalf dwe ddin deq dclk
+     drwl3 drwl2 drwl1 drwl0
+     drwlr3 drwlr2 drwlr1 drwlr0
+     dwwl3 dwwl2 dwwl1 dwwl0] sequencer

Aout [dbusy ddone
+     dcount2 dcount1 dcount0
+     dover dstored dped dhalf dwe ddin deq dclk
+     drwl3 drwl2 drwl1 drwl0
+     drwlr3 drwlr2 drwlr1 drwlr0
+     dwwl3 dwwl2 dwwl1 dwwl0]
+    [BUSY DONE
+     COUNT2 COUNT1 COUNT0
+     OVER STORED PED HALF WE DIN EQ CLK
+     RWL3 RWL2 RWL1 RWL0
+     RWLR3 RWLR2 RWLR1 RWLR0
+     WWL3 WWL2 WWL1 WWL0] tolevel

.model sequencer d_cosim simulation="build/cosim/rows4/cim_sequencer.so" delay=10p
.model tobit     adc_bridge in_low={vsupply/2} in_high={vsupply/2} rise_delay={tedge} fall_delay={tedge}
.model tolevel   dac_bridge out_low=0 out_high={vsupply} t_rise={tedge} t_fall={tedge}

* ============================================================================
* Behavioural column
* ============================================================================

* Each cell is a flip-flop that takes DIN on the rise of its WWL.
Aback [WWL0 WWL1 WWL2 WWL3 DIN CLK] [bwwl0 bwwl1 bwwl2 bwwl3 bdin bclk] tobit

Acell0 bdin bwwl0 null null bw0 null cell
Acell1 bdin bwwl1 null null bw1 null cell
Acell2 bdin bwwl2 null null bw2 null cell
Acell3 bdin bwwl3 null null bw3 null cell

Aweight [bw0 bw1 bw2 bw3] [W0 W1 W2 W3] tolevel

* n and k in volts, one volt a unit
Bn NSUM 0 V = (v(RWL0)*v(W0) + v(RWL1)*v(W1) + v(RWL2)*v(W2) + v(RWL3)*v(W3))
+            / ({vsupply}*{vsupply})
Bk KSUM 0 V = (v(RWLR0) + v(RWLR1) + v(RWLR2) + v(RWLR3)) / {vsupply}

* comparator: n above k + 1/2, taken at the rise of CLK and held
Acompare [%vd(NSUM KSUM)] [bgt] halfunit
Alatch   bgt bclk null null bdout null cell
Adout    [bdout] [DOUT] tolevel

.model halfunit adc_bridge in_low=0.5 in_high=0.5 rise_delay={tedge} fall_delay={tedge}
.model cell     d_dff clk_delay=10p ic=0

* ============================================================================
* Read-out
* ============================================================================

Bcount COUNTV 0 V = (v(COUNT0) + 2*v(COUNT1) + 4*v(COUNT2)) / {vsupply}
Bword  WORDV  0 V = (v(W0) + 2*v(W1) + 4*v(W2) + 8*v(W3)) / {vsupply}
Bline  LINEV  0 V = (v(RWLR1) + 2*v(RWLR2) + 3*v(RWLR3)) / {vsupply}

.param tfirst = 540n
.param tramp  = 460n
.param tread  = 640n
.param tlast  = 990n
.param tstop  = 1000n
.include sequencer_figures.inc

.end
