* pair, a small extracted cell
.subckt pair vdd vss inp out
X0 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2 ps=1.5 w=1 l=0.5
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X2 out tail sky130_fd_pr__cap_mim_m3_1 l=7.56 w=7.56
C0 out vss 3f
C1 out inp 0.4f
C2 inp out 0.2f
C3 tail vss 2.5e-15
C4 tail inp 2f
C5 vdd vdd 9f
.ends pair
