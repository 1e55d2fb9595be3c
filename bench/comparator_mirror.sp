* ----------------------------------------------------------------------------
* comparator_mirror.sp    Comparator offset fed by the read-out mirrors
* ----------------------------------------------------------------------------

.param vsupply = {vdd}
.param tstep   = 32n
.param tsettle = 16n
.param nlead   = 2
.param tlead   = {nlead*tstep}
.param nramp   = 40
.param span    = 12m
.param centre  = 0
.param rl_w    = 4.2u
.param rl_l    = 52u

.options num_threads=1 reltol=1e-4

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* Each side sits at full scale, 16 data and 4 pedestal units through the
* 2:1 read-out mirror, so the common mode and the source impedance are the
* corner's own. One read port held at the bitline voltage sets the unit
* current, and a copy of 20 times its current loads the bitline, to avoid
* simulating 40 ports. R_L is one load of load_pair, two rppd segments in
* series, written out because the ramp drives the foot of each load.
.subckt full_scale OUT FOOT VB VDD VSS
xmirror RBL OUT VB VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gfull RBL VSS CUR='20 * i(Vunit)'
XRL1 OUT MID  VSS rppd w={rl_w} l={rl_l}
XRL2 MID FOOT VSS rppd w={rl_w} l={rl_l}
.ends full_scale

* supply, clock and equaliser
Vdd VDD 0 {vsupply}
xbias VDD VB 0 cascode_bias
Vclk CLK 0 PULSE(0 {vsupply} {tsettle} 50p 50p {tstep-tsettle-100p} {tstep})

* As in the column, the inputs are shorted for the first 3 ns of each step,
* which clears the kickback of the last decision. The equaliser is off in
* the operating point, so the ramp is centred on the settled inputs.
Veq EQ 0 PULSE(0 1 1p 50p 50p 3n {tstep})
Beq INP INN I = v(INP, INN) * v(EQ) / 500

* inputs, INP on the compute side, INN on the reference side
xsidep INP FOOTP VB VDD 0 full_scale
xsiden INN FOOTN VB VDD 0 full_scale
* The ramp rests half a strobe at its peak, so the strobes of the falling
* ramp fall between those of the rising one and the mean of the two
* crossings halves the step error.
.param tpeak   = {tlead+tstep*nramp}
.param tturn   = {tpeak+tstep/2}
.param tend    = {tturn+tstep*nramp}
.param peak    = {span/4}
.param mid     = {centre/2}
Vfootp FOOTP 0 PWL(0 {mid-peak} {tlead} {mid-peak} {tpeak} {mid+peak} {tturn} {mid+peak} {tend} {mid-peak})
Vfootn FOOTN 0 PWL(0 {peak-mid} {tlead} {peak-mid} {tpeak} {-peak-mid} {tturn} {-peak-mid} {tend} {peak-mid})

* device under test
xdut INP INN CLK DOUT VDD 0 sense_comparator
Cdout DOUT 0 10f

.include comparator_measure.inc

* largest move of the inputs from one strobe to the next
.control
let jump = 0
let k = 1
while k lt total
  if abs(dins[k] - dins[k - 1]) gt jump
    let jump = abs(dins[k] - dins[k - 1])
  end
  let k = k + 1
end
let jump_mv = 1000 * jump
echo "input_jump_mv = $&jump_mv"
.endc

.end
