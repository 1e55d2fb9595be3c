magic
tech ihp-sg13g2
magscale 1 2
<< nwell >>
rect -520 -600 1124 800
<< pmos >>
rect 80 0 180 200
rect 424 0 524 200
rect 768 0 868 200
<< pdiff >>
rect 0 0 80 200
rect 180 0 260 200
rect 344 0 424 200
rect 524 0 604 200
rect 688 0 768 200
rect 868 0 948 200
<< poly >>
rect 80 -36 180 0
rect 424 -36 524 0
rect 768 -36 868 0
rect 80 200 180 236
rect 424 200 524 236
rect 768 200 868 236
<< labels >>
rlabel comment 130 100 130 100 0 group=g
rlabel comment 130 100 130 100 0 role=A
rlabel comment 474 100 474 100 0 group=g
rlabel comment 474 100 474 100 0 role=B
rlabel comment 818 100 818 100 0 group=g
rlabel comment 818 100 818 100 0 role=D
<< end >>
