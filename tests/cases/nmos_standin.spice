* ----------------------------------------------------------------------------
* nmos_standin.spice    Resistive stand-in for sg13_lv_nmos
* ----------------------------------------------------------------------------

* Two in series across 0.6 V carry 5 uA, so twelve read ports draw 60 uA
* and twenty draw 100 uA, the two points of the stand-in mirror.
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
Rchannel d s 60k
.ends sg13_lv_nmos
