* hand-made extracted netlist with wire resistance: net d1 in two pieces
.subckt cell vdd vss a b
X0 d1__a_10_20t0 g s1 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
X1 s1 g d1 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
X2 d1 g vss vss sky130_fd_pr__nfet_01v8
+ w=1 l=1
X3 a b vss sky130_fd_pr__res_generic_nd w=0.42 l=20
Rw0 d1 d1__a_10_20t0 12.5
C0 a b 0.1f
.ends
