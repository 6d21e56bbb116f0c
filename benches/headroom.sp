rxfe operating point of every biased device, LO running and LO static
.param code=4 rf_amp=0 rf_freq=2.442g rf_ac=0 rs_noisy=1 lo_amp=0.6 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

* The save and wrdata lines of every device are written in by headroom.py
* from the netlist that is simulated.
.control
set num_threads=1
* SAVES

* LO RUNNING
tran 20p 210n 100n 5p
linearize
* RECORDS running

* LO STATIC
alterparam lo_amp=0
reset
tran 0.1n 20n 10n
linearize
* RECORDS static
.endc
.end
