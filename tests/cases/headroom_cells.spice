* cells netlist in the layout that signoff writes, cut down to a few devices a block

.subckt rxfe_trim_bit0 a b bit vdd vss
xca a na sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xsw na gate nb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
.ends

.subckt rxfe_core lna_in m1_s t1_a t1_b t1_c t2_a t2_b lo_p lo_n if_p if_n vb_gm vb_p vb_lo trim2 trim1 trim0 pd pdb vdd vss
xcin1 g1 lna_in sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xrg1 rep_m g1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xm1 t1_a g1 m1_s vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7
xbit0 t1_a t1_b trim0 vdd vss rxfe_trim_bit0
xm1r rep_m rep_m vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm7 if_p gq_p qs_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=6.96 pd=44.64 ps=53.56
.ends

.subckt rxfe_bias iref pd pdb vb_n vb_p vb_lo vref irep vdd vss
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREP1 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrr1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=150
.ends

.subckt rxfe_ifload if_p if_n sense cm_in vref vb_n pd vdd vss
xm_sink_p if_p gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xc_p if_p gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xm_pd_header supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

.subckt coil_q10 a b
l1 a mid {l}
r1 mid b {2*3.14159*2.44e9*l/10}
.ends
