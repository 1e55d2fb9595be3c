readout_hand: read-out gain error against the drain-voltage hand calculation
* ----------------------------------------------------------------------------
* readout_hand.sp    Gain error from XD - YD and the mirror row's g_ds
* ----------------------------------------------------------------------------

.param vsupply = {vdd}
.param rl_w    = 4.2u
.param rl_l    = 52u

.options num_threads=1 reltol=1e-4

.subckt read_port BL WL VSS
XACCESS BL  WL VSS_MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   VSS_MID WL VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* full scale, 16 data rows and 4 pedestal rows, as in readout_gain
Vdd VDD 0 {vsupply}
xbias VDD VB 0 cascode_bias
xfull RBLF_TOP OUTF VB VDD readout_mirror
Vinf RBLF_TOP RBLF 0
XPF1 RBLF VDD 0 read_port
XPF2 RBLF VDD 0 read_port
XPF3 RBLF VDD 0 read_port
XPF4 RBLF VDD 0 read_port
XPF5 RBLF VDD 0 read_port
XPF6 RBLF VDD 0 read_port
XPF7 RBLF VDD 0 read_port
XPF8 RBLF VDD 0 read_port
XPF9 RBLF VDD 0 read_port
XPF10 RBLF VDD 0 read_port
XPF11 RBLF VDD 0 read_port
XPF12 RBLF VDD 0 read_port
XPF13 RBLF VDD 0 read_port
XPF14 RBLF VDD 0 read_port
XPF15 RBLF VDD 0 read_port
XPF16 RBLF VDD 0 read_port
XPF17 RBLF VDD 0 read_port
XPF18 RBLF VDD 0 read_port
XPF19 RBLF VDD 0 read_port
XPF20 RBLF VDD 0 read_port
Vsensef OUTF LOADF 0

* one load of load_pair, two rppd segments in series, as the full-scale
* side of readout_gain sees it
XRLF1 LOADF MIDF 0 rppd w={rl_w} l={rl_l}
XRLF2 MIDF  0    0 rppd w={rl_w} l={rl_l}

* An output island carries the current of a diode island times
* 1 + (g_ds / I_d) (V(XD) - V(YD)), because both share one gate voltage and
* the cascodes set their drains. With four output islands against eight
* diode islands, 2 I_out / I_in - 1 is that product. The internal nodes
* exist only in the schematic, so the deck runs with --schematic.
.control
op
let simulated = 100 * (2 * i(Vsensef) / i(Vinf) - 1)
let gds_a = @n.xfull.xa1.nsg13_lv_pmos[gds] / @n.xfull.xa1.nsg13_lv_pmos[ids]
let gds_b = @n.xfull.xb1.nsg13_lv_pmos[gds] / @n.xfull.xb1.nsg13_lv_pmos[ids]
let ratio = (gds_a + gds_b) / 2
let split = v(xfull.xd) - v(xfull.yd)
let predicted = 100 * ratio * split
let split_mv = 1e3 * split
echo "xd_minus_yd_mv = $&split_mv"
echo "gds_over_id = $&ratio"
echo "hand_pct = $&predicted"
echo "simulated_pct = $&simulated"
.endc

.end
