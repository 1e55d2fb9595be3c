* ----------------------------------------------------------------------------
* mirror_1to4.spice    Library mirror 1:4, drawn 2:8
* ----------------------------------------------------------------------------

.subckt mirror_1to4 IN OUT VDD

* diode, two islands
XA1 IN IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XA2 IN IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1

* output, eight islands
XB1 OUT IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XB2 OUT IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XB3 OUT IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XB4 OUT IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XB5 OUT IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XB6 OUT IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XB7 OUT IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XB8 OUT IN VDD VDD sg13_lv_pmos w=4u l=2u ng=1

.ends mirror_1to4
