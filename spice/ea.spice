* ea: the error amplifier of azocorereg.
* Ports: VIN (supply, load wells), VSS, FB (divider tap), REF (1.2 V reference), NB (gate of the
* bias block's diode-connected nfet unit w = 20 l = 4, about 2 uA at tt), PG (out, pass gate).
*
* NMOS differential pair M1 (FB) / M2 (REF) with a PMOS current-mirror load M3 (diode, on M1's
* drain) / M4 (output, drain PG), NMOS tail M5 mirrored from NB. The pass stage inverts, so FB
* drives the diode side: FB up -> PG up -> VOUT down.
*
* Every matched device is drawn as separate unit instances (the kit's mult does not multiply
* current, and copies made with m share one mismatch draw), so a common-centroid layout can
* interleave the M1/M2 units and the M3/M4 units. Junctions: as = ad = 0.29 * W,
* ps = pd = 2 * W + 0.58 (um) on every unit.
*
* Figures below are from the block benches benches/blocks/ea_*.sp (tools/blocksim.py), at the
* 5 mA point of the pass device with VOUT held at 1.8 V; see each bench's header for its command.
*
* What sizing for offset and noise changed from headroom-driven sizing:
* - Inputs: sized for gm and headroom alone, gm/ID = 16 at L = 1 um would do (gmid tt nfet
*   L=1: gm/ID=16 -> ID/W=0.50 uA/um): W = 12 um at 6 uA, 12 um^2, and by Pelgrom a pair
*   offset sigma of 3.3 mV. Here each input is 280 um^2 (4 units of 35 x 2 um) because
*   offset sigma asks for it: Pelgrom with the kit's nfet_g5v0d10v5 coefficient 8.2 mV*um
*   gives sqrt(2 * 8.2^2 / 280) = 0.69 mV for the pair. L1 = 2 um, short for its area, keeps
*   the pair in weak inversion (gm/ID 19.4 /V at tt) and keeps the load-to-input 1/f ratio,
*   which scales as (L1/L3)^2, small.
* - Loads: a headroom-driven mirror would take L ~ 1 um for the least VSG3 and the highest
*   mirror pole (its offset term, by the 1/L3 scaling below, about 3 mV). Here L3 is set by
*   .noise and by offset. In strong inversion the loads' input-referred offset
*   sigma(Vt3) * gm3/gm1 = 12 mV * sqrt(2 k'p / I) / (gm1/ID * L3) falls as 1/L3 whatever W3
*   is, and the loads' 1/f power as 1/L3^2. ea_noise_l3.sp at tt, W3/L3 held at 0.75: the
*   loads' share of the 1/f power at 10 Hz is 31 % at L3 = 2 um, 8.5 % at 4, 5.4 % at 5,
*   3.7 % at 6, 2.1 % at 8; their offset term 1.47, 0.72, 0.57, 0.48, 0.36 mV; the mirror
*   pole 105, 29, 21, 16, 10 MHz. L3 = 4 um is enough for noise but leaves the loads' offset
*   term as large as the pair's (Pelgrom sigma(Vos) 1.0 mV); L3 = 5 um gives 0.90 mV
*   (Pelgrom; 0.96 mV over 40 seeds, ea_mc.sp) for 12 to 13 mV more VSG3 and a 21 MHz
*   mirror pole, still above the architecture's 8 to 20 MHz range. W3/L3 = 0.75 puts the
*   loads in strong inversion, gm3/gm1 = 0.29.
* - Tail: six bias units (w = 20 l = 4), 11.8 uA at tt. In weak inversion its VDS,sat is
*   0.066 V at ss_cold, where the tail node sits at 0.236 V (ea_op.sp).
.subckt ea VIN VSS FB REF NB PG
* M1, M2: input pair, 4 units each of w = 35 l = 2 (WL = 280 um^2 a side), 5.9 uA a side at tt.
* gmid tt nfet L=2: gm/ID=16 -> ID/W=0.20 uA/um; here ID/W = 0.043 uA/um, deeper in weak
* inversion, gm/ID 19.4 /V in the ea_op bench at tt.
xm1a dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1b dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1c dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1d dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2a PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2b PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2c PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2d PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
* M3 (diode), M4 (output): PMOS mirror, 4 units each of w = 3.75 l = 5 (WL = 75 um^2 a side).
* gmid tt pfet L=4: gm/ID=8 -> ID/W=0.29 uA/um; here ID/W = 0.39 uA/um at L = 5, strong
* inversion: gm3/ID = 5.7 /V, gm3/gm1 = 0.29, VSG3 1.33 V at tt and 1.41 V at ss_cold (ea_op).
xm3a dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm3b dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm3c dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm3d dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm4a PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm4b PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm4c PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm4d PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* M5: tail, 6 units of the bias block's nfet unit w = 20 l = 4, each a copy of the NB diode:
* 6 x 2 uA = 12 uA at tt (architecture budget 10 to 13 uA); ea_op with the bias stand-in:
* 11.8 uA at tt, 9.3 uA at ss_cold (1.6 uA bias), 15.4 uA at ff_hot (2.6 uA bias).
* gmid ss_cold nfet L=4: gm/ID=20 -> ID/W=0.099 uA/um; at 1.6 uA a unit (0.08 uA/um) the
* unit is in weak inversion: VDS,sat 0.066 V against a 0.236 V tail node at ss_cold (ea_op).
xm5a tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5c tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5d tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5e tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5f tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ea
