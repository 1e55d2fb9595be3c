cascode_bias: bias node and current of the cascode gate bias
* ----------------------------------------------------------------------------
* cascode_bias.sp    Cascode gate bias VB and its current, DC
* ----------------------------------------------------------------------------

.param vsupply = {vdd}

.options num_threads=1 reltol=1e-4

* supply, read through its own zero-volt source
Vdd    VDD 0    {vsupply}
Vsense VDD SUPPLY 0

xbias SUPPLY VB 0 cascode_bias

.control
op
let vb      = v(VB)
let ibias   = 1e6 * i(Vsense)
let rload   = 1e-3 * v(VB) / i(Vsense)
let vsg     = v(SUPPLY) - v(VB)
echo "vb_v = $&vb"
echo "vsg_v = $&vsg"
echo "ibias_ua = $&ibias"
echo "rload_kohm = $&rload"
.endc

.end
