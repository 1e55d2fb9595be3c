magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -175 -600 1470 800
<< pmos >>
rect 80 0 180 200
rect 425 0 525 200
rect 770 0 870 200
rect 1114 0 1214 200
<< pdiff >>
rect 0 0 80 200
rect 180 0 260 200
rect 344 0 425 200
rect 525 0 606 200
rect 690 0 770 200
rect 870 0 950 200
rect 1034 0 1114 200
rect 1214 0 1294 200
<< poly >>
rect 80 -36 180 0
rect 425 -36 525 0
rect 770 -36 870 0
rect 1114 -36 1214 0
rect 80 200 180 236
rect 425 200 525 236
rect 770 200 870 236
rect 1114 200 1214 236
<< labels >>
rlabel comment 130 100 130 100 0 group=g
rlabel comment 130 100 130 100 0 role=D
rlabel comment 475 100 475 100 0 group=g
rlabel comment 475 100 475 100 0 role=A
rlabel comment 820 100 820 100 0 group=g
rlabel comment 820 100 820 100 0 role=B
rlabel comment 1164 100 1164 100 0 group=g
rlabel comment 1164 100 1164 100 0 role=D
<< end >>
