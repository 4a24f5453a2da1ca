.subckt cc PG VOUT VSS
* six units, 10.9 pF at tt: a seventh buys 5 deg but costs 1.3 dB of PSRR
xcc PG mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
* Rz 14.6 kOhm, l=62 between light-load phase and 10 mA gain margin
xrz mid VOUT VSS sky130_fd_pr__res_high_po w=1.41 l=62

* wire load until drawn
cwmid mid VSS 20f
.ends cc
