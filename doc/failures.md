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
- Fix: L3 = 5 um (0.90 mV by Pelgrom, 0.96 mV over 40 seeds at tt in `ea_mc.sp`). The
  stretch row offset still read 3.61 mV against 3 mV in the regulator's mismatch bench; F10
  closes it.

## F7. The start-up time read 0 us

- Seen: `signoff sim signoff/azocorereg.toml enable` at tt and ss_cold printed t_ready_us = 0
  once the start-up time moved to tools/ready.py.
- Cause: the deck's `let vout = ...` (the figure printed as vout) made a vector named vout, and
  ngspice then read `v(vout)` in the later `wrdata` as that constant; tools/ready.py saw a VOUT
  in the band throughout.
- Fix: the decks name such vectors vout_op; tools/ready.py refuses a VOUT already within the
  band when EN rises (the regulator is off until then), with a test.

## F8. The light-load margin left nothing for a larger load capacitance

- Seen: the case of DR11 on the stability bench, schematic, ff_hot and 0.1 mA with seven Cc
  units: 47.9 deg at 400 pF, 46.1 deg at 440 pF, so the core's own +10 % of decoupling left
  1.1 deg.
- Cause: the FB pole. Rtop || Rbot = 67 kOhm against about 0.4 pF of pair gates and wiring sits
  near 6 MHz and costs about 7 deg at the crossover.
- Fix: a 1.25 pF MIM across Rtop (`spice/divider.spice`) keeps the divider flat past the
  crossover: 57.2 deg at 400 pF with seven Cc units. The margin then bought PSRR. One Cc unit
  less raises UGF, so PSRR at 10 kHz went from 36.8 to 38.1 dB at ss_cold for 52.1 deg at
  ff_hot. PSRR is a limit of the specification with under 2 dB to spare, while 52 deg still
  held every load capacitance, so the trade was taken.

## F9. DRC on the first drawn core

- Seen: `signoff run signoff/ea.toml` on the first layout: 17 hvntm.2 errors (KLayout), 34 in
  Magic; `signoff run signoff/divider.toml`: rpm.2, via.1a and met2.5.
- Cause: units abutted by their guard rings left hvntm 0.68 um apart (rule 0.70) and rpm
  0.73 um apart (rule 0.84). Via cuts were snapped edge by edge from off-grid centres and came
  out 0.145 or 0.155 um wide.
- Fix: every unit column is spaced 0.15 um further so the rings overlap, and a via's centre is
  snapped to the grid before its edges are drawn. Both cells read zero DRC errors since.

## F10. The stretch offset: three attempts

The stretch row reads 3 sigma of 40 seeds at tt in the mismatch bench (schematic unless
noted). Each attempt was first budgeted on the stability bench at ff_hot, 0.1 mA, 440 pF
(50.1 deg before), then run for offset, then PSRR at ss_cold and fs_hot, the window at
ss_cold, stability at every corner and dropout.

- Attempt 1, longer loads (L3 = 6, 7, 8 um at W3/L3 = 0.75): 3.41, 3.29, 3.21 mV, for 49.5,
  48.9, 48.3 deg. Missed. The mean (0.57 mV) did not move.
- Attempt 2, more pair area (1.5x as width, 52.5 x 2 um, or as length, 35 x 3 um): 3.26 and
  3.31 mV, for 46.1 and 47.7 deg. Missed. L3 = 8 um with 52.5 x 2 um pairs fell to 44.4 deg,
  under the limit; added width loads the FB and dn nodes, so area is added as length.
- Cause of both misses: about 0.36 mV of the mean is systematic. PG sat 0.24 V above the diode
  node at 5 mA, against a first-stage gain near 650, and neither change moves that.
- Attempt 3, PG's DC level matched to the diode's: loads widened so that VSG3 equals the pass
  device's VSG at 5 mA (within 22 mV at tt, ss_cold and ff_hot, `benches/blocks/ea_op.sp`).
  With loads of 45 x 5 um alone: 2.94 mV. With loads of 30 x 5 um and the pair at
  35 x 2.75 um: 2.83 mV (mean 0.24 mV, sigma 0.86 mV), kept until F12. On the extracted ea
  the same 40 seeds read -2.48 to +2.39 mV (`signoff run signoff/azocorereg.toml`).
- Cost: the wider loads overshoot at start-up. While VOUT ramps M1 is off and the diode node
  floats near VIN, and only M1's share of the tail pulls it back through the loads' gates. VOUT
  peaked at 1847 mV at ss_cold with 40 x 5 um loads, so the loads stop at 30 x 5 um (1835 mV,
  row startup_peak at most 1900 mV). The mirror pole moved to 10.6 MHz, which F11 pays back.

## F11. The extracted ea with the wider loads left 0.9 deg at 440 pF

- Seen: stability bench, extracted ea and divider, ff_hot, 0.1 mA: 45.9 deg at 440 pF and
  47.8 deg at 400 pF with Rz = 11.8 kOhm.
- Cause: the mirror pole at 10.6 MHz (F10) and about 67 fF of extracted wiring on PG and 43 fF
  on FB (Magic, C only).
- Fix: Rz 11.8 -> 14.6 kOhm (`spice/cc.spice`), which moves the zero down onto the light-load
  output pole: 49.0 deg at 440 pF and 50.9 deg at 400 pF. The gain margin at 10 mA falls with
  Rz (11.1 dB least, tt), so Rz stops there.

## F12. VOUT overshot 1.9 V on a 7 us VIN ramp with the wide loads

- Seen: the first whole `signoff run` with the modes benches, extracted ea: modes_ramp_peak
  1907 mV at ff_hot on a 7 us ramp with EN tied to VIN (limit 1900 mV). The same ramp read
  1868 mV with the 3.75 x 5 um loads (schematic).
- Cause: the hold lets go at VIN = 2.11 V while VIN still climbs at 0.5 V/us. PG must then
  follow VIN through Cc, and while M1 was off the diode node sat near VIN; the 30 um loads put
  eight times the gate capacitance on it, so M4 turns on late.
- Fix: the loads back to 12 x 5 um with the inputs lengthened to 35 x 3.5 um, which recovers
  the offset. Trials (`signoff sim ... modes --corner ff_hot --at tramp=7e-6`, stability at
  ff_hot, 0.1 mA, 440 pF, offset over 40 seeds at tt, all extracted):

  | inputs | loads | peak | PM | offset |
  |---|---|---|---|---|
  | 35 x 2.75 | 30 x 5 | 1907 mV | 49.0 deg | 2.48 mV |
  | 35 x 3 | 20 x 5 | 1882 mV | 49.1 deg | 2.95 mV |
  | 35 x 3 | 15 x 5 | 1864 mV | 49.5 deg | 3.35 mV |
  | 35 x 3.5 | 20 x 5 | 1896 mV | 48.0 deg | 2.20 mV |
  | 35 x 3.5 | 15 x 5 | 1878 mV | 48.4 deg | 2.49 mV |
  | 35 x 3.5 | 12 x 5 | 1869 mV | 48.6 deg | 2.58 mV |
  | 35 x 4 | 15 x 5 | 1891 mV | 47.3 deg | 2.57 mV |

  The offset over 40 fixed seeds scatters by about 10 %, more than some of these steps. 35 x 3.5
  with 12 x 5 um keeps 31 mV under the peak limit and 0.4 mV under the offset limit.

## F13. The window sweep lost the VIN-good latch at ss_cold

- Seen: the same run: output_window 32113 mV at ss_cold, VIN 2.3 V and 26211 mV at 3.0 V;
  signoff noted an operating point converged only by ngspice's transient fallback.
- Cause: in the kit's HSPICE mode the DC sweep's first point ran out of Newton iterations and
  fell back on a transient start with ramped sources, which leaves the latch reset and PG held
  at VIN; the current sink then drove VOUT negative. The operating point before the sweep had
  converged normally, and plain ngspice mode converged at every point.
- Fix: `itl2=500` in the configuration's spice options, so a DC point can finish its Newton
  iterations. 0.66 mV at ss_cold since. The project's bias and VOUT rows would also catch a
  bench left in that state.

## F14. The first VIN-good detector sat halfway

- Seen: `benches/blocks/enable_vgood.sp` at tt: one comparator whose tap was chosen by switches
  in its source legs held its output near 1 V, and the hold let go at 2.36 V, not 2.1 V.
- Cause: the partly-on switches limited the leg currents in a way that fed back negatively and
  held a mid state.
- Fix: two comparators, at 4/7 and 5/7 of VIN, into a set/reset latch: rising 2.106 to
  2.111 V and falling 1.677 to 1.678 V over the four corners (schematic).

## F15. The dropout sweep wiped the latch

- Seen: `signoff sim signoff/azocorereg.toml dropout --corner ss_cold` read VOUT = 0 from
  VIN = 2.12 V down once the latch was in, and the figure could not be read.
- Cause: the DC sweep fell back on stepping at nearly every point (as in F13), which resets the
  latch.
- Fix: the dropout bench ramps VIN from 2.3 to 1.72 V over 5.8 ms in a transient. It ends above
  the 1.68 V take-back, and VOUT falls 2 % long before, so every real crossing is still found.
  Dropout reads 69.0 mV at ss_cold, as the DC sweep had (70.8 mV) before the ea's last change.


## F16. A VIN dip that stops above the take-back overshoots on the way back (out of reach here)

- Seen: `signoff sim signoff/azocorereg.toml modes_brownout --at vlo=1.7`, VIN from vdd to
  1.7 V, 50 us there and back in 10 us, EN tied to VIN, 0.1 mA, extracted ea: VOUT peaks at
  1952 mV (tt), 1897 (ss_cold), 1985 (ff_hot), 1931 (fs_hot), against 1900 mV.
- Cause: at 1.7 V the latch stays set, so the loop waits in dropout with PG at its floor
  (0.3 V). On the return PG must climb about 0.5 V through Cc and the pass gate on the tail
  current alone, and the pair only steers its whole tail into PG with about 100 mV of error at
  FB. The take-back cannot move up to cover it: it would need 1.81 V or more, and the dropout
  crossing at ss_cold and 10 mA is 1.83 V.
- Attempts, each a PG slew boost in a block of its own (a comparator on FB against VREF that
  switched a pull-up onto PG), run on the schematic with a copy of `benches/modes_brownout.sp`
  at vlo = 1.7 V that also saved PG, the comparator's output and FB, through
  `tools/blocksim.py`:
  1. a 3/4 threshold, a 10 x 4 um pair and an unlimited 2 um pull-up: 1940 mV (tt) and
     1969 mV (ff_hot). The pair sat in moderate inversion, so the threshold was 55 mV at FB
     rather than 40 mV;
  2. a 2/3 threshold, a 20 x 2 um pair and a limited pull-up: 1899, 1917, 1871 and 1890 mV
     (tt, ff_hot, ss_cold, fs_hot);
  3. a 3/5 threshold (25 mV at FB at tt) and a stronger limited pull-up: 1875, 1889, 1855 and
     1867 mV with the extracted ea, every row met.
  The third was reviewed with runs before it was kept, and the review showed it worse than no
  boost. It lifted PG almost to VIN, outside the Miller loop, and the ea then pulled PG back on
  its tail current alone: after the 1875 mV peak VOUT fell to 1624 mV (tt), against a least
  1800 mV without the boost; a 10 to 0.1 mA release with 1 us edges fell to 1636 mV at ff_hot
  (1761 mV without); and on a 1 us VIN edge at 5 mA the boost and the pass device oscillated
  at about 10 MHz (1485 to 2105 mV at tt). The pull-up's limit also ranged from 29 uA
  (ss_cold, 1.9 V) to 95 uA (ff_hot, 3.6 V). A one-sided tail boost tried in a deck of the
  review still peaked at 1934 mV on the dip at ff_hot.
- Fix: none in this design. The boost was removed. The fix that remains is a symmetric slew
  enhancement inside the loop, an adaptive tail current for the ea triggered on |FB - REF|,
  which needs the drawn ea's tail brought out as a port. The row modes_dip_peak stays listed
  in signoff/pending with its best figure.

## F17. The quiescent-current bench started from an output at -12 V

- Seen: `signoff sim signoff/azocorereg.toml iq`, the first operating point of the run: VOUT at
  -11.8 to -12.2 V over the four corners, with VIN at 0 V.
- Cause: the 0.1 mA load was an ideal current sink, which pulls the unpowered output far below
  ground through whatever conducts, a state no real supply reaches.
- Fix: the load is 18 kOhm (0.1 mA at 1.8 V), and iq is the VIN current less V(VOUT)/18 kOhm.
  The first operating point now puts VOUT at 0 V, and iq is unchanged at 21.8 uA (tt).

## F18. The reference selector latched the bandgap with REFSEL tied to VIN

- Seen: `signoff sim signoff/azocorereg.toml iq --corner tt`, EN tied to VIN on a 20 us ramp,
  REFSEL tied to VIN: the VIN current was 25.58 uA against 21.79 uA on the enable bench, and a
  run with the select latch's nodes saved read SEL at 0 V and VBG at 1.1998 V. VOUT read 1.8008 V
  and hid it, because VBG is that close to 1.2 V at tt.
- Cause: the latch was transparent while ENB was high. With EN tied to VIN, ENB falls early in
  the VIN ramp, before REFSEL or the latch has a valid logic level, so the latch held whatever it
  powered up in.
- Fix: the latch is transparent while RUN is low and holds from RUN's rise, when VIN is good
  and the bias is up. The row bandgap_off (VBG with REFSEL tied to VIN, at most 50 mV) and the
  rows select_psrr and select_psrr_bandgap now judge the selector's state.

## F19. An operating point left the select latch on the VREF side

- Seen: `signoff sim signoff/azocorereg.toml psrr --corner tt` with refsel = 0 read the same
  figures as with refsel = 1 (VOUT 1.8002 V, 39.559 dB), and the model's block run of the
  reference path with the bandgap selected read SEL at VIN and VBG at 0 V, despite nodesets on
  the latch's nodes.
- Cause: a DC solution can hold every latch in either state. The regulator's and the block
  run's operating points went through gmin stepping, which drops plain nodesets, and landed with
  SEL high.
- Fix: the psrr deck sets the running state by nodesets on the latch nodes (benches/running.inc),
  and prints the selector's state beside its figures. The model and the trim bench run a start-up
  transient first and take every node of its end state as a nodeset (`spicerun.nodesets`), and
  fail when the selector or the soft start reads the wrong state.

## F20. The soft start's first cuts kicked REF and REFU

These were met while the ref block was sized, on `benches/blocks/ref_ramp.sp` at the four
corners with VBG stood in through 200 kOhm.
- A comparator that stopped a current ramp on the filter MIM, then a switch across the filter
  resistor: the residual settled through VBG's 200 kOhm with a 10 us time constant. Replaced by
  a follower that slews REF at a current set by the reference over Rss.
- A plain five-transistor follower moved its offset by 1.5 mV per volt of VIN. Cascodes with
  their own bias fixed it.
- The follower turned off while still on REF kicked it by 0.9 mV, and the switch across the
  filter resistor, with its well at REFU, dipped REFU by 3.6 mV. Separate drive and sense
  switches now open before the follower turns off, and there is no switch across the resistor:
  the resistor is out of REF's path until the hand-over.
- The follower left running after the hand-over drove RAMP to the rail and forward-biased the
  drive switch's well (REFU up 0.6 V, REF up 1.6 mV). RAMP and SENSE are clamped, and the
  follower turns off right after the switches open.
- The converter and follower started at RUN kicked REFU by +93 and -160 mV through 200 kOhm.
  They now start at enable, with one tail unit on while waiting for RUN.
- Trapezoidal integration at 100 ns steps showed a false trip, so the ref block benches use
  gear at 20 ns.

## F21. Forty-three separate operating points made the trim bench too slow

- Seen: the first trim engine, one ngspice run a seed with an `op` at each code and check,
  took 26 s a seed at tt; each op needed 300 to 15,000 iterations in gmin stepping.
- Cause: every op started from the devices' default voltages. In the kit's HSPICE mode a DC
  sweep also starts each point afresh.
- Fix: a start-up transient first, whose end state is every op's nodeset, an idle XSPICE
  inverter so that each DC sweep point starts from the last, and itl2 = 50 in that run.

## F22. Trapezoidal integration flipped the select latch at the hand-over

- Seen: `signoff sim signoff/azocorereg.toml trim --corner tt`, 2 of 40 seeds: with REFSEL low
  and the regulator running, SEL jumped from 0 to 1.24 V and REFU fell from 1.198 V to 0.29 V
  within one 20 ns step at the soft start's hand-over edge, and the latch then held the VREF side.
- Cause: numerical. The same start-up with `method=gear` kept SEL at 0 V and REFU above 1.197 V.
  Trapezoidal integration rings at the hand-over's sharp edges, as the ref block's own benches
  had already shown with a false trip at 100 ns steps.
- Fix: every sign-off run uses gear (`[spice] options` in signoff/azocorereg.toml).

## F23. The bandgap's first cuts

These were met while the bandgap was sized, on `benches/blocks/bandgap_*.sp` at the four
corners.
- The bases on a tap of the trim divider: base current through the upper taps made those steps
  3 to 7 % larger (0.302 % at ff). A separate base divider gave drift that followed the NPN's
  beta, 0.56 % at fs_hot. The bases now sit on VB, which a 6 MOhm resistor (R3) lifts to 1.26 V
  at zero TC, so every tap lies below VB.
- A Miller capacitor alone gave 27 to 32 dB from VIN to VBG, because C2 must follow VIN with
  about 1 uS of gain to drive it. A capacitor from VIN to Q2's emitter cost 10 deg of margin. The
  fix is a MIM on the mirror node, which draws the ripple current through the mirror, and a
  larger Miller capacitor.
- A strong pull on C2, or injection into VB while the mirror was off, overshot VB to about
  2.2 V. The bipolars saturated and the core fell to zero current with the start-up flag set.
  The kick now pulls the mirror node first and C2 only once the mirror conducts.
- Nodes charged by copies of the core current rose during a fast VIN ramp from nA of
  displacement current and read the core as alive or ready. Thresholds now come from the kick's
  own reference, with a fast-ramp detector that holds them.
- A 200 um^2 mirror gave 3 sigma VBG of 2.57 % over 40 seeds, against 2.5 %. VBG moves 8.3 mV
  per mV of mirror offset, because the offset enters both dVBE and the emitter-current sum. The
  mirror is now 392 um^2 a side (1.88 %).

## F24. The bandgap stayed dead after an overdriven kick, and under mismatch

- Seen: `signoff sim signoff/azocorereg.toml bandgap --corner fs_hot` (VIN 1 us ramp to 2.3 V,
  85 C): RDYR never rose, VB at 2 mV. The kick had overdriven the core during the ramp (VB to
  1.53 V), the start-up flag Y was set, and the core collapsed over 10 us with Y still set. Later,
  on the trim bench at tt, seed 31 started with the core dead and the kick running.
- Cause: Y was a one-shot held by its capacitor, so nothing re-armed the kick once the core
  stopped. In the second case the detector A, which lets the kick pull C2, compared half the
  mirror current against an eighth of the kick reference, while the kick itself put exactly an
  eighth through that copy, so the sample's mismatch held A low.
- Fix: a standing sink of about 80 nA on Y from its own reference (about 0.2 uA from VIN), which
  a running core's copy outdrives, so Y falls and the kick runs again whenever the core stops;
  A's sink is a sixteenth of the reference. RDYR's delay capacitor went from 16 to 12 um square,
  because VBG need only be settled by the soft start's end, so the ready time on a 1 us ramp is
  at most 19.2 us (fs_hot). The supply current rose by 0.27 uA at tt.

## F25. The trim bench's start-up and code sweep left the running state

- Seen: `signoff sim signoff/azocorereg.toml trim` at the four corners. The start-up transient
  drove 5 mA from an ideal sink from t = 0, so VOUT sat near -30 V until the regulator came up.
  Later, with a resistive start-up, 11 of 120 runs failed in the dc sweep of the code (c4, c7,
  -16) or in the walk of VIN to 2.3 V, with the select latch on the VREF side or VOUT at -27 V,
  while a transient of the same seed at that code or VIN ran normally.
- Cause: a sweep point that Newton missed restarted from scratch and found another DC solution:
  SEL high with the bandgap off and REFOK high is self-consistent while RUN holds the latch, and
  so is the regulator off with an ideal sink at VOUT. A bit path made continuous between codes
  was tried and was worse (the trim inverters and the tap tree between states), and an op for
  every code took 52 s a seed. Nodesets at code 0 on the trim inverters and the tap tree also
  sent the op at code -16 to the VREF side.
- Fix: the start-up has a 360 Ohm load; the code is swept, and a code whose point is not running
  is solved again as an op from the start-up's nodesets, less the nodes that the code drives;
  VIN walks in 25 mV steps. The VREF-side state is kept in the circuit on purpose, because it is
  what a REFSEL change while enabled must leave until the next enable.

## F26. The whole run: a skipped soft start, a mismatch sample off, and leakage while disabled

- Seen: `signoff run signoff/azocorereg.toml` on this tree.
  1. modes at ss_cold with a 10 ms VIN ramp ended 32 mV low with no ready time: at RUN's rise
     (VIN 2.10 V) the soft start's trip and hand-over latches were already set, so REF skipped
     its ramp and crept up through the filter's 190 us time constant.
  2. mismatch sample 34 read VOUT at 0.22 V, so output_error read -789 to +710 mV and the
     pair fault could not be judged.
  3. VIN current with EN low read 177 nA at tt, against about 1 nA before.
- Cause: 1. the trip latch was set by the comparator's output KO and cleared only while KO read
  "not reached", and at 2.1 V and -40 C the comparator is not yet working. 2. the bench starts
  its transient from an operating point, which the new latches can leave off (as F19).
  3. the bandgap's re-arm reference (F24) ran from VIN whatever ENB.
- Fix: 2. the mismatch deck includes benches/running.inc; every sample runs and output_error
  reads -3.61 to +4.10 mV. 3. a PMOS on ENB cuts the reference; 1.0 to 7.7 nA over the corners.
- Not mended: 1. one attempt made RUN low clear TRIP whatever KO reads (an and-or-invert stage).
  The ss_cold 10 ms case then was ready at once, but on the next whole run TRIP still set at
  RUN's rise at fs_hot with a 3 ms ramp (KO already reads "reached" there at 2.1 V and 85 C,
  with REF at 0 V), and the window bench's operating point at tt and 3.6 V landed off (VOUT
  0.32 V). The stage was withdrawn. The fix that remains is in the comparator: its output must
  not be trusted until it works, for example by arming the trip only after the ramp has moved
  REF by a set fraction of REFU.
- Later runs: the whole run of `.ci/run` on 1207b37, and a rerun of the ss_cold 10 ms case alone
  with TRIP, RUN and REF saved, found TRIP low at RUN's rise (VIN 2.10 V), the ramp run and VOUT
  0.74 mV from 1.8 V at the end, so rows modes_ramp_ready and modes_ramp_end left
  signoff/pending. Which change between the two runs moved it is not isolated; the comparator
  fix above still stands as the way to make the trip latch's state at RUN's rise certain.
- Also seen and not mended: PSRR at 10 kHz is about 0.2 dB lower at every corner (37.0 dB at
  fs_hot against 37.2 dB), because REF is now the filter's node. The filter switch's well moved
  from VIN to REFU changed nothing, and was put back.

## F27. Two trim seeds end their start-up with the select latch on the VREF side

- Seen: the whole run in CI's clean clone (`signoff run signoff/azocorereg.toml`), trim bench:
  ff_hot sample 39 and fs_hot sample 9 (and in a second run also tt 1, ss_cold 21, and fs_hot 27
  in its VIN walk) ended the start-up transient with SEL at VIN while REFSEL
  was low, and RDYR low (the bandgap off), with gear integration; `make plots` also met it once at
  tt. The other 158 seeds trim as the datasheet says.
- Cause: not isolated. The select latch is a minimum-size static latch whose output SEL drives
  the selector's 10 um PMOS gates and their well switches directly, and the soft start's
  hand-over kicks REFU by tens of millivolts through those devices, so a kick can reach the
  latch's state node. F22's trapezoidal ringing was one such kick.
- Fix: none yet. Buffering SEL from the switch gates, so that the latch's own nodes see only
  inverter gates, is the next step; the trim rows stand in signoff/pending with this figure.
