* rxfe_core reduced to M1, drawn as two fingers
.subckt rxfe_core m1_s t1_a vss
xm1 t1_a g1 m1_s vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2   $ two fingers of 4.5 um
+ ad=1.3 as=1.3 pd=10 ps=10
.ends rxfe_core
