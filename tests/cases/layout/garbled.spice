* pair, cut off inside a capacitor line
.subckt pair vdd vss inp out
X0 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2 ps=1.5 w=1 l=0.5
C0 out vss 3f
C1 out inp
.ends pair
