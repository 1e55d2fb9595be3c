* ----------------------------------------------------------------------------
* comparator_ideal.sp    Comparator offset with ideal input sources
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

.options num_threads=1 reltol=1e-4

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* The common mode is the full-scale output of one read-out side at the
* corner, copied to both inputs by ideal sources with the ramp between
* them, so the inputs take no kickback.
.subckt full_scale OUT VDD VSS
xmirror RBL OUT VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gfull RBL VSS CUR='20 * i(Vunit)'
XRL OUT VSS VSS rppd w={rl_w} l={rl_l}
.ends full_scale

* supply and clock
Vdd VDD 0 {vsupply}
Vclk CLK 0 PULSE(0 {vsupply} {tsettle} 50p 50p {tstep-tsettle-100p} {tstep})

* inputs, INP on the compute side, INN on the reference side
xside CM VDD 0 full_scale
Einp INP CM FOOTN 0 -1
Einn INN CM FOOTN 0 1

* The ramp rests half a strobe at its peak, so the strobes of the falling
* ramp fall between those of the rising one and the mean of the two
* crossings halves the step error.
.param tpeak   = {tlead+tstep*nramp}
.param tturn   = {tpeak+tstep/2}
.param tend    = {tturn+tstep*nramp}
.param peak    = {span/4}
.param mid     = {centre/2}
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
