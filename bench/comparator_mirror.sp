* ----------------------------------------------------------------------------
* comparator_mirror.sp    Comparator offset fed by the read-out mirrors
* ----------------------------------------------------------------------------

.param vsupply   = {vdd}
.param tfirst    = 0.1n
.param thigh     = 20n
.param tlow      = 20n
.param tread     = 12n
.param tedge     = 100p
.param span      = 2.5m
.param trials    = 6
.param overdrive = 1m
.param push      = 1.5u
.param rl_w      = 4.2u
.param rl_l      = 52u

* A decision within 50 uV of the trip point can come out either way at
* reltol 1e-3, and is clean at 3e-4. The first Newton attempt of the
* operating point never converges on this circuit, so it is skipped for
* gmin stepping. KLU gives the same trip points as the default solver to
* 1 nV and saves a tenth of the time on the extracted read-out.
.options num_threads=1 reltol=3e-4 noopiter klu

.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* One read port held at the bitline voltage sets the unit current, and a
* copy of v(UNITS) times its current loads the bitline, so the mirror
* carries the corner's own current for any column state without simulating
* ports.
.subckt read_side OUT VB VDD VSS UNITS
xmirror RBL OUT VB VDD readout_mirror
Ecopy PORT VSS RBL VSS 1
Vunit PORT BL 0
XPORT BL VDD VSS read_port
Gside RBL VSS CUR='v(UNITS) * i(Vunit)'
.ends read_side

* supply, bias and the column state's units of current
Vdd    VDD   0 {vsupply}
Vunits UNITS 0 4.25
xbias VDD VB 0 cascode_bias

* clock, strobes every period
.param period = {thigh+tlow+2*tedge}
Vclk CLK 0 PULSE(0 {vsupply} {tfirst} {tedge} {tedge} {thigh} {period})

* Each input is fed by its own read-out side through its own R_L, so the
* source impedance is the mirror's own and not an ideal copy. Each R_L is
* one load of load_pair, two rppd segments in series, written out because
* a source drives its foot.
xsidep INP VB VDD 0 UNITS read_side
XRLP1 INP  MIDP  0 rppd w={rl_w} l={rl_l}
XRLP2 MIDP FOOTP 0 rppd w={rl_w} l={rl_l}
xsiden INN VB VDD 0 UNITS read_side
XRLN1 INN  MIDN  0 rppd w={rl_w} l={rl_l}
XRLN2 MIDN FOOTN 0 rppd w={rl_w} l={rl_l}

* The feet set the difference, from a source that the trials alter.
Vdiff  DIFF  0 0
Bfootp FOOTP 0 V = 0.5 * v(DIFF)
Bfootn FOOTN 0 V = -0.5 * v(DIFF)

* device under test, preamplifier always on
xdut INP INN CLK VDD DOUT VDD 0 sense_comparator
Cdout DOUT 0 10f

.include comparator_measure.inc

.end
