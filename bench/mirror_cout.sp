* ----------------------------------------------------------------------------
* mirror_cout.sp    Output capacitance of the read-out mirror at full scale
* ----------------------------------------------------------------------------

.param vsupply = {vdd}
.param rl_w    = 4.2u
.param rl_l    = 52u

.options num_threads=1

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* Full scale as in the comparator bench, the test signal at the foot of R_L.
* R_L is one load of load_pair, two rppd segments in series, written out
* because its foot carries the test signal.
Vdd VDD 0 {vsupply}
xbias VDD VB 0 cascode_bias
xmirror RBL OUT VB VDD readout_mirror
Ecopy PORT 0 RBL 0 1
Vunit PORT BL 0
XPORT BL VDD 0 read_port
Gfull RBL 0 CUR='20 * i(Vunit)'
Vsense OUT TOP 0
XRL1 TOP MID  0 rppd w={rl_w} l={rl_l}
XRL2 MID FOOT 0 rppd w={rl_w} l={rl_l}
Vfoot FOOT 0 DC 0 AC 1

* The same load with its top open gives the share of the resistor's own
* capacitance in the figure, so the offset bench can add the mirror alone.
XRLA1 TOPA MIDA 0 rppd w={rl_w} l={rl_l}
XRLA2 MIDA FOOT 0 rppd w={rl_w} l={rl_l}

.control
op
let rl = v(OUT) / i(Vsense)
let vm = v(OUT)
ac lin 1 10meg 10meg
let y = (1 - v(OUT)) / (op1.rl * v(OUT))
let cout = 1e15 * imag(y) / (2 * pi * 1e7)
let y_load = (1 - v(TOPA)) / (op1.rl * v(TOPA))
let c_load = 1e15 * imag(y_load) / (2 * pi * 1e7)
let c_mirror = cout - c_load
let rl_k = op1.rl / 1000
let vm = op1.vm
echo "vm_full_v = $&vm"
echo "rl_kohm = $&rl_k"
echo "mirror_cout_ff = $&cout"
echo "load_cout_ff = $&c_load"
echo "mirror_only_ff = $&c_mirror"
.endc

.end
