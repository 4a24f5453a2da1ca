# azocorereg

A capless low-dropout regulator IP on SKY130 (sky130A, all devices g5v0d10v5): it turns a 2.3 to
3.6 V battery rail into the 1.8 V, 0.1 to 10 mA supply of a microcontroller core, whose own
400 pF of on-chip decoupling is its only load capacitance. It is judged first on untrimmed output
accuracy under mismatch. Inputs: VIN, VSS, EN (a VIN-domain level, active high) and a 1.2 V
reference at VREF (the bench feeds it through 10 kOhm); output VOUT. Temperature -40 to 85 C.

```
 VIN ─┬────────────────┬──────────────┬───────────────────┐
      │                │              │                   │ source
 EN ─►[ enable ]──ENB─►[ bias ]──NB──►[ ea ]─────PG──────►[ pass ]──┬──► VOUT
      │  ▲ NB, VREF    │ beta mult.   ▲FB  ▲REF    │       (PMOS CS) │    ├─ 400 pF (core)
      │  └ holds PG at VIN until EN, bias, VIN ok ─┤                 │    └─ 0.1..10 mA
      │                │              │    │       └─[ cc: Rz + Cc ]─┤
      │                │              │    └─ VREF 1.2 V (via 10 kΩ) │
      │                │              └────────[ divider ]◄──────────┘
 VSS ─┴────────────────┴──────────────────────────┘
```

The loop: VOUT → divider (FB = 2/3 VOUT) → ea (NMOS pair, PMOS mirror, NMOS tail) → PG →
PMOS pass device → VOUT, with Miller compensation (a MIM Cc in series with a poly nulling
resistor Rz) from PG to VOUT. The bias is a constant-gm beta multiplier with a start-up gated by
ENB; the enable block holds PG at VIN until EN is high, the bias is up and VIN is good.

| block | file | what it is |
|---|---|---|
| azocorereg | `spice/azocorereg.spice` | the top: instances, and the estimated wire loads of FB and PG between blocks |
| enable | `spice/enable.spice` | EN deglitch (1 MOhm, 1 pF, Schmitt trigger), bias-ready detector on NB, VIN-good latch against VREF, PMOS hold of PG |
| bias | `spice/bias.spice` | beta multiplier (K = 4, res_high_po R, weak inversion), start-up, disable |
| ea | `spice/ea.spice` | error amplifier: pair 4 + 4 units of 35 x 3.5 um, loads 4 + 4 of 12 x 5 um, tail 6 units (drawn) |
| pass | `spice/pass.spice` | PMOS common source, W = 3 mm, L = 0.5 um |
| cc | `spice/cc.spice` | Cc 10.9 pF (6 MIM units) in series with Rz 14.6 kOhm |
| divider | `spice/divider.spice` | twelve 25 kOhm res_high_po units, 4 over 8 (ratio 2/3, 6 uA), and a 1.25 pF speed-up MIM across the top (drawn) |

The enable block holds PG at VIN until EN has been high for about 1 us, the bias is up and VIN
has passed 2.12 to 2.14 V; it takes PG back when VIN falls under 1.64 to 1.66 V (modes_vgood,
slow ramps, every corner). The IP has no logic that a digital flow would build.

## Drawn core

`layout/core.py` (gdstk) draws the ea and the divider from unit devices that Magic's sky130
generators make in batch (`make gds`, into build/). In the ea the pair and the loads are each a
2 x 4 common-centroid array (ABBA over BAAB) with a dummy at each row end, the loads in their own
n-well with a tap ring on VIN, and the six tail units in a row with a dummy at each end. The
divider's units are interleaved (B B T B B T T B B T B B) with a dummy at each end, FB at the
middle, and its speed-up MIM beside them. Every bench of `signoff/azocorereg.toml` simulates the
extracted ea and divider (Magic, C only); the other blocks are schematic. Each drawn cell has its
own configuration (`signoff/ea.toml`, DC gain; `signoff/divider.toml`, ratio error over 40
mismatch seeds) with zero DRC errors and LVS matched. Areas: ea 9937 um^2, divider 9655 um^2.

![ea (left) and divider (right)](doc/core_layout.png)

## Results

Every figure below is from `make signoff` on this tree (`signoff run` on each configuration,
build/signoff/NAME/), with **the ea and divider extracted** and the other blocks schematic, at the
three corners of the locked limits, tt (3.0 V, 27 C), ss_cold (ss, 2.3 V, -40 C, high R and C)
and ff_hot (ff, 3.6 V, 85 C, low R and C), and at the project's own fourth corner fs_hot (fs,
2.3 V, 85 C, high R and C), where PSRR is least.

| row | limit | tt | ss_cold | ff_hot | fs_hot | bench |
|---|---|---|---|---|---|---|
| output_error (3 sigma about the mean, 40 seeds) | ±24 mV | -4.03 to +4.40 mV | | | | mismatch |
| output_window (worst over VIN 2.3, 3.0, 3.6 V) | ≤ 30 mV | 1.07 mV | 0.73 mV | 1.51 mV | 1.43 mV | window |
| dropout at 10 mA | ≤ 250 mV | | 69.0 mV | | | dropout |
| phase_margin 0.1 / 1 / 10 mA | ≥ 45 deg | 62.2 / 109.6 / 125.3 | 75.2 / 118.3 / 127.9 | 50.5 / 99.8 / 120.0 | 68.2 / 115.4 / 127.9 | stability |
| phase_margin at 0.1 mA, 360 / 440 pF | ≥ 45 deg | 64.7 / 60.0 | 77.8 / 72.9 | 52.7 / 48.6 | 70.8 / 65.9 | stability |
| undershoot, 0.5 → 5 mA in 10 us | ≤ 250 mV | 7.22 mV | 6.92 mV | 7.13 mV | 9.81 mV | load_step |
| psrr at 10 kHz, 5 mA | ≥ 35 dB | 39.8 dB | 37.9 dB | 41.8 dB | 37.2 dB | psrr |
| quiescent current, 0.1 mA | ≤ 60 uA | 21.8 uA | | | | iq |
| function (VOUT - 1.8 V at 5 mA after EN) | ±30 mV | +0.27 mV | +0.06 mV | +0.51 mV | +0.35 mV | enable |
| startup (EN to VOUT within ±30 mV) | ≤ 200 us | 6.5 us | 11.0 us | 4.4 us | 8.6 us | enable |
| offset (stretch, 3 sigma, 40 seeds) | ±3 mV | -2.15 to +2.58 mV | | | | mismatch |
| noise (stretch) and model_agreement | | not built yet | | | | model |

Each loop crosses unity gain once at every corner, load and load capacitance. Unity-gain
frequency is 0.61 to 0.84 MHz at 0.1 mA and 1.2 to 1.9 MHz at 1 and 10 mA; gain margin is at
least 9.8 dB (tt, 10 mA, 440 pF) and the sensitivity peak at most 4.8 dB (stability bench).

Modes (EN tied to VIN on VIN ramps of 1 us to 10 ms at 0.1 mA; EN lows of 50 ns, 200 ns and
5 us and EN toggling at 5 mA; a VIN brown-out), least margin of each row over its cases:

| row | limit | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| VOUT peak on VIN ramps | ≤ 1900 mV | 1833 mV (20 us) | 1824 mV (100 us) | 1869 mV (7 us) | 1802 mV |
| ready from VIN = 2.3 V on ramps | ≤ 200 us | 5.8 us | 10.4 us | 3.9 us | 7.7 us |
| VOUT peak, EN pulses and toggling | ≤ 1900 mV | 1824 mV | 1800 mV | 1823 mV | 1800 mV |
| ready after a 5 us EN low | ≤ 200 us | 6.4 us | 10.0 us | 4.4 us | 7.2 us |
| VOUT move for 50 and 200 ns EN lows | ±30 mV | < 1 nV | < 1 nV | 29 nV | < 1 nV |
| VOUT peak, VIN dip to 1.4 V and back | ≤ 1900 mV | 1833 mV | 1820 mV | 1842 mV | 1801 mV |
| VOUT peak, VIN dip to 1.7 V and back in 10 us | ≤ 1900 mV | **1952 mV** | 1897 mV | **1985 mV** | **1931 mV** |
| hold lets go / takes back (slow VIN) | 1950 to 2250 / 1600 to 1800 mV | 2132 / 1652 mV | 2142 / 1643 mV | 2124 / 1655 mV | 2140 / 1646 mV |

VOUT ends within 1.5 mV of 1.8 V in every case. The dip to 1.7 V misses (signoff/pending): the
latch stays set above its take-back, the loop waits in dropout with PG at its floor, and PG
slews back through Cc on the tail current alone, as in a 1 us line step.

The project's own rows (bias current and VOUT beside every figure that rests on an operating
point, the disabled state, the start-up peak, the tail's headroom, the modes) are in
`signoff/azocorereg.toml`; the run's full table is `build/signoff/azocorereg/spec/table.md`.

### Crossings

`make crossings` runs the regulator's shortest benches (enable, window, stability, load_step,
psrr, iq) at the crossings of the ranges: ss, tt, sf and fs at 85 C and 2.3 V, ff at -40 C and
3.6 V, ff at 85 C and 2.3 V, sf and fs at -40 C and 3.6 V, ss with low R and C, ff with high R
and C. From its last run on this tree (extracted ea and divider), no crossing misses a row, and
these come closer to a limit than the sign-off corners do:

| row | limit | worst of the sign-off corners | crossings with less margin |
|---|---|---|---|
| startup_peak | ≤ 1900 mV | 1801 mV (ff_hot) | ss_cold_rclow 1824, sf_cold_hi 1816, ff_cold_hi 1802 mV |
| tail_headroom | ≥ 150 mV | 221.8 mV (ss_cold) | fs_cold_hi 194.3, ss_cold_rclow 213.3 mV |

An earlier run on the schematic, before fs_hot was a corner, put PSRR least at fs, 85 C, 2.3 V,
high R and C (37.4 dB against 38.1 dB at ss_cold), so that crossing is now judged in CI as fs_hot.

## Sizing: what changed from headroom-driven sizing

- **Input pair.** Sized for gm and headroom alone it would be about 12 um^2 a device, about
  3.3 mV of pair offset sigma (a hand figure from the gm/ID table). Here each input is 490 um^2
  (four 35 x 3.5 um units), the area that offset sigma asks for: 0.52 mV for the pair by Pelgrom
  with the kit's 8.2 mV·um. The area is added as length, because width loads FB and the diode
  node and costs phase margin. The pair stays in weak inversion (gm/ID 18.7 /V at tt,
  `benches/blocks/ea_op.sp`, schematic).
- **Loads.** Their length is set by `.noise` and offset, not by the shortest L that gives gain.
  Relative to the inputs the loads' 1/f term scales as (KFp/KFn)(µp/µn)(L1/L3)^2 (lecture notes
  "Noise Analysis and Modeling", appendix "Noise Analysis Examples", eq. 9.109, there for a
  PMOS-input stage). `benches/blocks/ea_noise_l3.sp` at tt (schematic), W/L held: the loads
  carry 10.9 %, 7.0 % and 4.8 % of the 1/f power at 10 Hz at L3 = 4, 5 and 6 um; L3 = 5 um is
  kept. Their width sets the diode's VSG against the pass device's, whose difference over the
  first stage's gain is a systematic offset (0.36 mV at tt with 3.75 um loads, 0.18 mV at 12 um,
  `ea_op.sp`, schematic). Wider loads would match better but overshoot on a fast VIN ramp
  (doc/failures.md, F10 to F12).
- **Tail.** Six bias units in weak inversion: VDS,sat 72 mV at ss_cold (`benches/blocks/ea_op.sp`,
  schematic) against a tail node of 222 mV there (window bench at 10 mA, VIN 2.3 V, row
  tail_headroom, `make signoff` with the ea extracted).
- **Compensation.** A speed-up MIM across the divider's top removes most of the FB pole, and the
  margin it returned bought PSRR: six Cc units instead of seven raise the unity-gain frequency,
  and PSRR at 10 kHz with it, by 1.3 dB, for 5 deg at ff_hot and 0.1 mA (stability and psrr
  benches, schematic, before the core was drawn). PSRR at fs_hot has the thinner margin of the
  two limits.

## Set-up and use

`signoff` is a tool this project needs (installed on the project's machines, not in this
repository); its manual is `signoff help`. Only a run whose last line reads **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that fails stands in `signoff/pending`. ngspice and the
sky130A kit under `$PDK_ROOT` are needed too.

- Main job, the whole regulator's enable bench at tt (start-up and the main function):
  `make`
- Tests, as CI runs them (installs the Python packages, then runs the pytests and `signoff run`
  on each configuration in `signoff/`): `bash .ci/run`

Other targets:

| target | what it does |
|---|---|
| `make gds` | the drawn core into build/gds/ |
| `make layout-png` | doc/core_layout.png from the built GDS |
| `make crossings` | the crossings run above, outside CI (17 minutes here, with other runs sharing the machine) |
| `make gmid` | the gm/ID tables that the device comments cite, one ngspice run a corner (`tools/gmid.py`) |
| `make blocks` | the block benches in `benches/blocks/` at tt, through `tools/blocksim.py` |

One regulator bench at one corner: `signoff sim signoff/azocorereg.toml BENCH --corner tt`.

CI (`.ci/run`) installs make and patch with apt-get where they are missing and the Python
packages of requirements.txt with pip, checks for ngspice, Magic, netgen, KLayout and signoff
and the sky130A kit, and runs `make test`. On this 8-core machine `make signoff` took 2 min 32 s
wall, and the whole of `.ci/run` on a clean clone with an empty HOME 2 min 55 s (make test
173 s).

## What is not done

`signoff/pending` lists every row and part not met or not built, each with its reason: the model
and its bench (rows noise and model_agreement), the VIN dip that stops above the hold's
take-back (row modes_dip_peak), the line bench and load_step's fast edges, and the datasheet's
curves. Known limits: a VIN step of 1 us, or a return from a dip to 1.7 to 1.8 V, overshoots,
because PG slews through Cc on the tail current alone (a slew boost on PG is the fix for both);
the bias-ready threshold follows VIN (0.2 uA of the bias unit's current at 2.3 V, 0.6 to 0.75 uA
at 3.6 V, against 1.4 to 2.7 uA when the bias runs); if the bias core stopped while enabled, it
would restart only at the next enable.

Design failures and their fixes are in `doc/failures.md`; the design review's findings, each
with the run that covers it, in `doc/design_review.rst`.
