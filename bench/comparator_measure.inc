* ----------------------------------------------------------------------------
* comparator_measure.inc    Offset and hold figures of a comparator ramp
* ----------------------------------------------------------------------------

* The deck that includes this file defines tstep, tlead, tsettle, nramp,
* span, vsupply and the parameter centre, drives INP, INN, CLK and DOUT as
* the offset bench does, and ends after it.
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
