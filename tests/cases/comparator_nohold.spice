* ----------------------------------------------------------------------------
* comparator_nohold.spice    Stand-in whose DOUT is high in reset
* ----------------------------------------------------------------------------

* A PMOS-input StrongARM behind a NAND set-reset latch, as in the design
* review's fault 2: DOUT follows the decision while CLK is high and is 1
* whenever CLK is low. The preamplifier has a gain of 7, offset_mv and
* 25 kohm at each output.
.subckt sense_comparator INP INN CLK PED DOUT VDD VSS
Bprep PREP VSS I = -(0.3 + 3.5 * (v(INP, INN) - 1e-3 * offset_mv)) / 25k
Bpren PREN VSS I = -(0.3 - 3.5 * (v(INP, INN) - 1e-3 * offset_mv)) / 25k
Rprep PREP VSS 25k
Rpren PREN VSS 25k
Rdelay CLK CLKD 1k
Cdelay CLKD VSS 0.2p
Bwindow WINDOW VSS V = 0.25 * (1 + tanh((v(CLK) - 0.5 * v(VDD)) / 0.02))
+ * (1 - tanh((v(CLKD) - 0.5 * v(VDD)) / 0.02))
Bsign SIGN VSS V = 0.5 * v(VDD) * (1 + tanh(v(PREP, PREN) / 7e-6))
Bsample HOLD VSS I = (v(HOLD) - v(SIGN)) * v(WINDOW) * 1e-2
Chold HOLD VSS 50f

* KLU finds no operating point while the hold node floats.
Rhold HOLD VSS 1T
Bout DOUT VSS V = v(VDD) + (v(HOLD) - v(VDD)) * 0.5 * (1 + tanh((v(CLK) - 0.5 * v(VDD)) / 0.02))
.ends sense_comparator
