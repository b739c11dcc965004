* hand-made extracted netlist: a unit chain from top to bot with unnamed
* inner nodes, one split by a wire resistor, and a node behind a transistor
.subckt cell vdd vss top bot
X0 top net_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2
X1 net_1 net_2__a_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2
Rw0 net_2__a_1 net_2 3.5
X2 net_2 net_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=2
X3 net_3 bot vss sky130_fd_pr__res_xhigh_po_0p35 l=2
X4 net_4 top net_3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 net_4 vss 1f
.ends
