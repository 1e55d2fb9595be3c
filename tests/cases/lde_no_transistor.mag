magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -176 -600 1812 800
<< pmos >>
rect 80 0 180 200
rect 424 0 524 200
rect 1112 0 1212 200
rect 1456 0 1556 200
<< pdiff >>
rect 0 0 80 200
rect 180 0 260 200
rect 344 0 424 200
rect 524 0 604 200
rect 688 0 948 200
rect 1032 0 1112 200
rect 1212 0 1292 200
rect 1376 0 1456 200
rect 1556 0 1636 200
<< poly >>
rect 80 -36 180 0
rect 424 -36 524 0
rect 1112 -36 1212 0
rect 1456 -36 1556 0
rect 80 200 180 236
rect 424 200 524 236
rect 1112 200 1212 236
rect 1456 200 1556 236
<< labels >>
rlabel comment 130 100 130 100 0 group=g
rlabel comment 130 100 130 100 0 role=D
rlabel comment 474 100 474 100 0 group=g
rlabel comment 474 100 474 100 0 role=A
rlabel comment 818 100 818 100 0 group=g
rlabel comment 818 100 818 100 0 role=C
rlabel comment 1162 100 1162 100 0 group=g
rlabel comment 1162 100 1162 100 0 role=B
rlabel comment 1506 100 1506 100 0 group=g
rlabel comment 1506 100 1506 100 0 role=D
<< end >>
