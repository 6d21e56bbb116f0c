* the m1_s wiring without the pin node
.subckt no_pin t1_a m1_s vss
Rw0 m1_s__n0 m1_s__n1 1
X0 t1_a g1 m1_s__n1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
.ends no_pin

* a capacitance-only netlist, with no wiring on m1_s
.subckt no_wiring t1_a m1_s vss
X0 t1_a g1 m1_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
.ends no_wiring

* a finger whose source piece does not reach the pin
.subckt open_finger t1_a m1_s vss
Rw0 m1_s m1_s__n1 1
Rw1 m1_s__n2 m1_s__n3 1
X0 t1_a g1 m1_s__n1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X1 t1_a g1 m1_s__n3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
.ends open_finger
