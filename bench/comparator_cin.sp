* ----------------------------------------------------------------------------
* comparator_cin.sp    Small-signal input capacitance at two common modes
* ----------------------------------------------------------------------------

.param vsupply = {vdd}
.param freq    = 10meg

.options num_threads=1

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* One read port held at the bitline voltage sets the unit current, and a
* copy of units times its current loads the bitline. The mirror's output
* runs into one load of load_pair and gives the common mode of the column
* state.
.subckt read_side OUT VB VDD VSS units=20
xmirror RBL OUT VB VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gside RBL VSS CUR='units * i(Vunit)'
xload OUT SPARE VSS load_pair
.ends read_side

* supply, bias, common modes of (0,0) and (16,16)
Vdd VDD 0 {vsupply}
xbias VDD VB 0 cascode_bias
xside00   SIDE00   VB VDD 0 read_side units=4.25
xside1616 SIDE1616 VB VDD 0 read_side units=20.25
Ecm00   CM00   0 SIDE00   0 1
Ecm1616 CM1616 0 SIDE1616 0 1

* Each common mode feeds two comparators in reset with the preamplifier
* on, one driven in antiphase and one in phase, 0.5 V of AC on each input.
Vdp00   INP00D   CM00   DC 0 AC 0.5
Vdn00   INN00D   CM00   DC 0 AC 0.5 180
Vcp00   INP00C   CM00   DC 0 AC 0.5
Vcn00   INN00C   CM00   DC 0 AC 0.5
Vdp1616 INP1616D CM1616 DC 0 AC 0.5
Vdn1616 INN1616D CM1616 DC 0 AC 0.5 180
Vcp1616 INP1616C CM1616 DC 0 AC 0.5
Vcn1616 INN1616C CM1616 DC 0 AC 0.5

xdut00d   INP00D   INN00D   0 VDD OUT00D   VDD 0 sense_comparator
xdut00c   INP00C   INN00C   0 VDD OUT00C   VDD 0 sense_comparator
xdut1616d INP1616D INN1616D 0 VDD OUT1616D VDD 0 sense_comparator
xdut1616c INP1616C INN1616C 0 VDD OUT1616C VDD 0 sense_comparator
Cout00d   OUT00D   0 10f
Cout00c   OUT00C   0 10f
Cout1616d OUT1616D 0 10f
Cout1616c OUT1616C 0 10f

.csparam omega = {2*3.14159265358979*freq}
.csparam hertz = {freq}

.control
op
let vcm00   = v(CM00)
let vcm1616 = v(CM1616)
ac lin 1 $&hertz $&hertz

* The source current leaves its positive node, so the current into an
* input is -i(V). The differential figure is that of a floating source
* across the inputs, half of each input's own capacitance in antiphase.
let diff00   = 1e15 * imag(-i(Vdp00) + i(Vdn00)) / (2 * omega)
let each00   = 1e15 * imag(-i(Vdp00)) / (0.5 * omega)
let common00 = 1e15 * imag(-i(Vcp00)) / (0.5 * omega)
let diff1616   = 1e15 * imag(-i(Vdp1616) + i(Vdn1616)) / (2 * omega)
let each1616   = 1e15 * imag(-i(Vdp1616)) / (0.5 * omega)
let common1616 = 1e15 * imag(-i(Vcp1616)) / (0.5 * omega)
let vcm00   = op1.vcm00
let vcm1616 = op1.vcm1616
echo "vcm_00_v = $&vcm00"
echo "vcm_1616_v = $&vcm1616"
echo "cin_diff_00_ff = $&diff00"
echo "cin_each_00_ff = $&each00"
echo "cin_common_00_ff = $&common00"
echo "cin_diff_1616_ff = $&diff1616"
echo "cin_each_1616_ff = $&each1616"
echo "cin_common_1616_ff = $&common1616"
.endc

.end
