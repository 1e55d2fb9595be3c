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
rect 80 400 180 600
rect 424 400 524 600
rect 768 400 868 600
rect 1112 400 1212 600
<< pdiff >>
rect 0 0 80 200
rect 180 0 260 200
rect 344 0 424 200
rect 524 0 604 200
rect 688 0 768 200
rect 868 0 948 200
rect 1032 0 1112 200
rect 1212 0 1292 200
rect 0 400 80 600
rect 180 400 260 600
rect 344 400 424 600
rect 524 400 604 600
rect 688 400 768 600
rect 868 400 948 600
rect 1032 400 1112 600
rect 1212 400 1292 600
<< poly >>
rect 80 -36 180 0
rect 424 -36 524 0
rect 768 -36 868 0
rect 1112 -36 1212 0
rect 80 200 180 236
rect 424 200 524 236
rect 768 200 868 236
rect 1112 200 1212 236
rect 80 364 180 400
rect 424 364 524 400
rect 768 364 868 400
rect 1112 364 1212 400
rect 80 600 180 636
rect 424 600 524 636
rect 768 600 868 636
rect 1112 600 1212 636
<< labels >>
rlabel comment 130 100 130 100 0 group=g
rlabel comment 130 100 130 100 0 role=D
rlabel comment 474 100 474 100 0 group=g
rlabel comment 474 100 474 100 0 role=A
rlabel comment 818 100 818 100 0 group=g
rlabel comment 818 100 818 100 0 role=B
rlabel comment 1162 100 1162 100 0 group=g
rlabel comment 1162 100 1162 100 0 role=D
<< end >>
