.subckt divider VOUT FB VSS
xr1 VOUT FB VSS sky130_fd_pr__res_high_po w=1 l=100
xr2 FB b1 VSS sky130_fd_pr__res_high_po w=1 l=100
xr3 b1 VSS VSS sky130_fd_pr__res_high_po w=1 l=100
xr4 b1 VSS VSS sky130_fd_pr__res_high_po w=1 l=100
.ends divider
