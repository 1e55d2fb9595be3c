array_steps: reference bitline current of the full array over a ramp of rows
* ----------------------------------------------------------------------------
* array_steps.sp    Ramp of reference rows on the full array
* ----------------------------------------------------------------------------

.param vsupply = {vdd}
.param tstep   = 10n
.param tedge   = 100p

.options num_threads=1 reltol=1e-4

* The held bitline sees only capacitance, and trapezoidal integration makes
* the current of its source alternate from one time point to the next.
.options method=gear

* supply, bitlines held at 0.4 V, pedestal rows on from the start
Vdd   VDD  0 {vsupply}
Vrbl  RBL  0 0.4
Vrblr RBLR 0 0.4
Vped  PED  0 PWL(0 0 {tedge} {vsupply})

* reference rows rise one per step
Vr0  R0  0 PULSE(0 {vsupply} {1*tstep}  {tedge} {tedge} 1 2)
Vr1  R1  0 PULSE(0 {vsupply} {2*tstep}  {tedge} {tedge} 1 2)
Vr2  R2  0 PULSE(0 {vsupply} {3*tstep}  {tedge} {tedge} 1 2)
Vr3  R3  0 PULSE(0 {vsupply} {4*tstep}  {tedge} {tedge} 1 2)
Vr4  R4  0 PULSE(0 {vsupply} {5*tstep}  {tedge} {tedge} 1 2)
Vr5  R5  0 PULSE(0 {vsupply} {6*tstep}  {tedge} {tedge} 1 2)
Vr6  R6  0 PULSE(0 {vsupply} {7*tstep}  {tedge} {tedge} 1 2)
Vr7  R7  0 PULSE(0 {vsupply} {8*tstep}  {tedge} {tedge} 1 2)
Vr8  R8  0 PULSE(0 {vsupply} {9*tstep}  {tedge} {tedge} 1 2)
Vr9  R9  0 PULSE(0 {vsupply} {10*tstep} {tedge} {tedge} 1 2)
Vr10 R10 0 PULSE(0 {vsupply} {11*tstep} {tedge} {tedge} 1 2)
Vr11 R11 0 PULSE(0 {vsupply} {12*tstep} {tedge} {tedge} 1 2)
Vr12 R12 0 PULSE(0 {vsupply} {13*tstep} {tedge} {tedge} 1 2)
Vr13 R13 0 PULSE(0 {vsupply} {14*tstep} {tedge} {tedge} 1 2)
Vr14 R14 0 PULSE(0 {vsupply} {15*tstep} {tedge} {tedge} 1 2)
Vr15 R15 0 PULSE(0 {vsupply} {16*tstep} {tedge} {tedge} 1 2)

xdut RBL RBLR
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PED 0 0 0 VDD 0 cim_array

.csparam step = {tstep}

* The current is read just before each next row rises, so every step
* after the first adds one unit to the four pedestal units.
.control
let tstop = 17 * step
tran 20p $&tstop
let rows = 0
let unit_least = 1e6
let unit_most  = 0
let at = step - step / 20
meas tran ped_raw find i(Vrblr) at=$&at
let previous = -1e6 * ped_raw
echo "pedestal_ua = $&previous"
while rows lt 16
  let rows = rows + 1
  let at = (rows + 1) * step - step / 20
  meas tran level_raw find i(Vrblr) at=$&at
  let current = -1e6 * level_raw
  let unit = current - previous
  if unit lt unit_least
    let unit_least = unit
  end
  if unit gt unit_most
    let unit_most = unit
  end
  let previous = current
end
let full_ua = previous
echo "full_scale_ua = $&full_ua"
echo "step_least_ua = $&unit_least"
echo "step_most_ua = $&unit_most"
.endc

.end
