rxfe IF common-mode loop gain, broken at the sense node
.param code=4 rf_amp=0 rf_freq=2.442g rf_ac=0 rs_noisy=1 lo_amp=0 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 sense cm_in vdd_pin 0
+ rxfe_frontend

* LOOP BREAK
* The inductor closes the loop at DC so the operating point is the real one,
* and opens it at every swept frequency, where the capacitor carries the test
* signal.
l_break sense cm_in 1g
c_break cm_in test 1
v_test test 0 dc 0 ac 1

* GROUNDED LOAD
* A next stage with gate inputs, 2 pF from each pin, also 1 pF differential.
* Off in the first run, where the harness's 1 pF across the pins is the load.
c_load_p if_p 0 1e-18
c_load_n if_n 0 1e-18

.control
set num_threads=1

* DC POINT
op
let sense_error = v(sense) - v(xdut.vref)
wrdata sense_dc.txt sense_error

* LOOP GAIN, DIFFERENTIAL LOAD
ac dec 40 1 10g
let loop = -v(sense)/v(cm_in)
wrdata loop_diff.txt loop

* LOOP GAIN, GROUNDED LOAD
alter cload 1e-18
alter c_load_p 2p
alter c_load_n 2p
ac dec 40 1 10g
let loop = -v(sense)/v(cm_in)
wrdata loop_cm.txt loop
.endc
.end
