* ----------------------------------------------------------------------------
* cascode_bias.spice    Cascode gate bias of the read-out mirrors
* ----------------------------------------------------------------------------

.subckt cascode_bias VDD VB VSS

* diode
XP VB VB VDD VDD sg13_lv_pmos w=10u l=8u ng=1

* load, 6 segments in series
XR1 VB  R1  VSS rppd w=1u l=13u
XR2 R1  R2  VSS rppd w=1u l=13u
XR3 R2  R3  VSS rppd w=1u l=13u
XR4 R3  R4  VSS rppd w=1u l=13u
XR5 R4  R5  VSS rppd w=1u l=13u
XR6 R5  VSS VSS rppd w=1u l=13u

* end dummies
XRD1 VSS VSS VSS rppd w=1u l=13u
XRD2 VSS VSS VSS rppd w=1u l=13u

* decoupling, inverted
XC VDD VB VDD VDD sg13_lv_pmos w=10u l=10u ng=1

.ends cascode_bias
