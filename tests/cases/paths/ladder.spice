* three M1 fingers on a ladder of 1 ohm steps from the m1_s pin, and a dummy
* at the far end with every terminal on m1_s
.subckt rxfe_core t1_a m1_s vss
Rw0 m1_s m1_s__n1 1
Rw1 m1_s__n1 m1_s__n2 1
Rw2 m1_s__n2 m1_s__n3 1
X0 t1_a g1 m1_s__n1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X1 m1_s__n2 g1 t1_a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X2 t1_a g1 m1_s__n3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X3 m1_s__n3 m1_s__n3 m1_s__n3 m1_s__n3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
C0 m1_s__n3 vss 1e-15
.ends rxfe_core
