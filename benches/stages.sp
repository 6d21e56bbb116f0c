rxfe two-tone record at every stage
.param code=4 rf_amp=3.55656m rf_freq=2.462g rf_ac=0 rs_noisy=1 lo_amp=0.6 lo_freq=2.442g
.param pd_start=0 pd_end=0 pd_time=1n
.include $ROOT/circuits/rxfe.sp
.include $ROOT/benches/harness.sp

xdut rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd_pin 0 rxfe

* Device currents are read by instance, so this deck runs on the schematic only.
.control
set num_threads=1
save v(if_p) v(if_n)
+ v(xdut.xfrontend.xcore.g1) v(xdut.xfrontend.xcore.g3) v(xdut.xfrontend.xcore.g4)
+ @m.xdut.xfrontend.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xfrontend.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xfrontend.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xfrontend.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5p 600n 0 5p

* GATES
let g1 = v(xdut.xfrontend.xcore.g1)
let g34 = v(xdut.xfrontend.xcore.g3) - v(xdut.xfrontend.xcore.g4)

* TRANSCONDUCTOR AND QUAD CURRENTS
let id34 = @m.xdut.xfrontend.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
+ - @m.xdut.xfrontend.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
let quad_p = @m.xdut.xfrontend.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xfrontend.xcore.xm8.msky130_fd_pr__pfet_01v8_lvt[id]

* IF
let vif = v(if_p) - v(if_n)

wrdata stage_g1 g1
wrdata stage_g34 g34
wrdata stage_id34 id34
wrdata stage_quad_p quad_p
wrdata stage_if vif
.endc
.end
