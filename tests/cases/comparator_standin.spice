* ----------------------------------------------------------------------------
* comparator_standin.spice    Ideal clocked comparator with set offset
* ----------------------------------------------------------------------------

* The sign of INP - INN less offset_mv is taken in the first 0.2 ns after
* the rising clock edge and held on a capacitor until the next edge, with
* hysteresis_mv added against the last decision. DOUT follows through an
* RC whose 50 % point comes rise_ns or fall_ns after the hold node moves.
* The deck that includes this file sets all four parameters. Every step is
* a steep tanh, because hard steps stall the time step.
.subckt sense_comparator INP INN CLK DOUT VDD VSS
Rdelay CLK CLKD 1k
Cdelay CLKD VSS 0.2p
Bwindow WINDOW VSS V = 0.25 * (1 + tanh((v(CLK) - 0.5 * v(VDD)) / 0.02))
+ * (1 - tanh((v(CLKD) - 0.5 * v(VDD)) / 0.02))
Bsign SIGN VSS V = 0.5 * v(VDD) * (1 + tanh((1000 * v(INP, INN) - offset_mv
+ - hysteresis_mv * (0.5 - 0.5 * (1 + tanh((v(HOLD) - 0.5 * v(VDD)) / 0.02)))) / 0.01))
Bsample HOLD VSS I = (v(HOLD) - v(SIGN)) * v(WINDOW) * 1e-2
Chold HOLD VSS 50f
Bout DOUT VSS I = (v(DOUT) - v(HOLD)) * 0.693e-12
+ / (1e-9 * (fall_ns + (rise_ns - fall_ns) * 0.5 * (1 + tanh((v(HOLD) - v(DOUT)) / 0.01))))
Cout DOUT VSS 1p
.ends sense_comparator
