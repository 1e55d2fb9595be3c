* ----------------------------------------------------------------------------
* comparator_delay.sp    Clock-to-DOUT delay, supply current and energy
* ----------------------------------------------------------------------------

.param vsupply   = {vdd}
.param tstep     = 40n
.param tsettle   = 5n
.param thigh     = 20n
.param tedge     = 50p
.param overdrive = 1.5m

.options num_threads=1 reltol=1e-4

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* One read port held at the bitline voltage sets the unit current, and a
* copy of units times its current loads the bitline. The mirror's output
* runs into one load of load_pair, two rppd segments in series, and gives
* the common mode of the column state.
.subckt read_side OUT VB VDD VSS units=20
xmirror RBL OUT VB VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gside RBL VSS CUR='units * i(Vunit)'
xload OUT SPARE VSS load_pair
.ends read_side

* supply and bias
Vdd VDD 0 {vsupply}
xbias VDD VB 0 cascode_bias

* Four strobes, one per step, then PED falls with the clock stopped low.
.param rise1 = {tsettle}
.param rise2 = {rise1+tstep}
.param rise3 = {rise2+tstep}
.param rise4 = {rise3+tstep}
.param tsleep = {rise4+tstep}
.param tstop  = {tsleep+1.5*tstep}
Vclk CLK 0 PWL(0 0 {rise1} 0 {rise1+tedge} {vsupply} {rise1+thigh} {vsupply} {rise1+thigh+tedge} 0
+ {rise2} 0 {rise2+tedge} {vsupply} {rise2+thigh} {vsupply} {rise2+thigh+tedge} 0
+ {rise3} 0 {rise3+tedge} {vsupply} {rise3+thigh} {vsupply} {rise3+thigh+tedge} 0
+ {rise4} 0 {rise4+tedge} {vsupply} {rise4+thigh} {vsupply} {rise4+thigh+tedge} 0)
Vped PED 0 PWL(0 {vsupply} {tsleep} {vsupply} {tsleep+tedge} 0)

* The first strobe after the operating point can decide either way, so the
* signs are -, -, +, -, changed in reset, and the last two are read.
.param tswap1 = {rise3-5n}
.param tswap2 = {rise4-5n}
Vsign SIGN 0 PWL(0 -1 {tswap1} -1 {tswap1+0.1n} 1 {tswap2} 1 {tswap2+0.1n} -1)

* Each common mode is that of one read-out side in its column state,
* copied to a comparator's inputs by ideal sources 1.5 mV apart, so the
* figure is the comparator's own delay. Each comparator has its own supply.
* (0,0) takes 4.25 units of current and (16,16) 20.25.
xside00   CM00   VB VDD 0 read_side units=4.25
xside1616 CM1616 VB VDD 0 read_side units=20.25
Einp00   INP00   0 VOL='v(CM00) + 0.5 * overdrive * v(SIGN)'
Einn00   INN00   0 VOL='v(CM00) - 0.5 * overdrive * v(SIGN)'
Einp1616 INP1616 0 VOL='v(CM1616) + 0.5 * overdrive * v(SIGN)'
Einn1616 INN1616 0 VOL='v(CM1616) - 0.5 * overdrive * v(SIGN)'

* devices under test
Vdd00   VDD00   0 {vsupply}
Vdd1616 VDD1616 0 {vsupply}
xdut00   INP00   INN00   CLK PED DOUT00   VDD00   0 sense_comparator
xdut1616 INP1616 INN1616 CLK PED DOUT1616 VDD1616 0 sense_comparator
Cdout00   DOUT00   0 10f
Cdout1616 DOUT1616 0 10f

.csparam level  = {vsupply}
.csparam period = {tstep}
.csparam up3    = {rise3}
.csparam up4    = {rise4}
.csparam down3  = {rise3+thigh}
.csparam down4  = {rise4+thigh}
.csparam sleep  = {tsleep}
.csparam stop   = {tstop}

.control
set noinit
tran 0.05n $&stop 0 0.2n

* ============================================================================
* Delay
* ============================================================================

let half = level / 2
meas tran clk3 when v(CLK)=$&half rise=1 from=$&up3
meas tran clk4 when v(CLK)=$&half rise=1 from=$&up4
meas tran rise00   when v(DOUT00)=$&half rise=1 from=$&up3
meas tran fall00   when v(DOUT00)=$&half fall=1 from=$&up4
meas tran rise1616 when v(DOUT1616)=$&half rise=1 from=$&up3
meas tran fall1616 when v(DOUT1616)=$&half fall=1 from=$&up4
let rise00_ns   = 1e9 * (rise00 - clk3)
let fall00_ns   = 1e9 * (fall00 - clk4)
let rise1616_ns = 1e9 * (rise1616 - clk3)
let fall1616_ns = 1e9 * (fall1616 - clk4)
let worst = max(max(rise00_ns, fall00_ns), max(rise1616_ns, fall1616_ns))
let vcm00   = v(CM00)[0]
let vcm1616 = v(CM1616)[0]
echo "clk_dout_rise_00_ns = $&rise00_ns"
echo "clk_dout_fall_00_ns = $&fall00_ns"
echo "clk_dout_rise_1616_ns = $&rise1616_ns"
echo "clk_dout_fall_1616_ns = $&fall1616_ns"
echo "clk_dout_ns = $&worst"
echo "vcm_00_v = $&vcm00"
echo "vcm_1616_v = $&vcm1616"

* ============================================================================
* Supply current and energy
* ============================================================================

* Evaluation and reset phases are those of the third and fourth strobes,
* a rising and a falling decision, and the step energy is their mean.
let end4 = up4 + period
let from_sleep = sleep + period / 2
meas tran eval00_3    avg i(Vdd00)   from=$&up3   to=$&down3
meas tran eval00_4    avg i(Vdd00)   from=$&up4   to=$&down4
meas tran reset00_3   avg i(Vdd00)   from=$&down3 to=$&up4
meas tran reset00_4   avg i(Vdd00)   from=$&down4 to=$&end4
meas tran step00      avg i(Vdd00)   from=$&up3   to=$&end4
meas tran sleep00     avg i(Vdd00)   from=$&from_sleep to=$&stop
meas tran eval1616_3  avg i(Vdd1616) from=$&up3   to=$&down3
meas tran eval1616_4  avg i(Vdd1616) from=$&up4   to=$&down4
meas tran reset1616_3 avg i(Vdd1616) from=$&down3 to=$&up4
meas tran reset1616_4 avg i(Vdd1616) from=$&down4 to=$&end4
meas tran step1616    avg i(Vdd1616) from=$&up3   to=$&end4
meas tran sleep1616   avg i(Vdd1616) from=$&from_sleep to=$&stop
let eval00_ua    = -0.5e6 * (eval00_3 + eval00_4)
let reset00_ua   = -0.5e6 * (reset00_3 + reset00_4)
let sleep00_ua   = -1e6 * sleep00
let energy00_pj  = -1e12 * level * step00 * period
let eval1616_ua   = -0.5e6 * (eval1616_3 + eval1616_4)
let reset1616_ua  = -0.5e6 * (reset1616_3 + reset1616_4)
let sleep1616_ua  = -1e6 * sleep1616
let energy1616_pj = -1e12 * level * step1616 * period
echo "idd_eval_00_ua = $&eval00_ua"
echo "idd_reset_00_ua = $&reset00_ua"
echo "idd_ped_low_00_ua = $&sleep00_ua"
echo "e_step_00_pj = $&energy00_pj"
echo "idd_eval_1616_ua = $&eval1616_ua"
echo "idd_reset_1616_ua = $&reset1616_ua"
echo "idd_ped_low_1616_ua = $&sleep1616_ua"
echo "e_step_1616_pj = $&energy1616_pj"
.endc

.end
