* cc: Miller compensation of azocorereg, from the pass gate PG to VOUT: a cap_mim_m3_1 Cc in
* series with a res_high_po nulling resistor Rz.
* Ports: PG, VOUT, VSS (the poly resistor's body terminal, which the kit's model has).
*
* Cc sets the loop's unity-gain frequency, UGF ~ beta * gm1 / (2 pi Cc), beta = 2/3, gm1 about
* 115 uS at tt (benches/blocks/ea_op.sp). The bias is constant-gm (gm1 115, 116, 126 uS at tt,
* ss_cold, ff_hot), so across corners UGF moves mainly with Cc, which the kit's cap key moves.
* Two figures bound Cc (the window of DR1), both from the regulator's own benches:
* - PSRR at 10 kHz, ss_cold (psrr bench): 35.6 dB with 8 units, 36.8 dB with 7 units.
* - PM at 0.1 mA, ff_hot (stability bench), where the light-load output pole sits near UGF:
*   with Rz = 6.3 kOhm, 43.9 deg with 8 units and 39.4 deg with 7.
* Rz's zero 1/(2 pi Rz Cc) lifts the light-load PM: 39.4, 42.5, 45.4, 47.9, 50.5 deg at
* Rz = 6.3, 8.2, 10, 12, 14.4 kOhm with 7 units; it tracks UGF, as both scale with R and C.
* Past the zero the heavy-load loop gain flattens near beta * gm1 * Rz (0.9 here), and a
* resonance of Rz, the pass gate and the output could lift it through unity again: the stability
* bench takes the least margin over every crossing up to 1 GHz and finds one crossing at 0.1, 1
* and 10 mA at all three corners, with 90 to 112 deg at 1 and 10 mA.
* Choice: 7 units and Rz = 12 kOhm (PM 47.9 deg at ff_hot 0.1 mA, PSRR 36.8 dB at ss_cold:
* stability and psrr benches, schematic). Rz = 14 kOhm gains 2.6 deg more but lifts the plateau
* above 1 and doubles the heavy-load UGF; a minimum-load sink is the fallback.
*
* Cc: 7 units of 30 um x 30 um: 12.73 pF at tt, 14.28 at ss_cold, 11.26 at ff_hot
*     (benches/blocks/cc_values.sp), 3.5x the pass gate's 3.6 pF at 5 mA.
* Rz: w = 1.41 um, l = 50 um: 11.79 kOhm at tt, 12.95 at ss_cold, 10.47 at ff_hot (same bench);
*     zero at 1.06 MHz at tt.
.subckt cc PG VOUT VSS
xcc PG mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7
xrz mid VOUT VSS sky130_fd_pr__res_high_po w=1.41 l=50
* estimated wire load until drawn: the node between the capacitor's plate and the resistor
cwmid mid VSS 20f
.ends cc
