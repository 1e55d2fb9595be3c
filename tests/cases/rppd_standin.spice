* ----------------------------------------------------------------------------
* rppd_standin.spice    Resistive stand-in for the rppd load
* ----------------------------------------------------------------------------

.subckt rppd 1 2 bn w=1u l=1u
Rbody 1 2 20k
.ends rppd
