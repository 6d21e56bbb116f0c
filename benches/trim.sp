rxfe load-tank resonance at every trim code
.param code=0 rf_amp=0 rf_freq=2.442g rf_ac=0 rs_noisy=1 lo_amp=0 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

* Differential test current across the two ends of T1.
itank xdut.xfrontend.t1_b xdut.xfrontend.t1_a dc 0 ac 1

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  ac lin 501 2.0g 3.0g
  let ztank = v(xdut.xfrontend.t1_a) - v(xdut.xfrontend.t1_b)
  wrdata tank_code$code ztank
end
.endc
.end
