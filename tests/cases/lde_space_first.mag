magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -175 -600 1469 800
<< pmos >>
rect 80 0 180 200
rect 425 0 525 200
rect 769 0 869 200
rect 1113 0 1213 200
<< pdiff >>
rect 0 0 80 200
rect 180 0 260 200
rect 345 0 425 200
rect 525 0 605 200
rect 689 0 769 200
rect 869 0 949 200
rect 1033 0 1113 200
rect 1213 0 1293 200
<< poly >>
rect 80 -36 180 0
rect 425 -36 525 0
rect 769 -36 869 0
rect 1113 -36 1213 0
rect 80 200 180 236
rect 425 200 525 236
rect 769 200 869 236
rect 1113 200 1213 236
<< labels >>
rlabel comment 130 100 130 100 0 group=g
rlabel comment 130 100 130 100 0 role=D
rlabel comment 475 100 475 100 0 group=g
rlabel comment 475 100 475 100 0 role=A
rlabel comment 819 100 819 100 0 group=g
rlabel comment 819 100 819 100 0 role=B
rlabel comment 1163 100 1163 100 0 group=g
rlabel comment 1163 100 1163 100 0 role=D
<< end >>
