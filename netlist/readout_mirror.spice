* ----------------------------------------------------------------------------
* readout_mirror.spice    Wide-swing cascoded read-out mirror 2:1, drawn 8:4
* ----------------------------------------------------------------------------

.subckt readout_mirror RBL OUT VB VDD

* mirror row, diode side
XA1 XD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XA2 XD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XA3 XD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XA4 XD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XA5 XD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XA6 XD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XA7 XD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XA8 XD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1

* mirror row, output side
XB1 YD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XB2 YD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XB3 YD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1
XB4 YD RBL VDD VDD sg13_lv_pmos w=8u l=3u ng=1

* cascode row, diode side
XC1 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC2 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC3 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC4 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC5 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC6 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC7 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC8 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC9 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC10 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC11 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC12 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC13 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC14 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC15 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XC16 RBL VB XD VDD sg13_lv_pmos w=12u l=0.6u ng=1

* cascode row, output side
XE1 OUT VB YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE2 OUT VB YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE3 OUT VB YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE4 OUT VB YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE5 OUT VB YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE6 OUT VB YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE7 OUT VB YD VDD sg13_lv_pmos w=12u l=0.6u ng=1
XE8 OUT VB YD VDD sg13_lv_pmos w=12u l=0.6u ng=1

.ends readout_mirror
