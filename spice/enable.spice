* enable: EN buffer, bias-ready detector and pass-gate hold of azocorereg.
* Ports: VIN, VSS, EN (VIN-domain level, active high), NB (the bias's NMOS unit gate, read only),
*        ENB (= NOT EN, high = disabled, to the bias block), PG (the pass device's gate).
* Transistors only (g5v0d10v5), no clock; the estimated wire loads are the only ideal elements.
*
* EN -> inv1 -> ENB -> inv2 -> ENI. The pass gate is held at VIN by mhold until EN is high AND
* the bias is up: HG = NOR(ENB, RDYX), mhold on while HG is low. EN low turns the hold on
* through ENB alone, whatever NB does.
* Bias-up detector: msn, a copy of the bias unit (w=20 l=4) at 6/20 of its width, gate on NB,
* against a pull-up of thirteen w=0.42 l=20 PMOS in series; RDYB falls, and ready flips, when
* the copy's current passes the pull-up's. While the bias is off the bias block holds NB at VSS,
* msn is off and RDYB sits at VIN.
* Hysteresis: mph shorts three of the thirteen pull-up devices while not ready, so the rising
* threshold is about 13/10 of the falling one.
* Thresholds (unit current where the hold lets go / takes PG back, 0.1 nA/us ramp,
* benches/blocks/enable_thresh.sp): tt 0.41 / 0.30 uA (V(NB) 0.756 / 0.741 V), ss_cold
* 0.20 / 0.14 uA (0.848 / 0.834 V), ff_hot 0.61 / 0.46 uA (0.673 / 0.655 V); against the unit's
* 1.6 to 2.6 uA when the bias runs. The pull-up is a long PMOS with VSG = VIN, so the threshold
* follows VIN: rising 0.19 to 0.20 uA at 2.3 V and 0.61 to 0.75 uA at 3.6 V in all three
* corners' models.
* Static current: none while disabled (mps1 off, msn off, every gate at a rail; 20 to 300 pA
* measured); enabled and ready, the pull-up's current through msn: 43 nA (ss_cold), 92 nA (tt),
* 143 nA (ff_hot), 171 nA at 3.6 V in the ss_cold models (benches/blocks/enable_ready.sp and
* enable_thresh.sp).
.subckt enable VIN VSS EN NB ENB PG
* --- EN buffer: two inverters. L = 1 um keeps leakage and the crossover during EN's 1 us edges
* small; ENB drives the bias's switch gates (a few tens of fF) and the detector's top device, and
* switches 0.55 to 0.60 us after the start of a 1 us EN edge (hold back on, enable_ready.sp).
xmp1 ENB EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 ENI ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 ENI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- bias-up detector.
* msn: w=6 l=4, the unit's L so that it copies the unit's current (0.30x); the unit runs at
* 0.10 uA/um, gmid tt nfet L=4: ID/W=0.10 uA/um -> gm/ID=16, VGS=0.85 V (V(NB) = 0.848 V at
* 2 uA measured; 0.951 V ss_cold, 0.755 V ff_hot). Its 24 um^2 of gate puts 71 fF on NB
* (enable_cpg.sp), against NB's 560 um^2 of unit gates (the unit and the tail's six).
xmsn RDYB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Pull-up: thirteen w=0.42 l=20 PMOS in series, 260 um of L, which carries 92 nA (119 nA with
* mph on) at tt, 3.0 V, RDYB low. A single w=0.42 l=20 device carries 1.24 uA at VSG = 3.0 V, tt,
* 0.58 uA at ss_cold, 1.92 uA at ff_hot, too much to spend while ready. The top one is gated by
* ENB, so the branch is off while disabled; the others have their gates at VSS.
xmps1 p1 ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps2 p2 VSS p1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps3 p3 VSS p2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps4 p4 VSS p3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps5 p5 VSS p4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps6 p6 VSS p5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps7 p7 VSS p6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps8 p8 VSS p7 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps9 p9 VSS p8 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps10 p10 VSS p9 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps11 p11 VSS p10 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps12 p12 VSS p11 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps13 RDYB VSS p12 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mph: hysteresis, shorts mps2-mps4 while RDY is low (not ready); at the top of the stack, where
* its VSG is about VIN, so a minimum device is a short.
xmph p4 RDY p1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mpr: sets RDYB to VIN while disabled (ENI low), when the pull-up is off.
xmpr RDYB ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* crv: 100 fF MIM from RDYB to VIN. With EN tied to VIN and a fast VIN ramp, the weak pull-up
* cannot charge RDYB's capacitance to VSS (mostly the stack's gate-to-channel capacitance) in
* time: without crv the hold let go during a 1 us ramp at all three corners (enable_tied.sp).
* With it RDYB stays above 0.62 VIN (0.54 VIN with 50 fF) during 1 us and 0.2 us ramps, against
* inv3's trip (near 1 V by hand). It slows RDYB: on a 0.1 uA/us bias ramp the hold lets go at a unit
* current of 0.79 uA instead of 0.41 uA (tt, enable_ready.sp).
xcrv RDYB VIN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* inv3: RDYB -> RDY, trip point set low (strong NMOS, weak PMOS): msn must pull RDYB well down,
* where the pull-up is saturated, before the hold lets go.
xmp3 RDY RDYB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn3 RDY RDYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inv4: RDY -> RDYX (a restored copy of RDYB for the NOR)
xmp4 RDYX RDY VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 RDYX RDY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- HG = NOR(ENB, RDYX): high (hold off, VSG = 0) only when enabled and ready.
xmpn1 n1 ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn2 HG RDYX n1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnn1 HG ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnn2 HG RDYX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- hold: VIN to PG, w=8 l=0.5. Gate at VSS it holds PG 4.7 to 5.8 mV under VIN against a 5 uA
* pull-down, and within 26 mV (ss_cold) of VIN from VIN = 1.5 V on during a 1 us ramp to
* the supply with EN tied to VIN (enable_tied.sp; w=4 left 263 mV there). Off, it adds 4.5 fF to
* PG (10 fF on), enable_cpg.sp, against the pass gate's 2 to 7 pF.
xmhold PG HG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* estimated wire load until drawn
cwenb ENB VSS 20f
cweni ENI VSS 10f
cwrdyb RDYB VSS 10f
cwrdy RDY VSS 10f
cwrdyx RDYX VSS 10f
cwhg HG VSS 10f
.ends enable
