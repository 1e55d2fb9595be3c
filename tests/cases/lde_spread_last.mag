magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -176 -600 1469 800
<< pmos >>
rect 80 0 180 200
rect 424 0 524 200
rect 769 0 869 200
rect 1114 0 1214 200
<< pdiff >>
rect 0 0 80 200
rect 180 0 260 200
rect 344 0 424 200
rect 524 0 604 200
rect 688 0 769 200
rect 869 0 950 200
rect 1034 0 1114 200
rect 1214 0 1294 200
<< poly >>
rect 80 -36 180 0
rect 424 -36 524 0
rect 769 -36 869 0
rect 1114 -36 1214 0
rect 80 200 180 236
rect 424 200 524 236
rect 769 200 869 236
rect 1114 200 1214 236
<< labels >>
rlabel comment 130 100 130 100 0 group=g
rlabel comment 130 100 130 100 0 role=D
rlabel comment 474 100 474 100 0 group=g
rlabel comment 474 100 474 100 0 role=A
rlabel comment 819 100 819 100 0 group=g
rlabel comment 819 100 819 100 0 role=B
rlabel comment 1164 100 1164 100 0 group=g
rlabel comment 1164 100 1164 100 0 role=D
<< end >>
