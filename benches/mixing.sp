rxfe conversion gain, one tone at -40 dBm
.param code=4 rf_amp=6.3246m rf_freq=2.462g rf_ac=0 rs_noisy=1 lo_amp=0.6 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

.control
set num_threads=1
save v(if_p) v(if_n)
tran 10p 600n 0 10p
let vif = v(if_p) - v(if_n)
wrdata if_wave vif
.endc
.end
