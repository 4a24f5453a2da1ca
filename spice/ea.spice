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
* Figures below are schematic. Block figures come from benches/blocks/ea_*.sp (tools/blocksim.py)
* at the 5 mA point of the pass device with VOUT held at 1.8 V; see each bench's header for its
* command. Regulator figures come from `signoff sim signoff/azocorereg.toml BENCH`.
*
* What sizing for offset and noise changed from headroom-driven sizing:
* - Inputs: sized for gm and headroom alone, gm/ID = 16 at L = 1 um would do (gmid tt nfet
*   L=1: gm/ID=16 -> ID/W=0.50 uA/um): W = 12 um at 6 uA, 12 um^2, and by Pelgrom a pair
*   offset sigma of 3.3 mV. Here each input is 385 um^2 (4 units of 35 x 2.75 um) because
*   offset sigma asks for it: with the kit's nfet_g5v0d10v5 coefficient 8.2 mV*um,
*   sqrt(2 * 8.2^2 / 385) = 0.59 mV for the pair. The area is added as length, since wider
*   units load dn and FB more: 1.5 times the area cost 3.9 deg of phase margin as width and
*   2.4 deg as length. At L1 = 2.75 um the pair stays in weak inversion (gm/ID 19.1 /V at tt).
* - Load length: a headroom-driven mirror would take L ~ 1 um for the least VSG3 and the highest
*   mirror pole. In strong inversion the loads' input-referred offset
*   sigma(Vt3) * gm3/gm1 = 12 mV * sqrt(2 k'p / I) / (gm1/ID * L3) falls as 1/L3 whatever W3
*   is, and the loads' 1/f power as 1/L3^2. ea_noise_l3.sp at tt, W3/L3 held at 0.75: the
*   loads' share of the 1/f power at 10 Hz is 41 % at L3 = 2 um, 13 % at 4, 8.2 % at 5,
*   5.7 % at 6, 3.2 % at 8; their offset term 1.50, 0.74, 0.59, 0.49, 0.37 mV; the mirror
*   pole 35 MHz at 4, 23 at 5, 17 at 6, 11 at 8. L3 = 5 um is kept and the width is set by
*   the DC level below.
* - Load width: PG's DC level is matched to the diode node. The pass device sets PG at
*   VIN - 1.096 V for 5 mA at tt. With W3/L3 = 0.75 the diode sat at VIN - 1.33 V, and those
*   0.24 V across M2 and M4, over the first stage's gain of 650, were a systematic offset of
*   0.36 mV at tt (0.24 mV at ss_cold, 0.55 mV at ff_hot). At W3 = 30 um VSG3 is 1.118 V, and
*   the systematic offset reads 0.05 mV at tt, -0.08 mV at ss_cold and 0.19 mV at ff_hot
*   (ea_op). The loads move to moderate inversion (gm3/gm1 = 0.73), but their area grows eight
*   times, so their offset term falls to 0.51 mV and their 1/f share to 3.1 %. The mirror
*   pole falls to 10.6 MHz and the first stage's gain to 430.
* - Start-up hazard: while VOUT ramps, M1 is off and dn floats up to within 0.1 V of VIN. Only
*   M1's share of the tail current pulls it back, and the loads' gate capacitance now makes
*   that slow enough for VOUT to overshoot: the enable bench's peak is 1834 mV at ss_cold
*   (1801 mV with the 3.75 x 5 um loads). Wider loads match PG better but overshoot more
*   (1849 mV at 40 um), so the width stops at 30 um.
* - Result: the stretch offset row (mismatch --corner tt --samples 40) reads 2.83 mV (mean
*   0.24 mV, sigma 0.86 mV), against 3.61 mV (mean 0.57 mV, sigma 1.01 mV) with 35 x 2 um
*   inputs and 3.75 x 5 um loads. Each change alone fell short: L3 = 8 um at W3/L3 = 0.75 read
*   3.21 mV, 1.5 times the pair's area 3.26 mV (as width) or 3.31 mV (as length), and the
*   loads widened to 45 um with 35 x 2 um inputs 2.94 mV. The least phase margin (stability
*   --corner ff_hot --at iload=1e-4 --at cload=4.4e-10) is 46.9 deg, against 50.1 deg before.
.subckt ea VIN VSS FB REF NB PG
* M1, M2: input pair, 4 units each of w = 35 l = 2.75 (WL = 385 um^2 a side), 5.9 uA a side
* at tt. ID/W = 0.042 uA/um, deep in weak inversion: gm/ID 19.1 /V in the ea_op bench at tt.
xm1a dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2.75 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1b dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2.75 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1c dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2.75 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1d dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2.75 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2a PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2.75 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2b PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2.75 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2c PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2.75 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2d PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2.75 ad=10.15 as=10.15 pd=70.58 ps=70.58
* M3 (diode), M4 (output): PMOS mirror, 4 units each of w = 30 l = 5 (WL = 600 um^2 a side).
* VSG3 is within 22 mV of the pass device's VSG at 5 mA: 1.118 V at tt, 1.246 V at ss_cold,
* 1.012 V at ff_hot (ea_op). ID/W = 0.049 uA/um, moderate inversion: gm3/ID = 13.9 /V at tt.
xm3a dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm3b dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm3c dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm3d dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm4a PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm4b PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm4c PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm4d PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* M5: tail, 6 units of the bias block's nfet unit w = 20 l = 4, each a copy of the NB diode:
* 6 x 2 uA = 12 uA at tt (architecture budget 10 to 13 uA); ea_op with the bias stand-in:
* 11.8 uA at tt, 9.3 uA at ss_cold (1.6 uA bias), 15.4 uA at ff_hot (2.6 uA bias).
* gmid ss_cold nfet L=4: gm/ID=20 -> ID/W=0.099 uA/um; at 1.6 uA a unit (0.08 uA/um) the
* unit is in weak inversion: VDS,sat 0.066 V against a 0.225 V tail node at ss_cold (ea_op).
xm5a tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5c tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5d tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5e tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5f tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ea
