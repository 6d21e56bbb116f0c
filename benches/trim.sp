rxfe load-tank resonance at every trim code
.param code=0 rf_amp=0 rf_freq=2.442g rf_ac=0 rs_noisy=1 lo_amp=0 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp

* The drawn core's configuration lists rxfe_core alone, so the deck brings the
* blocks that stay schematic. Where they are listed cells, signoff drops these.
.include $ROOT/circuits/coils.sp
.include $ROOT/circuits/rxfe_bias.sp
.include $ROOT/circuits/rxfe_ifload.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

* Differential test currents across the two ends of T1 and of T2, one at a time.
.param t1_ac=1 t2_ac=0
itank xdut.xfrontend.t1_b xdut.xfrontend.t1_a dc 0 ac {t1_ac}
iload xdut.xfrontend.t2_b xdut.xfrontend.t2_a dc 0 ac {t2_ac}

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  ac lin 501 2.0g 3.0g
  let ztank = v(xdut.xfrontend.t1_a) - v(xdut.xfrontend.t1_b)
  wrdata tank_code$code ztank
end

* T2 at the untrimmed code
alterparam code=4
alterparam t1_ac=0
alterparam t2_ac=1
reset
ac lin 501 2.0g 3.0g
let zload = v(xdut.xfrontend.t2_a) - v(xdut.xfrontend.t2_b)
wrdata load_tank zload
.endc
.end
