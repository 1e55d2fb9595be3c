* ----------------------------------------------------------------------------
* comparator_nohold.spice    Stand-in whose DOUT is high in reset
* ----------------------------------------------------------------------------

* A PMOS-input StrongARM behind a NAND set-reset latch, as in the design
* review's fault 2: DOUT follows the decision while CLK is high and is 1
* whenever CLK is low.
.subckt sense_comparator INP INN CLK DOUT VDD VSS
Rdelay CLK CLKD 1k
Cdelay CLKD VSS 0.2p
Bwindow WINDOW VSS V = 0.25 * (1 + tanh((v(CLK) - 0.5 * v(VDD)) / 0.02))
+ * (1 - tanh((v(CLKD) - 0.5 * v(VDD)) / 0.02))
Bsign SIGN VSS V = 0.5 * v(VDD) * (1 + tanh((1000 * v(INP, INN) - offset_mv) / 0.01))
Bsample HOLD VSS I = (v(HOLD) - v(SIGN)) * v(WINDOW) * 1e-2
Chold HOLD VSS 50f
Bout DOUT VSS V = v(VDD) + (v(HOLD) - v(VDD)) * 0.5 * (1 + tanh((v(CLK) - 0.5 * v(VDD)) / 0.02))
.ends sense_comparator
