* hand-made extracted netlist with a transistor of three nets
.subckt cell vdd vss a b
X0 d1 g s1 sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
