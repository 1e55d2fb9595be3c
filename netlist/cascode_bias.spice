* ----------------------------------------------------------------------------
* cascode_bias.spice    Cascode gate bias of the read-out mirrors
* ----------------------------------------------------------------------------

.subckt cascode_bias VDD VB VSS

* diode
XP VB VB VDD VDD sg13_lv_pmos w=1u l=8u ng=1

* load, 24 segments in series
XR1  VB  R1  VSS rppd w=0.5u l=16u
XR2  R1  R2  VSS rppd w=0.5u l=16u
XR3  R2  R3  VSS rppd w=0.5u l=16u
XR4  R3  R4  VSS rppd w=0.5u l=16u
XR5  R4  R5  VSS rppd w=0.5u l=16u
XR6  R5  R6  VSS rppd w=0.5u l=16u
XR7  R6  R7  VSS rppd w=0.5u l=16u
XR8  R7  R8  VSS rppd w=0.5u l=16u
XR9  R8  R9  VSS rppd w=0.5u l=16u
XR10 R9  R10 VSS rppd w=0.5u l=16u
XR11 R10 R11 VSS rppd w=0.5u l=16u
XR12 R11 R12 VSS rppd w=0.5u l=16u
XR13 R12 R13 VSS rppd w=0.5u l=16u
XR14 R13 R14 VSS rppd w=0.5u l=16u
XR15 R14 R15 VSS rppd w=0.5u l=16u
XR16 R15 R16 VSS rppd w=0.5u l=16u
XR17 R16 R17 VSS rppd w=0.5u l=16u
XR18 R17 R18 VSS rppd w=0.5u l=16u
XR19 R18 R19 VSS rppd w=0.5u l=16u
XR20 R19 R20 VSS rppd w=0.5u l=16u
XR21 R20 R21 VSS rppd w=0.5u l=16u
XR22 R21 R22 VSS rppd w=0.5u l=16u
XR23 R22 R23 VSS rppd w=0.5u l=16u
XR24 R23 VSS VSS rppd w=0.5u l=16u

* end dummies
XRD1 VSS VSS VSS rppd w=0.5u l=16u
XRD2 VSS VSS VSS rppd w=0.5u l=16u

* decoupling, inverted
XC VDD VB VDD VDD sg13_lv_pmos w=10u l=10u ng=1

.ends cascode_bias
