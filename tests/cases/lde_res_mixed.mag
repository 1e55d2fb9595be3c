magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -176 -600 1468 800
<< pmos >>
rect 80 0 180 200
rect 424 0 524 200
rect 768 0 868 200
rect 1112 0 1212 200
<< pdiff >>
rect 0 0 80 200
rect 180 0 260 200
rect 344 0 424 200
rect 524 0 604 200
rect 688 0 768 200
rect 868 0 948 200
rect 1032 0 1112 200
rect 1212 0 1292 200
<< poly >>
rect 80 -36 180 0
rect 424 -36 524 0
rect 768 -36 868 0
rect 1112 -36 1212 0
rect 80 200 180 236
rect 424 200 524 236
rect 768 200 868 236
rect 1112 200 1212 236
rect 0 1120 200 1200
rect 300 1120 500 1200
rect 0 2000 200 2080
rect 300 2000 500 2080
<< ppolyres >>
rect 0 1200 200 2000
rect 300 1200 500 2000
<< labels >>
rlabel comment 130 100 130 100 0 group=g
rlabel comment 130 100 130 100 0 role=D
rlabel comment 474 100 474 100 0 group=g
rlabel comment 474 100 474 100 0 role=A
rlabel comment 818 100 818 100 0 group=g
rlabel comment 818 100 818 100 0 role=B
rlabel comment 1162 100 1162 100 0 group=g
rlabel comment 1162 100 1162 100 0 role=D
rlabel comment 100 1600 100 1600 0 group=g
rlabel comment 100 1600 100 1600 0 role=A
rlabel comment 400 1600 400 1600 0 group=g
rlabel comment 400 1600 400 1600 0 role=B
<< end >>
