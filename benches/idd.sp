rxfe supply current, LO running, no RF
.param code=4 rf_amp=0 rf_freq=2.442g rf_ac=0 rs_noisy=1 lo_amp=0.6 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

.control
set num_threads=1
save i(vmeas_vdd) i(vmeas_iref) v(if_p) v(if_n)
tran 5p 91n 0 5p
let isupply = i(vmeas_vdd) + i(vmeas_iref)
wrdata supply isupply
wrdata if_levels v(if_p) v(if_n)
.endc
.end
