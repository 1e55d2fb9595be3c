* ----------------------------------------------------------------------------
* comparator_skew.sp    Comparator offset with extra capacitance on INN
* ----------------------------------------------------------------------------

.param vsupply = {vdd}
.param tstep   = 32n
.param tsettle = 16n
.param nlead   = 2
.param tlead   = {nlead*tstep}
.param nramp   = 40
.param span    = 12m
.param centre  = 0
.param rl_w    = 2.4u
.param rl_l    = 172u
.param c_mirror = 80f
.param c_skew   = 5.2f

.options num_threads=1 reltol=1e-4

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* The reference side runs 16 data and 4 pedestal units through the
* read-out mirror into R_L, so its current is the corner's full scale.
* One read port held at the bitline voltage sets the unit current, and a
* copy of 20 times its current loads the bitline, to avoid simulating 20
* ports. Each comparator input takes a copy of the output current into its
* own R_L and the mirror's output capacitance, with the ramp at the foot of
* the resistor. The copies keep the decisions out of the mirror, whose own
* memory the column benches measure.
.subckt full_scale OUT VDD VSS
xmirror RBL OUT VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gfull RBL VSS CUR='20 * i(Vunit)'
.ends full_scale

* supply, clock and equaliser
Vdd VDD 0 {vsupply}
Vclk CLK 0 PULSE(0 {vsupply} {tsettle} 50p 50p {tstep-tsettle-100p} {tstep})

* As in the column, the inputs are shorted for the first 3 ns of each step,
* which clears the kickback of the last decision. The equaliser is off in
* the operating point, so the ramp is centred on the settled inputs.
Veq EQ 0 PULSE(0 1 1p 50p 50p 3n {tstep})
Beq INP INN I = v(INP, INN) * v(EQ) / 500

* reference side and inputs, INP on the compute side, INN on the reference
xside OUT VDD 0 full_scale
Vref OUT LOAD 0
XRL LOAD 0 0 rppd w={rl_w} l={rl_l}
Finp VDD INP Vref 1
XRLP INP FOOTP 0 rppd w={rl_w} l={rl_l}
Cinp INP 0 {c_mirror}
Finn VDD INN Vref 1
XRLN INN FOOTN 0 rppd w={rl_w} l={rl_l}
Cinn INN 0 {c_mirror}

* The skew is the INN to VDD excess of the first comparator layout, where
* the pair's VDD rail lay beside the INN rail only.
Cskew INN VDD {c_skew}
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

.csparam period = {tstep}
.csparam rise   = {tlead+tsettle}
.csparam lead   = {tlead}
.csparam count  = {nramp}
.csparam level  = {vsupply}
.csparam width  = {span}

.control

* The read-out mismatch of a sample sets a static difference at the
* inputs, so the ramp is first centred on it from the operating point.
op
let shift = -width / 2 - (v(INP) - v(INN))
let shift_mv = 1000 * shift
echo "ramp_centre_mv = $&shift_mv"
alterparam centre = $&shift
reset

let tstop = (2 * count + 1) * period + rise
tran 0.1n $&tstop 0 0.5n
let diff = v(INP) - v(INN)

* inputs at the edge, DOUT at the end of evaluation and of reset
let total = 2 * count
let dins  = vector(total)
let decs  = vector(total)
let helds = vector(total)
let undecided = 0
let k = 0
while k lt total
  let t_in   = k * period + rise - 20e-12
  let t_dec  = (k + 1) * period + lead - 150e-12
  let t_hold = (k + 1) * period + rise - 100e-12
  meas tran din   find diff    at=$&t_in
  meas tran vdec  find v(DOUT) at=$&t_dec
  meas tran vhold find v(DOUT) at=$&t_hold
  let dins[k]  = din
  let decs[k]  = vdec gt level / 2
  let helds[k] = vhold gt level / 2
  if abs(vdec - level / 2) lt 0.3 * level
    let undecided = undecided + 1
  end
  let k = k + 1
end

* rising ramp ends at its last 0, falling ramp at its last 1
let last_up   = -1
let last_down = -1
let changes   = 0
let k = 0
while k lt total
  if k lt count
    if decs[k] eq 0
      let last_up = k
    end
  else
    if decs[k] eq 1
      let last_down = k
    end
  end
  if k gt 0
    if k ne count
      if decs[k] ne decs[k - 1]
        let changes = changes + 1
      end
    end
  end
  let k = k + 1
end
let found = 1
if last_up lt 0
  let found = 0
end
if last_up ge count - 1
  let found = 0
end
if last_down lt count
  let found = 0
end
if last_down ge total - 1
  let found = 0
end

* DOUT must keep its decision through reset; strobes within 1 mV of the
* threshold may still resolve after CLK falls and are counted apart
let threshold = 0
if found eq 1
  let up     = (dins[last_up] + dins[last_up + 1]) / 2
  let down   = (dins[last_down] + dins[last_down + 1]) / 2
  let threshold = (up + down) / 2
end
let failures = 0
let late     = 0
let k = 0
while k lt total
  if helds[k] ne decs[k]
    if found eq 1
      if abs(dins[k] - threshold) lt 1e-3
        let late = late + 1
      else
        let failures = failures + 1
      end
    else
      let failures = failures + 1
    end
  end
  let k = k + 1
end

let reversals = changes - 2
let vcm = 0.5 * (v(INP)[0] + v(INN)[0])
echo "hold_failures = $&failures"
echo "late_decisions = $&late"
echo "undecided = $&undecided"
echo "reversals = $&reversals"
echo "vcm_v = $&vcm"
if found eq 1
  let offset     = 1000 * threshold
  let hysteresis = 1000 * (up - down)
  let up_mv      = 1000 * up
  let down_mv    = 1000 * down
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
  echo "offset_up_mv = $&up_mv"
  echo "offset_down_mv = $&down_mv"
else
  echo "comparator: the decision does not change inside both ramps"
end
.endc

.end
