* ----------------------------------------------------------------------------
* comparator_measure.inc    Offset by bisection, preamplifier gain and hold
* ----------------------------------------------------------------------------

* The including deck names the comparator xdut, sets the common mode
* through the source Vunits and the difference of the input feet through
* the source Vdiff. Its clock rises first at tfirst and then every period,
* stays high for thigh, and the deck ends after this file.

* A trial takes two strobes. Before the first, the preamplifier outputs are
* pushed apart by a current, which stops 5 ns into the strobe, so its
* decision is a 1. The second strobe is read tread after its rise, which
* gives the decision after a 1, the one that ends a count. What is left of
* the push at the second strobe is worth less than 10 uV at the inputs.
Vpush PUSH 0 {push}
Vwin  WIN  0 PULSE(1 0 {tfirst+5n} 2n 2n {2*period-24n} {2*period})
Bpush xdut.PREN xdut.PREP I = v(PUSH) * v(WIN)

.csparam level      = {vsupply}
.csparam range      = {span}
.csparam count      = {trials}
.csparam margin     = {overdrive}
.csparam current    = {push}
.csparam first_edge = {tfirst}
.csparam spacing    = {period}
.csparam high_time  = {thigh}
.csparam read_delay = {tread}

.control
set noinit

* ============================================================================
* Settings
* ============================================================================

* (0,0) takes 4 pedestal units on the compute side and 4.5 on the
* reference side, (16,16) takes 16 more on each
set cm_units   = ( 4.25 20.25 )
set trial_last = "$&count"
let high_v     = 0.8 * level
let low_v      = 0.2 * level
let half_v     = 0.5 * level
let pull_v     = -current
let stop_v     = first_edge + (2 * count + 1) * spacing
set high       = "$&high_v"
set low        = "$&low_v"
set half       = "$&half_v"
set pull       = "$&pull_v"
set stop_time  = "$&stop_v"

set failed        = 0
set undecided     = 0
set missed        = 0
set hold_failures = 0
set hold_margin   = "$&level"

set i = 1
while $i le 2

  * ==========================================================================
  * Static difference and gain
  * ==========================================================================

  * Two operating points without the push give the static difference that
  * the read-out mismatch leaves at the inputs, and the gain of the
  * preamplifier from a step of 1 mV at the feet.
  alter vunits dc = $cm_units[$i]
  alter vpush dc = 0
  alter vdiff dc = 0
  op
  let static_v  = v(INP) - v(INN)
  let pre_v     = v(xdut.PREP) - v(xdut.PREN)
  let static_mv = 1000 * static_v
  let vcm_v     = 0.5 * (v(INP) + v(INN))
  set static    = "$&static_v"
  set pre_zero  = "$&pre_v"
  set static_$i = "$&static_mv"
  set vcm_$i    = "$&vcm_v"
  alter vdiff dc = 1m
  op
  let gain_v  = (v(xdut.PREP) - v(xdut.PREN) - $pre_zero) / (v(INP) - v(INN) - $static)
  set gain_$i = "$&gain_v"

  * ==========================================================================
  * Bisection
  * ==========================================================================

  * The trials run in one transient, which pauses after each reading for
  * the next difference. The search spans range either side of zero at the
  * inputs, centred on the static difference, and a bound that no trial
  * has reached means the trip point lies outside.
  let bound_v = -range
  let foot_v  = -$static
  let pause_v = first_edge + spacing + read_delay
  set lo      = "$&bound_v"
  set hi      = "$&range"
  set x       = 0
  set foot    = "$&foot_v"
  set pause   = "$&pause_v"
  set seen_lo = 0
  set seen_hi = 0
  set in_lo   = 0
  set in_hi   = 0
  alter vpush dc = $&current
  alter vdiff dc = $foot
  delete all
  stop when time > $pause
  tran 0.1n $stop_time 0 2n

  set k = 1
  while $k le $trial_last
    let first_rise  = first_edge + 2 * ($k - 1) * spacing
    let second_rise = first_rise + spacing
    let first_read  = first_rise + high_time - 0.1n
    let first_fall  = first_rise + high_time
    let second_read = second_rise + read_delay - 0.1n
    let second_edge = second_rise - 20p

    * A measure that fails keeps its sentinel, which reads as undecided.
    let dout_v  = v(DOUT)
    let din_v   = v(INP) - v(INN)
    let first   = 1e3
    let bottom  = -1e3
    let decided = 1e3
    let din     = 0
    meas tran first find dout_v at=$&first_read
    meas tran bottom min dout_v from=$&first_fall to=$&second_rise
    meas tran decided find dout_v at=$&second_read
    meas tran din find din_v at=$&second_edge

    * The pushed strobe must give a 1 and DOUT must hold it.
    let room = -1
    if first ge $high
      if first lt 2 * $high
        let room = bottom - $half
      end
    else
      let missed_n = $missed + 1
      set missed   = "$&missed_n"
    end
    if room lt 0
      let failures_n    = $hold_failures + 1
      set hold_failures = "$&failures_n"
    end
    if room lt $hold_margin
      set hold_margin = "$&room"
    end

    * An undecided strobe narrows the search from above, so the trials go
    * on, but the run prints no offset.
    if decided le $low
      set lo      = $x
      set in_lo   = "$&din"
      set seen_lo = 1
    else
      set hi    = $x
      set in_hi = "$&din"
      if decided ge $high
        if decided lt 2 * $high
          set seen_hi = 1
        end
      end
      if decided lt $high
        let undecided_n = $undecided + 1
        set undecided   = "$&undecided_n"
      end
      if decided ge 2 * $high
        let undecided_n = $undecided + 1
        set undecided   = "$&undecided_n"
      end
    end

    * next difference, or the hold strobe after the last trial
    let x_v    = 0.5 * ($lo + $hi)
    let foot_v = x_v - $static
    if $k eq $trial_last
      let foot_v = 0.5e-3 * ($in_lo + $in_hi) - margin - $static
      alter vpush dc = $pull
    end
    set x    = "$&x_v"
    set foot = "$&foot_v"
    alter vdiff dc = $foot
    let pause_v = second_rise + 2 * spacing + read_delay
    set pause   = "$&pause_v"
    delete all
    if $k lt $trial_last
      stop when time > $pause
    end
    resume
    let k_next = $k + 1
    set k      = "$&k_next"
  end

  let offset_v   = 500 * ($in_lo + $in_hi)
  let interval_v = 1000 * ($hi - $lo)
  set offset_$i   = "$&offset_v"
  set interval_$i = "$&interval_v"
  set found_$i    = 0
  if $seen_lo
    if $seen_hi
      set found_$i = 1
    end
  end
  if $seen_lo eq 0
    set failed = 1
  end
  if $seen_hi eq 0
    set failed = 1
  end

  * ==========================================================================
  * Hold after a 0
  * ==========================================================================

  * The strobe after the last trial is pushed to a 0 with the inputs
  * overdrive below the trip point, and DOUT must keep it from the falling
  * clock edge to the next rising one.
  let hold_rise = first_edge + 2 * $trial_last * spacing
  let hold_read = hold_rise + high_time - 0.1n
  let hold_fall = hold_rise + high_time
  let hold_next = hold_rise + spacing
  let dout_v    = v(DOUT)
  let first     = 1e3
  let top       = 1e3
  meas tran first find dout_v at=$&hold_read
  meas tran top max dout_v from=$&hold_fall to=$&hold_next
  let room = -1
  if first le $low
    let room = $half - top
  else
    let missed_n = $missed + 1
    set missed   = "$&missed_n"
  end
  if room lt 0
    let failures_n    = $hold_failures + 1
    set hold_failures = "$&failures_n"
  end
  if room lt $hold_margin
    set hold_margin = "$&room"
  end

  let i_next = $i + 1
  set i      = "$&i_next"
end

* ============================================================================
* Figures
* ============================================================================

if $undecided gt 0
  set failed = 1
end
if $missed gt 0
  set failed = 1
end

echo "vcm_00_v = $vcm_1"
echo "vcm_1616_v = $vcm_2"
echo "static_00_mv = $static_1"
echo "static_1616_mv = $static_2"
echo "gain_00 = $gain_1"
echo "gain_1616 = $gain_2"
echo "undecided = $undecided"
echo "pushes_missed = $missed"
echo "hold_failures = $hold_failures"
echo "hold_margin_v = $hold_margin"
if $found_1
  echo "offset_00_mv = $offset_1"
  echo "interval_00_mv = $interval_1"
end
if $found_2
  echo "offset_1616_mv = $offset_2"
  echo "interval_1616_mv = $interval_2"
end

* offset_mv is taken where the preamplifier gains least
if $failed eq 0
  if $gain_1 le $gain_2
    echo "offset_mv = $offset_1"
    echo "offset_other_mv = $offset_2"
  else
    echo "offset_mv = $offset_2"
    echo "offset_other_mv = $offset_1"
  end
else
  echo "comparator: a trip point lies outside the search, or a strobe is undecided or missed its push"
end
.endc
