magic
tech ihp-sg13g2
magscale 1 2
<< nmos >>
rect 0 80 200 180
rect 0 424 200 524
rect 0 768 200 868
<< ndiff >>
rect 0 0 200 80
rect 0 180 200 260
rect 0 344 200 424
rect 0 524 200 604
rect 0 688 200 768
rect 0 868 200 948
<< poly >>
rect -36 80 0 180
rect 200 80 236 180
rect -36 424 0 524
rect 200 424 236 524
rect -36 768 0 868
rect 200 768 236 868
<< labels >>
rlabel comment 100 130 100 130 0 group=g
rlabel comment 100 130 100 130 0 role=D
rlabel comment 100 474 100 474 0 group=g
rlabel comment 100 474 100 474 0 role=A
rlabel comment 100 818 100 818 0 group=g
rlabel comment 100 818 100 818 0 role=B
<< end >>
