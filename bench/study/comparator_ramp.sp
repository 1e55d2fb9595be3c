* ----------------------------------------------------------------------------
* comparator_ramp.sp    Comparator offset by slow triangle ramp
* ----------------------------------------------------------------------------

.param vsupply  = {vdd}
.param units    = 20.25
.param tstep    = 32n
.param tsettle  = 16n
.param nlead    = 2
.param tlead    = {nlead*tstep}
.param nramp    = 40
.param span     = 12m
.param centre   = 0
.param equalise = 1
.param tedge    = 50p
.param rl_w     = 4.2u
.param rl_l     = 52u

* output capacitance of the extracted 8:4 mirror alone at tt (mirror_cout)
.param c_mirror = 122f

.options num_threads=1 reltol=1e-4

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* The circuit is that of bench/comparator.sp, instance for instance and in
* the same order, so a sample draws the same mismatch in both decks.
.subckt read_side OUT VB VDD VSS UNITS
xmirror RBL OUT VB VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gside RBL VSS CUR='v(UNITS) * i(Vunit)'
.ends read_side

* supply, bias, units of current and clock
Vdd    VDD   0 {vsupply}
Vunits UNITS 0 {units}
xbias VDD VB 0 cascode_bias
Vclk CLK 0 PULSE(0 {vsupply} {tsettle} {tedge} {tedge} {tstep-tsettle-2*tedge} {tstep})

* As in the column, the inputs are shorted for the first 3 ns of each step,
* which clears the kickback of the last decision. The equaliser is off in
* the operating point, so the ramp is centred on the settled inputs. With
* equalise = 0 the inputs stay at the ramp, as in the bisection bench.
Veq EQ 0 PULSE(0 1 1p 50p 50p 3n {tstep})
Beq INP INN I = equalise * v(INP, INN) * v(EQ) / 500

* reference side and inputs, INP on the compute side
xside OUT VB VDD 0 UNITS read_side
Vref OUT LOAD 0
XRL1 LOAD MIDR 0 rppd w={rl_w} l={rl_l}
XRL2 MIDR 0    0 rppd w={rl_w} l={rl_l}
Finp VDD INP Vref 1
XRLP1 INP  MIDP  0 rppd w={rl_w} l={rl_l}
XRLP2 MIDP FOOTP 0 rppd w={rl_w} l={rl_l}
Cinp INP 0 {c_mirror}
Finn VDD INN Vref 1
XRLN1 INN  MIDN  0 rppd w={rl_w} l={rl_l}
XRLN2 MIDN FOOTN 0 rppd w={rl_w} l={rl_l}
Cinn INN 0 {c_mirror}

* The ramp rests half a strobe at its peak, so the strobes of the falling
* ramp fall between those of the rising one and the mean of the two
* crossings halves the step error.
.param tpeak = {tlead+tstep*nramp}
.param tturn = {tpeak+tstep/2}
.param tend  = {tturn+tstep*nramp}
.param peak  = {span/4}
.param mid   = {centre/2}
Vfootp FOOTP 0 PWL(0 {mid-peak} {tlead} {mid-peak} {tpeak} {mid+peak} {tturn} {mid+peak} {tend} {mid-peak})
Vfootn FOOTN 0 PWL(0 {peak-mid} {tlead} {peak-mid} {tpeak} {-peak-mid} {tturn} {-peak-mid} {tend} {peak-mid})

* device under test, preamplifier always on
xdut INP INN CLK VDD DOUT VDD 0 sense_comparator
Cdout DOUT 0 10f

.csparam period = {tstep}
.csparam rise   = {tlead+tsettle}
.csparam lead   = {tlead}
.csparam count  = {nramp}
.csparam level  = {vsupply}
.csparam width  = {span}

.control

* ============================================================================
* Centre and ramp
* ============================================================================

* The read-out mismatch of a sample sets a static difference at the
* inputs, so the ramp is first centred on it from the operating point.
op
let shift     = -width / 2 - (v(INP) - v(INN))
let static_mv = 1000 * (v(INP) - v(INN) + width / 2)
let shift_mv  = 1000 * shift
echo "static_mv = $&static_mv"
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

* ============================================================================
* Crossings
* ============================================================================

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
  let up        = (dins[last_up] + dins[last_up + 1]) / 2
  let down      = (dins[last_down] + dins[last_down + 1]) / 2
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
