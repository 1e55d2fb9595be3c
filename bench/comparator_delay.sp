* ----------------------------------------------------------------------------
* comparator_delay.sp    Clock-to-DOUT delay at 1.5 mV overdrive
* ----------------------------------------------------------------------------

.param vsupply   = {vdd}
.param tstep     = 40n
.param tsettle   = 5n
.param overdrive = 1.5m
.param rl_w      = 4.2u
.param rl_l      = 52u

.options num_threads=1 reltol=1e-4

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* The common mode is the full-scale output of one read-out side at the
* corner, 20 units through the 2:1 mirror into R_L, copied to both inputs
* by ideal sources, so the figure is the comparator's own delay. R_L is one
* load of load_pair, two rppd segments in series.
.subckt full_scale OUT VB VDD VSS
xmirror RBL OUT VB VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gfull RBL VSS CUR='20 * i(Vunit)'
XRL1 OUT MID VSS rppd w={rl_w} l={rl_l}
XRL2 MID VSS VSS rppd w={rl_w} l={rl_l}
.ends full_scale

* supply, clock, common mode
Vdd VDD 0 {vsupply}
xbias VDD VB 0 cascode_bias
Vclk CLK 0 PULSE(0 {vsupply} {tsettle} 50p 50p {tstep/2} {tstep})
xside CM VB VDD 0 full_scale

* overdrive -, +, - on the three strobes, changed in reset
Vsign SIGN 0 PWL(0 -1 {tstep-1n} -1 {tstep-0.9n} 1 {2*tstep-1n} 1 {2*tstep-0.9n} -1)
Einp INP 0 VOL='v(CM) + 0.5 * overdrive * v(SIGN)'
Einn INN 0 VOL='v(CM) - 0.5 * overdrive * v(SIGN)'

* device under test, on its own supply source
Vddc VDDC 0 {vsupply}
xdut INP INN CLK DOUT VDDC 0 sense_comparator
Cdout DOUT 0 10f

.csparam period = {tstep}
.csparam settle = {tsettle}
.csparam level  = {vsupply}

.control
let tstop = 3 * period
tran 0.05n $&tstop 0 0.2n
let half  = level / 2
let t_up  = period + settle
let t_dn  = 2 * period + settle
meas tran t_rise when v(DOUT)=$&half rise=1 from=$&t_up
meas tran t_fall when v(DOUT)=$&half fall=1 from=$&t_dn
meas tran t_clk1 when v(CLK)=$&half rise=1 from=$&t_up
meas tran t_clk2 when v(CLK)=$&half rise=1 from=$&t_dn
let rise_ns = 1e9 * (t_rise - t_clk1)
let fall_ns = 1e9 * (t_fall - t_clk2)
let worst   = max(rise_ns, fall_ns)
let vcm     = v(CM)[0]
let t_rst   = period + settle - 0.5e-9
let t_from  = period
let t_to    = 2 * period
meas tran i_reset find i(Vddc) at=$&t_rst
meas tran i_step avg i(Vddc) from=$&t_from to=$&t_to
let reset_ua = -1e6 * i_reset
let step_ua  = -1e6 * i_step
echo "clk_dout_rise_ns = $&rise_ns"
echo "clk_dout_fall_ns = $&fall_ns"
echo "clk_dout_ns = $&worst"
echo "vcm_v = $&vcm"
echo "idd_reset_ua = $&reset_ua"
echo "idd_mean_ua = $&step_ua"
.endc

.end
