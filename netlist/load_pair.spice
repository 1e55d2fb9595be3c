* ----------------------------------------------------------------------------
* load_pair.spice    Matched rppd load resistors of the read-out
* ----------------------------------------------------------------------------

* Row D A B B A D, each load two segments in series.
.subckt load_pair VM VR VSS

* compute-side load, VM to VSS
XA1 VM  AM  VSS rppd w=4.2u l=52u
XA2 AM  VSS VSS rppd w=4.2u l=52u

* reference-side load, VR to VSS
XB1 VR  BM  VSS rppd w=4.2u l=52u
XB2 BM  VSS VSS rppd w=4.2u l=52u

* end dummies
XD1 VSS VSS VSS rppd w=4.2u l=52u
XD2 VSS VSS VSS rppd w=4.2u l=52u

.ends load_pair
