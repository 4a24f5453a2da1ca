.subckt divider VOUT FB VSS
* ratio 8/12 by unit count, 25 kOhm units, 6 uA in all
* separate instances, so that each unit is its own mismatch draw

* top, VOUT to FB
xrt1 VOUT t1 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrt2 t1 t2 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrt3 t2 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrt4 t3 FB VSS sky130_fd_pr__res_high_po w=1.41 l=108

* bottom, FB to VSS
xrb1 FB b1 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb2 b1 b2 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb3 b2 b3 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb4 b3 b4 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb5 b4 b5 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb6 b5 b6 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb7 b6 b7 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb8 b7 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=108

* speed-up cap, about 3 C_FB
* the bottom plate, which has the larger stray capacitance, goes to VOUT
xcf FB VOUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends divider
