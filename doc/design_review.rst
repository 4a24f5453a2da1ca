Design review findings
======================

The plan was reviewed before the first circuit (DR1 to DR8, and S1 from a second reading of the
plan) and after the first cut, on the landed regulator and the plan's second phase (DR9 to
DR18). The enable block's VIN-good input, which gave enable a VREF port that the plan did not
have, was reviewed on its own, with runs of the regulator (E1, E2), and so was a PG slew boost
proposed for E1 (B1 to B4), which was then removed. The plan's fourth phase, the on-chip
reference with its soft start and a latched selector, was reviewed before any of it was
designed (R1 to R5); R3 concerns the READY output, which is not built yet, and is listed in
``signoff/pending``. Faults met while the reference was built and run (S2 to S5) were added
after. Each row gives the failing
case as found, its severity, the fix or the reason for none, and the test or run that now
covers it. A run named ``signoff sim ... BENCH`` is
``signoff sim signoff/azocorereg.toml BENCH --corner C``; figures are from the extracted ea and
divider unless a row says schematic.

Severity: *high* breaks a limit of the specification at a corner; *medium* leaves under 3 deg or
1 dB of margin, or leaves a fault unseen; *low* is a gap in what is measured.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Loop window closed: PSRR 34.4 to 35.1 dB at ss_cold, PM 30 to 38 deg at ff_hot and
       0.1 mA, by hand
     - high
     - Miller Cc in series with a res_high_po Rz, so the zero tracks UGF over R and C
       (``spice/cc.spice``)
     - rows phase_margin and psrr at every corner; stability prints UGF beside PM
   * - DR2
     - FB pole at 5 to 7 MHz and mirror pole near 8 MHz, 2.5 to 3.5 deg more at every corner
     - medium
     - L3 chosen by ``.noise`` (5 um, mirror pole 21 MHz); the FB pole flattened by the
       divider's speed-up MIM (DR11)
     - ``benches/blocks/ea_noise_l3.sp``; stability
   * - DR3
     - Tail node at 0.2 to 0.26 V at ss_cold, tail in triode
     - high
     - tail units in weak inversion (VDS,sat 66 mV at ss_cold)
     - row tail_headroom (at least 150 mV, every corner and VIN); ``benches/blocks/ea_op.sp``;
       dropout with the bias current at the crossing (row bias_dropout)
   * - DR4
     - A hand-built copy of the top for Tian's probe hides the top's compensation line
     - medium
     - stability is a command bench that splits FB in ``spice/azocorereg.spice`` by name
     - ``tests/test_loopgain.py``; fault ``cc_to_vss.patch`` fails phase_margin
   * - DR5
     - Dropout passes a stuck-on pass device and voids itself under an ideal sink
     - high
     - 176 Ohm load, VIN 2.3 to 1.5 V at the pin, VOUT checked at 2.3 V, first fall to 98 %
     - ``tests/test_dropout.py``; row dropout
   * - DR6
     - ``@m[...]`` probes fail on an extracted netlist; a K/f fit reads 1/f power 26 % low
     - high
     - sizes from the schematic, the tail current in the ea's VSS lead, gm from gm/ID sweeps,
       white + K/f^alpha fit (alpha 0.890 against the kit's EF of 0.89)
     - ``tests/test_model.py`` (fit on f^-0.89); the model bench on the extracted ea and
       divider at every corner, rows noise, model_agreement (within 0.07 %) and
       model_flicker_exponent
   * - DR7
     - A dead bias or the disabled state passes unjudged
     - high
     - start-up gated by ENB; bias current and VOUT printed beside every operating point
     - rows bias_*, vout_*, disabled_*, supply_after_start at every corner
   * - DR8
     - EN tied to VIN on a fast ramp lets VOUT ride toward VIN
     - high
     - the hold keeps PG at VIN until EN, the bias and VIN are up
     - modes benches (``benches/modes*.sp``) at every corner: VIN ramps of 1 us to 10 ms with
       EN tied to VIN, rows modes_ramp_peak (at most 1869 mV, ff_hot, 7 us) and
       modes_ramp_ready
   * - S1
     - Two unity-gain crossings at 10 mA: which margin counts was not said
     - medium
     - the least margin over every crossing from 1 Hz to 1 GHz; the bench fails when the
       gain is above 1 at 1 GHz
     - ``tests/test_loopgain.py``; stability prints n_cross (one at every corner and load)
   * - DR9
     - VIN 2.3 to 3.6 V in 1 us at 10 mA takes VOUT to 2.40 V (ss_cold, schematic)
     - high
     - none: the 10 us edges hold 1.8 V +- 10 % (1770 to 1829 mV at 5 mA); a PG pull-up boost
       was tried and removed (B1, B2), and a tail boost is later work
     - ``benches/line.sp`` at every corner, rows line_10u_high and line_10u_low; the 1 us
       edges (976 to 2285 mV) and a 0.3 V sag in 1 us (-43 to -67 mV) printed and stated in
       the datasheet
   * - DR10
     - A 50 ns EN low empties VOUT for 5.7 to 8.9 us
     - high
     - EN deglitch: an RC of poly and MIM into a Schmitt inverter in ``spice/enable.spice``
     - ``benches/modes_en.sp`` and ``modes_toggle.sp`` at every corner: 50 and 200 ns lows move
       VOUT by under 30 uV (row modes_glitch), a 5 us low turns the regulator off (modes_en_off)
       and it is ready again within 25 us
   * - DR11
     - PM 47.9 deg at ff_hot, 0.1 mA (46.1 deg at 440 pF), before extraction
     - medium
     - speed-up MIM of 1.25 pF across Rtop; wire loads of the runs between blocks in the top
     - stability at 400 pF (row phase_margin) and at 360 and 440 pF (row
       phase_margin_cload), every corner, extracted core: least 50.5 and 48.6 deg (ff_hot,
       0.1 mA)
   * - DR12
     - PSRR least at 85 C and 2.3 V with high R and C (36.1 dB fs, schematic)
     - medium
     - the crossing fs, 2.3 V, 85 C, high R and C is a fourth corner of the project's own
       configuration
     - ``make crossings`` (README table); every row at fs_hot, where PSRR reads 37.2 dB
   * - DR13
     - 0.1 to 10 mA with 100 ns edges: -371 to -428 mV
     - medium
     - none in the circuit: the specification's step has 10 us edges
     - ``benches/load_step.sp`` prints 0.1 to 10 mA with 1 us edges (-154 / +148 mV at most)
       and 100 ns edges (-464 / +280 mV at most, fs_hot); the datasheet states them
   * - DR14
     - A pair fault patching only ``spice/ea.spice`` is lost once the ea is drawn
     - medium
     - ``pair_min_area.patch`` patches ``layout/core.py`` and ``spice/ea.spice`` and rebuilds
       with ``make gds``
     - the fault in ``signoff run`` fails output_error (-40 to +53 mV); the model's copy moves
       model_output_error to 62 to 65 mV at three corners, and stands in ``signoff/pending``
       since its ss_cold run crashed on F27
   * - DR15
     - EN tied to VIN, a 20 us ramp to 3.6 V peaks near 2.0 V at ff_hot
     - high
     - a VIN-good input to the hold (rising 1.95 to 2.25 V, falling near 1.7 V)
     - modes bench ramps of 1 us to 10 ms at every corner, row modes_peak
   * - DR16
     - Offset attempts spend phase margin (1.5x pair area, -2.7 deg)
     - medium
     - each attempt budgeted at ff_hot, 0.1 mA, 440 pF first
     - ``doc/failures.md`` F10 to F12 (the attempts, each with its margin at 440 pF); stability
       at 440 pF, row phase_margin_cload
   * - DR17
     - Ready timed from EN fails every slow ramp with EN tied to VIN
     - medium
     - on ramps, ready is timed from VIN reaching 2.3 V
     - modes bench row modes_ready
   * - DR18
     - A crossing kept as a corner costs CI a third more
     - low
     - one crossing kept (fs_hot); the others stay recorded by ``make crossings``
     - ``.ci/run`` prints its time; README records it
   * - E1
     - EN tied to VIN, VIN dips to 1.70 V (above the 1.68 V take-back) and returns in 10 us:
       VOUT peaks at 1952 mV (tt) to 1985 mV (ff_hot), PG wound to its floor in dropout
     - medium
     - none: the take-back cannot rise above the dropout crossing (1.83 V at ss_cold, 10 mA),
       and three PG pull-up boosts either missed or, reviewed with runs, undershot to
       1624 mV and oscillated on 1 us VIN edges (``doc/failures.md``, F16); a symmetric tail
       boost inside the loop is the fix that remains
     - ``benches/modes_brownout.sp`` at vlo = 1.7, row modes_dip_peak, listed in
       ``signoff/pending``
   * - E2
     - With both comparators' VREF inputs tied low the modes rows still passed but for one
       case by 4 mV: nothing on the regulator read the thresholds
     - low
     - a slow VIN fall and rise on the whole regulator prints where the hold lets go and takes
       PG back
     - ``benches/modes_vgood.sp``, rows vgood_release (1950 to 2250 mV) and vgood_takeback
       (1600 to 1800 mV) at every corner
   * - B1
     - The boost lifted PG almost to VIN outside the Miller loop: after the 1875 mV dip peak
       VOUT fell to 1624 mV (tt, extracted), and a 10 to 0.1 mA release with 1 us edges fell
       to 1636 mV (ff_hot, 3.6 V), against 1800 and 1761 mV without it
     - high
     - the boost was removed (``doc/failures.md``, F16)
     - E1 stays listed; modes_brownout and load_step run without it
   * - B2
     - VIN 2.3 to 3.6 V in 1 us at 5 mA: the boost and the pass device oscillated at about
       10 MHz, VOUT 1485 to 2105 mV at tt
     - high
     - the boost was removed
     - line bench, 1 us edges printed at every corner
   * - B3
     - The boost's current limit spread from 29 uA (ss_cold, 1.9 V) to 95 uA (ff_hot, 3.6 V)
     - low
     - the boost was removed
     - none needed
   * - B4
     - Nothing read an undershoot that follows a peak before VIN reaches 2.3 V
     - low
     - none: without the boost the dip's least VOUT after its peak is 1800 mV at tt and
       1772 mV at ff_hot, and after VIN reaches 2.3 V the ready time counts any exit from the
       window
     - modes rows modes_brownout_ready and modes_ramp_ready
   * - R1
     - A 1 kHz filter on REF leaves it at 0.14 V when the ramp ends, so VOUT takes about 650 us
       to settle and VIN-good against the filtered REF reads any VIN as good; a REFSEL change
       while enabled drops REF through the filter
     - high
     - the filter resistor is out of REF's path until the hand-over (the soft start drives REF
       directly); VIN-good compares against REFU, before the filter; the VIN-good latch sets only
       with REFOK; REFSEL is latched, transparent until RUN
     - rows ref_ramp (at most 25 us), ref_settled (at most 0.5 mV from the soft start's end),
       startup_bandgap and function_bandgap on the enable bench at every corner
   * - R2
     - A MOS amplifier of the ea's size times a gain of 10 puts 32 uV of 1/f noise at REF; 37.2
       dB from VIN to VOUT and 46.5 dB from VIN to REF add to 34.6 dB
     - high
     - a Brokaw cell on the kit's NPN, whose gm R divides the mirror's noise; a 51 pF MIM filter;
       a MIM on the mirror node for VIN rejection
     - rows ref_noise_bandgap (at most 30 uV at REF, model's block run) and psrr_bandgap (at
       least 35 dB) at every corner; ``benches/blocks/bandgap_psrr.sp`` and ``bandgap_noise.sp``
   * - R4
     - A PTAT trim cancels a flat error at 27 C only and leaves 0.22 of it at -40 C, and codes
       of 0.2 % span -3.2 / +3.0 %
     - high
     - the code picks a tap of an equal-unit divider on the cell's output at a gate, a ratio
       flat in temperature, in steps of 0.287 %, spanning -4.6 / +4.3 %
     - trim bench, 40 seeds at every corner: rows trim_error, trim_code and trim_monotonic
   * - R5
     - Iq with an 8 uA bandgap is 29.8 of 30 uA; 1920 separate trim runs take 29 minutes; a ramp
       current from the constant-gm bias stretches to 32 us at ss_cold
     - medium
     - the bandgap draws about 4 uA; one ngspice run a seed and corner, a dc sweep of the code
       with an op only where a point strays; the ramp current is REFU over a 1.8 MOhm poly
       resistor
     - rows quiescent_bandgap (at most 30 uA, tt), bandgap_current (at most 6 uA) and ref_ramp;
       the trim bench's time in the README
   * - S2
     - With EN tied to VIN the select latch held what it powered up in, the bandgap side with
       REFSEL high, and VOUT hid it
     - high
     - the latch is transparent while RUN is low (``doc/failures.md``, F18)
     - row bandgap_off on the iq bench (EN tied to VIN) at every corner; rows select_psrr and
       select_psrr_bandgap
   * - S3
     - On a 1 us VIN ramp at fs_hot the bandgap's kick overdrove the core, which then
       collapsed with the start-up flag set; a mismatch sample never started
     - high
     - a start-up that re-arms, and a detector threshold with a margin of two (F24)
     - rows bandgap_ready and bandgap_vbg at every corner; the trim bench's start-up of 160
       seeds
   * - S4
     - A DC solution keeps the select latch on the VREF side with REFSEL low, which is what a
       REFSEL change while enabled must leave; operating points and sweep points can land there
     - medium
     - kept in the circuit; benches that start from an operating point take the running state
       from nodesets or a start-up transient, and print the selector's state (F19, F25)
     - rows select_psrr_bandgap, and the trim bench's check of every latch at every point
   * - S5
     - Datasheet stated release and take-back for REFSEL high only, trim changes acting at once,
       and no VREF timing
     - low
     - wording corrected in datasheet and README
     - none; no bench ramps VIN slowly with REFSEL low
