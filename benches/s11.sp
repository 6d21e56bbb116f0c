rxfe input match at every trim code
.param code=0 rf_amp=0 rf_freq=2.442g rf_ac=1 rs_noisy=1 lo_amp=0 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  ac lin 41 2.40g 2.48g
  * unit EMF behind 50 ohm, so S11 = 2 v(rf_in) - 1 with the pad included
  let s11 = 2*v(rf_in) - 1
  wrdata s11_code$code s11
end
.endc
.end
