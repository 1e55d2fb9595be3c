readout_gain: read-out mirror gain error on read ports at the column's currents
* ----------------------------------------------------------------------------
* readout_gain.sp    Read-out gain error at the corner's own unit current
* ----------------------------------------------------------------------------

.param vsupply = {vdd}

* The crossing with wcs resistors is run at ff_cold with --at rsh_rppd=286,
* which signoff accepts only for a parameter that the deck uses.
.param rl_sheet = {rsh_rppd}
.csparam sheet  = {rl_sheet}

* Samples already run side by side, so each run keeps to one thread.
.options num_threads=1 reltol=1e-4

* read port of the bit cell, both gates on
.subckt read_port BL WL VSS
XACCESS BL  WL VSS_MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   VSS_MID WL VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* supply and cascode bias
Vdd VDD 0 {vsupply}
xbias VDD VB 0 cascode_bias

* mid scale, 8 data rows and 4 pedestal rows
xmid RBLM_TOP OUTM VB VDD readout_mirror
Vinm RBLM_TOP RBLM 0
XPM1 RBLM VDD 0 read_port
XPM2 RBLM VDD 0 read_port
XPM3 RBLM VDD 0 read_port
XPM4 RBLM VDD 0 read_port
XPM5 RBLM VDD 0 read_port
XPM6 RBLM VDD 0 read_port
XPM7 RBLM VDD 0 read_port
XPM8 RBLM VDD 0 read_port
XPM9 RBLM VDD 0 read_port
XPM10 RBLM VDD 0 read_port
XPM11 RBLM VDD 0 read_port
XPM12 RBLM VDD 0 read_port
Vsensem OUTM LOADM 0

* full scale, 16 data rows and 4 pedestal rows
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

* mid scale on the compute-side load, full scale on the reference side
xload LOADM LOADF 0 load_pair

.control
op

* errors, signed and worst
let err_mid  = 100 * (2 * i(Vsensem) / i(Vinm) - 1)
let err_full = 100 * (2 * i(Vsensef) / i(Vinf) - 1)
let worst    = abs(err_mid)
if abs(err_full) gt worst
  let worst = abs(err_full)
end
let unit_ua  = 1e6 * i(Vinf) / 20
let vm_mid   = v(OUTM)
let vm_full  = v(OUTF)
let rbl_mid  = v(RBLM)
let rbl_full = v(RBLF)
let vb       = v(VB)

echo "gain_err_pct = $&worst"
echo "gain_err_mid_pct = $&err_mid"
echo "gain_err_full_pct = $&err_full"
echo "unit_ua = $&unit_ua"
echo "vm_mid_v = $&vm_mid"
echo "vm_full_v = $&vm_full"
echo "rbl_mid_v = $&rbl_mid"
echo "rbl_full_v = $&rbl_full"
echo "vb_v = $&vb"
echo "sheet_ohm = $&sheet"
.endc

.end
