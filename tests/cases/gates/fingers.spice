* Two M1 fingers as Magic's rc extraction gives them: each gate terminal
* 923 ohm from the strap, 723 ohm of it the poly up to mid-channel. A finger
* of M1r and a dummy on other gate nets are left alone.
.subckt rxfe_core m1_s t1_a vss
Rw0 g1 g1__bar 0.5
Rw1 g1__bar g1__t1 923
Rw2 g1__t2 g1__bar 923
Rw3 g1__t1 g1__t2 1e+08
X0 t1_a__a g1__t1 m1_s__a vss__a sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.3 as=0.7 ps=5.3 w=4.5 l=0.15
X1 m1_s__b g1__t2 t1_a__b vss__b sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.3 as=0.7 ps=5.3 w=4.5 l=0.15
X2 rep_m rep_m vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15
Cw0 g1__t1 vss 1e-15
.ends rxfe_core

.subckt rxfe_bias vdd vss
R1 vdd vss 1k
.ends rxfe_bias
