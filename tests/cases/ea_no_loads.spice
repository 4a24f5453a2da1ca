.subckt ea VIN VSS FB REF NB PG
xm1a dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=7 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=7 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5 tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ea
