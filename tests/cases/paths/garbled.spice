* a resistor value that is no number
.subckt bad_value t1_a m1_s vss
Rw0 m1_s m1_s__n1 one
X0 t1_a g1 m1_s__n1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
.ends bad_value

* a MOSFET with three terminals
.subckt short_fet t1_a m1_s vss
Rw0 m1_s m1_s__n1 1
X0 t1_a g1 m1_s__n1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
.ends short_fet

* a line cut short
.subckt cut_short t1_a m1_s vss
Rw0 m1_s m1_s__n1
.ends cut_short
