* test input: a bandgap with two copies on C2, which the model cannot read as one mirror
.subckt bandgap VIN VSS ENB T0 T1 T2 T3 T4 VBG RDYR
xm1 D D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 C2 D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b C2 D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bandgap
