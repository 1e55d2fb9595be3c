array_dc: reference bitline current of the array on held bitlines
* ----------------------------------------------------------------------------
* array_dc.sp    Unit, half-cell and pedestal currents of the array
* ----------------------------------------------------------------------------

.param vsupply = {vdd}

.options num_threads=1 reltol=1e-4

* supply and held bitlines
* Both bitlines of both arrays hang on BL through their own 0 V sources, so
* one sweep of Vbl gives every current at 0.3 V and 0.5 V.
Vdd     VDD 0 {vsupply}
Vbl     BL  0 0.3
Vtrbl   BL  TRBL  0
Vtrblr  BL  TRBLR 0
Vfrbl   BL  FRBL  0
Vfrblr  BL  FRBLR 0

* word lines, all low until a case raises them
Vone    ONE  0 0
Vhalf   HALF 0 0
Vramp   RAMP 0 0
Vtop    TOP  0 0
Vped    PED  0 0

* trimmed array, one read port or the half cell
xtrim TRBL TRBLR
+ 0 0 0 0
+ ONE 0 0 0
+ 0 0 0 0
+ 0 HALF 0 0 VDD 0 cim_array_trim

* full array, RWLR0 to RWLR13 on RAMP, RWLR14 and RWLR15 on TOP
xfull FRBL FRBLR
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RAMP RAMP RAMP RAMP RAMP RAMP RAMP RAMP RAMP RAMP RAMP RAMP RAMP RAMP TOP TOP
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PED 0 0 0 VDD 0 cim_array

.csparam level = {vsupply}

* hand check at tt
* A read port is one 0.4/8 device in the linear region, so
* I = K ((VGS - VT) VDS - VDS^2 / 2). The kit's single-port probe (4.3 uA at
* 0.3 V, 6.3 uA at 0.5 V) gives K = 17.3 uA/V^2 and VGS - VT = 0.98 V, which
* puts 18 ports at 77 uA and 113 uA and 20 ports at 86 uA and 126 uA. The
* half cell is one 0.4/16 device with K/2, a ratio of 0.500. K is 346 uA/V^2
* per square, an effective mobility of 225 cm^2/Vs over the model card's
* 2.24 nm oxide (15.4 fF/um^2), about half its low-field 456 cm^2/Vs.

.control
* every line low
dc Vbl 0.3 0.5 0.2
let leak_trim_03 = 1e9 * i(Vtrblr)[0]
let leak_trim_05 = 1e9 * i(Vtrblr)[1]
let leak_full_03 = 1e9 * i(Vfrblr)[0]
let leak_full_05 = 1e9 * i(Vfrblr)[1]
set leak_trim_03 = "$&leak_trim_03"
set leak_trim_05 = "$&leak_trim_05"
set leak_full_03 = "$&leak_full_03"
set leak_full_05 = "$&leak_full_05"

* one port, and 18 ports
alter Vone  dc = $&level
alter Vramp dc = $&level
alter Vped  dc = $&level
dc Vbl 0.3 0.5 0.2
let one_03  = 1e6 * i(Vtrblr)[0]
let one_05  = 1e6 * i(Vtrblr)[1]
let p18_03  = 1e6 * i(Vfrblr)[0]
let p18_05  = 1e6 * i(Vfrblr)[1]
let ped_03  = 1e6 * i(Vfrbl)[0]
let ped_05  = 1e6 * i(Vfrbl)[1]
set one_03  = "$&one_03"
set one_05  = "$&one_05"
set p18_03  = "$&p18_03"
set p18_05  = "$&p18_05"
set ped_03  = "$&ped_03"
set ped_05  = "$&ped_05"

* half cell alone, and 20 ports
alter Vone  dc = 0
alter Vhalf dc = $&level
alter Vtop  dc = $&level
dc Vbl 0.3 0.5 0.2
let half_03 = 1e6 * i(Vtrblr)[0]
let half_05 = 1e6 * i(Vtrblr)[1]
let p20_03  = 1e6 * i(Vfrblr)[0]
let p20_05  = 1e6 * i(Vfrblr)[1]
set half_03 = "$&half_03"
set half_05 = "$&half_05"
set p20_03  = "$&p20_03"
set p20_05  = "$&p20_05"

* figures
* The word-line-off leakage of the other rows is taken off every current,
* because at ss_hot it is 0.3 % of a unit on the trimmed array alone.
let unit_03   = $one_03 - 1e-3 * $leak_trim_03
let unit_05   = $one_05 - 1e-3 * $leak_trim_05
let halfc_03  = $half_03 - 1e-3 * $leak_trim_03
let halfc_05  = $half_05 - 1e-3 * $leak_trim_05
let ratio_03  = halfc_03 / unit_03
let ratio_05  = halfc_05 / unit_05
let per18_03  = ($p18_03 - 1e-3 * $leak_full_03) / (18 * unit_03)
let per18_05  = ($p18_05 - 1e-3 * $leak_full_05) / (18 * unit_05)
let per20_03  = ($p20_03 - 1e-3 * $leak_full_03) / (20 * unit_03)
let per20_05  = ($p20_05 - 1e-3 * $leak_full_05) / (20 * unit_05)
echo "unit_300mv_ua = $&unit_03"
echo "unit_500mv_ua = $&unit_05"
echo "half_300mv_ua = $&halfc_03"
echo "half_500mv_ua = $&halfc_05"
echo "half_ratio_300mv = $&ratio_03"
echo "half_ratio_500mv = $&ratio_05"
echo "ports18_300mv_ua = $p18_03"
echo "ports18_500mv_ua = $p18_05"
echo "ports20_300mv_ua = $p20_03"
echo "ports20_500mv_ua = $p20_05"
echo "ports18_per_unit_300mv = $&per18_03"
echo "ports18_per_unit_500mv = $&per18_05"
echo "ports20_per_unit_300mv = $&per20_03"
echo "ports20_per_unit_500mv = $&per20_05"
echo "pedestal_rbl_300mv_ua = $ped_03"
echo "pedestal_rbl_500mv_ua = $ped_05"
echo "leak_trim_300mv_na = $leak_trim_03"
echo "leak_trim_500mv_na = $leak_trim_05"
echo "leak_full_300mv_na = $leak_full_03"
echo "leak_full_500mv_na = $leak_full_05"
.endc

.end
