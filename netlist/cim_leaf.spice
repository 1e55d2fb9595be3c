* ----------------------------------------------------------------------------
* cim_leaf.spice    Bit cell, replicas and drivers of the array
* ----------------------------------------------------------------------------

* 8T compute cell: latch written from WBL and WBLB under WWL, read port of
* access (RWL) and data (Q) devices in series from RBL to VSS
.subckt cim_bitcell RBL RWL WWL WBL WBLB VDD VSS
XRA RBL RWL RN  VSS sg13_lv_nmos w=0.4u l=4u ng=1
XRD RN  Q   VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
XA1 WBL  WWL Q  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XA2 WBLB WWL QB VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN1 QB Q  VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN2 Q  QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1 QB Q  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2 Q  QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends cim_bitcell

* Replica: the bit cell with Q strapped to VDD and WWL tied to VSS, so its
* read port conducts as a stored one and it holds no state.
.subckt cim_replica RBL RWL WBL WBLB VDD VSS
XRA RBL RWL RN  VSS sg13_lv_nmos w=0.4u l=4u ng=1
XRD RN  VDD VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
XA1 WBL  VSS VDD VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XA2 WBLB VSS QB  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN1 QB VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN2 VDD QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1 QB VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2 VDD QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends cim_replica

* Half cell: two replica read ports in series, drawn as two replica rows
.subckt cim_half RBL RWL WBL WBLB VDD VSS
XRA1 RBL RWL RN1 VSS sg13_lv_nmos w=0.4u l=4u ng=1
XRD1 RN1 VDD H   VSS sg13_lv_nmos w=0.4u l=4u ng=1
XRA2 H   RWL RN2 VSS sg13_lv_nmos w=0.4u l=4u ng=1
XRD2 RN2 VDD VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
XA11 WBL  VSS VDD VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XA21 WBLB VSS QB1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN11 QB1 VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN21 VDD QB1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP11 QB1 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP21 VDD QB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XA12 WBL  VSS VDD VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XA22 WBLB VSS QB2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN12 QB2 VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN22 VDD QB2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP12 QB2 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP22 VDD QB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends cim_half

* row driver, two equal inverters that share their supply contacts
.subckt cim_buffer A Y VDD VSS
XP1 AN A  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN1 AN A  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP2 Y  AN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN2 Y  AN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends cim_buffer

* write driver, WBL = DIN and WBLB = not DIN while WE is high, both low
* otherwise; every gate is drawn at the row widths of the buffers
.subckt cim_write_driver DIN WE WBL WBLB VDD VSS
XPI  DINB DIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNI  DINB DIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPT1 TN  DIN  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPT2 TN  WE   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNT1 TN  DIN  TS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNT2 TS  WE   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPF1 FN  DINB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPF2 FN  WE   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNF1 FN  DINB FS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNF2 FS  WE   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPT3 WBL  TN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNT3 WBL  TN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPF3 WBLB FN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNF3 WBLB FN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends cim_write_driver
