rxfe quad currents with the LO alone
.param code=4 rf_amp=0 rf_freq=2.442g rf_ac=0 rs_noisy=1 lo_amp=0.6 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

.control
set num_threads=1
save v(xdut.xfrontend.xcore.gq_p) v(xdut.xfrontend.xcore.gq_n)
+ @m.xdut.xfrontend.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xfrontend.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xfrontend.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xfrontend.xcore.xm10.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2p 60n 0 2p
let drive = v(xdut.xfrontend.xcore.gq_p) - v(xdut.xfrontend.xcore.gq_n)
let m7 = -@m.xdut.xfrontend.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
let m8 = -@m.xdut.xfrontend.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
let m9 = -@m.xdut.xfrontend.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt[id]
let m10 = -@m.xdut.xfrontend.xcore.xm10.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata quad drive m7 m8 m9 m10
.endc
.end
