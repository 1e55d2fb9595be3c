* ----------------------------------------------------------------------------
* readout_standin.spice    Ideal stand-in for the 2:1 read-out mirror
* ----------------------------------------------------------------------------

* The relative output error runs linearly from err_mid_pct at 60 uA to
* err_full_pct at 100 uA, the bench's two input points. The deck that
* includes this file must set both parameters.

.subckt readout_mirror RBL OUT VB VDD

* diode side
Vdiode VDD RBL 0.6

* output side
Bout VDD OUT I = i(Vdiode) / 2 * (1 + 0.01 * (err_mid_pct
+ + (err_full_pct - err_mid_pct) * (i(Vdiode) - 60u) / 40u))

.ends readout_mirror
