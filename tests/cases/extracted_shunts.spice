* Two fingers of each column's shunt, on pieces of x1 and of x2
.subckt cell vdd s1 s2 vss
X0 s1 x1__a_10_20t0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X1 vdd x1__a_10_20t3 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X2 s2 x2__a_40_20t0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X3 vdd x2__a_40_20t3 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
Rw1 x1__a_10_20t0 x1__a_10_20t3 12.5
Rw2 x2__a_40_20t0 x2__a_40_20t3 12.5
.ends
