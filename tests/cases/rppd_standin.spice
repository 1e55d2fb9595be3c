* ----------------------------------------------------------------------------
* rppd_standin.spice    Resistive stand-in for the rppd load
* ----------------------------------------------------------------------------

* The body takes the sheet resistance times its squares, without heads.
.subckt rppd 1 2 bn w=1u l=1u
Rbody 1 2 {rsh_rppd * l / w}
.ends rppd

* The kit's resistor corners set the sheet resistance, which the benches
* read to allow a crossing run.
.param rsh_rppd = 260
