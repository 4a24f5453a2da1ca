.model nhv_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5
+ ef = 0.89 kf = 0
.model nhv_model.2 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6
+ ef = 0.89 kf = 0
.model phv_model.1 pmos
+ level = 54 ef = 0.88
.model phv_model.2 pmos
+ level = 54 ef = 0.92
.model xhv_model.1 nmos
+ level = 54 kf = 0
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
