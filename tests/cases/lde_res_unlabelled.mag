magic
tech ihp-sg13g2
magscale 1 2
<< poly >>
rect 0 -80 200 0
rect 300 -80 500 0
rect 600 -80 800 0
rect 900 -80 1100 0
rect 1200 -80 1400 0
rect 0 800 200 880
rect 300 800 500 880
rect 600 800 800 880
rect 900 800 1100 880
rect 1200 800 1400 880
<< ppolyres >>
rect 0 0 200 800
rect 300 0 500 800
rect 600 0 800 800
rect 900 0 1100 800
rect 1200 0 1400 800
<< labels >>
rlabel comment 100 400 100 400 0 group=g
rlabel comment 100 400 100 400 0 role=D
rlabel comment 400 400 400 400 0 group=g
rlabel comment 400 400 400 400 0 role=A
rlabel comment 1000 400 1000 400 0 group=g
rlabel comment 1000 400 1000 400 0 role=B
rlabel comment 1300 400 1300 400 0 group=g
rlabel comment 1300 400 1300 400 0 role=D
<< end >>
