array_write: write of every compute cell to 1 and to 0 through the write driver
* ----------------------------------------------------------------------------
* array_write.sp    Write of every compute cell, ones then zeros
* ----------------------------------------------------------------------------

.param vsupply = {vdd}
.param tslot   = 10n
.param tlead   = 2n
.param twl     = 5n
.param tedge   = 100p
.param tphase  = {4*tslot}

.options num_threads=1 reltol=1e-4

* supply and held bitlines
Vdd   VDD  0 {vsupply}
Vrbl  RBL  0 0.4
Vrblr RBLR 0 0.4

* write enable, and DIN at 1 for the first phase and 0 for the second
Vwe   WE  0 PWL(0 0 {tlead/2} 0 {tlead/2+tedge} {vsupply})
Vdin  DIN 0 PWL(0 {vsupply} {tphase} {vsupply} {tphase+tedge} 0)

* write word lines, one slot per row in each phase
Vwwl0 WWL0 0 PULSE(0 {vsupply} {tlead}         {tedge} {tedge} {twl} {tphase})
Vwwl1 WWL1 0 PULSE(0 {vsupply} {tlead+tslot}   {tedge} {tedge} {twl} {tphase})
Vwwl2 WWL2 0 PULSE(0 {vsupply} {tlead+2*tslot} {tedge} {tedge} {twl} {tphase})
Vwwl3 WWL3 0 PULSE(0 {vsupply} {tlead+3*tslot} {tedge} {tedge} {twl} {tphase})

xdut RBL RBLR
+ 0 0 0 0
+ 0 0 0 0
+ WWL0 WWL1 WWL2 WWL3
+ 0 0 WE DIN VDD 0 cim_array_trim

* Every cell starts at 0, so the first phase flips each of them and the
* second flips them back.
.ic v(xdut.xcd0.q)=0 v(xdut.xcd1.q)=0 v(xdut.xcd2.q)=0 v(xdut.xcd3.q)=0

.csparam level = {vsupply}
.csparam slot  = {tslot}
.csparam lead  = {tlead}
.csparam pulse = {twl}
.csparam phase = {tphase}

.control
let tstop = 2 * phase
tran 10p $&tstop

let mid        = level / 2
let errors     = 0
let flip_worst = 0
let rail_worst = 0

* ones, then zeros
* A cell that already holds the value, because its write of the first phase
* failed, has no flip to time and counts only through its error there.
foreach written 1 0
  let start = (1 - $written) * phase
  let check = start + phase - lead / 2
  let rail  = $written * level
  foreach row 0 1 2 3
    let from = start + lead + $row * slot - lead / 2
    meas tran t_wl when v(wwl$row)=$&mid rise=1 from=$&from
    meas tran q_start find v(xdut.xcd{$row}.q) at=$&t_wl
    meas tran q_end find v(xdut.xcd{$row}.q) at=$&check
    let distance = abs(q_end - rail)
    let before   = abs(q_start - rail)
    if distance > rail_worst
      let rail_worst = distance
    end
    if distance >= mid
      let errors = errors + 1
      let flip_worst = pulse
    else
      if before > mid
        meas tran t_q when v(xdut.xcd{$row}.q)=$&mid cross=1 from=$&t_wl
        let flip = t_q - t_wl
        if flip > flip_worst
          let flip_worst = flip
        end
        let flip_ns = 1e9 * flip
        echo "write{$written}_row{$row}_flip_ns = $&flip_ns"
      end
    end
  end
end

let flip_ns   = 1e9 * flip_worst
let margin_ns = 1e9 * (pulse - flip_worst)
let rail_mv   = 1e3 * rail_worst
echo "write_errors = $&errors"
echo "write_flip_ns = $&flip_ns"
echo "write_margin_ns = $&margin_ns"
echo "write_rail_mv = $&rail_mv"
.endc

.end
