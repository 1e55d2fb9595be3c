readout_gain_ports: read-out mirror gain error on read ports of the bit cell
* ----------------------------------------------------------------------------
* readout_gain_ports.sp    Read-out gain on the column's own input
* ----------------------------------------------------------------------------

.param vsupply = {vdd}
.param rload   = 22.2k

.options num_threads=1 reltol=1e-4

* The ports set their own current at each corner, so the input follows
* the column's unit current and RBL, unlike the fixed 5 uA of readout_gain.
.subckt read_port BL WL VSS
XACCESS BL  WL  MID VSS sg13_lv_nmos w=0.4u l=4u ng=1
XDATA   MID WL  VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
.ends read_port

* supply
Vdd VDD 0 {vsupply}

* mid-scale, 8 data rows and 2 pedestal rows
xmid RBLM_TOP OUTM VDD readout_mirror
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
Vsensem OUTM LOADM 0
Rloadm  LOADM 0 {rload}

* full scale, 16 data rows and 2 pedestal rows
xfull RBLF_TOP OUTF VDD readout_mirror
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
Vsensef OUTF LOADF 0
Rloadf  LOADF 0 {rload}

.control
op

* errors, signed and worst
let err_mid  = 100 * (4 * i(Vsensem) / i(Vinm) - 1)
let err_full = 100 * (4 * i(Vsensef) / i(Vinf) - 1)
let worst    = max(abs(err_mid), abs(err_full))
let unit_mid  = 1e6 * i(Vinm) / 10
let unit_full = 1e6 * i(Vinf) / 18
let vm_mid   = v(OUTM)
let vm_full  = v(OUTF)
let rbl_mid  = v(RBLM)
let rbl_full = v(RBLF)

echo "gain_err_ports_pct = $&worst"
echo "gain_err_ports_mid_pct = $&err_mid"
echo "gain_err_ports_full_pct = $&err_full"
echo "unit_mid_ua = $&unit_mid"
echo "unit_full_ua = $&unit_full"
echo "vm_ports_mid_v = $&vm_mid"
echo "vm_ports_full_v = $&vm_full"
echo "rbl_ports_mid_v = $&rbl_mid"
echo "rbl_ports_full_v = $&rbl_full"
.endc

.end
