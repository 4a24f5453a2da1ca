* bias: the constant-gm current reference of azocorereg, a beta multiplier in weak inversion.
* Ports: VIN (supply), VSS, ENB (VIN-domain level, high = disabled), NB (bias gate out).
*
* Core (1 uA a branch at tt): M1 (two units, diode, gate NBC) and M2 (eight units, K = 4) share
* NBC; R sits in M2's source. The PMOS mirror (M3 + M3c the diode side, M4 + M4c) forces equal
* branch currents, so with the NMOS units in weak inversion V(NR) = I*R is a multiple of
* VT*ln(K) and I is PTAT over R: the gm of a weak-inversion device fed from NB is then about
* ln(K)/(n*R), nearly constant over temperature and VIN, and it follows R's corner as the
* compensation's Cc does. The kit's model gives V(NR) = 52.6 mV at tt (1.47 VT*ln 4; M2's
* sources ride on R with their bodies at VSS).
* Output (2 uA at tt): M5a/M5b (two units of M4, cascoded like it) feed M0, the diode-connected
* unit nfet w=20 l=4 whose gate is NB. The amplifier's tail (6 units) and the enable block's sense
* device copy M0 with the same unit. M0 stands apart from the core so that its own Vth does not
* count twice (once in the core's current, once against each copy): with M0 as the core's diode
* (a two-branch cell at 2 uA) one copy's sigma(I)/I was 3.7 %, core 2.0 % (40 seeds, tt); with
* the core at 1 uA in ten units and M0 apart it is 2.9 % for one copy, 2.5 % for the six-unit
* tail and 1.3 % for M0 (bias_mismatch.sp, 40 seeds, tt), for the same 4 uA.
* Current: 1 + 1 + 2 = 4 uA at tt; nothing else draws once the core is up.
*
* ENB high: Mdn pulls NB and Mdc pulls NBC to VSS (M0, M1, M2 off) and Mpu pulls PB to VIN (all
* PMOS off), so every branch carries only leakage; the start-up path is cut at its source by
* Mss, so it does not fight the pull-downs. Mpu's gate is ENB inverted by a local CMOS inverter
* (no static current).
* Start-up: node X is held at VSS while disabled (Msr) and by Cx on a fast VIN ramp. With ENB
* low and X low, Msi injects from VIN (through Mss) into NBC, which turns on M1/M2; as soon as
* the PMOS mirror conducts, Msx (gate PB, a copy of M3's current) charges X to VIN and Msi turns
* off. Msx then sits in triode at VSD = 0 and draws nothing. If the core were to stop while
* enabled, X would discharge only by leakage: the next enable (ENB high, then low) restarts it.
.subckt bias VIN VSS ENB NB

* --- core, NMOS: all units w=20 l=4 (the interface's unit), separate instances, so K = 8/2 = 4
* exactly (same W/L, same model bin) and each unit is its own mismatch draw; the ten can be
* drawn common-centroid. sigma(Vth) = 8.2 mV/sqrt(80) = 0.92 mV a unit: 0.65 mV for M1 (2),
* 0.33 mV for M2 (8). L = 4 um keeps DIBL low (M2's VDS swings with VIN).
* gmid tt nfet L=4: gm/ID=16 at 0.10 uA/um; here 0.5 uA a unit = 0.025 uA/um, near the peak
* (18.5/V): weak inversion at tt, deeper at ss_cold (0.017 uA/um), at the peak at ff_hot.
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
* R: res_high_po w=1.41 l=232, about 54 kOhm (325 Ohm/sq, 165 squares plus its head), set so one
* unit copy of NB carries 2.0 uA at tt, 3.0 V (bias_startup.sp). Width 1.41 um as the divider's
* units (drawn folded); mismatch 2.06e-2/sqrt(1.41*232) = 0.11 %. Body to VSS.
xr NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=232

* --- PMOS mirror: self-cascoded (composite) units, every gate on PB.
* M3/M4/M5 w=10 l=20, the kit's longest bin, in moderate-to-strong inversion: low gm/ID for
* matching (sigma(Vth) = 12 mV/sqrt(200) = 0.85 mV a unit).
* gmid tt pfet L=16: gm/ID=8 at 0.065 uA/um; here 1 uA/10 um = 0.1 uA/um, so gm/ID ~7.
* M3c/M4c/M5c w=20 l=1 in weak inversion (gmid tt pfet L=1: gm/ID=16 at 0.23 uA/um; here
* 0.05 uA/um) sit below the l=20 devices with the same gate. Their VSG is the lower, so M3, M4
* and M5 all run at VSD = VSG(M3) - VSG(M3c), 0.36 V at tt and 0.26 V at ss_cold (2.3 and
* 1.9 V alike), whatever VIN is; the cascodes take the swing of VIN. M0's current moves 1.5 %
* from VIN 2.3 to 3.6 V at tt (bias_startup.sp); M2's VDS still follows VIN. In a two-branch
* version with plain M3/M4 (M4 at VSD = VIN - V(NB)) it moved 4.1 % over the same range.
* Each cascode has its body at its source (a well each), so body effect does not eat that VSD.
* PB = VIN - VSG(M3), as a plain diode would put it: M2's headroom is unchanged.
xm3 P3 PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3c PB PB P3 P3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 P4 PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4c NBC PB P4 P4 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M5 = two units of M4 (separate instances, 2 uA into M0)
xm5a P5A PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5ac NB PB P5A P5A sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b P5B PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5bc NB PB P5B P5B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- output: M0, the diode unit whose gate is NB (the interface's unit, w=20 l=4, 2 uA).
* gmid tt nfet L=4: ID/W=0.10 uA/um -> gm/ID=16.
xm0 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- disable: w=1 l=1 switches sink or source far more than the 1 to 2 uA they stop at
* |VGS| = VIN, and leak pA when off.
xmdn NB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc NBC ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mpu pulls PB to VIN: without it PB creeps up toward VIN only as the PMOS subthreshold current
* decays (2.6 nA drawn 30 to 48 us after ENB rose, at tt, in the two-branch version).
xmpu PB ENBB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local inverter ENB -> ENBB for Mpu; minimum-area logic devices
xmip ENBB ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin ENBB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- start-up
* Mss: series switch, cuts the injector from VIN while ENB is high.
xmss S ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Msi: injector into NBC while X is low; w=1 l=4 keeps the kick to a 19 uA peak (tt at 3.6 V,
* ff_hot) for about a microsecond, and still starts the core at VIN = 1.9 V at ss_cold
* (2.8 uA peak; |Vtp| ~ 1.2 V).
xmsi NBC X S VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Msx: senses the core through PB (the size of M3, about 1 uA while X charges), pulls X to VIN.
xmsx X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Msr: resets X to VSS while ENB is high, so every enable starts from a low X.
xmsr X ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cx: about 100 fF (7 x 7 um MIM), several times Msi's and Msx's gate overlap to VIN, so that
* a fast VIN ramp with ENB already low does not couple X up and leave the injector off.
xcx X VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* estimated wire load until drawn: NB runs to the amplifier's tail and the enable block
cwnb NB VSS 50f
* estimated wire load until drawn: local core nets
cwnc NBC VSS 20f
cwpb PB VSS 30f
cwnr NR VSS 10f
cws S VSS 5f
.ends bias
