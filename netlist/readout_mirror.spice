* ----------------------------------------------------------------------------
* readout_mirror.spice    Read-out mirror 4:1, drawn 8:2
* ----------------------------------------------------------------------------

.subckt readout_mirror RBL OUT VDD

* diode, eight islands
XA1 RBL RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XA2 RBL RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XA3 RBL RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XA4 RBL RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XA5 RBL RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XA6 RBL RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XA7 RBL RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XA8 RBL RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1

* output, two islands
XB1 OUT RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XB2 OUT RBL VDD VDD sg13_lv_pmos w=4u l=2u ng=1

.ends readout_mirror
