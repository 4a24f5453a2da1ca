#!/usr/bin/env python3
"""The datasheet's curves: makes doc/plots/*.png from sign-off bench runs at tt.

Each curve runs its bench with `signoff sim` into build/plots/BENCH/ (emptied by signoff first),
with the ea and divider extracted from build/gds (make gds), and reads the file that the deck or
command wrote in its run folder, build/plots/BENCH/spec/BENCH/tt[_NAME_VALUE...]. A failed run
or a missing or garbled file draws nothing. The other curves are still drawn, and the script
then exits 1 naming each failure.

Usage: python3 tools/plots.py [CURVE ...]   (every curve by default)

The files read. wrdata writes each vector as its scale and then its value, so a file of n real
vectors has 2n columns, and every scale column must be the same.

| File          | Bench     | Columns                                                    |
|---------------|-----------|------------------------------------------------------------|
| lg.txt        | stability | as loopgain.read_runs reads them                           |
| psrr.txt      | psrr      | f (Hz), PSRR (dB)                                          |
| window.txt    | window    | load current (A), VOUT (V)                                 |
| enable.txt    | enable    | t (s), VIN (V), t, EN (V), t, VOUT (V), t, REF (V)         |
| modes.txt     | modes     | t (s), VIN source (V), t, EN (V), t, VOUT (V)              |
| line.txt      | line      | a name line, then t (s) and VIN, VOUT for 10 us and 1 us   |
| load_step.txt | load_step | a name line, then t (s) and VOUT, load (A) for 10 us, 100 ns |
| noise.txt     | model     | a '#' line, then f (Hz), model and .noise density (V^2/Hz) |
| trim_cold.txt | trim      | temperature (C) from 27 to -40, VOUT (V), one file a seed  |
| trim_hot.txt  | trim      | temperature (C) from 27 to 85, VOUT (V), one file a seed   |
"""
import glob
import itertools
import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import loopgain  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/azocorereg.toml"
CORNER = "tt"
BUILD = os.path.join("build", "plots")
PNG_DIR = os.path.join("doc", "plots")
ENABLE_SPAN = 100e-6
SIZE_IN, DPI = (6.4, 4.0), 100


class PlotError(Exception):
    pass


# readers

def read_table(path, columns, least=2):
    """A numeric table of exactly `columns` columns and at least `least` rows, all finite."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    if os.path.getsize(path) == 0:
        raise PlotError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise PlotError(f"{path}: garbled ({e})") from None
    if data.shape[1] != columns or data.shape[0] < least:
        raise PlotError(f"{path}: expected {columns} columns and {least} rows or more, "
                        f"got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: non-finite values")
    return data


def read_vectors(path, count, least=10):
    """wrdata of `count` real vectors: (scale, [values, ...]), the scale strictly rising."""
    data = read_table(path, 2 * count, least)
    scale = data[:, 0]
    for k in range(1, count):
        if not np.array_equal(scale, data[:, 2 * k]):
            raise PlotError(f"{path}: scale column {2 * k + 1} differs from column 1")
    if np.any(np.diff(scale) <= 0):
        raise PlotError(f"{path}: the scale does not rise")
    return scale, [data[:, 2 * k + 1] for k in range(count)]


def read_named(path, names, least=10):
    """A table whose first line names its columns, `time` and then `names`, in that order;
    the columns after time as a list."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as f:
        header = f.readline().split()
    if header != ["time"] + list(names):
        raise PlotError(f"{path}: columns {header}, expected {['time'] + list(names)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise PlotError(f"{path}: garbled ({e})") from None
    if data.shape[1] != len(names) + 1 or data.shape[0] < least or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected {len(names) + 1} finite columns, got {data.shape}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: time does not rise")
    return data[:, 0], [data[:, k + 1] for k in range(len(names))]


def read_noise(path):
    """(f, model density, .noise density) in V^2/Hz from the model bench's noise.txt."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as f:
        if not f.readline().startswith("#"):
            raise PlotError(f"{path}: garbled (no '#' line first)")
    data = read_table(path, 3, 10)
    # the kit's negative thermal noise in a fully-on switch shows up here as a density <= 0
    if np.any(data <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: frequencies must rise and densities be positive")
    return data[:, 0], data[:, 1], data[:, 2]


def read_loop_gain(path):
    """(f, T) from the stability bench's lg.txt, through its own reader and formula."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    try:
        f, vx, vy, ifwd = loopgain.read_runs(path)
        return f, loopgain.loop_gain(vx, vy, ifwd)
    except ValueError as e:
        raise PlotError(f"{path}: garbled ({e})") from None


# runs

def run_folder(out, bench, values):
    """signoff's folder for one run: the corner, then each --at name and value, names sorted."""
    name = CORNER + "".join(f"_{key}_{float(values[key])!r}" for key in sorted(values))
    return os.path.join(out, "spec", bench, name)


def simulate(bench, at):
    """Run `bench` at tt over every combination of the --at values in `at`; a list of
    (values, run folder), in the order of the combinations."""
    out = os.path.join(BUILD, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "2", "--out", out]
    for key, choices in at.items():
        command += ["--at", f"{key}={','.join(choices)}"]
    print("plots:", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    os.makedirs(out, exist_ok=True)
    log = os.path.join(out, "signoff-sim.log")
    with open(log, "w") as f:
        f.write(result.stdout + result.stderr)
    tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-4:])
    if result.returncode != 0:
        raise PlotError(f"{bench}: signoff sim exited {result.returncode} (see {log})\n{tail}")

    # the titles say the ea and divider are extracted: confirm signoff did not fall back
    listed = re.search(r"Schematic of ([\w, ]+);", result.stdout)
    if not listed or {"ea", "divider"} & {c.strip() for c in listed.group(1).split(",")}:
        raise PlotError(f"{bench}: cannot confirm that the ea and divider were extracted "
                        f"(see {log})")

    # a bench with mismatch samples has one folder a sample
    samples = sorted(glob.glob(os.path.join(out, "spec", bench, f"{CORNER}_sample_*")))
    if not at and samples:
        return [({"sample": os.path.basename(folder).rsplit("_", 1)[1]}, folder)
                for folder in samples]

    keys = list(at)
    runs = []
    for combination in itertools.product(*at.values()):
        values = dict(zip(keys, combination))
        folder = run_folder(out, bench, values)
        if not os.path.isdir(folder):
            raise PlotError(f"{bench}: no run folder {folder}")
        runs.append((values, folder))
    return runs


# drawing

def title(bench, detail):
    return f"{bench} bench, {detail}, {CORNER}, extracted ea and divider"


def figure(rows=1, columns=1, sharex=True):
    plt.rcParams.update({"font.size": 8})
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, sharex=sharex,
                        layout="constrained", squeeze=False)


def save(fig, png):
    fig.savefig(png, dpi=DPI)
    plt.close(fig)


def time_axis(t):
    """Time scaled to us or ms, with its label."""
    if t[-1] < 2e-3:
        return t * 1e6, "time (us)"
    return t * 1e3, "time (ms)"


def duration(seconds):
    seconds = float(seconds)
    return f"{seconds * 1e6:g} us" if seconds < 1e-3 else f"{seconds * 1e3:g} ms"


def milliamps(value):
    return f"{float(value) * 1e3:g} mA"


def draw_loop_gain(runs, png):
    fig, axes = figure(2, 1)
    for values, folder in runs:
        path = os.path.join(folder, "lg.txt")
        f, t = read_loop_gain(path)
        try:
            pm, ugf, _ = loopgain.margins(f, t)
        except ValueError as e:
            raise PlotError(f"{path}: no phase margin ({e})") from None
        label = f"{milliamps(values['iload'])}, PM {pm:.0f} deg at {ugf / 1e3:.0f} kHz"
        axes[0, 0].semilogx(f, 20 * np.log10(np.abs(t)), label=label)
        axes[1, 0].semilogx(f, np.degrees(np.unwrap(np.angle(t))), label=label)
    axes[0, 0].axhline(0, color="grey", linewidth=0.5)
    axes[1, 0].axhline(-180, color="grey", linewidth=0.5)
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("phase of T (deg)")
    axes[1, 0].set_xlabel("frequency (Hz)")
    axes[0, 0].legend()
    axes[0, 0].set_title(title("stability", "400 pF"))
    for ax in axes[:, 0]:
        ax.grid(True, which="both", linewidth=0.3)
    save(fig, png)


def draw_psrr(runs, png):
    f, (rejection,) = read_vectors(os.path.join(runs[0][1], "psrr.txt"), 1)
    fig, axes = figure()
    ax = axes[0, 0]
    ax.semilogx(f, rejection)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.set_title(title("psrr", "5 mA"))
    save(fig, png)


def draw_load_regulation(runs, png):
    fig, axes = figure()
    ax = axes[0, 0]
    for values, folder in runs:
        load, (vout,) = read_vectors(os.path.join(folder, "window.txt"), 1)
        ax.plot(load * 1e3, vout * 1e3, label=f"VIN = {values['vdd']} V")
    ax.ticklabel_format(axis="y", useOffset=False)
    ax.set_xlabel("load current (mA)")
    ax.set_ylabel("VOUT (mV)")
    ax.grid(True, linewidth=0.3)
    ax.legend()
    ax.set_title(title("window", "VOUT against load"))
    save(fig, png)


def draw_enable(runs, png):
    path = os.path.join(runs[0][1], "enable.txt")
    t, (vin, en, vout, ref) = read_vectors(path, 4)
    if t[-1] < ENABLE_SPAN:
        raise PlotError(f"{path}: ends at {t[-1]:g} s, before {ENABLE_SPAN:g} s")

    # start-up is over by about 60 us; the rest of the run only holds VOUT at 5 mA
    keep = t <= ENABLE_SPAN
    draw_cases(t[keep], [(None, [("VIN", vin[keep]), ("EN", en[keep]), ("REF", ref[keep])],
                          vout[keep])],
               "VIN, EN, REF (V)", title("enable", "start-up from EN, 5 mA"), png)


def draw_ramp(runs, png):
    fig, axes = figure(1, len(runs), sharex=False)
    for ax, (values, folder) in zip(axes[0], runs):
        t, (vin, _, vout) = read_vectors(os.path.join(folder, "modes.txt"), 3)
        time, label = time_axis(t)
        ax.plot(time, vin, label="VIN = EN")
        ax.plot(time, vout, label="VOUT")
        ax.set_title(f"ramp in {duration(values['tramp'])}")
        ax.set_xlabel(label)
        ax.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("voltage (V)")
    axes[0, 0].legend()
    fig.suptitle(title("modes", "start-up on a VIN ramp, EN tied to VIN, 0.1 mA"))
    save(fig, png)


def draw_cases(t, cases, ylabel, heading, png):
    """One column a case, given as (name, [(label, stimulus), ...], VOUT): the stimulus traces
    over VOUT against time."""
    time, label = time_axis(t)
    fig, axes = figure(2, len(cases), sharex=True)
    for column, (name, traces, vout) in enumerate(cases):
        for trace, values in traces:
            axes[0, column].plot(time, values, label=trace)
        if len(traces) > 1:
            axes[0, column].legend()
        axes[1, column].plot(time, vout, color="C2")
        if name:
            axes[0, column].set_title(name)
        axes[1, column].set_xlabel(label)
    axes[0, 0].set_ylabel(ylabel)
    axes[1, 0].set_ylabel("VOUT (V)")
    fig.suptitle(heading)
    for ax in axes.flat:
        ax.grid(True, linewidth=0.3)
    save(fig, png)


def draw_line(runs, png):
    t, (vin_10u, vout_10u, vin_1u, vout_1u) = read_named(
        os.path.join(runs[0][1], "line.txt"), ["vin_10u", "vout_10u", "vin_1u", "vout_1u"])
    draw_cases(t, [("10 us edges", [("VIN", vin_10u)], vout_10u),
                   ("1 us edges", [("VIN", vin_1u)], vout_1u)],
               "VIN (V)", title("line", "5 mA"), png)


def draw_load_step(runs, png):
    t, (vout_10u, load_10u, vout_100n, load_100n) = read_named(
        os.path.join(runs[0][1], "load_step.txt"),
        ["vout_10u", "iload_10u", "vout_100n", "iload_100n"])
    draw_cases(t, [("0.5 to 5 mA, 10 us edges", [("load", load_10u * 1e3)], vout_10u),
                   ("0.1 to 10 mA, 100 ns edges", [("load", load_100n * 1e3)], vout_100n)],
               "load current (mA)", title("load_step", "load transients"), png)


def draw_noise(runs, png):
    f, model, simulated = read_noise(os.path.join(runs[0][1], "noise.txt"))
    fig, axes = figure()
    ax = axes[0, 0]
    ax.loglog(f, np.sqrt(model) * 1e9, label="model")
    ax.loglog(f, np.sqrt(simulated) * 1e9, "--", label="regulator .noise")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel(r"output noise (nV/$\sqrt{\mathrm{Hz}}$)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend()
    ax.set_title(title("model", "output noise density"))
    save(fig, png)


def draw_trim(runs, png):
    fig, axes = figure()
    ax = axes[0, 0]
    for _, folder in runs:
        cold = read_table(os.path.join(folder, "trim_cold.txt"), 2)
        hot = read_table(os.path.join(folder, "trim_hot.txt"), 2)
        walk = np.concatenate([cold, hot])
        walk = walk[np.argsort(walk[:, 0], kind="stable")]
        ax.plot(walk[:, 0], (walk[:, 1] - 1.8) * 1e3, color="C0", linewidth=0.6)
    for bound in (-18, 18):
        ax.axhline(bound, color="C3", linewidth=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VOUT - 1.8 V (mV)")
    ax.grid(True, linewidth=0.3)
    ax.set_title(title("trim", f"{len(runs)} seeds, each at its own code, 3.0 V, 5 mA"))
    save(fig, png)


# png name, bench, --at values, drawing. cload is given at its 400 pF default only to keep
# out the phase_margin_cload row's runs at 360 and 440 pF.
CURVES = [
    ("loop_gain", "stability", {"iload": ["1e-4", "1e-2"], "cload": ["4e-10"]}, draw_loop_gain),
    ("psrr", "psrr", {}, draw_psrr),
    ("load_regulation", "window", {"vdd": ["2.3", "3.0", "3.6"]}, draw_load_regulation),
    ("startup_en", "enable", {}, draw_enable),
    ("startup_ramp", "modes", {"tramp": ["2e-5", "1e-3"]}, draw_ramp),
    ("line", "line", {}, draw_line),
    ("load_step", "load_step", {}, draw_load_step),
    ("noise", "model", {}, draw_noise),
    ("trim", "trim", {}, draw_trim),
]


def main(names):
    known = [curve[0] for curve in CURVES]
    unknown = [name for name in names if name not in known]
    if unknown:
        sys.exit(f"plots: unknown curve {', '.join(unknown)}; there are {', '.join(known)}")
    os.chdir(ROOT)
    os.makedirs(PNG_DIR, exist_ok=True)

    failed = []
    for name, bench, at, draw in CURVES:
        if names and name not in names:
            continue
        png = os.path.join(PNG_DIR, name + ".png")
        try:
            draw(simulate(bench, at), png)
        except PlotError as e:
            # remove the last good curve too, so that git shows the loss
            if os.path.exists(png):
                os.remove(png)
            print(f"plots: {name}: FAILED: {e}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        finally:
            plt.close("all")
        print(f"plots: wrote {png}", flush=True)

    if failed:
        sys.exit(f"plots: not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
