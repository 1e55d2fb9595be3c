* ----------------------------------------------------------------------------
* cascode_standin.spice    Ideal stand-in for the cascode bias
* ----------------------------------------------------------------------------

.subckt cascode_bias VDD VB VSS
Vbias VB VSS 0.3
.ends cascode_bias
