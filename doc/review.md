# Design review findings and what covers them

The review of the plan found DR1 to DR8; a second reading of the plan added one case (S1).
Each row names the test or run that now covers the finding, or says 'open' with its reason.
Benches are in `benches/` and run through `signoff` (`signoff sim signoff/azocorereg.toml BENCH
--corner C` for one bench at one corner); figures quoted here are schematic figures from the run
named beside them.

| finding | what it asked | covered by | state |
|---|---|---|---|
| DR1 loop window | UGF and PM at ff_hot and ss_cold at 0.1, 1, 10 mA; PSRR at ss_cold; Rz in series with Cc | `stability` (prints ugf_khz beside pm_deg at every corner and load) and `psrr` at every corner, rows phase_margin and psrr; Rz in `spice/cc.spice` | covered on the schematic: least PM 47.9 deg (ff_hot, 0.1 mA), least PSRR 36.8 dB (ss_cold); to be run again on the extracted core |
| DR2 parasitic poles | .noise of the ea with each device's share of the 1/f power at the chosen L3; UGF and PM | `benches/blocks/ea_noise*.sp` (block bench, tt); `stability` | covered at block level: loads 3.1 % of the 1/f power at 30 x 5 um units (tt), mirror pole 10.6 MHz; the regulator's own .noise comes with the model |
| DR3 headroom at ss_cold | tail VDS and VSG3 printed at ss_cold; dropout with everything biased at the crossing | `window` prints tail_vds_mv and vsg3_mv at 10 mA (ss_cold, VIN 2.3 V: 230 mV and 1238 mV), bounded by the row tail_headroom (at least 150 mV) at every corner and VIN; `dropout` prints ibias_cross_ua, the bias unit's current at the crossing, bounded by the row bias_dropout; `benches/blocks/ea_op.sp` prints M5's VDS,sat (66 mV at ss_cold) | covered |
| DR4 stability bench reaches the real top | a command bench that splits FB by name in spice/azocorereg.spice | `tools/loopgain.py` (bench `stability`); `tests/test_loopgain.py`: one ea FB pin found, none or two fail, a garbled instance fails; the fault `tests/faults/cc_to_vss.patch` (Cc and Rz returned to VSS in the top) fails phase_margin in `signoff run` (-7.1 deg at ff_hot, 10 mA) | covered |
| DR5 dropout could pass a dead loop or void itself | 176 Ohm load, sweep 2.3 -> 1.5 V, window at 2.3 V, first fall to 98 % | `benches/dropout.sp` with `tools/dropout.py`; `tests/test_dropout.py`: known crossing, missing crossing, stuck-on pass device, dead loop, garbled input | covered |
| DR6 model inputs | no device probes; fit white + K/f^alpha | the model bench is not built yet | open (signoff/pending) |
| DR7 wrong bias states, the disabled state | start-up gated by ENB; ibias_ua and VOUT printed by every bench resting on an operating point, bounded at every corner; the disabled window measured | the bias's start-up path is cut by ENB (`spice/bias.spice`); every regulator bench prints ibias_ua (a copy of the bias unit on NB, `benches/harness.inc`) and vout; `enable` measures idis_ua, vpg_hold_mv, vout_dis_mv, nb_dis_mv and iq_on_ua; the project's own rows bias_*, vout_*, disabled_* and supply_after_start in `signoff/azocorereg.toml` bound them at every corner | covered |
| DR8 start-up from one entry only | EN tied to VIN with 1 us, 20 us, 10 ms ramps; a 5 us EN pulse; VOUT peak and t_ready rows | `enable` prints vout_peak_mv (row startup_peak); the enable block holds PG at VIN until EN and NB are up (`benches/blocks/enable_tied.sp`, VIN 0 -> vdd in 1 us) | the modes bench is not built yet: open (signoff/pending) |
| S1 two unity-gain crossings at 10 mA | pm_deg must be the least margin over all crossings; the plan had said neither which crossing counts nor how far the sweep goes | `tools/loopgain.py` takes the least margin over every crossing from 1 Hz to 1 GHz, prints n_cross, and fails when the gain is still above 1 at 1 GHz; `tests/test_loopgain.py` (a three-crossing resonance; the least margin picked with the worse crossing first and last). Rz was then chosen on the bench, not by a placement rule: at 11.8 kOhm (beta*gm1*Rz about 0.9, above the 0.5 the case proposed) every corner and load shows one crossing, with 90 to 112 deg at 1 and 10 mA (`spice/cc.spice`, doc/failures.md F5) | covered |
