* hand-made extracted netlist whose subcircuit is never closed
.subckt cell vdd vss a b
X0 d1 g s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1
