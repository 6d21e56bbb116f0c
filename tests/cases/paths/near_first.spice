* two M1 fingers, 1 and 3 ohm from the m1_s pin, the near one listed first
.subckt rxfe_core t1_a m1_s vss
Rw0 m1_s m1_s__near 1
Rw1 m1_s m1_s__far 3
Xnear t1_a g1 m1_s__near vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
Xfar t1_a g1 m1_s__far vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
.ends rxfe_core
