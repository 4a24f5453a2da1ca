* cc: Miller compensation of azocorereg, from the pass gate PG to VOUT
.subckt cc PG VOUT VSS
* Cc 10.9 pF at tt (12.2 ss_cold, 9.6 ff_hot): 6 units of 30 x 30 um. Seven units gave
* 57.2 deg at ff_hot and 0.1 mA but only 36.8 dB of PSRR at ss_cold; six trade 5 deg for 1.3 dB.
xcc PG mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
* Rz 14.6 kOhm: its zero tracks UGF over R and C corners and lifts the light-load margin.
* With 30 um mirror loads and the extracted ea, ff_hot, 0.1 mA, 440 pF read 45.9, 47.5, 49.0,
* 50.3 deg at l = 50, 56, 62, 68 um, while the gain margin at 10 mA fell (12.3, 11.5, 10.8 dB
* at 56, 62, 68), so l = 62 um. With the final ea: 48.6 deg there, and 9.8 dB of gain margin
* at tt, 10 mA, 440 pF, the least.
xrz mid VOUT VSS sky130_fd_pr__res_high_po w=1.41 l=62
* estimated wire load until drawn
cwmid mid VSS 20f
.ends cc
