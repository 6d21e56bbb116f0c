.subckt rxfe_bias iref pd pdb vb_n vb_p vb_lo vref irep vdd vss

* POWER-DOWN INVERTER
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the pdb gates of the other blocks
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the NMOS for equal edges

* IREF SWITCH AND NMOS REFERENCE
* The series switch is a PMOS with its well on iref, so its drive is V(iref) itself. An NMOS
* switch would see only vdd - vb_n with body effect, too little to pass 10 uA at ss_cold.
xsw vb_n pd iref iref sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.6 V of headroom left at ss_cold, long for low leakage
xnd vb_n vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ reference unit, 10 uA
xnpd vb_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds only leakage

* PMOS REFERENCE
* A plain diode. M5 and M6 sit near 0.65 V of VSD with the LO running, saturated at every
* corner, so the VSD difference costs only channel-length modulation at L = 1 um. A
* cascode at the quad source level went into triode at ff_hot.
xpref vb_p vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38   $ 20 uA at 0.8 of the unit width, so M5 and M6 carry 250 uA
xnp1 vb_p vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ NMOS unit
xnp2 vb_p vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ NMOS unit
xppu vb_p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds only leakage

* REPLICA BRANCH SOURCE
* irep has about 0.19 V of VSD at ss_cold, below VDSAT, so the irep units have their own
* reference xrref, whose drain xrcas holds at V(irep) with its gate one VSG lower (xrsh). At
* the high supply V(irep) falls up to 0.86 V below vdd, under the gate of xrref, so xrref
* cannot close as a diode through xrcas. xrcas feeds rsum instead, which the common-gate xrcg
* holds near 0.44 V, and xrcg passes the current error up to vb_r. The 1.6 uA of xrsh comes
* out of the replica current, and xnr3 sinks the 1.1 uA of xrload that biases xrcg.
xrref rda vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ PMOS unit, 20 uA
xrcas rsum rsh rda vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58   $ puts rda within 8 mV of V(irep) at the slow corners
xnr1 rsum vb_n vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18   $ fixed share, 6.4 uA, 0.7 of an NMOS unit
xnr2 rsum tn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ share that follows temperature, 12.5 uA at tt
xnr3 rsum vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1.9 uA, xrload plus what the units lose at 0.44 V of VDS
xrcg vb_r rgate rsum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1.1 uA; lvt, so rgate stays low and xrload keeps its VSD
xrload vb_r vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=4 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78   $ 1.1 uA, long so that it follows xpref over the corners
xcr vb_r vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF, dominant pole of the vb_r loop; to vdd so a supply step reaches the irep gates too
xrpu vb_r pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds only leakage
xrsh rsh rsh irep vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78   $ 1.6 uA
xns1 rsh vb_n ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ five NMOS units in series, 1.6 uA
xns2 ns1 vb_n ns2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3 ns2 vb_n ns3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns4 ns3 vb_n ns4 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns5 ns4 vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xrcg gate bias
* xrgdio runs near the density of xrcg, so rsum follows rlevel, the drop across xrgres. The
* resistor keeps it flat over the corners; an lvt diode in its place rises to 0.51 V at
* ss_cold and leaves xrcg too little VDS.
xrgsrc rgate vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18   $ 2.9 uA
xrgdio rgate rgate rlevel vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 2.9 uA, near the density of xrcg
xrgres rlevel vss vss sky130_fd_pr__res_high_po w=0.35 l=150   $ 147 k, 0.44 V
* irep units
xrep1 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ ten PMOS units, 200 uA
xrep2 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep3 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep4 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep5 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep6 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep7 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep8 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep9 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep10 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* STACK CURRENT THAT FOLLOWS TEMPERATURE
* A delta-VGS reference: xta against the eight units xtb1 to xtb8 in weak
* inversion, so the drop across xtres is n kT/q ln 8 and the branch current
* goes as T/R. Its copy in xnr2 is 0.60 of what rsum sinks at tt, so irep
* rises 24 % at ff_hot and falls 21 % at ss_cold, and stays within 2 % at
* ss_hot, where the resistor's high corner cancels the temperature. Units of
* 128 um2 and a 2.85 um resistor hold sigma(I)/I of the branch near 0.4 %,
* and the two mirrors to xnr2 add about 1.2 %.
xta ta ta vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ delta-VGS unit, 16 NMOS mirror units of area
xtb1 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ eight units
xtb2 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb3 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb4 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb5 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb6 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb7 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtb8 tb ta tr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtres tr vss vss sky130_fd_pr__res_high_po w=2.85 l=110   $ 12.7 k, 80 mV at 6.3 uA
xtpb tb tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 256 um2; a mirror error moves the current by half as much, over ln 8
xtpa ta tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ equal to xtpb, so xta runs at the branch current
xtpo tn tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ twice the branch current, 12.7 uA
xtn tn tn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ reference of xnr2, both at low VDSAT for the 0.44 V on rsum
* The reference has a zero-current state, which power-down holds it in. xtsd
* senses xta's gate, and while it is low xtsi pulls tb down. The sense
* pull-up is cut and xtsi's gate held low by pd, so neither conducts in
* power-down.
xtsp1 tsp pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ two long devices, 0.4 uA at ss_cold to 1.2 uA at ff_cold
xtsp2 tst pd tsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsd tst ta vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ holds tst near vss while the reference runs
xtsq tst pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds xtsi's gate low in power-down
xtsi tb tst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ injector, least size: it only has to turn the mirror on
xtpd ta pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds only leakage
xtpu tb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds only leakage

* QUAD GATE BIAS REPLICA
xrlo vdd losrc vss sky130_fd_pr__res_high_po w=0.35 l=46   $ 45.7 k, 0.46 V at 10 uA
xplo vb_lo vb_lo losrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ a tenth of a quad device
xnlo vb_lo vb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ NMOS unit
xclo vb_lo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF, slewed from vdd by 10 uA at enable
xlpu vb_lo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds the quad off in power-down

* VDD/2 REFERENCE
xrr1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=150   $ 147 k, 6 uA at tt
xrr2 vref rbot vss sky130_fd_pr__res_high_po w=0.35 l=150   $ equal to xrr1
xrsw rbot pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 1 k on, 4 mV of vref error at most
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, 60 ns with the 73 k divider

* WIRE LOADS
* Estimates for the inner nets, 5 fF each; the port nets carry theirs in rxfe.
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

.ends rxfe_bias
