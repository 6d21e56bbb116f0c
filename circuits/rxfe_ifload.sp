.subckt rxfe_ifload if_p if_n sense cm_in vref vb_n pd vdd vss

* LOAD RESISTORS
* 491 ohm at typical; 2.85 um wide so the contact heads stay a small share
xr_p if_p sense vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr_n sense if_n vss sky130_fd_pr__res_high_po w=2.85 l=3.13

* SINKS
* They take the quad's current, 250 uA from M5 and M6, at a VGS that keeps
* the reference-side input device saturated at ff_hot (0.34 V over VDSAT)
xm_sink_p if_p gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm_sink_n if_n gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* CMFB AMPLIFIER
* gm/Id near 22 at 10 uA; wide so the tail keeps 0.1 V over VDSAT at the slow corners
xm_in_cm mirror cm_in tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xm_in_ref gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* lvt for a VSG under 0.95 V at ss_cold; short and narrow to keep the mirror pole far out
xm_load_cm mirror mirror supply vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_load_ref gate mirror supply vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two copies of the bias reference unit, 10 uA each
xm_tail_1 tail vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tail_2 tail vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MILLER CAPACITORS
* 0.98 pF each at typical, for 72 degrees with 2 pF from each IF pin to vss
xc_p if_p gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_n if_n gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* POWER-DOWN
* The header must open the load too. With the output pulled low, the
* reference-side input device conducts backwards, and the sense side then
* draws current through the diode into the pull-down (0.24 mA at typical).
* Header 8 um by 1 um, about 60 mV of drop; a length of 0.5 um or more holds
* its leakage at ff_hot to tens of pA, where 0.15 um leaked 64 nA.
xm_pd_header supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* minimum size, as it only holds the gate node
xm_pd gate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* Estimates for the inner nets, 5 fF each; the port nets carry theirs in rxfe.
cw_gate gate vss 5f
cw_mirror mirror vss 5f
cw_tail tail vss 5f
cw_supply supply vss 5f

.ends rxfe_ifload
