* ----------------------------------------------------------------------------
* sense_comparator.spice    Preamplifier, StrongARM latch and NOR hold latch
* ----------------------------------------------------------------------------

.subckt sense_comparator INP INN CLK PED DOUT VDD VSS

* preamplifier pair, ABBA six times, drains PREN and PREP
XPA1 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA2 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA3 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA4 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA5 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA6 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA7 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA8 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA9 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA10 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA11 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPA12 PREN INP SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB1 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB2 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB3 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB4 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB5 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB6 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB7 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB8 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB9 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB10 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB11 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1
XPB12 PREP INN SP VDD sg13_lv_pmos w=16u l=1u ng=1

* preamplifier tail
XPT1 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT2 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT3 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT4 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT5 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT6 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT7 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT8 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT9 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT10 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT11 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT12 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT13 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT14 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT15 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT16 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT17 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPT18 SP TG VDD VDD sg13_lv_pmos w=8u l=1u ng=1

* bias diode and the tail unit that feeds the load replica
XBD BP BP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XBR NB BP VDD VDD sg13_lv_pmos w=8u l=1u ng=1

* Only the tail follows PED. The diode and the replica stay on, so the
* gates of the NMOS loads are already charged when the column wakes.
XPS TG PED BP VSS sg13_lv_nmos w=4u l=0.55u ng=1
XPU TG PED VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1

* bias resistor, BP to VSS, 10 segments
XRS1 BP BR1 VSS rppd w=0.5u l=28u
XRS2 BR1 BR2 VSS rppd w=0.5u l=28u
XRS3 BR2 BR3 VSS rppd w=0.5u l=28u
XRS4 BR3 BR4 VSS rppd w=0.5u l=28u
XRS5 BR4 BR5 VSS rppd w=0.5u l=28u
XRS6 BR5 BR6 VSS rppd w=0.5u l=28u
XRS7 BR6 BR7 VSS rppd w=0.5u l=28u
XRS8 BR7 BR8 VSS rppd w=0.5u l=28u
XRS9 BR8 BR9 VSS rppd w=0.5u l=28u
XRS10 BR9 VSS VSS rppd w=0.5u l=28u
XRSD1 VSS VSS VSS rppd w=0.5u l=28u
XRSD2 VSS VSS VSS rppd w=0.5u l=28u

* NMOS loads and their replica
XNR NB NB VSS VSS sg13_lv_nmos w=6u l=12u ng=1
XNA1 PREN NB VSS VSS sg13_lv_nmos w=6u l=12u ng=1
XNA2 PREN NB VSS VSS sg13_lv_nmos w=6u l=12u ng=1
XNA3 PREN NB VSS VSS sg13_lv_nmos w=6u l=12u ng=1
XNA4 PREN NB VSS VSS sg13_lv_nmos w=6u l=12u ng=1
XNB1 PREP NB VSS VSS sg13_lv_nmos w=6u l=12u ng=1
XNB2 PREP NB VSS VSS sg13_lv_nmos w=6u l=12u ng=1
XNB3 PREP NB VSS VSS sg13_lv_nmos w=6u l=12u ng=1
XNB4 PREP NB VSS VSS sg13_lv_nmos w=6u l=12u ng=1

* resistive loads, two segments each, and end dummies
XRA1 PREN RAM VSS rppd w=2u l=50u
XRA2 RAM  VSS VSS rppd w=2u l=50u
XRB1 PREP RBM VSS rppd w=2u l=50u
XRB2 RBM  VSS VSS rppd w=2u l=50u
XRD1 VSS  VSS VSS rppd w=2u l=50u
XRD2 VSS  VSS VSS rppd w=2u l=50u

* neutralising capacitors, each input to the opposite output
XCA INP PREP cap_cmim w=8.2u l=8.2u
XCB INN PREN cap_cmim w=8.2u l=8.2u

* latch input pair, ABBA once, drains P and Q
XA1 P PREP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XA2 P PREP S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB1 Q PREN S VDD sg13_lv_pmos w=16u l=0.55u ng=1
XB2 Q PREN S VDD sg13_lv_pmos w=16u l=0.55u ng=1

* tail, on while CLK is high, after the resets have opened
XT1 S CLKT VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1
XT2 S CLKT VDD VDD sg13_lv_pmos w=4u l=0.55u ng=1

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
