rxfe noise figure of the LNA and transconductor
.param code=4 rf_amp=0 rf_freq=2.462g rf_ac=1 rs_noisy=0 lo_amp=0 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

.control
set num_threads=1

* LNA and transconductor, LO static, output at the quad sources
noise v(xdut.xfrontend.xcore.qs_p, xdut.xfrontend.xcore.qs_n) vrf lin 1 2.442g 2.442g
wrdata rf_noise onoise_spectrum
ac lin 1 2.442g 2.442g
let rf_gain = v(xdut.xfrontend.xcore.qs_p) - v(xdut.xfrontend.xcore.qs_n)
wrdata rf_gain rf_gain

* IF stage alone at the product IF
noise v(if_p, if_n) vrf lin 1 2meg 2meg
wrdata if_noise onoise_spectrum

* Conversion gain for referring the IF stage, 20 MHz IF, -40 dBm
alterparam lo_amp=0.6
alterparam rf_amp=6.3246m
reset
save v(if_p) v(if_n)
tran 10p 150n 0 10p
let vif = v(if_p) - v(if_n)
wrdata if_wave vif
.endc
.end
