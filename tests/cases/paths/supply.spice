* one M5 finger 1 ohm from vdd through a zero-ohm piece, a trim pull 4 ohm
* from vdd, both bodies on the pin node, and two Cbyp plates 2 and 5 ohm from vss
.subckt rxfe_core t1_c vdd vss
Rw0 vdd vdd__m5 1
Rw4 vdd__m5 vdd__m5s 0
Rw1 vdd vdd__pull 4
Rw2 vss vss__cbyp1 2
Rw3 vss vss__cbyp2 5
X0 qs_p vb_p vdd__m5s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
X1 na gate vdd__pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
X2 t1_c vss__cbyp1 sky130_fd_pr__cap_mim_m3_1 l=28.3 w=28.3
X3 t1_c vss__cbyp2 sky130_fd_pr__cap_mim_m3_1 l=28.3 w=28.3
.ends rxfe_core
