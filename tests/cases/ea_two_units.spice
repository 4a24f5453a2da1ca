.subckt ea VIN VSS FB REF NB PG
xm1a dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=7 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1b dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=7 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=7 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=7 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3a dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4a PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5 tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ea
