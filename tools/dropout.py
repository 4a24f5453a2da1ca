#!/usr/bin/env python3
"""dropout: VIN - VOUT where VOUT has first fallen to 98 % of its value at the top of the sweep.

The post script of the dropout bench (benches/dropout.sp). It reads dropout.txt, which the deck
writes in its run folder ($SIGNOFF_DIR): ngspice's wrdata of v(vin), v(vout) and the bias probe's current over
a slow VIN ramp from 2.3 V down, resampled at even steps. It prints

    vdo_mv = <VIN - VOUT at the pins, at the first fall of VOUT to 98 % of VOUT(2.3 V)>
    ibias_cross_ua = <the bias probe's current there>

and prints nothing when VOUT at the top of the sweep is outside 1.8 V +- 30 mV (a stuck-on or
dead loop) or when VOUT never falls to 98 % (no crossing in the sweep): the figure is then
missing, which the sign-off counts as a failure.
"""
import os
import sys

import numpy as np

import series

VNOM, WINDOW, FRACTION = 1.8, 0.030, 0.98


def crossing(vin, vout, extra=None):
    """(dropout in V, extra at the crossing) or None; vin must fall along the sweep."""
    vin, vout = series.sweep(vin, vout, 3, -1, "dropout: VIN (2.3 V first) and VOUT")
    v0 = vout[0]
    if abs(v0 - VNOM) > WINDOW:
        return None
    level = FRACTION * v0
    below = np.nonzero(vout <= level)[0]
    if below.size == 0:
        return None
    k = below[0]
    a = (vout[k - 1] - level) / (vout[k - 1] - vout[k])
    vin_c = vin[k - 1] + a * (vin[k] - vin[k - 1])
    x = None
    if extra is not None:
        extra = np.asarray(extra, dtype=float)
        x = extra[k - 1] + a * (extra[k] - extra[k - 1])
    return vin_c - level, x


def read(path):
    """wrdata's columns: (time, v(vin)), (time, v(vout)), (time, the bias probe current)."""
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 6:
        raise ValueError(f"{path}: expected 6 columns, got shape {d.shape}")
    return d[:, 1], d[:, 3], d[:, 5]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vin, vout, ib = read(os.path.join(run, "dropout.txt"))
    r = crossing(vin, vout, ib)
    if r is None:
        print("dropout: no figure (VOUT at 2.3 V outside 1.8 V +- 30 mV, or no crossing)",
              file=sys.stderr)
        return
    vdo, ibc = r
    print(f"vdo_mv = {vdo * 1000:.4g}")
    print(f"ibias_cross_ua = {ibc * 1e6:.4g}")


if __name__ == "__main__":
    main()
