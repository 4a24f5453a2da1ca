.subckt divider VOUT FB VSS
xr1 VOUT FB VSS sky130_fd_pr__res_high_po w=1 l=100
xr2 b1 FB VSS sky130_fd_pr__res_high_po w=1 l=100
xr3 b1 VSS VSS sky130_fd_pr__res_high_po w=1 l=100
xcf FB VOUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends divider
