* Two fingers of a shunt on two pieces of net x1, for the loop probe
.subckt cell vdd s1 vss
X0 s1 x1__a_10_20t0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X1 vdd x1__a_10_20t3 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X2 x1__a_10_20t5 vc2m s1 s1 sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X3 vdd other s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X4 x1__a_10_20t5 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2
Rw1 x1__a_10_20t0 x1__a_10_20t3 12.5
C1 x1__a_10_20t0 vss 0.2f
.ends
