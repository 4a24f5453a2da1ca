# azocorereg

A capless low-dropout regulator IP on SKY130 (sky130A, all devices g5v0d10v5). It turns a 2.3 to
3.6 V battery rail into the 1.8 V, 0.1 to 10 mA supply of a microcontroller core, whose own
400 pF of on-chip decoupling is its only load capacitance, and it is judged first on untrimmed
output accuracy under mismatch. The reference is either a 1.2 V source at the VREF pin, fed
through 10 kOhm, or the IP's own bandgap with a five-bit trim, as the REFSEL pin selects. The
temperature range is -40 to 85 C. The datasheet, with pins, results by corner, curves, the model
and the layout, is [doc/datasheet.md](doc/datasheet.md).

| Pin | Direction | Function |
|---|---|---|
| VIN, VSS | supply | battery rail, 2.3 to 3.6 V, and ground |
| EN | input | enable, a VIN-domain level, active high, deglitched |
| VREF | input | external 1.2 V reference, fed through 10 kOhm; at 1.2 V before VIN rises (EN tied to VIN) or before EN rises |
| REFSEL | input | VIN-domain level: high selects VREF and turns the bandgap off, low selects the bandgap; held from the wake-up on |
| T0 to T4 | input | trim code, two's complement (T4 the sign), VIN-domain static levels; all low is the untrimmed nominal |
| VOUT | output | 1.8 V to the core and its 400 pF |

```
 VIN ─┬────────────────┬──────────────┬───────────────────┐
      │                │              │                   │ source
 EN ─►[ enable ]──ENB─►[ bias ]──NB──►[ ea ]─────PG──────►[ pass ]──┬──► VOUT
      │  ▲ REFU, REFOK │ beta mult.   ▲FB  ▲REF    │       (PMOS CS) │    ├─ 400 pF (core)
      │  └ holds PG at VIN until EN, bias, reference and VIN are good  │    └─ 0.1..10 mA
      │                │              │    │       └─[ cc: Rz + Cc ]─┤
      │                │              │    └─ REF from the ref block │
      │                │              └────────[ divider ]◄──────────┘
 VSS ─┴────────────────┴──────────────────────────┘
```

```
 T0..T4 ──►[ bandgap ]──VBG, RDYR──►[ ref ]──REF──► ea
              ▲ BGENB                │  ▲ ▲
              └──────────────────────┘  │ └─ RUN from enable (the hold's release)
                 REFSEL, VREF ──────────┘    REFU, REFOK ──► enable
```

The loop runs from VOUT through the divider (FB = 2/3 VOUT) to the ea (NMOS pair, PMOS mirror,
NMOS tail), whose output PG drives the PMOS pass device. Miller compensation (a MIM Cc in series
with a poly nulling resistor Rz) runs from PG to VOUT. The bias is a constant-gm beta multiplier
with a start-up gated by ENB. The enable block holds PG at VIN until EN is high, the bias is up,
the selected reference is ready and VIN is good, and its release (RUN) starts the soft start:
REF ramps from zero to the selected reference at a current set by the reference over a poly
resistor, and then settles through an RC filter of 3.7 MOhm and 51 pF. The bandgap is a Brokaw
cell on the kit's NPN (1 : 8), whose output is scaled by a tap of an equal-unit divider that the
trim code selects at a gate, so the trim ratio is flat in temperature. Each block is one hand-written SPICE file in `spice/`; the ea and the divider
are drawn by `layout/core.py` and every regulator bench simulates their extracted layouts.

The IP has no logic: its latch and gates are a few transistors inside the enable block, judged
by the regulator's analog benches. A logic testbench, a reset test, the OpenROAD flow and a
logic fault therefore do not apply, and none is built.

## Results

Every binding row of the specification is met at tt, ss_cold, ff_hot and the project's fourth
corner fs_hot, with REFSEL tied to VIN (the bench's 1.2 V through 10 kOhm) and the ea and
divider extracted, in the whole `signoff run` of the last clean-clone `.ci/run` (on 1207b37,
whose circuits and benches are this tree's). The datasheet gives every figure with its run. In
brief:

| Row | Limit | Worst | Where |
|---|---|---|---|
| output_error, 40 seeds | ±24 mV | -3.84 to +4.18 mV | tt |
| output_window | 30 mV | 1.45 mV | ff_hot, 2.3 V |
| dropout at 10 mA | 250 mV | 69.1 mV | ss_cold |
| phase_margin | 45 deg | 51.7 deg (49.7 at 440 pF) | ff_hot, 0.1 mA |
| undershoot | 250 mV | 9.9 mV | fs_hot |
| psrr at 10 kHz | 35 dB | 37.0 dB | fs_hot |
| quiescent | 60 uA | 21.8 uA | tt |
| offset (stretch), 40 seeds | ±3 mV | -2.34 to +2.56 mV | tt |
| noise (stretch, model) | 100 uV | 27.6 uV | fs_hot |
| model_agreement | ±20 % | -0.51 % | ff_hot |

With the bandgap selected (REFSEL low), in an earlier whole run in which every seed started, the
trim bench's 40 seeds a corner trimmed VOUT to within 6.6 mV of 1.8 V at -40 and 85 C and at 2.3
and 3.6 V (limit 18 mV), with codes from -5 to +6 and VOUT monotonic in the code, and the
untrimmed 3 sigma was at most 38.5 mV. In the last whole run PSRR at 10 kHz is at least 36.9 dB,
Iq at tt 25.9 uA (limit 30 uA), the soft start at most 19.4 us, and the model's output noise
agrees with .noise within 0.6 %.

Some of the project's own rows are not met, and each stands in `signoff/pending` with its
figure. A VIN dip to 1.7 V that returns in 10 us peaks at 1980 mV (ff_hot) against 1900 mV, after
three recorded attempts (`doc/failures.md`, F16). In three CI runs 2, 5 and 5 trim seeds of
160 ended their start-up with the select latch on the VREF side (F27), and the same fault
crashed the model bench in the minimum-area pair fault's copy, which is listed too. The power-down
with its READY output is not built yet.
`signoff run` therefore ends SIGNOFF OPEN for azocorereg and SIGNOFF PASS for the ea and the
divider.

## Model

`model/` (numpy and scipy) gives the output error and noise from block runs at each corner: the
ea's input-referred noise (fitted as Sw + K/f^alpha, alpha free), its tail current, gm/ID sweeps
of its units, the divider's thermal noise, the reference path's noise at REF with either
reference, the bandgap's sensitivity to its collector mirror, and the loop gain at 5 mA. It
runs as the `model` bench of `signoff/azocorereg.toml`, which also runs the regulator's own
.noise with each reference for rows model_agreement and model_agreement_bandgap. From the same
whole run (extracted ea and divider), at tt the model's output-error sigma is 1.38 mV against
1.34 mV from the 40-seed mismatch run of the transistors. With the bandgap, its untrimmed sigma
is 10.2 to 11.2 mV over the corners against 11.1 to 11.5 mV from the trim bench's 40 seeds (in the
earlier whole run in which every seed started). In the same whole run the planted minimum-area
pair moves the model's figure to 62 to 65 mV at tt, ff_hot and fs_hot (row model_output_error;
its ss_cold run crashed on F27) and the transistors' 40 seeds to -40 to +53 mV. The output noise
agrees with .noise within 0.6 % with either reference, and its dominant decade by the 1/f tangent
rule is 10 to 100 kHz.

## Crossings

`make crossings` runs the regulator's shortest benches (enable, with both references, bandgap,
window, stability, load_step, psrr, iq) at the crossings of the ranges: ss, tt, sf and fs at 85 C and 2.3 V, ff at -40 C and
3.6 V, ff at 85 C and 2.3 V, sf and fs at -40 C and 3.6 V, ss with low R and C, ff with high R
and C. Its last run (extracted ea and divider, before the on-chip reference) missed no row, and
these came closer to a limit than the sign-off corners did:

| row | limit | worst of the sign-off corners | crossings with less margin |
|---|---|---|---|
| startup_peak | ≤ 1900 mV | 1801 mV (ff_hot) | ss_cold_rclow 1824, sf_cold_hi 1816, ff_cold_hi 1802 mV |
| tail_headroom | ≥ 150 mV | 221.8 mV (ss_cold) | fs_cold_hi 194.3, ss_cold_rclow 213.3 mV |

An earlier run on the schematic, before fs_hot was a corner, put PSRR least at fs, 85 C, 2.3 V,
high R and C (37.4 dB against 38.1 dB at ss_cold), so that crossing is now judged in CI as fs_hot.

The table above is from the run before the on-chip reference was added. `make crossings` now
also runs the bandgap's bench and the enable bench with the bandgap selected, and it has not
been run on this tree, so those rows are not in the table yet.

## Set-up and use

`signoff` is a tool this project needs (installed on the project's machines, not in this
repository); its manual is `signoff help`. Only a run whose last line reads **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that all that fails stands in `signoff/pending`. ngspice, Magic,
netgen, KLayout and the sky130A kit under `$PDK_ROOT` are needed too.

- Main job, the whole regulator's enable bench at tt (start-up and the main function):
  `make`
- Tests, as CI runs them (installs the Python packages, then runs the pytests and `signoff run`
  on each configuration in `signoff/`): `bash .ci/run`

Other targets:

| Target | What it does |
|---|---|
| `make gds` | the drawn core into build/gds/ |
| `make model` | the model bench at the four corners |
| `make plots` | the datasheet's curves, doc/plots/*.png, from the sign-off benches at tt (`tools/plots.py`) |
| `make layout-png` | doc/core_layout.png from the built GDS |
| `make crossings` | the crossings run above, outside CI (17 minutes here, with other runs sharing the machine) |
| `make gmid` | the gm/ID tables that the device comments cite, one ngspice run a corner (`tools/gmid.py`) |
| `make blocks` | the block benches in `benches/blocks/` at tt, through `tools/blocksim.py` |

One regulator bench at one corner: `signoff sim signoff/azocorereg.toml BENCH --corner tt`.

CI (`.ci/run`) installs make and patch with apt-get where they are missing and the Python
packages of requirements.txt with pip, checks for ngspice, Magic, netgen, KLayout and signoff
and the sky130A kit, and runs `make test`. On this 8-core machine, on a clean clone of 1207b37
with an empty HOME, `make test` took 3860 s (an earlier session's whole `.ci/run` took 24 min
48 s). It exited 0, with SIGNOFF OPEN for azocorereg, where only the pending items of Results
failed, and SIGNOFF PASS for the ea and the divider. That run met the 10 ms ramp rows
(modes_ramp_ready and modes_ramp_end), which have therefore left `signoff/pending`.

## What is not done

`signoff/pending` lists what is not met, each with its best figure and reason: the VIN dip that
stops above the hold's take-back (row modes_dip_peak); the trim rows, for the two to five seeds
of 160 (by CI run) whose start-up ends with the select latch on the VREF side; the minimum-area
pair fault's model row, whose copy crashed on the same fault; and the power-down with its
discharge, READY output and wake-up rows, not built yet. PSRR at 10 kHz lost about 0.2 dB at
every corner with the filtered REF (37.0 dB at fs_hot). Known limits are in the datasheet: VIN
edges of 1 us and load edges of 100 ns take VOUT outside 1.8 V ± 10 %, and with REFSEL high a
supply dip to between 1.66 and 1.8 V that returns quickly overshoots. Only the ea and the
divider are drawn.

Design failures and their fixes are in `doc/failures.md`; the design review's findings, each
with the run that covers it, in `doc/design_review.rst`.
