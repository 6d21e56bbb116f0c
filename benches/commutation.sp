rxfe commutation, a test drain current into T2 with the LNA silent
.param code=4 rf_amp=0 rf_freq=2.462g rf_ac=0 rs_noisy=1 lo_amp=0.6 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.param drain_amp=10u drain_freq=2.462g
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

* DRAIN CURRENT
* Half of the differential current out of each end of T2, in opposite phase,
* beside M3 and M4, which keep their bias and output impedance.
idrain_a xdut.xfrontend.t2_a 0 dc 0 sin(0 {drain_amp/2} {drain_freq})
idrain_b xdut.xfrontend.t2_b 0 dc 0 sin(0 {-drain_amp/2} {drain_freq})

.control
set num_threads=1
save v(if_p) v(if_n)
tran 10p 600n 0 10p
let vif = v(if_p) - v(if_n)
wrdata if_wave vif
.endc
.end
