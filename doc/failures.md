# Design failures

Each entry: what failed, the run that showed it, its cause, and the fix. Figures are from the
schematic unless an entry says otherwise.

## F1. The pass device's fingers did not multiply its current

- Seen: the first dropout sizing sweep (the deck that became benches/blocks/pass_iv.sp: one pfet_g5v0d10v5, w = 50 l = 0.5
  with `mult = 60`, at ss_cold, VSD = 0.2 V) gave 0.78 mA at VG = 0.3 V, the current of one
  finger; `m = 60` gave 46.5 mA.
- Cause: in this kit's ngspice models the instance parameter `mult` enters only the mismatch
  term (it divides sigma by sqrt(mult)); it does not multiply the device. `m` multiplies, but
  copies made with `m` share one mismatch draw.
- Fix: the pass device uses `m = 60` (nothing there is matched); every matched device (input
  pair, loads, tail units, bias units, divider units) is a separate instance, never `mult`.

## F2. The bias missed its matching budget as a two-branch cell

- Seen: `benches/blocks/bias_mismatch.sp`, 40 seeds at tt: one copy of the NB unit varied by
  sigma(I)/I = 3.7 % against the 3 % budget, with the beta multiplier's own diode as the NB unit.
- Cause: the diode's threshold error counts twice, once in the core's current and once against
  every copy.
- Fix: NB comes from a separate unit (M0) fed 2 uA by the PMOS mirror; the core runs at 1 uA in
  ten units (K = 8/2). One copy: 2.9 %, the six-unit tail 2.5 %, for the same 4 uA.

## F3. The enable block's first ready detector never went ready at ss_cold, 3.6 V

- Seen: the first whole `signoff run` read output_window = 37569 mV at ss_cold, VIN = 3.6 V,
  with that sizing of the enable block in the tree (the other corners and VIN read 0.7 to 2 mV);
  the block bench `enable_thresh.sp` put that sizing's ready threshold at 1.91 uA of the bias
  unit's current there, against the 1.4 uA that the cold bias gives: PG stays held at VIN, and
  the window sweep's current sink pulls on a VOUT that the pass device does not feed.
- Cause: the detector's pull-up is a long PMOS with VSG = VIN, so its current, and the threshold,
  grow with VIN; six series devices and a w = 5 sense device were too strong a pull-up.
- Fix: thirteen w = 0.42 l = 20 series devices and a w = 6 l = 4 sense device: the rising
  threshold is 0.2 uA at 2.3 V and 0.61 to 0.75 uA at 3.6 V. The window row reads 0.72 mV at
  ss_cold, 3.6 V since. The threshold still follows VIN (README, known limits).

## F4. The enable block let PG go during a fast VIN ramp with EN tied to VIN

- Seen: `benches/blocks/enable_tied.sp` (VIN 0 -> vdd in 1 us): without a capacitor on RDYB the
  hold released PG during the ramp at all three corners; with a w = 4 hold device PG fell 263 mV
  below VIN at VIN = 1.5 V, ss_cold.
- Cause: the weak pull-up cannot hold RDYB up against its own capacitance to VSS on a fast
  ramp; the hold device was too weak at low VIN and cold.
- Fix: a 100 fF MIM from RDYB to VIN (RDYB stays above 0.62 VIN on 1 us and 0.2 us ramps) and a
  w = 8 hold device (within 26 mV of VIN from 1.5 V up, ss_cold).

## F5. Phase margin at ff_hot and 0.1 mA, and PSRR at ss_cold, with the first compensation

- Seen: the first whole-circuit runs of the stability and psrr benches (Cc = 8 MIM units,
  14.5 pF at tt; Rz = 6.3 kOhm): phase_margin 43.2 deg at ff_hot, 0.1 mA (limit 45), PSRR at
  10 kHz 35.4 dB at ss_cold (limit 35, no margin).
- Cause: the window of DR1. At light load the output pole (the pass device's gm over the 400 pF)
  sits near the unity-gain frequency; the zero of a 6.3 kOhm Rz was too high to lift the phase
  there, and the larger Cc held UGF, and so PSRR, down.
- Fix: Cc = 7 units (12.7 pF at tt) and Rz = 11.8 kOhm (w = 1.41 l = 50). Sweep of Rz at 7 units
  (stability bench, ff_hot, 0.1 mA): 39.4, 42.5, 45.4, 47.9, 50.5 deg at 6.3, 8.2, 10, 12 and
  14.4 kOhm. Now phase_margin 47.9 deg (ff_hot, 0.1 mA) and PSRR 36.8 dB (ss_cold), with one
  unity-gain crossing at every corner and load.

## F6. The error amplifier's offset with L3 = 4 um

- Seen: `benches/blocks/ea_noise_l3.sp` at tt and Pelgrom with the kit's coefficients: at
  L3 = 4 um the loads' offset term is 0.72 mV, as large as the pair's 0.69 mV, for 1.00 mV in all.
- Cause: in strong inversion the loads' input-referred offset goes as 1/L3 whatever W3 is; the
  plan's 0.86 mV budget assumes gm3/gm1 = 0.3 at a length near 6 um.
- Fix so far: L3 = 5 um (0.90 mV by Pelgrom, 0.96 mV over 40 seeds at tt in `ea_mc.sp`). The
  stretch row offset still reads 3.61 mV against 3 mV in the regulator's mismatch bench: open,
  in signoff/pending.

## F7. The start-up time read 0 us

- Seen: `signoff sim signoff/azocorereg.toml enable` at tt and ss_cold printed t_ready_us = 0
  once the start-up time moved to tools/ready.py.
- Cause: the deck's `let vout = ...` (the figure printed as vout) made a vector named vout, and
  ngspice then read `v(vout)` in the later `wrdata` as that constant; tools/ready.py saw a VOUT
  in the band throughout.
- Fix: the decks name such vectors vout_op; tools/ready.py refuses a VOUT already within the
  band when EN rises (the regulator is off until then), with a test.
