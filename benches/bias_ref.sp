rxfe_bias temperature reference current at its operating point
.include $ROOT/circuits/rxfe_bias.sp
.include $ROOT/benches/bias_load.sp

vsupply vdd 0 {vdd}
vmeas_vdd vdd vdd_pin 0
vpd pd 0 0

xmirror iref_src vdd 0 iref_mirror
vmeas_iref iref_src iref 0
xdut iref pd pdb vb_n vb_p vb_lo vref irep vdd_pin 0 rxfe_bias
vmeas_irep irep irep_load 0
xload irep_load vb_p pd vdd 0 core_load

.control
set num_threads=1
op

* Device currents of the schematic: xtpb carries the reference's own branch
* current, xnr2 its share of the rsum current.
let tref_ua = 1e6*abs(@m.xdut.xtpb.msky130_fd_pr__pfet_01v8_lvt[id])
let tsink_ua = 1e6*abs(@m.xdut.xnr2.msky130_fd_pr__nfet_01v8[id])
let irep_ua = 1e6*i(vmeas_irep)
let tref_mv = 1e3*v(xdut.tr)
print tref_ua tsink_ua irep_ua tref_mv
.endc
.end
