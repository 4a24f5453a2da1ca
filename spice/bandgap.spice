.subckt bandgap VIN VSS ENB T0 T1 T2 T3 T4 VBG RDYR

* bipolar pair, 1 : 8
xq1 D VB E VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2a C2 VB E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2b C2 VB E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2c C2 VB E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2d C2 VB E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2e C2 VB E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2f C2 VB E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2g C2 VB E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2h C2 VB E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00

* ptat resistor R1, E2 to E
* equal w=1.41 units for R1 and R2, so their ratio keeps its TC; R2/R1 = 55/12 sets the PTAT share
xr1_1 E2 r1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_4 r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_5 r1_4 r1_5 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_6 r1_5 r1_6 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_7 r1_6 r1_7 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_8 r1_7 r1_8 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_9 r1_8 r1_9 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_10 r1_9 r1_10 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_11 r1_10 r1_11 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr1_12 r1_11 E VSS sky130_fd_pr__res_high_po w=1.41 l=16.7

* R3 adds VBE/R3 to R2, which scales VB to 1.26 V at zero TC, above the top trim tap
* EH = E + VBE/3 marks the headroom for the ready check
xr3a VB r3a VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xr3b r3a EH VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xr3c EH E VSS sky130_fd_pr__res_high_po w=0.35 l=2005

* R2, E to VSS
xr2_1 E r2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_2 r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_3 r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_4 r2_3 r2_4 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_5 r2_4 r2_5 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_6 r2_5 r2_6 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_7 r2_6 r2_7 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_8 r2_7 r2_8 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_9 r2_8 r2_9 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_10 r2_9 r2_10 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_11 r2_10 r2_11 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_12 r2_11 r2_12 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_13 r2_12 r2_13 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_14 r2_13 r2_14 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_15 r2_14 r2_15 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_16 r2_15 r2_16 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_17 r2_16 r2_17 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_18 r2_17 r2_18 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_19 r2_18 r2_19 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_20 r2_19 r2_20 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_21 r2_20 r2_21 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_22 r2_21 r2_22 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_23 r2_22 r2_23 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_24 r2_23 r2_24 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_25 r2_24 r2_25 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_26 r2_25 r2_26 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_27 r2_26 r2_27 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_28 r2_27 r2_28 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_29 r2_28 r2_29 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_30 r2_29 r2_30 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_31 r2_30 r2_31 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_32 r2_31 r2_32 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_33 r2_32 r2_33 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_34 r2_33 r2_34 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_35 r2_34 r2_35 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_36 r2_35 r2_36 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_37 r2_36 r2_37 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_38 r2_37 r2_38 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_39 r2_38 r2_39 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_40 r2_39 r2_40 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_41 r2_40 r2_41 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_42 r2_41 r2_42 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_43 r2_42 r2_43 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_44 r2_43 r2_44 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_45 r2_44 r2_45 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_46 r2_45 r2_46 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_47 r2_46 r2_47 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_48 r2_47 r2_48 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_49 r2_48 r2_49 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_50 r2_49 r2_50 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_51 r2_50 r2_51 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_52 r2_51 r2_52 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_53 r2_52 r2_53 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_54 r2_53 r2_54 VSS sky130_fd_pr__res_high_po w=1.41 l=16.7
xr2_55 r2_54 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16.7

* collector mirror
* weak inversion for headroom down to VIN = 1.9 V; 392 um^2 a side holds 3 sigma VBG under 2 %
xm1 D D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=56 l=7 ad=16.24 as=16.24 pd=112.58 ps=112.58
xm2 C2 D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=56 l=7 ad=16.24 as=16.24 pd=112.58 ps=112.58
* cd draws the VIN-ripple current that Cc and the junctions on C2 need through the mirror, so the
* loop does not have to supply it from VB
xcd D VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* output stage, driving the bases and the trim string
xm3 VB C2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcc VB C2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* trim inverters
xti0p T0B T0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti0n T0B T0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti1p T1B T1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti1n T1B T1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti2p T2B T2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti2n T2B T2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti3p T3B T3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti3n T3B T3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti4p T4B T4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti4n T4B T4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim string and tap tree, written by tools/bandgap_trim.py
* trim string
xrd1 d1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd2 d2 d1 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd3 d3 d2 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd4 d4 d3 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd5 d5 d4 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd6 d6 d5 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd7 d7 d6 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd8 d8 d7 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd9 d9 d8 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd10 d10 d9 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd11 d11 d10 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd12 d12 d11 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd13 d13 d12 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd14 d14 d13 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd15 d15 d14 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd16 d16 d15 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd17 d17 d16 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd18 d18 d17 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd19 d19 d18 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd20 d20 d19 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd21 d21 d20 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd22 d22 d21 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd23 d23 d22 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd24 d24 d23 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd25 d25 d24 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd26 d26 d25 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd27 d27 d26 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd28 d28 d27 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd29 d29 d28 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd30 d30 d29 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd31 d31 d30 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd32 d32 d31 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd33 d33 d32 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd34 d34 d33 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd35 d35 d34 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd36 d36 d35 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd37 d37 d36 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd38 d38 d37 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd39 d39 d38 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd40 d40 d39 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd41 d41 d40 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd42 d42 d41 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd43 d43 d42 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd44 d44 d43 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd45 d45 d44 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd46 d46 d45 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd47 d47 d46 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd48 d48 d47 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd49 d49 d48 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd50 d50 d49 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd51 d51 d50 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd52 d52 d51 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd53 d53 d52 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd54 d54 d53 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd55 d55 d54 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd56 d56 d55 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd57 d57 d56 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd58 d58 d57 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd59 d59 d58 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd60 d60 d59 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd61 d61 d60 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd62 d62 d61 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd63 d63 d62 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd64 d64 d63 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd65 d65 d64 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd66 d66 d65 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd67 d67 d66 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd68 d68 d67 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd69 d69 d68 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd70 d70 d69 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd71 d71 d70 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd72 d72 d71 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd73 d73 d72 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd74 d74 d73 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd75 d75 d74 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd76 d76 d75 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd77 d77 d76 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd78 d78 d77 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd79 d79 d78 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd80 d80 d79 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd81 d81 d80 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd82 d82 d81 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd83 d83 d82 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd84 d84 d83 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd85 d85 d84 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd86 d86 d85 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd87 d87 d86 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd88 d88 d87 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd89 d89 d88 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd90 d90 d89 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd91 d91 d90 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd92 d92 d91 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd93 d93 d92 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd94 d94 d93 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd95 d95 d94 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd96 d96 d95 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd97 d97 d96 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd98 d98 d97 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd99 d99 d98 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd100 d100 d99 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd101 d101 d100 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd102 d102 d101 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd103 d103 d102 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd104 d104 d103 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd105 d105 d104 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd106 d106 d105 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd107 d107 d106 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd108 d108 d107 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd109 d109 d108 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd110 d110 d109 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd111 d111 d110 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd112 d112 d111 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd113 d113 d112 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd114 d114 d113 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd115 d115 d114 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd116 d116 d115 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd117 d117 d116 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd118 d118 d117 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd119 d119 d118 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd120 d120 d119 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd121 d121 d120 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd122 d122 d121 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd123 d123 d122 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd124 d124 d123 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd125 d125 d124 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd126 d126 d125 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd127 d127 d126 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd128 d128 d127 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd129 d129 d128 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd130 d130 d129 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd131 d131 d130 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd132 d132 d131 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd133 d133 d132 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd134 d134 d133 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd135 d135 d134 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd136 d136 d135 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd137 d137 d136 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd138 d138 d137 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd139 d139 d138 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd140 d140 d139 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd141 d141 d140 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd142 d142 d141 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd143 d143 d142 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd144 d144 d143 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd145 d145 d144 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd146 d146 d145 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd147 d147 d146 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd148 d148 d147 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd149 d149 d148 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd150 d150 d149 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd151 d151 d150 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd152 d152 d151 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd153 d153 d152 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd154 d154 d153 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd155 d155 d154 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd156 d156 d155 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd157 d157 d156 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd158 d158 d157 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd159 d159 d158 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd160 d160 d159 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd161 d161 d160 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd162 d162 d161 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd163 d163 d162 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd164 d164 d163 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd165 d165 d164 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd166 d166 d165 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd167 d167 d166 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd168 d168 d167 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd169 d169 d168 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd170 d170 d169 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd171 d171 d170 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd172 d172 d171 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd173 d173 d172 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd174 d174 d173 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd175 d175 d174 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd176 d176 d175 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd177 d177 d176 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd178 d178 d177 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd179 d179 d178 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd180 d180 d179 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd181 d181 d180 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd182 d182 d181 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd183 d183 d182 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd184 d184 d183 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd185 d185 d184 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd186 d186 d185 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd187 d187 d186 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd188 d188 d187 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd189 d189 d188 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd190 d190 d189 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd191 d191 d190 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd192 d192 d191 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd193 d193 d192 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd194 d194 d193 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd195 d195 d194 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd196 d196 d195 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd197 d197 d196 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd198 d198 d197 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd199 d199 d198 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd200 d200 d199 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd201 d201 d200 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd202 d202 d201 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd203 d203 d202 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd204 d204 d203 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd205 d205 d204 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd206 d206 d205 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd207 d207 d206 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd208 d208 d207 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd209 d209 d208 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd210 d210 d209 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd211 d211 d210 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd212 d212 d211 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd213 d213 d212 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd214 d214 d213 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd215 d215 d214 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd216 d216 d215 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd217 d217 d216 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd218 d218 d217 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd219 d219 d218 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd220 d220 d219 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd221 d221 d220 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd222 d222 d221 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd223 d223 d222 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd224 d224 d223 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd225 d225 d224 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd226 d226 d225 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd227 d227 d226 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd228 d228 d227 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd229 d229 d228 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd230 d230 d229 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd231 d231 d230 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd232 d232 d231 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd233 d233 d232 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd234 d234 d233 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd235 d235 d234 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd236 d236 d235 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd237 d237 d236 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd238 d238 d237 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd239 d239 d238 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd240 d240 d239 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd241 d241 d240 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd242 d242 d241 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd243 d243 d242 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd244 d244 d243 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd245 d245 d244 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd246 d246 d245 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd247 d247 d246 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd248 d248 d247 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd249 d249 d248 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd250 d250 d249 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd251 d251 d250 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd252 d252 d251 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd253 d253 d252 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd254 d254 d253 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd255 d255 d254 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd256 d256 d255 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd257 d257 d256 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd258 d258 d257 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd259 d259 d258 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd260 d260 d259 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd261 d261 d260 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd262 d262 d261 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd263 d263 d262 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd264 d264 d263 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd265 d265 d264 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd266 d266 d265 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd267 d267 d266 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd268 d268 d267 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd269 d269 d268 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd270 d270 d269 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd271 d271 d270 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd272 d272 d271 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd273 d273 d272 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd274 d274 d273 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd275 d275 d274 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd276 d276 d275 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd277 d277 d276 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd278 d278 d277 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd279 d279 d278 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd280 d280 d279 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd281 d281 d280 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd282 d282 d281 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd283 d283 d282 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd284 d284 d283 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd285 d285 d284 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd286 d286 d285 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd287 d287 d286 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd288 d288 d287 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd289 d289 d288 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd290 d290 d289 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd291 d291 d290 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd292 d292 d291 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd293 d293 d292 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd294 d294 d293 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd295 d295 d294 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd296 d296 d295 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd297 d297 d296 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd298 d298 d297 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd299 d299 d298 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd300 d300 d299 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd301 d301 d300 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd302 d302 d301 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd303 d303 d302 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd304 d304 d303 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd305 d305 d304 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd306 d306 d305 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd307 d307 d306 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd308 d308 d307 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd309 d309 d308 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd310 d310 d309 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd311 d311 d310 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd312 d312 d311 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd313 d313 d312 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd314 d314 d313 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd315 d315 d314 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd316 d316 d315 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd317 d317 d316 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd318 d318 d317 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd319 d319 d318 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd320 d320 d319 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd321 d321 d320 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd322 d322 d321 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd323 d323 d322 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd324 d324 d323 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd325 d325 d324 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd326 d326 d325 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd327 d327 d326 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd328 d328 d327 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd329 d329 d328 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd330 d330 d329 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd331 d331 d330 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd332 d332 d331 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd333 d333 d332 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd334 d334 d333 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd335 d335 d334 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd336 d336 d335 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd337 d337 d336 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd338 d338 d337 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd339 d339 d338 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd340 d340 d339 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd341 d341 d340 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd342 d342 d341 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd343 d343 d342 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd344 d344 d343 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd345 d345 d344 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd346 d346 d345 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd347 d347 d346 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd348 d348 d347 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd349 d349 d348 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd350 d350 d349 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd351 d351 d350 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd352 d352 d351 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd353 d353 d352 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd354 d354 d353 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd355 d355 d354 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd356 d356 d355 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd357 d357 d356 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd358 d358 d357 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd359 d359 d358 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd360 d360 d359 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd361 d361 d360 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd362 d362 d361 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd363 d363 d362 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd364 d364 d363 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd365 d365 d364 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5
xrd366 VB d365 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5

* tap tree, pmos bodies on VB
xs0_0 s1_0 T0 d332 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_1 s1_0 T0B d333 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_2 s1_1 T0 d334 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_3 s1_1 T0B d335 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_4 s1_2 T0 d336 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_5 s1_2 T0B d337 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_6 s1_3 T0 d338 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_7 s1_3 T0B d339 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_8 s1_4 T0 d340 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_9 s1_4 T0B d341 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_10 s1_5 T0 d342 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_11 s1_5 T0B d343 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_12 s1_6 T0 d344 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_13 s1_6 T0B d345 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_14 s1_7 T0 d346 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_15 s1_7 T0B d347 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_16 s1_8 T0 d348 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_17 s1_8 T0B d349 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_18 s1_9 T0 d350 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_19 s1_9 T0B d351 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_20 s1_10 T0 d352 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_21 s1_10 T0B d353 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_22 s1_11 T0 d354 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_23 s1_11 T0B d355 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_24 s1_12 T0 d356 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_25 s1_12 T0B d357 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_26 s1_13 T0 d358 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_27 s1_13 T0B d359 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_28 s1_14 T0 d360 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_29 s1_14 T0B d361 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_30 s1_15 T0 d362 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs0_31 s1_15 T0B d363 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_0 s2_0 T1 s1_0 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_1 s2_0 T1B s1_1 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_2 s2_1 T1 s1_2 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_3 s2_1 T1B s1_3 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_4 s2_2 T1 s1_4 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_5 s2_2 T1B s1_5 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_6 s2_3 T1 s1_6 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_7 s2_3 T1B s1_7 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_8 s2_4 T1 s1_8 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_9 s2_4 T1B s1_9 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_10 s2_5 T1 s1_10 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_11 s2_5 T1B s1_11 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_12 s2_6 T1 s1_12 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_13 s2_6 T1B s1_13 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_14 s2_7 T1 s1_14 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs1_15 s2_7 T1B s1_15 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs2_0 s3_0 T2 s2_0 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs2_1 s3_0 T2B s2_1 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs2_2 s3_1 T2 s2_2 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs2_3 s3_1 T2B s2_3 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs2_4 s3_2 T2 s2_4 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs2_5 s3_2 T2B s2_5 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs2_6 s3_3 T2 s2_6 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs2_7 s3_3 T2B s2_7 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs3_0 s4_0 T3 s3_0 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs3_1 s4_0 T3B s3_1 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs3_2 s4_1 T3 s3_2 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs3_3 s4_1 T3B s3_3 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs4_0 VBG T4B s4_0 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xs4_1 VBG T4 s4_1 VB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
* end of tools/bandgap_trim.py output

* disable
xmei ENBB ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen ENBB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmod D ENBB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoc C2 ENBB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmov VB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmob VBG ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* Y rises once the core conducts: half the mirror current against a share of the kick
* reference, which stops with the kick, so Y then holds without current
xmsy Y D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcy Y VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmyt Y GT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmys Y ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* re-arm: a standing sink of about 80 nA on Y, which a running core's copy outdrives, so Y
* falls and the kick runs again whenever the core stops, as after an overdriven kick on a 1 us
* ramp at fs_hot, where VB overshot to 1.5 V and the core then collapsed with Y still set;
* its reference is cut while disabled
xmwe rw0 ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrw1 rw0 rw1 VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xrw2 rw1 rw2 VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xrw3 rw2 rw3 VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xrw4 rw3 rw4 VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xrw5 rw4 rw5 VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xrw6 rw5 GW VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xmwg GW GW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyw Y GW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a fast VIN ramp drags D below VIN and the copies would charge Y, so R holds Y, A and W low
xcr VIN R sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrr1 R r1 VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xrr2 r1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xmyr Y R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick while X = NOR(Y, ENB)
xmx1 x1 Y VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx2 X ENB x1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx3 X Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx4 X ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxp XB X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxn XB X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick reference, VIN over 2 MOhm into an nmos diode
xmks SR XB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrkt SR GT VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xmkt GT GT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkg GT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* kick: a quarter of the reference out of D first, and half of it out of C2 only once the
* mirror conducts (A high); pulling C2 with a cold mirror overshoots VB and the core collapses
xmkd D GT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkc C2 A KC VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkr KC GT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A: half the mirror current against a sixteenth of the reference; while A is low, C2 is held
* at VIN, since a C2 that lags a fast ramp turns MP3 on and pumps VB. The kick alone puts an
* eighth through the copy, so A rises with a margin of two; at an eighth, a mismatch sample
* held A low and the core never started
xmap A D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmat A GT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmar A R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhc C2 A VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready
* headroom: Q is high while D is above EH, that is while Q1 keeps a third of its VBE as VCE
xmq Q EH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5p N5 D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5 N5 N5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6 Q N5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqp QB Q VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmqn QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* delay, W charged by a twentieth of the mirror current once the kick is over
* about 6 us at tt: VBG must be settled only by the soft start's end, 15 us or more later
xmw W D VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcw W VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xmw1 W QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmw2 W X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmw3 W ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwr W R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up, so W trips near one nmos threshold and the delay holds at low VIN
xmb1 WB W VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb2 WB W VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 RDYR WB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4 RDYR WB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads until drawn
cwd D VSS 30f
cwc C2 VSS 30f
cwvb VB VSS 50f
cwe E VSS 20f
cwe2 E2 VSS 20f
cwvbg VBG VSS 20f
cwy Y VSS 5f
cwx X VSS 5f
cwxb XB VSS 5f
cwr R VSS 5f
cwgt GT VSS 5f
cwa A VSS 5f
cwkc KC VSS 5f
cweh EH VSS 5f
cwq Q VSS 5f
cwn5 N5 VSS 5f
cww W VSS 5f
.ends bandgap
