* ----------------------------------------------------------------------------
* sequencer_figures.inc    Figures of the sequencer d_cosim decks
* ----------------------------------------------------------------------------

* The deck that includes this file defines the read-out nodes COUNTV,
* WORDV, KSUM and LINEV and the parameters tfirst (after the first
* conversion), tramp (inside its second step), tread (after the read-back),
* tlast (after the last conversion) and tstop, and ends after it.
.csparam first = {tfirst}
.csparam ramp  = {tramp}
.csparam read  = {tread}
.csparam final = {tlast}
.csparam stop  = {tstop}
.csparam level = {vsupply}

.control
tran 50p $&stop
meas tran count_a FIND v(COUNTV) AT=$&first
meas tran done_a  FIND v(DONE)   AT=$&first
meas tran over_a  FIND v(OVER)   AT=$&first
meas tran word_a  FIND v(WORDV)  AT=$&first
meas tran ped_a   FIND v(PED)    AT=$&first
meas tran lines   FIND v(KSUM)   AT=$&ramp
meas tran line    FIND v(LINEV)  AT=$&ramp
meas tran stored  FIND v(STORED) AT=$&read
meas tran count_b FIND v(COUNTV) AT=$&final
meas tran done_b  FIND v(DONE)   AT=$&final
meas tran over_b  FIND v(OVER)   AT=$&final
meas tran word_b  FIND v(WORDV)  AT=$&final

* rises of PED and of the first EQ, and the fifth done, which ends the
* last conversion after two writes, a conversion and a read-back
let half = level / 2
meas tran t_ped  WHEN v(PED)=$&half  RISE=1
meas tran t_eq   WHEN v(EQ)=$&half   RISE=1
meas tran t_done WHEN v(DONE)=$&half RISE=5

let bit_a = done_a / level
let bit_b = done_b / level
let flag_a = over_a / level
let flag_b = over_b / level
let bit_stored = stored / level
let bit_ped = ped_a / level
let ped_ns = 1e9 * t_ped
let eq_ns = 1e9 * t_eq
let done_ns = 1e9 * t_done
echo "count_a = $&count_a done_a = $&bit_a over_a = $&flag_a word_a = $&word_a"
echo "ramp_lines = $&lines ramp_line = $&line"
echo "stored = $&bit_stored ped = $&bit_ped"
echo "count_b = $&count_b done_b = $&bit_b over_b = $&flag_b word_b = $&word_b"
echo "ped_ns = $&ped_ns first_eq_ns = $&eq_ns done_b_ns = $&done_ns"
.endc
