* ----------------------------------------------------------------------------
* readout_mirror.spice    Cascoded read-out mirror 4:1, drawn 8:2
* ----------------------------------------------------------------------------

.subckt readout_mirror RBL OUT VDD

* mirror row, diode side
XA1 XD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XA2 XD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XA3 XD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XA4 XD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XA5 XD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XA6 XD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XA7 XD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XA8 XD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1

* mirror row, output side
XB1 YD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XB2 YD RBL VDD VDD sg13_lv_pmos w=4u l=4u ng=1

* cascode row, diode side
XC1 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC2 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC3 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC4 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC5 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC6 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC7 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC8 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC9 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC10 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC11 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC12 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC13 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC14 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC15 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC16 RBL RBL XD VDD sg13_lv_pmos w=12u l=0.6u ng=1

* cascode row, output side
XE1 OUT RBL YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE2 OUT RBL YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE3 OUT RBL YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE4 OUT RBL YD VDD sg13_lv_pmos w=12u l=0.6u ng=1

.ends readout_mirror
