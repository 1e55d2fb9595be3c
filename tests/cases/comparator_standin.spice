* ----------------------------------------------------------------------------
* comparator_standin.spice    Ideal clocked comparator with set offset and gain
* ----------------------------------------------------------------------------

* Below the common mode cm_split the preamplifier takes gain_low and
* offset_low_mv, above it gain_high and offset_high_mv, so PREP - PREN is
* the gain times INP - INN less the offset. Each output has 25 kohm, so a
* current pushed into it moves the decision. Its sign is taken in the first
* 0.2 ns after the rising clock edge and held on a capacitor until the next
* edge. DOUT follows through an RC whose 50 % point comes rise_ns or
* fall_ns after the hold node moves. The deck that includes this file sets
* all seven parameters. Every step is a steep tanh, because hard steps
* stall the time step.
.subckt sense_comparator INP INN CLK PED DOUT VDD VSS

* preamplifier
Bhigh HIGH VSS V = 0.5 * (1 + tanh((0.5 * (v(INP) + v(INN)) - cm_split) / 0.005))
Bgain GAIN VSS V = gain_low + (gain_high - gain_low) * v(HIGH)
Boffs OFFS VSS V = 1e-3 * (offset_low_mv + (offset_high_mv - offset_low_mv) * v(HIGH))
Bprep PREP VSS I = -(0.3 + 0.5 * v(GAIN) * (v(INP, INN) - v(OFFS))) / 25k
Bpren PREN VSS I = -(0.3 - 0.5 * v(GAIN) * (v(INP, INN) - v(OFFS))) / 25k
Rprep PREP VSS 25k
Rpren PREN VSS 25k

* latch and hold
Rdelay CLK CLKD 1k
Cdelay CLKD VSS 0.2p
Bwindow WINDOW VSS V = 0.25 * (1 + tanh((v(CLK) - 0.5 * v(VDD)) / 0.02))
+ * (1 - tanh((v(CLKD) - 0.5 * v(VDD)) / 0.02))
Bsign SIGN VSS V = 0.5 * v(VDD) * (1 + tanh(v(PREP, PREN) / (1e-6 * v(GAIN))))
Bsample HOLD VSS I = (v(HOLD) - v(SIGN)) * v(WINDOW) * 1e-2
Chold HOLD VSS 50f

* KLU finds no operating point while the hold node floats.
Rhold HOLD VSS 1T

* output
Bout DOUT VSS I = (v(DOUT) - v(HOLD)) * 0.693e-12
+ / (1e-9 * (fall_ns + (rise_ns - fall_ns) * 0.5 * (1 + tanh((v(HOLD) - v(DOUT)) / 0.01))))
Cout DOUT VSS 1p
.ends sense_comparator
