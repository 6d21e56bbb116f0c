rxfe IF load, differential impedance at the IF pins with the LO static
.param code=4 rf_amp=0 rf_freq=2.462g rf_ac=0 rs_noisy=1 lo_amp=0 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

iif if_n if_p dc 0 ac 1

.control
set num_threads=1
ac dec 20 500k 60meg
let zif = v(if_p) - v(if_n)
wrdata if_load zif
.endc
.end
