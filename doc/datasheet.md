# azocorereg datasheet

azocorereg is a capless low-dropout regulator for SKY130 (sky130A, g5v0d10v5 devices only). It
turns a 2.3 to 3.6 V battery rail into the 1.8 V, 0.1 to 10 mA supply of a microcontroller core
whose own 400 pF of on-chip decoupling is its only load capacitance. The error amplifier (ea) and
the feedback divider are drawn and extracted; the other blocks are schematic. Its main figure is
the untrimmed output accuracy under mismatch, ±4.4 mV at 3 sigma.

The loop is plain. The divider returns FB = 2/3 VOUT to an NMOS-input ea with a PMOS mirror
load, whose output PG drives a PMOS common-source pass device. Miller compensation (a MIM Cc in
series with a poly nulling resistor Rz) runs from PG to VOUT. A constant-gm beta multiplier
biases the ea, and an enable block holds PG at VIN until EN is high, the bias is up and VIN is
good.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | battery rail, 2.3 to 3.6 V |
| VSS | ground | |
| EN | input | enable, a VIN-domain level, active high, deglitched |
| VREF | input | 1.2 V reference, fed through 10 kOhm; at 1.2 V before VIN rises (EN tied to VIN) or before EN rises |
| REFSEL | input | reference select, a VIN-domain level: high selects VREF and turns the bandgap off, low selects the bandgap |
| T0 to T4 | input | trim code, two's complement with T4 the sign bit, VIN-domain static levels; all low is the untrimmed nominal |
| VOUT | output | 1.8 V to the core and its 400 pF |

REFSEL is held from the wake-up on (the moment the pass device's hold lets go), so a change
while the regulator is enabled takes effect at the next enable. The trim pins are static: a
code change while enabled moves VOUT by the code difference in steps of about 5 mV, through the
REF filter's 190 us time constant.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 2.3 | 3.0 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| Load current | 0.1 | | 10 | mA |
| Load capacitance (on-chip, no external capacitor) | 360 | 400 | 440 | pF |
| VREF (source resistance 10 kOhm), REFSEL high; at 1.2 V before VIN rises (EN tied to VIN) or before EN rises | | 1.2 | | V |
| Trim code, REFSEL low | -16 | 0 | +15 | |
| EN low, falling trip | 0.28 VIN | | 0.34 VIN | |
| EN high, rising trip | 0.62 VIN | | 0.67 VIN | |
| VIN ramp with EN tied to VIN | 1 us | | 10 ms | to full VIN |

EN lows shorter than about 0.9 us are ignored. The 0.1 mA minimum load is the core's always-on
logic; every figure below is taken with it or more.

## Blocks

| Block | File | Contents |
|---|---|---|
| azocorereg | `spice/azocorereg.spice` | the top, instances and the estimated wire loads of FB, PG, REF, REFU and VBG |
| enable | `spice/enable.spice` | EN deglitch (1 MOhm, 1 pF, Schmitt trigger), bias-ready detector, VIN-good latch against REFU, set only with REFOK, PMOS hold of PG, whose release is RUN |
| bandgap | `spice/bandgap.spice` | Brokaw cell on the kit's NPN, 1 + 8 units, PMOS collector mirror, re-arming start-up, ready output RDYR, 366-unit trim divider and a 62-switch PMOS tap tree (the tree written by `tools/bandgap_trim.py`) |
| ref | `spice/ref.spice` | REFSEL latch, switch selector (REFU), soft start (a follower slewed at REFU/1.8 MOhm into the filter MIM), hand-over and a 3.7 MOhm, 51 pF filter to REF |
| bias | `spice/bias.spice` | beta multiplier (K = 4, res_high_po R, weak inversion) with start-up and disable |
| ea | `spice/ea.spice` | pair 4 + 4 units of 35 x 3.5 um, mirror 4 + 4 of 12 x 5 um, tail 6 units (drawn) |
| pass | `spice/pass.spice` | PMOS, 60 fingers of 50 x 0.5 um |
| cc | `spice/cc.spice` | Cc 10.9 pF (six 30 x 30 um MIM units) in series with Rz 14.6 kOhm |
| divider | `spice/divider.spice` | twelve 25 kOhm res_high_po units, 4 over 8, and a 1.25 pF speed-up MIM across the top (drawn) |

The IP has no logic. The enable block's latch and gates are transistor level and are judged by
the regulator's benches.

## Results by corner

Every figure in this section is from `make signoff` in the last clean-clone `.ci/run`, on 1207b37,
whose circuits and benches are this tree's (`signoff run signoff/azocorereg.toml`, run folders in
build/signoff/azocorereg/spec/), with the ea and divider
extracted (Magic, C only) and the other blocks schematic, unless a row says model. REFSEL is tied
to VIN and the trim pins to VSS, so the reference is the bench's 1.2 V through 10 kOhm. The corners
are tt (3.0 V, 27 C), ss_cold (ss, 2.3 V, -40 C, high R and C), ff_hot (ff, 3.6 V, 85 C, low R and
C) and fs_hot (fs, 2.3 V, 85 C, high R and C), where PSRR is least.

| Parameter | Limit | tt | ss_cold | ff_hot | fs_hot | Bench |
|---|---|---|---|---|---|---|
| Output error at 5 mA, mean ± 3 sigma, 40 seeds | ±24 mV | -3.84 to +4.18 mV | | | | mismatch |
| Offset of the ea, mean ± 3 sigma, 40 seeds | ±3 mV | -2.34 to +2.56 mV | | | | mismatch |
| Worst \|VOUT - 1.8 V\|, 0.1 to 10 mA, VIN 2.3 to 3.6 V | 30 mV | 1.05 mV | 0.70 mV | 1.45 mV | 1.39 mV | window |
| Dropout at 10 mA | 250 mV | | 69.1 mV | | | dropout |
| Phase margin at 0.1 / 1 / 10 mA | 45 deg | 63.4 / 111.4 / 126.9 | 76.3 / 119.9 / 129.2 | 51.7 / 101.8 / 121.8 | 69.1 / 117.0 / 129.1 | stability |
| Phase margin at 0.1 mA, 360 / 440 pF | 45 deg | 65.9 / 61.1 | 78.9 / 73.9 | 54.0 / 49.7 | 71.7 / 66.8 | stability |
| Unity-gain frequency at 0.1 / 10 mA | | 782 kHz / 1.62 MHz | 786 kHz / 1.29 MHz | 799 kHz / 1.85 MHz | 634 kHz / 1.17 MHz | stability |
| Least gain margin | | 11.0 dB | 11.3 dB | 11.7 dB | 12.0 dB | stability |
| PSRR at 10 kHz, 5 mA | 35 dB | 39.6 dB | 37.7 dB | 41.3 dB | 37.0 dB | psrr |
| Undershoot, 0.5 to 5 mA in 10 us | 250 mV | 7.2 mV | 7.0 mV | 7.2 mV | 9.9 mV | load_step |
| Quiescent current at 0.1 mA | 60 uA | 21.8 uA | | | | iq |
| VOUT - 1.8 V at 5 mA after EN | ±30 mV | +0.26 mV | +0.03 mV | +0.43 mV | +0.34 mV | enable |
| Start-up, EN to VOUT within ±30 mV | 200 us | 18.0 us | 24.4 us | 14.1 us | 24.0 us | enable |
| VIN current with EN low | 1 uA | 1.0 to 7.7 nA over the corners | | | | enable |
| Output noise, 10 Hz to 100 kHz (model) | 100 uV | 24.4 uV | 21.6 uV | 26.4 uV | 27.6 uV | model |
| Model against the regulator's .noise | ±20 % | -0.43 % | -0.36 % | -0.51 % | -0.38 % | model |

The limits of quiescent current and dropout apply at tt and ss_cold alone. PSRR at 10 kHz is
about 0.2 dB lower at every corner than with VREF on the ea's gate (37.2 dB at fs_hot before):
REF is now the filter's node, whose impedance at 10 kHz is some 300 kOhm instead of the pin's
10 kOhm, so ripple coupled through the input pair's gate capacitance moves it slightly. Start-up
now includes the soft start (12 to 19 us). The VIN current with EN low is leakage, 1.0 to 7.7 nA
with the bandgap's re-arm reference cut by ENB (a whole run before that cut put 177 nA at tt).
Each loop crosses unity gain once at every corner, load and load capacitance, and the
sensitivity peak is at most 4.4 dB. The gain margins are the least
over the three loads and the three load capacitances.

![loop gain and phase at 0.1 and 10 mA, tt](plots/loop_gain.png)

![PSRR against frequency at 5 mA, tt](plots/psrr.png)

![VOUT against load at VIN 2.3, 3.0 and 3.6 V, tt](plots/load_regulation.png)

The curves are made by `make plots` (`tools/plots.py`), each from its sign-off bench at tt with
the ea and divider extracted, and are committed with their generator.

## On-chip reference

With REFSEL low the regulator takes its reference from its own bandgap. The bandgap is a Brokaw
cell on the kit's NPN (`sky130_fd_pr__npn_05v5_W1p00L1p00`, one unit against eight), with a PMOS
collector mirror of 392 um^2 a side and a PMOS output stage that drives the bases at VB. A
6 MOhm resistor from VB to the common emitter lifts VB to 1.26 V at zero TC, and a divider of
366 equal poly units from VB to VSS carries no other current, so its taps are exact fractions of
VB. The trim code picks one of 32 taps, four units apart, through a binary tree of PMOS
switches that ends at a gate, so the trim scales the whole output by a ratio flat in
temperature and no switch carries DC current. Code 0 is VBG = 1.2 V; a step is 0.287 % and the
range is -4.6 to +4.3 %. The bandgap's start-up kicks the mirror first and C2 only once the
mirror conducts, and re-arms whenever the core stops. RDYR rises about 6 us after the core has
settled with headroom. At 85 C on slow VIN ramps it also rises at a low VIN, before the core
regulates.

The ref block selects REFU from VREF or VBG through switches whose PMOS wells follow REFU. The
selection is latched from the wake-up on. When the hold lets go (RUN), a follower slews REF from
zero at a current of eight times REFU over 1.8 MOhm into the filter's 51 pF, so the ramp time is
set by a poly resistor and a MIM, not by the bias. A comparator stops the ramp about 15 mV short
of REFU, the follower closes the last millivolts, and the hand-over then connects REFU to REF
through the 3.7 MOhm filter resistor and turns the follower off. In the settled state only
switches and passives lie between the selected reference and REF. The VIN-good comparators read
REFU, and the VIN-good latch sets only once the bias is up and REFOK (REFSEL or RDYR) is high.

The figures are from the same `make signoff` run, schematic for the bandgap and the ref block,
with the ea and divider extracted, except the rows with 40 seeds. Those come from the trim
bench, one ngspice run a seed and corner, in an earlier whole run in which every seed started.
In three CI runs 2, 5 and 5 seeds of 160 (ff_hot 39 and fs_hot 9 in all three) ended their
start-up with the select latch on the VREF side (`doc/failures.md`, F27), which leaves the trim
rows unmeasured, so they stand in `signoff/pending`.

| Parameter | Limit | tt | ss_cold | ff_hot | fs_hot | Bench |
|---|---|---|---|---|---|---|
| VBG, code 0 | 1178 to 1222 mV | 1200.2 mV | 1201.2 mV | 1195.2 mV | 1200.3 mV | bandgap |
| RDYR after VIN reaches 2.0 V, 1 us ramp | 20 us | 7.0 us | 11.9 us | 5.0 us | 13.5 us | bandgap |
| Bandgap supply current | 6 uA | 4.07 uA | 3.12 uA | 5.20 uA | 3.79 uA | bandgap |
| Soft start, RUN to REF within 1 % (VREF / bandgap) | 25 us | 14.7 / 14.2 us | 17.5 / 18.8 us | 11.9 / 11.7 us | 19.4 / 19.4 us | enable |
| Largest REF move after the soft start (VREF / bandgap) | 0.5 mV | 0.06 / 0.03 mV | 0.08 / 0.03 mV | 0.11 / 0.20 mV | 0.02 / 0.04 mV | enable |
| VOUT - 1.8 V after EN, bandgap, untrimmed | ±30 mV | +0.53 mV | +1.79 mV | -6.78 mV | +0.78 mV | enable |
| Start-up from EN, bandgap | 200 us | 28.1 us | 51.2 us | 19.5 us | 40.0 us | enable |
| PSRR at 10 kHz, bandgap | 35 dB | 39.4 dB | 37.6 dB | 41.1 dB | 36.9 dB | psrr |
| Quiescent current at 0.1 mA, bandgap | 30 uA | 25.9 uA | | | | iq |
| Trimmed \|VOUT - 1.8 V\|, -40 and 85 C, 2.3 and 3.6 V, 40 seeds | 18 mV | 6.10 mV | 6.60 mV | 6.49 mV | 5.85 mV | trim |
| Untrimmed VOUT - 1.8 V, mean ± 3 sigma, 40 seeds (printed) | ±45 mV | -35.1 to +33.3 mV | -31.7 to +37.6 mV | -38.5 to +29.1 mV | -33.1 to +36.8 mV | trim |
| Chosen codes, 40 seeds | -15 to +14 | -4 to +5 | -5 to +4 | -3 to +6 | -5 to +5 | trim |
| Least VOUT step between codes, 40 seeds | > 0 | 4.91 mV | 4.92 mV | 4.89 mV | 4.91 mV | trim |
| Noise at REF, 10 Hz to 100 kHz (model's block run) | 30 uV | 20.8 uV | 17.3 uV | 24.9 uV | 20.8 uV | model |
| Output noise, bandgap (model) | | 37.4 uV | 31.9 uV | 43.0 uV | 39.3 uV | model |
| Model against .noise, bandgap | ±20 % | -0.52 % | -0.37 % | -0.59 % | -0.47 % | model |

The search finds the code nearest 1.8 V at 27 C, 3.0 V and 5 mA, and the error is then the
largest over that point, -40 and 85 C at 3.0 V, and 2.3 and 3.6 V at 27 C. It is at most 6.6 mV
at any corner, within half a step, the bandgap's drift of at most 0.21 % over temperature
(bandgap_temp block bench) and the line. The bandgap alone spreads 7.54 mV sigma at VBG over 40
seeds at tt (`benches/blocks/bandgap_mc.sp`), nearly all of it the collector mirror's offset,
which moves VBG by 8.3 mV per mV.

The curve of trimmed VOUT against temperature (`make plots`, curve trim) is not in this datasheet:
its run at tt met the select-latch fault of `doc/failures.md` F27 in one seed, and the script
draws nothing when a run fails.

The model adds the reference as its own terms. Its noise S_ref is a block run of the reference
path (bias, bandgap at code 0 and the ref block settled, into the ea's REF gates) with either
reference selected. Its spread is

    sigma(VBG) = |dVBG/dI_C2| gm2 A_p sqrt(1/(W1 L1) + 1/(W2 L2))

with dVBG/dI_C2 from a current injected into the bandgap's C2 at its settled point, gm2 from a
gate sweep of the mirror unit at its measured VSG, and the mirror's sizes read from
`spice/bandgap.spice`. The untrimmed output sigma with the bandgap is then the ea's and
divider's together with VOUT/VBG times sigma(VBG).

| Model figure, bandgap selected | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| sigma(VBG) | 7.01 mV | 6.73 mV | 7.05 mV | 7.43 mV |
| Untrimmed output sigma, model | 10.6 mV | 10.2 mV | 10.7 mV | 11.2 mV |
| Untrimmed output sigma, transistors, 40 seeds (earlier whole run) | 11.3 mV | 11.4 mV | 11.1 mV | 11.5 mV |

The select latch has a DC solution on the VREF side while REFSEL is low, because that is the
state a REFSEL change while enabled must keep until the next enable. Benches that start from an
operating point therefore take the running state from nodesets (`benches/running.inc`) or from a
start-up transient, and print the selector's state beside their figures.

## Start-up and modes

With EN tied to VIN or driven on its own, the enable block keeps the pass device off until EN
has been high for about 1 us, the bias unit carries current and VIN has passed 2.12 to 2.14 V.
With REFSEL low at 85 C, on slow VIN ramps, RDYR rises before the bandgap regulates, so the hold
lets go, and takes PG back, well below that level before the start. It takes PG back when VIN
falls under 1.64 to 1.66 V with REFSEL high (modes_vgood bench, slow ramps, every corner), and
with REFSEL low at a higher VIN, where the bandgap's RDYR falls. The figures below are from the
same `make signoff` run (extracted ea and divider), each the least margin over its row's cases.

| Case | Limit | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| VOUT peak, VIN ramps of 1 us to 10 ms with EN tied to VIN, 0.1 mA | 1900 mV | 1806 mV | 1802 mV | 1811 mV | 1802 mV |
| Ready after VIN reaches 2.3 V on those ramps | 200 us | 17.0 us | 22.8 us | 13.5 us | 22.9 us |
| VOUT peak, EN lows of 50 ns, 200 ns and 5 us and EN toggling, 5 mA | 1900 mV | 1802 mV | 1802 mV | 1803 mV | 1802 mV |
| VOUT move for 50 and 200 ns EN lows | ±30 mV | 10 uV | 12 uV | 26 uV | 3 uV |
| VOUT peak, VIN dip to 1.4 V and back | 1900 mV | 1802 mV | 1801 mV | 1802 mV | 1802 mV |
| VOUT peak, VIN dip to 1.7 V and back in 10 us | 1900 mV | **1948 mV** | 1895 mV | **1980 mV** | **1930 mV** |

On the 10 ms ramp at ss_cold an earlier whole run skipped the soft start (`doc/failures.md`,
F26). In this run, and in a rerun of that case alone with the ref block's nodes saved, the trip
latch was low when RUN rose at VIN 2.10 V, REF reached REFU about 20 us later, and VOUT ended
0.74 mV from 1.8 V. The cause of the earlier skip is not isolated, and the trip latch's state at
RUN's rise still rests on the end-of-ramp comparator working at that VIN and temperature.

A dip that stops above the take-back (1.7 V) leaves the loop in dropout with PG at its floor.
When VIN comes back in 10 us, PG climbs through Cc on the ea's tail current alone and VOUT
overshoots past 1.9 V at three corners. The row is listed as unmet; a supply that can dip to
between 1.66 and 1.8 V and return within tens of microseconds will see this overshoot.

The soft start sets the last part of the start-up only. While REF is below the input pair's
common-mode floor, about 0.9 V, the ea has no gain and the pass device stays off. Once REF
passes it, VOUT rises to about 1.6 V within 2 us (enable bench, tt) and then follows the ramp to
1.8 V without overshoot (peak 1802 mV). REF reads 0.8 V at time zero in the curve because the
first operating point, with VIN at 0 V, leaves the filter node floating; it is discharged as VIN
rises, long before RUN.

![start-up from EN, tt](plots/startup_en.png)

![start-up on a tied VIN ramp of 20 us and 1 ms, tt](plots/startup_ramp.png)

## Line and load transients

The line bench steps VIN between 2.3 and 3.6 V at 5 mA. With 10 us edges VOUT stays within 1.8 V
± 10 % at every corner, by a wide margin. With 1 us edges it does not, because PG slews through
Cc on the tail current alone, and a 0.3 V sag in 1 us moves VOUT by 43 to 67 mV. VIN slopes up
to 0.13 V/us (the 10 us edges) are safe; a supply that can move faster needs filtering ahead of
VIN.

| Line case, 5 mA | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| 2.3 ↔ 3.6 V, 10 us edges, VOUT highest / lowest (row: 1620 to 1980 mV) | 1823 / 1777 mV | 1827 / 1771 mV | 1820 / 1782 mV | 1829 / 1770 mV |
| 2.3 ↔ 3.6 V, 1 us edges, VOUT highest / lowest | 2087 / 1233 mV | 2285 / 976 mV | 1984 / 1475 mV | 2151 / 1176 mV |
| 2.6 → 2.3 V sag in 1 us and back, largest move | -53 mV | -67 mV | -43 mV | -66 mV |

The line and load figures are from the line and load_step benches of the same whole run (run
folders build/signoff/azocorereg/spec/line/ and load_step/).

The load_step bench runs the specification's step (0.5 to 5 mA, 10 us edges) and then the full
range with fast edges. The fast steps are far outside the loop's bandwidth, so the 400 pF alone
holds VOUT until the loop answers.

| Load case | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| 0.5 ↔ 5 mA, 10 us edges, undershoot / overshoot | 7.2 / 9.3 mV | 7.0 / 9.2 mV | 7.2 / 9.2 mV | 9.9 / 13.2 mV |
| 0.1 ↔ 10 mA, 1 us edges, undershoot / overshoot | 125 / 116 mV | 110 / 113 mV | 137 / 117 mV | 154 / 148 mV |
| 0.1 ↔ 10 mA, 100 ns edges, undershoot / overshoot | 385 / 233 mV | 353 / 226 mV | 402 / 240 mV | 464 / 280 mV |

The plot samples VOUT every 0.2 us, so it misses the fastest peaks that the table gives. A
core whose current can step by 10 mA in 100 ns sees VOUT fall by up to 0.46 V and rise by up
to 0.28 V, outside a 1.8 V ± 10 % tolerance. It needs more local decoupling or a slower current
ramp.

![line steps at 5 mA, tt](plots/line.png)

![load steps, tt](plots/load_step.png)

## Output error and noise

The model (`model/`, numpy and scipy, run by the `model` bench of `signoff/azocorereg.toml`;
its figures below are from the same `make signoff` run) builds the output error and noise from runs of the blocks at each corner, through the sign-off's
header and netlist, so the drawn ea and divider are their extracted layouts. It reads the ea's
sizes from `spice/ea.spice`, the divider's units from `spice/divider.spice` and the Pelgrom
coefficients from the kit's `models_global.spice` (nfet 8.2 mV um, pfet 12 mV um, res_high_po
2.06 % um). gm1 and gm3 come from a gm/ID sweep of one pair unit and one mirror unit at the
tail current measured in the ea's VSS lead. No device probe is used.

    sigma_os^2 = 2 A_n^2 / (n1 W1 L1) + (gm3/gm1)^2 2 A_p^2 / (n3 W3 L3)
    VOUT       = (VREF + vos) / beta,   beta = Rbot / (Rtop + Rbot)
    S_out(f)   = |T / (1 + T)|^2 / |beta|^2 (S_ea + S_ref + S_div)

S_ea is the ea's input-referred density, fitted as Sw + K/f^alpha with alpha free; S_ref is the
noise at REF of the reference path in its settled state (VREF's 10 kOhm, the selector and the
3.7 MOhm, 51 pF filter here, the bandgap in the section on the reference), and S_div the
divider's thermal noise at FB; T is the loop gain
at 5 mA and 400 pF. The band integral treats each interval of the spectrum as a power law, and
a test holds it to the single pole's noise bandwidth of pi/2 f0 (lecture notes "Noise Analysis
and Modeling", section "Noise Bandwidth"). The Monte Carlo draws every unit of the pair, the
mirror and the divider 20000 times with a fixed seed.

| Model figure | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Tail current, gm1, gm3/gm1 | 11.5 uA, 104 uS, 0.58 | 8.0 uA, 94 uS, 0.57 | 15.6 uA, 115 uS, 0.57 | 11.6 uA, 87 uS, 0.63 |
| Offset sigma | 0.82 mV | 0.82 mV | 0.81 mV | 0.86 mV |
| Divider ratio sigma | 0.034 % | 0.034 % | 0.034 % | 0.034 % |
| Output error mean, sigma | +0.24, 1.38 mV | +0.02, 1.37 mV | +0.44, 1.37 mV | +0.31, 1.44 mV |
| \|mean\| + 3 sigma (row model_output_error, 24 mV) | 4.37 mV | 4.14 mV | 4.54 mV | 4.62 mV |
| Yield within ±24 mV | 100 % | 100 % | 100 % | 100 % |
| ea white density, 1/f corner, alpha (kit EF 0.89) | 21 nV/rtHz, 10 kHz, 0.890 | 19 nV/rtHz, 10 kHz, 0.890 | 22 nV/rtHz, 11 kHz, 0.890 | 25 nV/rtHz, 8 kHz, 0.890 |
| Output noise from the ea / the reference path / divider | 13.1 / 13.2 / 15.7 uV | 11.8 / 10.9 / 14.5 uV | 14.0 / 15.4 / 16.2 uV | 15.1 / 13.7 / 18.6 uV |
| Output noise, model / regulator's .noise | 24.40 / 24.51 uV | 21.57 / 21.65 uV | 26.37 / 26.51 uV | 27.56 / 27.66 uV |

At tt the model's output-error sigma is 1.38 mV against 1.34 mV from the 40-seed mismatch run
of the transistors, and its offset sigma 0.82 mV against 0.82 mV. The regulator's own .noise
runs on the same netlist at 5 mA and agrees with the model within 0.6 %, so the pass device,
bias and enable block, which the model leaves out, add little in this band.

The output noise is white within the band: the divider's and the reference resistor's thermal
noise and the ea's thermal noise carry most of it. By the 1/f tangent principle (lecture notes
"Noise Analysis and Modeling", section "Approximate Noise Calculation"), a line of constant
f S(f) touches the output density at the top of the band, so the decade from 10 to 100 kHz
dominates; it carries 54 to 62 % of the power. The reference path's share grew with the filter,
whose resistor's noise is shaped by its 51 pF (kT/C about 9 uV at REF). The ea's 1/f noise is well below the
white floor there, because its inputs have the area that offset asks for.

![output noise density, model and .noise, tt](plots/noise.png)

Under the planted fault that draws the input pair at minimum area, the model's \|mean\| + 3
sigma reads 62 to 65 mV at tt, ff_hot and fs_hot and the transistors' 40 seeds -40 to +53 mV, so
the transistors' row catches it. The model's row did not in the same whole run: its ss_cold run
crashed when the bandgap-mode start-up ended with the select latch on the VREF side (F27), which
the model refuses, and the fault stands in `signoff/pending`.

## Layout

`layout/core.py` (gdstk) draws the ea and the divider from unit devices that Magic's sky130
generators make in batch (`make gds`). In the ea the pair and the mirror are each two rows,
DABBAD over DBAABD (A and B the two sides, D a dummy), and the tail is one row, DAAAAAAD. FB and
REF swap places between the pair's two routing channels, so each sees the same neighbours. The
mirror has its own n-well with a tap ring on VIN. The divider row is DBBTBBTTBBTBBD (T a unit
above the tap, B below), so that FB sits in the middle, and the speed-up MIM is placed beside the
string with its bottom plate on VOUT. Neighbouring unit columns are pulled 0.15 um apart, so
that their guard rings overlap, because abutted rings break hvntm.2 and rpm.2.

Each drawn cell has its own configuration (`signoff/ea.toml`, DC gain; `signoff/divider.toml`,
ratio error over 40 seeds); in `.ci/run` on a clean clone both read zero DRC errors and LVS
matched and end SIGNOFF PASS. Areas are 9937 um^2 for the ea
and 9655 um^2 for the divider.

![ea (left) and divider (right)](core_layout.png)

## Sizing for offset and noise

Headroom alone would size the ea for gm and swing. These are the changes that offset and noise
made, and why.

| Device | Headroom-driven | Chosen | Why |
|---|---|---|---|
| Input pair | about 12 um^2 a side (gm/ID 16, L = 1 um), 3.3 mV pair sigma | 490 um^2 a side (four 35 x 3.5 um units), 0.52 mV | the untrimmed error is the pair's offset times 1.5 |
| Mirror load | shortest L that gives gain | L3 = 5 um, W3 = 12 um | L3 from .noise, W3 from the systematic offset and the ramp overshoot |
| Tail | | six bias units, weak inversion | VDS,sat 72 mV at ss_cold, against a tail node of 222 mV |
| Divider | any 300 kOhm string | twelve equal units, 4 over 8 | the ratio is set by unit count, heads included, 0.034 % sigma |

The pair's area was added as length, because width loads FB and the diode node. Making the area
1.5 times larger cost 3.9 deg of phase margin at ff_hot and 0.1 mA as width and 2.4 deg as length
(stability bench, schematic, with the earlier 35 x 2 um pair). The pair then runs in weak
inversion, at gm/ID 18.7 /V at tt (`benches/blocks/ea_op.sp`, schematic).

Relative to the inputs, the loads' 1/f term scales as (K3/K1)(mu_n/mu_p)(L1/L3)^2 for this
NMOS-input stage (lecture notes "Noise Analysis and Modeling", section "Appendix - Noise
Analysis Examples", eq. 9.109, written there for a PMOS-input stage). In this kit's models the
PMOS flicker coefficient is about a tenth of the NMOS one, so the loads dominate less than the
equation's textbook case suggests, and `.noise` settled their length (`benches/blocks/ea_noise_l3.sp`, tt, schematic,
W3/L3 held): the loads carry 10.9 %, 7.0 % and 4.8 % of the 1/f power at 10 Hz at L3 = 4, 5 and
6 um. L3 = 5 um was kept, because a longer L3 lowers the mirror pole and raises VSG3 at ss_cold.
The mirror pole is at 17 MHz.

W3 sets the diode's VSG against the pass device's VSG at 5 mA, where PG sits, and their
difference over the first stage's gain is a systematic offset: 0.36 mV at tt with 3.75 um loads
and 0.18 mV with 12 um loads (`ea_op.sp`). Wider loads would match better, but the diode node
then recovers slowly after a start-up or a fast VIN ramp, and a 7 us ramp at ff_hot peaked at
1907 mV with 30 um loads against 1869 mV with 12 um loads (modes bench, extracted ea).

The compensation was then set against PSRR. The speed-up MIM across the divider's top removes
most of the FB pole, raising the margin at ff_hot and 0.1 mA from 47.9 to 57.2 deg with seven Cc
units (stability bench, schematic). That margin bought one Cc unit less: six units raise the
unity-gain frequency, and PSRR at 10 kHz with it, by 1.3 dB for 5 deg. Rz = 14.6 kOhm (l = 62 um)
balances the light-load phase margin against the gain margin at 10 mA.

The pass device is sized for dropout: sixty 50 x 0.5 um fingers carry 17 mA at VSG = 1.5 V and
VSD = 0.2 V at ss_cold (`benches/blocks/pass_iv.sp`), 1.7 times the 10 mA, so dropout (69.0 mV)
is set by the pass device and not by the ea's swing. The bias is a beta multiplier with
self-cascoded PMOS mirrors, so its current moves 1.5 % from VIN = 2.3 to 3.6 V. gm1 follows 1/R,
so the unity-gain frequency and Rz's zero move together over the R and C corners.

## Block design

The block testbenches in `benches/blocks/` simulate the schematics of `spice/` through
`tools/blocksim.py`, so their figures are schematic. A testbench is run at one corner as

```
python3 tools/blocksim.py benches/blocks/BENCH.sp CORNER [--param name=value] [--mc --seed N] [--tag TAG]
```

and its output is kept in `build/blocks/BENCH-CORNER[-TAG]/run.log`; `--param vdd=...` overrides
the corner's VIN. The gm/ID figures are from the tables of `make gmid` (`tools/gmid.py`), quoted
by corner, device and channel length.

### ea testbenches

In each ea testbench the ea drives the pass device (`spice/pass.spice`) with VOUT held at 1.8 V by a
source, and FB is first set by a DC sweep where the pass device carries 5 mA. The bias is a
stand-in, one diode-connected nfet unit (w = 20 l = 4, as in the bias block) fed by the current ib,
and REF is 1.2 V through 10 kOhm. The parameter ib is 2 uA (the default, the bias unit's current at
tt), 1.6 uA at ss_cold and 2.6 uA at ff_hot. gm1 and gm3 are read from `@m` probes, which work in
block testbenches only.

| testbench | what it runs and prints |
|---|---|
| `ea_op.sp` | FB swept around REF. At the 5 mA point (PG at the VSG of the pass device for 5 mA) it prints FB - REF (the systematic offset), dPG/dFB (the DC gain), the tail current, gm1, gm3, VSG3, the tail VDS, the VDS,sat of M5 and the usable swing of PG (the PG values where dPG/dFB falls to 10 % of its peak). |
| `ea_ac.sp` | AC from FB to PG, first with the pass gate alone as load, then with 15 pF from PG to the held VOUT. The capacitor stands in for the Miller capacitor's load on PG, and with VOUT held there is no Miller multiplication. Prints the DC gain, the output pole (-3 dB), the unity-gain frequency and its phase, the capacitance that the output pole implies, C = gm1/(2 pi A0 fp), and gm1/(2 pi (Cc + C_pg)) against the measured unity-gain frequency. |
| `ea_noise.sp` | `.noise` from FB to PG. Prints the input-referred density at 10 Hz, 1 kHz and 100 kHz, with and without the 10 kOhm REF resistor, and the share of the flicker power of each group (inputs M1 and M2, loads M3 and M4, tail M5). |
| `ea_noise_l3.sp` | A copy of the ea (subcircuit ea_l3) whose load units take w = w3 and l = l3 from the command line. With w3/l3 held at 0.75 (gm3/gm1 about 0.3) it shows how the loads' share of the flicker power, their offset term (Pelgrom, kit pfet coefficient 12 mV um), VSG3 and the mirror pole (the -3 dB frequency of dn, driven from FB) move with L3. At l3 = 5 and w3 = 12 it is `spice/ea.spice`, which `tests/test_ea_copy.py` checks. |
| `ea_mc.sp` | With the kit's mismatch on (`--mc`), FB is swept around REF and the input offset is FB - REF where the pass device carries 5 mA, systematic part included. One seed a run. |

`ea_noise.sp` and `ea_noise_l3.sp` use the default solver, because KLU breaks `.noise`. Typical runs
are

```
python3 tools/blocksim.py benches/blocks/ea_op.sp tt --param ib=2u
python3 tools/blocksim.py benches/blocks/ea_op.sp ss_cold --param ib=1.6u
python3 tools/blocksim.py benches/blocks/ea_op.sp ff_hot --param ib=2.6u
python3 tools/blocksim.py benches/blocks/ea_ac.sp tt --param ib=2u
python3 tools/blocksim.py benches/blocks/ea_noise.sp tt --param ib=2u
python3 tools/blocksim.py benches/blocks/ea_noise_l3.sp tt --param ib=2u --param l3=4 --param w3=3 --tag l4
```

The offset is run over 40 fixed seeds at tt, at most two at once, each in a separate run folder. The
result is the line `RESULT vos_mv` in `build/blocks/ea_mc-tt-sN/run.log`.

```
for s in $(seq 1 40); do python3 tools/blocksim.py benches/blocks/ea_mc.sp tt --mc \
  --seed $s --param ib=2u --tag s$s; done
```

### bias

The bias is a constant-gm current reference, a beta multiplier in weak inversion. ENB is a
VIN-domain level that disables the block when high, and NB is the gate of the bias unit that the
other blocks copy. The bias is not drawn, and all figures in this section are from its schematic.

#### Core and output

M1 (two units, diode-connected, gate NBC) and M2 (eight units, K = 4) share NBC, and R sits in the
source of M2. The PMOS mirror (M3 with M3c on the diode side, M4 with M4c) forces equal branch
currents, 1 uA each at tt. With the NMOS units in weak inversion, V(NR) = I R is a multiple of VT
ln K, which makes I PTAT over R. A weak-inversion device fed from NB then has a gm of about
ln(K)/(n R), which is nearly constant over temperature and VIN and follows the corner of R, as the
Cc of the compensation does. The kit's model gives V(NR) = 52.6 mV at tt, which is 1.47 VT ln 4,
because the sources of M2 ride on R with their bodies at VSS.

M5a and M5b (two units of M4, cascoded like it) feed 2 uA at tt into M0, the diode-connected unit
nfet (w = 20 l = 4) whose gate is NB. The ea's tail (six units) and the enable block's sense device
copy M0 with the same unit. The block draws 1 + 1 + 2 = 4 uA at tt, and nothing else draws once the
core is up.

M0 stands apart from the core so that its Vth does not count twice, once in the core's current and
once against each copy. Both arrangements below draw the same 4 uA and were run over 40 seeds at tt,
the second in `bias_mismatch.sp`.

| arrangement | one copy | six-unit tail | core | M0 |
|---|---|---|---|---|
| M0 as the core's diode (a two-branch cell at 2 uA) | 3.7 % | | 2.0 % | |
| core at 1 uA in ten units, M0 apart | 2.9 % | 2.5 % | | 1.3 % |

The table gives sigma(I)/I.

#### Device sizes

The core NMOS are all w = 20 l = 4, the unit of the interface between blocks. They are separate
instances of the same W/L and model bin. K = 8/2 = 4 is therefore exact, each unit is a mismatch
draw of its own, and the ten units can be drawn in common centroid. sigma(Vth) is
8.2 mV/sqrt(80) = 0.92 mV a unit, which gives 0.65 mV for M1 (two units) and 0.33 mV for M2 (eight
units). L = 4 um keeps DIBL low, which matters because the VDS of M2 swings with VIN. The gm/ID
table at tt (nfet, L = 4) gives gm/ID = 16 at 0.10 uA/um. At 0.5 uA a unit, that is 0.025 uA/um, the
units sit near the peak of 18.5 /V, in weak inversion at tt, deeper at ss_cold (0.017 uA/um) and at
the peak at ff_hot.

R is a res_high_po of w = 1.41 l = 232, about 54 kOhm (325 Ohm/sq, 165 squares plus its head). It is
set so that one unit copy of NB carries 2.0 uA at tt and 3.0 V (`bias_startup.sp`). The width is
that of the divider's units, and R is drawn folded. Its mismatch is 2.06e-2/sqrt(1.41 x
232) = 0.11 %. The body goes to VSS.

The PMOS mirror uses self-cascoded units with all gates on PB. M3, M4 and M5 are w = 10 l = 20, the
kit's longest bin, in moderate to strong inversion, where the low gm/ID helps matching
(sigma(Vth) = 12 mV/sqrt(200) = 0.85 mV a unit). The gm/ID table at tt (pfet, L = 16) gives
gm/ID = 8 at 0.065 uA/um, and at 1 uA in 10 um (0.1 uA/um) gm/ID is about 7.

The cascodes M3c, M4c and M5c are w = 20 l = 1 in weak inversion (gm/ID table at tt, pfet, L = 1,
gm/ID = 16 at 0.23 uA/um, here 0.05 uA/um). They sit below the l = 20 devices with the same gate.
Because their VSG is the lower, M3, M4 and M5 all run at VSD = VSG(M3) - VSG(M3c), whatever VIN is.
That VSD is 0.36 V at tt and 0.26 V at ss_cold, at 2.3 and 1.9 V alike, and the cascodes take the
swing of VIN. The current of M0 moves 1.5 % from VIN = 2.3 to 3.6 V at tt (`bias_startup.sp`), while
the VDS of M2 still follows VIN. A two-branch version with plain M3 and M4 (M4 at VSD = VIN - V(NB))
moved 4.1 % over the same range. Each cascode has its body at its source, in a separate well, to
avoid body effect eating into that VSD. PB is VIN - VSG(M3), as with a plain diode, and the headroom
of M2 is unchanged.

M0 carries 2 uA in 20 um, an ID/W of 0.10 uA/um, where the gm/ID table at tt (nfet, L = 4) gives
gm/ID = 16.

#### Disable

With ENB high, Mdn pulls NB and Mdc pulls NBC to VSS, which turns M0, M1 and M2 off, and Mpu pulls
PB to VIN, which turns all PMOS off. The branches then carry only leakage. Mss cuts the start-up
path at its source so that it does not fight the pull-downs. The gate of Mpu is ENB inverted by a
local CMOS inverter of minimum-area devices, which draws no static current.

The switches are w = 1 l = 1. At |VGS| = VIN they sink or source far more than the 1 to 2 uA they
stop, and they leak pA when off. Mpu is needed because without it PB creeps up toward VIN only as
the PMOS subthreshold current decays. In the two-branch version this drew 2.6 nA from 30 to 48 us
after ENB rose, at tt.

#### Start-up

Node X is held at VSS by Msr while the block is disabled, and by Cx on a fast VIN ramp. With ENB low
and X low, Msi injects current from VIN, through Mss, into NBC, which turns on M1 and M2. As soon as
the PMOS mirror conducts, Msx charges X to VIN and Msi turns off. Msx has its gate on PB and the
size of M3, and carries a copy of the current of M3, about 1 uA while X charges. It then sits in
triode at VSD = 0 and draws nothing. Msr resets X while ENB is high, so every enable starts from a
low X. If the core were to stop while enabled, X would discharge only by leakage, and the next
enable (ENB high, then low) would restart it.

Msi is w = 1 l = 4. That keeps the kick to a 19 uA peak (tt at 3.6 V, ff_hot) for about a
microsecond, and still starts the core at VIN = 1.9 V at ss_cold (a 2.8 uA peak, with |Vtp| about
1.2 V). Cx is about 100 fF (a 7 x 7 um MIM), several times the gate overlap of Msi and Msx to VIN,
so that a fast VIN ramp with ENB already low does not couple X up and leave the injector off.

The wire loads are estimates until the block is drawn. The largest is 50 fF on NB, which runs to the
ea's tail and to the enable block.

#### Testbenches

Each bias testbench loads NB as the regulator does, with six unit copies for the ea's tail and one
for the enable block's sense device, their drains fed from VIN. The current of the first copy is
printed as ibias. ENB is driven through 1 kOhm. The low-supply case is run with `--param vdd=1.9`.

| testbench | what it runs and prints |
|---|---|
| `bias_startup.sp` | VIN rises from 0 to vdd in tr = 20 us with ENB following VIN (disabled). ENB falls at ten = 50 us with a 1 us edge. The unit current is read over the last 5 us before tstop, along with the start-up time, the current of M0, the block's supply current, V(NR), the voltages across M2, M4 and M4c, the injector's current, and NB and the supply current while disabled. |
| `bias_startup_fast.sp` | The same testbench with VIN up in tr = 1 us and ENB low from the start (en0 = 0). The start-up time counts from t = 0. |
| `bias_disabled.sp` | VIN up in 1 us with ENB low, ENB rising at 30 us and falling at 80 us (1 us edges). Prints NB, the block's supply current and the injector's current over 60 to 78 us (disabled), and the unit current over the last 5 us (after the re-enable). |
| `bias_mismatch.sp` | One seeded sample (`--mc --seed N`). VIN up in 1 us with ENB low. Prints the current of M0 and of one unit copy over 15 to 20 us. The copy has an independent mismatch against M0, as each tail unit of the ea does. itail is the sum of the six tail copies, the first of which is the one copy. |

### pass

The pass device is a PMOS common source. VIN is its source and n-well, PG its gate (driven by the
ea) and VOUT its drain.

It is sized for dropout, against the specification's limit of 250 mV at 10 mA and ss_cold. At
ss_cold and VSD = 0.2 V, one finger of W = 50 um and L = 0.5 um carries 0.29 mA at VSG = 1.5 V and
0.59 mA at VSG = 1.8 V, which is VIN - 0.5 V at VIN = 2.3 V (`pass_iv.sp` at ss_cold). Sixty fingers
(W = 3 mm) carry 17 mA at VSG = 1.5 V, a margin of 1.7 on 10 mA, so dropout is set here and not by
the amplifier's swing. The regulator's dropout bench reads 69.0 mV at 10 mA and ss_cold.

L = 0.5 um is the kit's least for g5v0d10v5 and keeps the gate capacitance least for that current,
3.6 pF at 5 mA (`ea_ac.sp`). The gm/ID table at ss_cold (pfet, L = 0.5) gives gm/ID = 8 at
ID/W = 3.89 uA/um with |VDS| = 1 V. At 10 mA the 3 mm device runs at 3.3 uA/um, in strong inversion,
where the VSG margin above sets its width.

The fingers share one gate and one mismatch draw (`m = 60`), which is acceptable because nothing
here is matched. The kit's `mult` only scales the mismatch and does not multiply the current, while
`m` does. Each finger has a 0.29 um source and drain extension on each side (as = ad = 0.29 W). The
estimated wire load is 50 fF from PG to VIN, the gate strap over the VIN strap along 3 mm of
fingers.

`pass_iv.sp` simulates one finger with its source at VIN = 2.3 V and VSD = 0.2 V (the dropout
budget's), with the gate swept. It prints the finger's current at VSG = 1.5 V and 1.8 V, and is run
at ss_cold, where headroom is least.

```
python3 tools/blocksim.py benches/blocks/pass_iv.sp ss_cold
```

### cc

Cc is six 30 x 30 um MIM units, 10.9 pF at tt, 12.2 pF at ss_cold and 9.6 pF at ff_hot. Seven units
gave 57.2 deg at ff_hot and 0.1 mA but only 36.8 dB of PSRR at ss_cold. Six units trade 5 deg for
1.3 dB. The divider section gives the stability run behind the 57.2 deg.

Rz is a res_high_po of 14.6 kOhm (w = 1.41 l = 62). Its zero tracks the unity-gain frequency over
the R and C corners and lifts the light-load margin. Its length was swept with the 30 um mirror
loads and the extracted ea. The phase margin was read at ff_hot, 0.1 mA and 440 pF, and the gain
margin at 10 mA.

| Rz length | phase margin | gain margin at 10 mA |
|---|---|---|
| 50 um | 45.9 deg | |
| 56 um | 47.5 deg | 12.3 dB |
| 62 um | 49.0 deg | 11.5 dB |
| 68 um | 50.3 deg | 10.8 dB |

l = 62 um was kept because the gain margin falls as the phase margin rises. In the last whole
run the phase margin there is 49.7 deg, and the least gain margin is 11.0 dB at tt, 10 mA and
440 pF. The
node between Cc and Rz carries an estimated 20 fF of wire load.

`cc_values.sp` reads Cc from the AC current into the capacitor at 1 MHz and Rz from its DC current
at 1 V, each device alone so that the two are read apart, and reads 10.9 pF at tt.

### divider

The divider takes VOUT = 1.8 V to FB = 1.2 V, a gain of 1.5 from FB to VOUT. It is twelve identical
res_high_po units, four in series on top (VOUT to FB) and eight below (FB to VSS). The ratio
Rbot/(Rtop + Rbot) = 8/12 = 2/3 is set by the unit count alone, heads included. The process and
temperature shifts of the sheet resistance therefore cancel in the ratio.

A unit is w = 1.41 um and l = 108 um, about 25 kOhm (325 Ohm/sq body plus its head). The 300 kOhm
string draws 6 uA at 1.8 V (5.96 uA at tt in `divider_op.sp`), the current the specification gives
the divider. The kit's res_high_po mismatch coefficient, 2.06e-2/sqrt(W L), gives 0.167 % a unit.
The ratio then has sigma(ratio)/ratio = (Rtop/Rall) x 0.167 % x sqrt(1/4 + 1/8) = 0.034 %, which is
0.6 mV at VOUT against a budget of 0.1 %. The well terminal of each poly body goes to VSS. The units
are separate instances, so that each is a mismatch draw of its own, because the kit's `mult` does
not multiply.

A 1.25 pF speed-up MIM (Cf, 25 x 25 um) across the top is about three times C_FB and keeps the
divider flat past the loop's crossover. It raised the phase margin at ff_hot and 0.1 mA from 47.9 to
57.2 deg with seven Cc units (stability bench, schematic). The margin then bought one Cc unit less,
for 52.1 deg there with six. The bottom plate of Cf, which has the larger stray capacitance, is on
VOUT.

`divider_op.sp` solves the operating point with 1.8 V on VOUT and prints V(FB) and the supply
current.

### enable

The enable block deglitches EN, detects that the bias is ready and that VIN is good, and holds the
pass gate. The hold PMOS keeps PG at VIN while HG is low, where HG = NOR(ENB, VBAD). VBAD comes from
a latch (VGOOD = NAND(SETB, VBAD), VBAD = NAND(RSTB, VGOOD)) that is set when VIN is good and the
bias is ready, and reset when VIN is low or the bias is not ready. All figures in this section are
from block testbenches, on the schematic.

#### EN path

The deglitch is 1 MOhm (a 0.35 x 1000 um res_high_po) and 1 pF (a 22 x 22 um MIM). EN lows under
0.9 us never reach ENS, and a 5 us low turns the block off 0.9 to 1.7 us after EN falls
(`enable_deglitch.sp`, four corners). The Schmitt trigger trips at 0.28 to 0.34 VIN falling and 0.62
to 0.67 VIN rising (`enable_deglitch.sp`). The buffers from ENS to ENI and ENB use l = 1 to keep the
crossover current small, and ENB drives the switch gates of the bias.

#### Bias-ready detector

The sense device msn copies the bias unit (w = 20 l = 4) at 0.3 of its width. Its pull-up is
thirteen long PMOS (w = 0.42 l = 20) in series, so the unit current at which RDYB falls is 0.2 uA at
2.3 V and 0.6 to 0.75 uA at 3.6 V, against the 1.4 to 2.7 uA that the bias gives
(`enable_thresh.sp`). A PMOS gated by RDY shorts three of the thirteen while the bias is not ready,
which gives the detector its hysteresis. A 7 x 7 um MIM from RDYB to VIN holds RDYB up on a fast VIN
ramp, which the weak pull-up cannot do (`enable_tied.sp`). The inverter from RDYB to RDY has a low
trip point, and msn must pull RDYB well down before RDY rises.

#### VIN-good detector

A string of seven 2 MOhm units of the narrowest poly divides VIN, for the least area at 0.21 uA from
3.0 V. A PMOS cuts it while the block is disabled. The taps are D4 = 4/7 VIN and D5 = 5/7 VIN.
Comparator A trips as VIN rises past 7/4 VREF and comparator B as it falls past 7/5 VREF. Because
the comparison is made against VREF, every start begins 0.25 VREF above the target.

| threshold | over the four corners | over ten mismatch seeds at tt |
|---|---|---|
| A, VIN rising | 2.106 to 2.111 V | 2.10 to 2.13 V |
| B, VIN falling | 1.676 to 1.678 V | 1.66 to 1.69 V |

These come from `enable_vgood.sp`. The comparator pairs are 16 um^2 (4 x 4 um) for offset, the loads
are long (2 x 8 um) so that their offset counts less, and each tail is 1/40 of a bias unit (w = 1
l = 8). With the comparators the block draws 0.39 uA when ready at tt, 0.30 uA more than without
them (`enable_ready.sp`).

The set and reset gates also take RDY. A bias that is not ready then resets the latch whatever the
unbiased comparators read.

#### Hold

The hold device is w = 8 l = 0.5. It holds PG within 6 mV of VIN against 5 uA, and within 26 mV from
VIN = 1.5 V up on a 1 us ramp at ss_cold (`enable_tied.sp`). When off it adds 4.5 fF to PG
(`enable_cpg.sp`). The wire loads of the block are estimates until it is drawn.

#### Testbenches

The bias is a stand-in, the diode-connected NMOS unit of the bias (w = 20 l = 4) fed by a current
source, except in `enable_vgood.sp`, which uses the bias block itself. Where the testbench includes
them, the bias's NB pull-down (an NMOS gated by ENB) and the gates of the ea's six tail units load
NB. The PG load is 3 pF to VIN and a 5 uA NMOS sink that stands for the ea pulling PG down, always
on, in `enable_ready.sp`, `enable_thresh.sp`, `enable_tied.sp` and `enable_vgood.sp`. EN is driven
through 1 kOhm except in `enable_cpg.sp`.

| testbench | what it runs and prints |
|---|---|
| `enable_deglitch.sp` | EN low pulses of 50 ns, 200 ns, 400 ns and 5 us with 10 ns edges, then from 300 us a slow fall and rise of EN for the trigger's thresholds. ENB is printed as a share of VIN. |
| `enable_ready.sp` | VIN rises from 0 to vdd in 20 us with EN low, and EN rises at 50 us with a 1 us edge. The stand-in current ramps from 0 to 2 uA between 60 and 80 us and back to 0 between 150 and 170 us. EN falls at 110 us and rises again at 120 us, and the stand-in's NB collapses and returns as the bias would. The hold is seen to win while the block is not ready and to let go once it is. Prints VIN - V(PG) while disabled, the ENB levels, the unit current and V(NB) where the hold lets go and takes PG back (on this 0.1 uA/us ramp), the release and re-hold times, and the block's supply current in each state. |
| `enable_thresh.sp` | EN tied to VIN, VIN up in 10 us. The stand-in current ramps from 0 to 3 uA over 30 ms and back to 0 over 30 ms (0.1 nA/us), slow enough that the slew of RDYB moves the thresholds by about 15 nA at most. Prints the unit current and V(NB) where the hold lets go (rising) and takes PG back (falling), and the supply current while ready at unit currents of 1.6, 2 and 2.6 uA on the rising ramp. |
| `enable_tied.sp` | EN tied to VIN, VIN up in 1 us, and the stand-in current from 0 to 2 uA between 5 and 6 us. PG must stay within about 0.1 V of VIN until NB is up, then be let go. Prints VIN - V(PG) at points of the ramp and its largest value overall and from VIN = 1.5 V on, the hold gate and ENB during the ramp, and the release. |
| `enable_vgood.sp` | EN tied to VIN and the bias block on NB. VIN ramps up to 2.6 V and down to 1.2 V at about 1 mV/us, slow against the few microseconds of the VIN divider. Crossings are taken at VIN/2. |
| `enable_cpg.sp` | VIN at vdd, EN high and the stand-in at 2 uA, with the block ready and the hold off. PG is driven by a source at VIN - 1.2 V (the pass gate's working level) with 1 V of AC, and the PG pin current over j 2 pi f is the capacitance the block adds to PG. A second run takes EN low (hold on) with PG at VIN - 0.1 V. A second copy of the block has its NB pin on a copy of the stand-in's V(NB) plus 1 V of AC, for the capacitance the detector adds to NB while ready. |

`enable_thresh.sp` ramps the current slowly in a transient instead of sweeping it at DC, because the
DC sweep of ngspice jumps between the two states of the hysteresis. `enable_tied.sp` also reads PG
from VIN = 1.5 V on, because below about 1.2 V neither the hold nor the pass device (the same kind
of PMOS) can conduct much, and the stand-in sink is an ideal 5 uA, which the ea cannot draw with its
tail off. The release is taken where HG crosses VIN/2 and where VIN - V(PG) passes 0.3 V.

## Limitations

- With REFSEL high, a VIN dip to between the take-back (1.64 to 1.66 V) and about 1.8 V that
  returns within tens of microseconds overshoots to as much as 1980 mV (ff_hot). A symmetric
  slew enhancement of the ea's tail is the fix; a pull-up on PG was tried and removed
  (`doc/failures.md`, F16).
- VIN edges of 1 us and load edges of 100 ns take VOUT outside 1.8 V ± 10 %.
- The bias-ready threshold follows VIN (0.2 uA of the bias unit's current at 2.3 V, 0.6 to
  0.75 uA at 3.6 V, against 1.4 to 2.7 uA when the bias runs). If the bias core stopped while
  enabled, it would restart only at the next enable.
- Only the ea and the divider are drawn; the enable, bias, bandgap, ref, pass and cc blocks are
  judged from their schematics with estimated wire loads.
- EN low leaves VOUT to fall through the load: there is no discharge, READY output or defined
  wake-up yet.
- With mismatch, the soft start's follower leaves REF up to 2.7 mV from REFU at the hand-over
  (6 seeds at tt, `benches/blocks/ref_ramp.sp`), which then settles through the filter with a
  190 us time constant; VOUT carries 1.5 times that for the first few hundred microseconds.
- A REFSEL change while enabled takes effect at the next enable, and a trim code change while
  enabled moves VOUT by the code difference in steps of about 5 mV, through the REF filter's
  190 us time constant.
- From EN with VIN already up, RDYR takes 19 to 32 us at 2.3 V (`benches/blocks/bandgap_startup.sp`
  with ENB falling), so the start-up with the bandgap takes up to 51 us at ss_cold.
- PSRR at 10 kHz is about 0.2 dB lower than with VREF on the ea's gate, because REF is now the
  filter's node.
