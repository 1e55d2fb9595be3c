* ----------------------------------------------------------------------------
* comparator.sp    Comparator offset by slow triangle ramp, hold check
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

* output capacitance of the extracted 8:4 mirror alone at tt (mirror_cout)
.param c_mirror = 122f

.options num_threads=1 reltol=1e-4

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* The reference side runs 16 data and 4 pedestal units through the 2:1
* read-out mirror into R_L, so its current is the corner's full scale.
* One read port held at the bitline voltage sets the unit current, and a
* copy of 20 times its current loads the bitline, to avoid simulating 20
* ports. Each comparator input takes a copy of the output current into its
* own R_L and the mirror's output capacitance, with the ramp at the foot of
* the resistor. The copies keep the decisions out of the mirror, whose own
* memory the column benches measure.
.subckt full_scale OUT VB VDD VSS
xmirror RBL OUT VB VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gfull RBL VSS CUR='20 * i(Vunit)'
.ends full_scale

* supply, clock and equaliser
Vdd VDD 0 {vsupply}
xbias VDD VB 0 cascode_bias
Vclk CLK 0 PULSE(0 {vsupply} {tsettle} 50p 50p {tstep-tsettle-100p} {tstep})

* As in the column, the inputs are shorted for the first 3 ns of each step,
* which clears the kickback of the last decision. The equaliser is off in
* the operating point, so the ramp is centred on the settled inputs.
Veq EQ 0 PULSE(0 1 1p 50p 50p 3n {tstep})
Beq INP INN I = v(INP, INN) * v(EQ) / 500

* Reference side and inputs, INP on the compute side, INN on the reference
* side. Each R_L is one load of load_pair, two rppd segments in series,
* written out because the ramp drives the foot of each load on its own.
xside OUT VB VDD 0 full_scale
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
.param tpeak   = {tlead+tstep*nramp}
.param tturn   = {tpeak+tstep/2}
.param tend    = {tturn+tstep*nramp}
.param peak    = {span/4}
.param mid     = {centre/2}
Vfootp FOOTP 0 PWL(0 {mid-peak} {tlead} {mid-peak} {tpeak} {mid+peak} {tturn} {mid+peak} {tend} {mid-peak})
Vfootn FOOTN 0 PWL(0 {peak-mid} {tlead} {peak-mid} {tpeak} {-peak-mid} {tturn} {-peak-mid} {tend} {peak-mid})

* device under test
xdut INP INN CLK DOUT VDD 0 sense_comparator
Cdout DOUT 0 10f

.include comparator_measure.inc

.end
