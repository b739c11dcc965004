* hand-made extracted netlist: a resistor between two pieces of different nets
.subckt cell vdd vss a b
X0 d1 g s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1
Rw0 a__a_1_2t0 b 12.5
.ends
