* ----------------------------------------------------------------------------
* comparator_skew.sp    Comparator offset with extra capacitance on INN
* ----------------------------------------------------------------------------

* The offset bench with 5.2 fF more from INN to VDD, the excess of an
* earlier comparator layout, where the pair's VDD rail lay beside the INN
* rail only. The element comes first because the included bench ends the
* deck.
.param c_skew = 5.2f
Cskew INN VDD {c_skew}

.include comparator.sp
