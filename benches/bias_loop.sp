rxfe_bias vb_r regulation loop: loop gain, supply ramp and enable
.param acv=1 aci=0 supply_start=1 ramp_time=10u pd_start=0 pd_time=1u
.include $ROOT/circuits/rxfe_bias.sp
.include $ROOT/benches/bias_load.sp

* SUPPLY AND POWER-DOWN
* Ammeters on the cell's vdd and iref pins only, as in the harness; the loads
* and the mirror draw from vdd ahead of them.
vsupply vdd 0 pwl(0 {supply_start*vdd} {ramp_time} {vdd})
vmeas_vdd vdd vdd_pin 0
vpd pd 0 pwl(0 {pd_start*vdd} {pd_time} {pd_start*vdd} {pd_time+1n} 0)

* CELL
xmirror iref_src vdd 0 iref_mirror
vmeas_iref iref_src iref 0
xdut iref pd pdb vb_n vb_p vb_lo vref irep vdd_pin 0 rxfe_bias
vmeas_irep irep irep_load 0
xload irep_load vb_p pd vdd 0 core_load
cw_irep irep 0 5f
cw_vb_p vb_p 0 5f
cw_vb_n vb_n 0 5f
cw_pdb pdb 0 5f

* OPEN COPY
* signoff supplies rxfe_bias whole, and its vb_r net cannot be split from
* outside. So the loop gain runs on this copy, which takes the eleven gates on
* vb_r (xrref, xrep1 to xrep10) out to their own port vb_r_gate and leaves the
* rest as drawn. Opening xrref alone would leave the path through the irep
* units, xrsh and xrcas closed. The post script fails the run if the copy and
* the supplied cell differ in anything else, so edit the copy with the cell.
.subckt rxfe_bias_open iref pd pdb vb_n vb_p vb_lo vref irep vdd vss vb_r vb_r_gate
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw vb_n pd iref iref sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd vb_n vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpd vb_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpref vb_p vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
xnp1 vb_p vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp2 vb_p vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppu vb_p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrref rda vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcas rsum rsh rda vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xnr1 rsum vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
xnr2 rsum tn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnr3 rsum vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcg vb_r rgate rsum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrload vb_r vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=4 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xcr vb_r vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrpu vb_r pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsh rsh rsh irep vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78
xns1 rsh vb_n ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2 ns1 vb_n ns2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3 ns2 vb_n ns3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns4 ns3 vb_n ns4 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns5 ns4 vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgsrc rgate vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xrgdio rgate rgate rlevel vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrgres rlevel vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xrep1 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep3 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep4 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep5 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep6 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep7 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep8 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep9 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep10 irep vb_r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xta ta ta vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb1 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb2 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb3 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb4 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb5 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb6 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb7 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb8 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtres tr vss vss sky130_fd_pr__res_high_po w=2.85 l=110
xtpb tb tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtpa ta tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtpo tn tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xtn tn tn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtsp1 tsp pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsp2 tst pd tsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsd tst ta vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtsq tst pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsi tb tst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtpd ta pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtpu tb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrlo vdd losrc vss sky130_fd_pr__res_high_po w=0.35 l=46
xplo vb_lo vb_lo losrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlo vb_lo vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclo vb_lo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlpu vb_lo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrr1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=150
xrr2 vref rbot vss sky130_fd_pr__res_high_po w=0.35 l=150
xrsw rbot pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cw_rda rda vss 5f
cw_vb_r vb_r vss 5f
cw_rsh rsh vss 5f
cw_rsum rsum vss 5f
cw_rgate rgate vss 5f
cw_rlevel rlevel vss 5f
cw_ns1 ns1 vss 5f
cw_ns2 ns2 vss 5f
cw_ns3 ns3 vss 5f
cw_ns4 ns4 vss 5f
cw_losrc losrc vss 5f
cw_rbot rbot vss 5f
cw_ta ta vss 5f
cw_tb tb vss 5f
cw_tr tr vss 5f
cw_tn tn vss 5f
cw_tst tst vss 5f
cw_tsp tsp vss 5f
.ends rxfe_bias_open

xopen_mirror open_iref_src vdd 0 iref_mirror
vopen_iref open_iref_src open_iref 0
xopen open_iref open_pd open_pdb open_vb_n open_vb_p open_vb_lo open_vref open_irep
+ vdd 0 drive gates rxfe_bias_open
xopen_load open_irep open_vb_p open_pd vdd 0 core_load
vopen_pd open_pd 0 0
copen_irep open_irep 0 5f
copen_vb_p open_vb_p 0 5f
copen_vb_n open_vb_n 0 5f
copen_pdb open_pdb 0 5f

* LOOP BREAK
* Voltage and current injected in turn between the drive side of vb_r (xrcg,
* xrload, xcr) and the gates.
vinj gates drive dc 0 ac {acv}
iinj 0 drive dc 0 ac {aci}

.control
set num_threads=1

* LOOP GAIN
ac dec 40 1k 1g
let voltage_ratio = -v(drive)/v(gates)
alterparam acv=0
alterparam aci=1
reset
ac dec 40 1k 1g
let gate_current = -i(vinj)
let current_ratio = (1 - gate_current)/gate_current
let voltage_ratio = ac1.voltage_ratio
* Middlebrook's combination, exact whatever the impedances on either side
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
wrdata loop_gain loop

* FAST SUPPLY RAMP
* Each ramp record runs 20 us past the end of its ramp, so a start-up time
* that fails the 10 us limit is still measured rather than cut off.
alterparam aci=0
alterparam supply_start=0
reset
tran 5n 30u 0 5n
let isupply = i(vmeas_vdd) + i(vmeas_iref)
wrdata ramp i(vmeas_irep) isupply v(xdut.tr)

* SLOW SUPPLY RAMP
alterparam ramp_time=1m
reset
tran 1u 1.02m 0 0.5u
let isupply = i(vmeas_vdd) + i(vmeas_iref)
wrdata ramp_slow i(vmeas_irep) isupply v(xdut.tr)

* ENABLE
alterparam supply_start=1
alterparam pd_start=1
reset
tran 1n 6u 0 1n
let isupply = i(vmeas_vdd) + i(vmeas_iref)
wrdata enable i(vmeas_irep) isupply v(xdut.tr)
.endc
.end
