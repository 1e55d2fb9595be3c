* ----------------------------------------------------------------------------
* sense_comparator.spice    PMOS-input StrongARM latch with NOR hold latch
* ----------------------------------------------------------------------------

.subckt sense_comparator INP INN CLK DOUT VDD VSS

* input pair, ABBA four times, drains P and Q
XA1 P INP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XA2 P INP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XA3 P INP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XA4 P INP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XA5 P INP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XA6 P INP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XA7 P INP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XA8 P INP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB1 Q INN S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB2 Q INN S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB3 Q INN S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB4 Q INN S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB5 Q INN S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB6 Q INN S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB7 Q INN S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB8 Q INN S VDD sg13_lv_pmos w=16u l=0.55u ng=1

* tail, on while CLK is high, after the resets have opened
XT1 S CLKT VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1
XT2 S CLKT VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1

* Keeps the pair conducting through reset, so the tail node rises less at
* the strobe and kicks less charge into the high-impedance inputs.
XK S VSS VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1

* latch, PMOS half
XLPA1 X Y P VDD sg13_lv_pmos w=8u l=0.55u ng=1
XLPA2 X Y P VDD sg13_lv_pmos w=8u l=0.55u ng=1
XLPB1 Y X Q VDD sg13_lv_pmos w=8u l=0.55u ng=1
XLPB2 Y X Q VDD sg13_lv_pmos w=8u l=0.55u ng=1

* latch, NMOS half
XLNA1 X Y VSS VSS sg13_lv_nmos w=8u l=0.55u ng=1
XLNA2 X Y VSS VSS sg13_lv_nmos w=8u l=0.55u ng=1
XLNB1 Y X VSS VSS sg13_lv_nmos w=8u l=0.55u ng=1
XLNB2 Y X VSS VSS sg13_lv_nmos w=8u l=0.55u ng=1

* reset of both stages while CLK is low
XRP P CLKB VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1
XRQ Q CLKB VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1
XRX X CLKB VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1
XRY Y CLKB VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1

* clock inverter and tail delay
XCP CLKB CLK VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1
XCN CLKB CLK VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1
XDP1 CLKX CLKB VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1
XDN1 CLKX CLKB VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1
XDP2 CLKT CLKX VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1
XDN2 CLKT CLKX VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1

* hold latch, QN = NOR(Y, QL)
XN1P SN1 Y VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1
XN1Q QN QL SN1 VDD sg13_lv_pmos w=4u l=0.55u ng=1
XN1A QN Y VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1
XN1B QN QL VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1

* hold latch, QL = NOR(X, QN)
XN2P SN2 X VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1
XN2Q QL QN SN2 VDD sg13_lv_pmos w=4u l=0.55u ng=1
XN2A QL X VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1
XN2B QL QN VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1

* output driver
XOP DOUT QN VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1
XON DOUT QN VSS VSS sg13_lv_nmos w=4u l=0.55u ng=1

.ends sense_comparator
