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
.param rl_w    = 4.2u
.param rl_l    = 52u

.options num_threads=1 reltol=1e-4

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* The common mode is the full-scale output of one read-out side at the
* corner, 20 units through the 2:1 mirror into R_L, copied to both inputs
* by ideal sources with the ramp between them, so the inputs take no
* kickback. R_L is one load of load_pair, two rppd segments in series.
.subckt full_scale OUT VB VDD VSS
xmirror RBL OUT VB VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gfull RBL VSS CUR='20 * i(Vunit)'
XRL1 OUT MID VSS rppd w={rl_w} l={rl_l}
XRL2 MID VSS VSS rppd w={rl_w} l={rl_l}
.ends full_scale

* supply and clock
Vdd VDD 0 {vsupply}
xbias VDD VB 0 cascode_bias
Vclk CLK 0 PULSE(0 {vsupply} {tsettle} 50p 50p {tstep-tsettle-100p} {tstep})

* inputs, INP on the compute side, INN on the reference side
xside CM VB VDD 0 full_scale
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

.include comparator_measure.inc

.end
