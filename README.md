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
      │  ▲ NB (ready)  │ beta mult.   ▲FB  ▲REF    │       (PMOS CS) │    ├─ 400 pF (core)
      │  └ holds PG at VIN until EN and bias ready ┤                 │    └─ 0.1..10 mA
      │                │              │    │       └─[ cc: Rz + Cc ]─┤
      │                │              │    └─ VREF 1.2 V (via 10 kΩ) │
      │                │              └────────[ divider ]◄──────────┘
 VSS ─┴────────────────┴──────────────────────────┘
```

The loop: VOUT → divider (FB = 2/3 VOUT) → ea (NMOS pair, PMOS mirror, NMOS tail) → PG →
PMOS pass device → VOUT, with Miller compensation (a MIM Cc in series with a poly nulling
resistor Rz) from PG to VOUT. The bias is a constant-gm beta multiplier with a start-up gated by
ENB; the enable block holds PG at VIN until EN is high and the bias is up.

| block | file | what it is |
|---|---|---|
| azocorereg | `spice/azocorereg.spice` | the top: instances only |
| enable | `spice/enable.spice` | EN buffer, bias-ready detector on NB, PMOS hold of PG |
| bias | `spice/bias.spice` | beta multiplier (K = 4, res_high_po R, weak inversion), start-up, disable |
| ea | `spice/ea.spice` | error amplifier: pair 4 + 4 units of 35/2 um, loads 4 + 4 of 3.75/5 um, tail 6 units |
| pass | `spice/pass.spice` | PMOS common source, W = 3 mm, L = 0.5 um |
| cc | `spice/cc.spice` | Cc 12.7 pF (7 MIM units) in series with Rz 11.8 kOhm; ports PG VOUT VSS (the resistor's body) |
| divider | `spice/divider.spice` | twelve 25 kOhm res_high_po units, 4 over 8: ratio 2/3, 6 uA |

## Results

From `signoff run signoff/azocorereg.toml -v` on this tree: **every figure below is from the
schematic** (transistors, junction areas and estimated wire loads; no layout is extracted yet),
at the three corners of the locked limits: tt (3.0 V, 27 C), ss_cold (ss, 2.3 V, -40 C, high R
and C) and ff_hot (ff, 3.6 V, 85 C, low R and C). Bench names are those of
`signoff/azocorereg.toml`; each bench is a plain ngspice deck in `benches/` or a command in
`tools/`.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| output_error (3 sigma about the mean, 40 seeds) | ±24 mV | -4.19 to +5.80 mV | | | mismatch |
| output_window (worst over VIN 2.3, 3.0, 3.6 V) | ≤ 30 mV | 1.31 mV | 0.85 mV | 1.95 mV | window |
| dropout at 10 mA | ≤ 250 mV | | 70.8 mV | | dropout |
| phase_margin 0.1 / 1 / 10 mA | ≥ 45 deg | 58.3 / 98.9 / 109.8 | 70.1 / 105.6 / 112.2 | 47.9 / 90.3 / 105.8 | stability |
| unity-gain frequency 0.1 / 1 / 10 mA | (printed) | 731 / 1288 / 1257 kHz | 702 / 1032 / 957 kHz | 768 / 1551 / 1565 kHz | stability |
| undershoot, 0.5 → 5 mA in 10 us | ≤ 250 mV | 7.80 mV | 7.55 mV | 7.52 mV | load_step |
| psrr at 10 kHz, 5 mA | ≥ 35 dB | 38.8 dB | 36.8 dB | 40.9 dB | psrr |
| quiescent current, 0.1 mA | ≤ 60 uA | 21.5 uA | | | iq |
| function (VOUT - 1.8 V at 5 mA after EN) | ±30 mV | +0.53 mV | +0.32 mV | +0.83 mV | enable |
| startup (EN to VOUT within ±30 mV) | ≤ 200 us | 5.8 us | 9.5 us | 3.9 us | enable |
| offset (stretch, 3 sigma, 40 seeds) | ±3 mV | -2.47 to +3.61 mV (missed) | | | mismatch |
| noise (stretch) and model_agreement | | not built yet | | | model |

Each loop crosses unity gain once at every corner and load (the stability bench takes the least
margin over all crossings up to 1 GHz). The project's own rows (bias current and VOUT beside every
figure that rests on an operating point, the disabled state, the start-up peak, the tail's
headroom) are in `signoff/azocorereg.toml`; the run's full table is `build/signoff/azocorereg/spec/table.md`.

## Sizing: what changed from headroom-driven sizing

- **Input pair.** Sized for gm and headroom alone it would be about 12 um^2 a device, about
  3.3 mV of pair offset sigma (a hand figure from the gm/ID table). Here each input is 280 um^2
  (four 35 x 2 um units), the area that offset sigma asks for: 0.69 mV for the pair by Pelgrom
  with the kit's 8.2 mV·um. L1 = 2 um, short for that area, keeps the pair in weak inversion
  (gm/ID 19.4 /V at tt) and the loads' 1/f share small.
- **Loads.** Their length is set by `.noise` and offset, not by the shortest L that gives gain.
  Relative to the inputs the loads' 1/f term scales as (KFp/KFn)(µp/µn)(L1/L3)^2 (lecture notes
  "Noise Analysis and Modeling", appendix "Noise Analysis Examples", eq. 9.109, there for a
  PMOS-input stage). `benches/blocks/ea_noise_l3.sp` at tt gives
  the loads' share of the 1/f power as 31 %, 8.5 %, 5.4 %, 3.7 %, 2.1 % at L3 = 2, 4, 5, 6, 8 um:
  4 um would do for noise, but leaves the loads' offset term (0.72 mV) as large as the pair's;
  L3 = 5 um takes sigma(Vos) to 0.90 mV (Pelgrom) for 13 mV more VSG3 and a 21 MHz mirror pole.
  In this kit's models the inputs still dominate the 1/f power (94.6 % at tt, `ea_noise.sp`).
- **Tail.** Six bias units in weak inversion: VDS,sat 66 mV at ss_cold (`benches/blocks/ea_op.sp`)
  against a tail node of 240 mV there (window bench at 10 mA, VIN 2.3 V; row tail_headroom).

## Set-up and use

`signoff` is a tool this project needs (installed on the project's machines, not in this
repository); its manual is `signoff help`. Only a run whose last line reads **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that fails stands in `signoff/pending`. ngspice and the
sky130A kit under `$PDK_ROOT` are needed too.

- Main job, the whole regulator's enable bench at tt (start-up and the main function):
  `make`
- Tests, as CI runs them (installs the Python packages, then runs the pytests and `signoff run`
  on each configuration in `signoff/`): `bash .ci/run`

Other targets: `make gmid` (the gm/ID tables that the device comments cite, one ngspice run a
corner, `tools/gmid.py`), `make blocks` (the block benches in `benches/blocks/` at tt, through
`tools/blocksim.py`); one regulator bench at one corner:
`signoff sim signoff/azocorereg.toml BENCH --corner tt`.

## What is not done

`signoff/pending` lists every row and part not met or not built, each with its reason: the model
and its bench (rows noise and model_agreement), the core's layout (ea and divider; rows 2 to 6 of
the specification are judged on the schematic until it is extracted), the layout fault, the modes
bench of start-up entries, the datasheet's curves, and the stretch offset figure.
Known limits of the first cut: the enable block's ready threshold follows VIN (0.2 uA of the bias
unit's current at 2.3 V, 0.6 to 0.75 uA at 3.6 V, against 1.4 to 2.7 uA when the bias runs); if
the bias core stopped while enabled, it would restart only at the next enable.

Design failures and their fixes are in `doc/failures.md`; the design review's findings, each
with the run that covers it, in `doc/design_review.rst`.
