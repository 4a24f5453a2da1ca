#!/usr/bin/env python3
"""t_ready: time from EN rising until VOUT stays within 1.8 V +- 30 mV.

The post script of the enable bench (benches/enable.sp), which writes ready.txt in its run folder
($SIGNOFF_DIR): ngspice's wrdata of v(vout) over the transient (time, VOUT). The figure is the
last time at which VOUT is outside the band, less EN's mid-edge time (50.5 us in the bench);
crossings are interpolated between points. It prints

    t_ready_us = <that time in us>

and nothing when VOUT is outside the band at the end of the run (it never settled): the
figure is then missing, which the sign-off counts as a failure. VOUT already within the band
when EN rises (a stuck-on pass device, or data that are not the run's) is an error.
"""
import os
import sys

import numpy as np

import series

VNOM, BAND, T_EN = 1.8, 0.030, 50.5e-6


def settle(t, v, t_ref, vnom=VNOM, band=BAND):
    """Seconds from t_ref until v stays within vnom +- band (zero if it always is), or None if
    it ends outside."""
    t, v = series.sweep(t, v, 2, +1, "ready: time and VOUT")
    if not t[0] <= t_ref <= t[-1]:
        raise ValueError("the reference time lies outside the run")
    err = np.abs(v - vnom) - band
    if err[-1] > 0:
        return None
    out = np.nonzero(err > 0)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]                         # last point outside; k + 1 is inside
    a = err[k] / (err[k] - err[k + 1])
    return max(t[k] + a * (t[k + 1] - t[k]) - t_ref, 0.0)


def t_ready(t, v, t_en=T_EN, vnom=VNOM, band=BAND):
    """Seconds from t_en until v stays within vnom +- band, or None if it ends outside."""
    t, v = series.sweep(t, v, 2, +1, "ready: time and VOUT")
    if not t[0] <= t_en < t[-1]:
        raise ValueError("EN's edge lies outside the run")
    if np.interp(t_en, t, np.abs(v - vnom) - band) <= 0:
        # the regulator is off until EN rises: a VOUT already in the band there is no start-up
        raise ValueError("VOUT is already within the band when EN rises")
    return settle(t, v, t_en, vnom, band)


def read(path):
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2:
        raise ValueError(f"{path}: expected 2 columns (time, VOUT), got shape {d.shape}")
    return d[:, 0], d[:, 1]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    t, v = read(os.path.join(run, "ready.txt"))
    r = t_ready(t, v)
    if r is None:
        print("ready: VOUT is outside 1.8 V +- 30 mV at the end of the run: no figure",
              file=sys.stderr)
        return
    print(f"t_ready_us = {r * 1e6:.4g}")


if __name__ == "__main__":
    main()
