#!/usr/bin/env python3
"""Figures of the modes benches, from the modes.txt that each deck writes in $SIGNOFF_DIR.

Usage: python3 tools/modes.py ramp|en
"""
import os
import sys

import numpy as np

import series
from ready import settle

VNOM, BAND = 1.8, 0.030
VIN_READY = 2.3
VIN_TOLERANCE = 1e-3
SETTLED = 5e-6
AFTER_GLITCH = 50e-6
END_SPAN = 2e-6


def read(path):
    """wrdata of three vectors: (time, VIN source), (time, EN), (time, VOUT)."""
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 6:
        raise ValueError(f"{path}: expected 6 columns, got shape {d.shape}")
    t = d[:, 0]
    if not (np.array_equal(t, d[:, 2]) and np.array_equal(t, d[:, 4])):
        raise ValueError(f"{path}: the three time columns differ")
    series.sweep(t, d[:, 1], 3, +1, "modes: time and VIN")
    series.sweep(t, d[:, 3], 3, +1, "modes: time and EN")
    series.sweep(t, d[:, 5], 3, +1, "modes: time and VOUT")
    return t, d[:, 1], d[:, 3], d[:, 5]


def _rise(t, x, level):
    """Time of the last rise of x to level, interpolated; t[0] if x starts there."""
    above = x >= level
    if not above.any():
        return None
    starts = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    if starts.size == 0:
        return t[0] if above[0] else None
    k = starts[-1]
    a = (level - x[k - 1]) / (x[k] - x[k - 1])
    return t[k - 1] + a * (t[k] - t[k - 1])


def vin_reference(t, vin):
    """Last time the VIN source reaches 2.3 V (within 1 mV, so a 2.3 V supply counts)."""
    r = _rise(t, vin, VIN_READY - VIN_TOLERANCE)
    if r is None:
        raise ValueError("VIN never reaches 2.3 V")
    return r


def en_edges(t, en):
    """(first fall, last rise) of EN through half its swing, after EN was first high."""
    mid = 0.5 * (en.min() + en.max())
    if en.max() - en.min() < 1.0:
        raise ValueError("EN does not switch")
    high = en >= mid
    ups = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    downs = np.nonzero(~high[1:] & high[:-1])[0] + 1
    if downs.size == 0 or ups.size == 0 or ups[-1] < downs[0]:
        raise ValueError("EN has no low pulse")
    k = downs[0]
    t_fall = t[k - 1] + (mid - en[k - 1]) / (en[k] - en[k - 1]) * (t[k] - t[k - 1])
    t_rise = _rise(t, en, mid)
    return t_fall, t_rise


def ready(t, vout, t_ref, vnom=VNOM, band=BAND):
    """Seconds from t_ref until vout stays within vnom +- band (zero if it already is),
    or None if it ends outside."""
    return settle(t, vout, t_ref, vnom, band)


def end_deviation(t, vout, span=END_SPAN):
    """Largest |VOUT - 1.8 V| over the last span of the run."""
    tail = t >= t[-1] - span
    return float(np.max(np.abs(vout[tail] - VNOM)))


def glitch(t, en, vout):
    """(largest move of VOUT from its value before EN fell, lowest VOUT while EN is low)."""
    t_fall, t_rise = en_edges(t, en)
    before = (t >= t_fall - SETTLED) & (t <= t_fall)
    if t_fall - SETTLED < t[0] or before.sum() < 2:
        raise ValueError("no settled VOUT before EN falls")
    v0 = np.mean(vout[before])
    after = (t >= t_fall) & (t <= t_rise + AFTER_GLITCH)
    low = (t >= t_fall) & (t <= t_rise)
    return float(np.max(np.abs(vout[after] - v0))), float(np.min(vout[low]))


def figures(mode, t, vin, en, vout):
    if mode == "ramp":
        t_ref = vin_reference(t, vin)
    elif mode == "en":
        t_ref = en_edges(t, en)[1]
    else:
        raise ValueError(f"unknown mode {mode!r}")
    out = {"vout_peak_mv": float(np.max(vout)) * 1000,
           "end_dev_mv": end_deviation(t, vout) * 1000}
    r = ready(t, vout, t_ref)
    if r is not None:
        out["t_ready_us"] = r * 1e6
    if mode == "en":
        move, low = glitch(t, en, vout)
        out["glitch_mv"] = move * 1000
        out["vout_low_mv"] = low * 1000
    return out


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: modes.py ramp|en")
    run = os.environ.get("SIGNOFF_DIR", ".")
    values = figures(sys.argv[1], *read(os.path.join(run, "modes.txt")))
    if "t_ready_us" not in values:
        print("modes: VOUT is outside 1.8 V +- 30 mV at the end of the run", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
