#!/usr/bin/env python3
"""The regulator's benches at the crossings of the specification's ranges, against the
sign-off's own corners: `make crossings`, outside CI.

Writes build/crossings/crossings.toml (the project's configuration plus the crossing corners),
runs the benches there with `signoff sim`, and writes build/crossings/table.md: for each row, the
least margin to its limit over the sign-off's corners (the three locked ones and fs_hot, kept
as a corner because PSRR is least there) and over each crossing. A crossing whose
margin is below the sign-off corners' least is marked, and one below zero misses the row.
"""
import csv
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "crossings")
BENCHES = ["enable", "bandgap", "window", "stability", "load_step", "psrr", "iq"]

# name, process, vdd, temp, res, cap
CROSSINGS = [
    ("ss_hot_lo", "ss", 2.3, 85, "high", "high"),
    ("tt_hot_lo", "tt", 2.3, 85, "high", "high"),
    ("sf_hot_lo", "sf", 2.3, 85, "high", "high"),
    ("ff_cold_hi", "ff", 3.6, -40, "low", "low"),
    ("ff_hot_lo", "ff", 2.3, 85, "low", "low"),
    ("fs_cold_hi", "fs", 3.6, -40, "low", "low"),
    ("sf_cold_hi", "sf", 3.6, -40, "low", "low"),
    ("ss_cold_rclow", "ss", 2.3, -40, "low", "low"),
    ("ff_hot_rchigh", "ff", 3.6, 85, "high", "high"),
]


def corners(paths):
    """Names of the [[corner]] entries of the given TOML files: the sign-off's own corners."""
    out = []
    for path in paths:
        with open(path, "rb") as f:
            out += [c["name"] for c in tomllib.load(f).get("corner", [])]
    if not out:
        raise ValueError("no corners")
    return out


def limits(paths):
    """Row name -> (low, high) from the [[spec]] entries of the given TOML files."""
    out = {}
    for path in paths:
        with open(path, "rb") as f:
            for row in tomllib.load(f).get("spec", []):
                if not row.get("stretch"):
                    out[row["name"]] = (row.get("min"), row.get("max"))
    return out


def margin(value, low, high):
    """Distance from value to the nearer bound it must keep; negative when it misses."""
    if low is None and high is None:
        raise ValueError("a row with neither bound has no margin")
    m = []
    if low is not None:
        m.append(value - low)
    if high is not None:
        m.append(high - value)
    return min(m)


def read_values(path):
    """values.csv of a signoff sim run: a list of (row, corner, value)."""
    rows = []
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for r in reader:
            rows.append((r["row"], r["where"].split()[0], float(r["value"])))
    if not rows:
        raise ValueError(f"{path}: no values")
    return rows


def summarise(values, bounds, locked):
    """For each bounded row: (margin, value, corner) at the least margin over the locked
    corners, and (margin, value) at the least margin of each other corner."""
    table = {}
    for row, corner, value in values:
        if row not in bounds:
            continue
        m = margin(value, *bounds[row])
        entry = table.setdefault(row, {"locked": None, "crossings": {}})
        if corner in locked:
            if entry["locked"] is None or m < entry["locked"][0]:
                entry["locked"] = (m, value, corner)
        else:
            old = entry["crossings"].get(corner)
            if old is None or m < old[0]:
                entry["crossings"][corner] = (m, value)
    return table


def worse_than(m, locked):
    """A crossing's margin counts as worse when it is below the sign-off corners' by more than
    1 % of theirs, so that leakage-level figures that tie are not listed."""
    return m < locked - 0.01 * abs(locked)


def markdown(table, bounds):
    lines = ["| row | limit | worst of the sign-off corners | crossings with less margin | misses |",
             "|---|---|---|---|---|"]
    for row in sorted(table):
        low, high = bounds[row]
        lim = " ".join(x for x in (f">= {low:g}" if low is not None else "",
                                   f"<= {high:g}" if high is not None else "") if x)
        locked = table[row]["locked"]
        base = f"{locked[1]:.4g} ({locked[2]})" if locked else "not run"
        crossed = sorted(table[row]["crossings"].items())
        worse = [f"{c} {v:.4g}" for c, (m, v) in crossed if locked and worse_than(m, locked[0])]
        miss = [c for c, (m, v) in crossed if m < 0]
        lines.append(f"| {row} | {lim} | {base} | {', '.join(worse) or 'none'} | "
                     f"{', '.join(miss) or 'none'} |")
    return "\n".join(lines) + "\n"


def config_text():
    parts = ['include = "signoff/azocorereg.toml"\n']
    for name, process, vdd, temp, res, cap in CROSSINGS:
        parts.append(f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\n'
                     f'temp = {temp}\nres = "{res}"\ncap = "{cap}"\n')
    return "".join(parts)


def main():
    os.chdir(ROOT)
    os.makedirs(OUT, exist_ok=True)
    config = os.path.join(OUT, "crossings.toml")
    with open(config, "w") as f:
        f.write(config_text())
    runs = os.path.join(OUT, "runs")
    files = ["signoff/azocorereg.limits.toml", "signoff/azocorereg.toml"]
    locked = corners(files)
    names = ",".join(locked + [c[0] for c in CROSSINGS])
    r = subprocess.run(["signoff", "sim", config, *BENCHES, "--corner", names, "--out", runs, "-j", "3"],
                       capture_output=True, text=True)
    with open(os.path.join(OUT, "sim.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    values_path = os.path.join(runs, "spec", "values.csv")
    if not os.path.exists(values_path):
        sys.exit(f"crossings: signoff sim gave no values (exit {r.returncode}); see {OUT}/sim.log")
    bounds = limits(files)
    text = markdown(summarise(read_values(values_path), bounds, locked), bounds)
    with open(os.path.join(OUT, "table.md"), "w") as f:
        f.write(text)
    sys.stdout.write(text)
    if r.returncode != 0:
        sys.exit(f"crossings: signoff sim exited with {r.returncode}; see {OUT}/sim.log")


if __name__ == "__main__":
    main()
