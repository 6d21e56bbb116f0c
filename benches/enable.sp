rxfe enable settling, LO held at its common mode
.param code=4 rf_amp=0 rf_freq=2.442g rf_ac=0 rs_noisy=1 lo_amp=0 lo_freq=2.442g
.param pd_start=1 pd_end=0 pd_time=100n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

.control
set num_threads=1
save i(vmeas_vdd) i(vmeas_iref) v(xdut.xfrontend.xcore.g1)
tran 1n 3.1u 0 2n
let isupply = i(vmeas_vdd) + i(vmeas_iref)
wrdata supply isupply v(xdut.xfrontend.xcore.g1)
.endc
.end
