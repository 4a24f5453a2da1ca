.subckt ea VIN VSS FB REF NB PG

* input pair
* FB on the diode side, because the pass stage inverts
* offset: 490 um^2 a side, added as length to spare FB and dn
xm1a dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1b dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1c dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1d dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2a PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2b PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2c PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2d PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

* mirror load
* L3 from .noise (ea_noise_l3.sp), loads 7 % of 1/f
* W3 puts VSG3 near the pass device's VSG, for a small systematic offset
* keep the loads narrow, since wider ones slow dn after a fast VIN ramp and VOUT overshoots
xm3a dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3b dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3c dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3d dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4a PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4b PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4c PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4d PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail
* six bias units, weak inversion for headroom at ss_cold
xm5a tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5c tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5d tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5e tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5f tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ea
