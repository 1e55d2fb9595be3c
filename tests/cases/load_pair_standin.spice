* ----------------------------------------------------------------------------
* load_pair_standin.spice    Ideal stand-in for the read-out load pair
* ----------------------------------------------------------------------------

* Each load is near the drawn pair at the typical sheet resistance, so the
* stand-in mirror's 50 uA at full scale gives 0.32 V.
.subckt load_pair VM VR VSS
Rcompute   VM VSS 6.4k
Rreference VR VSS 6.4k
.ends load_pair
