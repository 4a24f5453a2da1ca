.subckt bias VIN VSS ENB NB

* core
* ten w=20 l=4 units, K = 8/2
* weak inversion at 0.025 uA/um (gmid tt nfet L=4: gm/ID=16 -> ID/W=0.10 uA/um)
xm1a NBC NBC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1b NBC NBC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a PB NBC NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b PB NBC NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c PB NBC NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d PB NBC NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2e PB NBC NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2f PB NBC NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2g PB NBC NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2h PB NBC NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R sets 2.0 uA in a unit copy of NB at tt
xr NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=232

* pmos mirror
* l=20 for matching, over w=20 l=1 cascodes that take VIN's swing
xm3 P3 PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3c PB PB P3 P3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 P4 PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4c NBC PB P4 P4 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M5, two units of M4
xm5a P5A PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5ac NB PB P5A P5A sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b P5B PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5bc NB PB P5B P5B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output diode, apart from the core so its Vth counts once
xm0 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* disable
xmdn NB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc NBC ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mpu pulls PB up, since PB otherwise creeps to VIN only as the pmos leakage decays
xmpu PB ENBB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local inverter for Mpu
xmip ENBB ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin ENBB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
xmss S ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=4 limits the kick to a 19 uA peak
xmsi NBC X S VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsx X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsr X ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cx keeps a fast VIN ramp from coupling X up and leaving the injector off
xcx X VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire loads until drawn
cwnb NB VSS 50f
cwnc NBC VSS 20f
cwpb PB VSS 30f
cwnr NR VSS 10f
cws S VSS 5f
.ends bias
