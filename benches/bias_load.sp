* CORE LOAD
* The replica branch of rxfe_core on irep (xm1r, xm3r, xcrep and the power-down
* pulls), and M5, M6 as the gate load on vb_p at their VSD with the LO running.
.subckt core_load irep vb_p pd vdd vss
xm1r rep_m rep_m vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xm3r irep irep rep_m rep_m sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
xcrep irep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmpd_gm irep pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd_m rep_m pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
vqs vdd qs dc 0.65
xm5 qs vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10
+ ad=11.6 as=13.92 pd=82.9 ps=99.48
xm6 qs vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10
+ ad=11.6 as=13.92 pd=82.9 ps=99.48
.ends core_load

* IREF
* The harness's PMOS mirror, so the pin sees real compliance while the supply
* ramps.
.subckt iref_mirror out vdd vss
iref_set ref_gate vss dc 10u
xref_diode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out out ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends iref_mirror
