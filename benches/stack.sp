rxfe stack, source EMF to the drain current of M3 and M4
.param code=4 rf_amp=0 rf_freq=2.462g rf_ac=1 rs_noisy=0 lo_amp=0 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.param cshort=1u
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

* T2 SHORTED AT RF
* Both ends of T2 go to ground through ammeters, so the drain current of M3 and
* M4 leaves through them and none of it reaches T2, Cc or the quad.
vdrain_a xdut.xfrontend.t2_a short_a dc 0
vdrain_b xdut.xfrontend.t2_b short_b dc 0
cshort_a short_a 0 {cshort}
cshort_b short_b 0 {cshort}

.control
set num_threads=1
ac lin 81 2.40g 2.48g
let drain = i(vdrain_a) - i(vdrain_b)
wrdata stack_drain drain

* Noise of the same stack with T2 back, as the noise bench takes it
alterparam cshort=1e-18
reset
noise v(xdut.xfrontend.xcore.qs_p, xdut.xfrontend.xcore.qs_n) vrf lin 1 2.442g 2.442g
wrdata rf_noise onoise_spectrum
ac lin 1 2.442g 2.442g
let rf_gain = v(xdut.xfrontend.xcore.qs_p) - v(xdut.xfrontend.xcore.qs_n)
wrdata rf_gain rf_gain
.endc
.end
