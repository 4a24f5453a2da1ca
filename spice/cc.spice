* cc: Miller compensation of azocorereg, from the pass gate PG to VOUT
.subckt cc PG VOUT VSS
* Cc 10.9 pF at tt (12.2 ss_cold, 9.6 ff_hot): 6 units of 30 x 30 um. Seven units gave
* 57.2 deg at ff_hot and 0.1 mA but only 36.8 dB of PSRR at ss_cold; six trade 5 deg for 1.3 dB.
xcc PG mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
* Rz 11.8 kOhm: its zero tracks UGF over R and C corners and lifts the light-load margin
* (39.4, 45.4, 47.9 deg at 6.3, 10, 12 kOhm with seven Cc units, ff_hot, 0.1 mA)
xrz mid VOUT VSS sky130_fd_pr__res_high_po w=1.41 l=50
* estimated wire load until drawn
cwmid mid VSS 20f
.ends cc
