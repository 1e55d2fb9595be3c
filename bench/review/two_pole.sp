two_pole: two-pole step of the decision case, second simulation of two_pole.py
* ----------------------------------------------------------------------------
* two_pole.sp    Two buffered RC poles, time to the strobe level
* ----------------------------------------------------------------------------

.param diode_tau = 7n
.param input_tau = 10.4n
.param swing     = 4.7m
.param rpole     = 1k

.options num_threads=1 reltol=1e-6

* VM - VR steps from -swing to +swing at t = 0
Vstep STEP 0 {swing}
.ic v(DIODE)={-swing} v(INPUT)={-swing}

* diode pole, buffered into the input pole
Rdiode STEP  DIODE {rpole}
Cdiode DIODE 0     {diode_tau / rpole}
Ebuf   BUF   0     DIODE 0 1
Rinput BUF   INPUT {rpole}
Cinput INPUT 0     {input_tau / rpole}

* the equal pair checks the double pole of the script
.control
set strobe = 4.41m
foreach tau 7n 10.4n 15.6n
  alterparam input_tau = $tau
  reset
  tran 10p 400n 0 10p uic
  meas tran t_level when v(INPUT)=$strobe rise=1
  let level_ns = 1e9 * t_level
  echo "input_tau = $tau level_ns = $&level_ns"
end
.endc

.end
