magic
tech ihp-sg13g2
magscale 1 2
<< poly >>
rect -80 0 0 200
rect -80 300 0 500
rect -80 600 0 800
rect -80 900 0 1100
rect 800 0 880 200
rect 800 300 880 500
rect 800 600 880 800
rect 800 900 880 1100
<< ppolyres >>
rect 0 0 800 200
rect 0 300 800 500
rect 0 600 800 800
rect 0 900 800 1100
<< labels >>
rlabel comment 400 100 400 100 0 group=g
rlabel comment 400 100 400 100 0 role=D
rlabel comment 400 400 400 400 0 group=g
rlabel comment 400 400 400 400 0 role=A
rlabel comment 400 700 400 700 0 group=g
rlabel comment 400 700 400 700 0 role=B
rlabel comment 400 1000 400 1000 0 group=g
rlabel comment 400 1000 400 1000 0 role=D
<< end >>
