* test input: a bandgap whose mirror is one diode on D and one copy on C2, with another copy on Y
.subckt bandgap VIN VSS ENB T0 T1 T2 T3 T4 VBG RDYR
xm1 D D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 C2 D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsy Y D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xq1 D VB E VSS sky130_fd_pr__npn_05v5_W1p00L1p00
.ends bandgap
