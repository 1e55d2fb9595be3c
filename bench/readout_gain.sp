readout_gain: read-out mirror gain error on the load line
* ----------------------------------------------------------------------------
* readout_gain.sp    Read-out mirror gain error, DC
* ----------------------------------------------------------------------------

.param vsupply = {vdd}
.param unit    = 5u
.param rload   = 22.2k

* Samples already run side by side, so each run keeps to one thread. At the
* default reltol the second sweep point stops 0.4 mV short on RBL, which
* moved the full-scale error by 0.004 %.
.options num_threads=1 reltol=1e-4

* supply
Vdd VDD 0 {vsupply}

* bitline current, sunk from RBL
Vin RBL SINK 0
Iin SINK 0 DC {10*unit}

xdut RBL OUT VDD readout_mirror

* A resistor rather than a source holds OUT, so the output sits on the
* column's own load line and its drain voltage follows its own current, as
* it does into R_L. The zero-volt source reads I_out.
Vsense OUT LOAD 0
Rload  LOAD 0 {rload}

* mid-scale and full scale
.dc Iin {10*unit} {18*unit} {8*unit}

.control
run

* errors, signed and worst
let gain  = 4 * i(Vsense) / i(Vin)
let err   = 100 * (gain - 1)
let worst = vecmax(abs(err))

let err_mid  = err[0]
let err_full = err[1]
let vm_mid   = v(OUT)[0]
let vm_full  = v(OUT)[1]
let rbl_mid  = v(RBL)[0]
let rbl_full = v(RBL)[1]

echo "gain_err_pct = $&worst"
echo "gain_err_mid_pct = $&err_mid"
echo "gain_err_full_pct = $&err_full"
echo "vm_mid_v = $&vm_mid"
echo "vm_full_v = $&vm_full"
echo "rbl_mid_v = $&rbl_mid"
echo "rbl_full_v = $&rbl_full"
.endc

.end
